* rietra_a8: 8 dB switched bridged tee with trim leg
* Typed out by spice/units.py from the unit resistor and the counts there; edit that script, not this file.

.subckt rietra_a8 in out gs gp t0 t1 t2 vdd vss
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
* bridge, 11 units (22.7 ohm) and an always-on replica that tracks the bypass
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
* replica as 3 devices in series, because a single one compressed the attenuation state
* under a +10 dBm blocker (the bridge's swing across one on device)
xrep0 b rep_1 vdd vdd vss rietra_sw w=39.87u ng=9
xrep1 rep_1 rep_2 vdd vdd vss rietra_sw w=39.87u ng=9
xrep2 rep_2 out vdd vdd vss rietra_sw w=39.87u ng=9
* bypass, 8 ohm, a stack of two so that a +10 dBm blocker cannot turn its off devices on
xbyp in out gs vdd vss rietra_stack w=155u ng=31 rds_w=0.5u rds_l=38u
* shunt, 12 units (20.8 ohm) above the stack
xr2_0 c m vss rppd w=2u l=1.79u
xr2_1 c m vss rppd w=2u l=1.79u
xr2_2 c m vss rppd w=2u l=1.79u
xr2_3 c m vss rppd w=2u l=1.79u
xr2_4 c m vss rppd w=2u l=1.79u
xr2_5 c m vss rppd w=2u l=1.79u
xr2_6 c m vss rppd w=2u l=1.79u
xr2_7 c m vss rppd w=2u l=1.79u
xr2_8 c m vss rppd w=2u l=1.79u
xr2_9 c m vss rppd w=2u l=1.79u
xr2_10 c m vss rppd w=2u l=1.79u
xr2_11 c m vss rppd w=2u l=1.79u
* phase correction across the shunt resistor
xcph c m cap_cmim w=36u l=36u
* trim leg, 500/250/125 ohm from the same unit, code 4 typical
xrl0_0 c rl0_1 vss rppd w=2u l=1.79u
xrl0_1 rl0_1 l0 vss rppd w=2u l=1.79u
xsl0 l0 m t0 vdd vss rietra_sw w=10u ng=2
xrl1_0 c l1 vss rppd w=2u l=1.79u
xsl1 l1 m t1 vdd vss rietra_sw w=20u ng=4
xrl2_0 c l2 vss rppd w=2u l=1.79u
xrl2_1 c l2 vss rppd w=2u l=1.79u
xsl2 l2 m t2 vdd vss rietra_sw w=40u ng=8
* stack, its drain-source resistors close the reference-state shunt arm
xst m vss gp vdd vss rietra_stack w=113.85u ng=23 rds_w=0.5u rds_l=3.8u
.ends rietra_a8
