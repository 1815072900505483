Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row below is a failing case
they showed, the fix taken into the plan, and the test or run that now covers it. Rows whose part is not built
yet say so, and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Sections sized for absolute steps leave code 31 about 2 dB short, because each step is measured against
       the reference state, which carries every section's own loss.
     - high
     - Each section is designed for its step plus its reference loss, and was re-centred in the macro.
     - sparams (accuracy rows) and walk (function_tt) at typ
   * - DR2
     - A trim leg across the whole shunt arm stays on the tee centre in the reference state, so the reference
       loss moves with the code and the step falls as the code rises.
     - high
     - The leg sits across the shunt resistor, above the stack.
     - trim_sweep bench at typ (``make trim-sweep``): reference loss within 0.01 dB over T = 0 to 7, both steps
       rising with the code
   * - DR3
     - One inverter per trim line inverts the code.
     - medium
     - Two inverters per trim line, high puts the leg in.
     - the same trim sweep
   * - DR4
     - After the 25 C trim, on-resistance moves the steps with supply and temperature (A8 -0.53 dB slow,
       +0.41 dB fast).
     - high
     - Always-on replica switches in the bridged tees and, after simulation, in the tees too; R1 and R2 of each
       tee of one type (rppd, see doc/failures.md).
     - sparams drift_db at the five corners (CI run); ``make crossings`` at ff, 1.08 V, 105 C and ff, 1.32 V,
       -40 C
   * - DR5
     - The accuracy budget summed to exactly 0.5 dB and left out the tees' drift and the DC blocks.
     - medium
     - A 0.40 dB budget with an interaction term.
     - sparams error_db at every corner
   * - DR6
     - 5 pF DC blocks reflect 0.145 each at the fast corner and move a 15.5 dB state by 0.36 dB.
     - high
     - 15 pF DC blocks (4.4 ohm at 2.4 GHz), at most 300 fF along the path.
     - sparams rl_in_db and rl_out_db at every corner; the path holds about 480 fF, see doc/failures.md
   * - DR7
     - Sections at 15 dB return loss interact by up to 0.27 dB, unseen by the trim.
     - medium
     - 25 dB per section and an interaction term; sections centred in the macro.
     - sparams error_db; model bench (model_s21), which compares the cascade of sections measured alone with
       the whole core in all 32 states: 0.014 dB at typ on the drawn core (CI run of 25 December 2026, commit
       77f69a1)
   * - DR8
     - The phase budget counted only the bridge switch; the off stack adds lag of the same sign.
     - medium
     - A phase-correction capacitor across each bridged tee's shunt resistor.
     - sparams phase_error_deg at every corner
   * - DR9
     - The models configuration runs no DRC, LVS or extraction, so a layout fault could not fail.
     - high
     - The drawn core gets its own kind-analog configuration, with the layout script reading sizes from the
       netlist.
     - signoff/rietra_core.toml (DRC, core_match) and ``make klvs``; the layout fault a8_bridge_short is caught
       by ``make klvs`` and stands pending for signoff's lvs, which can't read the isolbox
   * - DR10
     - A Touchstone v1 file cut at a line boundary reads as a shorter sweep.
     - medium
     - The reader checks the grid and the set of files.
     - tests/test_touchstone.py (cut mid-line, cut at a line boundary, wrong grid, missing file)
   * - DR11
     - A signed worst error passes a -0.7 dB error or fails a passing design.
     - medium
     - Errors are the largest magnitude, with the signed value beside it.
     - tests/test_measure.py (+0.3 and -0.6 dB in both orders give 0.6)
   * - DR12
     - CI estimated at 130 CPU-minutes.
     - medium
     - AC accuracy benches, bisection for P1dB, a minutes limit on each bench.
     - the bench CPU times in README.md
   * - DR13
     - Gate tunnelling of the on switches can exceed a 0.1 uA budget.
     - medium
     - A 0.3 uA budget, measured at codes 0 and 31.
     - idd at typ

Second review
-------------

A second reading of the plan found three more cases. Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The accuracy, loss, match, phase and model rows are judged on the schematic, though they must hold on the
       extracted core.
     - high
     - The sparams and model benches must simulate the netlist extracted in the rietra_core run at every corner
       and in all 32 states, and fail when it is missing or older than the layout.
     - signoff/rietra.toml gives rietra_core its layout and our own extraction, so every bench of the macro
       simulates the drawn core; make layout rebuilds the extraction with the layout, and the planted circuit
       faults are drawn and extracted again in their copy
   * - S2
     - The tees had no on-resistance compensation; on-resistance at 0.65 times typical moved code 7 by about
       0.17 dB.
     - high
     - Always-on replica switches in series with the tees' series resistors, and rppd in place of rsil.
     - the project's tee_error row (codes 1 to 7 after trim, at most 0.08 dB, at the five corners); see R2.1
   * - S3
     - The control register had no rule for serial or parallel input or for bit order, so logic and firmware
       could disagree.
     - medium
     - A port table with a serial/parallel select pin, D4 sent first, SDI sampled on the rising edge of SCLK and
       an active-low reset (doc/design.md).
     - rietra_ctrl (rtl/rietra_ctrl.sv) and its self-checking bench (logic_bench: both modes, LE in a shift,
       PS and reset cases, 0 failures in 1380 checks); the walk sends codes 1, 4, 16 and 15 by the serial port

Review of the first cut
-----------------------

The first cut's schematic was run at the four corners and at the crossings, and a reviewer who had no part in
the plan read the specification and the revised plan. Each finding below is covered by the named run or test.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R2.1
     - With ss transistors at 1.08 V and 105 C against bcs passives the untrimmed tees moved 0.216 dB, because
       their shunt arms were almost all rppd and their series arms mostly transistor.
     - high
     - Balanced tees: transistor shares of both arms set so that each step's derivatives to log on-resistance
       and log sheet resistance are near zero (doc/design.md, Balanced arms); the crossed corner joins the lock.
     - sparams tee_error_db at the five corners (0.015 to 0.070 dB, CI run of commit 77f69a1); ``make crossings``
       for the other two;
       ``python3 -m rietra.balance`` for the derivatives
   * - R2.2
     - Return loss 12.3 to 12.8 dB against a 15 dB budget, and the DC blocks carried no bottom plate.
     - high
     - rietra_dcblk carries 71 fF of bottom plate; wider tee bypasses for less series resistance; port inductors
       once the core was drawn. The 15 dB budget was missed on the schematic after three attempts, with the
       analysis in doc/failures.md, and is met on the drawn core with the inductors.
     - sparams rl_in_db and rl_out_db at the five corners on the drawn core with its port inductors (15.84 to
       17.97 dB, CI run of 25 December 2026, commit 77f69a1); core_match (15.85 to 17.34 dB). Before the inductors
       the drawn core gave 7.86 to 8.01 dB (doc/failures.md)
   * - R2.3
     - Relative phase 5.7 to 6.5 degrees against a 4 degree budget.
     - medium
     - Phase capacitors re-tuned in the bridged tees and added across the tees' shunt resistors.
     - sparams phase_error_deg at the five corners (0.52 to 3.95 degrees on the drawn core, CI run of commit
       77f69a1)
   * - R2.4
     - No bench measured the main figure while a transmitter drives the input.
     - medium
     - The walk carries a -10 dBm carrier at 2.45 GHz and a +10 dBm blocker at 2.40 GHz.
     - walk at every corner (0.199 to 0.301 dB on the drawn core in the CI run of commit 77f69a1, doc/design.md,
       Blocker)
   * - R2.5
     - Every switch sits in an isolbox, which Magic's IHP extraction may not know.
     - medium
     - One rietra_sw drawn and extracted first. Magic's IHP technology has no isolbox: signoff's extraction and
       lvs of the switch and of the core stop on it. The kit's KLayout LVS deck, with the isolbox's N-well ring
       joined, stands in as ``make klvs``, and our own extraction (kit deck devices with Magic's wiring
       capacitance) serves as the core's extracted netlist.
     - ``make klvs`` on the drawn core; signoff/rietra_core.toml (pending rows starting 'tool:')
   * - R2.6
     - The 4 to 8 dB change passes through about +0.7 dB for some nanoseconds.
     - low
     - Recorded; glitch-free ordering is a later mode.
     - transition bench (``make datasheet``, 25 December 2026, drawn core): the loss falls 2.3 dB below the 4 dB
       state 2.2 ns after the edge, at typ; plotted in the datasheet, no row limits it
   * - R2.7
     - With a +10 dBm blocker A8's off bridge switch holds 0.63 V and its floating gate nears threshold when fast
       and hot.
     - high
     - A8's bypass is a stack of two with 20 kohm drain-source resistors. The walk then showed the replica
       compressing, so the replicas of A4 and A8 became stacks of two and three.
     - walk at every corner; walk at ff, 1.08 V, 105 C in ``make crossings``
   * - R2.8
     - Insertion loss judged on a capacitance-only extraction misses 2 to 4 ohm of path metal.
     - medium
     - The layout script counts the drawn path's metal, and our extraction writes it where it is drawn (R4.5);
       rietra_dcblk carried it until then.
     - sparams il_ref_db (2.78 to 3.92 dB at the five corners, CI run of 25 December 2026, commit 77f69a1); the
       2 ohm budget is missed, with 5.47 ohm on the reference path (doc/failures.md)
   * - R2.9
     - The return-loss budget left out the DC blocks and the reference states' series resistance.
     - medium
     - The budget is split, and the extracted core must keep its isolbox devices. The split still adds in
       phase to 12.4 dB (doc/failures.md); the reference states are not matched pads, because that costs about
       0.7 dB of loss for 0.4 dB of return loss.
     - sparams rl_in_db and rl_out_db; core_match on the drawn core, whose extracted netlist keeps all 30
       isolbox devices
   * - R2.10
     - A 120 ns dwell leaves one beat of the two tones after settling.
     - medium
     - The carrier's error is taken over five whole beats from 20 ns after each change; the first slot is longer,
       and a carrier still moving across its window fails the bench.
     - walk error_db and drift_db; tests/test_walk.py
   * - R2.11
     - The 3-bit leg reached 0.36 dB up on A8, not the 0.55 dB claimed.
     - low
     - The range is stated as four steps down and three up, and must cover the wcs-to-bcs spread with a code
       spare each way.
     - trim_sweep at typ and the codes chosen at the five corners (T4 1 to 5, T8 3 to 4, CI run of commit
       77f69a1), doc/design.md, Trim

Port inductors
--------------

The drawn core missed its return-loss row, and the plan was revised: two series inductors, the kit's inductor2
cell with our own model, at the core's ports (doc/design.md, Port inductors). A reviewer who had no part in it read
the specification, the plan and the revision (then with three 7 um turns), built the kit's cell and ran the kit's
Magic extraction, KLayout LVS and DRC on it. Each finding below is covered by the named run or test.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3.1
     - Magic reads the spiral as metal and joins its two terminals, so an extraction by Magic alone gives the old
       core plus 36 fF and no inductance (7.6 dB of return loss in the reviewer's lumped copy).
     - high
     - Both configurations simulate our own extraction, in which the kit's KLayout deck extracts the inductor as a
       device and Magic reads a copy without the spirals' metal. The model is loaded as a kit model
       (``[spice] include``), the form that signoff's own help gives for IHP inductors.
     - core_match (signoff/rietra_core.toml) and sparams, extracted view; tests/test_layout.py (the inductor line,
       the copy without spirals)
   * - R3.2
     - The kit deck extracts class ``inductor`` with a substrate terminal, and neither an ``X ... rietra_ind`` line
       nor an ``L`` line with the model name ``inductor2`` matches it.
     - medium
     - The schematic names the kit cell, ``inductor2``, with three terminals; the CDL copy writes it as an ``L``
       line, and layout/inductor.lvs tells the deck that both names are one device class.
     - ``make klvs`` matches; it fails with an inductor's terminals swapped or with d = 100 um (trials on
       scratch copies); tests/test_layout.py
   * - R3.3
     - The two spirals couple, and nothing models it: 23 pH at 230 um between centres moves code 31 by 0.26 dB.
     - medium
     - The spirals sit at the two ends of the core, their centres about 1.1 mm apart, and the layout script stops
       below 600 um (about 1 pH, 0.01 dB by the reviewer's filament sums).
     - ``make layout``
   * - R3.4
     - The model's resistance leaves out the TopVia2 arrays, the TopMetal1 leads and underpasses and the metal
       corners: about 3.3 ohm more per spiral at 105 C, and 4.6 dB of reference loss at slow in the lumped copy.
     - medium
     - The model now counts the vias and the TopMetal1 (0.73 and 0.71 ohm for the three-turn cell reviewed, 5.76
       ohm in all at 27 C). The two-turn cell that replaced it has 3.18 ohm. The metal corners are not simulated,
       because the kit's corner libraries carry none for metal; doc/failures.md gives the loss that the
       high-resistance metal corner would add (4.70 dB at crossed, above the limit).
     - tests/test_inductor.py (values by hand); sparams at the five corners (insertion_loss)
   * - R3.5
     - The model cascades the five sections only, and would read the core's reference loss 0.38 dB wrong.
     - medium
     - The model's cascade carries the same inductor2 at both ends.
     - model bench (model_s21) at typ
   * - R3.6
     - Budgets spent without a word: loss 3.99 dB (budget 3.6), phase 7.4 degrees, A8's trim on code 1.
     - medium
     - Two wider turns in place of three take 0.4 to 0.5 dB of loss off, larger phase capacitors in A4 and A8
       take the phase to 1.6 to 4.6 degrees, and A4 and A8 were re-centred (T4 2 to 4, T8 3 to 4 at the five
       corners). The loss budget stays missed once the DC blocks carry the drawn path metal (doc/failures.md).
     - sparams at the five corners (trim codes, insertion_loss, phase)
   * - R3.7
     - The specification's TopMetal2 wide-line spacing fails 24 times inside the two spirals.
     - low
     - Our rule script leaves shapes inside the IND marker out of the wide lines, as the kit's TM2.bR does.
     - ``make rules``; tests/test_rules.py (a pair inside IND keeps the rule, the same pair outside breaks it)
   * - R3.8
     - A filament sum gives 1.95 nH where the model gives 2.09 nH, and Magic's rules give the spiral 36 fF where
       the model gave 115 fF.
     - low
     - The capacitance is now the area and the spiral's outline (59 fF for the cell reviewed, 100 fF for the
       present one), since edges facing another turn are shielded. The inductance stays at the modified Wheeler
       value; the match holds from 0.8 to 1.2 times it (14.5 to 20.7 dB).
     - tests/test_inductor.py; sensitivity runs in doc/design.md
   * - R3.9
     - The inductors raise the swing at the first section by up to 1.2 dB in the reference state, so P1dB and
       IIP3 fall, and A4's single-device bridge was kept at ff, 1.08 V, 105 C before they existed.
     - low
     - p1db, iip3 and the walk now simulate the extracted core with the inductors at every corner. The
       crossings were not run again after the change (doc/design.md says so).
     - p1db, iip3 and walk at the five corners

Margin on the drawn core
------------------------

Once every row held on the drawn core, the core, the model, the control logic and the datasheet were run at
sign-off and at the crossings, and a reviewer who had no part in the plan read the specification with the plan's
sections on margin and on the later views. R4.1 to R4.3 come from those runs, R4.4 onward from the reading. Each
finding below is covered by the named run or test, or by the later step named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4.1
     - The kit's KLayout LVS deck stands in for signoff's lvs, but CI never ran it on the clean core, so a drawn
       core that stopped matching would pass.
     - high
     - .ci/run runs ``make klvs`` after ``make layout`` and stops on a mismatch.
     - .ci/run (matches in the CI run of 25 December 2026; the planted fault a8_bridge_short_klvs shows that a
       core drawn one unit short fails it)
   * - R4.2
     - Under the +10 dBm blocker the step error was 0.465 dB at ff, 1.08 V, 105 C, and the reference state lost
       0.12 dB of the carrier at typ, several times what its IIP3 predicts.
     - high
     - The mechanism was found by single-section runs and runs of the macro: the off shunt stacks' floating
       gates reach the threshold of a hot device at the blocker's peaks (doc/design.md, Blocker). Eight recorded
       attempts within and beyond the topology did not remove it without a gate bias below the channel; the walk
       error meets the 0.40 dB budget, and the shift's 0.10 dB target is missed and printed as a stretch row.
     - walk at the five corners (shift_db, il_ref_db against il_ref_sparams_db); walk at ff, 1.08 V, 105 C in
       ``make crossings``; the blocker decks of each section (benches/blocker_*.sp). Walk error 0.199 to
       0.301 dB at the five corners and 0.383 dB at the crossing; shift 0.104 to 0.216 dB and 0.294 dB (CI run
       and ``make crossings``, 25 December 2026)
   * - R4.3
     - The model's section runs carried none of the drawn core's wiring: 0.234 dB from the core in S21, 19.7 deg
       in phase, and 0.27 dB of compression at +15 dBm against the transistors' 0.44 dB.
     - medium
     - The model bench cuts each section out of the extracted core with its wiring and path metal, compares the
       model with the core alone and between the macro's DC blocks, and fits compression to the transistor core
       at +10 and +15 dBm.
     - model bench at typ (model_s21 and the project row model_phase); ``make model-records`` for compression.
       S21 0.014 dB and phase 0.10 deg at typ (CI run); compression 0.076 and 0.495 dB against the
       transistors' 0.063 and 0.490 dB at +10 and +15 dBm
   * - R4.4
     - A glitch-safe mode timed by the logic has no timebase: the die has no clock, SCLK may be idle, and no bench
       changes a bit out.
     - high
     - Each bit's driver delays a falling D by an RC of the switches' own rppd and a thin-oxide gate, behind
       the pin GS (doc/design.md, Glitch-safe mode); a PMOS precharge keeps the whole interval after a bit held
       only briefly.
     - the transition benches in both modes at the five corners (transition, transition_gs: 7 to 8, 15 to 16,
       8 to 16, 31 to 0, and 8 to 16 after code 8 held 40 ns) with the project rows glitch, glitch_settle and
       glitch_interval; walk_gs with function_budget_gs; gs_short_bit in signoff/rietra_drv.toml; the planted
       fault gs_rising_delay. Figures in the CI run of 25 December 2026 at commit 0c23ff1: fall at most 0.066 dB in glitch-safe mode against 3.89 to 4.33 dB in direct mode, settling
       39.8 to 52.5 ns, interval 26.9 to 32.9 ns with 12.7 ns or more over the arriving bits, and 27.0 ns or more
       after a bit held 40 ns
   * - R4.5
     - Drawing the DC blocks would take the path metal, which existed only as a resistor in rietra_dcblk, out of
       every loss figure.
     - high
     - Our extraction of the core writes the path's metal where it is drawn, as resistors at each section's
       ends, each bypass terminal, the series arms and the inductors' leads; rietra_dcblk lost its resistor.
     - sparams il_ref_db at the five corners; tests/test_layout.py (the pieces and their nodes). The move changed
       the reference loss at typ from 3.525 to 3.245 dB, not within 0.02 dB, because the metal now sits where it
       is drawn (doc/failures.md). rietra_dcblk is now drawn and carries only its own plates' resistance in
       signoff's rc extraction (about 0.1 ohm); signoff's lvs matches it (signoff/rietra_dcblk.toml), and
       ``make klvs`` and ``make klvs-macro`` match the core and the assembled macro in CI
   * - R4.6
     - The loss targets first written (3.6 dB worst, 2 ohm of path) were out of reach, and crossed would read
       about 4.68 dB with high-end metal.
     - high
     - Targets of 4.2 dB at crossed with typical metal and 4.5 dB with high-end metal; wider inductor turns,
       bypass via stacks run to the isolbox's outline, and the series arms strapped in their row.
     - sparams il_ref_db at the five corners and the project row insertion_loss_margin (3.92 dB at crossed,
       CI run); ``make metal`` (doc/design.md, Loss with high-end metal: 4.10 dB with high-end sheets, 4.33 dB with
       high-end sheets and vias)
   * - R4.7
     - A 0.25 dB sixth bit adds about 0.3 dB of loss at crossed and over 100 fF on the path.
     - medium
     - The sixth bit starts only once the five-bit reference loss at crossed is at most 4.1 dB.
     - not built yet: the sixth-bit variant, after the whole macro is drawn; the five-bit loss at crossed is now
       3.92 dB, within the 4.1 dB that the variant waits for
   * - R4.8
     - Four separate MIM squares in each DC block have 22 fF more bottom-plate edge than the estimate, outside
       the inductors' tee.
     - low
     - One Metal5 plate under the four squares, and the inductors re-centred on the extracted blocks if return
       loss falls below 15 dB.
     - rietra_dcblk drawn with one plate (91.5 fF of bottom plate in signoff's extraction, against 71 fF
       estimated), its own configuration with the row series_loss; core_match and sparams return loss with the
       drawn blocks at the five corners. Return loss stayed at or above 15 dB at every corner (worst 15.27 dB, input, at slow, sparams in the CI run of 25 December 2026 at
       commit 0c23ff1), so LA
       and LB were not re-centred
   * - R4.9
     - The datasheet read p1db's 48 ns compression as steady, left VSS's return unstated, and labelled extracted
       rows "RTL and flow".
     - low
     - The documents state the window and the return; the generator names each row's view.
     - held-tone scratch runs of the p1db deck; test_each_row_names_the_view_of_its_own_bench

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that signoff applies to a copy. Each is a slip that a designer could
make, and each must fail the row named.

.. list-table::
   :header-rows: 1
   :widths: 14 40 16 30

   * - fault
     - slip
     - caught by
     - figure with the fault
   * - a1_shunt_on_series_line
     - A1's shunt stack wired to the series gate line, so both switches of the bit are on together.
     - function_tt (walk at typ)
     - 1.176 dB against 0.5 (CI run of 25 December 2026, commit 77f69a1, drawn and extracted again in the fault's
       copy)
   * - bleed_ohms
     - The core's input bleed resistor typed as 100 ohm for 10 kohm. The section runs cut from the core leave the
       bleed resistors out, so the model, built from them, disagrees with the core.
     - model_s21 (model bench at typ)
     - 1.719 dB against 0.3 (CI run of 25 December 2026, commit 77f69a1, drawn and extracted again in the fault's
       copy)
   * - a8_bridge_short
     - One of A8's bridge resistors drawn one unit short.
     - lvs of rietra_core; ``make klvs`` (fault a8_bridge_short_klvs)
     - ``make klvs`` reports that rietra_core does not match its schematic; signoff's lvs already fails on the
       clean core, so its entry stays pending
   * - le_falling
     - The output register of rietra_ctrl captures on the falling edge of LE.
     - logic_bench
     - 361 failures against 0
   * - gs_rising_delay
     - rietra_gsd's second inverter placed behind the output gate, so the glitch-safe delay falls on the rising
       edge of D: leaving bits go before arriving ones.
     - glitch, through ``make glitch-schematic`` (the drivers' drawing script refuses the slipped topology, so
       the fault runs on the schematics)
     - 7.20 dB against 0.1, and glitch_interval -39.6 ns against 0 (CI run of 25 December 2026, commit 513a9c5)
