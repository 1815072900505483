# Rietra design notes

## Design

Rietra is a 5-bit switched-resistor step attenuator between two 50 ohm ports. Five sections sit in series on an
RF path held at 0 V DC, in the order A0.5, A8, A2, A4, A1, so that the two bridged tees do not load each other.
Two 15 pF cap_cmim blocks (4.4 ohm at 2.4 GHz) isolate the path from the pins, and two 10 kohm rppd bleed
resistors hold it at 0 V. Every switch is an sg13_lv_nmos of 0.13 um length in its own isolbox, with 20 kohm
rppd resistors to its gate line, its p-well and its N-well. An on switch has its gate at VDD and its source and
drain at 0 V, an off switch has all three at 0 V, so no negative supply is needed.

Two series inductors, the kit's inductor2 cell (two turns of 20 um TopMetal2, 2.23 nH), sit at the core's ports
between the pins' DC blocks and the first and last section. The core's shunt capacitance, some 1.5 pF on the path
and the sections' inner nodes once drawn, then forms a low-pass tee with them whose image impedance is close to
50 ohm in the band. Without them the drawn core's return loss was 8 dB.

The attenuation code drives the sections through rietra_drv, one inverter pair per bit behind a glitch-safe
delay. The first inverter drives the series (bypass) line, high in the reference state, and the second drives
the shunt line, high with the bit in. With the GS pin low the delay passes D two gates later, and the macro
switches as it always did; with GS high a bit's falling D is held back by an RC, so that arriving bits are in
before leaving bits go (Glitch-safe mode). The trim codes of A4 and A8 go through two inverters per line, so a
high pin puts its leg in.

## Switch cell

| quantity | value | note |
|---|---|---|
| on-resistance | 619 ohm um | tt, 1.2 V, 25 C; 1.44 times at slow, 0.81 times at fast |
| shunt capacitance of an on switch, both terminals | 5.3 fF at 5 um, 12.3 fF at 50 um, 21.6 fF at 150 um | N-well fed through 20 kohm |
| finger width | about 5 um | flat optimum of shunt capacitance between 5 and 10 um |

The figures come from S-parameter runs of single rietra_sw cells at typical (schematic), in scratch decks built
on the kit's corner libraries, which are not part of the repository. The N-well resistor puts the p-well to
N-well and N-well to substrate junctions in series, which halves the capacitance that every switch hangs on the
path. Every switch also carries about 4 fF that does not scale with its width (the smallest isolbox and its bias
resistors), so the number of switches on the path matters as much as their width.

## Sections

Each section is sized for its step plus its own reference-state loss, and then re-centred in the macro on the
drawn and extracted core with its port inductors. The extraction carries the drawn path's metal and the series
arms' metal where they are drawn (Drawn core, below), which the steps see: the metal in a tee's series arm adds to
its attenuation state only, and the reference state's better match with the wider inductors took mismatch loss
out of it. Every step read 0.04 to 0.2 dB large, and both trims sat on code 0, until the tees' series resistors,
A4's bridge and shunt and A8's bridge and shunt were re-centred (sparams at the five corners, 25 December 2026).

| section | topology | R1 | R2 | bypass | replica | stack | other |
|---|---|---|---|---|---|---|---|
| A0.5 | embedded-switch tee | 1.89 ohm | 669 ohm | 4.0 ohm, 155 um | 2.97 ohm, 209 um | 2 x 3.9 um (320 ohm) | 14 fF phase capacitor |
| A1 | embedded-switch tee | 3.02 ohm | 335 ohm | 4.0 ohm, 155 um | 4.10 ohm, 151 um | 2 x 10.8 um (114 ohm) | 24 fF phase capacitor |
| A2 | embedded-switch tee | 7.82 ohm | 168 ohm | 4.0 ohm, 155 um | 5.57 ohm, 111 um | 2 x 27.8 um (45 ohm) | 38 fF phase capacitor |
| A4 | bridged tee, R3 = 50 ohm | 24 units (10.4 ohm) | 5 units (50 ohm) | 4.1 ohm, 150 um | 2 x 57 um | 2 x 26 um | 726 fF phase capacitor, legs 750/500/250 ohm |
| A8 | bridged tee, R3 = 50 ohm | 11 units (22.7 ohm) | 12 units (20.8 ohm) | 8 ohm, stack of 2 x 155 um | 3 x 40 um | 2 x 114 um | 1940 fF phase capacitor, legs 500/250/125 ohm |

The tees (A0.5, A1, A2) and the bridged tees (A4, A8) are drawn below. Each switch is a rietra_sw, and each
stack is two of them in series with a drain-source resistor across each.

```
embedded-switch tee                          switched bridged tee

        bypass (gate on gs)                          bypass (gate on gs)
   +-----------/ ------------+                 +-----------/ ------------+
   |                         |                 |                         |
   |                         |                 +-- R1 --+-- replica -----+
in +-- R1 --+-- replica -----+ out             |          (gate on VDD)  |
            |  (gate on VDD)                in +-- R3 --+-- R3 ----------+ out
            |                                           |
         R2 || Cph                          R2 || Cph || trim legs (gates on tl0 to tl2)
            |                                           |
   stack of two (gates on gp)                 stack of two (gates on gp)
            |                                           |
           VSS                                         VSS
```

rietra_drv drives each section's two gate lines from its bit of D, and the trim lines from T4 and T8:

| state | D bit | gs (bypass) | gp (shunt stack) | replica | trim legs |
|---|---|---|---|---|---|
| reference | low | VDD, on | 0 V, off | on | cut off by the off stack |
| attenuation | high | 0 V, off | VDD, on | on | in where their T pin is high |

All resistors are rppd. The tees' R1 is one wide, short resistor (l = 0.5 um) and R2 one narrow one. Every
resistor of A4 and A8, including R3 and the trim legs, is the same unit (w = 2 um, l = 1.79 um, 250 ohm),
repeated in series or parallel, so the drawn core can place them common-centroid. spice/units.py types out
rietra_a4.spice and rietra_a8.spice from the unit counts and device widths. The tees carry the sizes that the
section searches below gave, rounded to the 10 nm finger grid.

A8's bypass is a stack of two devices with 20 kohm drain-source resistors, because with a +10 dBm blocker the
off bypass holds about 0.6 V. The replicas of A4 and A8 are stacks of two and three devices of the same total
on-resistance: a single replica carried most of the bridge's swing and compressed A8's attenuation state by
0.39 dB at +10 dBm (doc/failures.md).

## Port inductors

Each inductor is the kit's inductor2 cell with w = 20 um, s = 2.1 um, d = 254 um and two turns, 338 um across
on TopMetal2 with a TopMetal1 underpass, inside a 398 um square IND marker. They sit at the two ends of the
core, their centres about 1.4 mm apart, so the mutual inductance that no model carries is well below 1 pH. The
path is then L, the five sections with their shunt capacitance, and L again: a low-pass tee, matched to 50 ohm
when L is about Z0 squared times half the capacitance.

The cell's size was chosen for loss. Two 12 um turns (1.71 nH, 3.18 ohm) matched the core, but left 4.41 dB of
reference loss at crossed with typical metal and 4.70 dB with the kit's high-end metal. Wider turns lower the
resistance, and a little more inductance than the image match (1.7 nH) raised both the return loss and the
loss: on the earlier drawing, 20 um turns gave 14.8 dB of return loss at slow at 1.7 nH, 15.8 dB at 1.9 nH and
18.0 dB at 2.3 nH (sparams, five corners, scratch runs). The marker must stay under the kit's 400 um square for
its fill-blocking layers (GFil.i), which caps d at about 254 um for 20 um turns; 24 um turns at d = 260 um drew a
420 um marker and failed DRC.

The kit has the cell's layout and its KLayout LVS device but no simulation model, so spice/inductor2.spice is
ours. The signoff configurations load it as a kit model (`[spice] include`), and the schematic, the CDL copy
for `make klvs` and our extraction all name the cell `inductor2` with its own parameters.

| element | expression | value for the core's cells |
|---|---|---|
| inductance | modified Wheeler expression for an octagonal spiral (S. S. Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", IEEE JSSC, 1999), K1 = 2.25, K2 = 3.55 | 2.23 nH |
| TopMetal2 | 11 mohm/sq, 3 um thick, current in one skin depth of one face at 2.45 GHz (the form of C. P. Yue and S. S. Wong) | 2.18 ohm |
| TopMetal1 leads and underpass | 18 mohm/sq, 2 um, the same skin-effect form; lead length and underpass squares measured on the kit cell | 0.34 ohm |
| TopVia2 | 2 x turns arrays of 1.1 ohm vias, as many a row as the cell draws | 0.04 ohm |
| capacitance to substrate | TopMetal2 area at 3.233 aF/um2 and the spiral's outline at 31.175 aF/um (the kit's Magic rules), half at each end | 188 fF |

The resistance is held at its 2.45 GHz value at every frequency and carries aluminium's TC1 of 3.53e-3. The
sheet and via resistances are parameters of the model, at the kit's typical values; the kit's corner libraries
have no metal corner, and its Magic rules give 15 mohm/sq for TopMetal2 at the high end, which `make metal`
sets (Loss with high-end metal, at the end of these notes). Fringe is counted on the outline only, because the edges
that face another turn 2.1 um away are shielded. For the kit cell's own default sizes the expression gives
35 pH (inductor2) and 216 pH (inductor3), against the estimates of 33.3 and 221.5 pH that the kit's PCells show,
and tests/test_inductor.py holds both. A filament sum over the drawn rings of the earlier three-turn cell gave 7%
less than the expression (design review R3.8).

Our extraction takes the inductor from the kit's KLayout deck as a device and gives Magic a copy of the core
without the spirals' metal, because the model already holds that capacitance and Magic would join the two
terminals through the spiral. layout/inductor.lvs tells the kit's deck that its extracted class `inductor` and
the schematic's `inductor2` are one device, and keeps the cell's LA and LB texts off the nets.

The match is not sensitive to the model's values. core_match at typ on the drawn core with the earlier
two-turn 12 um cell, with one element of the model scaled at a time (scratch copies of the run folder,
25 December 2026):

| model change | return loss, dB |
|---|---:|
| none | 17.33 |
| L x 0.8 | 14.52 |
| L x 1.2 | 20.69 |
| R x 1.5 | 17.09 |
| R x 2 | 16.75 |
| C x 0.5 | 18.38 |
| C x 2 | 15.54 |

A first cut used three 7 um turns (2.09 nH, 5.8 ohm). It matched as well (18.0 dB at typ) but cost 0.5 dB more
loss at every corner, so we moved to two wider turns and re-centred the sections again.

## Balanced arms

A step depends on its resistances against the fixed 50 ohm, and on-resistance and rppd sheet resistance move
independently. Each tee therefore sets the transistor share of both arms so that its step is insensitive to
both. We sized the tees by a Nelder-Mead search on the transistor-level section alone between 50 ohm ports,
which minimised the spread of the step over seven corners (typ, slow, fast, slow_cold, crossed, ff at 1.08 V and
105 C with bcs passives, and ff at 1.32 V and -40 C with wcs passives), with the bypass held at 4 ohm. The
searches left a spread over those seven corners of 0.009 dB (A0.5), 0.017 dB (A1) and 0.019 dB (A2), against
0.065, 0.159 and 0.124 dB for the first cut (scratch section decks, schematic).

The linear script `python3 -m rietra.balance` reads the sizes from spice/ and gives the derivatives of each step
to the log of on-resistance and of rppd sheet resistance at typical, from a resistive model of each state (on
switches at 619 ohm um, rppd at 260 ohm per square plus 35 ohm um of contact). Before is the first cut, after is
the present netlist.

| section | d step / d ln Ron, before | after | d step / d ln rsh, before | after |
|---|---:|---:|---:|---:|
| A0.5 | +0.060 | +0.027 | -0.200 | -0.037 |
| A1 | +0.142 | +0.046 | -0.442 | -0.143 |
| A2 | +0.067 | +0.040 | -0.570 | -0.210 |
| A4 | -0.098 | -0.002 | -0.727 | -0.091 |
| A8 | -0.095 | +0.332 | -0.550 | -0.974 |

Figures are in dB per unit change of the log. The linear model leaves out the switches' capacitance and the
change of on-resistance with temperature, which the transistor-level search includes, so A1 and A2 keep a
sheet-resistance term of -0.14 and -0.21 dB that the search balanced against those. The search ran before
the tees were re-centred twice, first for the port inductors (shunt resistors longer by 19%, 23% and 3%), then for
the drawn arms' metal (series resistors 18%, 22% and 10% lower); the after column is the present netlist, and
the linear model leaves out that metal too. On the drawn core the error of codes 1 to 7 stays within 0.070 dB at
the five corners (tee_error, sparams). A4 and A8 are trimmed at
each die's process, so their process terms do not count; their drift over supply and temperature does, and
their replicas and stacks were chosen for it (next section).

## Bridged tees and drift

A4's and A8's unit counts, replica widths and stack widths came from a search that minimised the largest drift
of the step from its trim point (the same process at 25 C and 1.2 V) over the seven corners, with the step held
at its in-circuit value. Of the nine combinations of unit counts tried, we took the one with the least
reference-state capacitance whose drift stayed within about 0.07 dB. With the replica stacks in place, A4 drifts
from -0.067 to +0.046 dB and A8 from -0.057 to +0.024 dB over the seven corners (section runs, schematic, worst
at crossed). Larger stacks drift less (A8 down to 0.023 dB) but put up to 25 fF more on the path. The unit
counts have since been re-centred on the drawn core (Sections), and the replica chains now carry 3.9 ohm (A4) and
8.2 ohm (A8) of drawn via stacks, which the search did not see.

The phase capacitors of the bridged tees are large (726 and 1940 fF) because they sit across a shunt resistor of
only 21 to 50 ohm. They grew from 18 and 30 um squares to 22 and 36 um to bring the relative phase at crossed
within the plan's 4 degree budget on the drawn core (5.2 to 3.95 degrees, sparams), and A4 and A8 were re-centred
for them. The tees carry small ones across their shunt resistor, which make the attenuation state lag
against the off bypass's lead.

## Trim

The trim leg of A4 and A8 is three binary-weighted legs of the unit resistor, each with its own switch, across
the shunt resistor and above the stack, so the off stack disconnects it in the reference state. The trim
procedure (rietra.trim) takes S21 of the reference state and of code 8 and code 16 at every trim code, at the
corner's process, 25 C and 1.2 V, and picks for each section the code whose worst error over 2.4 to 2.5 GHz is
least. It reads the Touchstone files through a reader that checks the frequency grid, so a cut file fails.

The trim sweep below is the trim_sweep bench at typical on the drawn and extracted core (`make trim-sweep`, run
on 25 December 2026 on the present netlist). The reference loss stays within 0.01 dB over all codes, and both
steps rise with the code.

| T | reference loss dB | A4 step dB | A8 step dB |
|---:|---:|---:|---:|
| 0 | 3.1281 | 3.9502 | 7.8970 |
| 1 | 3.1281 | 3.9650 | 7.9203 |
| 2 | 3.1317 | 3.9818 | 7.9542 |
| 3 | 3.1319 | 3.9933 | 7.9756 |
| 4 | 3.1328 | 4.0225 | 8.0149 |
| 5 | 3.1331 | 4.0345 | 8.0364 |
| 6 | 3.1365 | 4.0487 | 8.0671 |
| 7 | 3.1370 | 4.0581 | 8.0868 |

The A4 trim step is 0.009 to 0.029 dB and the A8 step 0.020 to 0.039 dB, within the 0.08 and 0.12 dB that the
plan allows, so the trim residue of each bit is below 0.02 dB. From code 4 the legs reach 0.072 dB down and
0.036 dB up on A4, and 0.118 dB down and 0.072 dB up on A8. A4's lowest leg was 1000 ohm until its weight, with
its switch's off capacitance across the open leg, fell to almost nothing, and code 7 read 0.7 mdB below code 6;
at 750 ohm every code rises again (doc/failures.md). The codes chosen at the five corners in CI are T4 1 to 5 and
T8 3 to 4. In the 50 mismatch samples at typ and slow (Mismatch, below) they are T4 0 to 4 and T8 2 to 5, so at
slow, where A4's step reads large, some samples reach A4's lowest code with none to spare; their error after
trim stays within 0.149 dB.

## Accuracy, residue and drift

The figures below come from the sparams bench at the five corners in the CI run of 25 December 2026 (.ci/run in
a fresh clone, commit 77f69a1), on the drawn core's extracted netlist. The bench trims at the corner's process,
25 C and 1.2 V, measures every state there (the residue), then moves the same session to the corner's supply and
temperature (the error after trim). Drift is the difference of the two, state by state. Figures are the largest
magnitude over the 32 states and 2.4 to 2.5 GHz, in dB, with the sign of the worst value.

| corner | T4, T8 | error after trim | residue at the trim point | drift | codes 1 to 7 (tees) | 4 and 8 dB states | before trim |
|---|---|---:|---:|---:|---:|---:|---:|
| typ | 3, 4 | 0.130 | -0.130 | +0.000 | -0.015 | 0.028 | 0.102 |
| slow | 1, 3 | 0.099 | -0.160 | +0.111 | +0.037 | 0.056 | 0.089 |
| fast | 4, 3 | 0.245 | -0.139 | -0.117 | +0.032 | 0.096 | 0.198 |
| slow_cold | 1, 3 | 0.220 | -0.160 | -0.062 | -0.057 | 0.054 | 0.145 |
| crossed | 5, 3 | 0.175 | -0.134 | -0.105 | +0.070 | 0.104 | 0.143 |

The budget splits 0.40 dB into trim residue 0.10, tees 0.08, drift 0.10, interaction 0.05, band slope 0.03
and mismatch 0.04. The tees stay within 0.070 dB at every corner. Drift reaches 0.117 dB at fast, a little above
its 0.10 dB share, and the largest error after trim is 0.245 dB there, within the 0.40 dB budget. The residue at
the trim point, 0.13 to 0.16 dB, is mostly interaction, not trim: the trim, which by the specification sees only
the 4 and 8 dB states, does not take out the small reflections that the sections' attenuation states leave and
that add along the core. It grew from 0.07 to 0.11 dB when the arms' metal entered the extraction and the
sections were re-centred on it.

## Loss, return loss and phase

Same run, extracted view. Return loss is the worst of all 32 states over the band, and phase the worst state
against the reference state at 2.45 GHz.

| corner | reference loss, dB | input return loss, dB | output return loss, dB | phase, deg |
|---|---:|---:|---:|---:|
| typ | 3.15 | 16.92 | 17.51 | 1.68 |
| slow | 3.82 | 15.84 | 16.32 | 0.95 |
| fast | 2.78 | 17.34 | 17.97 | 2.24 |
| slow_cold | 3.11 | 16.45 | 17.15 | 0.52 |
| crossed | 3.92 | 16.20 | 16.78 | 3.95 |

Return loss keeps the plan's 15 dB at every corner, with 0.84 dB to spare at slow. Loss meets the 4.2 dB target
at crossed with 0.28 dB to spare, and the specification's 4.5 dB with high-end metal as well (Loss with high-end
metal, below). Against the previous core (4.41 dB at crossed), the wider inductor turns (2.57 ohm a cell for
3.18), the lower-resistance bypass terminals (5.47 ohm of reference path for 7.01) and the better match took
0.49 dB. Phase is within its 4 degree budget at every corner, 3.95 degrees at crossed, after the bridged tees'
phase capacitors grew; the relative phase comes mostly from the bridged tees, A8 most.

## Blocker

The walk bench trims, then runs one transient of the whole macro through codes 0, 1, 2, 4, 8, 16, 15 and 31,
with the wanted carrier at 2.45 GHz and -10 dBm and a +10 dBm blocker at 2.40 GHz on the same input. The step
error is the wanted carrier's, over five whole beats (100 ns) from 20 ns after each code change. After the trim,
the same ngspice session also takes the S-parameters of the eight walked states at the corner's supply and
temperature with the chosen codes, so the walk prints the blocker's shift of each step against its small-signal
value (shift_db) and the reference state's loss of the carrier beside its small-signal loss.

The codes reach the macro through rietra_ctrl. The walk compiles the RTL with Icarus in its run folder and runs
it in ngspice's d_cosim, fed by ADC bridges from PWL sources on SCLK, SDI, LE, PS, P[4:0] and RST_N, with DAC
bridges into the kit buffers (sg13g2_buf_1) that drive D. RST_N is low from 1 to 3 ns, so D holds code 31 until
code 0 is latched from P at 5 ns. Codes 1, 4, 16 and 15 are shifted in with PS low during the slot before theirs,
and codes 2, 8 and 31 come on P with PS high, each latched by LE at its slot's start. The bench checks that D
holds each code from 0.5 ns after its LE until the next, and prints the longest switching time (switch_ps, 163 ps
at typ). The trim still runs first, on the same macro with static pins, because d_cosim gives no output at an
operating point.

Figures from the CI run of 25 December 2026 (commit 77f69a1, drawn core), and from `make crossings` for
ff, 1.08 V, 105 C. The shift is the walked step under the blocker less the same state's small-signal step at
2.45 GHz, largest magnitude, with its code.

| corner | T4, T8 | step error, dB | worst code | shift, dB | shift's code | carrier's reference loss under the blocker, dB | the same, small-signal, dB |
|---|---|---:|---:|---:|---:|---:|---:|
| typ | 3, 4 | -0.199 | 15 | -0.137 | 15 | 3.29 | 3.13 |
| slow | 1, 3 | -0.274 | 15 | -0.190 | 15 | 4.04 | 3.80 |
| fast | 4, 3 | -0.301 | 31 | -0.114 | 15 | 2.90 | 2.77 |
| slow_cold | 1, 3 | -0.243 | 15 | -0.104 | 15 | 3.24 | 3.09 |
| crossed | 5, 3 | -0.279 | 15 | -0.216 | 15 | 4.13 | 3.90 |
| ff, 1.08 V, 105 C | 4, 3 | -0.383 | 31 | -0.294 | 31 | 4.07 | 3.75 |

The blocker compresses the reference state most, and each attenuated state less, since the sections ahead of it
take the blocker down, so every step comes out short. The cause is the off shunt stacks of the reference state,
in every section. Their gates float at 0 V through 20 kohm and follow the drain and source through the gate
capacitances, so at the blocker's peaks each gate stands 0.2 to 0.55 V above the lower of its two terminals,
the top device of a stack carrying 55 to 70% of the stack's swing. That is at the threshold of a hot device, so
the channel conducts on the peaks and loads the path. The figures below come from scratch decks of the schematic
core with its inductors, between 50 ohm, and from the walk's macro (peaks at code 0), 25 December 2026, on the
netlist before the last re-centring.

| check | typ | ff, 1.08 V, 105 C |
|---|---:|---:|
| carrier's loss in the reference state under the blocker, dB | 0.085 | 0.241 |
| the same with every off stack's gate held at -0.5 V by an ideal source, dB | 0.001 | 0.009 |
| the same with the on gates 0.5 V higher, dB | | 0.218 |
| the same with the path held at 0 V by ideal chokes, dB | | 0.237 |
| A0.5's stack alone held at -0.5 V, dB less | 0.021 | 0.022 |
| A8's stack alone, dB less | 0.012 | 0.098 |
| A2's stack alone, dB less | 0.028 | 0.050 |
| A4's stack alone, dB less | 0.004 | 0.028 |
| A1's stack alone, dB less | 0.018 | 0.030 |

The blocker's peak is 0.92 V at the macro's input and 1.06 V at the first section, which the inductor lifts;
it falls to 0.81 V at the last. Each section alone, fed with the level it sees in the macro, is in a plain deck
(benches/blocker_a05.sp and the others, `signoff sim signoff/crossings/rietra_crossings.toml blocker_a05
--corner ff_low_hot`), which prints the carrier's gain change under the blocker in both states and the DC shift
and peak of every switch's gate, p-well and N-well. The sections alone understate the macro's loss, which grows
section by section along the cascade; we have not traced why.

A stack of two whose gates sit at the channel's DC level leaves each gate about a quarter of the node's swing
above its source, and none of the sizes, bias resistors, lengths or section orders that we tried moved the loss by
more than 0.03 dB (doc/failures.md, The blocker's shift). A gate held below the channel removes it: each stack
behind two MIM blocks, its nodes biased from the series line, took the loss to 0.036 dB at ff, 1.08 V, 105 C, but
its states did not settle as sized. The walk's error meets the plan's 0.40 dB budget and the specification's
0.5 dB at every corner and at the crossing; the blocker's shift misses the plan's 0.10 dB everywhere, and the
stretch row blocker_shift prints it.

The first cut's walk showed about +0.7 dB toward less attenuation for a few nanoseconds on the 4 to 8 dB change,
because A4 leaves before A8 arrives. The direct mode still does this; the glitch-safe mode removes it (Glitch-safe
mode).

## Model

va/rietra.va holds one module, rietra_section, which describes a section in its two states and, for A4 and A8,
at each trim code. Each state is the section's equivalent tee at 2.45 GHz: its S-parameters (loss and phase of
S21, both matches) give Z11, Z22 and Z12, the tee's arms are Z11 - Z12 and Z22 - Z12, and its shunt branch is
Z12. A series arm is a resistor and an inductance where its reactance is inductive, or a resistor with a
capacitance across it where it is capacitive, so that its resistance does not slope across the band; the shunt
branch is a resistor with a capacitance across it. A smooth function of the control pin moves every element
between the two states, and the trim pins choose the parameters of their code. Compression is a conductance
g V |V|^e across the shunt branch, whose exponent and scale are fitted to the transistor core (below), limited so
that a state that expands does not become a negative resistance under a strong blocker.

The model bench (rietra/model.py, the bench `model`) takes the model's parameters at the corner from the drawn
core itself. It cuts the extracted netlist that signoff gives the bench into its seven stages (the two inductors
and the five sections, in rietra_core's order): a net belongs to a stage when its name carries the stage's
instance, or when the stage's Rpath_ resistor reaches it, and the wiring capacitance on a path net between two
stages is shared equally between them. Each section's run is then its own drawn devices with its wiring and its
path metal, driven by rietra_drv, between 50 ohm, in both states and at every trim code. The bleed resistors are
left out of every stage, so that a fault in them shows as a disagreement. The section runs carry 1.68 pF of the
wiring on RF nets; the other 1.95 pF lies between control and supply nets, which carry no RF.

Compression comes from the transistor macro: the bench runs it at -10, +10 and +15 dBm at codes 0 and 31 (48 ns
at 2.45 GHz, as the p1db bench does), takes each section's share from the change of the carrier across it and
its level from the peak it sees there, fits the exponent from the ratio of the two levels, and scales the
sections with two runs of the model onto the transistors' total at +15 dBm. The transistors compress about as
the fourth power of the voltage, not as a cubic. At 48 ns the gates and wells are still pumping: with +15 dBm
held 150 ns the extracted macro compresses further for about 100 ns (README, Results), so the model is fitted to
less than the steady compression.

The bench compares the model with the core in all 32 states and at every trim code of the 4 and 8 dB states, both
alone and between the macro's DC blocks (rietra_dcblk's own S-parameters, cascaded), and prints the worse of the
two as s21_error_db (the locked row model_s21) and phase_error_deg (the project row model_phase). The figures at
the five corners are in the README.

`make model` runs the bench at the five corners and writes model/rietra_CORNER.spice: the subcircuit rietra_model
at the macro's pins (rfi, rfo, d0 to d4, t40 to t42, t80 to t82, vdd, vss) with the corner's section cards, the
inductors with their wiring, the bleed resistors and the DC blocks as their tee at 2.45 GHz, every element held
at the corner's temperature. The files are generated, and say so and by what; rietra/modelgen.py is their
generator. A scratch run at typ on all 32 states found the model within 0.15 dB and 1 degree of the drawn core from
about 0.9 to 3.6 GHz, and within 0.06 dB and 0.3 degree from 1.9 to 2.9 GHz. Compression is fitted at 2.45 GHz
only, each trimmed section uses the compression of its code 4 at every code, and each file defines inductor2,
so a deck loads one corner at a time.

The long records on the model (compression and IIP3 in every state, and a walk over all 32 codes under blockers
from -10 to +15 dBm) come from `make model-records` and are in the section Model records at the end of these
notes. The model's compression of the reference state agrees with the transistors' within 0.013 dB at +10
and +15 dBm there, but its IIP3 (26.2 dBm) is far below the transistors' 37.7 dBm (iip3 bench, CI run): a
memoryless law fitted to compression cannot follow the wells' and gates' slow pumping, which compresses a carrier
without making products 50 MHz away, so the records' IIP3 column is the model's, not the macro's.

## Control register

rietra_ctrl (rtl/rietra_ctrl.sv) takes the code from a 3-wire serial port or from parallel pins and drives
D[4:0] of the macro. Its rules are fixed here so that the logic, its bench and the firmware read them the same way.

| port | direction | function |
|---|---|---|
| SCLK | input | serial clock; SDI is sampled on its rising edge |
| SDI | input | serial data, five bits, D4 first |
| LE | input | latch enable; the rising edge copies the selected source into D[4:0], so all bits switch together |
| PS | input | source select: high takes the parallel pins P[4:0], low takes the shift register |
| P[4:0] | input | parallel code |
| RST_N | input | asynchronous reset, active low; sets D[4:0] to 31 (15.5 dB) to protect the receiver at power-up |
| D[4:0] | output | attenuation code to the macro |

D changes only at the rising edge of LE, or when RST_N falls. With PS low, the five bits shifted in last before LE
are taken, D4 first, so shifting 1, 0, 0, 0, 0 gives code 16 (8 dB). Reset also fills the shift register with
31, so an LE with nothing shifted in keeps the attenuator at 15.5 dB.

`make logic` (the bench `logic`) runs two Icarus benches. The self-checking bench (rtl/tb/rietra_ctrl_tb.sv) keeps
its own reference model, written from the table above, and drives serial and parallel codes, LE in the middle of
a shift, more than five SCLK edges before LE, PS and P changing while LE is low, and reset during a shift and
while LE is high. A monitor counts any change of D at another instant than a rising LE or a falling RST_N. The
reset test (rtl/tb/rietra_ctrl_reset_tb.sv) starts with every input unknown and counts unknown or floating bits
of D at nine instants. On the present RTL they give 0 failures in 1380 checks and 0 unknown bits (`signoff sim
signoff/rietra.toml logic --corner typ`, 25 December 2026). The planted fault tests/faults/le_falling.patch, an
output register that captures on the falling edge of LE, gives 361 failures in the same bench.

`make flow` (the bench `flow`) runs rietra_ctrl through OpenROAD-flow-scripts as installed, on ihp-sg13g2 with
the sg13g2 standard cells, reading the SystemVerilog through Yosys's built-in slang frontend (flow/config.mk,
flow/rietra_ctrl.sdc). The flow repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners together with
0.1 ns of hold margin, and repairs timing again after the clock tree once the port budgets count from the built
tree. SCLK is constrained at 50 MHz. LE is timed as a clock of the same period that rises 10 ns after SCLK, so
the path from the shift register to the latch is timed against the 10 ns that the datasheet gives from the last
SCLK edge to LE and from LE to the next SCLK edge. RST_N's recovery and removal are timed against both clocks,
every data port has input or output delays, and all timing carries a 5% derate, early and late, on cells and
nets. The figures come from the routed design, worst over both corners, with the flow's RCX parasitics 11% up
at slow and 11% down at fast (`signoff sim signoff/rietra.toml flow --corner typ`, 25 December 2026, 39 s):

| figure | value |
|---|---|
| setup slack, with recovery and output paths | 1.983 ns (RST_N recovery at the latch, slow) |
| hold slack, with removal and output paths | 0.125 ns (D output, fast) |
| shift register to latch, setup and hold | 9.109 and 10.127 ns |
| detailed-route violations | 0 |
| standard cells | 52, 865.5 um2 of cells, die 9995 um2 |

The kit has no flip-flop with asynchronous set, so the ten registers are reset flip-flops with inverters on D
and Q. The flow's own `make lvs` checks nothing as installed and is not gated on: the platform leaves its LVS
deck unset, so make exits 0 after writing "LVS not supported on this platform" into its report. Pointed at the
platform's KLayout deck it stops with "No layout loaded". SCLK and LE carry clocks but no input delays of their
own.

## Glitch-safe mode

A code change in which bits leave while others arrive passes, in the direct mode, through the state with only
the bits that stay: from code 8 to code 16 the attenuation falls some 2.4 dB below the 4 dB state for a few
nanoseconds, and from 15 to 16 about 4 dB below, a gain spike that the receiver behind the macro sees. The die has no clock and SCLK may be idle in parallel mode, so
the logic cannot time a second step. The glitch-safe mode orders the change in the drivers instead: each bit's
rising D passes at once, and its falling D is held back by an RC, so the arriving bits are in before the leaving
bits go and the attenuation passes above both end states, never below them.

```
 D --[inv]--db--[inv]--dr--[rppd 20k]--[rppd 20k]--+-- dly          xpc: PMOS, VDD to dly, gate on db
          |                                         |                xmc: 80 um2 thin-oxide gate, ~1 pF
          |                                       [xmc]
          |                        GS --+           |
          |                             [NAND2]-----+
          |                               | na
          +---------------------------[NAND2]--- y = D OR (GS AND dly) --> series and shunt line inverters
```

With GS low the first NAND2's output is high and y is D two gates later, so the direct mode switches as it
always did. With GS high a rising D reaches y through the second NAND2 at once, and xpc charges dly to VDD in
3 ns (4.4 ns at slow), however briefly the bit stays in. A falling D turns xpc off and lets dly fall through the
two rppd into xmc; y falls once dly crosses the NAND2's threshold, 27 to 33 ns later over the corners. The RC is
the switches' own: the same rppd as their gate resistors and a thin-oxide gate like theirs, so the interval
follows the switches over process and temperature. It must exceed the arriving bits' settling, which is at most
16 ns at slow, and the whole change must still settle within the specification's 200 ns.

The transition benches run 7 to 8, 15 to 16, 8 to 16 and 31 to 0 in both modes (benches/transition.sp with GS
low, benches/transition_gs.sp with GS high), each D from a kit buffer, and the glitch-safe bench adds 8 to 16
with code 8 held only 40 ns. The post (rietra/transition.py) reads the carrier's attenuation under a two-period
Hann window and prints, for every change, the largest fall below the lower end state, the overshoot above the
higher one, the settling to 0.1 dB, the interval from a leaving bit's D to its gate lines and, in glitch-safe
mode, the margin of that interval over the arriving bits' settling. Project rows hold the glitch-safe mode to a
fall of at most 0.1 dB (glitch), settling within 200 ns (glitch_settle) and a positive margin (glitch_interval)
at every corner; the direct mode's fall is printed (glitch_direct). Every fall left in glitch-safe mode is the
kick of the control lines' edges into the path, some 0.24 ns after the edge, not an intermediate state. The
walk runs in glitch-safe mode as well (walk_gs), its windows opening 70 ns after each latch, within the 0.40 dB
error budget (function_budget_gs). The drivers' own configuration holds the interval after a bit held only 10 ns
to at least 95% of the interval after a long one (gs_short_bit, drv_edge bench).

The planted fault tests/faults/gs_rising_delay.patch moves the second inverter behind the output gate, a slip
that delays a rising D and passes a falling one at once; the glitch row must miss with it. The drivers' drawing
script refuses the slipped topology, so the fault runs the glitch-safe bench on the schematics
(`make glitch-schematic`).

## Drawn core

layout/core.py draws rietra_core with KLayout from the kit's device cells (`make layout`), and layout/cells.py
holds those cells: the isolated switch with its substrate tie and bias resistors, the unit resistor with its
via stacks, the MIM capacitor and the inductor. The core script reads every device of spice/rietra_core.spice
and its sections, so the drawing and the netlist cannot drift apart, and places them on a floorplan that is a
table at its top: each section's origin, the tracks of its channel from the path row down, the nets that carry
an attenuating state's series current (on wide tracks) and the nets strapped across the upper row, the path
row's height and the control tracks' positions. Columns run straight from each device to its track, and the
script stops with the entry to change when the devices outgrow the table. The unit resistors of A4 and A8 are
placed common-centroid by resistor name, every isolbox has substrate ties within 20 um, and every port is
labelled on metal in the top cell. The two inductor cells sit at the core's ends, with nothing else inside
their IND markers. doc/layout.png shows the core.

```
        upper row: bypasses, series resistors, replicas, R3 units (strapped nets on TopMetal2 across it)
  LA ==================== path row, TopMetal2, 10 um ==================== LB
        channel tracks of each section (TopMetal2), then the lower row: shunt resistors, legs, stacks
        control tracks (Metal4) above and below the rows, pins at the left edge
```

Each section stands in two rows on either side of the path row. The series devices (bypass, R1, replica, R3)
stand in the upper row, the shunt branch in the lower one. A tee's centre node and a bridge's first chain net are
strapped on TopMetal2 across the upper row, so the attenuating state's series current stays in that row and
only the shunt branch drops to the channel.

Magic's IHP technology has no isolbox device, so signoff can neither extract the core nor compare it with its
schematic: extraction stops with "Magic can't extract the isolbox", and lvs with "isolbox ... is neither a defined
subcircuit nor a device of the kit". The kit's KLayout LVS deck does extract the isolbox, but joins its N-well
terminal only to the buried layer and not to the ring's contacts, so we run a copy of the deck with the ring
joined (layout/isolbox_ring.lvs) and the inductor's two names made one (layout/inductor.lvs). `make klvs` runs
it, it matches the drawn core, and CI stops when it does not. Our own extraction (layout/extract.py) takes the
devices from that deck and the wiring capacitance from Magic, on a copy of the layout in which every net is
labelled, and both signoff configurations name the result as the core's extracted netlist. Every isolbox stays
in it as a device, with a start point for its p-well (0 V) and N-well (1.2 V) as in the schematic's rietra_sw.

The extraction has no resistance of its own, so the layout script counts the RF path's metal from squares and
vias with the kit's typical sheet and via resistances (its Magic rules) and writes it piece by piece beside the
labelled copy. Our extraction puts each piece in as a resistor where it is drawn, named Rpath_ and the section or
inductor that owns it: at each section's input track, at each bypass terminal (both of A8's stacked switches),
along the series arms and at the inductors' leads, with aluminium's temperature coefficient. rietra_dcblk no
longer carries the path's metal. Moving it from the DC blocks into the core lowered the reference loss at typ
from 3.525 to 3.245 dB on the earlier drawing, because most of the metal sits inside the inductors' tee and at
terminals that the series arms partly bypass; a lumped check with the same metal at the inductors' inner leads
gave the same direction (doc/failures.md).

| figure | value | run |
|---|---|---|
| area | 1779.5 x 420.3 um | make layout |
| DRC | clean | signoff run signoff/rietra_core.toml |
| kit KLayout LVS | matches | make klvs |
| wiring capacitance | 4.67 pF, of which 0.53 pF inside one net is left out | make layout (layout/extract.py) |
| path resistance, reference state | 5.47 ohm (7.01 ohm on the earlier drawing): tracks 1.07, columns 0.49, vias and device metal 3.76, inductor leads 0.15 | make layout |
| series arms' metal, attenuating states | 15.3 ohm in all: 0.76 to 1.54 ohm a tee, 3.9 ohm in A4's replica chain, 8.2 ohm in A8's | make layout |
| LU.b, worst distance to a substrate tie | 5.75 um (rule 20 um) | make rules |
| wide-metal spacing, worst margin | 0.54 um (Metal1), 0.06 um (Metal2 to Metal5), 0 um (TopMetal2) | make rules |

These figures come from runs on 25 December 2026 on the present layout. The bypass via stacks now run past the
fingers to the isolbox's outline, which took each bypass terminal from 0.36 and 0.48 ohm to 0.31 and 0.41 ohm;
what is left at each terminal is set by Via1 on the 0.21 um finger strips and by the device's width. The replica
chains' via stacks are the larger part of the arms' metal and have the same floor. The core's return loss at
the five corners is in the README.

## The macro drawn

The macro's top cell, rietra, is drawn by layout/top.py from the drawn core, the drivers and two DC blocks, each
drawn by its own short script from the kit's device cells, and `make layout` builds all of them. doc/macro.png
shows it.

```
             RFO (top edge)
               |
        [rietra_dcblk, upside down]
  +---LA---------- rietra_core ----------LB---+
        [rietra_dcblk]        [rietra_drv]  channel of Metal4 tracks to the core's gate-line pins
               |               | | | |
     RFI (bottom edge)   D[4:0] T4[2:0] T8[2:0] GS VDD VSS (bottom edge, Metal3)
```

| block | script | size | drawn as | its own sign-off |
|---|---|---|---|---|
| rietra_drv | layout/drv.py | 79.51 x 36.98 um | one row of five bit slices (the glitch-safe delay and two gate-line inverters) and six trim slices, in the core's gate-line order; inputs at the bottom edge, gate lines at the top, VDD and VSS on Metal4 rails | signoff/rietra_drv.toml: DRC, lvs, extraction, gate_line_edge and gs_short_bit |
| rietra_dcblk | layout/dcblk.py | 113.9 x 116.2 um | four 50 um cap_cmim squares two by two over one Metal5 plate, TopMetal1 landings at both ends, a substrate tie on VSS | signoff/rietra_dcblk.toml: DRC, lvs, rc extraction, series_loss |
| rietra | layout/top.py | 1779.48 x 563.63 um | the core as drawn; the input DC block below its left gap and the output one upside down above its right gap, each joined to the core's port by a 10 um TopMetal2 track; the drivers below the core's gate-line pins | signoff/rietra_macro.toml: DRC, LEF, our own extraction, return_loss; lvs by `make klvs-macro` |

The DC block's one plate has less edge than four squares apart (the design review's R4.8), and signoff's rc
extraction carries its bottom plate (91.5 fF to VSS) and the plates' resistance (about 0.1 ohm); its schematic
lost the estimated 71 fF load. Its series loss between 50 ohm ports is 0.036 to 0.043 dB at the five corners
(dcblk_loss). The drivers' slowest gate-line edge into A8's bypass stack, the largest gate load, is 1214 ps at
crossed (gate_line_edge, limit 2000 ps), against some 10 ns of the switches' own gate RC, so the switches and not
the drivers set the switching time. The macro's benches simulate the drivers and DC blocks as signoff extracts
them, the core as our own extraction, joined by spice/rietra.spice. The two top-level tracks from the DC blocks to
the core's ports (0.271 ohm and 18.4 fF, 0.162 ohm and 8.6 fF, layout/top.py's count with the kit's typical
TopMetal2 values) stand in spice/rietra.spice as estimated loads; their resistance can't, because the schematic
is compared with the layout, and costs 0.04 dB of reference loss at typ and 0.05 dB at crossed (sparams in a
scratch copy with the resistance added).

layout/top.py also writes the macro's LEF abstract (lef/rietra.lef: its size, every pin on its metal, the rest
of its metal as obstructions) and a blackbox Verilog stub (rtl/rietra.v) with the same pins, D, T4 and T8 as
buses, so that a digital top can place it; signoff/rietra_macro.toml checks that the committed files are the
built ones. layout/extract_macro.py writes our own extraction of the assembled macro: the core's own extraction,
signoff's extractions of the drivers and DC blocks and the two tracks as drawn, which signoff's pex accepts
(4680 fF of wiring, 81.5% of Magic's flat extraction). signoff's lvs stops on the isolbox in the macro as in the
core; the kit's KLayout deck matches the assembled macro (`make klvs-macro`), and CI stops when it does not.

<!-- begin crossings: generated by python3 -m rietra.record crossings -->
## Crossings outside CI

This section is generated by rietra.record from `make crossings`, run 2026-12-25 10:54 UTC, on the extracted layout
of rietra_core (drivers and DC blocks as schematics) of commit 12ffa4b. Edit the generator, not the text: the next
run rewrites it.

The crossings are the conditions of Corners and trim in the architecture that no CI corner holds. Each figure is
the largest magnitude over states and band, with the signed worst value in brackets; bold marks a figure outside
its budget.

| figure | unit | budget | limit | ff, 1.08 V, 105 C, passives bcs | ff, 1.32 V, -40 C, passives wcs |
|---|---|---:|---:|---:|---:|
| error after trim, any state (sparams.error_db) | dB | 0.40 | 0.5 | 0.130 (-0.130) | 0.326 (-0.326) |
| error of codes 1 to 7, untrimmed tees (sparams.tee_error_db) | dB | 0.08 | 0.08 | 0.069 (+0.069) | 0.074 (-0.074) |
| error of the 4 dB and 8 dB states (sparams.bit_error_db) | dB | - | 0.5 | 0.076 (-0.076) | 0.132 (-0.132) |
| reference insertion loss (sparams.il_ref_db) | dB | 4.2 | 4.5 | 3.764 | 2.685 |
| input return loss, worst state (sparams.rl_in_db) | dB | 15 | 10 | 16.478 | 17.075 |
| output return loss, worst state (sparams.rl_out_db) | dB | 15 | 10 | 17.073 | 17.696 |
| relative phase at 2.45 GHz (sparams.phase_error_deg) | deg | 4 | 8 | 3.543 (+3.543) | 1.228 (-1.228) |
| step error under a +10 dBm blocker (walk.error_db) | dB | 0.40 | 0.5 | 0.383 (-0.383) | not run |
| shift of a walked step by the blocker, against its small-signal step at 2.45 GHz (walk.shift_db) | dB | 0.10 |  | **0.294 (-0.294)** | not run |
| reference state's loss of the carrier under the blocker (walk.il_ref_db) | dB | - |  | 4.074 | not run |
| the same without the blocker (small-signal, same session) (walk.il_ref_sparams_db) | dB | - |  | 3.745 | not run |
| trim codes chosen (sparams) | | | | t4 = 4, t8 = 3 | t4 = 1, t8 = 3 |
<!-- end crossings -->

<!-- begin mismatch: generated by python3 -m rietra.record mismatch -->
## Mismatch

This section is generated by rietra.record from `make mismatch`, run 2026-12-25 10:55 UTC, on the extracted layout
of rietra_core (drivers and DC blocks as schematics) of commit 12ffa4b, with 50 fixed-seed mismatch samples a
corner, each trimmed on its own. Edit the generator, not the text: the next run rewrites it.

Worst is the largest magnitude over the samples, with its signed value and its sample; mean and standard deviation
are over the samples' magnitudes. Nominal is the run without mismatch.

| corner | figure | nominal | worst | sample | mean | standard deviation |
|---|---|---:|---:|---:|---:|---:|
| tt, 1.2 V, 25 C | error after trim, any state (error_db), dB | 0.130 | 0.191 (-0.191) | 13 | 0.148 | 0.0154 |
| tt, 1.2 V, 25 C | error of codes 1 to 7, untrimmed tees (tee_error_db), dB | 0.015 | 0.063 (-0.063) | 42 | 0.030 | 0.0139 |
| tt, 1.2 V, 25 C | error of the 4 dB and 8 dB states (bit_error_db), dB | 0.028 | 0.034 (-0.034) | 25 | 0.023 | 0.0055 |
| tt, 1.2 V, 25 C | trim code t4 | 3 | 2 to 4 | | 3.12 | 0.59 |
| tt, 1.2 V, 25 C | trim code t8 | 4 | 3 to 5 | | 3.70 | 0.51 |
| ss, 1.08 V, 105 C, passives wcs | error after trim, any state (error_db), dB | 0.099 | 0.149 (-0.149) | 42 | 0.103 | 0.0183 |
| ss, 1.08 V, 105 C, passives wcs | error of codes 1 to 7, untrimmed tees (tee_error_db), dB | 0.037 | 0.060 (-0.060) | 19 | 0.038 | 0.0089 |
| ss, 1.08 V, 105 C, passives wcs | error of the 4 dB and 8 dB states (bit_error_db), dB | 0.056 | 0.090 (+0.090) | 44 | 0.065 | 0.0098 |
| ss, 1.08 V, 105 C, passives wcs | trim code t4 | 1 | 0 to 3 | | 1.38 | 0.88 |
| ss, 1.08 V, 105 C, passives wcs | trim code t8 | 3 | 2 to 4 | | 3.04 | 0.67 |
<!-- end mismatch -->

<!-- begin model: generated by python3 -m rietra.record model -->
## Model records

This section is generated by rietra.record from `make model-records`, run 2026-12-25 10:56 UTC, at tt, 1.2 V, 25 C,
with the Verilog-A model whose parameters the same run took from the sections cut from the drawn core's extraction,
with their wiring and path metal, and whose compression it fitted to the transistor core at 2.45 GHz, on the
extracted layout of commit 12ffa4b. Edit the generator, not the text: the next run rewrites it.

Every figure here is the model's: the model of the core between the macro's own DC blocks and 50 ohm ports, at trim
code 4. In the same run the model's S21 was within 0.014 dB of the core's in every state (worst at code 24).
Compression is the fall of gain at 2.45 GHz from -10 dBm to the level named. IIP3 comes from two tones of +10 dBm
at 2.425 and 2.475 GHz. The walk steps through all 32 codes with the walk's carrier (-10 dBm at 2.45 GHz) and a
blocker at 2.40 GHz; its step error is against the nominal step, and the shift is the step under the blocker less
the model's small-signal step. The table of codes is at a +10 dBm blocker. The transistor core compresses the
reference state by 0.063 dB at +10 dBm and 0.490 dB at +15 dBm in the same run, the model by 0.076 and 0.495 dB.

| code | gain, dB | compression at +10 dBm, dB | compression at +15 dBm, dB | IIP3, dBm | walk step error, dB | shift by the blocker, dB |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | -3.138 | +0.076 | +0.495 | 26.2 | reference | reference |
| 1 | -3.644 | +0.060 | +0.389 | 27.2 | -0.036 | -0.042 |
| 2 | -4.139 | +0.050 | +0.389 | 27.0 | -0.059 | -0.060 |
| 3 | -4.647 | +0.038 | +0.296 | 28.1 | -0.082 | -0.091 |
| 4 | -5.136 | +0.041 | +0.313 | 27.9 | -0.089 | -0.087 |
| 5 | -5.640 | +0.031 | +0.231 | 29.2 | -0.116 | -0.119 |
| 6 | -6.125 | +0.027 | +0.254 | 28.7 | -0.128 | -0.116 |
| 7 | -6.629 | +0.019 | +0.180 | 30.1 | -0.153 | -0.144 |
| 8 | -7.162 | +0.034 | +0.275 | 28.4 | -0.079 | -0.103 |
| 9 | -7.667 | +0.026 | +0.202 | 29.7 | -0.099 | -0.129 |
| 10 | -8.130 | +0.026 | +0.243 | 28.8 | -0.128 | -0.121 |
| 11 | -8.635 | +0.019 | +0.174 | 30.2 | -0.149 | -0.147 |
| 12 | -9.141 | +0.022 | +0.202 | 29.6 | -0.142 | -0.145 |
| 13 | -9.644 | +0.016 | +0.139 | 31.3 | -0.153 | -0.160 |
| 14 | -10.103 | +0.017 | +0.183 | 29.9 | -0.189 | -0.154 |
| 15 | -10.607 | +0.011 | +0.123 | 31.6 | -0.198 | -0.167 |
| 16 | -11.157 | +0.038 | +0.140 | 32.5 | -0.109 | -0.129 |
| 17 | -11.648 | +0.034 | +0.105 | 34.1 | -0.127 | -0.137 |
| 18 | -12.132 | +0.035 | +0.128 | 32.8 | -0.144 | -0.139 |
| 19 | -12.622 | +0.031 | +0.095 | 34.5 | -0.159 | -0.144 |
| 20 | -13.148 | +0.036 | +0.129 | 32.9 | -0.128 | -0.138 |
| 21 | -13.638 | +0.032 | +0.096 | 34.6 | -0.147 | -0.148 |
| 22 | -14.119 | +0.034 | +0.122 | 33.1 | -0.161 | -0.142 |
| 23 | -14.609 | +0.030 | +0.090 | 34.9 | -0.179 | -0.150 |
| 24 | -15.118 | +0.034 | +0.123 | 33.1 | -0.161 | -0.142 |
| 25 | -15.609 | +0.030 | +0.092 | 34.8 | -0.178 | -0.149 |
| 26 | -16.075 | +0.033 | +0.119 | 33.2 | -0.203 | -0.141 |
| 27 | -16.566 | +0.029 | +0.088 | 35.0 | -0.219 | -0.148 |
| 28 | -17.112 | +0.034 | +0.120 | 33.2 | -0.169 | -0.143 |
| 29 | -17.602 | +0.030 | +0.089 | 35.0 | -0.188 | -0.152 |
| 30 | -18.067 | +0.033 | +0.117 | 33.3 | -0.215 | -0.145 |
| 31 | -18.558 | +0.029 | +0.086 | 35.1 | -0.233 | -0.153 |

| blocker, dBm | walk error, all codes, dB | largest shift by the blocker, dB |
|---:|---:|---:|
| -10 | 0.085 | -0.006 |
| 0 | 0.082 | -0.006 |
| +5 | 0.091 | -0.028 |
| +10 | 0.233 | -0.167 |
| +15 | 1.133 | -1.053 |
<!-- end model -->

<!-- begin metal: generated by python3 -m rietra.record metal -->
## Loss with high-end metal

This section is generated by rietra.record from `make metal`, run 2026-12-25 10:55 UTC, on the extracted layout of
rietra_core (drivers and DC blocks as schematics) of commit 12ffa4b. Edit the generator, not the text: the next run
rewrites it.

The kit's corner libraries carry no metal corner, so every row of the sign-off simulates typical metal. Each
variant below is a copy of the project in which the inductor model and the layout script's path pieces take the
values of one style of the kit's Magic extraction rules; the first row is the same copy with typical values.
Figures are the reference insertion loss, worst over 2.4 to 2.5 GHz, after the same trim as the accuracy rows.

| metal | tt, 1.2 V, 25 C, dB | ss, 1.08 V, 105 C, passives bcs, dB |
|---|---:|---:|
| typical sheet and via resistances | 3.150 | 3.916 |
| high-end sheet resistances, typical vias | 3.301 | 4.103 |
| high-end sheet and via resistances | 3.493 | 4.327 |
<!-- end metal -->

<!-- begin supply: generated by python3 -m rietra.record supply -->
## Static supply current

This section is generated by rietra.record from `make supply`, run 2026-12-25 15:09 UTC, on the extracted layout of
rietra_core, rietra_drv and rietra_dcblk of commit e952dfb. Edit the generator, not the text: the next run rewrites
it.

The idd bench holds each state 600 ns and reads the supply current over the last 100 ns, with the RF ports
terminated and the control pins driven to the rails. Currents are in uA.

| corner | code 0, GS low | code 31, GS low | code 0, GS high | code 31, GS high |
|---|---:|---:|---:|---:|
| tt, 1.2 V, 25 C | 0.064 | 0.203 | 0.065 | 0.203 |
| ss, 1.08 V, 105 C, passives wcs | 0.023 | 0.055 | 0.024 | 0.057 |
| ff, 1.32 V, -40 C, passives bcs | 0.284 | 0.763 | 0.284 | 0.763 |
| ss, 1.08 V, -40 C, passives wcs | 0.005 | 0.017 | 0.006 | 0.017 |
| ss, 1.08 V, 105 C, passives bcs | 0.023 | 0.055 | 0.024 | 0.057 |
| ff, 1.08 V, 105 C, passives bcs | 0.632 | 1.012 | 0.656 | 1.067 |
| ff, 1.32 V, 105 C, passives bcs | 1.202 | 2.586 | 1.231 | 2.652 |
<!-- end supply -->
