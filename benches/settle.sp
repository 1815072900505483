* rietra settling, code 0 to code 31 with a 2.45 GHz carrier

.include ../spice/rietra.spice

.param pin_dbm=-10
.param amp={2*sqrt(2*50*pwr(10,pin_dbm/10)/1000)}

vsup vdd 0 {vdd}
vin src 0 sin(0 {amp} 2.45g)
rsrc src rfi 50
rload rfo 0 50

* control edge through kit buffers on their own supply
vbuf bench 0 {vdd}
vctl ctl 0 pwl(0 0 20n 0 20.1n {vdd})
xbuf0 d0 ctl bench 0 sg13g2_buf_1
xbuf1 d1 ctl bench 0 sg13g2_buf_1
xbuf2 d2 ctl bench 0 sg13g2_buf_1
xbuf3 d3 ctl bench 0 sg13g2_buf_1
xbuf4 d4 ctl bench 0 sg13g2_buf_1

* trim codes 4
xdut rfi rfo d0 d1 d2 d3 d4 0 0 bench 0 0 bench 0 vdd 0 rietra

.control
set wr_singlescale
set wr_vecnames
save v(ctl) v(rfo)
let tstep = 1/(2.45e9*50)
* 300 ns after the edge, so the post can show that the last 40 ns hold still
tran $&tstep 320n
wrdata settle.txt v(ctl) v(rfo)
rusage
.endc
.end
