# Rietra datasheet

Rietra is a 5-bit digital step attenuator hard macro on IHP SG13G2 for the 2.4 GHz receive chain of a wireless
microcontroller. It sets 0 to 15.5 dB in 0.5 dB steps between two 50 ohm ports from 2.4 to 2.5 GHz, from one
supply of 1.08 to 1.32 V, over -40 to 105 C, and draws well under 1 uA. Its steps are accurate to 0.5 dB after a
production trim of two 3-bit codes taken once at 25 C and 1.2 V, and they hold while a nearby transmitter drives
the input with a +10 dBm blocker. An optional control register, rietra_ctrl, takes the code from a 3-wire serial
port or from parallel pins.

The attenuator is switched resistors: three embedded-switch tees (0.5, 1 and 2 dB) and two switched bridged tees
(4 and 8 dB) with a trim leg each, on an RF path held at 0 V DC behind two 15 pF MIM blocks, with a 2.23 nH
spiral inductor at each port that matches the core's capacitance to 50 ohm. Every switch is an isolated sg13_lv
NMOS, so no negative supply or charge pump is needed and there is no clock on the die.

## Status

Every figure below comes from the drawn attenuator core, as our own extraction of its layout (the kit's KLayout
deck for the devices, Magic for the wiring capacitance, and the drawn RF path's metal resistance counted by the
layout script and written where it is drawn), with the drivers and DC blocks as schematics, and from the control
logic's own benches and flow. The inductors are simulated with our own model, because the kit has none for its
inductor cell. The macro's sign-off ends SIGNOFF PASS. The drawn core's own sign-off stays open on LVS, which
signoff's Magic-based lvs cannot run on the kit's isolbox; the kit's KLayout LVS deck matches it, and CI stops
when it does not. The reference loss is 3.92 dB at the crossed corner with typical metal and 4.33 dB with the
kit's high-end sheet and via resistances (`make metal`), within the specification's 4.5 dB. A +10 dBm blocker
shifts the steps by up to 0.22 dB at the five corners and 0.29 dB at ff, 1.08 V, 105 C, toward less attenuation;
the step error under it stays within 0.40 dB (doc/design.md, Blocker).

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
| RF settling to 0.1 dB after the control edge, code 0 to 31 | 9.2 to 16.1 ns at the five corners (settle) |

A change that moves several bits passes through intermediate states, because the bits' switches do not move at the
same instant. From code 8 to code 16 (4 to 8 dB) the loss falls 2.4 dB below the 4 dB state for about a nanosecond,
2.4 ns after the edge, before it rises to 8 dB and settles within 0.1 dB after 10.8 ns (transition bench at typ in
`make datasheet`, 25 December 2026, drawn core). No row of the specification limits this. Going through code 24 (12
dB) moves one bit at a time, each way toward the final state, but we have not simulated that sequence.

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
commit 77f69a1, signoff 1.6c), and from `make datasheet` runs at typ on the same circuit for the compression,
transition and model plots.

<!-- begin rows: generated by python3 -m rietra.datasheet -->
Generated by `python3 -m rietra.datasheet` from /tmp/ci/main/build/signoff/rietra, run 2026-12-25 11:11 UTC. A cell
with a range holds the fixed-seed mismatch samples of that corner; an empty cell is a corner that the row does not
name.

| row | limit | unit | typ | slow | fast | slow_cold | crossed | view |
|---|---|---|---:|---:|---:|---:|---:|---|
| accuracy | at most 0.5 | dB | 0.1296 | 0.09932 | 0.2445 | 0.2201 | 0.1752 | extracted core |
| accuracy_untrimmed | printed, stretch | dB | 0.1025 | 0.08916 | 0.1977 | 0.1446 | 0.1427 | extracted core |
| accuracy_mismatch | at most 0.5 | dB | 0.1145 to 0.1604 |  |  |  |  | extracted core |
| trimmed_bits | at most 0.5 | dB | 0.0279 | 0.05603 | 0.09579 | 0.05429 | 0.1038 | extracted core |
| insertion_loss | at most 4.5 | dB | 3.15 | 3.823 | 2.784 | 3.109 | 3.916 | extracted core |
| return_loss_in | at least 10 | dB | 16.92 | 15.84 | 17.34 | 16.45 | 16.2 | extracted core |
| return_loss_out | at least 10 | dB | 17.51 | 16.32 | 17.97 | 17.15 | 16.78 | extracted core |
| phase | at most 8 | deg | 1.683 | 0.9461 | 2.242 | 0.5157 | 3.954 | extracted core |
| p1db | at least 0 | dBm | 15 | 15 | 15 | 15 | 15 | extracted core |
| p1db_stretch | at least 4, stretch | dBm | 15 | 15 | 15 | 15 | 15 | extracted core |
| iip3 | at least 10, stretch | dBm | 37.66 |  |  |  |  | extracted core |
| settle | at most 200 | ns | 12.04 | 16.12 | 9.18 | 16.12 | 14.49 | extracted core |
| idd | at most 1 | uA | 0.06109 |  |  |  |  | extracted core |
| function_tt | at most 0.5 | dB | 0.199 |  |  |  |  | extracted core |
| function | at most 0.5 | dB | 0.199 | 0.274 | 0.3005 | 0.2434 | 0.2792 | extracted core |
| model_s21 | at most 0.3 | dB | 0.0144 |  |  |  |  | extracted core |
| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| logic_reset | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| logic_setup | at least 0 | ns | 1.983 |  |  |  |  | RTL and flow |
| logic_hold | at least 0 | ns | 0.1245 |  |  |  |  | RTL and flow |
| logic_route | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| tee_error | at most 0.08 | dB | 0.01514 | 0.03661 | 0.03224 | 0.05746 | 0.06971 | extracted core |
| model_phase | at most 3 | deg | 0.1047 |  |  |  |  | extracted core |
| insertion_loss_margin | at most 4.2 | dB | 3.15 | 3.823 | 2.784 | 3.109 | 3.916 | extracted core |
| function_budget | at most 0.4 | dB | 0.199 | 0.274 | 0.3005 | 0.2434 | 0.2792 | extracted core |
| blocker_shift | at most 0.1, stretch | dB | 0.1369 | 0.1904 | 0.1144 | 0.1042 | 0.2165 | extracted core |
<!-- end rows -->

p1db is printed as +15 dBm when the top of its bracket has not reached 1 dB of compression, so it is a lower bound.
model_s21 and model_phase compare the Verilog-A model with the drawn core. The logic rows come from the RTL bench,
the Icarus reset test and the routed flow, which have no process corner of their own. tee_error, model_phase,
insertion_loss_margin, function_budget and blocker_shift are rows of the project, not of the specification;
blocker_shift is a stretch row, printed and missed at every corner (doc/failures.md).

The drawn core has its own configuration, signoff/rietra_core.toml:

| check or row | limit | result | view |
|---|---|---|---|
| DRC | zero errors | clean | drawn core |
| LVS | match | the kit's KLayout deck matches (make klvs); signoff's lvs can't read the isolbox | drawn core |
| return loss with the drawn core, all 32 states | at least 10 dB | 15.85 to 17.34 dB at the five corners | our own extraction |

## Error of every state

The specification asks for the error before trim beside the error after trim.

<!-- begin states: generated by python3 -m rietra.datasheet -->
Generated by `python3 -m rietra.datasheet` from /tmp/ci/main/build/signoff/rietra, run 2026-12-25 11:01 UTC, on the
extracted layout of rietra_core (drivers and DC blocks as schematics). Each figure is a state's attenuation against
the reference state less its nominal step, signed, in dB, at the frequency from 2.4 to 2.5 GHz where its magnitude
is largest. Trimmed is with the codes that the trim chose at the corner's process; mid scale is with both trim
codes at 4.

| code | nominal dB | typ trimmed | typ mid scale | slow trimmed | slow mid scale | fast trimmed | fast mid scale | slow_cold trimmed | slow_cold mid scale | crossed trimmed | crossed mid scale |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 0.0 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| 1 | 0.5 | +0.007 | +0.007 | +0.013 | +0.013 | +0.010 | +0.010 | +0.001 | +0.001 | +0.018 | +0.018 |
| 2 | 1.0 | +0.004 | +0.004 | +0.022 | +0.022 | +0.005 | +0.005 | -0.013 | -0.013 | +0.042 | +0.042 |
| 3 | 1.5 | +0.012 | +0.012 | +0.037 | +0.036 | +0.014 | +0.014 | -0.012 | -0.012 | +0.061 | +0.061 |
| 4 | 2.0 | -0.003 | -0.003 | -0.022 | -0.022 | +0.026 | +0.026 | -0.035 | -0.035 | +0.029 | +0.029 |
| 5 | 2.5 | +0.003 | +0.003 | -0.012 | -0.012 | +0.032 | +0.032 | -0.036 | -0.036 | +0.043 | +0.043 |
| 6 | 3.0 | -0.015 | -0.015 | -0.013 | -0.013 | +0.013 | +0.014 | -0.055 | -0.056 | +0.054 | +0.054 |
| 7 | 3.5 | -0.012 | -0.012 | -0.003 | -0.003 | +0.019 | +0.019 | -0.057 | -0.058 | +0.070 | +0.070 |
| 8 | 4.0 | -0.014 | +0.029 | -0.054 | -0.018 | +0.043 | +0.043 | -0.054 | -0.010 | -0.104 | -0.112 |
| 9 | 4.5 | -0.009 | +0.035 | -0.042 | -0.006 | +0.047 | +0.047 | -0.054 | -0.010 | -0.087 | -0.095 |
| 10 | 5.0 | -0.048 | -0.019 | -0.069 | -0.034 | -0.013 | -0.013 | -0.096 | -0.053 | -0.098 | -0.105 |
| 11 | 5.5 | -0.043 | -0.015 | -0.056 | -0.021 | +0.010 | +0.011 | -0.095 | -0.052 | -0.081 | -0.088 |
| 12 | 6.0 | -0.032 | +0.006 | -0.080 | -0.043 | +0.031 | +0.031 | -0.100 | -0.054 | -0.081 | -0.090 |
| 13 | 6.5 | -0.030 | +0.010 | -0.071 | -0.034 | +0.034 | +0.034 | -0.102 | -0.057 | -0.067 | -0.076 |
| 14 | 7.0 | -0.072 | -0.043 | -0.099 | -0.063 | -0.028 | -0.028 | -0.147 | -0.102 | -0.079 | -0.088 |
| 15 | 7.5 | -0.069 | -0.041 | -0.090 | -0.053 | -0.027 | -0.027 | -0.148 | -0.104 | -0.065 | -0.074 |
| 16 | 8.0 | +0.028 | +0.028 | +0.056 | +0.084 | -0.096 | -0.047 | -0.040 | +0.020 | -0.045 | +0.011 |
| 17 | 8.5 | +0.018 | +0.018 | +0.056 | +0.084 | -0.108 | -0.059 | -0.053 | -0.022 | -0.038 | +0.017 |
| 18 | 9.0 | -0.026 | -0.026 | +0.061 | +0.089 | -0.135 | -0.087 | -0.069 | -0.038 | -0.031 | +0.028 |
| 19 | 9.5 | -0.035 | -0.035 | +0.061 | +0.089 | -0.147 | -0.099 | -0.082 | -0.051 | -0.024 | +0.034 |
| 20 | 10.0 | +0.016 | +0.016 | +0.044 | +0.073 | -0.097 | -0.049 | -0.069 | -0.037 | -0.019 | +0.033 |
| 21 | 10.5 | -0.016 | -0.016 | +0.044 | +0.073 | -0.110 | -0.061 | -0.082 | -0.050 | -0.013 | +0.039 |
| 22 | 11.0 | -0.037 | -0.037 | +0.044 | +0.072 | -0.138 | -0.090 | -0.103 | -0.071 | -0.008 | +0.047 |
| 23 | 11.5 | -0.047 | -0.047 | +0.044 | +0.072 | -0.151 | -0.103 | -0.116 | -0.084 | +0.012 | +0.053 |
| 24 | 12.0 | -0.069 | -0.041 | -0.034 | +0.060 | -0.177 | -0.130 | -0.125 | -0.050 | -0.173 | -0.140 |
| 25 | 12.5 | -0.078 | -0.051 | -0.034 | +0.060 | -0.190 | -0.143 | -0.138 | -0.063 | -0.166 | -0.134 |
| 26 | 13.0 | -0.113 | -0.086 | -0.055 | +0.041 | -0.232 | -0.185 | -0.174 | -0.100 | -0.175 | -0.143 |
| 27 | 13.5 | -0.123 | -0.096 | -0.054 | +0.041 | -0.245 | -0.198 | -0.186 | -0.113 | -0.169 | -0.136 |
| 28 | 14.0 | -0.074 | -0.047 | -0.046 | +0.047 | -0.174 | -0.126 | -0.156 | -0.079 | -0.143 | -0.112 |
| 29 | 14.5 | -0.084 | -0.056 | -0.046 | +0.047 | -0.187 | -0.139 | -0.170 | -0.093 | -0.137 | -0.106 |
| 30 | 15.0 | -0.120 | -0.093 | -0.069 | +0.026 | -0.229 | -0.182 | -0.207 | -0.131 | -0.147 | -0.115 |
| 31 | 15.5 | -0.130 | -0.102 | -0.069 | +0.026 | -0.242 | -0.195 | -0.220 | -0.145 | -0.141 | -0.109 |
| trim codes t4, t8 | | 3, 4 | 4, 4 | 1, 3 | 4, 4 | 4, 3 | 4, 4 | 1, 3 | 4, 4 | 5, 3 | 4, 4 |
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

model/rietra_typ.spice and its four siblings (slow, fast, slow_cold, crossed) hold the macro's Verilog-A model
at its pins, rietra_model, for system simulation. Each section is an equivalent tee in each state and, for the 4
and 8 dB bits, at each trim code, with its loss, phase and matches taken from the drawn core's extraction at that
corner and its compression fitted to the transistor core at 2.45 GHz; the port inductors, the bleed resistors
and the DC blocks are in the file. `make model` compiles va/rietra.va into build/va/rietra.osdi and writes the
five files. A deck for the 8 dB state at typical:

```
* Rietra model: 8 dB state at typical
.include model/rietra_typ.spice
vdd vdd 0 1.2
vp1 rfi 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfo 0 dc 0 ac 1 portnum 2 z0 50
xatt rfi rfo 0 0 0 0 vdd 0 0 vdd 0 0 vdd vdd 0 rietra_model
.control
pre_osdi build/va/rietra.osdi
sp lin 3 2.4g 2.5g
print db(s_2_1) db(s_1_1)
.endc
.end
```

The pins are in the macro's order: rfi, rfo, D0 to D4, T4[0] to T4[2], T8[0] to T8[2], vdd, vss, so the deck
sets D4 and the typical trim codes (T4 = T8 = 4). Its S21 and phase agree with the drawn core within the figures
of model_s21 and model_phase above in all 32 states over 2.4 to 2.5 GHz, at the core's pins and between the DC
blocks; a scratch run at typ found it within 0.15 dB and 1 degree from about 0.9 to 3.6 GHz. Its reference state
compresses by 0.076 dB at +10 dBm and 0.495 dB at +15 dBm at typ, against the transistors' 0.063 and
0.490 dB (`make model-records`). Its third-order products are too large (IIP3 26.2 dBm against the transistors' 37.7 dBm), because a memoryless law
fitted to compression cannot follow the wells' and gates' slow pumping; do not read IIP3 from it. Each file
defines the inductor model too, so a deck loads one corner at a time.
