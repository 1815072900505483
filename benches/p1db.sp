* rietra input 1 dB compression, reference state, 2.45 GHz

.include ../spice/rietra.spice

.param pin_dbm=-20
.param amp={2*sqrt(2*50*pwr(10,pin_dbm/10)/1000)}

vsup vdd 0 {vdd}
vin src 0 sin(0 {amp} 2.45g)
rsrc src rfi 50
rload rfo 0 50

* code 0, trim codes 4
xdut rfi rfo 0 0 0 0 0 0 0 vdd 0 0 vdd vdd 0 rietra

.control
set fcarrier = 2.45e9
set periods = 12
let tstep = 1/($fcarrier*200)
let tstop = 12n

* fundamental gain over the last periods, in dB, left in gain_db
define dftamp(x, tt, f, i0, i1) 2*sqrt(mean(x[i0,i1]*cos(2*pi*f*tt[i0,i1]))^2 + mean(x[i0,i1]*sin(2*pi*f*tt[i0,i1]))^2)

save v(src) v(rfo)

* small signal
alterparam pin_dbm = -20
reset
tran $&tstep $&tstop
linearize v(src) v(rfo)
let i1 = length(time) - 2
let i0 = i1 - 200*$periods + 1
let gss = db(dftamp(v(rfo), time, $fcarrier, i0, i1)/dftamp(v(src), time, $fcarrier, i0, i1))
print gss
rusage
.endc
.end
