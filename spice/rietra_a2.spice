* rietra_a2: 2 dB embedded-switch tee

.subckt rietra_a2 in out gs gp vdd vss
* series arm, 3.2 ohm each side in rppd
xr1a in c vss rppd w=63u l=0.5u
xr1b x out vss rppd w=63u l=0.5u
* always-on replica, 4.9 ohm, tracks the bypass on-resistance
xrep c x vdd vdd vss rietra_sw w=126u ng=25
* bypass, 2.3 ohm
xbyp in out gs vdd vss rietra_sw w=271u ng=54
* shunt arm, 139 ohm
xr2 c m vss rppd w=4.3u l=2.03u
xst m vss gp vdd vss rietra_stack w=40u ng=8 rds_w=0.5u rds_l=38u
.ends rietra_a2
