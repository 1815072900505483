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
