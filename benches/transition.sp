* rietra transitions in direct mode: codes 7 to 8, 15 to 16, 8 to 16 and 31 to 0 with a 2.45 GHz carrier

.include ../spice/rietra.spice

.param pin_dbm=-10
.param amp={2*sqrt(2*50*pwr(10,pin_dbm/10)/1000)}
.param before=8 after=16
.func bit(code, n) {floor(code/pwr(2, n)) - 2*floor(code/pwr(2, n + 1))}

vsup vdd 0 {vdd}
vin src 0 sin(0 {amp} 2.45g)
rsrc src rfi 50
rload rfo 0 50

* reference edge, and each D pin from its bit of one code to the other's through a kit buffer on its own supply
vbuf bench 0 {vdd}
vctl ctl 0 pwl(0 0 20n 0 20.1n {vdd})
va0 a0 0 pwl(0 {vdd*bit(before, 0)} 20n {vdd*bit(before, 0)} 20.1n {vdd*bit(after, 0)})
va1 a1 0 pwl(0 {vdd*bit(before, 1)} 20n {vdd*bit(before, 1)} 20.1n {vdd*bit(after, 1)})
va2 a2 0 pwl(0 {vdd*bit(before, 2)} 20n {vdd*bit(before, 2)} 20.1n {vdd*bit(after, 2)})
va3 a3 0 pwl(0 {vdd*bit(before, 3)} 20n {vdd*bit(before, 3)} 20.1n {vdd*bit(after, 3)})
va4 a4 0 pwl(0 {vdd*bit(before, 4)} 20n {vdd*bit(before, 4)} 20.1n {vdd*bit(after, 4)})
xbuf0 d0 a0 bench 0 sg13g2_buf_1
xbuf1 d1 a1 bench 0 sg13g2_buf_1
xbuf2 d2 a2 bench 0 sg13g2_buf_1
xbuf3 d3 a3 bench 0 sg13g2_buf_1
xbuf4 d4 a4 bench 0 sg13g2_buf_1

* GS low, trim codes 4
xdut rfi rfo d0 d1 d2 d3 d4 0 0 bench 0 0 bench 0 vdd 0 rietra

.control
set wr_singlescale
set wr_vecnames
let tstep = 1/(2.45e9*50)
* 100 ns after the edge, so the post can show that the last 40 ns hold still
set tstop = 120n

* 7 to 8
alterparam before = 7
alterparam after = 8
reset
save v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
tran $&tstep $tstop
wrdata transition_7_8.txt v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
rusage time

* 15 to 16
alterparam before = 15
alterparam after = 16
reset
save v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
tran $&tstep $tstop
wrdata transition_15_16.txt v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
rusage time

* 8 to 16, under the bench's first record name, which the datasheet plots
alterparam before = 8
alterparam after = 16
reset
save v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
tran $&tstep $tstop
wrdata transition.txt v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
rusage time

* 31 to 0
alterparam before = 31
alterparam after = 0
reset
save v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
tran $&tstep $tstop
wrdata transition_31_0.txt v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
rusage time

rusage
.endc
.end
