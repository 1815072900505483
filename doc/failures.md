# Design failures

Each entry is a failure met while designing Rietra, with its cause and the fix. Figures come from schematic
simulations in ngspice with the SG13G2 models, run as named.

## The isolated switch starts at a false operating point

A 100 um switch showed 20 ohm of on-resistance instead of 6 ohm, because its p-well sat at -8.2 V. The kit's
isolbox model admits a second DC solution where an edge diode of the p-well to N-well junction is in breakdown.
Boxes larger than about 15 um by 15 um fell into it from a zero initial guess. We start the p-well node of every
switch at 0 V with a `.nodeset` inside rietra_sw, and the on-resistance returned to 6.2 ohm (tuning deck of
rietra_sw, typ).

## N-well tied to VDD loaded the RF path

With the isolbox N-well tied straight to VDD, every switch put 0.16 fF per um of width from each terminal to AC
ground, and the first macro showed 9.5 dB input return loss in the reference state (sp analysis of the macro,
typ). The well junctions were in series with nothing. We feed the N-well through 20 kohm, so the p-well to N-well
and N-well to substrate junctions are in series, and the shunt capacitance fell to 0.084 fF per um. Return loss
rose to 11.4 dB.

## Tees in rsil drift with temperature

With R1 and R2 of the small tees in rsil, as first planned, the fast corner (ff, 1.32 V, -40 C, rsil 30% low)
moved the 0.5, 1 and 2 dB steps by +0.06, +0.13 and +0.21 dB (section runs of the tuning script, transistor
level). Same-type resistors cancel a sheet-resistance shift only to first order, and rsil moves from
31% low (bcs, -40 C) to 42% high (wcs, 105 C) with its 14% process spread and 3100 ppm/K, so the second-order term, about 6% of each step, is left.
No trim acts on the tees. We draw both R1 and R2 of the tees in rppd, whose swing is +/-10% with 170 ppm/K, and
add an always-on replica switch in series with R1 so the reference state's on-resistance drift is matched. The
same corner then moved the three steps by at most 0.03 dB each.

## Sections centred alone came out low in the macro

Each section was first centred on its step as a lone two-port. In the macro every step came out 2 to 3% low
(code 7 at 3.41 dB, code 31 at 15.46 dB), and the trim moved A4 and A8 off mid scale to codes 5 and 6 at
typical, which left less range for the slow corner. The sections' reference-state reflections add in phase at
2.4 GHz, because the whole core is a small fraction of a wavelength, so the reference state loses more than the
sum of its sections. We re-centred R1 and R2 of each section on its in-circuit step. The trim now picks 4 and 4
at typical and code 31 is 15.52 dB (make table).

## A4 trim step too coarse

The first A4 trim leg (800, 400 and 200 ohm) gave steps of up to 0.099 dB, above the 0.08 dB planned for A4
(trim_sweep bench, typ). We raised the leg to 1000, 500 and 250 ohm and lowered R2 to keep code 4 in the middle.
The largest step is now 0.077 dB.

## Return loss below its budget

The macro's return loss is 12.3 to 12.8 dB over the four corners (sparams bench), above the specification's
10 dB but below the 15 dB that the plan budgets for the macro. The core is electrically short, so the five
sections' reflections add in phase, and about 480 fF of shunt capacitance (switch wells, wide rppd resistors,
estimated wiring) dominates the reflection. Moving each tee to a single wide series resistor took out about
100 fF and 1.2 dB. The rest needs less capacitance per switch or fewer, wider switches in the bridged tees, and
stays open.

## The p1db bracket cannot reach compression

The p1db bench first bisected up to +20 dBm. From about +16.3 dBm at slow and +18.5 dBm at typical, 2.4 to 2.7 V
peak at RFI, the isolbox diodes of the kit's model stop ngspice with 'timestep too small' at a negative peak, and
the run is void. We end the bracket at +15 dBm, where every corner still runs, and print +15 dBm as a lower bound
with ip1db_bracketed = 0 and the compression reached there (0.21 to 0.62 dB, p1db bench at the four corners,
schematic). The true compression point stays unmeasured; it is above both the limit and the stretch target.

## The planted fault stopped applying

After the tees moved to one wide series resistor, the patch of the A1 fault no longer matched rietra_a1 and the
faults check of signoff run ended in error (CI run in a fresh clone). The patch was written against the old
lines. We regenerated it from the current file, and tests/test_faults.py now dry-runs every patch in tests/faults
against the tree, so `make test` shows a stale fault before sign-off does.

## The kit's Rparasitic is not read by signoff

The DC block first carried its 1 ohm of path metal as the kit's Rparasitic subcircuit. signoff reads the kit's
cparasitic as a wire load but stopped on Rparasitic ('the schematic of rietra_dcblk has no .subckt Rparasitic'),
so no sparams run gave a figure. The kit defines Rparasitic as one resistor, R times res_rpara (1.0 at every
corner of cornerRES), with TC1 3.53e-3. We write that element out in rietra_dcblk with the same value and
temperature coefficient, and say so beside it.

## Narrow bypass switches cost return loss

To spend the loss headroom on less capacitance, the first balanced tees used 6.3 to 8 ohm bypass switches. The
macro lost 0.45 dB more in the reference state and its return loss did not rise: 11.26 dB at typ and 10.26 dB at
slow against 11.31 and 11.5 dB before (sparams at the five corners, schematic, before the tees were re-sized
again). The reference state's series resistance puts a real part into S11 (0.11 at typ, 0.17 at slow), and a
switch's own capacitance is small for its on-resistance (4.1 ohm and 22 fF at 150 um), so narrowing it raised
the real part by more than it lowered the imaginary part. We widened the tee bypasses to 4 ohm and re-balanced
the tees around them. Return loss is 10.6 dB at slow and 11.2 dB at typ, and the loss 2.71 dB at typ.

## A single replica compressed A8 under the blocker

The first walk with the +10 dBm blocker on the re-sized core gave 0.60 dB of error at code 31 and 0.54 dB at
code 16 (walk at typ, schematic). Section runs of A8 alone at one tone showed 0.39 dB of compression at
+10 dBm in the attenuation state, and none with the replica switch replaced by a plain resistor: the replica
carried 59% of the bridge's 0.6 V swing, and its on-resistance rose with its drain-source voltage. We split the
replica of A8 into three devices in series and the one of A4 into two, each device as much wider, so the total
on-resistance and the drift balance stay. A8 alone compresses by 0.045 dB at +10 dBm, and the walk error at typ
is 0.075 dB.

## Return loss below its budget

The plan budgets 15 dB of return loss on the schematic. The macro reaches 10.6 to 11.4 dB over the five corners
(sparams, schematic), above the specification's 10 dB. Three attempts are recorded here, each from sparams runs
at the named corners on the schematic.

1. Balanced tees with narrow bypasses and smaller stacks and trim legs in the bridged tees: 11.26 dB at typ,
   10.26 dB at slow (entry above).
2. Tees with 4 ohm bypasses, re-balanced, with phase capacitors: 11.37 dB at typ, 10.65 dB at slow, the best.
3. Nine variants of the bridged tees' bridge, shunt and stack (a search over unit counts and widths against
   drift, section runs at seven corners): the best took A4's reference-state reflection from 0.042 to 0.032,
   but the macro at typ moved by less than 0.05 dB, and the blocker then forced the replica stacks, which
   cost 0.14 dB (11.17 dB at typ, 10.58 dB at slow in the final circuit).

Shorting each part of the macro at typ showed why. The two DC blocks alone put 0.10 of imaginary reflection on
the input (0.05 from their series reactance and 0.05 from their bottom plates), the five sections 0.01 to 0.035
each, and the estimated wiring 0.015. The macro is a small fraction of a wavelength, so all these capacitive
reflections add in phase, while the budget's split (0.07 for each DC block and 0.10 for the core) sums to 0.24
in phase, which is 12.4 dB. A larger DC block trades series reactance for bottom plate, and the optimum (about
19 pF) gains less than 0.1 dB. Making the reference states matched pads (next entry) would remove only the real
part. The budget stays missed, and the specification's 10 dB row is met with 0.58 dB of margin at slow on the
schematic.

The port inductors, added for the drawn core, meet this budget too: 15.09 to 18.49 dB at the five corners on the
drawn core (sparams, CI run of 25 December 2026), with 0.09 dB to spare at slow.

## Matched-pad reference states would cost a decibel

The plan asks that each section's reference state be a matched pad, with its off stack's drain-source
resistors setting the shunt arm. At typ the macro's reference-state S11 is 0.08 - j0.26 (sparams run, schematic):
the series resistance of the reference states gives the real part only, and it adds in quadrature with the
capacitive part. A shunt arm that cancels it (about Z0 squared over each section's series resistance, 600 ohm
for A0.5) takes 8.7 dB times the cancelled real part of loss in all, about 0.7 dB here, and would lift return
loss by about 0.4 dB. We kept the 20 kohm drain-source resistors of the tees and the 2.1 kohm ones of the
bridged tees, and spent the loss on wider bypass switches instead (entry above).

## The spacing script never measured two wide lines

Our wide-metal spacing measurement printed 'nothing to check' for Metal3 to Metal5 on the drawn core, though the
core has 1 um Metal4 tracks 2 um apart (make rules). It checked the separation between each metal and its own
wide part with KLayout's shielding on, and a neighbour that is itself wide hides behind its own coincident edge,
so only wide-beside-narrow pairs were seen. We turned shielding off and added cases of two wide lines on Metal1,
Metal4 and TopMetal2 to tests/cases/rule_cases.py. The core now reads margins of 0.06 um on Metal2 to Metal5
and 0 um on TopMetal2 (make rules), all within the rules.

## Step error under the blocker above its budget

The plan budgets 0.15 dB of step error with a +10 dBm blocker. The walk, driven through rietra_ctrl, gives
0.085 dB at typ, 0.104 dB at fast, and 0.190, 0.185 and 0.224 dB at slow, slow_cold and crossed (walk in the CI
run of 25 December 2026, commit 9323047, schematic), within the specification's 0.5 dB. With PWL sources on D in
place of the logic the figures were 0.089, 0.105, 0.181, 0.203 and 0.218 dB. The two differ by up to 0.018 dB
(slow_cold); a trial at typ traced 0.004 dB of it to the 4 ns of code 31 that the logic's reset now puts before
code 0, and the rest was not separated. Three attempts are recorded.

1. Single replicas in A4 and A8: 0.60 dB at typ, A8's attenuation state compressing (entry above).
2. Replicas as stacks of two (A4) and three (A8): the figures above.
3. Replicas as stacks of three (A4) and four (A8), in a scratch copy: 0.276 dB at crossed, worse, with code 8
   at 3.72 dB, and 0.1 dB more loss.

Single-tone section runs at crossed then showed the cause of the rest. A4's attenuation state gains 0.028 dB at
+10 dBm, whether its bypass is one device or a stack: its shunt stack carries 58% of the shunt arm, and its
on-resistance rises with the swing, so the shunt arm weakens. A shunt stack of 8 ohm (two 155 um devices) brings
it to -0.005 dB, but puts about 28 fF more on the path, worth 0.3 dB of return loss, which has less margin to its
limit. The reference states also compress by 0.01 to 0.024 dB each at slow, which a wider bypass would cut at the
same cost. We kept the present sizes; the budget stays missed at slow, slow_cold and crossed.

The port inductors made it worse at the hot fast crossing. At ff, 1.08 V and 105 C with bcs passives the walk
gives 0.465 dB on the drawn core (`make crossings`, 25 December 2026), against 0.230 dB on the schematic before
them, still within the specification's 0.5 dB. In the reviewer's lumped copy the inductors raise the swing at the
first section by up to 1.2 dB in the reference state (design review R3.9); we have not measured it in the
macro. No fourth attempt was made on the blocker; the CI corners' figures are in the
README.

## The drawn core misses return loss

The drawn and extracted core gives 6.2 to 6.8 dB of return loss in its first floorplan and 7.86 to 8.01 dB in
the present one, against the 10 dB limit (core_match in signoff run signoff/rietra_core.toml, extracted view);
the schematic gives 11.2 dB at typ. The worst state is always code 0, at both ports. Capacitance to ground on the
RF nodes is what costs it: removing it from the extracted netlist restores 11.2 dB, removing the couplings
changes nothing. Attempts, each recorded with its run:

1. First floorplan, sections in a row with long channels: 6.43 dB at typ, 5.1 pF of wiring, 285 fF to ground on
   the path nets and 939 fF on the sections' inner nodes.
2. Twelve compaction steps (shared tracks, joins inside the sections, rows running on, each parallel resistor its
   own block): 7.93 dB at typ, 3.6 pF of wiring, 206 and 466 fF, core 785 x 259 um, every step DRC-clean and
   matched by make klvs.
3. The device cells alone, with every wire between them removed and each landing labelled (a scratch run of our
   own extraction, not committed): 416 fF to ground and 8.95 dB at typ. No floorplan of the present cells reaches
   10 dB. The largest single cells are the tees' wide R1 resistors: A0.5's 72 um rppd carries 23 fF to ground at
   each end. R1 in rsil would be 20 times narrower, but in section runs it spread the tees' steps over 0.13 to
   0.53 dB across seven corners, against 0.009 to 0.019 dB in rppd, so it was not taken.

A scaling run then measured how much of the extracted wiring capacitance would have to go. Every capacitor
of our own extraction of the present floorplan was multiplied by one factor, and core_match was run at typ on the
result (ngspice on a scratch copy of the run folder, not committed): 11.54 dB with none of it, 10.39 dB with a
quarter, 9.43 dB with half, and 7.93 dB with all of it. So the core reaches 10 dB at typ only with less than about
a quarter of its present wiring capacitance, and less still at slow, while the device cells alone carry 62% of
it. Nor can a circuit of resistors, capacitors and switches absorb it: the input impedance of any such network
ends in a resistance and a capacitive reactance at every frequency, so the capacitive reflections of the DC
blocks, the cells and the wiring add, and only a series or shunt inductance would cancel them. The kit's
inductor cells carry no simulation model.

The limit was out of reach for these cells without an inductance and a model for it. The fourth attempt added
both: two series inductors at the core's ports, the kit's inductor2 cell with our own model (doc/design.md, Port
inductors). With them the drawn core gives 17.33 dB at typ (core_match, extracted view, 25 December 2026), and
the macro's rows now simulate the drawn core.

## The drawn path has more resistance than its estimate

The layout script prints 7.01 ohm for the reference state's path (make layout, present floorplan with the
inductors' leads), against the plan's 2 ohm budget. Five ohm of it is the via stacks and finger metal into the
six bypass switches, 0.84 ohm each with every strap filled with vias at the densest pitch the rules allow, using
the kit's Magic values of 9 ohm for one Via1 to Via4. That is the floor for 5 um fingers. The DC blocks carried
the 2 ohm budget until the macro moved onto the drawn core; they now carry the drawn 7.01 ohm, and make layout
stops if they carry less. That costs about 0.45 dB of loss at every corner (3.09 to 3.53 dB at typ, sparams on
the drawn core), and the budget stays missed.

## Layout script faults met while drawing

The first drawings failed DRC or LVS on these, each found by the check named and fixed in layout/core.py.

| fault | found by | fix |
|---|---|---|
| via arrays snapped via by via left one gap of 0.215 um | DRC | the array's corner is snapped once |
| isolbox sides off the 5 nm grid from w/ng | DRC | each side rounded to 10 nm |
| no room for a TopVia1 row over 3.87 um fingers | DRC | Metal5 and the landing run past the device |
| TopMetal1 columns over 30 um wide | DRC (Slt.c) | split into pieces |
| finger widths off the 10 nm grid | make klvs (sizes compared exactly) | every w/ng on the grid in spice/ |
| A4's series units drawn one by one, taken for the bypass | per-net capacitance | a single-switch bypass keeps its own name |
| a join outside its packed span shorted xa8_b to xa8_rep_2 | make klvs | joins placed before packing, clear of every column |
| the kit's run_lvs.py says "Status PASS" after KLayout crashed | make klvs | the target looks for "Netlists match" instead |

## Walk measurement faults

Three faults of the blocker walk's measurement were met and fixed in rietra/walk.py and rietra/record.py, each
with a test.

| fault | seen in | fix |
|---|---|---|
| a joint fit of the carrier's envelope slope read a blocker harmonic 16 dB under the carrier as 0.028 dB of drift | synthetic two-tone test | drift compares the carrier's phasors in the window's first and last beat |
| the code-0 slot still settled from the start of both tones and the path's bias, -0.042 dB of drift against the 0.05 dB allowed | walk at ff, 1.08 V, 105 C | a 60 ns lead before the first code change, -0.011 dB |
| the walk and the sweep of one record came from different netlists while the circuit was being edited | make crossings | the record fails when the runs' subcircuits differ from each other or from spice/ |

## Model faults met while building it

Each was found by the run or test named and fixed in va/rietra.va or rietra/modelrecords.py.

| fault | found by | fix |
|---|---|---|
| series arms as a resistor, an inductance and a series capacitance left the tee's middle node without a DC path, so an expanding state's cubic (negative) grew a DC offset until ngspice stopped ('timestep too small' in the model walk with a +15 dBm blocker) | model records at typ | each arm conducts at DC (a resistor and an inductance with a capacitance across both), and the cubic is limited at three times its fitted node voltage |
| the shunt capacitances of the two states were blended as capacitance, so a state without shunt reactance (a short capacitance of 1 F) swamped the other state by 38 pF through the 4e-11 left of the blend | tests/test_model.py, a matched pad 0.009 dB off | the inverse of the capacitance is blended |
| a state outside the model's equivalent elements (series reactance above a quarter of the arm's resistance) gave a wrong loss without a word | tests/test_model.py, a matched pad with 20 degrees of lag | the model stops the run with its own message, and the bench reports it |
| the records bench simulated only the model, and signoff voids a command bench that never reads its netlist | signoff sim of model_records | the records run the model against the core first, and state that agreement beside the records |

## Logic, walk and flow faults met

Each was found by the run named and fixed before the figures above were taken.

| fault | found by | fix |
|---|---|---|
| with the code latched through rietra_ctrl at the first slot's start, code 0 came 20 ns after the reset code and still rose 0.052 dB across its window, so every step read 0.018 dB low | walk at typ, which fails a carrier moving more than 0.05 dB across its window | code 0 is latched from P at 5 ns, just after a reset pulse from 1 to 3 ns, and holds through the lead |
| the RTL has no timescale, and Icarus under d_cosim steps the logic in its default unit of 1 s, so the logic never advanced | a standalone d_cosim trial | the walk compiles the RTL with a command file that sets 1 ps |
| a reset held low from time 0 is no edge under d_cosim, so the registers stayed unknown and the first LE latched unknown bits | the same trial | the walk starts RST_N high and pulses it low |
| a first budget released RST_N 12 ns after SCLK, which left -2.7 ns of recovery at the latch, and the flow added buffers to mend it | the stock flow's timing at slow | RST_N is released at least 3 ns from every edge of either clock, and timed against both |
| the platform's power grid stopped with PDN-0185 at 30% utilisation, the core too narrow for its TopMetal1 straps | the stock flow | 15% core utilisation |

## The port inductors, as first built

Each was found by the run or review named and fixed before the figures in doc/design.md were taken.

| fault | found by | fix |
|---|---|---|
| the model as a subcircuit rietra_ind with expressions, which signoff cannot flatten in an extracted netlist ("cannot read the value in 'cla la vss {coxide/2}'") and refuses as an ideal inductor | `signoff sim signoff/rietra_core.toml core_match` | the cell keeps the kit's name inductor2, and both configurations load our model as a kit model (`[spice] include`), as signoff's help gives for IHP inductors |
| the model's resistance left out the TopVia2 arrays and the TopMetal1 leads and underpasses, about a third of it | design review R3.4 | both are counted, from the kit cell's own geometry |
| fringe capacitance on both edges of every turn, 115 fF where Magic's rules give 36 fF | design review R3.8 | fringe on the spiral's outline only |
| three 7 um turns (2.09 nH, 5.8 ohm) put 3.99 to 4.23 dB of loss on slow and crossed | sparams on the drawn core, five corners | two 12 um turns (1.71 nH, 3.2 ohm), 0.4 to 0.5 dB less at every corner |
| the reference state's new match took its mismatch loss out, so every step read large, up to 0.41 dB at code 31 (typ) and A4's and A8's trims sat on code 0 | sparams on the drawn core, scratch copies with the sizes overridden | the tees' shunt resistors, A4's bridge and A8's shunt were re-centred at the five corners, twice (three turns, then two) |
| relative phase 5.2 to 6.9 degrees on the drawn core, against 1.1 to 2.4 on the schematic | the same runs | the bridged tees' phase capacitors grew from 12 and 20 um squares to 18 and 30 um, and A4 and A8 were re-centred for them: 1.6 to 4.6 degrees |
| an operating point at crossed stopped with "timestep too small" in an isolbox diode, because our extraction had lost the schematic's start points for the wells | sparams at crossed on a re-centred variant | the extraction writes a .nodeset for every isolbox's p-well and N-well |
| the A1 and bleed-resistor faults patch spice/, but the macro now simulates the extraction of the unpatched layout, so neither could show; their patches also no longer applied without fuzz | reading signoff/rietra.toml and `patch --dry-run -F0` before the CI run | each fault runs `make layout` in its copy (build key), and both patches were made again on the present lines |
| the crossings and mismatch records called runs on the drawn core "schematic", as signoff's values.csv does when any cell is | `make crossings` | record.view reads the core's view from the runs' netlists |
| runs and a later build of the same layout compared as different circuits: Magic splits the same capacitance into different pieces from run to run | comparing the CI run's extraction with a local one | the records compare our extraction with its wiring capacitance summed by net pair |

## Loss at the high-resistance metal corner

No locked corner moves the metal, and the kit's corner libraries have none, so the benches simulate typical
metal. The kit's Magic rules give TopMetal2 15 mohm/sq at the high end against 11 typical. With the inductors'
resistance raised by that ratio (1.42 times) at crossed, the reference loss is 4.70 dB against the
specification's 4.5 dB, and 4.41 dB with typical metal (sparams on the drawn core, scratch copies of the run,
with the DC blocks' 7.01 ohm of path metal left at its typical value). The DC blocks' path metal would add more at
that corner. Wider inductor turns and lower-resistance via fields then gave the margin back (next section).

## Margin on the drawn core

The faults below were met while taking margin back on the drawn core: the path's metal moved into our extraction,
the core redrawn by a short script, wider inductor turns, the sections re-centred, the blocker studied and the
model rebuilt. Each was found by the run named and fixed before the figures in the README were taken, except the
blocker's shift, which stays open.

### The blocker's shift

The plan asks that the +10 dBm blocker shift no walked step by more than 0.10 dB from its small-signal step. The
walk misses it at every corner it ran: 0.134 dB at typ, 0.218 dB at crossed and 0.294 dB at ff, 1.08 V, 105 C
(walk on the drawn core, 25 December 2026, before the final CI run), always toward less attenuation, largest at
code 15 or 31. The walk's own error, static error included, stays within the 0.40 dB budget there (0.172, 0.291
and 0.386 dB).

The cause is the off shunt stacks in the reference state, in every section. Their gates float at 0 V through
20 kohm and follow the drain and source through the gate capacitances, so at the blocker's peaks each gate rises
0.2 to 0.55 V above the lower of its two terminals, the top device of a stack carrying 55 to 70% of the stack's
swing. That is at the threshold of a hot device, so the channel conducts on the peaks and loads the path.
Holding every off stack's gate at -0.5 V from an ideal source took the carrier's loss under the blocker from
0.243 to 0.009 dB at ff, 1.08 V, 105 C and from 0.085 to 0.001 dB at typ; on-resistance (0.243 to 0.218 dB with
the on gates 0.5 V higher), the path's DC rise (+61 mV; 0.266 to 0.237 dB with ideal chokes) and the junctions
are not it (scratch decks of the schematic core with its inductors). A8's wide stack takes the largest share when
hot, the tees at typ.

Eight attempts were recorded, each on the carrier's loss in the reference state under the blocker (0.241 dB at
ff, 1.08 V, 105 C and 0.085 dB at typ before them, same scratch decks):

| attempt | ff, 1.08 V, 105 C, dB |
|---|---:|
| A8 last in the path, and A0.5, A4, A2, A1, A8 | 0.233, 0.239 |
| stacks with the top device 1.5 times and the bottom 0.75 times as wide | 0.242 |
| the stacks' p-well resistors at 2 k, 200 k and 2 Mohm | 0.327, 0.274, 0.366 |
| the stacks' N-well resistors at 200 kohm | 0.258 |
| A8's stack at half width, not re-centred | 0.209 |
| stack devices 0.26 um long and twice as wide | 0.537 |
| the tees' drain-source resistors at 5 kohm for 20 kohm | 0.208 (0.048 at typ), for 0.06 to 0.07 dB more loss |
| each stack behind two MIM blocks, its nodes biased from the series line so that its gates sit below them | 0.036 (0.025 at typ), but the attenuation states never settled (4.9 dB of drift in code 16's window) and Icarus stopped on a time reversal |

A stack of two with its gates at the same DC level as its channel leaves each gate about a quarter of the node's
swing above its source, about 0.25 V at 1 V, and no size or bias resistor of the specification's topology moves
that. Only a gate held below the channel does, which needs the biased stack of the last attempt, with its
blocking capacitors sized to settle within the walk's 20 ns and the settle row. We did not take it, so the row
blocker_shift stands in signoff/pending with its best figure.

Side faults met in the study:

| fault | found by | fix |
|---|---|---|
| the path's DC rise under the blocker taken for the cause | ideal chokes holding the path at 0 V moved it 0.03 dB | the off-stack gate test |
| the stacks' p-well forward bias (up to 0.79 V) taken for the cause | larger and smaller body resistors made it worse | the same |
| a scratch copy of spice/ quietly loaded the project's files through the core's relative includes | two runs that should have differed gave the same figure | absolute includes in scratch decks |
| `ac lin 2` gave one row, `v(0)` is no vector, `$path.gi` reads as a variable, and vectors vanish after the next analysis | the section decks as first written | one `ac` per frequency, ground through a 0 V source, `{$path}.gi`, vectors kept in the const plot |

### Path metal, the short layout script and the series arms

| fault | found by | fix |
|---|---|---|
| moving the DC blocks' 7.01 ohm into the core as drawn was taken to be loss-neutral; the reference loss fell from 3.525 to 3.245 dB at typ, because most of the metal now sits inside the inductors' tee and at bypass terminals that the series arms partly bypass | sparams at typ before and after; a lumped check with the same 7.01 ohm at the inductors' inner leads gave 3.492 against 3.512 dB | kept, as the more accurate netlist, and the sections re-centred on it |
| when the path's pieces moved every device off a net, our extraction sent that net's wiring to ground and lost 108 fF at the first node | core_match after the move | the extraction keeps the nodes of the path's resistors |
| the capacitance-only extraction had hidden the series arms' metal: about 3.3 ohm in A0.5's arm, which moved its step from 0.487 to 0.709 dB in a scratch run | reading the drawn arms' columns and vias | the arms' metal is written into the extraction; the arms were first widened (19.5 ohm in all), then strapped in their row |
| with the arms' metal extracted, the tees' steps moved 0.21 dB between slow_cold and crossed at code 7, because aluminium's temperature coefficient has no counterpart in the balanced arms | sparams at the five corners | the tees' centre node and the bridges' first chain net strapped on TopMetal2 across the upper row (0.76 to 1.54 ohm a tee arm), then the tees re-centred: 0.07 dB |
| the first short script drew A8's stacked bypass's inner net on 2.4 um columns, 1.36 ohm each | the printed path pieces | the stacked bypass's switches stand side by side and the inner net runs on the path row |
| a strapped net lost its track label, and the extraction stopped with "no device of its own on xa8_rep_1" | make layout | the net is labelled on its strap |
| the replica chains keep 3.9 (A4) and 8.2 ohm (A8) of via stacks, against 1 ohm targeted | the printed arm pieces | none: Via1 on the 0.21 um finger strips and Via2 under the source half set the floor inside the isolbox; the bridges were re-centred with it |

### Port inductors and the re-centring

| fault | found by | fix |
|---|---|---|
| 24 um turns at d = 260 um put the IND marker at 420 um, over the kit's 400 um square for its fill-blocking layers, and DRC failed on GFil.i | signoff run signoff/rietra_core.toml | 20 um turns at d = 254 um, a 398 um marker |
| a plain image match (1.7 nH) left 14.8 dB of return loss at slow once the turns widened | sparams at the five corners | 2.2 nH, above the image match, gave 15.8 dB and less mismatch loss |
| with the wider inductors and the path metal in the core, every step read large and both trims sat on code 0 | sparams at the five corners | the tees' series resistors widened, A4's bridge and shunt at 24 and 5 units, A8's at 11 and 12 |
| larger phase capacitors (22 and 36 um squares) for 4 deg at crossed moved A4 and A8 up by 0.09 and 0.12 dB | the trim sweep at typ | the bridges and shunts re-centred again |
| the walk, with its small-signal sweeps and on the larger extracted core, took 425 to 463 s of its 8 minutes (480 s) in CI, and its ngspice session had the same 8 minutes | the CI run of 25 December 2026 at commit 77f69a1, which passed | the bench's limit 12 minutes and its session's 11 |
| A4's lowest trim leg (1000 ohm) had almost no weight once its switch's off capacitance shunted the open leg, and code 7 read 0.7 mdB below code 6 | make trim-sweep | the leg at 750 ohm: every code rises, 0.009 to 0.029 dB a code |

### The model rebuilt

| fault | found by | fix |
|---|---|---|
| compression from each section's own ratio in the core gave 0.673 and 0.249 dB at +15 and +10 dBm against the transistors' 0.445 and 0.053 dB: the ratios hold their neighbours' change, and the transistors compress as about the fourth power of the voltage, not as a cubic | model bench at typ, scratch | the law's exponent from the transistors' two levels, and one scale fitted by two runs of the model |
| the core's ports are the macro's nets, so `v(xdut.xcore.rfa)` is no vector | the first compression deck | `v(xdut.rfa)` |
| core and model twice in one eight-port sweep took 49 s for 2 s, and the two cores coupled through their shared gate lines | the first comparison at the macro's pins | the DC block simulated alone and cascaded in Python |
| the first arm and shunt forms were exact at 2.45 GHz but 0.064 dB off at the band's edges | model bench at typ | a series arm is R and L where inductive, R with C across where capacitive, and the shunt branch R with C across |
| the generated model at ngspice's default 27 C read 0.004 dB off, its metal following the simulator's temperature | the typ model file in a plain deck | every temperature-dependent element held at its corner's temperature |
| a 0 ohm shunt resistor in the DC block's tee, which ngspice replaced by 1e-12 with a warning | the generated file | elements under 1 mohm or 1 pH are left out |


## The whole macro drawn, and the glitch-safe mode

### Drivers and DC blocks drawn

| fault | found by | fix |
|---|---|---|
| two Metal4 via stacks on the drivers' VSS rail were each placed clear of the Metal3 lines but only 0.14 um from each other, and DRC failed on M3.b | signoff run signoff/rietra_drv.toml | the script keeps the stacks 0.3 um apart as well |
| `val={0.9*vdd}` in a measure inside `.control` is refused ("RHS invalid"): vdd is a parameter, not a vector, there | the first drv_edge deck | `let hi = 0.9*v(vdd)[0]` and `val=$&hi` |
| the slowest gate-line edge was expected at slow; it is at crossed (1214 ps against 644 ps), where the ss drivers meet the bcs resistors' lower gate resistance | drv_edge at the five corners | the row's limit set from all five corners |
| the drivers' centred Metal4 VDD rail reached 0.2 um below the block's bottom edge, so the input pins were not on its outline | the pin-edge test of the drawn drivers | the rail runs from y = 0 |
| the DC block's four squares in a row gave 0.35 ohm along the plate and 0.049 dB of series loss, against 0.05 dB planned | signoff's rc extraction and dcblk_loss | two by two: 0.039 dB at typ, and the row's max at 0.06 dB |
| `.meas ac ... vdb()` under signoff stopped with "can't parse 'vd'" | the first dcblk_loss deck | `ac` in `.control`, then `let` and `print` |
| `pya.DBox(shape.dbbox())` rounded the box to whole um | the DC block's landings | `.dup()` |
| a DBox built with bottom 0 and a negative top flips, and the macro's wide VDD Metal3 ran up into the core and shorted tl80 to tl82 to VDD | make klvs-macro | the box is built from its real y |
| the kit's deck compares flat, so the blocks' own labels became extra macro pins ('RFI,a', 'b,rfa') and its missing-ports check failed although the circuits matched | make klvs-macro | the blocks' labels are taken out of the macro's copy |
| `copy_tree` made static copies of the kit's PCells, whose annotation texts filled the macro's picture | doc/macro.png | each GDS is read with cell renaming, which keeps the PCell references |
| the drivers could not match in the kit's deck, because the CDL copies kept sg13_lv_pmos as a subcircuit call | make klvs-macro | the copy's sed turns sg13_lv_pmos into a device, as it did sg13_lv_nmos |
| with the estimated loads of the top tracks in spice/rietra.spice, signoff's lvs of the macro answered "the schematic holds ideal elements" and hid the isolbox message | signoff run signoff/rietra_macro.toml | the macro's schematic copy drops the estimated loads, as the kit-deck copies do; its own extraction carries the tracks as drawn |
| signoff's pex and lef checks refused the macro's pins: the layout names D[0], the schematic d0 | signoff run signoff/rietra_macro.toml | the macro's configuration reads a copy of spice/rietra.spice made by make with the layout's pin names |
| core_match, in the core's configuration, still simulated the DC blocks' schematics with no bottom plate once their estimate was gone: 16.74 dB at slow against 15.53 dB with the drawn blocks | reading signoff/rietra_core.toml | the core's configuration lists the drawn drivers and DC blocks, and the deck includes no schematic of its own |

### The glitch-safe mode

| fault | found by | fix |
|---|---|---|
| the first cut of the delay hung the 1 pF capacitor on the inverted D, which a 1 um NMOS pulled down: a rising D, which must pass at once, came late in both modes, and the direct mode no longer behaved as before (8 to 16 at typ settled in 12.45 ns against 10.82 ns) | the transition bench at typ, scratch runs | y = D OR (GS AND D through the RC), from two NAND2: a rising D passes two gates later in either mode, and the direct mode's 8 to 16 reads as before |
| the one-period carrier window read the control lines' kick into the RF path (about 1 mV, 0.24 ns after the edge) as 0.12 dB of fall at fast, over the 0.1 dB row | transition_gs at fast | the carrier is read under a two-period Hann window, which rejects the baseband kick (0.069 dB at fast); every fall left in glitch-safe mode is that kick, not an intermediate state |
| the arriving bits' settling was read against the level at the instant the leaving lines crossed half way, which holds their own start: 0.3 ns of margin at slow | transition_gs at slow | the level 1 ns earlier (16.3 ns of margin) |
| a 50% crossing on a gate line that does not change found noise crossings | the post's tests | a crossing needs the line to change |
| the first fault run read "not measured" where it should read "missed": with the delay on the wrong edge, no window lies before the lines move | the planted fault at typ | the change's own settling stands in, giving a negative margin |
| `(head f; diff) > f` empties f before head reads it, and diff's exit status 1 stops an `&&` chain | writing the fault's patch | written to a new file |
| a bit held less than about 3 RC (some 120 ns) left with a shorter interval, and one held under about 30 ns would leave at once, because the delay's node also rose through the 40 kohm: 8 to 16 with code 8 held 40 ns had an interval of 15.9 ns against 29.9 ns, and 5.2 ns of margin over the arriving bit at typ | reading the delay; transition_gs at typ with the held change added, before the fix | a PMOS from VDD to the node, gated by the inverted D, charges it within nanoseconds when D rises |
| the idd bench's code 31, read 150 ns after the edge, gave 1.85 uA at typ: the delays' capacitors still charged through their 40 kohm | idd at typ | each state held 600 ns and read over its last 100 ns (0.20 uA) |
| the gate leakage of the five 80 um2 gate capacitors holding D high is some 0.14 uA at typ, the larger part of code 31's static current | idd at typ in both modes | kept; it is within the 1 uA row |
| the precharge, drawn on a site of its own, grew each bit slice by 1.6 um and the drivers from 79.5 to 87.5 um wide | make layout | it shares the second inverter's VDD column and db gate contact, and dly runs over dr's column on a new track: the block's size is unchanged |
| the rising-delay fault, planted into the drivers with the precharge, left the precharge on db, so the faulted bit never came in at all rather than coming in late | reading the patched netlist; a scratch run at typ | the patch moves the precharge's gate with the slipped inverter |
| with the rising-delay fault the post stopped with "the gate lines of bit 3 do not move" on the held change, where bit 3 came in late and left at once inside the record: a row of the fault then read "not measured", not "missed" | make glitch-schematic on the patched copy | a leaving bit's lines are read from where they stood when its D fell, and a bit that never came in has no interval |

### Records and views

| fault | found by | fix |
|---|---|---|
| the model bench's operating points did not converge at slow_cold once the drivers carried the glitch-safe delay ("timestep too small" on an isolbox diode), and make model stopped there. The cause is in the drivers: with GS low and the bit out, both NMOS of the delay's first NAND2 are off, and only leakage sets the node between them at ss, -40 C | make model; single-cell scratch decks | an operating point at 25 C first let three states through and was taken out again; the compare session shunts every node with 1 Tohm (`option rshunt`), which converges every state and moves model_s21 at typ by 1e-7 dB |
| modelgen refused the drawn DC block: its fitted shunt arm came out at -1.7 mohm against 605 ohm of reactance, and its inner arm capacitive, which the old form would have dropped (0.37 deg) | make model | a negative resistance is judged against its arm's impedance, and a capacitive inner arm joins the outer arm's capacitance (within 6e-6 dB and 0.003 deg of the block) |
| the pins bench's DC sweeps for the thresholds stalled at the ss corners on the isolboxes' diodes | make datasheet-pins | thresholds from a 200 ns ramp in the transient, whose operating point converges |
| the static-current record refused the DC block's extraction: Magic named the same two plate resistors the other way round from one run to the next | make supply | the records compare subcircuits without their elements' names, and accept the drawn blocks' present extractions |
| the skipped test of the top tracks' estimated loads never ran in CI, which runs make test before make layout | reading the test run's skips | the macro's own extraction stops when the loads no longer match the drawn tracks, and a unit test holds that check |

