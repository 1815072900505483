# Rietra

Rietra is a 5-bit digital step attenuator hard macro on IHP SG13G2 for the 2.4 GHz receive chain of a wireless
microcontroller. It sets 0 to 15.5 dB in 0.5 dB steps between 50 ohm ports from 2.4 to 2.5 GHz, from one supply
of 1.08 to 1.32 V, over -40 to 105 C. Its main figure is step accuracy after a production trim taken once at
25 C and 1.2 V, and held over supply and temperature.

```
          VDD  D[4:0]  T4[2:0]  T8[2:0]  GS
           |     |        |        |      |
           |  +--+--------+--------+------+--------------+
           +--|  rietra_drv   glitch-safe delays, CMOS   |
              |  inverters (gate lines, static trim)     |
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
With GS high, each bit's driver holds back a falling D by an RC of the switches' own resistor and gate type, so
that a code change passes above both end states, never below (glitch-safe mode); with GS low all bits move at
once.

The whole macro is drawn. `make layout` draws the core (layout/core.py), the drivers (layout/drv.py) and the DC
block (layout/dcblk.py), each from the kit's device cells by its own short script, and places them in the top
cell rietra (layout/top.py, 1779.48 x 563.63 um, doc/macro.png) with every pin labelled, its LEF abstract
(lef/rietra.lef) and a blackbox Verilog stub (rtl/rietra.v). Every row of the macro simulates the blocks as
drawn and extracted: the core as our own extraction (the kit's KLayout deck for its isolated devices, Magic for
the wiring, the drawn RF path's metal counted by the layout script), the drivers and DC blocks as signoff
extracts them, and the two top-level tracks between them as estimated loads counted from the drawing.
doc/datasheet.md is the datasheet, doc/design.md explains the design, and model/ holds the macro's Verilog-A model
at its pins for each corner.

## Results

Figures from the CI run of 25 December 2026 (.ci/run in a fresh clone with an empty HOME, commit 0c23ff1,
signoff 1.6c). Every row of the macro simulates the drawn blocks extracted: the core as our own extraction, with
the drawn RF path's metal resistance where it is drawn and its port inductors' model, and the drivers and DC
blocks as signoff extracts them; signoff's "on the schematic" in the text of some rows refers to the kit's
buffer cells that drive D in those benches. The macro's sign-off ends SIGNOFF PASS; the core's and the assembled
macro's end SIGNOFF OPEN on their 'tool:' rows only, and the drivers' and the DC block's SIGNOFF PASS. Every
figure is the worst over 2.4 to 2.5 GHz where the row says so; rows at typical only leave the other corners
blank. Rows marked (project) are the project's own, not the specification's.

| row | limit | typ | slow | fast | slow_cold | crossed | status |
|---|---|---:|---:|---:|---:|---:|---|
| accuracy after trim, dB | at most 0.5 | 0.124 | 0.098 | 0.235 | 0.202 | 0.167 | met |
| accuracy before trim (mid-scale codes), dB | stretch, no limit | 0.146 | 0.074 | 0.256 | 0.177 | 0.187 | printed |
| accuracy, ten mismatch samples, dB | at most 0.5 | 0.121 to 0.168 | | | | | met |
| 4 and 8 dB states after trim, dB | at most 0.5 | 0.013 | 0.059 | 0.097 | 0.047 | 0.104 | met |
| codes 1 to 7, the tees alone, dB (project) | at most 0.08 | 0.027 | 0.031 | 0.018 | 0.066 | 0.056 | met |
| reference insertion loss, dB | at most 4.5 | 3.20 | 3.88 | 2.82 | 3.15 | 3.98 | met |
| reference insertion loss, margin for high-end metal, dB (project) | at most 4.2 | 3.20 | 3.88 | 2.82 | 3.15 | 3.98 | met |
| input return loss, all states, dB | at least 10 | 16.51 | 15.27 | 17.04 | 16.06 | 15.55 | met |
| output return loss, all states, dB | at least 10 | 17.22 | 15.95 | 17.70 | 16.89 | 16.24 | met |
| phase against the reference state, deg | at most 8 | 1.71 | 1.05 | 2.42 | 0.41 | 3.84 | met |
| input P1dB, reference state, dBm (extracted macro, lower bound; see below) | at least 0 (stretch 4) | above 15 | above 15 | above 15 | above 15 | above 15 | met |
| two-tone IIP3, dBm | stretch, at least 10 | 37.7 |  |  |  |  | met |
| settling to 0.1 dB, code 0 to 31, GS low, ns | at most 200 | 12.45 | 16.53 | 9.59 | 16.53 | 14.90 | met |
| static supply current, both modes, uA | at most 1 | 0.203 |  |  |  |  | met |
| whole-macro walk through rietra_ctrl with a +10 dBm blocker, typical (function_tt), dB | at most 0.5 | 0.183 |  |  |  |  | met |
| whole-macro walk through rietra_ctrl with a +10 dBm blocker, every corner, dB | at most 0.5 | 0.183 | 0.272 | 0.282 | 0.243 | 0.276 | met |
| the same walk against the 0.40 dB error budget, dB (project) | at most 0.40 | 0.183 | 0.272 | 0.282 | 0.243 | 0.276 | met |
| the same walk in glitch-safe mode, dB (project) | at most 0.40 | 0.177 | 0.262 | 0.282 | 0.227 | 0.269 | met |
| the blocker's shift of a walked step, dB (project) | stretch, at most 0.10 | 0.125 | 0.188 | 0.099 | 0.106 | 0.205 | missed at four corners, printed |
| glitch-safe mode: fall below the lower end state, dB (project) | at most 0.1 | 0.029 | 0.020 | 0.066 | 0.022 | 0.023 | met |
| glitch-safe mode: settling to 0.1 dB, ns (project) | at most 200 | 45.1 | 51.2 | 39.8 | 52.5 | 43.1 | met |
| glitch-safe mode: interval over the arriving bits' settling, ns (project) | at least 0 | 18.0 | 16.5 | 18.7 | 17.1 | 12.7 | met |
| direct mode: fall below the lower end state, dB (project) | stretch, no limit | 4.23 | 4.19 | 3.90 | 3.89 | 4.33 | printed |
| Verilog-A model against the drawn core, S21, dB | at most 0.3 | 0.014 |  |  |  |  | met |
| Verilog-A model against the drawn core, phase, deg (project) | at most 3 | 0.104 |  |  |  |  | met |
| failed checks in the control logic's bench | 0 | 0 (1380 checks) |  |  |  |  | met |
| unknown outputs after reset (Icarus) | 0 | 0 |  |  |  |  | met |
| setup slack of the routed logic, slow and fast, 5% derate, ns | at least 0 | 1.983 |  |  |  |  | met |
| hold slack of the routed logic, slow and fast, 5% derate, ns | at least 0 | 0.125 |  |  |  |  | met |
| detailed-route violations of the logic | 0 | 0 |  |  |  |  | met |

Each drawn block has its own configuration, judged on its own layout; figures from the same CI run:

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

The logic rows come from the RTL bench, the reset test and the routed stock flow, which have no process corner of
their own. The planted faults in the macro's sign-off each failed their row in the same run: A1's shunt stack on the series line (function_tt 1.164 dB), a bleed resistor typed as 100 ohm
(model_s21 1.724 dB), LE captured on its falling edge (361 failures) and the glitch-safe delay on the rising edge
of D (glitch 7.20 dB on the schematics). The two
circuit faults are drawn and extracted again in their copy; the glitch-safe fault runs on the schematics, since
the drivers' drawing script refuses its slipped topology.

The reference loss carries the drawn path's metal where it is drawn (typical sheet and via resistances); the two
top-level tracks' capacitance is in the rows, their 0.27 and 0.16 ohm are not, and cost 0.04 dB at typ and
0.05 dB at crossed (doc/design.md, The macro drawn). `make metal`, run on the core before the macro was drawn,
gave 4.10 dB at crossed with high-end sheet resistances and 4.33 dB with high-end sheets and vias, against the
specification's 4.5 dB (doc/design.md, Loss with high-end metal); it has not been run again on this commit.

The blocker's shift is the plan's target that the +10 dBm blocker move no walked step by more than 0.10 dB from
its small-signal value. It is missed at typ, slow, slow_cold and crossed, because the off shunt stacks' floating
gates reach the threshold of a hot device at the blocker's peaks; eight attempts are recorded in doc/failures.md,
and the row is printed without gating. The walk's error, static error included, meets the plan's 0.40 dB budget
at every corner in both modes.

The p1db bench brackets the level between -10 and +15 dBm and prints +15 dBm when the top of the bracket has not
reached 1 dB compression, so the figure is a lower bound. It reads the gain over the 8 periods that end 48 ns after
the tone starts, while the off shunt stacks' floating gates and isolated wells are still pumping, so its
compression at +15 dBm is less than the steady compression: 0.47 dB at typ, 0.80 dB at slow, 0.31 dB at fast,
0.64 dB at slow_cold and 0.82 dB at crossed (compression_top_db of the p1db bench, same run). Scratch runs of the
same deck on the extracted macro with +15 dBm held 150 ns (26 December 2026, commit 155f5be) read 0.52, 0.95,
0.33, 0.80 and 0.90 dB over the 8 periods that end at 150 ns; the compression grows for about 100 ns, and at
slow_cold it is still rising at 150 ns. P1dB above +15 dBm is a figure of the extracted macro: on the schematic,
held the same way, slow and crossed compress by 1.06 and 1.02 dB at +15 dBm (same scratch runs). Above about
+16 dBm the kit's isolbox diodes stop ngspice with 'timestep too small', so the true compression point is not
measured. The trim codes that the runs chose are T4 = 4, T8 = 5 at typ, 3 and 4 at slow
and slow_cold, 5 and 4 at fast and 6 and 4 at crossed. signoff/pending lists every open item with its reason.

The records in doc/design.md outside CI (crossings, mismatch, high-end metal, model records) were run at commit
12ffa4b, before the drivers and DC blocks were drawn, and say so; they were not run again on the drawn macro.
The static-current record (`make supply`) and the model files (`make model`) were run on the drawn macro.

## Ports

| port | direction | function |
|---|---|---|
| RFI, RFO | RF | 50 ohm ports, AC coupled inside the macro |
| D[4:0] | input | attenuation code, D0 = 0.5 dB to D4 = 8 dB, high = bit in, code 0 is the reference state |
| T4[2:0], T8[2:0] | input | trim codes of the 4 and 8 dB bits, static, high = leg in, code 4 is typical |
| GS | input | high = glitch-safe code changes (leaving bits go some 30 ns after the arriving ones are in), low = direct |
| VDD, VSS | supply | 1.08 to 1.32 V, and ground; VSS joins the ground of both RF ports with no shared inductance (datasheet, Operating conditions) |

## Use

Two commands set up everything on a fresh machine and run the work. The first runs the main job, the 32-state
table at typical (it draws and extracts the core first, then trims and measures every state on the drawn core).
The second passes the tests.

```
make table
make test
```

`make signoff` runs the whole sign-off of the macro, `make trim-sweep` the trim sweep of the design notes, and
`make pending` prints the open items. `make layout` draws the core, the drivers, the DC block and the macro's top
cell with its LEF abstract and Verilog stub, and makes our own extracted netlists of the core and of the
assembled macro; `make macro-views` copies the built LEF and stub over the committed ones. `make klvs` and
`make klvs-macro` compare the core and the assembled macro with their schematics in the kit's KLayout LVS deck,
and `make rules` and `make rules-macro` measure the LU.b and wide-metal spacing rules on them. `make logic` runs
the control register's bench and reset test, and `make flow` takes it through the stock OpenROAD flow.
`make model` runs the model bench at the five corners, writes the model at the macro's pins into model/ and
compiles va/rietra.va into build/va/rietra.osdi. `make touchstone` writes the S-parameters of all 32 trimmed
states at each corner from 0.1 to 6 GHz into build/touchstone, for out-of-band blocker and stability work.
`make crossings`, `make mismatch`, `make metal`, `make supply` and `make model-records` run the records outside
CI and write them into doc/design.md, `make datasheet` makes the datasheet's plots and tables from a sign-off run
(`DATASHEET_SIGNOFF`, by default build/signoff/rietra), and `make datasheet-pins` runs the control pins' bench
for its table. `make glitch-schematic` runs the glitch-safe transitions on the schematics, for the planted fault
of the glitch-safe delay. CI runs `.ci/run`, which calls `make test`, `make layout`, `make klvs`,
`make klvs-macro`, `make rules` and `make rules-macro`, and then `signoff run` on every configuration in signoff/.

The model needs no bench to use. After `make model`, this deck gives S21 and S11 of the 8 dB state at typical
(the pins are rfi, rfo, D0 to D4, T4[0] to T4[2], T8[0] to T8[2], GS, vdd, vss, here with D4 high, both trim
codes at 4 and GS low, which the static model does not use); it holds from 2.4 to 2.5 GHz, where the bench compares it with the drawn core, and a scratch run at typ
found it within 0.15 dB and 1 degree from about 0.9 to 3.6 GHz.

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

The project needs `signoff`, the team's sign-off command, on the PATH, with ngspice 45 and its Icarus bridge
(ivlng), Icarus Verilog 13 (the version that ngspice's bridge was built with), OpenVAF, KLayout, Magic, Yosys with
its built-in slang frontend, OpenROAD-flow-scripts in $FLOW_HOME, and the IHP SG13G2 kit in $PDK_ROOT, and
$PYTHON_EXE naming the Python that has the klayout module for the kit's scripts. signoff judges what the project
builds: only a run whose last line is SIGNOFF PASS is signed off. While parts of the specification are open, the
run ends SIGNOFF OPEN and signoff/pending lists every open item with its reason.

## Benches

Times are each run's wall time on one thread, taken from the time stamps of its run folder in the CI run named
under Results, with every bench of the macro sharing the 8 cores. Each bench has a minutes limit in its
configuration. Every bench of the macro simulates the drawn blocks' extracted netlists.

| bench | kind | corners and samples | time of one run | runs in CI | minutes limit |
|---|---|---|---:|---:|---:|
| sparams | command (rietra.sparams), trim and 32 states in one session | five corners, ten mismatch samples at typ | 67 to 153 s | 15 | 10 |
| walk | command (rietra.walk), trim, the walked states' S-parameters and one transient of the macro driven through rietra_ctrl (Icarus in d_cosim) under a blocker | five corners | 510 to 585 s | 5, and 1 more for the fault | 24 |
| walk_gs | the same with GS high, each window 70 ns after its latch | five corners | 826 to 941 s | 5 | 30 |
| transition | deck and post script, 7 to 8, 15 to 16, 8 to 16 and 31 to 0 with GS low | five corners | 204 to 227 s | 5 | 15 |
| transition_gs | the same with GS high, and 8 to 16 after code 8 held 40 ns | five corners | 371 to 444 s | 5, and 2 more for the fault | 20 |
| p1db | deck, bisection of the input level | five corners | 38 to 41 s | 5 | 10 |
| iip3 | deck and post script | typ | 170 s | 1 | 6 |
| settle | deck and post script | five corners | 120 to 146 s | 5 | 6 |
| idd | deck, both modes | typ | 121 s | 1 | 5 |
| model | command (rietra.model), sections cut from the extracted core, the transistor core's compression, then model against core | typ | 152 s | 1, and 1 more for the fault | 10 |
| logic | command (rietra.logic), RTL bench and reset test in Icarus | no corner | under 1 s | 1, and 1 more for the fault | 2 |
| flow | command (rietra.flow), stock OpenROAD flow of rietra_ctrl | no corner | 38 s | 1 | 10 |
| core_match | deck, return loss around the drawn core (signoff/rietra_core.toml) | five corners | about 10 s | 5 | 10 |
| dcblk_loss | deck, the DC block's series loss (signoff/rietra_dcblk.toml) | five corners | under 10 s | 5 | 2 |
| drv_edge | deck, the drivers' slowest gate-line edge and the short-bit interval (signoff/rietra_drv.toml) | five corners | under a minute | 5 | 4 |
| macro_match | deck, return loss of the assembled macro's own extraction (signoff/rietra_macro.toml) | five corners | about 10 s | 5 | 10 |
| trim_sweep | command (rietra.trimsweep), `make trim-sweep` only | typ | about 10 s | 0 | 5 |
| touchstone | command (rietra.wideband), `make touchstone` only | five corners | about 80 s | 0 | 15 |
| pins | deck, `make datasheet-pins` only | five corners | 3 to 6 min (with CI sharing the machine) | 0 | 8 |
| blocker_a05 to blocker_a8 | decks, each section alone under the blocker, run by hand | any corner | under a minute | 0 | 4 |
| model_records | command (rietra.modelrecords), `make model-records` and `make datasheet` only | typ | about 5 min | 0 | 30 |
| compression | deck, `make datasheet` only | typ | about 2 min | 0 | 6 |

The whole of .ci/run, with the Debian packages, the tests, the drawn blocks and macro, both KLayout LVS matches,
the rule checks and all five sign-offs, took about 51 minutes of wall time on 8 cores (16:15 to 17:06 UTC). In the
macro's sign-off the rows took 2058 s and the four planted faults 674 s. The walk's limits were raised after the
CI run of commit 513a9c5, in which the direct walk ran past its 11 minutes and three glitch-safe transition runs
past their 10, with other work sharing the machine.

## Files

| folder | contents |
|---|---|
| spice/ | subcircuits, one block a file; spice/units.py types out rietra_a4 and rietra_a8 from their unit counts; spice/inductor2.spice is our model of the kit's inductor2 cell |
| layout/ | the layout scripts of the core (core.py, its floorplan table, and cells.py, its device cells), the drivers (drv.py), the DC block (dcblk.py) and the macro's top cell (top.py), our own extractions of the core and the macro, the rule measurements and the two LVS deck additions (isolbox ring, inductor) |
| lef/ | the macro's LEF abstract, written by `make layout` |
| benches/ | ngspice decks of the transient benches, the blocks' own benches and each section under the blocker |
| va/ | the Verilog-A model of the sections |
| model/ | the model at the macro's pins for each corner, generated by `make model` (rietra/modelgen.py) |
| rtl/ | rietra_ctrl in SystemVerilog, its self-checking bench and its reset test, and the macro's blackbox stub rietra.v (written by `make layout`) |
| flow/ | the stock OpenROAD flow's configuration and constraints for rietra_ctrl |
| rietra/ | Python: Touchstone reader, trim procedure, command benches, post scripts, records and the datasheet generator |
| tests/ | pytest tests; tests/cases holds inputs we wrote, tests/faults the planted faults |
| signoff/ | sign-off configurations (the macro's rows, the core, the drivers, the DC block and the assembled macro), the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, failures, plots |
