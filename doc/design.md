# Rietra design notes

## Design

Rietra is a 5-bit switched-resistor step attenuator between two 50 ohm ports. Five sections sit in series on an
RF path held at 0 V DC, in the order A0.5, A8, A2, A4, A1, so that the two bridged tees do not load each other.
Two 15 pF cap_cmim blocks (4.4 ohm at 2.4 GHz) isolate the path from the pins, and two 10 kohm rppd bleed
resistors hold it at 0 V. Every switch is an sg13_lv_nmos of 0.13 um length in its own isolbox, with 20 kohm
rppd resistors to its gate line, its p-well and its N-well. An on switch has its gate at VDD and its source and
drain at 0 V, an off switch has all three at 0 V, so no negative supply is needed.

The attenuation code drives the sections through rietra_drv, one inverter pair per bit. The first inverter
drives the series (bypass) line, high in the reference state, and the second drives the shunt line, high with
the bit in. The trim codes of A4 and A8 go through two inverters per line, so a high pin puts its leg in.

## Switch cell

| quantity | value | note |
|---|---|---|
| on-resistance | 619 ohm um | tt, 1.2 V, 25 C; 1.44 times at slow, 0.81 times at fast |
| off capacitance, drain to source | 0.24 fF/um | gate and wells floating through 20 kohm |
| shunt capacitance, each terminal | 0.084 fF/um | N-well fed through 20 kohm; 0.16 fF/um with the N-well tied to VDD |
| finger width | 5 um | flat optimum of shunt capacitance between 5 and 10 um |

Figures come from S-parameter runs of a 100 um rietra_sw at typical (schematic). The N-well resistor puts the
p-well to N-well and N-well to substrate junctions in series, which halves the capacitance that every switch
hangs on the path.

## Sections

Each section is sized for its step plus its own reference-state loss, and then re-centred in the macro,
because the reflections of five electrically short sections add in phase.

| section | topology | R1 | R2 | bypass | replica | stack | other |
|---|---|---|---|---|---|---|---|
| A0.5 | embedded-switch tee | 2.0 ohm | 629 ohm | 99 um | 189 um | 2 x 20 um | |
| A1 | embedded-switch tee | 2.0 ohm | 290 ohm | 186 um | 137 um | 2 x 30 um | |
| A2 | embedded-switch tee | 6.4 ohm | 143 ohm | 271 um | 126 um | 2 x 40 um | |
| A4 | bridged tee, R3 = 50 ohm | 19.0 ohm | 61.6 ohm | 150 um | 85 um | 2 x 150 um | 30 fF phase capacitor, legs 1000/500/250 ohm |
| A8 | bridged tee, R3 = 50 ohm | 45.1 ohm | 21.7 ohm | 150 um | 21 um | 2 x 150 um | 50 fF phase capacitor, legs 400/200/100 ohm |

All resistors of the sections are rppd. The tees were first drawn in rsil, and the fast corner moved their steps
by up to 0.21 dB (doc/failures.md). With rppd the first-order cancellation between R1 and R2 holds over the whole
range, because rppd moves by +/-10% and hardly with temperature.

The always-on replica switch is the technique that holds the steps after a 25 C trim. In the reference state the
bypass switch carries the signal, and its on-resistance moves with process, supply and temperature. The replica
puts a matched on-resistance into the attenuation path, so both states lose about the same when on-resistance
moves. In the tees the replica sits in series with R1 on the output side of the centre. In the bridged tees it
sits in series with the bridge resistor R1, and it also balances the on stack that sits in the shunt arm. The
replica widths were chosen by minimising the worst step error over typ, slow, fast and slow_cold in section runs
(a Nelder-Mead search on the transistor-level section, with R1 re-solved for the step at each point).

The reference state of a bridged tee is itself a matched bridged tee of small loss: the bypass sets R1, and the
2.1 kohm drain-source resistors of the off stack make the shunt arm about Z0 squared over that R1.

## Trim

The trim leg of A4 and A8 is three binary-weighted rppd resistors, each with its own switch, across the shunt
resistor and above the stack, so the off stack disconnects it in the reference state. The trim procedure
(rietra.trim) takes S21 of the reference state and of code 8 and code 16 at every trim code, at the corner's
process, 25 C and 1.2 V, and picks for each section the code whose worst error over 2.4 to 2.5 GHz is least.
It reads the Touchstone files through a reader that checks the frequency grid, so a cut file fails.

The trim sweep below is the trim_sweep bench at typical on the schematic (`make trim-sweep`, run on 24 December
2026). The reference loss
stays within 0.01 dB over all codes, and both steps rise with the code.

| T | reference loss dB | A4 step dB | A8 step dB |
|---:|---:|---:|---:|
| 0 | 1.9984 | 3.7006 | 7.6920 |
| 1 | 2.0023 | 3.7776 | 7.7757 |
| 2 | 2.0017 | 3.8548 | 7.8578 |
| 3 | 2.0055 | 3.9254 | 7.9325 |
| 4 | 2.0007 | 4.0002 | 8.0090 |
| 5 | 2.0046 | 4.0652 | 8.0761 |
| 6 | 2.0040 | 4.1311 | 8.1428 |
| 7 | 2.0079 | 4.1912 | 8.2034 |

The reference loss spreads by 0.0095 dB. The A4 trim step is 0.060 to 0.077 dB and the A8 step 0.061 to
0.084 dB, so the worst trim residue is half of 0.084 dB, inside the 0.10 dB budget. Both ranges (0.49 and
0.51 dB) cover the steps' spread over process.

## Accuracy, residue and drift

The figures below come from the sparams bench in the CI run of 24 December 2026 (.ci/run in a fresh clone),
schematic view. The bench trims at the corner's process, 25 C and 1.2 V, measures every state there (the
residue), then moves the same session to the corner's supply and temperature (the error after trim). Drift is
the difference of the two, state by state. All figures are the largest magnitude over the 32 states and
2.4 to 2.5 GHz, in dB.

| corner | T4, T8 | error after trim | residue at the trim point | drift | codes 1 to 7 | 4 and 8 dB states | before trim |
|---|---|---:|---:|---:|---:|---:|---:|
| typ | 4, 4 | 0.040 | 0.040 | 0.000 | 0.012 | 0.012 | 0.040 |
| slow | 5, 4 | 0.072 | 0.087 | 0.116 | 0.035 | 0.042 | 0.070 |
| fast | 3, 3 | 0.059 | 0.098 | 0.061 | 0.052 | 0.017 | 0.151 |
| slow_cold | 5, 4 | 0.043 | 0.087 | 0.060 | 0.031 | 0.022 | 0.068 |

The residue is not the trim's alone. At the trim point the 4 and 8 dB states are within 0.025 dB at every corner;
the larger residue is code 7, the three tees, which no trim reaches: -0.087 dB at ss and +0.098 dB at ff, with
the resistors at their wcs and bcs values. Heating and the low supply then move code 7 back by +0.116 dB at slow
and -0.050 dB at fast, so the tees end within 0.052 dB at every corner (the project's tee_error row, limit
0.08 dB).

Drift exceeds its 0.10 dB budget at slow, by 0.016 dB, in code 7. The tees' replica widths were chosen for the
least error at the four corners, not for the least drift, so their temperature and supply movement offsets their
process offset. Closing the drift term on its own would mean widening the tee replicas towards zero drift and
then taking the tees' process offset out in some other way, for example a trim of the tees, which the plan does
not have. This was not tried: the error after trim, which the specification limits, is 0.072 dB at slow. The
crossings (slow and cold, fast and hot at low supply) are not run yet and stand in signoff/pending.

## Return loss and phase

Return loss is 12.26 to 12.76 dB, worst of all 32 states over the band at the four corners, and the worst phase
of any state against the reference state at 2.45 GHz is 5.71 to 6.10 degrees (sparams bench, same CI run, schematic). Both meet
the specification, but return loss is below the 15 dB that the plan budgets for the macro. The core is
electrically short, so the five sections' reflections add in phase, and the path carries about 480 fF of shunt
capacitance, estimated from the switch cell figures above and the wire loads of the schematic, against the
plan's 300 fF. The phase capacitors of A4 and A8 (30 and 50 fF) hold it near 6 degrees. The drawn core will
add its own wiring; the extracted rows are open (doc/design_review.rst, R2.1).

## Control register (not built yet)

rietra_ctrl will take the code from a 3-wire serial port or from parallel pins and drive D[4:0] of the macro.
Its rules are fixed here so that the logic, its bench and the firmware read them the same way.

| port | direction | function |
|---|---|---|
| SCLK | input | serial clock; SDI is sampled on its rising edge |
| SDI | input | serial data, five bits, D4 first |
| LE | input | latch enable; the rising edge copies the selected source into D[4:0], so all bits switch together |
| PS | input | source select: high takes the parallel pins P[4:0], low takes the shift register |
| P[4:0] | input | parallel code |
| RST_N | input | asynchronous reset, active low; sets D[4:0] to 31 (15.5 dB) to protect the receiver at power-up |
| D[4:0] | output | attenuation code to the macro |

D changes only at the rising edge of LE. With PS low, the five bits shifted in last before LE are taken, D4
first, so shifting 1, 0, 0, 0, 0 gives code 16 (8 dB). The bench must test both modes.

## Extracted core (not built yet)

Once the core is drawn, the accuracy, loss, match and phase rows and the model comparison must hold on the netlist
extracted in the rietra_core run: the sparams and model benches will simulate that netlist at every corner and in
all 32 states, and fail when it is missing or older than the layout.
