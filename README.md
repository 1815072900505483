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
RFI --||--+-----[A0.5]--[A8]--[A2]--[A4]--[A1]-----+--||-- RFO
   dcblk  |            rietra_core (0 V DC)        |  dcblk
          +-- bleed to VSS                 bleed --+
```

The 0.5, 1 and 2 dB bits are embedded-switch tees and the 4 and 8 dB bits are switched bridged tees with a 3-bit
trim leg each. Every switch is an isolated sg13_lv_nmos with an always-on replica switch in its section, so the
steps hold after the trim. doc/design.md explains the design.

## Results

Figures from the CI run of 24 December 2026 (.ci/run in a fresh clone, signoff 1.6c), schematic view. Every figure is the worst over 2.4 to 2.5 GHz where the row says so; rows at
typical only leave the other corners blank.

| row | limit | typ | slow | fast | slow_cold | status |
|---|---|---:|---:|---:|---:|---|
| accuracy after trim, dB | at most 0.5 | 0.040 | 0.072 | 0.059 | 0.043 | met |
| accuracy before trim (mid-scale codes), dB | stretch, no limit | 0.040 | 0.070 | 0.151 | 0.068 | printed |
| accuracy, ten mismatch samples, dB | at most 0.5 | 0.028 to 0.054 | | | | met |
| 4 and 8 dB states after trim, dB | at most 0.5 | 0.012 | 0.042 | 0.017 | 0.022 | met |
| codes 1 to 7, the tees alone, dB (project row) | at most 0.08 | 0.012 | 0.035 | 0.052 | 0.031 | met |
| reference insertion loss, dB | at most 4.5 | 2.01 | 2.41 | 1.86 | 2.13 | met |
| input return loss, all states, dB | at least 10 | 12.68 | 12.43 | 12.72 | 12.76 | met |
| output return loss, all states, dB | at least 10 | 12.51 | 12.26 | 12.57 | 12.59 | met |
| phase against the reference state, deg | at most 8 | 5.96 | 5.94 | 6.10 | 5.71 | met |
| input P1dB, reference state, dBm | at least 0 (stretch 4) | above 15 | above 15 | above 15 | above 15 | met |
| two-tone IIP3, dBm | stretch, at least 10 | 37.97 | | | | met |
| settling to 0.1 dB, code 0 to 31, ns | at most 200 | 13.27 | 16.53 | 10.82 | 16.53 | met |
| static supply current, uA | at most 1 | 0.054 | | | | met |
| whole-macro walk at typical (function_tt), dB | at most 0.5 | 0.022 | | | | met |
| whole-macro walk at every corner, dB | at most 0.5 | 0.022 | 0.063 | 0.044 | 0.025 | met |
| Verilog-A model against the extracted core | at most 0.3 dB | | | | | open: not built |
| control logic bench, reset, setup, hold, route | 0 failures, slack 0 | | | | | open: not built |

The p1db bench brackets the level between -10 and +15 dBm and prints +15 dBm when the top of the bracket has not
reached 1 dB compression, so the figure is a lower bound. At +15 dBm the reference state compresses by 0.32 dB at
typ, 0.62 dB at slow, 0.21 dB at fast and 0.35 dB at slow_cold (compression_top_db of the p1db bench, same run). Above about +16 dBm the kit's isolbox diodes stop ngspice with 'timestep too small', so
the true compression point is not measured. The trim codes that the runs chose are 4 and 4 at typ, 5 and 4 at
slow and slow_cold, and 3 and 3 at fast.

No row is judged on an extracted layout yet: the core is not drawn. signoff/pending lists every open item.

## Ports

| port | direction | function |
|---|---|---|
| RFI, RFO | RF | 50 ohm ports, AC coupled inside the macro |
| D[4:0] | input | attenuation code, D0 = 0.5 dB to D4 = 8 dB, high = bit in, code 0 is the reference state |
| T4[2:0], T8[2:0] | input | trim codes of the 4 and 8 dB bits, static, high = leg in, code 4 is typical |
| VDD, VSS | supply | 1.08 to 1.32 V, and ground |

## Use

Two commands set up everything on a fresh machine and run the work. The first runs the main job, the 32-state
table at typical (trim, then every state, on the schematic). The second passes the tests.

```
make table
make test
```

`make signoff` runs the whole sign-off of the macro, `make trim-sweep` the trim sweep of the design notes, and
`make pending` prints the open items. `make layout` draws the core and makes our own extracted netlist of it,
`make klvs` compares the drawing with the schematic in the kit's KLayout LVS deck, and `make rules` measures the
LU.b and wide-metal spacing rules on it. `make crossings` and `make mismatch` run the records outside CI and
write them into doc/design.md. CI runs `.ci/run`, which calls `make test`, `make layout` and `make rules`, and
then `signoff run` on every configuration in signoff/.

The project needs `signoff`, the team's sign-off command, on the PATH, with ngspice 45, KLayout, Magic and the
IHP SG13G2 kit in $PDK_ROOT, and $PYTHON_EXE naming the Python that has the klayout module for the kit's scripts. signoff judges what the project builds: only a run whose last line is SIGNOFF PASS is signed off.
While parts of the specification are not built, the run ends SIGNOFF OPEN and signoff/pending lists every open
item with its reason.

## Benches

Times are ngspice's elapsed time of one run on one thread, from the logs of the CI run of 24 December 2026
(.ci/run in a fresh clone, signoff 1.6c), with up to eight runs sharing the machine; for sparams they are taken
from the run folder's time stamps. Each bench has a minutes limit in signoff/rietra.toml.

| bench | kind | corners and samples | time of one run | runs in CI | minutes limit |
|---|---|---|---:|---:|---:|
| sparams | command (rietra.sparams), trim and 32 states in one session | four corners, ten mismatch samples at typ | 9 to 14 s | 14 | 10 |
| walk | command (rietra.walk), trim and one transient of the macro | four corners | 161 to 185 s | 4, and 1 more for the fault | 8 |
| p1db | deck, bisection of the input level | four corners | 23 to 30 s | 4 | 10 |
| iip3 | deck and post script | typ | 116 s | 1 | 6 |
| settle | deck and post script | four corners | 88 to 92 s | 4 | 6 |
| idd | deck | typ | 12 s | 1 | 2 |
| trim_sweep | command (rietra.trimsweep), `make trim-sweep` only | typ | 4 s | 0 | 5 |

The benches took about 24 minutes of run time in that run and the planted fault another 3, against the plan's
50 CPU-minutes. The sign-off took 7.3 minutes of wall time (spec 274 s, faults 165 s).

## Files

| folder | contents |
|---|---|
| spice/ | subcircuits, one block a file; spice/units.py types out rietra_a4 and rietra_a8 from their unit counts |
| layout/ | the layout script of the core, our own extraction, the rule measurements and the LVS deck addition |
| benches/ | ngspice decks of the transient benches |
| rietra/ | Python: Touchstone reader, trim procedure, command benches and post scripts |
| tests/ | pytest tests; tests/cases holds inputs we wrote, tests/faults the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, design review, failures |
