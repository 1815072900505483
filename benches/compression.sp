* rietra compression, reference state, gain against input level at 2.45 GHz

.include ../spice/rietra.spice

.param pin_dbm=-20
.param amp={2*sqrt(2*50*pwr(10,pin_dbm/10)/1000)}

vsup vdd 0 {vdd}
vin src 0 sin(0 {amp} 2.45g)
rsrc src rfi 50
rload rfo 0 50

* code 0, trim codes 4
xdut rfi rfo 0 0 0 0 0 0 0 vdd 0 0 vdd 0 vdd 0 rietra

.control
set fcarrier = 2.45e9
set points = 50
set periods = 8
let tstep = 1/($fcarrier*$points)
let tstop = 48n
save v(src) v(rfo)

* carrier amplitude between samples i0 and i1 of a uniform grid
define dftamp(x, tt, f, i0, i1) 2*sqrt(mean(x[i0,i1]*cos(2*pi*f*tt[i0,i1]))^2 + mean(x[i0,i1]*sin(2*pi*f*tt[i0,i1]))^2)

* Gain is from the source's open-circuit voltage to the load, so it reads the
* insertion loss plus 6.02 dB. It is taken over the last 8 periods of a 48 ns
* run, as in the p1db bench. At high level the floating gates and wells are
* still pumping then, so the curve's compression is less than the steady one.

* small signal
alterparam pin_dbm = -20
reset
tran $&tstep $&tstop
linearize v(src) v(rfo)
let i1 = length(time) - 2
let i0 = i1 - $points*$periods + 1
let gain = db(dftamp(v(rfo), time, $fcarrier, i0, i1)/dftamp(v(src), time, $fcarrier, i0, i1))
echo "gain_small_db = $&gain"
destroy all

* -10 to +15 dBm in 2.5 dB steps; the tag spells the level (m7p5 is -7.5 dBm).
* Above about +16 dBm the kit's isolbox diodes stop the run with 'timestep too
* small', so the sweep ends at +15 dBm.
set level = -10
foreach tag m10 m7p5 m5 m2p5 p0 p2p5 p5 p7p5 p10 p12p5 p15
  alterparam pin_dbm = $level
  reset
  tran $&tstep $&tstop
  linearize v(src) v(rfo)
  let i1 = length(time) - 2
  let i0 = i1 - $points*$periods + 1
  let gain = db(dftamp(v(rfo), time, $fcarrier, i0, i1)/dftamp(v(src), time, $fcarrier, i0, i1))
  echo "gain_{$tag}_db = $&gain"
  let next = $level + 2.5
  set level = "$&next"
  destroy all
end
rusage
.endc
.end
