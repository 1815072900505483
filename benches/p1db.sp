* rietra input 1 dB compression, reference state, 2.45 GHz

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

* Gain is taken over the last 8 periods of a 48 ns run. At high level the
* floating gates and wells are still pumping then: held 150 ns, +15 dBm
* compresses further for about 100 ns, so the compression printed at the top
* of the bracket is less than the steady one. The grid step is a 50th of a
* period, so the window holds whole periods.

* small signal
alterparam pin_dbm = -20
reset
tran $&tstep $&tstop
linearize v(src) v(rfo)
let i1 = length(time) - 2
let i0 = i1 - $points*$periods + 1
let gain = db(dftamp(v(rfo), time, $fcarrier, i0, i1)/dftamp(v(src), time, $fcarrier, i0, i1))
set gain_small = "$&gain"
destroy all

* top of the bracket
* From about +16.3 dBm at slow and +18.5 dBm at typ (2.4 to 2.7 V peak at RFI),
* the kit's isolbox diodes stop the run with 'timestep too small' at a negative
* peak, so the bracket ends at +15 dBm.
set low = -10
set high = 15
set low_shown = 0
alterparam pin_dbm = $high
reset
tran $&tstep $&tstop
linearize v(src) v(rfo)
let i1 = length(time) - 2
let i0 = i1 - $points*$periods + 1
let drop = $gain_small - db(dftamp(v(rfo), time, $fcarrier, i0, i1)/dftamp(v(src), time, $fcarrier, i0, i1))
set drop_high = "$&drop"
echo "level $high dBm: compression $drop_high dB"
echo "compression_top_db = $drop_high"
destroy all

if $drop_high < 1
  echo "ip1db_dbm = $high"
  echo "ip1db_bracketed = 0"
else
  * bisection, 8 steps of the 25 dB bracket
  repeat 8
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam pin_dbm = $middle
    reset
    tran $&tstep $&tstop
    linearize v(src) v(rfo)
    let i1 = length(time) - 2
    let i0 = i1 - $points*$periods + 1
    let drop = $gain_small - db(dftamp(v(rfo), time, $fcarrier, i0, i1)/dftamp(v(src), time, $fcarrier, i0, i1))
    echo "level $middle dBm: compression $&drop dB"
    if drop < 1
      set low = $middle
      set low_shown = 1
    else
      set high = $middle
    end
    destroy all
  end

  * A bottom that no run showed below compression is no bracket.
  let result = ($low + $high)/2
  echo "ip1db_dbm = $&result"
  echo "ip1db_bracketed = $low_shown"
end
echo "gain_small_db = $gain_small"
rusage
.endc
.end
