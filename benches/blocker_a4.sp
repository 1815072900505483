* rietra blocker: A4 alone under a +10 dBm blocker, both states

.include ../spice/rietra_sw.spice
.include ../spice/rietra_stack.spice
.include ../spice/rietra_a4.spice
.include ../spice/rietra_drv.spice

.param code=0
.param carrier_amp=0.2
.param blocker_amp=2

vsup vdd 0 {vdd}
* ground as a node, so that the stack's lower terminal can be read as a vector
vgnd vss 0 dc 0
vcarrier tone 0 dc 0 ac 1 sin(0 {carrier_amp} 2.45g)
vblocker src tone dc 0 sin(0 {blocker_amp} 2.4g)
rsrc src in 50
rload out 0 50

* bit 3 in with code 8, trim codes 4
vd3 d3 0 {vdd*code}
xdrv 0 0 0 d3 0 0 0 vdd 0 0 vdd 0 gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4 tl40 tl41 tl42 tl80 tl81 tl82 vdd 0
+ rietra_drv
xsec in out gs3 gp3 tl40 tl41 tl42 vdd vss rietra_a4

.control
* Peaks at the section's input (rietra_core n3) in the whole macro, code 0, the larger of typ and ff, 1.08 V,
* 105 C, with the port inductors in place (scratch transients of the extracted core, 25 December 2026).
set node_carrier = 0.0858
set node_blocker = 0.862
set states = ( ref att )
set codes = ( 0 8 )

* devices, with their drain and source nodes
set devices = ( byp rep0 rep1 st1 st2 sl0 sl1 sl2 )
set paths = ( xsec.xbyp xsec.xrep0 xsec.xrep1 xsec.xst.xsw1 xsec.xst.xsw2 xsec.xsl0 xsec.xsl1 xsec.xsl2 )
set drains = ( in xsec.b xsec.rep_1 xsec.m xsec.xst.mid xsec.l0 xsec.l1 xsec.l2 )
set sources = ( out xsec.rep_1 out xsec.xst.mid vss xsec.m xsec.m xsec.m )
set count = 8

* A window of five beats of the two tones after 60 ns, on a 10 ps grid
set points = 10000
let tstop = 160n
define dftamp(x, tt, f, i0, i1) 2*sqrt(mean(x[i0,i1]*cos(2*pi*f*tt[i0,i1]))^2 + mean(x[i0,i1]*sin(2*pi*f*tt[i0,i1]))^2)
define lower(a, b) (a + b - abs(a - b))/2

* source levels that give the macro's peaks at the section's input, reference state
ac lin 1 2.4g 2.4g
let blocker = $node_blocker/mag(v(in))
set blocker = "$&blocker"
ac lin 1 2.45g 2.45g
let carrier = $node_carrier/mag(v(in))
set carrier = "$&carrier"
echo "source_blocker_v = $blocker"
echo "source_carrier_v = $carrier"
alterparam carrier_amp = $carrier
destroy all

let s = 1
repeat 2
  set state = $states[$&s]
  alterparam code = $codes[$&s]

  * carrier alone, then with the blocker
  let b = 0
  repeat 2
    if b = 0
      alterparam blocker_amp = 0
    else
      alterparam blocker_amp = $blocker
    end
    reset
    tran 10p $&tstop 0 20p
    linearize
    let i1 = length(time) - 1
    let i0 = i1 - $points + 1
    let gain = db(dftamp(v(out), time, 2.45e9, i0, i1)/$carrier)
    let beat = $points/5
    let first = db(dftamp(v(out), time, 2.45e9, i0, i0 + beat - 1)/$carrier)
    let last = db(dftamp(v(out), time, 2.45e9, i1 - beat + 1, i1)/$carrier)
    let d = 1
    repeat $count
      set path = $paths[$&d]
      set dev = $devices[$&d]
      let g = v({$path}.gi)
      let pw = v({$path}.bi)
      let nw = v({$path}.nw)
      if b = 0
        * the carrier-alone levels go to the const plot, which the next run does not replace
        let x = mean(g[i0,i1])
        set g0 = "$&x"
        let x = mean(pw[i0,i1])
        set pw0 = "$&x"
        let x = mean(nw[i0,i1])
        set nw0 = "$&x"
        set back = $curplot
        setplot const
        let {$dev}_g0 = $g0
        let {$dev}_pw0 = $pw0
        let {$dev}_nw0 = $nw0
        setplot $back
      else
        let low = lower(v($drains[$&d]), v($sources[$&d]))
        let shift = 1000*(mean(g[i0,i1]) - {$dev}_g0)
        let swing = 500*(vecmax(g[i0,i1]) - vecmin(g[i0,i1]))
        echo "{$state}_{$dev}_gate_dc_mv = $&shift"
        echo "{$state}_{$dev}_gate_pk_mv = $&swing"
        let shift = 1000*(mean(pw[i0,i1]) - {$dev}_pw0)
        let swing = 500*(vecmax(pw[i0,i1]) - vecmin(pw[i0,i1]))
        echo "{$state}_{$dev}_pwell_dc_mv = $&shift"
        echo "{$state}_{$dev}_pwell_pk_mv = $&swing"
        let shift = 1000*(mean(nw[i0,i1]) - {$dev}_nw0)
        let swing = 500*(vecmax(nw[i0,i1]) - vecmin(nw[i0,i1]))
        echo "{$state}_{$dev}_nwell_dc_mv = $&shift"
        echo "{$state}_{$dev}_nwell_pk_mv = $&swing"
        * gate above the lower of drain and source, and p-well above it (junction forward bias)
        let drive = 1000*vecmax(g[i0,i1] - low[i0,i1])
        let forward = 1000*vecmax(pw[i0,i1] - low[i0,i1])
        echo "{$state}_{$dev}_vgs_max_mv = $&drive"
        echo "{$state}_{$dev}_junction_max_mv = $&forward"
      end
      let d = d + 1
    end
    if b = 0
      set back = $curplot
      set gain0 = "$&gain"
      setplot const
      let gain0 = $gain0
      setplot $back
    else
      let change = gain - gain0
      let drift = last - first
      echo "{$state}_gain_db = $&gain0"
      echo "{$state}_gain_change_db = $&change"
      echo "{$state}_drift_db = $&drift"
      * DC current that the section drives out of its RF ports, which a floating path would have to sink
      let path = 1e6*(mean(v(in)[i0,i1]) + mean(v(out)[i0,i1]))/50
      let mid = 1000*mean(v(xsec.xst.mid)[i0,i1])
      echo "{$state}_path_dc_ua = $&path"
      echo "{$state}_stack_mid_dc_mv = $&mid"
    end
    let b = b + 1
  end
  let s = s + 1
end
rusage
.endc
.end
