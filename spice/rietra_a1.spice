* rietra_a1: 1 dB embedded-switch tee

.subckt rietra_a1 in out gs gp vdd vss
* series arm, 1.0 ohm each side in rppd
xr1a in c vss rppd w=200u l=0.5u
xr1b x out vss rppd w=200u l=0.5u
* always-on replica, 4.5 ohm, tracks the bypass on-resistance
xrep c x vdd vdd vss rietra_sw w=137u ng=27
* bypass, 3.3 ohm
xbyp in out gs vdd vss rietra_sw w=186u ng=37
* shunt arm, 280 ohm
xr2 c m vss rppd w=2.1u l=1.99u
xst m vss gp vdd vss rietra_stack w=30u ng=6 rds_w=0.5u rds_l=38u
.ends rietra_a1
