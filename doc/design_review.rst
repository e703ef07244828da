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
     - Loop bench at typical prints ``locked``, ``longest_run`` and
       ``loss_of_lock_count`` (1, 57 and 0 in the sign-off run). The RTL test checks
       the flag at exactly 128 and not at 127. The model sweep of steps against
       preset errors is not built.
   * - DR2
     - Gear 2 with one unit and a 1 LSB integral step keeps ±42 to ±98 ps, so runs of
       32 appear later in the lock gear.
     - Serious
     - Gear 2 uses 2 units with the 1 LSB step.
     - RTL test checks the gear 2 gains. The model's start-up sweep is not built.
   * - DR3
     - The on/off switch's mean moves at each gear change, so 7 of 2,320 start cases
       took over 50 µs.
     - Serious
     - The integral moves by half the change in proportional current at each change.
     - RTL test checks the size and sign of each move (230, 60 and 10 quarter LSB at
       5.0 LSB a unit). The model's lock-time sweep is not built.
   * - DR4
     - At N = 10 the divided clock is high 4 or 6 cycles of 10, so a slipping loop
       drifts, and 121 of 1,080 start cases never locked.
     - Serious
     - The divider is restarted on a reference edge before acquisition.
     - The divider bench prints the high time for each N. The restart is held in the
       RTL and the divider. The model's sweep over N is not built.
   * - DR5
     - A fine rail during acquisition moves the band and leaves a 1.9% step.
     - Serious
     - The fine code saturates during acquisition and the band never moves there.
     - RTL test checks saturation at both rails. The band search and the model's rail
       count are not built.
   * - DR6
     - A slipping loop passes the rule "no run over 8", so a DIVIDE write from 16 to 15
       leaves STATUS locked at the wrong frequency.
     - Serious
     - A DIVIDE write restarts at the search, and lock needs a frequency count.
     - Not built: lock detection and the register block.
   * - DR7
     - With a detector offset of 11 ps the error never stays within ±15 ps of zero, so
       settling has no value.
     - Serious
     - Settling is measured about the run's own mean over its last 64 cycles.
     - ``tests/test_measure.py`` checks a decay to +12 ps and to -12 ps. The model runs
       with offsets are not built.
   * - DR8
     - The coarse range was sized where process and temperature cancel, so N = 8, 9 and
       13 to 16 would be unreachable at the crossings.
     - Serious
     - About 80 always-on units, range targets at the crossings, and the divider must
       count the DCO's top frequency.
     - The ``dco`` bench prints ``f_min_mhz``, ``f_max_mhz``, the largest step and the
       divider margin at each corner. The crossing runs are recorded in the datasheet.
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
       ``step_max_pct``, and the device count of ``baton_dco_core``.
   * - DR11
     - The benches add up to about 144 CPU minutes, over CI's aim.
     - Moderate
     - Unit arrays as ``m`` instances, the circuit fault on the model, the slow loop
       timed once.
     - The loop bench prints ``cpu_s`` and ``timesteps`` at each corner. CI's wall time
       is recorded in the README.
   * - DR12
     - The limit cycle and bandwidth did not follow from the gains. With 5 ps rms at
       the detector the crossover is 5 to 7 MHz with 10 dB of peaking.
     - Moderate
     - The limit cycle is taken from the loop runs and the noise script solves the
       detector gain against its own jitter.
     - The loop bench prints ``jitter_pp_ps``. The noise script is not built.

2. Second review
================

A second reading of the plan gave the case below. It held for the plan.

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
     - A timer starts on entering the lock gear. Without lock in time the search
       repeats in automatic mode, and calibration failure is reported after a set
       number of attempts.
     - Not built: the sequencer. The rule stands in ``signoff/pending`` under
       ``acquisition-timeout``.
