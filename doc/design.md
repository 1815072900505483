# Rietra design notes

## Design

Rietra is a 5-bit switched-resistor step attenuator between two 50 ohm ports. Five sections sit in series on an
RF path held at 0 V DC, in the order A0.5, A8, A2, A4, A1, so that the two bridged tees do not load each other.
Two 15 pF cap_cmim blocks (4.4 ohm at 2.4 GHz) isolate the path from the pins, and two 10 kohm rppd bleed
resistors hold it at 0 V. Every switch is an sg13_lv_nmos of 0.13 um length in its own isolbox, with 20 kohm
rppd resistors to its gate line, its p-well and its N-well. An on switch has its gate at VDD and its source and
drain at 0 V, an off switch has all three at 0 V, so no negative supply is needed.

Two series inductors, the kit's inductor2 cell (two turns of 12 um TopMetal2, 1.71 nH), sit at the core's ports
between the pins' DC blocks and the first and last section. The core's shunt capacitance, some 1.5 pF on the path
and the sections' inner nodes once drawn, then forms a low-pass tee with them whose image impedance is close to
50 ohm in the band. Without them the drawn core's return loss was 8 dB.

The attenuation code drives the sections through rietra_drv, one inverter pair per bit. The first inverter
drives the series (bypass) line, high in the reference state, and the second drives the shunt line, high with
the bit in. The trim codes of A4 and A8 go through two inverters per line, so a high pin puts its leg in.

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
drawn and extracted core with its port inductors. The match that the inductors give the reference state took
0.3 to 0.6 dB of mismatch loss out of it and none out of the attenuation states, so every step read up to 0.6 dB
large until the shunt resistors, A4's bridge and A8's shunt were re-centred (Port inductors, below).

| section | topology | R1 | R2 | bypass | replica | stack | other |
|---|---|---|---|---|---|---|---|
| A0.5 | embedded-switch tee | 2.29 ohm | 669 ohm | 4.0 ohm, 155 um | 2.97 ohm, 209 um | 2 x 3.9 um (320 ohm) | 14 fF phase capacitor |
| A1 | embedded-switch tee | 3.86 ohm | 335 ohm | 4.0 ohm, 155 um | 4.10 ohm, 151 um | 2 x 10.8 um (114 ohm) | 24 fF phase capacitor |
| A2 | embedded-switch tee | 8.67 ohm | 168 ohm | 4.0 ohm, 155 um | 5.57 ohm, 111 um | 2 x 27.8 um (45 ohm) | 38 fF phase capacitor |
| A4 | bridged tee, R3 = 50 ohm | 18 units (13.9 ohm) | 6 units (41.7 ohm) | 4.1 ohm, 150 um | 2 x 57 um | 2 x 26 um | 486 fF phase capacitor, legs 1000/500/250 ohm |
| A8 | bridged tee, R3 = 50 ohm | 8 units (31.3 ohm) | 13 units (19.2 ohm) | 8 ohm, stack of 2 x 155 um | 3 x 41 um | 2 x 114 um | 1350 fF phase capacitor, legs 500/250/125 ohm |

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

Each inductor is the kit's inductor2 cell with w = 12 um, s = 2.1 um, d = 190 um and two turns, 242 um across
on TopMetal2 with a TopMetal1 underpass, inside a 302 um square IND marker. They sit at the two ends of the
core, their centres about 1.1 mm apart, so the mutual inductance that no model carries is well below 1 pH. The
path is then L, the five sections with their shunt capacitance, and L again: a low-pass tee, matched to 50 ohm
when L is about Z0 squared times half the capacitance.

The kit has the cell's layout and its KLayout LVS device but no simulation model, so spice/inductor2.spice is
ours. The signoff configurations load it as a kit model (`[spice] include`), and the schematic, the CDL copy
for `make klvs` and our extraction all name the cell `inductor2` with its own parameters.

| element | expression | value for the core's cells |
|---|---|---|
| inductance | modified Wheeler expression for an octagonal spiral (S. S. Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", IEEE JSSC, 1999), K1 = 2.25, K2 = 3.55 | 1.71 nH |
| TopMetal2 | 11 mohm/sq, 3 um thick, current in one skin depth of one face at 2.45 GHz (the form of C. P. Yue and S. S. Wong) | 2.65 ohm |
| TopMetal1 leads and underpass | 18 mohm/sq, 2 um, the same skin-effect form; lead length and underpass squares measured on the kit cell | 0.40 ohm |
| TopVia2 | 2 x turns arrays of 1.1 ohm vias, as many a row as the cell draws | 0.12 ohm |
| capacitance to substrate | TopMetal2 area at 3.233 aF/um2 and the spiral's outline at 31.175 aF/um (the kit's Magic rules), half at each end | 100 fF |

The resistance is held at its 2.45 GHz value at every frequency and carries aluminium's TC1 of 3.53e-3. The
sheet resistances are the kit's typical ones; the kit's corner libraries have no metal corner, and its Magic
rules give 15 mohm/sq for TopMetal2 at the high end. Fringe is counted on the outline only, because the edges
that face another turn 2.1 um away are shielded. For the kit cell's own default sizes the expression gives
35 pH (inductor2) and 216 pH (inductor3), against the estimates of 33.3 and 221.5 pH that the kit's PCells show,
and tests/test_inductor.py holds both. A filament sum over the drawn rings of the earlier three-turn cell gave 7%
less than the expression (design review R3.8).

Our extraction takes the inductor from the kit's KLayout deck as a device and gives Magic a copy of the core
without the spirals' metal, because the model already holds that capacitance and Magic would join the two
terminals through the spiral. layout/inductor.lvs tells the kit's deck that its extracted class `inductor` and
the schematic's `inductor2` are one device, and keeps the cell's LA and LB texts off the nets.

The match is not sensitive to the model's values. core_match at typ on the drawn core, with one element of the
model scaled at a time (scratch copies of the run folder, 25 December 2026):

| model change | return loss, dB |
|---|---:|
| none | 17.33 |
| L x 0.8 | 14.52 |
| L x 1.2 | 20.69 |
| R x 1.5 | 17.09 |
| R x 2 | 16.75 |
| C x 0.5 | 18.38 |
| C x 2 | 15.54 |

The resistance matters for loss. At crossed, with the inductors' resistance at the kit's high-end metal (1.42
times), the reference loss rises from 4.41 to 4.70 dB, above the specification's 4.5 dB (sparams on the drawn
core in a scratch copy, with the DC blocks' 7.02 ohm of path metal). The metal corner is not one of the locked
corners, so no row sees it; it is recorded in doc/failures.md.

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
| A0.5 | +0.060 | +0.023 | -0.200 | -0.015 |
| A1 | +0.142 | +0.038 | -0.442 | -0.094 |
| A2 | +0.067 | +0.033 | -0.570 | -0.162 |
| A4 | -0.098 | -0.164 | -0.727 | +0.090 |
| A8 | -0.095 | +0.096 | -0.550 | -0.688 |

Figures are in dB per unit change of the log. The linear model leaves out the switches' capacitance and the
change of on-resistance with temperature, which the transistor-level search includes, so A1 and A2 keep a
sheet-resistance term of -0.09 and -0.16 dB that the search balanced against those. The search ran on the
shunt resistors before they were re-centred for the port inductors (A0.5, A1 and A2 longer by 19%, 23% and 3%);
the after column is the present netlist. A4 and A8 are trimmed at
each die's process, so their process terms do not count; their drift over supply and temperature does, and
their replicas and stacks were chosen for it (next section).

## Bridged tees and drift

A4's and A8's unit counts, replica widths and stack widths came from a search that minimised the largest drift
of the step from its trim point (the same process at 25 C and 1.2 V) over the seven corners, with the step held
at its in-circuit value. Of the nine combinations of unit counts tried, we took the one with the least
reference-state capacitance whose drift stayed within about 0.07 dB. With the replica stacks in place, A4 drifts
from -0.067 to +0.046 dB and A8 from -0.057 to +0.024 dB over the seven corners (section runs, schematic, worst
at crossed). Larger stacks drift less (A8 down to 0.023 dB) but put up to 25 fF more on the path.

The phase capacitors of the bridged tees are large (216 and 600 fF) because they sit across a shunt resistor of
only 16 to 42 ohm. The tees carry small ones across their shunt resistor, which make the attenuation state lag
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
| 0 | 3.5087 | 3.9478 | 7.8376 |
| 1 | 3.5082 | 3.9629 | 7.8722 |
| 2 | 3.5122 | 3.9856 | 7.9145 |
| 3 | 3.5120 | 3.9954 | 7.9467 |
| 4 | 3.5130 | 4.0309 | 7.9928 |
| 5 | 3.5127 | 4.0400 | 8.0229 |
| 6 | 3.5166 | 4.0633 | 8.0599 |
| 7 | 3.5166 | 4.0682 | 8.0879 |

The A4 trim step is 0.005 to 0.036 dB and the A8 step 0.028 to 0.046 dB, within the 0.08 and 0.12 dB that the plan
allows, so the trim residue of each bit is below 0.02 dB. A4's steps are uneven (0.005 dB from 6 to 7, 0.036 dB
from 3 to 4), and we did not trace why; they still rise with every code. From code 4 the legs reach 0.083 dB down
and 0.037 dB up on A4, and 0.155 dB down and 0.095 dB up on A8. The codes chosen at the five corners in CI (T4 3 to 4, T8
3 to 5) and in the 50 mismatch samples at typ and slow (T4 1 to 4, T8 4 to 5) leave at least one code to spare
each way.

## Accuracy, residue and drift

The figures below come from the sparams bench at the five corners in the CI run of 25 December 2026 (.ci/run in
a fresh clone, commit f9ef82f), on the drawn core's extracted netlist. The bench trims at the corner's process,
25 C and 1.2 V, measures every state there (the residue), then moves the same session to the corner's supply and
temperature (the error after trim). Drift is the difference of the two, state by state. Figures are the largest
magnitude over the 32 states and 2.4 to 2.5 GHz, in dB, with the sign of the worst value.

| corner | T4, T8 | error after trim | residue at the trim point | drift | codes 1 to 7 (tees) | 4 and 8 dB states | before trim |
|---|---|---:|---:|---:|---:|---:|---:|
| typ | 3, 4 | 0.089 | -0.089 | +0.000 | -0.025 | 0.012 | 0.056 |
| slow | 3, 5 | 0.153 | -0.068 | -0.101 | -0.056 | 0.086 | 0.136 |
| fast | 3, 3 | 0.089 | -0.111 | +0.081 | +0.033 | 0.058 | 0.106 |
| slow_cold | 3, 5 | 0.047 | -0.068 | +0.055 | -0.019 | 0.033 | 0.028 |
| crossed | 4, 3 | 0.233 | -0.090 | -0.169 | -0.017 | 0.124 | 0.189 |

The budget splits 0.40 dB into trim residue 0.10, tees 0.08, drift 0.10, interaction 0.05, band slope 0.03
and mismatch 0.04. The tees stay within 0.056 dB at every corner. Drift reaches 0.169 dB at crossed, above its
0.10 dB share, where A4 and A8 both lose step when hot (section drift above), and the largest error after trim is
0.233 dB there, within the 0.40 dB budget. The residue at the trim point, 0.07 to 0.11 dB, is mostly
interaction, not trim: the trim, which by the specification sees only the 4 and 8 dB states, does not take out
the small reflections that the sections' attenuation states leave and that add along the core.

## Loss, return loss and phase

Same run, extracted view. Return loss is the worst of all 32 states over the band, and phase the worst state
against the reference state at 2.45 GHz.

| corner | reference loss, dB | input return loss, dB | output return loss, dB | phase, deg |
|---|---:|---:|---:|---:|
| typ | 3.53 | 17.03 | 17.14 | 3.51 |
| slow | 4.32 | 15.11 | 15.09 | 3.36 |
| fast | 3.06 | 18.33 | 18.49 | 3.92 |
| slow_cold | 3.41 | 16.51 | 16.61 | 2.44 |
| crossed | 4.41 | 15.45 | 15.57 | 5.30 |

Return loss now meets the plan's 15 dB budget at every corner, with 0.09 dB to spare at slow. Loss misses its
budget (2.8 dB typical, 3.6 dB worst) by 0.7 to 0.8 dB and meets the specification's 4.5 dB, 0.09 dB inside it at
crossed. Of it, 7.01 ohm of drawn path metal in the DC blocks costs about 0.45 dB and the two inductors' 6.4 ohm
about as much. Phase is within its 4 degree budget at four corners and 5.3 degrees at crossed. The relative phase
comes from the bridged tees (the 8 dB state alone leads by 3.9 degrees at typ before their phase capacitors
grew), and larger phase capacitors would take more, at the cost of re-centring A4 and A8 again.

## Blocker

The walk bench trims, then runs one transient of the whole macro through codes 0, 1, 2, 4, 8, 16, 15 and 31,
with the wanted carrier at 2.45 GHz and -10 dBm and a +10 dBm blocker at 2.40 GHz on the same input. The step
error is the wanted carrier's, over five whole beats (100 ns) from 20 ns after each code change. Figures come
from the same CI run, on the drawn core.

The codes reach the macro through rietra_ctrl. The walk compiles the RTL with Icarus in its run folder and runs
it in ngspice's d_cosim, fed by ADC bridges from PWL sources on SCLK, SDI, LE, PS, P[4:0] and RST_N, with DAC
bridges into the kit buffers (sg13g2_buf_1) that drive D. RST_N is low from 1 to 3 ns, so D holds code 31 until
code 0 is latched from P at 5 ns. Codes 1, 4, 16 and 15 are shifted in with PS low during the slot before theirs,
and codes 2, 8 and 31 come on P with PS high, each latched by LE at its slot's start. The bench checks that D
holds each code from 0.5 ns after its LE until the next, and prints the longest switching time (switch_ps, 164 ps
at typ). The trim still runs first, on the same macro with static pins, because d_cosim gives no output at an
operating point.

| corner | T4, T8 | step error, dB | worst code | reference loss of the carrier, dB | the same without blocker (sparams), dB |
|---|---|---:|---:|---:|---:|
| typ | 3, 4 | -0.175 | 15 | 3.65 | 3.53 |
| slow | 3, 5 | -0.325 | 15 | 4.51 | 4.32 |
| fast | 3, 3 | -0.122 | 31 | 3.16 | 3.06 |
| slow_cold | 3, 5 | -0.151 | 15 | 3.53 | 3.41 |
| crossed | 4, 3 | -0.334 | 15 | 4.60 | 4.41 |

The blocker compresses the reference state most, 0.10 to 0.19 dB of carrier loss against the S-parameter runs,
and each attenuated state less, since the sections ahead of it take the blocker down. So every step comes out
short: A0.5 reads 0.437 dB at typ against 0.499 dB in sparams, and the model records show the same shift
(-0.044 dB at code 1 under a +10 dBm blocker). The
error meets the specification's 0.5 dB everywhere but misses the 0.15 dB budget at typ, slow, slow_cold and
crossed (doc/failures.md).

A4's bypass stays a single device. At ff, 1.08 V and 105 C (`make crossings`, on the drawn core with the port
inductors) the walk gives 0.465 dB, within the specification's 0.5 dB but far over the budget, and the blocker
shifts code 31 by 0.26 dB against its S-parameter step. Before the inductors the same crossing gave 0.230 dB. In
the reviewer's lumped copy the inductors raise the swing at the first section in the reference state by up to 1.2
dB (design review R3.9), which we have not measured in the macro. Single-tone section runs had shown before that a
stacked A4 bypass leaves A4's attenuation state as it was, the movement coming from A4's on shunt stack. The case
is listed in doc/failures.md, and the crossing stays a record outside CI.

The first cut's walk showed about +0.7 dB toward less attenuation for a few nanoseconds on the 4 to 8 dB change,
because A4 leaves before A8 arrives. No row limits it, and it was not measured again on this netlist;
glitch-free ordering of the drivers is left for a later mode.

## Model

va/rietra.va holds one module, rietra_section, which describes a section in its two states. Each state is the
section's equivalent tee at 2.45 GHz: its S-parameters (loss and phase of S21, both matches) give Z11, Z22 and Z12,
the tee's arms are Z11 - Z12 and Z22 - Z12, and its shunt branch is Z12. A series arm is a resistor and an
inductance with a capacitance across both, which matches the arm's impedance at 2.45 GHz for either sign of its
small reactance and keeps a DC path through the section. The shunt branch is a resistor in series with a
capacitance. A smooth function of the control pin moves every element between the two states. Compression is a
cubic conductance across the shunt branch, set so that S21 changes at the level where the section alone was
measured by the amount measured there, and limited at three times that node voltage, so that a state that expands
does not become a negative resistance under a strong blocker. The model of the core is five sections in cascade
between the two port inductors (the same inductor2 model as the core's, with the sizes read from
spice/rietra_core.spice) with the two 10 kohm bleed resistors, in the order of rietra_core, and its control pins
are D[4:0] directly.

The model bench (rietra/model.py, the bench `model`) compiles the model with OpenVAF in its run folder and takes
its parameters at the corner from runs of each section alone: an S-parameter sweep of both states (the section's
own schematic from spice/, driven by rietra_drv, trim code 4) and a short level search of each state, which
looks for the level between 0 and +15 dBm at which S21 has moved by 0.1 dB (four bisections of 48 ns transients
at 2.45 GHz). No state moves by 0.1 dB below +15 dBm at typ, so each state is described by its change at +15 dBm,
-0.108 dB (A8 attenuated) to +0.068 dB (A4 attenuated, which expands). The bench then runs the model and the core
side by side in all 32 states, with trim code 4, and prints the largest difference of S21 over states and band.
The core is taken from signoff's netlist, which is now the drawn and extracted core.

| figure | value | run |
|---|---|---|
| S21 of model against core, all states, 2.4 to 2.5 GHz | 0.234 dB (code 3), limit 0.3 | CI run of 25 December 2026, commit f9ef82f, drawn core |
| phase of model against core | 19.7 deg | same run |
| planted fault, input bleed resistor typed as 100 ohm | 1.905 dB | same run, fault bleed_ohms, drawn again in its copy |

The section runs carry none of the drawn core's 4.2 pF of wiring capacitance, and we take that to be the cause of
both the phase difference and most of the S21 difference; it was not separated. The
long records on the model (compression and IIP3 in every state, and a walk over all 32 codes under blockers from
-10 to +15 dBm) come from `make model-records` and are in the section Model records at the end of these notes.
The model's IIP3 in the reference state is 30.4 dBm, some 7 dB below the transistors' 37.7 dBm (iip3 bench, CI run
of 25 December 2026, commit f9ef82f, drawn core), and its compression at +15 dBm is 0.27 dB against the
transistors' 0.44 dB (p1db bench, same run). So the model is pessimistic on third-order products and optimistic on
compression. We have not separated the causes. A memoryless cubic ties compression to third-order products, while
the floating gates and wells of the switches pump with a time constant near 15 ns, which can compress a carrier
without making products 50 MHz away; and the sections were measured alone, so the cascade's interaction is not in
the model. The records state these figures as the model's.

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

## Drawn core

layout/core.py draws rietra_core with KLayout from the kit's device cells (`make layout`). It reads every device
of spice/rietra_core.spice and its sections, so the drawing and the netlist cannot drift apart. The unit
resistors of A4 and A8 are placed common-centroid by resistor name, the RF path runs on the top metals, every
isolbox has substrate ties within 20 um, and every port is labelled on metal in the top cell. The two inductor
cells sit at the core's ends, with nothing else inside their IND markers (the script stops otherwise), and the
port labels rfa and rfb sit on the TopMetal1 leads at their outer terminals. The script prints the reference
state's path resistance from squares and vias, with the kit's typical sheet and via resistances, and stops if
the DC blocks carry less than that. doc/layout.png shows the core.

Magic's IHP technology has no isolbox device, so signoff can neither extract the core nor compare it with its
schematic: extraction stops with "Magic can't extract the isolbox", and lvs with "isolbox ... is neither a defined
subcircuit nor a device of the kit". The kit's KLayout LVS deck does extract the isolbox, but joins its N-well
terminal only to the buried layer and not to the ring's contacts, so we run a copy of the deck with the ring
joined (layout/isolbox_ring.lvs) and the inductor's two names made one (layout/inductor.lvs). `make klvs` runs
it, and it matches the drawn core. Our own extraction (layout/extract.py) takes the devices from that deck and
the wiring capacitance from Magic, on a copy of the layout in which every net is labelled, and both signoff
configurations name the result as the core's extracted netlist. Every isolbox stays in it as a device, with a
start point for its p-well (0 V) and N-well (1.2 V) as in the schematic's rietra_sw, because one operating point
at crossed failed without them. The estimated wire loads have left the core's schematic, which no bench
simulates any more.

| figure | value | run |
|---|---|---|
| area | 1430.6 x 316.3 um | make layout |
| DRC | clean | signoff run signoff/rietra_core.toml |
| kit KLayout LVS | matches | make klvs |
| wiring capacitance | 4.16 pF, of which 0.52 pF inside one net is left out | make layout (layout/extract.py) |
| path resistance, reference state | 7.01 ohm (plan's budget 2 ohm), carried by the DC blocks | make layout |
| LU.b, worst distance to a substrate tie | 5.75 um (rule 20 um) | make rules |
| wide-metal spacing, worst margin | 0.06 um (Metal2 to Metal5), 0 um (TopMetal2) | make rules |
| return loss, all 32 states | 17.33 dB at typ | `signoff sim signoff/rietra_core.toml core_match --corner typ` |

These figures come from runs on 25 December 2026 on the present layout, extracted view; the CI run's figures at
the five corners are in the README. Without the inductors the same floorplan gave 7.86 to 8.01 dB of return
loss, and its first version 6.2 to 6.8 dB (doc/failures.md).

The extraction has no resistance, so the path's metal enters the benches only through the DC blocks, which
carry the 7.01 ohm that the script prints. Five ohm of it is the via stacks and finger metal into the six
bypass switches, 0.84 ohm each with every strap filled with vias at the densest pitch the rules allow, using
the kit's Magic values of 9 ohm for one Via1 to Via4.

<!-- begin crossings: generated by python3 -m rietra.record crossings -->
## Crossings outside CI

This section is generated by rietra.record from `make crossings`, run 2026-12-25 06:20 UTC, on the extracted layout
of rietra_core, with schematic drivers and DC blocks, of commit 6de3167. Edit the generator, not the text: the next
run rewrites it.

The crossings are the conditions of Corners and trim in the architecture that no CI corner holds. Each figure is
the largest magnitude over states and band, with the signed worst value in brackets; bold marks a figure outside
its budget.

| figure | unit | budget | limit | ff, 1.08 V, 105 C, passives bcs | ff, 1.32 V, -40 C, passives wcs |
|---|---|---:|---:|---:|---:|
| error after trim, any state (sparams.error_db) | dB | 0.40 | 0.5 | 0.213 (-0.213) | 0.077 (-0.077) |
| error of codes 1 to 7, untrimmed tees (sparams.tee_error_db) | dB | 0.08 | 0.08 | 0.014 (-0.014) | 0.028 (-0.028) |
| error of the 4 dB and 8 dB states (sparams.bit_error_db) | dB | - | 0.5 | 0.120 (-0.120) | 0.053 (+0.053) |
| reference insertion loss (sparams.il_ref_db) | dB | 3.6 | 4.5 | **4.257** | 2.967 |
| input return loss, worst state (sparams.rl_in_db) | dB | 15 | 10 | 15.751 | 17.972 |
| output return loss, worst state (sparams.rl_out_db) | dB | 15 | 10 | 15.892 | 18.053 |
| relative phase at 2.45 GHz (sparams.phase_error_deg) | deg | 4 | 8 | **5.203 (+5.203)** | 1.790 (+1.790) |
| step error under a +10 dBm blocker (walk.error_db) | dB | 0.15 | 0.5 | **0.465 (-0.465)** | not run |
| shift of a walked step by the blocker, against sparams at 2.45 GHz | dB | | | 0.260 (-0.260, code 31) | not run |
| trim codes chosen (sparams) | | | | t4 = 3, t8 = 3 | t4 = 2, t8 = 5 |
<!-- end crossings -->

<!-- begin mismatch: generated by python3 -m rietra.record mismatch -->
## Mismatch

This section is generated by rietra.record from `make mismatch`, run 2026-12-25 06:22 UTC, on the extracted layout
of rietra_core, with schematic drivers and DC blocks, of commit 6de3167, with 50 fixed-seed mismatch samples a
corner, each trimmed on its own. Edit the generator, not the text: the next run rewrites it.

Worst is the largest magnitude over the samples, with its signed value and its sample; mean and standard deviation
are over the samples' magnitudes. Nominal is the run without mismatch.

| corner | figure | nominal | worst | sample | mean | standard deviation |
|---|---|---:|---:|---:|---:|---:|
| tt, 1.2 V, 25 C | error after trim, any state (error_db), dB | 0.089 | 0.111 (-0.111) | 11 | 0.088 | 0.0125 |
| tt, 1.2 V, 25 C | error of codes 1 to 7, untrimmed tees (tee_error_db), dB | 0.025 | 0.055 (-0.055) | 19 | 0.033 | 0.0116 |
| tt, 1.2 V, 25 C | error of the 4 dB and 8 dB states (bit_error_db), dB | 0.012 | 0.021 (+0.021) | 44 | 0.014 | 0.0036 |
| tt, 1.2 V, 25 C | trim code t4 | 3 | 2 to 4 | | 2.92 | 0.49 |
| tt, 1.2 V, 25 C | trim code t8 | 4 | 4 to 5 | | 4.18 | 0.39 |
| ss, 1.08 V, 105 C, passives wcs | error after trim, any state (error_db), dB | 0.153 | 0.208 (-0.208) | 32 | 0.162 | 0.0175 |
| ss, 1.08 V, 105 C, passives wcs | error of codes 1 to 7, untrimmed tees (tee_error_db), dB | 0.056 | 0.091 (-0.091) | 19 | 0.063 | 0.0121 |
| ss, 1.08 V, 105 C, passives wcs | error of the 4 dB and 8 dB states (bit_error_db), dB | 0.086 | 0.109 (-0.109) | 22 | 0.086 | 0.0118 |
| ss, 1.08 V, 105 C, passives wcs | trim code t4 | 3 | 1 to 3 | | 2.54 | 0.65 |
| ss, 1.08 V, 105 C, passives wcs | trim code t8 | 5 | 4 to 5 | | 4.74 | 0.44 |
<!-- end mismatch -->

<!-- begin model: generated by python3 -m rietra.record model -->
## Model records

This section is generated by rietra.record from `make model-records`, run 2026-12-25 06:18 UTC, at tt, 1.2 V, 25 C,
with the Verilog-A model whose parameters the same run took from each section alone, on the extracted layout of
commit 6de3167. Edit the generator, not the text: the next run rewrites it.

Every figure here is the model's: the model of the core between the macro's own DC blocks and 50 ohm ports, at trim
code 4. In the same run the model's S21 was within 0.234 dB of the core's in every state (worst at code 3).
Compression is the fall of gain at 2.45 GHz from -10 dBm to the level named. IIP3 comes from two tones of +10 dBm
at 2.425 and 2.475 GHz. The walk steps through all 32 codes with the walk's carrier (-10 dBm at 2.45 GHz) and a
blocker at 2.40 GHz; its step error is against the nominal step, and the shift is the step under the blocker less
the model's small-signal step. The table of codes is at a +10 dBm blocker.

| code | gain, dB | compression at +10 dBm, dB | compression at +15 dBm, dB | IIP3, dBm | walk step error, dB | shift by the blocker, dB |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | -3.120 | +0.094 | +0.270 | 30.4 | reference | reference |
| 1 | -3.615 | +0.071 | +0.207 | 31.5 | -0.049 | -0.044 |
| 2 | -4.100 | +0.083 | +0.239 | 30.9 | -0.041 | -0.022 |
| 3 | -4.597 | +0.061 | +0.180 | 32.1 | -0.089 | -0.066 |
| 4 | -5.170 | +0.069 | +0.202 | 31.6 | +0.004 | -0.046 |
| 5 | -5.666 | +0.049 | +0.145 | 33.0 | -0.041 | -0.088 |
| 6 | -6.148 | +0.062 | +0.182 | 32.0 | -0.031 | -0.060 |
| 7 | -6.645 | +0.043 | +0.128 | 33.5 | -0.074 | -0.100 |
| 8 | -7.227 | +0.046 | +0.134 | 33.4 | +0.016 | -0.091 |
| 9 | -7.726 | +0.029 | +0.086 | 35.2 | -0.022 | -0.128 |
| 10 | -8.199 | +0.042 | +0.123 | 33.8 | -0.021 | -0.100 |
| 11 | -8.698 | +0.025 | +0.076 | 35.8 | -0.056 | -0.134 |
| 12 | -9.261 | +0.040 | +0.117 | 34.0 | +0.039 | -0.102 |
| 13 | -9.759 | +0.024 | +0.070 | 36.1 | +0.001 | -0.138 |
| 14 | -10.231 | +0.038 | +0.111 | 34.2 | +0.003 | -0.109 |
| 15 | -10.730 | +0.022 | +0.065 | 36.5 | -0.032 | -0.142 |
| 16 | -11.289 | +0.050 | +0.150 | 32.8 | +0.085 | -0.084 |
| 17 | -11.782 | +0.036 | +0.108 | 34.2 | +0.049 | -0.114 |
| 18 | -12.267 | +0.049 | +0.144 | 33.0 | +0.056 | -0.091 |
| 19 | -12.760 | +0.034 | +0.103 | 34.4 | +0.022 | -0.118 |
| 20 | -13.324 | +0.047 | +0.138 | 33.2 | +0.113 | -0.092 |
| 21 | -13.818 | +0.033 | +0.098 | 34.6 | +0.076 | -0.122 |
| 22 | -14.300 | +0.045 | +0.135 | 33.3 | +0.085 | -0.096 |
| 23 | -14.794 | +0.032 | +0.095 | 34.8 | +0.051 | -0.123 |
| 24 | -15.357 | +0.042 | +0.125 | 33.6 | +0.136 | -0.101 |
| 25 | -15.850 | +0.029 | +0.086 | 35.2 | +0.103 | -0.128 |
| 26 | -16.327 | +0.042 | +0.123 | 33.7 | +0.105 | -0.102 |
| 27 | -16.821 | +0.028 | +0.085 | 35.3 | +0.072 | -0.129 |
| 28 | -17.390 | +0.041 | +0.123 | 33.7 | +0.170 | -0.100 |
| 29 | -17.883 | +0.028 | +0.084 | 35.3 | +0.134 | -0.130 |
| 30 | -18.359 | +0.041 | +0.122 | 33.7 | +0.137 | -0.103 |
| 31 | -18.853 | +0.028 | +0.083 | 35.3 | +0.101 | -0.132 |

| blocker, dBm | walk error, all codes, dB | largest shift by the blocker, dB |
|---:|---:|---:|
| -10 | 0.264 | -0.006 |
| 0 | 0.258 | -0.015 |
| +5 | 0.237 | -0.051 |
| +10 | 0.170 | -0.142 |
| +15 | 0.287 | -0.387 |
<!-- end model -->
