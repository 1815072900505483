* rietra_a4: 4 dB switched bridged tee with trim leg
* Typed out by spice/units.py from the unit resistor and the counts there; edit that script, not this file.

.subckt rietra_a4 in out gs gp t0 t1 t2 vdd vss
* 50 ohm arms, 5 units each
xr3a_0 in c vss rppd w=2u l=1.79u
xr3a_1 in c vss rppd w=2u l=1.79u
xr3a_2 in c vss rppd w=2u l=1.79u
xr3a_3 in c vss rppd w=2u l=1.79u
xr3a_4 in c vss rppd w=2u l=1.79u
xr3b_0 c out vss rppd w=2u l=1.79u
xr3b_1 c out vss rppd w=2u l=1.79u
xr3b_2 c out vss rppd w=2u l=1.79u
xr3b_3 c out vss rppd w=2u l=1.79u
xr3b_4 c out vss rppd w=2u l=1.79u
* bridge, 24 units (10.4 ohm) and an always-on replica that tracks the bypass
xr1_0 in b vss rppd w=2u l=1.79u
xr1_1 in b vss rppd w=2u l=1.79u
xr1_2 in b vss rppd w=2u l=1.79u
xr1_3 in b vss rppd w=2u l=1.79u
xr1_4 in b vss rppd w=2u l=1.79u
xr1_5 in b vss rppd w=2u l=1.79u
xr1_6 in b vss rppd w=2u l=1.79u
xr1_7 in b vss rppd w=2u l=1.79u
xr1_8 in b vss rppd w=2u l=1.79u
xr1_9 in b vss rppd w=2u l=1.79u
xr1_10 in b vss rppd w=2u l=1.79u
xr1_11 in b vss rppd w=2u l=1.79u
xr1_12 in b vss rppd w=2u l=1.79u
xr1_13 in b vss rppd w=2u l=1.79u
xr1_14 in b vss rppd w=2u l=1.79u
xr1_15 in b vss rppd w=2u l=1.79u
xr1_16 in b vss rppd w=2u l=1.79u
xr1_17 in b vss rppd w=2u l=1.79u
xr1_18 in b vss rppd w=2u l=1.79u
xr1_19 in b vss rppd w=2u l=1.79u
xr1_20 in b vss rppd w=2u l=1.79u
xr1_21 in b vss rppd w=2u l=1.79u
xr1_22 in b vss rppd w=2u l=1.79u
xr1_23 in b vss rppd w=2u l=1.79u
* replica as 2 devices in series, because a single one compressed the attenuation state
* under a +10 dBm blocker (the bridge's swing across one on device)
xrep0 b rep_1 vdd vdd vss rietra_sw w=57.12u ng=12
xrep1 rep_1 out vdd vdd vss rietra_sw w=57.12u ng=12
* bypass, 4.1 ohm, one device
xbyp in out gs vdd vss rietra_sw w=150u ng=30
* shunt, 5 units (50.0 ohm) above the stack
xr2_0 c m vss rppd w=2u l=1.79u
xr2_1 c m vss rppd w=2u l=1.79u
xr2_2 c m vss rppd w=2u l=1.79u
xr2_3 c m vss rppd w=2u l=1.79u
xr2_4 c m vss rppd w=2u l=1.79u
* phase correction across the shunt resistor
xcph c m cap_cmim w=22u l=22u
* trim leg, 750/500/250 ohm from the same unit, code 4 typical
xrl0_0 c rl0_1 vss rppd w=2u l=1.79u
xrl0_1 rl0_1 rl0_2 vss rppd w=2u l=1.79u
xrl0_2 rl0_2 l0 vss rppd w=2u l=1.79u
xsl0 l0 m t0 vdd vss rietra_sw w=5u ng=1
xrl1_0 c rl1_1 vss rppd w=2u l=1.79u
xrl1_1 rl1_1 l1 vss rppd w=2u l=1.79u
xsl1 l1 m t1 vdd vss rietra_sw w=10u ng=2
xrl2_0 c l2 vss rppd w=2u l=1.79u
xsl2 l2 m t2 vdd vss rietra_sw w=20u ng=4
* stack, its drain-source resistors close the reference-state shunt arm
xst m vss gp vdd vss rietra_stack w=26u ng=5 rds_w=0.5u rds_l=3.8u
.ends rietra_a4
