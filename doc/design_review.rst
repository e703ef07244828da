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
     - Gear 2 uses 2 units with the 1 LSB step. With gears of 214 cycles and the band
       line's release step, gear 2 read 33 ps at slow, so its integral step is now half
       an LSB.
     - Fixed. The model bench prints ``gear2_pp_ps``: 26, 28 and 26 ps at typical, slow
       and fast (``signoff sim`` on commit 134ea81, limit 30 ps).
   * - DR3
     - The on/off switch's mean moves at each gear change, so 7 of 2,320 start cases
       took over 50 µs.
     - Serious
     - The integral moves by half the change in proportional current at each change.
     - Fixed in the logic. The model bench prints ``lock_time_us`` over its start-up
       sweep and ``rail_events``: 38.43 µs at every corner with gears of 214 cycles
       (``signoff sim`` on commit 134ea81), with 18 rail events.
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
       cycles. The noise bench solves the detector's sigma against the random part
       and the limit cycle in quadrature and prints the crossover and the peaking;
       ``tests/test_noise.py`` holds the known answer (12 ps rms and a 5 ps step give
       2.65 MHz) with a factor of 2 in sigma and in the step. The bench's first run
       at slow found no sigma that holds, because of the bias's flicker noise
       (``random_jitter`` in ``signoff/pending``).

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
       13). Met then. The whole run of the clean-clone CI run of commit 918f08f, on the
       repaired core, read +0.28, +1.44 and -0.25 LSB, so ``preset-error`` stands in
       ``signoff/pending`` again. On the extracted core: +0.14, +1.34 and -1.02 LSB
       (extraction notes, section 10.7).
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
       The two-run form has since left CI: the loop bench makes one whole transistor run
       a corner (R21).
   * - R4
     - The fine DAC window is closed before extraction (0.00606% against 0.006%).
     - Serious
     - Each divider unit is three units in series, which cuts the mismatch of the
       most significant branch (third recorded attempt).
     - The 30-sample ``finedac`` run. The dco bench reads the span at the slow
       corner's 400 MHz band (4.88% in a direct run).
       After the whole core was drawn, the core bench read 4.614% at slow on the
       extraction, so the nfet copy's input went from 36 to 35 fingers and the span rose
       to 4.738% there (extraction notes, sections 10.5 and 10.6).
   * - R5
     - The jitter figure came from about 38 time steps a DCO cycle.
     - Serious
     - The in-lock run keeps the 33 ps ceiling only if ten cycles agree within 1 ps
       with a run at 200 steps a cycle.
     - ``make timestep`` ran both at typical once (schematic): 5.42 ps p-p at the 33 ps
       ceiling (1,052 CPU s, 30,667 points) against 4.65 ps at 6.25 ps (2,964 CPU s,
       130,893 points), 0.77 ps apart, so the ceiling stays. With each setting from its
       own probe, trtol 3 gave 12.74 ps against 10.81 ps and was rejected, and trtol 2
       gave 11.42 ps against 10.79 ps, so the decks take trtol 2 (loop design notes,
       section 21).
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
       The in-lock run has since left CI. The whole transistor run judges the edge count
       over 64 cycles and in each period, and the correction sign, with the rest of R16.
   * - R7
     - The settling run ended before the logic could declare lock.
     - Serious
     - The settling run lasts until the logic declares lock and 128 cycles more.
     - The settling run prints ``lock_cycle``, ``held_cycles`` and
       ``loss_of_lock_count`` at every corner: lock at cycle 197, 130 cycles held and no
       loss of lock at all three in the sign-off run of commit 02381b1.
       The settling run with the logic declaring lock has since left CI (R21), and stays as
       ``make lock-fitted``. The logic's lock declaration is judged by the logic bench and
       the model.
   * - R8
     - The coarse range does not cover the extraction's slowdown.
     - Serious
     - After the ring was drawn and extracted alone, the band diode went from 8 to 7
       fingers and the always-on units from 80 to 78.
     - ``make crossings`` (doc/design_notes/crossings.md). With the drawn ring in the
       core (``bench/ring_in_core.py``) code 511 gives 918.0 MHz at ss, 1.71 V, -40 °C
       against the target of at least 880 MHz (844.4 MHz before), and code 0 gives
       372.2 MHz at ff, 1.71 V, 125 °C against at most 375 MHz (extraction notes,
       section 9). With the whole core drawn and extracted, the dco bench at slow reads
       1118.3 MHz at code 511 and puts 800 MHz at band 259 (extraction notes, section
       10.5). The crossings were not run again on the extracted core.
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

4. Review of the corners
========================

The build that held lock at the three corners was read whole, and one reviewer who had no part
in the plan read the same files and ran a DC deck of the copy chain and the dump follower at five
points of process, supply and temperature. Each finding is listed below with its test or run.
Unless a row says otherwise, its figures come from the schematic, in runs of the code of commit
29fc160 made outside CI (DCO core notes, sections 25 to 31; loop notes, section 19; model notes).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R14
     - The native follower's offset is a threshold (-107 to +148 mV over the crossings,
       9 mV of mismatch), so the hand-over reached 82.2 ps at ff, 1.71 V, 125 °C.
     - Serious
     - The follower's gate is driven by a five-transistor amplifier whose offset is its
       input pair's (w=8 l=4, two fingers a side), and the divider's terminal unit drains
       to the dump node too. The dump offset is -2.0 to -0.8 mV at the corners.
     - ``handover_ps`` 2.25, 2.76 and 2.35 ps at typical, slow and fast (row
       ``fine_handover``). Under mismatch at typical the offsets' spread over the 30
       samples times the slow corner's 1.07 ps/mV gives 4.13 ps. At the crossings 7.35 ps
       at ss, 1.71 V, -40 °C and 7.15 ps at ff, 1.71 V, 125 °C miss the 5 ps, after three
       recorded attempts (own gate line, follower, amplifier), so ``crossing-handover``
       stands in ``signoff/pending``. The in-lock run preset at a cell boundary at slow,
       the corner with the largest hand-over, is recorded in the loop notes, section 20.
   * - R15
     - The cells and proportional units were copies of other lengths, so the span moved
       1.43:1 over the crossings and fine_span and fine_step failed there.
     - Serious
     - Every copy is counted in fingers or stacks of its mirror's diode device. The
       proportional unit is one finger of the cell device on the cells' own line.
     - Span 4.652 to 4.901% and largest step 0.00518 to 0.00526% over the corners
       (finedac bench), and 4.756 to 5.063% and 0.00522 to 0.00552% over the four
       crossings, so ``crossing-fine-window`` left ``signoff/pending``. The proportional
       unit is 5.29, 5.33 and 5.23 LSB at typical, slow and fast.
   * - R16
     - The in-lock run counted N edges a divided period for any working divider and took
       jitter about a fitted period, so a drifting loop printed locked = 1.
     - Serious
     - ``locked`` needs settling within 136 cycles, a fine move of at least 3 LSB, 64·N ± 1
       edges over the last 64 cycles and N ± 1 in each, an error within ±20 ps of its mean
       over the last 32, both decisions in the last 16 and a correcting switch. Jitter is
       taken against the ideal period.
     - Tests in ``tests/test_loop_bench.py``: a drifting phase, a tenth of a unit of
       frequency error and a fine code that never moves each print 0, a held lock prints 1.
       The whole run printed locked = 1 at every corner, with 1024 edges, a fine move of
       8 LSB and a spread of 5.3 to 8.4 ps.
   * - R17
     - model_agreement compared the model with the fitted settling run, built from the
       same tables, while the whole transistor loop at fast settled 25.8% apart.
     - Serious
     - One whole transistor run a corner. The model starts from its measured start and
       preset errors.
     - ``settle_error_pct`` +12.5, +1.3 and -1.3% at typical, slow and fast against the
       whole transistor run (row ``model_agreement``). On the extracted core the model
       first settled 13.0, 37.5 and 30.3% later. With the held unit and the switch kick
       of R18 it settles -1.3, -9.1 and +14.7% from the transistor run (model notes,
       section 6).
   * - R18
     - The model's proportional unit was a static step.
     - Moderate
     - The characterisation measures the unit with bb toggling at the reference rate,
       driven by the detector, and the model takes it and the measured kick.
     - The loop bench prints the unit static and toggled: 204.3 and 195.1 kHz at
       typical, 207.0 and 185.3 kHz at slow, 212.4 and 223.4 kHz at fast. The model bench
       prints both at its two bands. On the extracted core the toggled unit falls to 0.78
       of the static step at slow (152.2 against 194.8 kHz). The loss is charge taken by
       the steering node at each rise of bb, so the model now adds the held unit while bb
       is high and a phase kick at each rise, (held - toggled) times 20 ns over the
       output frequency, both from the unit deck at the corner (model notes, section 6).
   * - R19
     - CI's longest run started ten minutes late, and CI would not fit fewer cores.
     - Moderate
     - The locked rows stand longest run first, and the loop bench has a budget of 75 CPU
       minutes a corner.
     - The loop bench took 1,359, 1,173 and 1,710 CPU s at typical, slow and fast in the
       clean-clone CI run of commit 918f08f, which took 34 minutes of wall time and 148 CPU
       minutes on 8 cores (README, section 2). ``loop-runtime`` stays in
       ``signoff/pending`` against the specification's aim of 30 minutes.
   * - R20
     - Mismatch is sampled at typical only, where the step has most room.
     - Moderate
     - ``scripts/fine_mismatch.py estimate`` adds the samples' largest deviation from the
       typical nominal to the worst corner's nominal step.
     - 0.005725% at fast, 0.000275% inside fine_step_mismatch (DCO core notes, section 30).

5. The revised plan, reviewed
=============================

One reviewer read the specification, the revised plan and the findings above, and worked cases
with small loop recurrences of the lock gear.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R21
     - A transistor settling run beside the in-lock run would cost 130 to 172 CPU minutes
       at fast.
     - Serious
     - One whole transistor run a corner, the release and 200 cycles. Static control lines
       are driven by the bridge with their kit cell's measured edge, after a one-off
       comparison (jitter 15.04 against 14.78 ps, settling 1520 ns in both).
     - Bench CPU 1,456, 1,159 and 1,751 s against the 75-minute budget, so no corner falls
       back to the in-lock run (loop notes, sections 16 to 19).
   * - R22
     - A run that stops when settled cannot measure its settling.
     - Serious
     - The run has a fixed length and is measured after it ends.
     - ``settle_ns`` 1440, 1600 and 1560 ns at typical, slow and fast.
   * - R23
     - A ±15 ps band let the limit cycle decide the settling time, so a faithful model
       missed 20% in about one CI run in four.
     - Serious
     - Settling is the last exit from ±40 ps about the mean of the last 64 cycles.
     - Tests keep a decay into ±40 ps and the ±12 ps offset cases; ``settle_error_pct``
       at every corner (R17).
   * - R24
     - A dead integral path still printed locked = 1.
     - Serious
     - ``locked`` needs the fine code to move at least 3 LSB from the preset.
     - The test with a fine code that never moves prints 0. The runs moved 8 LSB.
   * - R25
     - The amplifier of R14 had no room in 150 devices.
     - Serious
     - The divider's stacks of three units became stacks of two of the same gate area,
       which pays for the amplifier. The core holds 150 devices, with a ledger in the DCO
       core notes, section 27.
     - The finedac bench counts the core's devices: 150.

6. Review of the fine DAC's dither
==================================

The specification's later work, a delta-sigma dither of the fine DAC's two fractional bits, was
planned as a register-selected mode (GAINS[10], off at reset). A first-order or MASH 1-1
modulator at the reference rate would add its carry to the fine code in the lock gear, so that
the DAC's mean code follows the accumulator to a quarter LSB, and the mode would be judged in
the model. The plan was reviewed before any design, with a cycle-accurate recurrence of the lock
gear (proportional switch one cycle after the decision, DAC one cycle after that, one LSB about
0.98 ps a cycle) that gave the model's 9 to 10 ps peak-to-peak and a limit cycle of 6 to 8
cycles. Its findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DD1
     - In the lock gear the accumulator already swings four to five counts, a whole
       LSB, in every limit cycle, so the fine code toggles across the carry and its mean
       already resolves a quarter LSB. Over lock points a sixteenth of an LSB apart and
       units of 4.5 to 5.3 LSB, first-order dither moved the mean peak-to-peak by -0.3
       to +0.3 ps, raised the worst by up to 0.25 ps, and doubled the code changes (250
       to 512 in 1,000 cycles).
     - Moderate
     - The dither is not built. The gain it was planned for is already given by the
       limit cycle.
     - Not built; ``dither`` stands in ``signoff/pending``.
   * - DD2
     - The model places DCO edges on a 1 ps grid and prints whole picoseconds, so an
       effect of 0.3 ps cannot show. At a cell boundary, with the slow corner's
       hand-over kicks, the recurrence's worst peak-to-peak rose from 13.6 to 15.6 ps
       under dither. Code changes inside a cell carry no kick in the model.
     - Moderate
     - A dither would first need the model's jitter to 0.1 ps and kicks for changes
       inside a cell, measured by the finedac bench.
     - Not built.
   * - DD3
     - The jitter and spur rows bind on transistor runs, which would keep the mode off,
       so a user could select a mode that no binding run covers.
     - Serious
     - A transistor lock run with the mode on, at a cell boundary, would be needed
       before the mode is offered.
     - Not built.
   * - DD4
     - MASH 1-1 with a two-bit input still gives tones (6.25 MHz), a larger phase
       excursion (1.0 to 1.5 ps), 756 code changes in 1,000 cycles, and clips at code
       1022 without a loss of lock.
     - Minor
     - First order only.
     - Not built.
   * - DD5
     - GAINS[10] would not be read back, so the reset test could not see it.
     - Minor
     - Read the bit back and test it.
     - Not built.
   * - DD6
     - FAILED would keep dithering a frozen fraction, a 25 MHz line on the output.
     - Minor
     - Hold the modulator at zero while frozen.
     - Not built.
   * - DD7
     - A mean-code check passes a modulator that acts one cycle late or is never
       cleared.
     - Minor
     - Check the code cycle by cycle against a reference modulator.
     - Not built.

The review found the first-order modulator's own tones sound: about -61 dBc at 12.5 MHz for a
fraction of 1/4 or 3/4 and -66 dBc at 25 MHz for 1/2, none at 50 MHz, and under the limit cycle's
own lines of about -40 dBc in lock.

7. Review after the first sign-off
==================================

The signed-off build of commit 4e0c7ae was read again before the band line's filter was planned:
the noise bench was run again at slow and its variants recomputed with the bench's own
functions, the dither was worked with a noiseless recurrence of the lock gear, the detector and
prescaler were read for drawing, and small decks of the band diode and of junction leakage at
125 °C were run. A clean-clone CI of that commit was also run on another machine of the same
kind. The findings are given in the table below. R29 to R31, R33 and R34 belong to the dither
and to the drawing of the detector and prescaler, which are not built yet, and stand in
``signoff/pending`` under ``dither``, ``baton_bbpd`` and ``baton_prescaler``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R26
     - Random jitter was met only on the linearised estimate: 11.39 ps against 12 ps at
       slow, and 13.76 ps from the bench's own bang-bang recurrence of the same noise. The
       linear proportional gain was the unit toggled at 25 MHz, and the coarse DAC's
       units, the band diode and the bias reached the ring through an unfiltered vband_p.
     - Serious
     - A low-pass on the band line in baton_coarse_dac: 1 MΩ of ``res_high_po`` from the
       band diode to vband_p and 18.5 pF of low-Vt PMOS capacitance to vdd, with a
       transmission-gate bypass and its dummies driven by ``band_hold``. The bias lost
       its own filter and timer. The noise bench takes half the held unit as the gain
       with the charge lost at each rise of bb as a difference term, adds the detector's
       own noise, prints both figures, and gives no bias pole where none is needed.
     - The band bench's corner is 8.3, 7.4 and 9.5 kHz at typical, slow and fast
       (``band_corner``, at most 50 kHz). ``tests/test_noise.py`` checks the gain with a
       known held unit and rise loss, a swapped sign and a factor of two. In the
       clean-clone CI run of commit febf9a9 the noise bench at slow gives 1.74 ps
       linearised and 3.17 ps from the recurrence, against the plan's 4.5 ps, with a
       crossover of 4.71 MHz and 8.6 dB of peaking.
   * - R27
     - Manual mode never opened the bypass, so every transistor loop row would have been
       read on an unfiltered line; releasing at TRACK instead would have put the release
       step in the lock gear.
     - Serious
     - ``band_hold`` is high in OFF, SETTLE, RATIO, SEARCH and RESTART and falls at the
       loop's first release in either mode, whatever gear is preset. The loop bench runs
       the filtered line: its decks start with ``band_hold`` high and the line solved at
       its settled value, and the run's in-deck probe reads the DCO from 190 ns, after the
       line has settled from the deck's start (loop notes, section 22).
     - Logic bench cases ``cold_start_n8`` to ``cold_start_n16``, ``manual_gear_0`` to
       ``manual_gear_3``, ``frequency_step`` (loss of lock and search again),
       ``timeout_retries`` and the two calibration failures, with ``band_hold`` checked
       against the state in every cycle of every case (BATON control logic, section 9).
       The band bench's release step is 0.15, 0.20 and 0.41 LSB at typical, slow and fast
       (``band_release_step``, at most 2 LSB), and the loop bench prints the step it
       carries into the model (``release_step_lsb``, -0.08, +0.06 and -0.28 LSB). In the CI
       run of commit febf9a9 the loop locked at every corner on the filtered line.
   * - R28
     - The filter could not mend the coarse range's low end: f(0) was 467.7 MHz at ss,
       1.71 V, 125 °C with low R and C on the schematic core, and the search at N = 8 ended
       in calibration failure there.
     - Serious
     - 68 always-on units in place of 78.
     - ``make crossings`` on commit 490faa1 with the extracted core: f(0) 377.0 MHz at ss,
       1.71 V, 125 °C with low R and C, f(511) 919.2 MHz at ss, 1.71 V, -40 °C. The
       crossing rows of ``signoff/pending`` were rewritten from that run, and
       ``crossing-handover`` stands there (6.36 ps at ff, 1.71 V, 125 °C).
   * - R29
     - The arbiter-stack fault patches only the detector's schematic, so it would escape
       once the detector's layout is keyed.
     - Serious
     - The fault draws its slip into the layout script as well.
     - Not built: the detector is not drawn (``baton_bbpd`` in ``signoff/pending``).
   * - R30
     - The dither's sum of fine code and carry would wrap at the top rail.
     - Moderate
     - The sum saturates at 1023.
     - Not built (``dither`` in ``signoff/pending``).
   * - R31
     - The prescaler had no locked limits, and its row needed another bench's figure.
     - Moderate
     - Absolute rows a corner in the prescaler's locked limits.
     - The locked limits are copied; the prescaler's configuration is not built
       (``baton_prescaler`` in ``signoff/pending``).
   * - R32
     - The search's 4-cycle wait cannot settle 20 pF, and the path from reset to the lock
       gear took 43.3 µs.
     - Serious
     - The bypass is judged by the count error that the line's tail leaves in a 128-cycle
       count. The gears are 214 cycles each in place of 300, and gear 2's integral step is
       half an LSB, where every start-up case of the model still locks.
     - The band bench's count error is 0.085, 0.134 and 0.048 counts at typical, slow and
       fast (``band_count_error``, under a quarter count). The model bench's lock time from
       reset is 38.43 µs at every corner (CI run of commit febf9a9), and the logic bench's cold
       starts lock 38.44 µs after reset.
   * - R33
     - The dco bench's divider_top and the crossing deck judge the divider by two criteria.
     - Moderate
     - One criterion, every period right at both moduli over at least three periods.
     - Not built (``baton_prescaler`` in ``signoff/pending``).
   * - R34
     - The dither was set aside for a partial reason: with the band line filtered the
       limit cycle decides the lock gear's pattern.
     - Moderate
     - The mode is built and measured.
     - Not built (``dither`` in ``signoff/pending``).
   * - R35
     - The CI of commit 4e0c7ae failed on a slower machine of the same kind: its loop bench
       at fast passed the bench's 90-minute time-out.
     - Serious
     - The loop bench's run was cut (loop notes, section 21): the logic built for each run
       with its reset codes at the preset, the band lines bridged, the band search fitted,
       the probe folded into the run, a truncation tolerance of 2 and a run of 184 cycles
       after the step. The bench's time-out is 100 minutes a corner.
     - Half of commit 4e0c7ae's CPU was not reached after five attempts: side by side on
       one machine the loop bench of commit a67d0b4 took 1,220 and 1,557 CPU s at typical
       and fast against 1,814 and 2,238 s for 4e0c7ae, 67% and 70% (loop notes, sections
       21.6 and 22.4). ``loop-runtime`` stays in ``signoff/pending`` with CI's wall time,
       summed CPU and each corner's loop CPU, which the README records.
   * - R36
     - The constraints took bb 0.73 ns after the clk port's crossing at fast; it arrives
       0.30 ns after.
     - Minor
     - bb counts from the clk port's edge, minimum from ``bb_arrival_fast``.
     - ``bb_arrival_fast``; hold slack 0.120, 0.095 ns (CI of 75141f6).
