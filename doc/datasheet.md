# Rietra datasheet

Rietra is a 5-bit digital step attenuator hard macro on IHP SG13G2 for the 2.4 GHz receive chain of a wireless
microcontroller. It sets 0 to 15.5 dB in 0.5 dB steps between two 50 ohm ports from 2.4 to 2.5 GHz, from one
supply of 1.08 to 1.32 V, over -40 to 105 C, and draws well under 1 uA. Its steps are accurate to 0.5 dB after a
production trim of two 3-bit codes taken once at 25 C and 1.2 V, and they hold while a nearby transmitter drives
the input with a +10 dBm blocker. An optional control register, rietra_ctrl, takes the code from a 3-wire serial
port or from parallel pins.

The attenuator is switched resistors: three embedded-switch tees (0.5, 1 and 2 dB) and two switched bridged tees
(4 and 8 dB) with a trim leg each, on an RF path held at 0 V DC behind two 15 pF MIM blocks, with a 1.71 nH
spiral inductor at each port that matches the core's capacitance to 50 ohm. Every switch is an isolated sg13_lv
NMOS, so no negative supply or charge pump is needed and there is no clock on the die.

## Status

Every figure below comes from the drawn attenuator core, as our own extraction of its layout (the kit's KLayout
deck for the devices, Magic for the wiring capacitance), with the drivers and DC blocks as schematics, and from
the control logic's own benches and flow. The inductors are simulated with our own model, because the kit has
none for its inductor cell. The macro's sign-off ends SIGNOFF PASS. The drawn core's own sign-off stays open on
LVS, which signoff's Magic-based lvs cannot run on the kit's isolbox; the kit's KLayout LVS deck matches it.
The reference loss is 4.41 dB at the crossed corner, close to its 4.5 dB limit, and would exceed it at the kit's
high-resistance metal corner, which no signed-off corner covers (doc/failures.md).

## Pins

| pin | direction | function |
|---|---|---|
| RFI, RFO | RF | 50 ohm ports, AC coupled inside the macro; either may be the input |
| D[4:0] | input | attenuation code, D0 = 0.5 dB to D4 = 8 dB, high puts the bit in; code 0 is the reference state |
| T4[2:0], T8[2:0] | input | trim codes of the 4 and 8 dB bits, static, high puts a leg in; code 4 is typical |
| VDD, VSS | supply | 1.08 to 1.32 V, and ground |

rietra_ctrl, synthesised from rtl/rietra_ctrl.sv, drives D[4:0]:

| pin | direction | function |
|---|---|---|
| SCLK | input | serial clock; SDI is sampled on its rising edge |
| SDI | input | serial data, five bits, D4 first |
| LE | input | latch enable; its rising edge copies the selected source into D[4:0], all bits together |
| PS | input | source select: high takes P[4:0], low takes the shift register |
| P[4:0] | input | parallel code |
| RST_N | input | asynchronous reset, active low; sets D to 31 (15.5 dB) and fills the shift register with 31 |
| D[4:0] | output | code to the macro |

To send code 16 (8 dB) by the serial port, shift 1, 0, 0, 0, 0 on SDI with PS low, then raise LE. Shifting more
than five bits keeps the last five. An LE with nothing shifted after reset keeps 15.5 dB.

## Control timing

These are the constraints under which rietra_ctrl was timed at its slow and fast corners with a 5% derate, in the
stock OpenROAD flow (flow/rietra_ctrl.sdc), and the RF response measured on the macro.

| parameter | value |
|---|---|
| SCLK frequency | up to 50 MHz |
| SDI setup before, and hold after, the rising SCLK edge | 8 ns, 2 ns |
| LE rising edge after the last rising SCLK edge, and before the next | at least 10 ns each |
| LE high | at least 10 ns |
| P[4:0] and PS setup before, and hold after, the rising LE edge | 10 ns, 2 ns |
| RST_N release from any edge of SCLK or LE | at least 3 ns |
| D[4:0] valid at the register after the rising LE edge | within 5 ns |
| RF settling to 0.1 dB after the control edge, code 0 to 31 | 9.2 to 15.7 ns at the five corners (settle) |

A change that moves several bits passes through intermediate states, because the bits' switches do not move at the
same instant. From code 8 to code 16 (4 to 8 dB) the loss falls 2.3 dB below the 4 dB state for about a nanosecond,
2.2 ns after the edge, before it rises to 8 dB (transition bench at typ in `make datasheet`, 25 December 2026,
drawn core). No row of the specification limits this. Going through code 24 (12 dB) moves one bit at a time, each
way toward the final state, but we have not simulated that sequence.

## Operating conditions

| parameter | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| frequency | 2.4 to 2.5 GHz |
| source and load impedance | 50 ohm |
| RF input level | up to +15 dBm in the benches; above about +16 dBm the kit's models of the isolated wells stop the simulator, so higher levels are not characterised |
| blocker | +10 dBm at 2.40 GHz with the wanted carrier at -10 dBm, in the walk at every corner |
| trim codes | found once at 25 C and 1.2 V from S21 of the 4 and 8 dB states at all eight codes, then held |

## Results

The tables and plots below come from the CI run of 25 December 2026 (.ci/run in a fresh clone at /tmp/ci/main,
commit f9ef82f, signoff 1.6c), and from `make datasheet` runs at typ on the same circuit for the compression,
transition and model plots.

<!-- begin rows: generated by python3 -m rietra.datasheet -->
Generated by `python3 -m rietra.datasheet` from /tmp/ci/main/build/signoff/rietra, run 2026-12-25 06:36 UTC. A cell
with a range holds the fixed-seed mismatch samples of that corner; an empty cell is a corner that the row does not
name.

| row | limit | unit | typ | slow | fast | slow_cold | crossed | view |
|---|---|---|---:|---:|---:|---:|---:|---|
| accuracy | at most 0.5 | dB | 0.08927 | 0.1528 | 0.0888 | 0.04725 | 0.2332 | extracted core |
| accuracy_untrimmed | printed, stretch | dB | 0.05625 | 0.136 | 0.1061 | 0.02795 | 0.1888 | extracted core |
| accuracy_mismatch | at most 0.5 | dB | 0.07877 to 0.1062 |  |  |  |  | extracted core |
| trimmed_bits | at most 0.5 | dB | 0.01151 | 0.08595 | 0.0576 | 0.03271 | 0.1245 | extracted core |
| insertion_loss | at most 4.5 | dB | 3.525 | 4.322 | 3.06 | 3.408 | 4.414 | extracted core |
| return_loss_in | at least 10 | dB | 17.03 | 15.11 | 18.33 | 16.51 | 15.45 | extracted core |
| return_loss_out | at least 10 | dB | 17.14 | 15.09 | 18.49 | 16.61 | 15.56 | extracted core |
| phase | at most 8 | deg | 3.51 | 3.364 | 3.919 | 2.438 | 5.298 | extracted core |
| p1db | at least 0 | dBm | 15 | 15 | 15 | 15 | 15 | extracted core |
| p1db_stretch | at least 4, stretch | dBm | 15 | 15 | 15 | 15 | 15 | extracted core |
| iip3 | at least 10, stretch | dBm | 37.7 |  |  |  |  | extracted core |
| settle | at most 200 | ns | 12.04 | 15.71 | 9.18 | 15.71 | 14.08 | extracted core |
| idd | at most 1 | uA | 0.06109 |  |  |  |  | extracted core |
| function_tt | at most 0.5 | dB | 0.1755 |  |  |  |  | extracted core |
| function | at most 0.5 | dB | 0.1755 | 0.3253 | 0.1218 | 0.1507 | 0.334 | extracted core |
| model_s21 | at most 0.3 | dB | 0.2339 |  |  |  |  | extracted core |
| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| logic_reset | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| logic_setup | at least 0 | ns | 1.983 |  |  |  |  | RTL and flow |
| logic_hold | at least 0 | ns | 0.1245 |  |  |  |  | RTL and flow |
| logic_route | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| tee_error | at most 0.08 | dB | 0.025 | 0.05605 | 0.0329 | 0.01939 | 0.01741 | extracted core |
<!-- end rows -->

p1db is printed as +15 dBm when the top of its bracket has not reached 1 dB of compression, so it is a lower bound.
model_s21 compares the Verilog-A model with the drawn core. The logic rows come from the RTL bench, the Icarus
reset test and the routed flow, which have no process corner of their own. tee_error is a row of the project, not
of the specification.

The drawn core has its own configuration, signoff/rietra_core.toml:

| check or row | limit | result | view |
|---|---|---|---|
| DRC | zero errors | clean | drawn core |
| LVS | match | the kit's KLayout deck matches (make klvs); signoff's lvs can't read the isolbox | drawn core |
| return loss with the drawn core, all 32 states | at least 10 dB | 15.11 to 18.34 dB at the five corners | our own extraction |

## Error of every state

The specification asks for the error before trim beside the error after trim.

<!-- begin states: generated by python3 -m rietra.datasheet -->
Generated by `python3 -m rietra.datasheet` from /tmp/ci/main/build/signoff/rietra, run 2026-12-25 06:30 UTC, on the
extracted layout of rietra_core (drivers and DC blocks as schematics). Each figure is a state's attenuation against
the reference state less its nominal step, signed, in dB, at the frequency from 2.4 to 2.5 GHz where its magnitude
is largest. Trimmed is with the codes that the trim chose at the corner's process; mid scale is with both trim
codes at 4.

| code | nominal dB | typ trimmed | typ mid scale | slow trimmed | slow mid scale | fast trimmed | fast mid scale | slow_cold trimmed | slow_cold mid scale | crossed trimmed | crossed mid scale |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 0.0 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| 1 | 0.5 | -0.004 | -0.004 | -0.007 | -0.007 | +0.007 | +0.007 | +0.002 | +0.002 | -0.006 | -0.006 |
| 2 | 1.0 | -0.003 | -0.003 | +0.003 | +0.003 | +0.012 | +0.012 | +0.006 | +0.006 | +0.014 | +0.014 |
| 3 | 1.5 | -0.007 | -0.007 | -0.007 | -0.007 | +0.018 | +0.018 | +0.009 | +0.009 | +0.010 | +0.010 |
| 4 | 2.0 | -0.011 | -0.011 | -0.043 | -0.043 | +0.028 | +0.028 | -0.016 | -0.015 | -0.011 | -0.011 |
| 5 | 2.5 | -0.016 | -0.016 | -0.052 | -0.051 | +0.032 | +0.032 | -0.016 | -0.016 | -0.017 | -0.017 |
| 6 | 3.0 | -0.020 | -0.020 | -0.048 | -0.048 | +0.029 | +0.029 | -0.018 | -0.018 | -0.004 | -0.004 |
| 7 | 3.5 | -0.025 | -0.025 | -0.056 | -0.056 | +0.033 | +0.033 | -0.019 | -0.019 | -0.011 | -0.011 |
| 8 | 4.0 | -0.006 | +0.032 | -0.086 | -0.056 | +0.058 | +0.097 | -0.010 | +0.026 | -0.124 | -0.124 |
| 9 | 4.5 | -0.011 | +0.028 | -0.094 | -0.064 | +0.060 | +0.099 | -0.010 | +0.028 | -0.130 | -0.130 |
| 10 | 5.0 | -0.029 | +0.011 | -0.107 | -0.077 | +0.043 | +0.082 | -0.030 | +0.009 | -0.130 | -0.130 |
| 11 | 5.5 | -0.034 | +0.007 | -0.114 | -0.084 | +0.045 | +0.084 | -0.029 | +0.012 | -0.136 | -0.136 |
| 12 | 6.0 | -0.019 | +0.016 | -0.123 | -0.093 | +0.066 | +0.104 | -0.024 | +0.010 | -0.130 | -0.130 |
| 13 | 6.5 | -0.025 | +0.011 | -0.132 | -0.101 | +0.068 | +0.106 | -0.025 | +0.009 | -0.137 | -0.137 |
| 14 | 7.0 | -0.045 | -0.011 | -0.145 | -0.114 | +0.047 | +0.085 | -0.046 | -0.013 | -0.137 | -0.137 |
| 15 | 7.5 | -0.051 | -0.017 | -0.153 | -0.122 | +0.049 | +0.086 | -0.047 | -0.015 | -0.144 | -0.144 |
| 16 | 8.0 | -0.012 | -0.012 | -0.008 | -0.030 | -0.037 | +0.026 | +0.033 | +0.009 | -0.081 | -0.036 |
| 17 | 8.5 | -0.025 | -0.025 | -0.022 | -0.043 | -0.045 | +0.018 | +0.025 | -0.010 | -0.092 | -0.047 |
| 18 | 9.0 | -0.030 | -0.030 | -0.018 | -0.039 | -0.052 | +0.012 | +0.030 | -0.009 | -0.084 | -0.040 |
| 19 | 9.5 | -0.043 | -0.043 | -0.032 | -0.053 | -0.060 | -0.009 | +0.022 | -0.016 | -0.095 | -0.051 |
| 20 | 10.0 | -0.013 | -0.013 | -0.028 | -0.049 | -0.016 | +0.046 | +0.031 | +0.008 | -0.080 | -0.036 |
| 21 | 10.5 | -0.026 | -0.026 | -0.042 | -0.063 | -0.024 | +0.037 | +0.023 | -0.010 | -0.091 | -0.047 |
| 22 | 11.0 | -0.034 | -0.034 | -0.042 | -0.063 | -0.032 | +0.031 | +0.024 | -0.012 | -0.084 | -0.039 |
| 23 | 11.5 | -0.047 | -0.047 | -0.055 | -0.077 | -0.040 | +0.022 | +0.016 | -0.020 | -0.095 | -0.050 |
| 24 | 12.0 | -0.047 | -0.013 | -0.088 | -0.080 | -0.055 | +0.044 | +0.018 | +0.026 | -0.211 | -0.167 |
| 25 | 12.5 | -0.060 | -0.027 | -0.102 | -0.094 | -0.063 | +0.035 | +0.010 | +0.018 | -0.222 | -0.178 |
| 26 | 13.0 | -0.076 | -0.043 | -0.112 | -0.105 | -0.080 | +0.019 | -0.017 | -0.011 | -0.222 | -0.178 |
| 27 | 13.5 | -0.089 | -0.056 | -0.126 | -0.118 | -0.089 | +0.010 | -0.025 | -0.018 | -0.233 | -0.189 |
| 28 | 14.0 | -0.042 | -0.008 | -0.104 | -0.096 | -0.025 | +0.072 | +0.019 | +0.027 | -0.204 | -0.160 |
| 29 | 14.5 | -0.055 | -0.022 | -0.118 | -0.110 | -0.034 | +0.064 | +0.011 | +0.019 | -0.215 | -0.171 |
| 30 | 15.0 | -0.072 | -0.039 | -0.130 | -0.122 | -0.052 | +0.047 | -0.016 | -0.009 | -0.215 | -0.171 |
| 31 | 15.5 | -0.085 | -0.052 | -0.144 | -0.136 | -0.060 | +0.038 | -0.024 | -0.017 | -0.227 | -0.182 |
| trim codes t4, t8 | | 3, 4 | 4, 4 | 3, 5 | 4, 4 | 3, 3 | 4, 4 | 3, 5 | 4, 4 | 4, 3 | 4, 4 |
<!-- end states -->

## Plots

Each plot says on it which run made it and on which view. `make datasheet` makes them with
`python3 -m rietra.datasheet`.

| plot | shows |
|---|---|
| ![error](plots/error.png) | error of every state at the five corners, after trim and at mid-scale trim codes |
| ![phase](plots/phase.png) | phase of every state against the reference state at 2.45 GHz |
| ![return loss](plots/return_loss.png) | input and output return loss of every state |
| ![compression](plots/compression.png) | gain of the reference state against input level, typ |
| ![blocker](plots/blocker.png) | step error against blocker level, all 32 codes, on the Verilog-A model |
| ![settling](plots/settle.png) | settling from code 0 to code 31 at the five corners |
| ![transition](plots/transition.png) | the change from code 8 to code 16 (4 to 8 dB), typ |
| ![layout](layout.png) | the drawn core |

## Model

va/rietra.va describes each section as an equivalent tee in each state, with its loss, phase, matches and
compression as parameters taken from runs of the section alone at the corner, and the two port inductors carry
the same model as the core's. Its S21 agrees with the drawn core within the figure of model_s21 above in all 32
states. It is pessimistic on third-order products (IIP3 of the reference state 30.4 dBm against the transistors'
37.7 dBm) and optimistic on compression (0.27 dB at +15 dBm against 0.44 dB); doc/design.md, Model, gives the
records.
