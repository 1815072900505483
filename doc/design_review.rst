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
     - sparams drift_db at typ, slow, fast and slow_cold; crossing runs not run yet (pending)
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
     - sparams error_db; model_s21 not built yet (pending)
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
     - not built yet (pending: rietra_core-layout, fault-a8-bridge-short)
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
   * - R2.1
     - The accuracy, loss, match, phase and model rows are judged on the schematic, though they must hold on the
       extracted core.
     - high
     - The sparams and model benches must simulate the netlist extracted in the rietra_core run at every corner
       and in all 32 states, and fail when it is missing or older than the layout.
     - not built yet, the core is not drawn (pending: rietra_core-extracted)
   * - R2.2
     - The tees had no on-resistance compensation; on-resistance at 0.65 times typical moved code 7 by about
       0.17 dB.
     - high
     - Always-on replica switches in series with the tees' series resistors, and rppd in place of rsil.
     - the project's tee_error row (codes 1 to 7 after trim, at most 0.08 dB, every corner) and sparams
       drift_db: codes 1 to 7 within 0.052 dB in the CI run; code 7 drifts 0.116 dB at slow (doc/design.md)
   * - R2.3
     - The control register had no rule for serial or parallel input or for bit order, so logic and firmware
       could disagree.
     - medium
     - A port table with a serial/parallel select pin, D4 sent first, SDI sampled on the rising edge of SCLK and
       an active-low reset (doc/design.md).
     - not built yet (pending: rietra_ctrl); its bench must test both modes
