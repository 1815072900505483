* rietra_a8: 8 dB switched bridged tee with trim leg

.subckt rietra_a8 in out gs gp t0 t1 t2 vdd vss
* 50 ohm arms of the bridged tee
xr3a in c vss rppd w=11.8u l=2u
xr3b c out vss rppd w=11.8u l=2u
* bridge, 45.1 ohm plus a 29 ohm always-on replica that tracks the bypass and the stack
xr1 in b vss rppd w=13.1u l=2u
xrep b out vdd vdd vss rietra_sw w=21u ng=4
* bypass, 4.1 ohm, shorts the bridge in the reference state
xbyp in out gs vdd vss rietra_sw w=150u ng=30
* shunt, 21.7 ohm plus the 8 ohm stack, so R1 R2 = Z0^2 in the attenuation state
xr2 c m vss rppd w=27.2u l=2u
* phase correction, 50 fF across the shunt resistor
xcph c m cap_cmim w=5.79u l=5.79u
* trim leg, binary 400/200/100 ohm, about 0.07 dB a code, code 4 typical
xrl0 c l0 vss rppd w=1.5u l=2.05u
xsl0 l0 m t0 vdd vss rietra_sw w=10u ng=2
xrl1 c l1 vss rppd w=3u l=2.04u
xsl1 l1 m t1 vdd vss rietra_sw w=20u ng=4
xrl2 c l2 vss rppd w=5.9u l=2u
xsl2 l2 m t2 vdd vss rietra_sw w=40u ng=8
* stack, its 2.1k drain-source resistors close the reference-state shunt arm
xst m vss gp vdd vss rietra_stack w=150u ng=30 rds_w=0.5u rds_l=3.8u
.ends rietra_a8
