.. ------------------------------------------------------------------------------
.. design_review.rst  Review findings on the BATON plan and their tests
.. ------------------------------------------------------------------------------

=====================
BATON design review
=====================

1. Findings
===========

The plan was reviewed before design by reviewers who had no part in it and worked
concrete cases through it. Each finding is listed below with the case that showed it,
its severity, the fix taken into the plan, and the test or run that covers it. A finding
whose test needs a part that is not built yet says so, and that part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR1
     - A 200 ps phase step in the lock gear gives runs of about 34 and 49 equal
       decisions, so a loss-of-lock rule of 32 restarts the search mid-run.
     - Serious
     - Loss of lock is a run of 128 and a 512-cycle count. Manual mode only flags it.
       The preset comes from the measured fine curve with the switch at half current.
     - Fixed. The loop bench's settling run prints ``longest_run`` and
       ``loss_of_lock_count`` at every corner. The model bench prints ``longest_run``
       after ±200 ps steps with ±5 LSB preset errors (70, 76 and 67 at typical, slow
       and fast in its direct runs). The RTL test checks the run rule at 127 and 128.
   * - DR2
     - Gear 2 with one unit and a 1 LSB integral step keeps ±42 to ±98 ps, so runs of
       32 appear later in the lock gear.
     - Serious
     - Gear 2 uses 2 units with the 1 LSB step.
     - Fixed. The model bench prints ``gear2_pp_ps`` (24, 23 and 25 ps at typical,
       slow and fast in its direct runs, limit 30 ps).
   * - DR3
     - The on/off switch's mean moves at each gear change, so 7 of 2,320 start cases
       took over 50 µs.
     - Serious
     - The integral moves by half the change in proportional current at each change.
     - Fixed in the logic. The model bench prints ``lock_time_us`` over its start-up
       sweep and ``rail_events``: 43.55 µs at every corner in the sign-off run, with
       18 to 22 rail events.
   * - DR4
     - At N = 10 the divided clock is high 4 or 6 cycles of 10, so a slipping loop
       drifts, and 121 of 1,080 start cases never locked.
     - Serious
     - The divider is restarted on a reference edge before acquisition.
     - Fixed in the logic. The divider is restarted on the falling reference edge, the
       model carries the high time of each N, and an acquisition guard in gear 0 takes
       the phase sign from the divided-edge count, so the model's sweep over every N
       and residuals to ±1.5% locks at every corner (43.55 µs in the sign-off run).
   * - DR5
     - A fine rail during acquisition moves the band and leaves a 1.9% step.
     - Serious
     - The fine code saturates during acquisition and the band never moves there.
     - Fixed. The RTL test checks saturation at both rails, and the model bench counts
       ``rail_events`` over its sweep.
   * - DR6
     - A slipping loop passes the rule "no run over 8", so a DIVIDE write from 16 to 15
       leaves STATUS locked at the wrong frequency.
     - Serious
     - A DIVIDE write restarts at the search, and lock needs a frequency count.
     - Fixed. The logic bench case ``divide_16_to_15`` relocks at 750 MHz, and the
       model bench prints ``flag_cycles`` for a 3% step in lock (189, 61 and 189 in
       its direct runs, limit 512).
   * - DR7
     - With a detector offset of 11 ps the error never stays within ±15 ps of zero, so
       settling has no value.
     - Serious
     - Settling is measured about the run's own mean over its last 64 cycles.
     - Fixed. ``tests/test_measure.py`` checks a decay to +12 ps and to -12 ps. The
       loop bench runs the model from the settling run's first error and prints
       ``settle_error_pct``. Model runs with detector offsets of 0, ±8 and ±15 ps gave
       settling times up to 19% apart, against the 5% asked (doc/design_notes/model.md).
   * - DR8
     - The coarse range was sized where process and temperature cancel, so N = 8, 9 and
       13 to 16 would be unreachable at the crossings.
     - Serious
     - About 80 always-on units, range targets at the crossings, and the divider must
       count the DCO's top frequency.
     - The ``dco`` bench prints ``f_min_mhz``, ``f_max_mhz``, the largest step and the
       divider margin at each corner. ``make crossings`` runs it at both crossings
       (doc/design_notes/crossings.md).
   * - DR9
     - The exponent α uses 1.29 of the fine DAC's 1.33:1 window.
     - Serious
     - α is budgeted, the span is set for the lowest α, and the fine rows are read as
       the worst over both bands.
     - The ``finedac`` and ``dco`` benches print α, span, largest step and both
       margins at both bands.
   * - DR10
     - Neither planned fine DAC fits: matching 31 cells needs 1.8 mm² of gate, and a
       binary divided cell needs over 150 devices.
     - Serious
     - One-hot ``fine_next`` and complementary LSB lines, a single 5-bit MOS divider,
       about 130 devices.
     - The ``finedac`` bench with 30 samples prints ``step_min_pct`` and
       ``step_max_pct``, and the device count of ``baton_dco_core`` (147).
   * - DR11
     - The benches add up to about 144 CPU minutes, over CI's aim.
     - Moderate
     - Unit arrays as ``m`` instances, the circuit fault on the model, the slow loop
       timed once.
     - The loop bench prints the CPU seconds and accepted time points of each run at
       each corner. CI's wall time and summed CPU are recorded in the README.
   * - DR12
     - The limit cycle and bandwidth did not follow from the gains. With 5 ps rms at
       the detector the crossover is 5 to 7 MHz with 10 dB of peaking.
     - Moderate
     - The limit cycle is taken from the model and the noise script solves the
       detector gain against its own jitter.
     - The model bench prints ``jitter_pp_ps`` over 1,000 cycles and its value at 64
       cycles. The noise script is not built (``noise`` in ``signoff/pending``).

2. Second review
================

A second reading of the plan gave the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - SR1
     - Automatic mode, N = 8. A supply dip makes code 256 look slow, the search ends at
       256, the fine code sits at 0 through the gears, and lock is never declared.
       Loss of lock is checked only in lock and calibration failure needs code 0 or
       511, so STATUS shows nothing and the output stays wrong.
     - Serious
     - A timer starts on entering the lock gear. Without lock in 1024 cycles the
       search repeats in automatic mode, and calibration failure is reported after
       three searches.
     - Fixed. The logic bench case ``timeout_retries`` holds the detector at one
       level and sees three lock gears of 1024 cycles, then calibration failure and
       no lock.

3. Review of the first loop
===========================

The first transistor loop was read whole, and its figures were worked through by a reviewer
who had no part in the plan. Each finding is listed below with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - A fine cell hand-over kicks the phase by 40 to 50 ps in one reference cycle.
     - Serious
     - The cells take their gate from a line of their own, so an idle cell's charge no
       longer reaches the ring source. Dumped divider branches drain to a node that a
       native follower holds at vring (third attempt). The model carries the kick from
       its table.
     - The ``finedac`` bench prints ``handover_ps`` at every corner, held to 5 ps by
       the project's row ``fine_handover``: 4.83, 33.2 and 9.3 ps at typical, slow and
       fast before the follower, 3.52, 4.16 and 3.04 ps after it (bench runs on the
       schematic, DCO core design notes, section 24). The row runs on the nominal circuit
       only, and the follower's mismatch leaves a narrow window at slow.
       ``make handover-lock`` ran the in-lock run at typical with the preset 4 LSB below a
       cell boundary: locked, the integral crossed the boundary in the pull-in and held one
       LSB above it (loop design notes, section 10).
   * - R2
     - The preset from other decks was 4 to 6 LSB off at slow and fast.
     - Serious
     - The preset is corrected from a probe of the very deck that runs.
     - The loop bench prints ``preset_error_lsb`` at every corner: -0.62, +1.34 and +1.56
       LSB in the sign-off run of commit 02381b1, after the deck's start state was mended
       (loop design notes, section 9), and -0.64, +0.13 and +1.80 LSB in the CI run of commit
       ecdc782 with the slope read across a cell either side of the preset. Third attempt:
       every loop deck starts from the pins' levels after the preset writes, so the split
       node starts at the preset's operating point; +0.21, -0.61 and +0.45 LSB at typical,
       slow and fast in the clean-clone CI run of commit fa51989 (loop design notes, section
       13). Met.
   * - R3
     - The whole transistor loop costs 55 to 73 CPU minutes a corner.
     - Serious
     - Two runs at every corner: a fitted settling run and a 64-cycle in-lock run.
     - Each run prints its CPU seconds and accepted time points. The README records
       CI's wall time and summed CPU. The transistor decks now use KLU and the settling run
       runs beside the in-lock run: the loop bench took 3,571, 2,944 and 4,359 CPU s at
       typical, slow and fast in the clean-clone CI run of commit fa51989, against 4,105,
       3,515 and 5,036 s in that of ecdc782, and its fast corner took 68 minutes of wall time,
       still far over CI's 30-minute aim (``loop-runtime`` in ``signoff/pending``; loop design
       notes, sections 11 and 14).
   * - R4
     - The fine DAC window is closed before extraction (0.00606% against 0.006%).
     - Serious
     - Each divider unit is three units in series, which cuts the mismatch of the
       most significant branch (third recorded attempt).
     - The 30-sample ``finedac`` run. The dco bench reads the span at the slow
       corner's 400 MHz band (4.88% in a direct run).
   * - R5
     - The jitter figure came from about 38 time steps a DCO cycle.
     - Serious
     - The in-lock run keeps the 33 ps ceiling only if ten cycles agree within 1 ps
       with a run at 200 steps a cycle.
     - ``make timestep`` ran both at typical once (schematic): 5.42 ps p-p at the 33 ps
       ceiling (1,052 CPU s, 30,667 points) against 4.65 ps at 6.25 ps (2,964 CPU s,
       130,893 points), 0.77 ps apart, so the ceiling stays. A second run with ngspice's
       trtol raised to 7 gave 13.13 ps against 4.53 ps, so the decks keep trtol 1 (loop
       design notes, section 11).
   * - R6
     - No row judged the count and sign that the transistor run shows.
     - Serious
     - ``loop.locked`` is 1 only when both runs print 1, and the in-lock run checks the
       edge count of every divided period and the correction's sign.
     - The in-lock run prints ``edge_count_min``, ``edge_count_max`` and
       ``correction_sign`` at every corner: 16, 16 and +1 at all three in the sign-off run
       of commit 02381b1. A later run read -1 at slow with the correction right, because
       the loop held lock 9.5 ps off zero error and the test took the error's sign, so the
       decisions are now judged about the loop's lock point (loop design notes, section 12).
       The planted fault ``circuit_prop_sense`` swaps the steering pair and is caught by the
       model bench.
   * - R7
     - The settling run ended before the logic could declare lock.
     - Serious
     - The settling run lasts until the logic declares lock and 128 cycles more.
     - The settling run prints ``lock_cycle``, ``held_cycles`` and
       ``loss_of_lock_count`` at every corner: lock at cycle 197, 130 cycles held and no
       loss of lock at all three in the sign-off run of commit 02381b1.
   * - R8
     - The coarse range does not cover the extraction's slowdown.
     - Serious
     - Nothing to draw yet. f(511) at the cold crossing is printed for the re-centring.
     - ``make crossings`` (doc/design_notes/crossings.md).
   * - R9
     - The search never measures its end codes.
     - Moderate
     - The end code is counted, and failure needs a count more than 3 off.
     - Logic bench cases ``end_code_0_locks``, ``end_code_511_locks`` and
       ``end_code_0_fails``.
   * - R10
     - DIVIDE writes in manual mode were defined twice.
     - Moderate
     - In manual mode the write takes effect at the next divider restart and keeps the
       presets.
     - RTL test of the manual DIVIDE write, logic bench case ``manual_presets``.
   * - R11
     - The divider's first edge comes 4 DCO cycles after release.
     - Moderate
     - The model carries the measured release delay, and the divider is released on
       the falling reference edge.
     - The model bench's sweep at N = 8.
   * - R12
     - The model-row fault costs more than its budget.
     - Moderate
     - The budget is 40 minutes, and the model bench stays near 8 CPU minutes.
     - The model bench prints ``cpu_s``; CI's summed CPU is in the README.
   * - R13
     - Gear compensation assumed 5.1 LSB a unit.
     - Moderate
     - GAINS holds the unit in quarter LSB, set from the characterisation.
     - The model bench prints ``gear_step_lsb_01``, ``_12`` and ``_23``.
