* rietra_a2: 2 dB embedded-switch tee

.subckt rietra_a2 in out gs gp vdd vss
* series arm, 8.67 ohm rppd and a 5.57 ohm replica: the rppd share balances the shunt arm's
* against sheet resistance, and the replica carries the bypass on-resistance into the tee state
xr1 in c vss rppd w=21.1u l=0.5u
xrep c out vdd vdd vss rietra_sw w=111.1u ng=22
* bypass, 4.0 ohm, wide because series resistance in the reference state costs return loss as well as loss
xbyp in out gs vdd vss rietra_sw w=154.69u ng=31
* shunt arm, 168 ohm rppd above a 45 ohm stack, the stack's share set for the balance
xr2 c m vss rppd w=1.8u l=1.03u
* phase correction, 38 fF across the shunt resistor against the off bypass's lead
xcph c m cap_cmim w=5u l=5u
xst m vss gp vdd vss rietra_stack w=27.72u ng=6 rds_w=0.5u rds_l=38u
.ends rietra_a2
