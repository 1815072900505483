* rietra static supply current at codes 0 and 31, in direct mode and then in glitch-safe mode

.include ../spice/rietra.spice

vsup vdd 0 {vdd}

* RF source off, both ports terminated
vin src 0 dc 0
rsrc src rfi 50
rload rfo 0 50

* Control buffers and static trim pins sit on their own source, so that
* i(vsup) carries the macro's supply current alone.
vbench bench 0 {vdd}
vctl ctl 0 pwl(0 0 0.6u 0 0.6001u {vdd} 1.8u {vdd} 1.8001u 0)
vgs gs 0 pwl(0 0 1.2u 0 1.2001u {vdd})
xbuf0 d0 ctl bench 0 sg13g2_buf_1
xbuf1 d1 ctl bench 0 sg13g2_buf_1
xbuf2 d2 ctl bench 0 sg13g2_buf_1
xbuf3 d3 ctl bench 0 sg13g2_buf_1
xbuf4 d4 ctl bench 0 sg13g2_buf_1

* trim codes 4
xdut rfi rfo d0 d1 d2 d3 d4 0 0 bench 0 0 bench gs vdd 0 rietra

.control
save i(vsup) v(ctl)
tran 50p 2.4u

* Each bit's glitch-safe RC (some 40 ns) charges for a few hundred ns after a change, whatever the mode, so each
* state is held 600 ns and read over its last 100 ns.
meas tran isup0 avg i(vsup) from=0.5u to=0.6u
meas tran isup31 avg i(vsup) from=1.1u to=1.2u
meas tran isup31_gs avg i(vsup) from=1.7u to=1.8u
meas tran isup0_gs avg i(vsup) from=2.3u to=2.4u
let idd0_ua = -isup0*1e6
let idd31_ua = -isup31*1e6
let idd0_gs_ua = -isup0_gs*1e6
let idd31_gs_ua = -isup31_gs*1e6
let idd_ua = max(max(idd0_ua, idd31_ua), max(idd0_gs_ua, idd31_gs_ua))
echo "idd0_ua = $&idd0_ua"
echo "idd31_ua = $&idd31_ua"
echo "idd0_gs_ua = $&idd0_gs_ua"
echo "idd31_gs_ua = $&idd31_gs_ua"
echo "idd_ua = $&idd_ua"
rusage
.endc
.end
