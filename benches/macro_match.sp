* rietra macro match: input and output return loss of the assembled macro as extracted, 32 codes at trim 4,
* and the reference state's insertion loss

vsup vdd 0 {vdd}

* control pins as DC levels, code 0 and trim codes 4
vd0 d0 0 dc 0
vd1 d1 0 dc 0
vd2 d2 0 dc 0
vd3 d3 0 dc 0
vd4 d4 0 dc 0
vt40 t40 0 dc 0
vt41 t41 0 dc 0
vt42 t42 0 dc {vdd}
vt80 t80 0 dc 0
vt81 t81 0 dc 0
vt82 t82 0 dc {vdd}

* 50 ohm ports, one driven at a time
v1 p1 0 dc 0 ac 1
r1 p1 rfi 50
v2 p2 0 dc 0 ac 0
r2 p2 rfo 50

xdut rfi rfo d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 0 vdd 0 rietra

.control
save v(rfi) v(rfo)
set worst_in = 1000
set worst_out = 1000
set code_in = -1
set code_out = -1
set il_ref = 0

* With a 1 V source behind 50 ohm, a port's reflection is 2 v - 1.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level = @vsup[dc]
  let rest = $code
  foreach bit 0 1 2 3 4
    let high = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let pin = high*level
    alter vd$bit dc=$&pin
  end

  alter @v1[acmag] = 1
  alter @v2[acmag] = 0
  ac lin 11 2.4g 2.5g
  let rl = vecmin(-db(2*v(rfi) - 1))
  if rl < $worst_in
    set worst_in = "$&rl"
    set code_in = $code
  end
  * S21 is 2 v(rfo) with the output port's source at zero
  if $code = 0
    let il = vecmax(-db(2*v(rfo)))
    set il_ref = "$&il"
  end
  destroy all

  alter @v1[acmag] = 0
  alter @v2[acmag] = 1
  ac lin 11 2.4g 2.5g
  let rl = vecmin(-db(2*v(rfo) - 1))
  if rl < $worst_out
    set worst_out = "$&rl"
    set code_out = $code
  end
  destroy all
end

* Every code must have run: a code that failed leaves its worst at the start value.
if $code_in < 0
  echo "macro_match: no code was simulated"
  quit 1
end
let rl_in = $worst_in
let rl_out = $worst_out
let rl = min(rl_in, rl_out)
let il = $il_ref
echo "rl_in_db = $&rl_in"
echo "rl_out_db = $&rl_out"
echo "rl_db = $&rl"
echo "il_ref_db = $&il"
echo "note: worst input match at code $code_in, worst output match at code $code_out"
rusage
.endc
.end
