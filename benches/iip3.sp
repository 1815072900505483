* rietra two-tone IIP3, reference state, 2.425 and 2.475 GHz

.include ../spice/rietra.spice

.param pin_dbm=-10
.param amp={2*sqrt(2*50*pwr(10,pin_dbm/10)/1000)}

vsup vdd 0 {vdd}
vlow src tone 0 sin(0 {amp} 2.425g)
vhigh tone 0 sin(0 {amp} 2.475g)
rsrc src rfi 50
rload rfo 0 50

* code 0, trim codes 4
xdut rfi rfo 0 0 0 0 0 0 0 vdd 0 0 vdd 0 vdd 0 rietra

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rfo)

* Two levels per tone, so the post can show the 3:1 slope. Each run is 20 ns of
* settling and one 40 ns period of the two tones. The 2 ps step keeps IM3 at
* -10 dBm about 30 dB above the numerical floor.
alterparam pin_dbm = -10
reset
tran 2p 60n
wrdata iip3_low.txt v(src) v(rfo)
destroy all

alterparam pin_dbm = 0
reset
tran 2p 60n
wrdata iip3_high.txt v(src) v(rfo)
destroy all

rusage
.endc
.end
