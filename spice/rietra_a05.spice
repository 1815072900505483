* rietra_a05: 0.5 dB embedded-switch tee

.subckt rietra_a05 in out gs gp vdd vss
* series arm, 2.29 ohm rppd and a 2.97 ohm replica: the rppd share balances the shunt arm's
* against sheet resistance, and the replica carries the bypass on-resistance into the tee state
xr1 in c vss rppd w=87.3u l=0.5u
xrep c out vdd vdd vss rietra_sw w=208.74u ng=42
* bypass, 4.0 ohm, wide because series resistance in the reference state costs return loss as well as loss
xbyp in out gs vdd vss rietra_sw w=154.69u ng=31
* shunt arm, 669 ohm rppd above a 320 ohm stack, the stack's share set for the balance
xr2 c m vss rppd w=0.9u l=2.21u
* phase correction, 14 fF across the shunt resistor against the off bypass's lead
xcph c m cap_cmim w=3u l=3u
xst m vss gp vdd vss rietra_stack w=3.87u ng=1 rds_w=0.5u rds_l=38u
.ends rietra_a05
