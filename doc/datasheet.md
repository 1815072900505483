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

The whole macro is drawn (1779.48 x 563.63 um) and every figure below comes from its blocks as drawn and
extracted: the attenuator core as our own extraction (the kit's KLayout deck for the devices, Magic for the wiring
capacitance, and the drawn RF path's metal resistance counted by the layout script and written where it is
drawn), the drivers and DC blocks as signoff extracts them, and the two top-level tracks' capacitance as counted
from the drawing; the control logic's figures come from its own benches and flow. The inductors are simulated with
our own model, because the kit has none for its inductor cell. The macro's sign-off ends SIGNOFF PASS, and so do
the drivers' and the DC block's. The core's and the assembled macro's own sign-offs stay open on LVS, which
signoff's Magic-based lvs cannot run on the kit's isolbox; the kit's KLayout LVS deck matches both, and CI stops
when it does not. The reference loss is 3.98 dB at the crossed corner with typical metal. A +10 dBm blocker shifts
the steps by up to 0.21 dB at the five corners, toward less attenuation; the step error under it stays within
0.40 dB in both modes (doc/design.md, Blocker). With GS high no code change passes below either end state.

## Pins

| pin | direction | function |
|---|---|---|
| RFI, RFO | RF | 50 ohm ports, AC coupled inside the macro; either may be the input |
| D[4:0] | input | attenuation code, D0 = 0.5 dB to D4 = 8 dB, high puts the bit in; code 0 is the reference state |
| T4[2:0], T8[2:0] | input | trim codes of the 4 and 8 dB bits, static, high puts a leg in; code 4 is typical |
| GS | input | mode of the code changes: high is glitch-safe (a leaving bit goes some 30 ns after the arriving ones are in), low is direct (all bits at once) |
| VDD, VSS | supply | 1.08 to 1.32 V, and ground, joined to the ground of both RF ports (Operating conditions) |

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
| RF settling to 0.1 dB after the control edge, code 0 to 31, GS low | 9.6 to 16.5 ns at the five corners (settle) |
| RF settling to 0.1 dB after the control edge, any of the four changes of the transition benches, GS high | 39.8 to 52.5 ns at the five corners (transition_gs) |

## Glitch-safe mode

With GS low a change that moves several bits passes through intermediate states, because the bits' switches do not
move at the same instant: a change in which bits leave while others arrive dips below both end states for a few
nanoseconds, a gain spike for the receiver behind the macro. With GS high each bit's driver passes a rising D at
once and holds back a falling D by an RC of the switches' own resistor and gate type, so the arriving bits are in
before the leaving bits go. The attenuation then passes above both end states, never below, and settles later.
No clock is needed: the interval is made in the drivers. GS may be tied high or low, or set by the digital top;
the mode in force when D changes decides the order. Figures from the CI run of 25 December 2026 (.ci/run in a fresh clone, commit 0c23ff1), extracted macro, at the
five corners; each change's D from a kit buffer (transition and transition_gs benches):

| figure | GS low (direct) | GS high (glitch-safe) | limit (project) |
|---|---|---|---|
| largest fall below the lower end state, dB | 3.89 to 4.33 (15 to 16) | 0.020 to 0.066 (the control edges' kick) | at most 0.1 (glitch) |
| largest overshoot above the higher end state, dB | 0.31 to 0.66 | 7.55 to 7.63 (15 to 16, through code 31) | printed |
| settling to 0.1 dB after the control edge, worst change, ns | 12.0 to 20.2 | 39.8 to 52.5 (31 to 0) | at most 200 (glitch_settle) |
| interval from a leaving bit's D to its gate lines, ns | 0.21 to 0.55 | 26.9 to 32.9 | printed |
| margin of the interval over the arriving bits' settling, ns | | 12.7 to 18.7 (crossed lowest) | at least 0 (glitch_interval) |
| interval after code 8 held only 40 ns, ns | | 27.0 to 33.0 | printed |

The changes are 7 to 8, 15 to 16, 8 to 16 and 31 to 0, and in glitch-safe mode also 8 to 16 with code 8 held
only 40 ns. The overshoot of glitch-safe mode is largest on 15 to 16, which passes through code 31 (15.5 dB) for
about 30 ns: a receiver that must not see even a drop in gain should take 15 to 16 through code 16 first, or
accept it. The whole macro's walk under the +10 dBm blocker gives the same step errors in both modes (walk and
walk_gs rows). Each leaving bit goes one interval after its own D falls, however briefly it was in: the
precharge of each bit's delay keeps the interval within 0.3% of its full length after a bit held only 10 ns
(gs_short_bit, the drivers' own configuration).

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
| ground return | VSS joined to the ground reference of both RF ports with no shared inductance |

Every figure assumes that VSS is joined to the ground reference of both RF ports with no shared inductance. The
shunt arms all return through VSS, so inductance in that return adds step error that the trim cannot remove. VSS
is a Metal3 pin at the bottom edge of the macro, some 560 um from RFO at the top edge, so the join needs care:
take the ports' ground and VSS to the same low-inductance ground plane, next to the macro.

## Control pins

D[4:0], T4[2:0], T8[2:0] and GS are CMOS inputs on VDD, each into the gate of a small inverter or NAND2 of
rietra_drv, with no pull resistor and no ESD protection of their own: the digital top that drives them provides
both. Figures from the pins bench at the five corners on the extracted drivers (`make datasheet-pins`, run 25 December 2026 at commit c00a261):

| parameter | value |
|---|---|
| input capacitance, each D, T4 and T8 pin | 5.95 to 6.39 fF |
| input capacitance, GS (five NAND2 inputs) | 29.6 to 30.6 fF |
| switching threshold, D and T pins | 0.52 to 0.68 V: 0.48 to 0.51 VDD over the corners |
| logic levels | CMOS: low below 0.3 VDD, high above 0.7 VDD, driven to the rails; a level between them draws crowbar current in the first gate |
| D floating | not allowed: the bit's state is undefined and its first gate may draw crowbar current; drive every pin, or tie it |
| at power-up | the macro holds no state: its switches follow D, T4, T8 and GS as VDD rises. With rietra_ctrl, RST_N low sets D to 31 (15.5 dB), the safe state for the receiver; the trim pins should come up at code 4 (mid scale) until the trim is loaded |
| largest RF input | +15 dBm available power at either port, the highest level characterised; above about +16 dBm the kit's isolbox models stop the simulator, so higher levels are not characterised. At +15 dBm the p1db bench gives 0.47 dB of compression at typ and 0.82 dB at crossed (CI run of commit 0c23ff1), read 48 ns after the tone starts, before the gates and wells have finished pumping; held 150 ns on the extracted macro it is 0.52 dB at typ and 0.95 dB at slow, the worst corner (scratch runs, 26 December 2026), and on the schematic slow and crossed compress by more than 1 dB. No bench compares the devices' terminal voltages with the kit's limits |

## Static supply current

The static current flows from VDD; the RF path draws none, sitting at 0 V. Most of it is the gate leakage of the
five glitch-safe delays' 80 um2 gate capacitors, which hold VDD while their bit is in, so code 31 draws more than
code 0 in both modes. The specification limits it at typical, 1 uA (idd row, met). From `make supply` on the
extracted macro (idd bench, each state held 600 ns and read over its last 100 ns; doc/design.md, Static supply
current):

| corner | code 0, GS low | code 31, GS low | code 0, GS high | code 31, GS high |
|---|---:|---:|---:|---:|
| tt, 1.2 V, 25 C | 0.064 | 0.203 | 0.065 | 0.203 |
| ss, 1.08 V, 105 C, passives wcs | 0.023 | 0.055 | 0.024 | 0.057 |
| ff, 1.32 V, -40 C, passives bcs | 0.284 | 0.763 | 0.284 | 0.763 |
| ss, 1.08 V, -40 C, passives wcs | 0.005 | 0.017 | 0.006 | 0.017 |
| ss, 1.08 V, 105 C, passives bcs | 0.023 | 0.055 | 0.024 | 0.057 |
| ff, 1.08 V, 105 C, passives bcs | 0.632 | 1.012 | 0.656 | 1.067 |
| ff, 1.32 V, 105 C, passives bcs | 1.202 | 2.586 | 1.231 | 2.652 |

Currents in uA. Over the whole range the worst is 2.65 uA at ff, 1.32 V, 105 C in code 31 with GS high; the
mode changes the static current by at most 0.07 uA.

## Production trim

Two 3-bit codes, T4 for the 4 dB bit and T8 for the 8 dB bit, are found once per part at 25 C and 1.2 V and then
held over supply and temperature. The macro stores nothing: the codes are kept in the microcontroller's
non-volatile trim area (OTP or flash) and the digital top drives T4[2:0] and T8[2:0] from it, statically, from
boot.

1. At 25 C and 1.2 V, with 50 ohm at both ports, measure S21 from 2.4 to 2.5 GHz at 11 points in the reference
   state (code 0) with T4 = T8 = 4.
2. Measure S21 in code 8 (the 4 dB bit alone) at T4 = 0 to 7, and in code 16 (the 8 dB bit alone) at T8 = 0 to 7:
   16 more two-port sweeps.
3. For each bit, take the trim code whose step (its state's loss less the reference state's) is closest to 4 dB
   or 8 dB at the worst frequency; on a tie, the lower code. `python3 -m rietra.trim FOLDER` does this from the
   files ref.s2p, a4_t0.s2p to a4_t7.s2p and a8_t0.s2p to a8_t7.s2p (Touchstone v1, 50 ohm) and prints t4 and
   t8.
4. Write the two codes into the trim area; the digital top loads them into T4 and T8 before the receiver uses
   the attenuator.

Every accuracy row of the sign-off applies this procedure at the corner's process, 25 C and 1.2 V, and then
measures at the corner's supply and temperature. The codes the CI run chose are in the states table below.

## Size and views

| view | file | made by |
|---|---|---|
| layout (GDS), 1779.48 x 563.63 um, pins on Metal3 at the bottom edge and TopMetal1 at the RF ports | build/gds/rietra.gds | `make layout` (layout/top.py, not committed) |
| LEF abstract | lef/rietra.lef | `make layout`; `make macro-views` copies it, and signoff checks that the two are the same |
| blackbox Verilog stub | rtl/rietra.v | as the LEF |
| transistor netlist | spice/rietra.spice and the blocks' files | by hand |
| extracted netlist | build/own/rietra.spice | `make layout` (layout/extract_macro.py) |
| Verilog-A model at the pins, each corner | model/rietra_{corner}.spice, va/rietra.va | `make model` |
| S-parameters of all 32 trimmed states, 0.1 to 6 GHz, each corner | build/touchstone/rietra_{corner}_cNN.s2p | `make touchstone` (not committed) |

## Results

The two generated tables below (every row, and the error of every state), and the error, phase, return-loss and
settling plots, come from the CI run of 26 December 2026 (.ci/run in a fresh clone at /tmp/ci/main, commit
156770a, signoff 1.6c). Against the README's CI run of commit 0c23ff1, on the same circuit, every row is equal
but the five walk rows (function_tt, function, function_budget, function_budget_gs and blocker_shift), which
differ by at most 0.001 dB. They moved by as much again between the CI runs of commits 156770a and 1de558e,
whose circuits and benches are the same, so the walk bench does not repeat to the last 0.001 dB; we have not found
the cause. The table of the drawn blocks' configurations comes
from the CI run of commit 0c23ff1, and the compression, transition and model plots from `make datasheet` runs at
typ on the circuit of that commit.

<!-- begin rows: generated by python3 -m rietra.datasheet -->
Generated by `python3 -m rietra.datasheet` from /tmp/ci/main/build/signoff/rietra, run 2026-12-26 02:45 UTC. A cell
with a range holds the fixed-seed mismatch samples of that corner; an empty cell is a corner that the row does not
name.

| row | limit | unit | typ | slow | fast | slow_cold | crossed | view |
|---|---|---|---:|---:|---:|---:|---:|---|
| accuracy | at most 0.5 | dB | 0.1237 | 0.09753 | 0.235 | 0.2016 | 0.1668 | extracted macro |
| accuracy_untrimmed | printed, stretch | dB | 0.1458 | 0.07366 | 0.2555 | 0.1771 | 0.187 | extracted macro |
| accuracy_mismatch | at most 0.5 | dB | 0.121 to 0.1681 |  |  |  |  | extracted macro |
| trimmed_bits | at most 0.5 | dB | 0.01336 | 0.05873 | 0.09715 | 0.04654 | 0.1038 | extracted macro |
| insertion_loss | at most 4.5 | dB | 3.196 | 3.876 | 2.82 | 3.153 | 3.975 | extracted macro |
| return_loss_in | at least 10 | dB | 16.51 | 15.27 | 17.04 | 16.06 | 15.55 | extracted macro |
| return_loss_out | at least 10 | dB | 17.22 | 15.95 | 17.7 | 16.89 | 16.24 | extracted macro |
| phase | at most 8 | deg | 1.71 | 1.053 | 2.422 | 0.411 | 3.842 | extracted macro |
| p1db | at least 0 | dBm | 15 | 15 | 15 | 15 | 15 | extracted macro |
| p1db_stretch | at least 4, stretch | dBm | 15 | 15 | 15 | 15 | 15 | extracted macro |
| iip3 | at least 10, stretch | dBm | 37.71 |  |  |  |  | extracted macro |
| settle | at most 200 | ns | 12.45 | 16.53 | 9.59 | 16.53 | 14.9 | extracted macro |
| idd | at most 1 | uA | 0.2031 |  |  |  |  | extracted macro |
| function_tt | at most 0.5 | dB | 0.1827 |  |  |  |  | extracted macro |
| function | at most 0.5 | dB | 0.1827 | 0.273 | 0.2816 | 0.2433 | 0.2762 | extracted macro |
| model_s21 | at most 0.3 | dB | 0.01442 |  |  |  |  | Verilog-A model against the extracted macro |
| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| logic_reset | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| logic_setup | at least 0 | ns | 1.983 |  |  |  |  | RTL and flow |
| logic_hold | at least 0 | ns | 0.1245 |  |  |  |  | RTL and flow |
| logic_route | at most 0 |  | 0 |  |  |  |  | RTL and flow |
| tee_error | at most 0.08 | dB | 0.02725 | 0.03077 | 0.01826 | 0.06648 | 0.05606 | extracted macro |
| model_phase | at most 3 | deg | 0.1043 |  |  |  |  | Verilog-A model against the extracted macro |
| insertion_loss_margin | at most 4.2 | dB | 3.196 | 3.876 | 2.82 | 3.153 | 3.975 | extracted macro |
| function_budget | at most 0.4 | dB | 0.1827 | 0.273 | 0.2816 | 0.2433 | 0.2762 | extracted macro |
| blocker_shift | at most 0.1, stretch | dB | 0.1248 | 0.1886 | 0.09941 | 0.106 | 0.2049 | extracted macro |
| glitch | at most 0.1 | dB | 0.0286 | 0.0203 | 0.066 | 0.0215 | 0.0232 | extracted macro |
| glitch_settle | at most 200 | ns | 45.1 | 51.22 | 39.8 | 52.45 | 43.06 | extracted macro |
| glitch_direct | printed, stretch | dB | 4.233 | 4.191 | 3.9 | 3.886 | 4.326 | extracted macro |
| glitch_interval | at least 0 | ns | 18 | 16.52 | 18.7 | 17.07 | 12.69 | extracted macro |
| function_budget_gs | at most 0.4 | dB | 0.1784 | 0.2618 | 0.2822 | 0.2268 | 0.2693 | extracted macro |
<!-- end rows -->

p1db is printed as +15 dBm when the top of its bracket has not reached 1 dB of compression, so it is a lower bound.
The bench reads the gain 48 ns after the tone starts, before the off shunt stacks' gates and wells have finished
pumping, so the steady compression at +15 dBm is larger than the bench's. Held 150 ns on the extracted macro it is
0.52, 0.95, 0.33, 0.80 and 0.90 dB at typ, slow, fast, slow_cold and crossed, still below 1 dB, so "above
+15 dBm" holds for the extracted macro; on the schematic, held the same way, slow and crossed compress by 1.06
and 1.02 dB (scratch runs of the p1db deck, 26 December 2026, commit 155f5be).
model_s21 and model_phase compare the Verilog-A model with the drawn core. The logic rows come from the RTL bench,
the Icarus reset test and the routed flow, which have no process corner of their own. tee_error, model_phase,
insertion_loss_margin, function_budget, blocker_shift and the glitch and function_budget_gs rows are rows of the
project, not of the specification; blocker_shift is a stretch row, printed and missed at four corners
(doc/failures.md), and glitch_direct a stretch row with no limit that prints the direct mode's fall. The view
column says "extracted macro" where every block of the macro is drawn and extracted (the benches' kit buffers are
the kit's netlists), "Verilog-A model against the extracted macro" for the two rows of the model bench, and "RTL
and flow" for the logic's rows.

Each drawn block has its own configuration, judged on its own layout, in the CI run of commit 0c23ff1:

| configuration | check or row | limit | result | status |
|---|---|---|---|---|
| signoff/rietra_core.toml (core) | DRC, kit deck | zero errors | clean | met |
| | LVS | match | signoff's lvs can't read the isolbox; the kit's KLayout deck matches (`make klvs`), and .ci/run stops when it does not | open, 'tool:' |
| | extraction (our own) | at least half of Magic's capacitance | passes | met |
| | return loss around the drawn core with the drawn drivers and DC blocks, all 32 states, dB | at least 10 | 16.51 (typ), 15.28 (slow), 17.05 (fast), 16.07 (slow_cold), 15.55 (crossed) | met |
| | layout fault, A8 bridge resistor one unit short | caught | caught by `make klvs`; the lvs entry can't show | open, 'tool:' |
| signoff/rietra_drv.toml (drivers, 79.51 x 36.98 um) | DRC, LVS, extraction | clean, match | passes | met |
| | slowest gate-line edge into A8's bypass stack, ps (project) | at most 2000 | 123 (typ), 644 (slow), 66 (fast), 396 (slow_cold), 1214 (crossed) | met |
| | glitch-safe interval after a bit held 10 ns, share of a long one's, % (project) | at least 95 | 99.79 to 100.00 | met |
| signoff/rietra_dcblk.toml (DC block, 113.9 x 116.2 um) | DRC, LVS, rc extraction | clean, match | passes | met |
| | series loss between 50 ohm ports at 2.45 GHz, dB (project) | at most 0.06 | 0.036 to 0.043 | met |
| signoff/rietra_macro.toml (assembled macro, 1779.48 x 563.63 um) | DRC, kit deck | zero errors | clean | met |
| | LEF (size, pins on their metal, all metal covered) and the committed LEF and stub equal to the built ones | pass | passes | met |
| | LVS | match | signoff's lvs can't read the isolbox; the kit's KLayout deck matches (`make klvs-macro`), and .ci/run stops when it does not | open, 'tool:' |
| | extraction (our own: the blocks' extractions and the top tracks) | at least half of Magic's capacitance | passes | met |
| | return loss of the assembled macro's own extraction, all 32 states at trim code 4, dB (project) | at least 10 | 16.63 (typ), 15.39 (slow), 17.15 (fast), 16.17 (slow_cold), 15.60 (crossed) | met |
| | footprint, um2 (project) | stretch, at most 1.05e6 | 1.003e6 | printed |

## Error of every state

The specification asks for the error before trim beside the error after trim.

<!-- begin states: generated by python3 -m rietra.datasheet -->
Generated by `python3 -m rietra.datasheet` from /tmp/ci/main/build/signoff/rietra, run 2026-12-26 02:07 UTC, on the
extracted layout of rietra_core, rietra_drv and rietra_dcblk. Each figure is a state's attenuation against the
reference state less its nominal step, signed, in dB, at the frequency from 2.4 to 2.5 GHz where its magnitude is
largest. Trimmed is with the codes that the trim chose at the corner's process; mid scale is with both trim codes
at 4.

| code | nominal dB | typ trimmed | typ mid scale | slow trimmed | slow mid scale | fast trimmed | fast mid scale | slow_cold trimmed | slow_cold mid scale | crossed trimmed | crossed mid scale |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 0.0 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| 1 | 0.5 | +0.005 | +0.005 | +0.012 | +0.012 | +0.007 | +0.007 | -0.002 | -0.002 | +0.016 | +0.016 |
| 2 | 1.0 | -0.009 | -0.009 | +0.017 | +0.017 | -0.011 | -0.011 | -0.018 | -0.018 | +0.035 | +0.035 |
| 3 | 1.5 | -0.006 | -0.006 | +0.031 | +0.031 | -0.007 | -0.007 | -0.019 | -0.019 | +0.052 | +0.052 |
| 4 | 2.0 | -0.010 | -0.010 | -0.025 | -0.025 | +0.015 | +0.015 | -0.038 | -0.038 | +0.022 | +0.022 |
| 5 | 2.5 | -0.007 | -0.007 | -0.016 | -0.016 | +0.018 | +0.018 | -0.041 | -0.041 | +0.035 | +0.035 |
| 6 | 3.0 | -0.027 | -0.027 | -0.019 | -0.019 | -0.009 | -0.009 | -0.063 | -0.063 | +0.041 | +0.041 |
| 7 | 3.5 | -0.026 | -0.026 | -0.011 | -0.011 | -0.007 | -0.007 | -0.066 | -0.066 | +0.056 | +0.056 |
| 8 | 4.0 | +0.011 | +0.011 | -0.049 | -0.026 | +0.035 | +0.015 | -0.047 | -0.021 | -0.104 | -0.124 |
| 9 | 4.5 | +0.015 | +0.015 | -0.039 | -0.015 | +0.037 | +0.017 | -0.047 | -0.022 | -0.089 | -0.109 |
| 10 | 5.0 | -0.040 | -0.040 | -0.068 | -0.044 | -0.023 | -0.044 | -0.092 | -0.067 | -0.102 | -0.122 |
| 11 | 5.5 | -0.037 | -0.037 | -0.056 | -0.032 | -0.022 | -0.043 | -0.093 | -0.068 | -0.087 | -0.106 |
| 12 | 6.0 | -0.023 | -0.023 | -0.075 | -0.051 | +0.021 | -0.012 | -0.092 | -0.066 | -0.085 | -0.106 |
| 13 | 6.5 | -0.022 | -0.022 | -0.067 | -0.043 | +0.022 | -0.012 | -0.095 | -0.070 | -0.071 | -0.093 |
| 14 | 7.0 | -0.065 | -0.065 | -0.098 | -0.074 | -0.040 | -0.061 | -0.142 | -0.116 | -0.086 | -0.107 |
| 15 | 7.5 | -0.065 | -0.065 | -0.089 | -0.065 | -0.040 | -0.062 | -0.145 | -0.120 | -0.073 | -0.094 |
| 16 | 8.0 | -0.013 | -0.035 | +0.059 | +0.059 | -0.097 | -0.097 | -0.036 | -0.037 | -0.043 | -0.043 |
| 17 | 8.5 | -0.023 | -0.045 | +0.059 | +0.059 | -0.109 | -0.109 | -0.049 | -0.049 | -0.036 | -0.035 |
| 18 | 9.0 | -0.044 | -0.066 | +0.061 | +0.061 | -0.140 | -0.140 | -0.068 | -0.069 | -0.032 | -0.032 |
| 19 | 9.5 | -0.053 | -0.075 | +0.062 | +0.062 | -0.152 | -0.152 | -0.081 | -0.081 | -0.025 | -0.025 |
| 20 | 10.0 | -0.021 | -0.043 | +0.048 | +0.048 | -0.099 | -0.099 | -0.064 | -0.064 | -0.016 | -0.016 |
| 21 | 10.5 | -0.030 | -0.053 | +0.048 | +0.049 | -0.111 | -0.111 | -0.077 | -0.077 | -0.009 | -0.009 |
| 22 | 11.0 | -0.055 | -0.077 | +0.045 | +0.045 | -0.143 | -0.143 | -0.101 | -0.101 | -0.009 | -0.009 |
| 23 | 11.5 | -0.064 | -0.086 | +0.045 | +0.045 | -0.156 | -0.156 | -0.114 | -0.114 | +0.011 | +0.011 |
| 24 | 12.0 | -0.062 | -0.083 | -0.019 | +0.032 | -0.165 | -0.186 | -0.106 | -0.081 | -0.161 | -0.182 |
| 25 | 12.5 | -0.071 | -0.092 | -0.019 | +0.033 | -0.178 | -0.199 | -0.118 | -0.094 | -0.154 | -0.175 |
| 26 | 13.0 | -0.109 | -0.130 | -0.043 | -0.020 | -0.222 | -0.243 | -0.157 | -0.133 | -0.167 | -0.187 |
| 27 | 13.5 | -0.118 | -0.139 | -0.042 | -0.019 | -0.235 | -0.256 | -0.170 | -0.146 | -0.160 | -0.180 |
| 28 | 14.0 | -0.066 | -0.088 | -0.029 | +0.020 | -0.161 | -0.183 | -0.135 | -0.110 | -0.132 | -0.153 |
| 29 | 14.5 | -0.076 | -0.098 | -0.029 | +0.020 | -0.173 | -0.195 | -0.148 | -0.123 | -0.125 | -0.147 |
| 30 | 15.0 | -0.114 | -0.136 | -0.055 | -0.031 | -0.219 | -0.240 | -0.189 | -0.164 | -0.139 | -0.160 |
| 31 | 15.5 | -0.124 | -0.146 | -0.054 | -0.031 | -0.231 | -0.253 | -0.202 | -0.177 | -0.132 | -0.153 |
| trim codes t4, t8 | | 4, 5 | 4, 4 | 3, 4 | 4, 4 | 5, 4 | 4, 4 | 3, 4 | 4, 4 | 6, 4 | 4, 4 |
<!-- end states -->

## Plots

Each plot says on it which run made it and on which view. `make datasheet` makes them with
`python3 -m rietra.datasheet`.

| plot | shows |
|---|---|
| ![error](plots/error.png) | error of every state at the five corners, after trim and at mid-scale trim codes |
| ![phase](plots/phase.png) | phase of every state against the reference state at 2.45 GHz |
| ![return loss](plots/return_loss.png) | input and output return loss of every state |
| ![compression](plots/compression.png) | gain of the reference state against input level, typ, each level read 48 ns after the tone starts, before the gates and wells have finished pumping |
| ![blocker](plots/blocker.png) | step error against blocker level, all 32 codes, on the Verilog-A model |
| ![settling](plots/settle.png) | settling from code 0 to code 31 at the five corners |
| ![transition](plots/transition.png) | the change from code 8 to code 16 (4 to 8 dB) in both modes, typ |
| ![layout](layout.png) | the drawn core |
| ![macro](macro.png) | the drawn macro: core, drivers and DC blocks |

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
xatt rfi rfo 0 0 0 0 vdd 0 0 vdd 0 0 vdd 0 vdd 0 rietra_model
.control
pre_osdi build/va/rietra.osdi
sp lin 3 2.4g 2.5g
print db(s_2_1) db(s_1_1)
.endc
.end
```

The pins are in the macro's order: rfi, rfo, D0 to D4, T4[0] to T4[2], T8[0] to T8[2], GS, vdd, vss, so the deck
sets D4 and the typical trim codes (T4 = T8 = 4); GS sets only the timing of a change, which the static model
does not carry. Its S21 and phase agree with the drawn core within the figures
of model_s21 and model_phase above in all 32 states over 2.4 to 2.5 GHz, at the core's pins and between the DC
blocks; a scratch run at typ found it within 0.15 dB and 1 degree from about 0.9 to 3.6 GHz. Its reference state
compresses by 0.076 dB at +10 dBm and 0.495 dB at +15 dBm at typ, against the transistors' 0.063 and
0.490 dB (`make model-records`). The transistors' figures are read 48 ns after the tone starts, as in the p1db
bench, before the gates and wells have finished pumping, and the model is fitted to them: at +15 dBm both are
below the transistors' steady compression. Its third-order products are too large (IIP3 26.2 dBm against the transistors' 37.7 dBm), because a memoryless law
fitted to compression cannot follow the wells' and gates' slow pumping; do not read IIP3 from it. Each file
defines the inductor model too, so a deck loads one corner at a time.
