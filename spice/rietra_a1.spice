* rietra_a1: 1 dB embedded-switch tee

.subckt rietra_a1 in out gs gp vdd vss
* series arm, 2.0 ohm in rppd on the input side
xr1 in c vss rppd w=100u l=0.5u
* always-on replica, 4.5 ohm on the output side, tracks the bypass on-resistance
xrep c out vdd vdd vss rietra_sw w=137u ng=27
* bypass, 3.3 ohm
xbyp in out gs vdd vss rietra_sw w=186u ng=37
* shunt arm, 290 ohm
xr2 c m vss rppd w=2u l=1.97u
xst m vss gp vdd vss rietra_stack w=30u ng=6 rds_w=0.5u rds_l=38u
.ends rietra_a1
