# Sign-off runs

Earlier sign-off runs of the loop and their figures, kept as the README showed them before a
later clean-clone run replaced its results table. Every figure below comes from the schematic
with junction areas and estimated wire loads. Section 1 covers the runs of the two-run loop bench
up to commit fa51989, and section 2 the last run of that bench, on commit e746271, before the
loop bench became one whole transistor run a corner and the DCO core was repaired.

## 1. Runs of commits 02381b1 to fa51989


The table below was made by `scripts/results_table.py` from the `spec/values.csv` of one
`signoff run signoff/baton.toml`, run by `.ci/run` on a clean clone of commit 02381b1, at the
typical (tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, -40 °C,
low R and C) corners. Each value is the worst over the corners and samples that its row names.
The loop rows come from the loop bench's two runs: the settling run with a fitted oscillator and
divider, and the 64-cycle in-lock run with every block as transistors. Every circuit figure
comes from the schematic with junction areas and estimated wire loads. No block of the loop is
drawn yet.

| Row | Limit | Value | Unit | Where | From | Status | Run |
|---|---|---|---|---|---|---|---|
| coarse_low | ≤ 400 | 318.6 | MHz | fast | schematic | met | `dco` bench, signoff run |
| coarse_high | ≥ 800 | 1156 | MHz | slow | schematic | met | `dco` bench, signoff run |
| coarse_step | ≤ 1.5 | 0.7134 | % | fast | schematic | met | `dco` bench, signoff run |
| fine_span | ≥ 4.6 | 4.82 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_step | ≤ 0.006 | 0.005647 | % | fast | schematic | met | `dco` bench, signoff run |
| divider_top | ≥ 0 | 105.6 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_monotonic | ≥ 0 | 0.004581 | % | typical sample 15 | schematic | met | `finedac` bench, signoff run |
| fine_step_mismatch | ≤ 0.006 | 0.005573 | % | typical sample 8 | schematic | met | `finedac` bench, signoff run |
| detector_offset | ≥ -15 and ≤ 15 | 3.754 | ps | typical sample 11 | schematic | met | `detector` bench, signoff run |
| detector_offset_corners | ≥ -15 and ≤ 15 | -0.0836 | ps | typical | schematic | met | `detector` bench, signoff run |
| lock_typical | ≥ 1 | 1 |  | typical | schematic | met | `loop` bench, settling and in-lock runs, signoff run |
| lock_corners | ≥ 1 | 1 |  | typical | schematic | met | `loop` bench, settling and in-lock runs, signoff run |
| jitter_pp | ≤ 40 | 28.13 | ps | fast | schematic | met | `loop` bench, in-lock run, signoff run |
| reference_spur | ≤ -32 | -67.02 | dBc | fast | schematic | met | `loop` bench, in-lock run, signoff run |
| reference_spur_stretch (stretch) | ≤ -35 | -67.02 | dBc | fast | schematic | met | `loop` bench, in-lock run, signoff run |
| power | ≤ 14 | 4.389 | mW | typical | schematic | met | `loop` bench, in-lock run, signoff run |
| model_agreement | ≥ -20 and ≤ 20 | -2.857 | % | fast | schematic | met | `loop` bench, model against the settling run, signoff run |
| lock_time | ≤ 50 | 43.55 | us | typical | model | met | `model` bench, signoff run |
| random_jitter | ≤ 12 | not measured | ps | | | pending | |
| random_jitter_stretch (stretch) | ≤ 9 | not measured | ps | | | pending | |
| logic_bench | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| logic_reset | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| flow_violations | ≤ 0 | not measured |  | | | pending | |
| flow_setup_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_setup_fast | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_fast | ≥ 0 | not measured | ns | | | pending | |
| fine_handover | ≤ 5 | 33.21 | ps | slow | schematic | unmet | `finedac` bench, signoff run |

The verdict of that run was SIGNOFF FAIL for one reason only: lock_typical, lock_corners and
jitter_pp were met, so their rows in `signoff/pending` had to go. They were removed after the
run, and every other failure of the run stands in `signoff/pending`. That code did not land,
because CI ran past its 120 minutes. The commits since then cut the benches' CPU time, keep the
loop decks' operating point from gmin stepping, read the preset's fine slope across a cell, and
judge the correction sign about the loop's lock point (section 3 and the loop design notes,
sections 11 and 12). Their clean-clone CI run is described below the loop table.

The loop figures of that run at each corner are given below.

| Corner | settle_locked | lock_cycle | inlock_locked | edge counts | correction_sign | preset_error_lsb | start_error_ps | jitter_pp_ps | spur_dbc | power_mw | settle_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1 | 197 | 1 | 16 to 16 | +1 | -0.62 | +2.2 | 16.2 | -73.4 | 4.39 | -1.9 |
| slow | 1 | 197 | 1 | 16 to 16 | +1 | +1.34 | -10.5 | 12.7 | -71.7 | 4.42 | +1.8 |
| fast | 1 | 197 | 1 | 16 to 16 | +1 | +1.56 | -20.3 | 28.1 | -67.0 | 4.47 | -2.9 |

- The settling runs declared lock 197 cycles after the 200 ps step at every corner, with no
  loss of lock, and the loop model settled within 2.9% of them.
- The in-lock runs held lock at every corner. Two bench faults had kept them from it in the
  previous sign-off run: the deck's operating point was solved before the logic had driven its
  pins, and the start phase ignored the preset's correction (doc/design_notes/loop.md,
  section 9).
- The preset error is over the ±1 LSB of finding R2 at slow and fast (+1.34 and +1.56 LSB), and
  the pull-in from it and from the start error sets most of the 28.1 ps at fast.
- The model bench locks every start case at 43.55 µs at each corner, against the 50 µs limit.
- The fine DAC's hand-over kick is 4.8 ps at typical, 33.2 ps at slow and 9.3 ps at fast
  against the project's own 5 ps row.

A clean-clone `.ci/run` of commit ecdc782 (empty HOME) ended SIGNOFF OPEN: spec checks 5,619 s
(19 of 26 items passed, every failure in `signoff/pending`) and the two planted faults caught in
401 s. It took 101 minutes of wall time and 330 CPU minutes (user and system, /usr/bin/time) on
8 cores, shared for its first hour with three whole-loop runs at nice 10. Its loop figures are
below.

| Corner | settle_locked | lock_cycle | inlock_locked | edge counts | correction_sign | preset_error_lsb | start_error_ps | jitter_pp_ps | spur_dbc | power_mw | settle_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1 | 197 | 1 | 16 to 16 | +1 | -0.64 | +5.8 | 21.7 | -71.6 | 4.39 | -1.9 |
| slow | 1 | 197 | 1 | 16 to 16 | +1 | +0.13 | -7.2 | 13.3 | -74.0 | 4.42 | +1.8 |
| fast | 1 | 197 | 1 | 16 to 16 | +1 | +1.80 | -20.9 | 34.8 | -63.3 | 4.47 | -2.0 |

The dco, finedac (33 runs) and model benches took 26, 38 and 19 CPU minutes in that run, and
the detector's 33 runs 12 minutes of wall time summed over its runs. The loop bench took 4,105,
3,515 and 5,036 CPU s at typical, slow and fast.

Since then the fine DAC's dumped branches drain to a node that a native follower holds at vring
(finding R1, DCO core design notes, section 24), the loop decks start from the pins' levels after
the preset writes (finding R2, loop design notes, section 13), and the transistor decks use KLU
with the settling run beside the in-lock run (section 14 there). A clean-clone CI run of commit
fa51989 with those changes gave the loop figures below, all from the schematic. Its dco and model
benches stopped on a fault of the new bench runner, which merged ngspice's two output streams
into one file (mended in commit b5fdd1f), so that run was stopped after its spec checks and gave
no verdict.

| Corner | settle_locked | lock_cycle | inlock_locked | edge counts | correction_sign | preset_error_lsb | start_error_ps | jitter_pp_ps | spur_dbc | power_mw | settle_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1 | 197 | 1 | 16 to 16 | +1 | +0.21 | -9.2 | 14.1 | -67.8 | 4.42 | +5.1 |
| slow | 1 | 197 | 1 | 16 to 16 | +1 | -0.61 | +3.3 | 22.5 | -85.4 | 4.46 | +8.3 |
| fast | 1 | 229 | 1 | 16 to 16 | +1 | +0.45 | +9.1 | 27.8 | -81.1 | 4.50 | -7.6 |

The loop bench took 3,571, 2,944 and 4,359 CPU s there (in-lock run 2,180, 1,763 and 2,658 s),
and its fast corner 68 minutes of wall time. The finedac bench on the schematic gives a hand-over
of 3.52, 4.16 and 3.04 ps at typical, slow and fast with the follower (runs outside CI).

Runs outside CI (schematic, `signoff sim`):

- `make timestep` (typical, before the changes above): 5.42 ps p-p at the 33 ps step ceiling and
  4.65 ps at 200 steps a DCO cycle. A second run with ngspice's trtol raised from 1 to 7 gave
  13.13 ps against 4.53 ps, so the decks keep trtol 1.
- `make handover-lock` (typical, before the changes above): the in-lock run preset 4 LSB below a
  fine cell boundary locked, with 49.0 ps p-p over its pull-in.
- `make lock-corners` on commit fa51989, beside CI runs: the whole transistor loop from a 200 ps
  step locked at typical, settled in 1,980 ns with no loss of lock, and gave 14.0 ps p-p,
  -69.8 dBc, 4.42 mW and 800.000 MHz, with the loop model within 1.0% of its settling time
  (loop deck 5,092 CPU s, 171,637 points). At slow it settled in 2,520 ns and gave 12.3 ps p-p,
  -76.0 dBc and 4.46 mW, with the model within 5.6% (4,122 CPU s, 156,980 points). At fast it
  settled in 1,860 ns and gave 18.0 ps p-p, -69.7 dBc and 4.50 mW (6,415 CPU s, 191,878 points),
  but the loop model settled in 2,340 ns, 25.8% longer, outside the 20% of model_agreement; the
  fitted settling run of the CI run of fa51989 took 2,380 ns at fast, so the model and the fitted
  stand-ins agree with each other there but not with the transistor loop, for a reason not yet
  found (`lock-corners` in `signoff/pending`). On commit
  ecdc782 only the slow corner had finished (2,320 ns, 16.2 ps p-p).
- `scripts/crossings.py --bench finedac` with the dump follower: the hand-over is 3.8, 82.2, 5.3
  and 2.8 ps at slow_cold, fast_hot, slow_low_rc and fast_high_rc (crossings design notes,
  section 5.3). At ff, 1.71 V, 125 °C the follower's gate-source voltage falls to -0.16 V.
- `make ring-extraction`: the drawn ring with its supply source runs at 0.85 to 0.89 of the
  schematic's frequency at equal current. In the core at ss, 1.71 V, -40 °C, code 511 gives
  843.5 MHz with the drawn ring against 990.2 MHz with the schematic ring, under the 880 MHz
  re-centring target, and the fine span at slow holds (4.85% at the 800 MHz band, 4.93% at the
  400 MHz band). A band diode of 7 fingers with 78 base units is proposed and not yet applied
  (doc/design_notes/extraction.md, section 8).

The lock transient in `doc/lock_typical.png` was drawn by `scripts/plot_lock.py` from the typical
run of `make lock-corners` above. The coarse tuning curves in `doc/dco_tuning.png` are from an
earlier core and have not been made again.

## 2. Run of commit e746271

The table below was made by `scripts/results_table.py` from the `spec/values.csv` of one
`signoff run signoff/baton.toml`, run by `.ci/run` on a clean clone of commit e746271 with an
empty HOME, at the typical (tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast
(ff, 1.89 V, -40 °C, low R and C) corners. Each value is the worst over the corners and samples
that its row names. Every circuit figure comes from the schematic with junction areas and
estimated wire loads, because no block of the loop is drawn yet. The loop rows come from the loop
bench's two runs at each corner: a settling run from a 200 ps step with a fitted oscillator and
divider, and a 64-cycle in-lock run with every block as transistors. The run ended SIGNOFF OPEN
(20 of 26 spec items passed, every failure in `signoff/pending`, both planted faults caught).

| Row | Limit | Value | Unit | Where | From | Status | Run |
|---|---|---|---|---|---|---|---|
| lock_typical | ≥ 1 | 1 |  | typical | schematic | met | `loop` bench, settling and in-lock runs, signoff run |
| lock_corners | ≥ 1 | 1 |  | typical | schematic | met | `loop` bench, settling and in-lock runs, signoff run |
| jitter_pp | ≤ 40 | 27.81 | ps | fast | schematic | met | `loop` bench, in-lock run, signoff run |
| reference_spur | ≤ -32 | -67.81 | dBc | typical | schematic | met | `loop` bench, in-lock run, signoff run |
| reference_spur_stretch (stretch) | ≤ -35 | -67.81 | dBc | typical | schematic | met | `loop` bench, in-lock run, signoff run |
| power | ≤ 14 | 4.418 | mW | typical | schematic | met | `loop` bench, in-lock run, signoff run |
| model_agreement | ≥ -20 and ≤ 20 | 8.257 | % | slow | schematic | met | `loop` bench, model against the settling run, signoff run |
| lock_time | ≤ 50 | 43.55 | us | typical | model | met | `model` bench, signoff run |
| random_jitter | ≤ 12 | not measured | ps | | | pending | |
| random_jitter_stretch (stretch) | ≤ 9 | not measured | ps | | | pending | |
| logic_bench | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| logic_reset | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| flow_violations | ≤ 0 | not measured |  | | | pending | |
| flow_setup_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_setup_fast | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_fast | ≥ 0 | not measured | ns | | | pending | |
| coarse_low | ≤ 400 | 318.7 | MHz | fast | schematic | met | `dco` bench, signoff run |
| coarse_high | ≥ 800 | 1156 | MHz | slow | schematic | met | `dco` bench, signoff run |
| coarse_step | ≤ 1.5 | 0.7125 | % | fast | schematic | met | `dco` bench, signoff run |
| fine_span | ≥ 4.6 | 4.824 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_step | ≤ 0.006 | 0.005651 | % | fast | schematic | met | `dco` bench, signoff run |
| divider_top | ≥ 0 | 105.6 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_monotonic | ≥ 0 | 0.004584 | % | typical sample 15 | schematic | met | `finedac` bench, signoff run |
| fine_step_mismatch | ≤ 0.006 | 0.005575 | % | typical sample 8 | schematic | met | `finedac` bench, signoff run |
| detector_offset | ≥ -15 and ≤ 15 | 3.754 | ps | typical sample 11 | schematic | met | `detector` bench, signoff run |
| detector_offset_corners | ≥ -15 and ≤ 15 | -0.0836 | ps | typical | schematic | met | `detector` bench, signoff run |
| fine_handover | ≤ 5 | 4.164 | ps | slow | schematic | met | `finedac` bench, signoff run |

The loop bench's figures at each corner are given below. The settling run declares lock through
the logic and holds it 128 cycles more, and the in-lock run counts DCO edges in each divided
period and judges the correction's sign about the loop's lock point.

| Corner | settle_locked | lock_cycle | inlock_locked | edge counts | correction_sign | preset_error_lsb | start_error_ps | jitter_pp_ps | spur_dbc | power_mw | settle_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1 | 197 | 1 | 16 to 16 | +1 | +0.21 | -9.2 | 14.1 | -67.8 | 4.42 | +5.1 |
| slow | 1 | 197 | 1 | 16 to 16 | +1 | -0.61 | +3.3 | 22.5 | -85.4 | 4.46 | +8.3 |
| fast | 1 | 229 | 1 | 16 to 16 | +1 | +0.45 | +9.1 | 27.8 | -81.1 | 4.50 | -7.6 |

The model agreement above compares the loop model with the fitted settling run, whose
oscillator comes from the same tables as the model. Against the whole transistor loop
(`make lock-corners` on commit fa51989, the same circuits) the model settled 1.0% and 5.6% off
at typical and slow and 25.8% off at fast, outside the specification's 20%
(`lock-corners` in `signoff/pending`, doc/design_notes/signoff_runs.md).

The run took 64.7 minutes of wall time and 226 CPU minutes (user and system of its own
processes, /usr/bin/time) on 8 cores, which three other workers' ngspice runs shared with it
throughout. The spec checks took 3,549 s and the planted faults 282 s. The loop bench took
2,747, 2,349 and 3,338 CPU s at typical, slow and fast, the dco bench 408, 374 and 391 s, the
finedac bench 111, 104 and 132 s at the corners, and the model bench 240, 233 and 263 s.

The lock transient in `doc/lock_typical.png` was drawn by `scripts/plot_lock.py` from the
typical run of `make lock-corners` on commit fa51989. The coarse tuning curves in
`doc/dco_tuning.png` are from an earlier core and have not been made again.

## 3. Run of commit 918f08f


The table below was made by `scripts/results_table.py` from the `spec/values.csv` of one
`signoff run signoff/baton.toml`, run by `.ci/run` on a clean clone of commit 918f08f with an
empty HOME, at the typical (tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast
(ff, 1.89 V, -40 °C, low R and C) corners. Each value is the worst over the corners and samples
that its row names. Every circuit figure comes from the schematic with junction areas and
estimated wire loads, because no block of the loop is drawn yet. The loop rows come from one
whole transistor run at each corner, every analog block as transistors, from a 200 ps phase step
at the divider's release through 200 reference cycles, with the in-lock figures read over the
last 64. The run ended SIGNOFF OPEN (20 of 26 spec items passed, every failure in
`signoff/pending`, both planted faults caught).

| Row | Limit | Value | Unit | Where | From | Status | Run |
|---|---|---|---|---|---|---|---|
| lock_typical | ≥ 1 | 1 |  | typical | schematic | met | `loop` bench, whole transistor run, signoff run |
| lock_corners | ≥ 1 | 1 |  | typical | schematic | met | `loop` bench, whole transistor run, signoff run |
| jitter_pp | ≤ 40 | 17.52 | ps | fast | schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur | ≤ -32 | -67.87 | dBc | fast | schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur_stretch (stretch) | ≤ -35 | -67.87 | dBc | fast | schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| power | ≤ 14 | 4.634 | mW | typical | schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| model_agreement | ≥ -20 and ≤ 20 | 12.5 | % | typical | schematic | met | `loop` bench, model against the whole transistor run, signoff run |
| lock_time | ≤ 50 | 43.55 | us | typical | model | met | `model` bench, signoff run |
| random_jitter | ≤ 12 | not measured | ps | | | pending | |
| random_jitter_stretch (stretch) | ≤ 9 | not measured | ps | | | pending | |
| logic_bench | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| logic_reset | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| flow_violations | ≤ 0 | not measured |  | | | pending | |
| flow_setup_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_setup_fast | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_fast | ≥ 0 | not measured | ns | | | pending | |
| coarse_low | ≤ 400 | 346.4 | MHz | fast | schematic | met | `dco` bench, signoff run |
| coarse_high | ≥ 800 | 1243 | MHz | slow | schematic | met | `dco` bench, signoff run |
| coarse_step | ≤ 1.5 | 0.811 | % | fast | schematic | met | `dco` bench, signoff run |
| fine_span | ≥ 4.6 | 4.762 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_step | ≤ 0.006 | 0.00544 | % | fast | schematic | met | `dco` bench, signoff run |
| divider_top | ≥ 0 | 92 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_monotonic | ≥ 0 | 0.004245 | % | typical sample 10 | schematic | met | `finedac` bench, signoff run |
| fine_step_mismatch | ≤ 0.006 | 0.005713 | % | typical sample 12 | schematic | met | `finedac` bench, signoff run |
| detector_offset | ≥ -15 and ≤ 15 | 3.754 | ps | typical sample 11 | schematic | met | `detector` bench, signoff run |
| detector_offset_corners | ≥ -15 and ≤ 15 | -0.0836 | ps | typical | schematic | met | `detector` bench, signoff run |
| fine_handover | ≤ 5 | 2.76 | ps | slow | schematic | met | `finedac` bench, signoff run |

The loop bench's figures at each corner are given below. `locked` is 1 only when the error
settles within 136 cycles, the fine code moves at least 3 LSB, the last 64 cycles hold 64·N ± 1
DCO edges and N ± 1 in each period, the error stays within ±20 ps of its mean over the last 32,
both decisions appear in the last 16 and the switch's correction opposes the error. Settling is
the last exit from ±40 ps about the mean of the last 64 cycles, and the model starts from the
run's measured start and preset errors. Jitter is taken against the ideal period.

| Corner | locked | settle_ns | model (ns) | settle_error_pct | preset_error_lsb | fine move (LSB) | edges | spread (ps) | jitter_pp_ps | spur_dbc | power_mw | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1 | 1440 | 1620 | +12.5 | +0.28 | 8 | 1024 | 7.2 | 17.4 | -70.6 | 4.63 | 1,359 |
| slow | 1 | 1600 | 1620 | +1.3 | +1.44 | 8 | 1024 | 5.3 | 14.2 | -75.1 | 4.71 | 1,173 |
| fast | 1 | 1560 | 1540 | -1.3 | -0.25 | 8 | 1024 | 8.4 | 17.5 | -67.9 | 4.69 | 1,710 |

The proportional unit measured with bb toggling at the reference rate was 195.1, 185.3 and
223.4 kHz at typical, slow and fast (static 204.3, 207.0 and 212.4 kHz), and the finedac bench's
cell hand-over 2.25, 2.76 and 2.35 ps. The preset error at slow (+1.44 LSB) is over the ±1 LSB
of design review finding R2 (`preset-error` in `signoff/pending`).

The run took 33.8 minutes of wall time and 148 CPU minutes (user and system of its own
processes, /usr/bin/time) on 8 cores, which up to two other workers' runs shared with it. The
spec checks took 1,731 s and the planted faults 269 s. The loop bench took 1,359, 1,173 and
1,710 CPU s at typical, slow and fast, the dco bench 298, 244 and 425 s, the finedac bench 80, 54
and 139 s at the corners and 1,686 s over its 30 samples, and the model bench 195, 179 and 246 s.

The lock transient in `doc/lock_typical.png` was drawn by `scripts/plot_lock.py` from the whole
run at typical of commit fa2e044, before the DCO core's repair. The coarse tuning curves in
`doc/dco_tuning.png` are from an earlier core and have not been made again.

## 4. Runs of commits f72dde3, 4914efb and de395ce

These were the first clean-clone CI runs with the DCO core extracted in every bench. The run of
commit f72dde3 took 37.0 minutes of wall time and 150.5 CPU minutes, with baton SIGNOFF OPEN
(19 of 26 spec items, both faults caught) and baton_dco_core SIGNOFF PASS. Commit 4914efb
changed only the layout script's form (two procedures for repeated rows, with the same extracted
netlist) and the ring's extraction script, and its run gave the same results table to the last
digit in 34.5 minutes and 143.5 CPU minutes. README section 2 is made from the second.
Commit de395ce changed only the form of the layout script's port labels (the ring's ports drawn
by the core's pin procedure, with the same extracted netlist). Its clean-clone run gave the same
results table in 34.9 minutes of wall time and 141.7 CPU minutes, with baton SIGNOFF OPEN and
baton_dco_core SIGNOFF PASS.

## 5. Run of commit 4914efb, as the README showed it

The README's results were made from this run until the noise bench, the OpenROAD flow, the bias's
filter and the model's held unit were added. Its text and tables are kept below as they stood.

The table below was made by `scripts/results_table.py` from the `spec/values.csv` of the two
sign-off runs that `.ci/run` made on a clean clone of commit 4914efb with an empty HOME,
`signoff run signoff/baton.toml` and `signoff run signoff/baton_dco_core.toml`, at the typical
(tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R
and C) corners. Each value is the worst over the corners and samples that its row names. The
column "From" says what was simulated. The DCO core is its drawn layout's capacitance-only
extraction in every bench (parallel fingers merged, `make extracted`), and every other analog
block is its schematic with junction areas and estimated wire loads. The loop rows come from one
whole transistor run at each corner, from a 200 ps phase step at the divider's release through
200 reference cycles, with the in-lock figures read over the last 64. The PLL's run ended
SIGNOFF OPEN (19 of 26 spec items passed, every failure in `signoff/pending`, both planted faults
caught), and the drawn core's run SIGNOFF PASS (DRC clean in both decks, LVS match of 150
devices, core_fine_span met at every corner, the planted layout fault caught by LVS).

| Row | Limit | Value | Unit | Where | From | Status | Run |
|---|---|---|---|---|---|---|---|
| lock_typical | ≥ 1 | 1 |  | typical | extracted core, schematic | met | `loop` bench, whole transistor run, signoff run |
| lock_corners | ≥ 1 | 1 |  | typical | extracted core, schematic | met | `loop` bench, whole transistor run, signoff run |
| jitter_pp | ≤ 40 | 15.8 | ps | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur | ≤ -32 | -68.89 | dBc | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur_stretch (stretch) | ≤ -35 | -68.89 | dBc | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| power | ≤ 14 | 5.11 | mW | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| model_agreement | ≥ -20 and ≤ 20 | 37.5 | % | slow | extracted core, schematic | unmet | `loop` bench, model against the whole transistor run, signoff run |
| lock_time | ≤ 50 | 43.55 | us | typical | model of the extracted core | met | `model` bench, signoff run |
| random_jitter | ≤ 12 | not measured | ps | | | pending | |
| random_jitter_stretch (stretch) | ≤ 9 | not measured | ps | | | pending | |
| logic_bench | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| logic_reset | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| flow_violations | ≤ 0 | not measured |  | | | pending | |
| flow_setup_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_setup_fast | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_fast | ≥ 0 | not measured | ns | | | pending | |
| coarse_low | ≤ 400 | 293.7 | MHz | fast | extracted core, schematic | met | `dco` bench, signoff run |
| coarse_high | ≥ 800 | 1118 | MHz | slow | extracted core, schematic | met | `dco` bench, signoff run |
| coarse_step | ≤ 1.5 | 0.6566 | % | fast | extracted core, schematic | met | `dco` bench, signoff run |
| fine_span | ≥ 4.6 | 4.854 | % | slow | extracted core, schematic | met | `dco` bench, signoff run |
| fine_step | ≤ 0.006 | 0.005608 | % | fast | extracted core, schematic | met | `dco` bench, signoff run |
| divider_top | ≥ 0 | 112.8 | % | slow | extracted core, schematic | met | `dco` bench, signoff run |
| fine_monotonic | ≥ 0 | 0.004423 | % | typical sample 14 | extracted core | met | `finedac` bench, signoff run |
| fine_step_mismatch | ≤ 0.006 | 0.005877 | % | typical sample 22 | extracted core | met | `finedac` bench, signoff run |
| detector_offset | ≥ -15 and ≤ 15 | 3.754 | ps | typical sample 11 | schematic | met | `detector` bench, signoff run |
| detector_offset_corners | ≥ -15 and ≤ 15 | -0.0836 | ps | typical | schematic | met | `detector` bench, signoff run |
| fine_handover | ≤ 5 | 3.929 | ps | slow | extracted core | met | `finedac` bench, signoff run |
| core_fine_span | ≥ 4.6 | 4.738 | % | slow | extracted core | met | `core` bench, signoff run |

The loop bench's figures at each corner are given below. `locked` is 1 only when the error
settles within 136 cycles, the fine code moves at least 3 LSB, the last 64 cycles hold 64·N ± 1
DCO edges and N ± 1 in each period, the error stays within ±20 ps of its mean over the last 32,
both decisions appear in the last 16 and the switch's correction opposes the error. Settling is
the last exit from ±40 ps about the mean of the last 64 cycles, and the model starts from the
run's measured start and preset errors. Jitter is taken against the ideal period.

| Corner | locked | preset band | settle_ns | model (ns) | settle_error_pct | preset_error_lsb | fine move (LSB) | edges | spread (ps) | jitter_pp_ps | spur_dbc | power_mw | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1 | 237 | 1540 | 1740 | +13.0 | +0.14 | 9 | 1024 | 7.4 | 15.8 | -68.9 | 5.11 | 1,417 |
| slow | 1 | 259 | 1760 | 2420 | +37.5 | +1.34 | 8 | 1024 | 4.3 | 13.6 | -75.3 | 5.17 | 1,163 |
| fast | 1 | 222 | 1320 | 1720 | +30.3 | -1.02 | 8 | 1024 | 7.6 | 13.7 | -73.3 | 5.18 | 1,707 |

The loop locks at every corner on the extracted core. The loop model settles later than the
transistor run at slow and fast, outside model_agreement's 20%, because the transistor run is
more damped after its first swing (layout and extraction notes, section 10.7), and the preset
error is over the ±1 LSB of design review finding R2 at slow and fast (`preset-error`). The
proportional unit measured with bb toggling at the reference rate was 169.5, 152.2 and 182.5 kHz
at typical, slow and fast (static 185.5, 194.8 and 193.6 kHz), and the finedac bench's cell
hand-over 2.69, 3.93 and 3.19 ps.

The CI run took 34.5 minutes of wall time and 143.5 CPU minutes (user and system of its own
processes, /usr/bin/time) on 8 cores, which no other run shared. The PLL's spec checks took
1,722 s and its planted faults 254 s, and the drawn core's checks about 80 s. The loop bench took
1,417, 1,163 and 1,707 CPU s at typical, slow and fast, the dco bench 277, 244 and 318 s, the
finedac bench 84, 61 and 142 s at the corners and 1,366 s over its 30 samples, the model bench
201, 192 and 233 s, and the core bench 43, 35 and 41 s.

## 6. Run of commit dfe7166, as the datasheet showed it

The datasheet's results were made from this run until the band line's filter, the 68 always-on
units, gears of 214 cycles and the shorter loop run were added. Its text and tables are kept
below as they stood.

The table below was made by `scripts/results_table.py` from the `spec/values.csv` of the two
sign-off runs that `.ci/run` made on a clean clone of commit dfe7166 with an empty HOME,
`signoff run signoff/baton.toml` and `signoff run signoff/baton_dco_core.toml`, at the typical
(tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R
and C) corners. Each value is the worst over the corners and samples that its row names, and the
column "From" says what was simulated. The DCO core is its drawn layout's capacitance-only
extraction in every bench, and every other analog block is its schematic with junction areas and
estimated wire loads. The loop rows come from one whole transistor run at each corner, from a
200 ps phase step at the divider's release through 200 reference cycles, with the in-lock figures
read over the last 64. Random jitter is an estimate from simulated sensitivities and device noise
applied to the linearised loop. Both runs ended SIGNOFF PASS, with the three planted faults of the
PLL and the layout fault of the core caught.

| Row | Limit | Value | Unit | Where | From | Status | Run |
|---|---|---|---|---|---|---|---|
| lock_typical | ≥ 1 | 1 |  | typical | extracted core, schematic | met | `loop` bench, whole transistor run, signoff run |
| lock_corners | ≥ 1 | 1 |  | typical | extracted core, schematic | met | `loop` bench, whole transistor run, signoff run |
| jitter_pp | ≤ 40 | 17.81 | ps | fast | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur | ≤ -32 | -66.4 | dBc | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur_stretch (stretch) | ≤ -35 | -66.4 | dBc | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| power | ≤ 14 | 5.111 | mW | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| model_agreement | ≥ -20 and ≤ 20 | 11.76 | % | fast | extracted core, schematic | met | `loop` bench, model against the whole transistor run, signoff run |
| lock_time | ≤ 50 | 43.55 | us | typical | model of the extracted core | met | `model` bench, signoff run |
| random_jitter | ≤ 12 | 11.39 | ps | slow | estimate from device noise, extracted core, schematic | met | `noise` bench, signoff run |
| random_jitter_stretch (stretch) | ≤ 9 | 11.39 | ps | slow | estimate from device noise, extracted core, schematic | unmet | `noise` bench, signoff run |
| logic_bench | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| logic_reset | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| flow_violations | ≤ 0 | 0 |  | typical | routed logic | met | `flow` bench, signoff run |
| flow_setup_slow | ≥ 0 | 0.4933 | ns | typical | routed logic | met | `flow` bench, signoff run |
| flow_hold_slow | ≥ 0 | 0.1367 | ns | typical | routed logic | met | `flow` bench, signoff run |
| flow_setup_fast | ≥ 0 | 3.546 | ns | typical | routed logic | met | `flow` bench, signoff run |
| flow_hold_fast | ≥ 0 | 0.1145 | ns | typical | routed logic | met | `flow` bench, signoff run |
| coarse_low | ≤ 400 | 293.7 | MHz | typical | extracted core, schematic | met | `dco` bench, signoff run |
| coarse_high | ≥ 800 | 1118 | MHz | slow | extracted core, schematic | met | `dco` bench, signoff run |
| coarse_step | ≤ 1.5 | 0.6564 | % | fast | extracted core, schematic | met | `dco` bench, signoff run |
| fine_span | ≥ 4.6 | 4.852 | % | slow | extracted core, schematic | met | `dco` bench, signoff run |
| fine_step | ≤ 0.006 | 0.005603 | % | fast | extracted core, schematic | met | `dco` bench, signoff run |
| divider_top | ≥ 0 | 112.8 | % | slow | extracted core, schematic | met | `dco` bench, signoff run |
| fine_monotonic | ≥ 0 | 0.004423 | % | typical sample 14 | extracted core | met | `finedac` bench, signoff run |
| fine_step_mismatch | ≤ 0.006 | 0.005877 | % | typical sample 22 | extracted core | met | `finedac` bench, signoff run |
| detector_offset | ≥ -15 and ≤ 15 | 3.754 | ps | typical sample 11 | schematic | met | `detector` bench, signoff run |
| detector_offset_corners | ≥ -15 and ≤ 15 | -0.0836 | ps | typical | schematic | met | `detector` bench, signoff run |
| fine_handover | ≤ 5 | 3.929 | ps | slow | extracted core | met | `finedac` bench, signoff run |
| core_fine_span | ≥ 4.6 | 4.738 | % | slow | extracted core | met | `core` bench, signoff run |

The loop bench's figures at each corner are given below. `locked` is 1 only when the error
settles within 136 cycles, the fine code moves at least 3 LSB, the last 64 cycles hold 64·N ± 1
DCO edges and N ± 1 in each period, the error stays within ±20 ps of its mean over the last 32,
both decisions appear in the last 16 and the switch's correction opposes the error. Settling is
the last exit from ±40 ps about the mean of the last 64 cycles, and the model starts from the
run's measured start and preset errors. Jitter is taken against the ideal period.

| Corner | Preset band | Settling (ns) | Model (ns) | Model error (%) | Preset error (LSB) | Fine move (LSB) | Edges | Jitter p-p (ps) | Spur (dBc) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 237 | 1500 | 1500 | 0.0 | +1.19 | 8 | 1024 | 14.4 | -66.4 | 5.11 | 1,476 |
| slow | 260 | 1720 | 1620 | -5.8 | +1.78 | 8 | 1024 | 15.2 | -73.1 | 5.18 | 1,210 |
| fast | 222 | 1360 | 1520 | +11.8 | +0.50 | 8 | 1024 | 17.8 | -71.6 | 5.18 | 1,768 |

The proportional unit held and toggled at the reference rate was 206.0 and 182.4 kHz at typical,
197.0 and 145.7 kHz at slow, and 212.3 and 186.0 kHz at fast. The noise bench's estimate at slow
has a crossover of 1.24 MHz with 5.4 dB of peaking, a detector sigma of 11.6 ps, and the coarse
DAC (9.7 ps), the band mirror (5.2 ps) and the bias (2.6 ps) as its largest parts. A bang-bang
recurrence with the same noise, which the bench prints beside the estimate, gives 13.8 ps. The
model's lock time from reset is 43.55 µs at every corner. The routed logic holds 3,084 cells
(28,630 µm² of cells in a core of 60,583 µm²) at slow and fast corners of the cell library
(ss, 1.60 V, -40 °C and ff, 1.95 V, -40 °C) with a 5% derate.

The run took 41.2 minutes of wall time and 174.5 CPU minutes (user and system of its own
processes, /usr/bin/time) on 8 cores, which no other run shared. The PLL's spec checks took
1,782 s and its planted faults 582 s. The loop bench took 1,476, 1,210 and 1,768 CPU s at
typical, slow and fast, the model bench 261, 243 and 298 s, the noise bench 252 s, the flow
777 s, the dco bench 372, 273 and 463 s, the finedac bench 84, 61 and 138 s at the corners and
1,335 s over its 30 samples, and the core bench 42, 35 and 44 s. An earlier clean-clone run of
commit 7bcf073, which differed only in documents, the picture script and the flow bench's import
of its error class, gave the same table in 42.2 minutes and 176.9 CPU minutes.

## 7. Run of commit febf9a9, as the datasheet showed it

The datasheet's results were made from the clean-clone CI run of commit febf9a9 until the logic's
constraint on bb was counted from the clk port's edge. Each row's worst value, and each figure of
the datasheet's loop table other than CPU, equals that of the run of commit 75141f6, except the
flow's: 0 violations, setup slack 0.4449 and 3.533 ns and hold slack 0.1212 and 0.0965 ns at
slow and fast, with 3,080 cells (28,539 µm² of cells in a core of 60,470 µm²). The row
bb_arrival_fast did not exist yet. The PLL's run ended SIGNOFF OPEN only on the three dither
rows, and the core's SIGNOFF PASS.

The run took 37.0 minutes of wall time and 162.2 CPU minutes on 8 cores. The PLL's spec checks
took 1,446 s and its planted faults 655 s. The loop bench took 1,210, 1,062 and 1,430 CPU s at
typical, slow and fast, the model bench 313, 294 and 346 s, the noise bench 306 s, the flow
681 s, the dco bench 301, 237 and 452 s, the band bench 42, 38 and 45 s, the finedac bench 72,
52 and 118 s at the corners and 1,211 s over its 30 samples, and the core bench 40, 39 and 43 s.
The same decks took 1.21 to 1.75 times these CPU seconds in the run of commit 75141f6.
