* rietra_a1: 1 dB embedded-switch tee

.subckt rietra_a1 in out gs gp vdd vss
* series arm, 3.86 ohm rppd and a 4.10 ohm replica: the rppd share balances the shunt arm's
* against sheet resistance, and the replica carries the bypass on-resistance into the tee state
xr1 in c vss rppd w=54.7u l=0.5u
xrep c out vdd vdd vss rietra_sw w=150.9u ng=30
* bypass, 4.0 ohm, wide because series resistance in the reference state costs return loss as well as loss
xbyp in out gs vdd vss rietra_sw w=154.69u ng=31
* shunt arm, 335 ohm rppd above a 114 ohm stack, the stack's share set for the balance
xr2 c m vss rppd w=1.04u l=1.23u
* phase correction, 24 fF across the shunt resistor against the off bypass's lead
xcph c m cap_cmim w=4u l=4u
xst m vss gp vdd vss rietra_stack w=10.84u ng=2 rds_w=0.5u rds_l=38u
.ends rietra_a1
