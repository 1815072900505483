* rietra_drv edge: the largest gate line into the core's largest switch gate network, and bit 4's glitch-safe
* interval after a short bit

.include ../spice/rietra_drv.spice
.include ../spice/rietra_stack.spice
.include ../spice/rietra_sw.spice

vsup vdd 0 {vdd}

* bit 4 toggles, every other input low: first with GS low, then with GS high after a bit held for 10 ns, and
* after one held since power-up
.param gs_on=0 held=0 hold=54.9n
vd4 d4 0 pwl(0 {vdd*held} 5n {vdd*held} 5.1n {vdd} {5.1n+hold} {vdd} {5.2n+hold} 0)
vgs gs 0 {vdd*gs_on}
vlow low 0 dc 0

xdut low low low low d4 low low low low low low gs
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

* glitch-safe interval: d4 falling to gs4 rising
alterparam gs_on = 1
alterparam hold = 10n
reset
save v(gs4) v(d4) v(vdd)
tran 20p 80n
let mid = 0.5*v(vdd)[0]
meas tran short_fall when v(d4)=$&mid fall=1
meas tran short_out when v(gs4)=$&mid rise=1
let gs_short_interval_ns = (short_out - short_fall)*1e9
echo "gs_short_interval_ns = $&gs_short_interval_ns"
set short_ns = "$&gs_short_interval_ns"

alterparam held = 1
reset
save v(gs4) v(d4) v(vdd)
tran 20p 80n
let mid = 0.5*v(vdd)[0]
meas tran long_fall when v(d4)=$&mid fall=1
meas tran long_out when v(gs4)=$&mid rise=1
let gs_interval_ns = (long_out - long_fall)*1e9
let gs_short_pct = 100*$short_ns/gs_interval_ns
echo "gs_interval_ns = $&gs_interval_ns"
echo "gs_short_pct = $&gs_short_pct"
rusage
.endc
.end
