# Rietra datasheet

Rietra is a 5-bit digital step attenuator hard macro on IHP SG13G2 for the 2.4 GHz receive chain of a wireless
microcontroller. It sets 0 to 15.5 dB in 0.5 dB steps between two 50 ohm ports from 2.4 to 2.5 GHz, from one
supply of 1.08 to 1.32 V, over -40 to 105 C, and draws well under 1 uA. Its steps are accurate to 0.5 dB after a
production trim of two 3-bit codes taken once at 25 C and 1.2 V, and they hold while a nearby transmitter drives
the input with a +10 dBm blocker. An optional control register, rietra_ctrl, takes the code from a 3-wire serial
port or from parallel pins.

The attenuator is switched resistors: three embedded-switch tees (0.5, 1 and 2 dB) and two switched bridged tees
(4 and 8 dB) with a trim leg each, on an RF path held at 0 V DC behind two 15 pF MIM blocks. Every switch is an
isolated sg13_lv NMOS, so no negative supply or charge pump is needed and there is no clock on the die.

## Status

Every figure below comes from the schematic of the attenuator core, with estimated wire loads, and the control
logic's own benches and flow. The core is drawn (doc/layout.png), and the kit's KLayout LVS deck matches it, but
the drawn core misses the return-loss row: 7.86 to 8.01 dB against 10 dB on our own extraction (core_match, CI
run of 25 December 2026). So the drawn core is not signed off, and the macro's rows are not yet judged on it. On
the extraction of the first floorplan the macro gave 0.93 to 1.03 dB of step error, 4.4 to 5.1 dB of loss and 6.5
to 6.8 dB of return loss. doc/failures.md explains why and what was tried.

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
| RF settling to 0.1 dB after the control edge, code 0 to 31 | 8.4 to 13.3 ns at the five corners (settle) |

A change that moves several bits passes through intermediate states, because the bits' switches do not move at
the same instant. From code 8 to code 16 (4 to 8 dB) the loss falls 1.9 dB below the 4 dB state for about a
nanosecond, 1.2 ns after the edge, before it rises to 8 dB (transition bench at typ in `make datasheet`, 25 December 2026,
schematic). No row of the specification
limits this. Going through code 24 (12 dB) moves one bit at a time, each way toward the final state, but we have
not simulated that sequence.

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
commit 9323047, signoff 1.6c), and from `make datasheet` runs at typ on the same commit for the compression,
transition and model plots.

<!-- begin rows: generated by python3 -m rietra.datasheet -->
Generated by `python3 -m rietra.datasheet` from /tmp/ci/main/build/signoff/rietra, run 2026-12-25 04:26 UTC. A cell
with a range holds the fixed-seed mismatch samples of that corner; an empty cell is a corner that the row does not
name.

| row | limit | unit | typ | slow | fast | slow_cold | crossed | view |
|---|---|---|---:|---:|---:|---:|---:|---|
| accuracy | at most 0.5 | dB | 0.1301 | 0.0797 | 0.1552 | 0.1497 | 0.1025 | schematic |
| accuracy_untrimmed | printed, stretch | dB | 0.1301 | 0.05183 | 0.2136 | 0.1186 | 0.1318 | schematic |
| accuracy_mismatch | at most 0.5 | dB | 0.1033 to 0.1351 |  |  |  |  | schematic |
| trimmed_bits | at most 0.5 | dB | 0.008662 | 0.04516 | 0.05098 | 0.02783 | 0.09863 | schematic |
| insertion_loss | at most 4.5 | dB | 2.708 | 3.267 | 2.459 | 2.84 | 3.344 | schematic |
| return_loss_in | at least 10 | dB | 11.17 | 10.59 | 11.44 | 11.05 | 10.81 | schematic |
| return_loss_out | at least 10 | dB | 11.18 | 10.58 | 11.44 | 11.03 | 10.83 | schematic |
| phase | at most 8 | deg | 1.751 | 1.174 | 2.406 | 1.104 | 2.315 | schematic |
| p1db | at least 0 | dBm | 15 | 15 | 15 | 15 | 15 | schematic |
| p1db_stretch | at least 4, stretch | dBm | 15 | 15 | 15 | 15 | 15 | schematic |
| iip3 | at least 10, stretch | dBm | 37.5 |  |  |  |  | schematic |
| settle | at most 200 | ns | 10.41 | 13.27 | 8.37 | 13.27 | 11.63 | schematic |
| idd | at most 1 | uA | 0.06109 |  |  |  |  | schematic |
| function_tt | at most 0.5 | dB | 0.08507 |  |  |  |  | schematic |
| function | at most 0.5 | dB | 0.08507 | 0.1897 | 0.1044 | 0.1853 | 0.224 | schematic |
| model_s21 | at most 0.3 | dB | 0.0544 |  |  |  |  | schematic |
| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| logic_reset | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| logic_setup | at least 0 | ns | 1.983 |  |  |  |  | RTL and flow |
| logic_hold | at least 0 | ns | 0.1245 |  |  |  |  | RTL and flow |
| logic_route | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| tee_error | at most 0.08 | dB | 0.004169 | 0.009306 | 0.04245 | 0.01058 | 0.02058 | schematic |
<!-- end rows -->

p1db is printed as +15 dBm when the top of its bracket has not reached 1 dB of compression, so it is a lower
bound. model_s21 compares the Verilog-A model with the schematic core, because the macro's rows do not yet run on
the drawn core. The logic rows come from the RTL bench, the Icarus reset test and the routed flow, which have no
process corner of their own. tee_error is a row of the project, not of the specification.

The drawn core has its own configuration, signoff/rietra_core.toml:

| check or row | limit | result | view |
|---|---|---|---|
| DRC | zero errors | clean | drawn core |
| LVS | match | the kit's KLayout deck matches (make klvs); signoff's lvs can't read the isolbox | drawn core |
| return loss with the drawn core, all 32 states | at least 10 dB | 7.86 to 8.01 dB at the five corners, unmet | our own extraction |

## Error of every state

The specification asks for the error before trim beside the error after trim.

<!-- begin states: generated by python3 -m rietra.datasheet -->
Generated by `python3 -m rietra.datasheet` from /tmp/ci/main/build/signoff/rietra, run 2026-12-25 04:20 UTC, on the
schematic. Each figure is a state's attenuation against the reference state less its nominal step, signed, in dB,
at the frequency from 2.4 to 2.5 GHz where its magnitude is largest. Trimmed is with the codes that the trim chose
at the corner's process; mid scale is with both trim codes at 4.

| code | nominal dB | typ trimmed | typ mid scale | slow trimmed | slow mid scale | fast trimmed | fast mid scale | slow_cold trimmed | slow_cold mid scale | crossed trimmed | crossed mid scale |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 0.0 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| 1 | 0.5 | +0.000 | +0.000 | -0.002 | -0.002 | +0.008 | +0.008 | +0.003 | +0.003 | -0.004 | -0.004 |
| 2 | 1.0 | -0.001 | -0.001 | -0.002 | -0.002 | +0.010 | +0.010 | +0.000 | +0.000 | +0.006 | +0.006 |
| 3 | 1.5 | -0.001 | -0.001 | -0.005 | -0.005 | +0.019 | +0.019 | +0.002 | +0.002 | +0.002 | +0.002 |
| 4 | 2.0 | -0.003 | -0.003 | -0.006 | -0.006 | +0.016 | +0.016 | +0.005 | +0.005 | +0.009 | +0.009 |
| 5 | 2.5 | -0.002 | -0.002 | -0.009 | -0.009 | +0.027 | +0.027 | +0.007 | +0.007 | +0.007 | +0.007 |
| 6 | 3.0 | +0.002 | +0.002 | -0.005 | -0.005 | +0.031 | +0.031 | +0.009 | +0.009 | +0.021 | +0.021 |
| 7 | 3.5 | +0.004 | +0.004 | -0.009 | -0.009 | +0.042 | +0.042 | +0.011 | +0.011 | +0.019 | +0.019 |
| 8 | 4.0 | -0.007 | -0.007 | -0.045 | -0.045 | +0.051 | +0.029 | -0.003 | -0.003 | -0.099 | -0.128 |
| 9 | 4.5 | -0.005 | -0.005 | -0.052 | -0.052 | +0.063 | +0.041 | -0.001 | -0.002 | -0.103 | -0.132 |
| 10 | 5.0 | +0.006 | +0.006 | -0.040 | -0.040 | +0.071 | +0.050 | +0.009 | +0.009 | -0.081 | -0.110 |
| 11 | 5.5 | +0.008 | +0.008 | -0.047 | -0.047 | +0.084 | +0.062 | +0.010 | +0.010 | -0.085 | -0.114 |
| 12 | 6.0 | +0.019 | +0.019 | -0.032 | -0.032 | +0.089 | +0.067 | +0.026 | +0.025 | -0.064 | -0.094 |
| 13 | 6.5 | +0.022 | +0.022 | -0.038 | -0.038 | +0.103 | +0.081 | +0.027 | +0.026 | -0.067 | -0.096 |
| 14 | 7.0 | +0.031 | +0.031 | -0.026 | -0.026 | +0.112 | +0.090 | +0.036 | +0.036 | -0.044 | -0.074 |
| 15 | 7.5 | +0.034 | +0.034 | -0.032 | -0.032 | +0.125 | +0.103 | +0.037 | +0.037 | -0.046 | -0.076 |
| 16 | 8.0 | +0.009 | +0.009 | +0.026 | -0.008 | -0.045 | +0.040 | +0.028 | -0.007 | -0.043 | +0.029 |
| 17 | 8.5 | +0.022 | +0.022 | +0.037 | +0.010 | -0.027 | +0.059 | +0.043 | +0.013 | -0.029 | +0.044 |
| 18 | 9.0 | +0.018 | +0.018 | +0.032 | +0.004 | -0.028 | +0.058 | +0.037 | +0.007 | -0.025 | +0.047 |
| 19 | 9.5 | +0.031 | +0.031 | +0.044 | +0.016 | -0.010 | +0.076 | +0.053 | +0.022 | -0.012 | +0.062 |
| 20 | 10.0 | +0.049 | +0.049 | +0.057 | +0.029 | +0.017 | +0.097 | +0.071 | +0.041 | +0.012 | +0.078 |
| 21 | 10.5 | +0.062 | +0.062 | +0.069 | +0.041 | +0.036 | +0.116 | +0.087 | +0.056 | +0.026 | +0.092 |
| 22 | 11.0 | +0.060 | +0.060 | +0.063 | +0.035 | +0.037 | +0.117 | +0.081 | +0.051 | +0.031 | +0.097 |
| 23 | 11.5 | +0.073 | +0.073 | +0.075 | +0.047 | +0.056 | +0.136 | +0.096 | +0.066 | +0.045 | +0.111 |
| 24 | 12.0 | +0.055 | +0.055 | +0.027 | -0.009 | +0.046 | +0.104 | +0.075 | +0.044 | -0.083 | -0.046 |
| 25 | 12.5 | +0.068 | +0.068 | +0.038 | +0.009 | +0.065 | +0.123 | +0.090 | +0.059 | -0.070 | -0.032 |
| 26 | 13.0 | +0.070 | +0.070 | +0.035 | +0.007 | +0.070 | +0.128 | +0.088 | +0.057 | -0.061 | -0.024 |
| 27 | 13.5 | +0.083 | +0.083 | +0.046 | +0.018 | +0.088 | +0.146 | +0.103 | +0.072 | -0.047 | -0.010 |
| 28 | 14.0 | +0.102 | +0.102 | +0.060 | +0.032 | +0.112 | +0.171 | +0.122 | +0.091 | -0.030 | +0.016 |
| 29 | 14.5 | +0.115 | +0.115 | +0.071 | +0.043 | +0.131 | +0.189 | +0.137 | +0.106 | -0.016 | +0.030 |
| 30 | 15.0 | +0.117 | +0.117 | +0.069 | +0.040 | +0.136 | +0.195 | +0.135 | +0.104 | -0.007 | +0.039 |
| 31 | 15.5 | +0.130 | +0.130 | +0.080 | +0.051 | +0.155 | +0.214 | +0.150 | +0.119 | +0.016 | +0.053 |
| trim codes t4, t8 | | 4, 4 | 4, 4 | 4, 5 | 4, 4 | 5, 2 | 4, 4 | 4, 5 | 4, 4 | 6, 2 | 4, 4 |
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
compression as parameters taken from runs of the section alone at the corner. Its S21 agrees with the schematic
core within the figure of model_s21 above in all 32 states. It is pessimistic on third-order products (IIP3 of the
reference state 31.4 dBm against the transistors' 37.5 dBm) and optimistic on compression (0.20 dB at +15 dBm
against 0.41 dB); doc/design.md, Model, gives the records.
