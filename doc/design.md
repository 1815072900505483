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

The trim sweep below is the trim_sweep bench at typical on the schematic (`make trim-sweep`). The reference loss
stays within 0.01 dB over all codes, and both steps rise with the code.

TRIM_SWEEP_TABLE

## Accuracy, residue and drift

ACCURACY_TABLE

## Return loss and phase

RL_TEXT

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
