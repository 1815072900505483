* rietra control pins: input capacitance and switching threshold of D0, T40 and GS

.include ../spice/rietra.spice

vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
rsrc rfi 0 50
rload rfo 0 50

* Each pin from its own source, the others low. A fast edge gives the charge, a 200 ns ramp the threshold: a DC
* sweep's operating points do not converge at the ss corners, where the isolboxes' diodes stall them.
vd0 d0 0 pwl(0 0 20n 0 21n {vdd} 100n {vdd} 300n 0)
vt40 t40 0 pwl(0 0 40n 0 41n {vdd} 100n {vdd} 300n 0)
vgs gs 0 pwl(0 0 350n 0 351n {vdd})
xdut rfi rfo d0 0 0 0 0 t40 0 0 0 0 0 gs vdd 0 rietra

.control
save i(vd0) i(vt40) i(vgs) v(d0) v(t40) v(xdut.gs0) v(xdut.tl40) v(vdd) v(half)
tran 10p 380n
* input capacitance: the charge that each pin's source delivers over its 0 to VDD edge
meas tran qd0 integ i(vd0) from=19n to=30n
meas tran qt40 integ i(vt40) from=39n to=50n
meas tran qgs integ i(vgs) from=349n to=360n
let supply = v(vdd)[0]
let cin_d0_ff = -qd0/supply*1e15
let cin_t40_ff = -qt40/supply*1e15
let cin_gs_ff = -qgs/supply*1e15
echo "cin_d0_ff = $&cin_d0_ff"
echo "cin_t40_ff = $&cin_t40_ff"
echo "cin_gs_ff = $&cin_gs_ff"
* switching threshold: the pin's level where its driven line crosses half the supply on the slow ramp (GS low)
meas tran vth_d0 find v(d0) when v(xdut.gs0)=v(half) rise=1 td=100n
meas tran vth_t40 find v(t40) when v(xdut.tl40)=v(half) fall=1 td=100n
echo "vth_d0_v = $&vth_d0"
echo "vth_t40_v = $&vth_t40"
.endc
.end
