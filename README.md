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

RESULTS_TABLE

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

`make signoff` runs the whole sign-off, `make trim-sweep` runs the trim sweep of the design notes, and
`make pending` prints the open items. CI runs `.ci/run`, which calls `make test` and then `signoff run` on every
configuration in signoff/.

The project needs `signoff`, the team's sign-off command, on the PATH, with ngspice 45 and the IHP SG13G2 kit in
$PDK_ROOT. signoff judges what the project builds: only a run whose last line is SIGNOFF PASS is signed off.
While parts of the specification are not built, the run ends SIGNOFF OPEN and signoff/pending lists every open
item with its reason.

## Benches

BENCH_TABLE

## Files

| folder | contents |
|---|---|
| spice/ | hand-written subcircuits, one block a file |
| benches/ | ngspice decks of the transient benches |
| rietra/ | Python: Touchstone reader, trim procedure, command benches and post scripts |
| tests/ | pytest tests; tests/cases holds inputs we wrote, tests/faults the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, design review, failures |
