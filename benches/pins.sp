* rietra control pins: input capacitance and switching threshold of D0, T40 and GS

.include ../spice/rietra.spice

vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
rsrc rfi 0 50
rload rfo 0 50

* each pin from its own source; the other pins low
vd0 d0 0 pwl(0 0 20n 0 21n {vdd})
vt40 t40 0 pwl(0 0 40n 0 41n {vdd})
vgs gs 0 pwl(0 0 60n 0 61n {vdd})
xdut rfi rfo d0 0 0 0 0 t40 0 0 0 0 0 gs vdd 0 rietra

.control
save i(vd0) i(vt40) i(vgs) v(xdut.gs0) v(xdut.tl40) v(vdd) v(half)
tran 10p 80n
* input capacitance: the charge that each pin's source delivers over its 0 to VDD ramp, less the gate leakage
meas tran qd0 integ i(vd0) from=19n to=30n
meas tran qt40 integ i(vt40) from=39n to=50n
meas tran qgs integ i(vgs) from=59n to=70n
let supply = v(vdd)[0]
let cin_d0_ff = -qd0/supply*1e15
let cin_t40_ff = -qt40/supply*1e15
let cin_gs_ff = -qgs/supply*1e15
echo "cin_d0_ff = $&cin_d0_ff"
echo "cin_t40_ff = $&cin_t40_ff"
echo "cin_gs_ff = $&cin_gs_ff"
set top = $&supply

* switching threshold: the pin's level at which its driven line crosses half the supply, both ways
alter vd0 dc=0
dc vd0 0 $top 1m
meas dc vth_d0 when v(xdut.gs0)=v(half) fall=1
echo "vth_d0_v = $&vth_d0"
dc vt40 0 $top 1m
meas dc vth_t40 when v(xdut.tl40)=v(half) rise=1
echo "vth_t40_v = $&vth_t40"
.endc
.end
