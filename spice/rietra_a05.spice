* rietra_a05: 0.5 dB embedded-switch tee

.subckt rietra_a05 in out gs gp vdd vss
* series arm, rppd like the shunt so a sheet-resistance shift cancels to first order
* 2.0 ohm, wide because rppd contacts alone give 70 ohm um; one resistor on the input
* side only, because a second wide one would add 25 fF to the path for nothing
xr1 in c vss rppd w=100u l=0.5u
* always-on replica, 3.3 ohm, carries the on-resistance drift of the bypass into the tee state
xrep c out vdd vdd vss rietra_sw w=189u ng=38
* bypass, 6.3 ohm across the arm in the reference state
xbyp in out gs vdd vss rietra_sw w=99u ng=20
* shunt arm, 629 ohm above a small stack for little off capacitance
xr2 c m vss rppd w=0.9u l=1.92u
xst m vss gp vdd vss rietra_stack w=20u ng=4 rds_w=0.5u rds_l=38u
.ends rietra_a05
