* rietra transitions in glitch-safe mode: codes 7 to 8, 15 to 16, 8 to 16 and 31 to 0 with a 2.45 GHz carrier,
* and 8 to 16 once more with code 8 held only 40 ns

.include ../spice/rietra.spice

.param pin_dbm=-10
.param amp={2*sqrt(2*50*pwr(10,pin_dbm/10)/1000)}
.param before=8 after=16
* the code ahead of before, held until before's edge, and before's hold; edge is the change to after
.param first=8 held=0 edge=20n
.func bit(code, n) {floor(code/pwr(2, n)) - 2*floor(code/pwr(2, n + 1))}

vsup vdd 0 {vdd}
vin src 0 sin(0 {amp} 2.45g)
rsrc src rfi 50
rload rfo 0 50

* reference edge, and each D pin from its bit of one code to the other's through a kit buffer on its own supply
vbuf bench 0 {vdd}
vctl ctl 0 pwl(0 0 {edge} 0 {edge+0.1n} {vdd})
va0 a0 0 pwl(0 {vdd*bit(first, 0)} {edge-held-0.2n} {vdd*bit(first, 0)} {edge-held-0.1n} {vdd*bit(before, 0)}
+ {edge} {vdd*bit(before, 0)} {edge+0.1n} {vdd*bit(after, 0)})
va1 a1 0 pwl(0 {vdd*bit(first, 1)} {edge-held-0.2n} {vdd*bit(first, 1)} {edge-held-0.1n} {vdd*bit(before, 1)}
+ {edge} {vdd*bit(before, 1)} {edge+0.1n} {vdd*bit(after, 1)})
va2 a2 0 pwl(0 {vdd*bit(first, 2)} {edge-held-0.2n} {vdd*bit(first, 2)} {edge-held-0.1n} {vdd*bit(before, 2)}
+ {edge} {vdd*bit(before, 2)} {edge+0.1n} {vdd*bit(after, 2)})
va3 a3 0 pwl(0 {vdd*bit(first, 3)} {edge-held-0.2n} {vdd*bit(first, 3)} {edge-held-0.1n} {vdd*bit(before, 3)}
+ {edge} {vdd*bit(before, 3)} {edge+0.1n} {vdd*bit(after, 3)})
va4 a4 0 pwl(0 {vdd*bit(first, 4)} {edge-held-0.2n} {vdd*bit(first, 4)} {edge-held-0.1n} {vdd*bit(before, 4)}
+ {edge} {vdd*bit(before, 4)} {edge+0.1n} {vdd*bit(after, 4)})
xbuf0 d0 a0 bench 0 sg13g2_buf_1
xbuf1 d1 a1 bench 0 sg13g2_buf_1
xbuf2 d2 a2 bench 0 sg13g2_buf_1
xbuf3 d3 a3 bench 0 sg13g2_buf_1
xbuf4 d4 a4 bench 0 sg13g2_buf_1

* GS high, trim codes 4
xdut rfi rfo d0 d1 d2 d3 d4 0 0 bench 0 0 bench bench vdd 0 rietra

.control
set wr_singlescale
set wr_vecnames
let tstep = 1/(2.45e9*50)
* 140 ns after the edge: the interval, the leaving bits' settling, and 40 ns that the post shows to hold still
set tstop = 160n

* 7 to 8
alterparam first = 7
alterparam before = 7
alterparam after = 8
reset
save v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
tran $&tstep $tstop
wrdata transition_7_8.txt v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
rusage time

* 15 to 16
alterparam first = 15
alterparam before = 15
alterparam after = 16
reset
save v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
tran $&tstep $tstop
wrdata transition_15_16.txt v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
rusage time

* 8 to 16
alterparam first = 8
alterparam before = 8
alterparam after = 16
reset
save v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
tran $&tstep $tstop
wrdata transition.txt v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
rusage time

* 31 to 0
alterparam first = 31
alterparam before = 31
alterparam after = 0
reset
save v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
tran $&tstep $tstop
wrdata transition_31_0.txt v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
rusage time

* 8 to 16 with code 8 in for only 40 ns: bit 3 leaves before its delay's capacitor was charged through the RC
alterparam first = 0
alterparam before = 8
alterparam after = 16
alterparam held = 40n
alterparam edge = 60n
reset
save v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
tran $&tstep 200n
wrdata transition_8_16_held40.txt v(ctl) v(src) v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.gs0) v(xdut.gp0) v(xdut.gs1) v(xdut.gp1) v(xdut.gs2) v(xdut.gp2) v(xdut.gs3) v(xdut.gp3) v(xdut.gs4) v(xdut.gp4)
rusage time

rusage
.endc
.end
