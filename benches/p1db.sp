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
save v(src) v(rfo)

* amplitude at the carrier between samples i0 and i1 of a uniform grid
define dftamp(x, tt, f, i0, i1) 2*sqrt(mean(x[i0,i1]*cos(2*pi*f*tt[i0,i1]))^2 + mean(x[i0,i1]*sin(2*pi*f*tt[i0,i1]))^2)

* The gain is taken over the last 12 periods of a 12 ns run, after the
* floating gates and wells have followed the swing. The step is a 200th of
* a period, so the window holds whole periods.

* small signal
alterparam pin_dbm = -20
reset
tran $&tstep $&tstop
linearize v(src) v(rfo)
let i1 = length(time) - 2
let i0 = i1 - 200*$periods + 1
let g = db(dftamp(v(rfo), time, $fcarrier, i0, i1)/dftamp(v(src), time, $fcarrier, i0, i1))
set gain_small = "$&g"
destroy all

* top of the bracket
set low = -10
set high = 20
set low_shown = 0
alterparam pin_dbm = $high
reset
tran $&tstep $&tstop
linearize v(src) v(rfo)
let i1 = length(time) - 2
let i0 = i1 - 200*$periods + 1
let drop = $gain_small - db(dftamp(v(rfo), time, $fcarrier, i0, i1)/dftamp(v(src), time, $fcarrier, i0, i1))
set drop_high = "$&drop"
destroy all

if $drop_high < 1
  echo "ip1db_dbm = $high"
  echo "ip1db_bracketed = 0"
else
  * bisection, 8 steps of the 30 dB bracket
  repeat 8
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam pin_dbm = $middle
    reset
    tran $&tstep $&tstop
    linearize v(src) v(rfo)
    let i1 = length(time) - 2
    let i0 = i1 - 200*$periods + 1
    let drop = $gain_small - db(dftamp(v(rfo), time, $fcarrier, i0, i1)/dftamp(v(src), time, $fcarrier, i0, i1))
    echo "step at $middle dBm: compression $&drop dB"
    if drop < 1
      set low = $middle
      set low_shown = 1
    else
      set high = $middle
    end
    destroy all
  end

  * A bracket whose bottom was never shown to be below compression is not one.
  let result = ($low + $high)/2
  echo "ip1db_dbm = $&result"
  echo "ip1db_bracketed = $low_shown"
end
echo "gain_small_db = $gain_small"
rusage
.endc
.end
