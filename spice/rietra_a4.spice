* rietra_a4: 4 dB switched bridged tee with trim leg

.subckt rietra_a4 in out gs gp t0 t1 t2 vdd vss
* 50 ohm arms of the bridged tee
xr3a in c vss rppd w=11.8u l=2u
xr3b c out vss rppd w=11.8u l=2u
* bridge, 19.0 ohm plus a 7.3 ohm always-on replica
xr1 in b vss rppd w=31u l=2u
xrep b out vdd vdd vss rietra_sw w=85u ng=17
* bypass, 4.1 ohm
xbyp in out gs vdd vss rietra_sw w=150u ng=30
* shunt, 61.6 ohm plus the 8 ohm stack
xr2 c m vss rppd w=9.6u l=2.01u
* phase correction, 30 fF across the shunt resistor
xcph c m cap_cmim w=4.5u l=4.5u
* trim leg, binary 1000/500/250 ohm, at most 0.08 dB a code, code 4 typical
xrl0 c l0 vss rppd w=0.6u l=2.06u
xsl0 l0 m t0 vdd vss rietra_sw w=5u ng=1
xrl1 c l1 vss rppd w=1.2u l=2.05u
xsl1 l1 m t1 vdd vss rietra_sw w=10u ng=2
xrl2 c l2 vss rppd w=2.4u l=2.04u
xsl2 l2 m t2 vdd vss rietra_sw w=20u ng=4
* stack, 2.1k drain-source resistors
xst m vss gp vdd vss rietra_stack w=150u ng=30 rds_w=0.5u rds_l=3.8u
.ends rietra_a4
