* rietra static supply current at codes 0 and 31

.include ../spice/rietra.spice

vsup vdd 0 {vdd}

* RF source off, both ports terminated
vin src 0 dc 0
rsrc src rfi 50
rload rfo 0 50

* Control buffers and static trim pins sit on their own source, so that
* i(vsup) carries the macro's supply current alone.
vbench bench 0 {vdd}
vctl ctl 0 pwl(0 0 100n 0 100.1n {vdd})
xbuf0 d0 ctl bench 0 sg13g2_buf_1
xbuf1 d1 ctl bench 0 sg13g2_buf_1
xbuf2 d2 ctl bench 0 sg13g2_buf_1
xbuf3 d3 ctl bench 0 sg13g2_buf_1
xbuf4 d4 ctl bench 0 sg13g2_buf_1

* trim codes 4
xdut rfi rfo d0 d1 d2 d3 d4 0 0 bench 0 0 bench 0 vdd 0 rietra

.control
save i(vsup) v(ctl)
tran 50p 300n

* The supply current still moves 0.5% 70 ns after the edge, so code 31 is read from 250 ns.
meas tran isup0 avg i(vsup) from=60n to=100n
meas tran isup31 avg i(vsup) from=250n to=300n
let idd0_ua = -isup0*1e6
let idd31_ua = -isup31*1e6
let idd_ua = max(idd0_ua, idd31_ua)
echo "idd0_ua = $&idd0_ua"
echo "idd31_ua = $&idd31_ua"
echo "idd_ua = $&idd_ua"
rusage
.endc
.end
