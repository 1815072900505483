* rietra_drv edge: the largest gate line into the core's largest switch gate network

.include ../spice/rietra_drv.spice
.include ../spice/rietra_stack.spice
.include ../spice/rietra_sw.spice

vsup vdd 0 {vdd}

* bit 4 toggles with GS low, every other input low
vd4 d4 0 pwl(0 0 5n 0 5.1n {vdd} 60n {vdd} 60.1n 0)
vlow low 0 dc 0

xdut low low low low d4 low low low low low low low
+ gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4 tl40 tl41 tl42 tl80 tl81 tl82 vdd 0 rietra_drv

* Load of gs4: A8's bypass, rietra_stack w=155u ng=31 of spice/rietra_a8.spice, two rietra_sw of 155 um with
* their 38 um rppd gate resistors (310 um of gate, the most on any one gate line of spice/rietra_core.spice).
* Its ends sit at the path's DC level, 0 V.
xload 0 0 gs4 vdd 0 rietra_stack w=155u ng=31 rds_w=0.5u rds_l=38u

.control
save v(gs4) v(d4) v(vdd) v(xload.xsw1.gi)
tran 10p 120n
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
* d4 rising takes gs4 low, d4 falling takes it high
meas tran fall_s trig v(gs4) val=$&hi fall=1 targ v(gs4) val=$&lo fall=1
meas tran rise_s trig v(gs4) val=$&lo rise=1 targ v(gs4) val=$&hi rise=1
* the switches' own gates behind their gate resistors, for reference
meas tran gate_fall_s trig v(xload.xsw1.gi) val=$&hi fall=1 targ v(xload.xsw1.gi) val=$&lo fall=1
meas tran gate_rise_s trig v(xload.xsw1.gi) val=$&lo rise=1 targ v(xload.xsw1.gi) val=$&hi rise=1
let edge_ps = max(fall_s, rise_s)*1e12
let switch_gate_ns = max(gate_fall_s, gate_rise_s)*1e9
echo "edge_ps = $&edge_ps"
echo "switch_gate_ns = $&switch_gate_ns"
rusage
.endc
.end
