* rietra_a2: 2 dB embedded-switch tee

.subckt rietra_a2 in out gs gp vdd vss
* series arm, 6.4 ohm in rppd on the input side
xr1 in c vss rppd w=32u l=0.52u
* always-on replica, 4.9 ohm on the output side, tracks the bypass on-resistance
xrep c out vdd vdd vss rietra_sw w=126u ng=25
* bypass, 2.3 ohm
xbyp in out gs vdd vss rietra_sw w=271u ng=54
* shunt arm, 143 ohm
xr2 c m vss rppd w=4.1u l=1.99u
xst m vss gp vdd vss rietra_stack w=40u ng=8 rds_w=0.5u rds_l=38u
.ends rietra_a2
