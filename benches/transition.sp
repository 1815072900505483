* rietra transition, code 8 to code 16 (4 dB to 8 dB) with a 2.45 GHz carrier

.include ../spice/rietra.spice

.param pin_dbm=-10
.param amp={2*sqrt(2*50*pwr(10,pin_dbm/10)/1000)}

vsup vdd 0 {vdd}
vin src 0 sin(0 {amp} 2.45g)
rsrc src rfi 50
rload rfo 0 50

* D3 falls and D4 rises at the same instant, each through a kit buffer on its own supply
vbuf bench 0 {vdd}
vctl ctl 0 pwl(0 0 20n 0 20.1n {vdd})
vctlb ctlb 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbuf3 d3 ctlb bench 0 sg13g2_buf_1
xbuf4 d4 ctl bench 0 sg13g2_buf_1

* D0 to D2 low, trim codes 4
xdut rfi rfo 0 0 0 d3 d4 0 0 bench 0 0 bench 0 vdd 0 rietra

.control
set wr_singlescale
set wr_vecnames
save v(ctl) v(src) v(rfo)
let tstep = 1/(2.45e9*50)
* 100 ns after the edge, so the post can show that the last 40 ns hold still
tran $&tstep 120n
wrdata transition.txt v(ctl) v(src) v(rfo)
rusage
.endc
.end
