# Rietra

Rietra is a 5-bit digital step attenuator hard macro on IHP SG13G2 for the 2.4 GHz receive chain of a wireless
microcontroller. It sets 0 to 15.5 dB in 0.5 dB steps between 50 ohm ports from 2.4 to 2.5 GHz, from one supply
of 1.08 to 1.32 V, over -40 to 105 C. Its main figure is step accuracy after a production trim taken once at
25 C and 1.2 V, and held over supply and temperature.

```
          VDD  D[4:0]  T4[2:0]  T8[2:0]
           |     |        |        |
           |  +--+--------+--------+---------------------+
           +--|  rietra_drv   CMOS inverters             |
              |  (gate lines, static trim lines)         |
              +--+--+--+--+--+--------+---------+--------+
                 |  |  |  |  |        |         |
RFI --||--+--LA--[A0.5]--[A8]--[A2]--[A4]--[A1]--LB--+--||-- RFO
   dcblk  |              rietra_core (0 V DC)        |  dcblk
          +-- bleed to VSS                   bleed --+
```

The 0.5, 1 and 2 dB bits are embedded-switch tees and the 4 and 8 dB bits are switched bridged tees with a 3-bit
trim leg each. Every switch is an isolated sg13_lv_nmos with an always-on replica switch in its section, so the
steps hold after the trim. LA and LB are the kit's inductor2 cells (two 20 um turns, 2.23 nH), which match the
drawn core's shunt capacitance to 50 ohm; spice/inductor2.spice is our model of them, since the kit has none.
doc/datasheet.md is the datasheet, doc/design.md explains the design, and model/ holds the macro's Verilog-A model
at its pins for each corner.

## Results

Figures from the CI run of 25 December 2026 (.ci/run in a fresh clone with an empty HOME, commit 77f69a1,
signoff 1.6c). A second CI run at commit 2cedfff, after the walk's time limit was raised and the documents were
written, gave the same figures within 0.001 dB and passed in 1117 s. The macro's rows simulate the drawn core as our own extraction: rietra_core extracted, with the
drawn RF path's metal resistance written where it is drawn and its port inductors' model, and the drivers and DC
blocks as schematics, so signoff's "on the schematic" in its row text refers to those two cells. The macro's
sign-off ends SIGNOFF PASS, and the core's SIGNOFF OPEN on its two 'tool:' rows. Every figure is the worst over
2.4 to 2.5 GHz where the row says so; rows at typical only leave the other corners blank. Rows marked (project)
are the project's own, not the specification's.

| row | limit | typ | slow | fast | slow_cold | crossed | status |
|---|---|---:|---:|---:|---:|---:|---|
| accuracy after trim, dB | at most 0.5 | 0.130 | 0.099 | 0.245 | 0.220 | 0.175 | met |
| accuracy before trim (mid-scale codes), dB | stretch, no limit | 0.102 | 0.089 | 0.198 | 0.145 | 0.143 | printed |
| accuracy, ten mismatch samples, dB | at most 0.5 | 0.115 to 0.160 | | | | | met |
| 4 and 8 dB states after trim, dB | at most 0.5 | 0.028 | 0.056 | 0.096 | 0.054 | 0.104 | met |
| codes 1 to 7, the tees alone, dB (project) | at most 0.08 | 0.015 | 0.037 | 0.032 | 0.057 | 0.070 | met |
| reference insertion loss, dB | at most 4.5 | 3.15 | 3.82 | 2.78 | 3.11 | 3.92 | met |
| reference insertion loss, margin for high-end metal, dB (project) | at most 4.2 | 3.15 | 3.82 | 2.78 | 3.11 | 3.92 | met |
| input return loss, all states, dB | at least 10 | 16.92 | 15.84 | 17.34 | 16.45 | 16.20 | met |
| output return loss, all states, dB | at least 10 | 17.51 | 16.32 | 17.97 | 17.15 | 16.78 | met |
| phase against the reference state, deg | at most 8 | 1.68 | 0.95 | 2.24 | 0.52 | 3.95 | met |
| input P1dB, reference state, dBm | at least 0 (stretch 4) | above 15 | above 15 | above 15 | above 15 | above 15 | met |
| two-tone IIP3, dBm | stretch, at least 10 | 37.7 |  |  |  |  | met |
| settling to 0.1 dB, code 0 to 31, ns | at most 200 | 12.04 | 16.12 | 9.18 | 16.12 | 14.49 | met |
| static supply current, uA | at most 1 | 0.061 |  |  |  |  | met |
| whole-macro walk through rietra_ctrl with a +10 dBm blocker, typical (function_tt), dB | at most 0.5 | 0.199 |  |  |  |  | met |
| whole-macro walk through rietra_ctrl with a +10 dBm blocker, every corner, dB | at most 0.5 | 0.199 | 0.274 | 0.301 | 0.243 | 0.279 | met |
| the same walk against the 0.40 dB error budget, dB (project) | at most 0.40 | 0.199 | 0.274 | 0.301 | 0.243 | 0.279 | met |
| the blocker's shift of a walked step, dB (project) | stretch, at most 0.10 | 0.137 | 0.190 | 0.114 | 0.104 | 0.216 | missed, printed |
| Verilog-A model against the drawn core, S21, dB | at most 0.3 | 0.014 |  |  |  |  | met |
| Verilog-A model against the drawn core, phase, deg (project) | at most 3 | 0.105 |  |  |  |  | met |
| failed checks in the control logic's bench | 0 | 0 (1380 checks) |  |  |  |  | met |
| unknown outputs after reset (Icarus) | 0 | 0 |  |  |  |  | met |
| setup slack of the routed logic, slow and fast, 5% derate, ns | at least 0 | 1.983 |  |  |  |  | met |
| hold slack of the routed logic, slow and fast, 5% derate, ns | at least 0 | 0.125 |  |  |  |  | met |
| detailed-route violations of the logic | 0 | 0 |  |  |  |  | met |

The drawn core has its own configuration, signoff/rietra_core.toml, judged on our own extraction (the kit's
KLayout deck for the devices, Magic for the wiring capacitance, the layout script's count of the path's metal),
because Magic's IHP technology has no isolbox:

| check or row | limit | result, same CI run, extracted view | status |
|---|---|---|---|
| DRC | zero errors | clean | met |
| LVS | match | signoff's lvs can't read the isolbox; the kit's KLayout deck (make klvs) matches, and .ci/run stops when it does not | open, 'tool:' |
| extraction | at least half of Magic's capacitance | passes | met |
| return loss with the drawn core, all 32 states, dB | at least 10 | 16.93 (typ), 15.85 (slow), 17.34 (fast), 16.47 (slow_cold), 16.20 (crossed) | met |
| layout fault, A8 bridge resistor one unit short | caught | caught by make klvs; the lvs entry can't show | open, 'tool:' |

The logic rows come from the RTL bench, the reset test and the routed stock flow, which have no process corner of
their own. The planted faults in the macro's sign-off each failed their row in the same run: A1's shunt stack on
the series line (function_tt 1.176 dB), a bleed resistor typed as 100 ohm (model_s21 1.719 dB) and LE captured
on its falling edge (361 failures). The two circuit faults are drawn and extracted again in their copy.

The reference loss carries the drawn path's metal where it is drawn (5.47 ohm on the reference path, 15.3 ohm
in the series arms, typical sheet and via resistances). The kit's corner libraries have no metal corner, so
`make metal` runs the reference loss again in copies of the project with the high-end metal of the kit's Magic
rules: 4.10 dB at crossed with high-end sheet resistances and 4.33 dB with high-end sheets and vias, against the
specification's 4.5 dB (doc/design.md, Loss with high-end metal).

The blocker's shift is the plan's target that the +10 dBm blocker move no walked step by more than 0.10 dB from
its small-signal value. It is missed at every corner, because the off shunt stacks' floating gates reach the
threshold of a hot device at the blocker's peaks; eight attempts are recorded in doc/failures.md, and the row is
printed without gating. The walk's error, static error included, meets the plan's 0.40 dB budget at every
corner and at ff, 1.08 V, 105 C (0.383 dB, `make crossings`).

The p1db bench brackets the level between -10 and +15 dBm and prints +15 dBm when the top of the bracket has not
reached 1 dB compression, so the figure is a lower bound. At +15 dBm the reference state compresses by 0.49 dB at
typ, 0.83 dB at slow, 0.32 dB at fast, 0.66 dB at slow_cold and 0.85 dB at crossed (compression_top_db of the p1db
bench, same run). Above about +16 dBm the kit's isolbox diodes stop ngspice with 'timestep too small', so the true
compression point is not measured. The trim codes that the runs chose are T4 = 3, T8 = 4 at typ, 1 and 3 at slow
and slow_cold, 4 and 3 at fast and 5 and 3 at crossed. signoff/pending lists every open item with its reason.

## Ports

| port | direction | function |
|---|---|---|
| RFI, RFO | RF | 50 ohm ports, AC coupled inside the macro |
| D[4:0] | input | attenuation code, D0 = 0.5 dB to D4 = 8 dB, high = bit in, code 0 is the reference state |
| T4[2:0], T8[2:0] | input | trim codes of the 4 and 8 dB bits, static, high = leg in, code 4 is typical |
| VDD, VSS | supply | 1.08 to 1.32 V, and ground |

## Use

Two commands set up everything on a fresh machine and run the work. The first runs the main job, the 32-state
table at typical (it draws and extracts the core first, then trims and measures every state on the drawn core).
The second passes the tests.

```
make table
make test
```

`make signoff` runs the whole sign-off of the macro, `make trim-sweep` the trim sweep of the design notes, and
`make pending` prints the open items. `make layout` draws the core and makes our own extracted netlist of it,
`make klvs` compares the drawing with the schematic in the kit's KLayout LVS deck, and `make rules` measures the
LU.b and wide-metal spacing rules on it. `make logic` runs the control register's bench and reset test, and
`make flow` takes it through the stock OpenROAD flow. `make model` runs the model bench at the five corners,
writes the model at the macro's pins into model/ and compiles va/rietra.va into build/va/rietra.osdi.
`make crossings`, `make mismatch`, `make metal` and `make model-records` run the records outside CI and write them
into doc/design.md, and `make datasheet` makes the datasheet's plots and tables from a sign-off run
(`DATASHEET_SIGNOFF`, by default build/signoff/rietra). CI runs `.ci/run`, which calls `make test`,
`make layout`, `make klvs` and `make rules`, and then `signoff run` on every configuration in signoff/.

The model needs no bench to use. After `make model`, this deck gives S21 and S11 of the 8 dB state at typical
(the pins are rfi, rfo, D0 to D4, T4[0] to T4[2], T8[0] to T8[2], vdd, vss, here with D4 high and both trim codes
at 4); it holds from 2.4 to 2.5 GHz, where the bench compares it with the drawn core, and a scratch run at typ
found it within 0.15 dB and 1 degree from about 0.9 to 3.6 GHz.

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

The project needs `signoff`, the team's sign-off command, on the PATH, with ngspice 45 and its Icarus bridge
(ivlng), Icarus Verilog 13 (the version that ngspice's bridge was built with), OpenVAF, KLayout, Magic, Yosys with
its built-in slang frontend, OpenROAD-flow-scripts in $FLOW_HOME, and the IHP SG13G2 kit in $PDK_ROOT, and
$PYTHON_EXE naming the Python that has the klayout module for the kit's scripts. signoff judges what the project
builds: only a run whose last line is SIGNOFF PASS is signed off. While parts of the specification are open, the
run ends SIGNOFF OPEN and signoff/pending lists every open item with its reason.

## Benches

Times are each run's wall time on one thread, taken from the time stamps of its run folder in the CI run of
25 December 2026, with up to eight runs sharing the machine. Each bench has a minutes limit in signoff/rietra.toml.
Every bench of the macro simulates the drawn core's extracted netlist.

| bench | kind | corners and samples | time of one run | runs in CI | minutes limit |
|---|---|---|---:|---:|---:|
| sparams | command (rietra.sparams), trim and 32 states in one session | five corners, ten mismatch samples at typ | 12 to 19 s | 15 | 10 |
| walk | command (rietra.walk), trim, the walked states' S-parameters and one transient of the macro driven through rietra_ctrl (Icarus in d_cosim) under a blocker | five corners | 425 to 463 s | 5, and 1 more for the fault | 12 |
| p1db | deck, bisection of the input level | five corners | 26 to 38 s | 5 | 10 |
| iip3 | deck and post script | typ | 126 s | 1 | 6 |
| settle | deck and post script | five corners | 107 to 116 s | 5 | 6 |
| idd | deck | typ | 14 s | 1 | 2 |
| model | command (rietra.model), sections cut from the extracted core, the transistor core's compression, then model against core | typ | 106 s | 1, and 1 more for the fault | 10 |
| logic | command (rietra.logic), RTL bench and reset test in Icarus | no corner | under 1 s | 1, and 1 more for the fault | 2 |
| flow | command (rietra.flow), stock OpenROAD flow of rietra_ctrl | no corner | 54 s | 1 | 10 |
| core_match | deck, return loss with the drawn core (signoff/rietra_core.toml) | five corners | about 10 s | 5 | 10 |
| trim_sweep | command (rietra.trimsweep), `make trim-sweep` only | typ | about 10 s | 0 | 5 |
| blocker_a05 to blocker_a8 | decks, each section alone under the blocker, run by hand | any corner | under a minute | 0 | 4 |
| model_records | command (rietra.modelrecords), `make model-records` and `make datasheet` only | typ | about 5 min | 0 | 30 |
| transition, compression | decks, `make datasheet` only | typ | 24 s, 112 s | 0 | 4, 6 |

The whole of .ci/run, with the Debian packages, the tests, the drawn core, klvs, the rule checks and both
sign-offs, took 1193 s of wall time on 8 cores. In the macro's sign-off the rows took 602 s and the three planted
faults 420 s. The walk's limit was 8 minutes in that run; it was raised to 12 after it, since its runs came within
17 s of it, and in the second run they took 388 to 392 s.

## Files

| folder | contents |
|---|---|
| spice/ | subcircuits, one block a file; spice/units.py types out rietra_a4 and rietra_a8 from their unit counts; spice/inductor2.spice is our model of the kit's inductor2 cell |
| layout/ | the layout script of the core (its floorplan table) and its device cells, our own extraction, the rule measurements and the two LVS deck additions (isolbox ring, inductor) |
| benches/ | ngspice decks of the transient benches and of each section under the blocker |
| va/ | the Verilog-A model of the sections |
| model/ | the model at the macro's pins for each corner, generated by `make model` (rietra/modelgen.py) |
| rtl/ | rietra_ctrl in SystemVerilog, its self-checking bench and its reset test |
| flow/ | the stock OpenROAD flow's configuration and constraints for rietra_ctrl |
| rietra/ | Python: Touchstone reader, trim procedure, command benches, post scripts, records and the datasheet generator |
| tests/ | pytest tests; tests/cases holds inputs we wrote, tests/faults the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, failures, plots |
