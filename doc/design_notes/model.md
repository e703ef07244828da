# Loop model design notes

## 1. Design

The loop model (BATON loop model) closes the loop around baton_ctrl in Icarus with real-number
stand-ins for the DCO, the divider and the detector. The model bench (`python3 bench/model.py`)
characterises those blocks at its corner on transistors and writes the tables that the model
reads, so every figure of the model bench follows the schematic at that corner.

## 2. Characterisation

The characterisation uses the ngspice decks in the table below, each with the
`set num_threads=1` line.

| Deck | Content |
|---|---|
| curves | frequency at coarse codes 0, 115, 300 and 511 and at fine codes 0, 512 and 1023 on the bands nearest 400 and 800 MHz, switch off |
| current | band current at every coarse code by one DC sweep, on the dco bench's fixture with vring and ring_out held |
| prop_unit | one proportional unit at fine code 512 of both bands, with bb driven by the detector (section 2.1) |
| divider | baton_divider at N × 50 MHz for N = 8, 11 and 16, 30 time steps a DCO period, release to the first divided edge, edge delay and high time, interpolated linearly in N for the other ratios |
| detector | the detector bench's threshold search with the corner's header |
| handover_static, handover | the finedac bench's static curve at its 800 MHz band and its hand-over transient (section 2.2) |
| line_running, line_release, line_path | the band bench's running vring, its release and open-filter readings at both bands, and its path deck over the band steps of section 7.1 |

The coarse curve is interpolated in log f against log I between the measured transients, as the
dco bench does. The bands for the fine and proportional points are taken from a power-law guess
of the curve (1.3 GHz at code 511, exponent 0.7), so they land near 400 and 800 MHz rather than on
them, and the model interpolates between the two bands. The current sweep leaves ngspice's
HSPICE mode, as the finedac bench's sweeps do, because in that mode every code is solved from
scratch (25 s against 5 to 6 s of CPU at typical).

### 2.1 Proportional unit

In lock one unit of about 0.3 µA is switched at every reference edge. Each change of bb swings the
node between the unit's source and the steering pair (prop) between about 0.75 V, where the off
switch leaves it, and a little above vring (0.87 V against 0.82 V at typical), and the charge for
that swing comes from the unit. It is comparable to the unit's charge in one reference period, so
a step taken with bb held high and then low overstates the correction that the loop gets.

The unit is therefore measured with bb driven as the loop drives it: the reference through its
50 Ω source and the loop's kit inverters into baton_bbpd, whose retiming flop drives bb and
bb_n with the logic's buf_1 as the load, and a divided clock from a kit inverter whose level at
each reference edge sets bb for the next period. One transient at each band's fine code 512,
with one unit on, holds bb low, toggles it at every reference edge, holds it high, toggles it and
holds it low again, three reference periods a state after one period of settling. Each state is
read over one bb period (40 ns) from 15 ns after its first change, averaged over eight starts
spread over 5 ns, and the two readings of low and toggling are centred on the reading of high,
so a drift of the ring that is linear in time cancels. The figures are defined as follows:

- static unit: f(high) - f(low);
- toggled unit: 2 (f(toggling) - f(low)), the step that an on/off switch needs to give the
  toggling run's mean frequency, so every charge that a change of bb moves counts as the loop
  sees it.

The model takes the static unit as a fraction of f(low), linear in units, at each band, and
delays its phase at each rise of bb by the switch kick, (static - toggled) times the reference
period over f(low) for one unit, so that a switch toggling at the reference rate gives the
toggled unit as its mean (section 6.2). The deck holds bb low for 16 periods before its first
window, while the ring settles from the deck's operating point. The edges are read where
ring_out crosses half of vring, at 60.5 time steps a DCO cycle (section 4.4).
`proportional_unit(setup, band, fine)` in bench/baton_dco.py runs the same transient at one
point near 800 MHz for the loop bench and returns (static, toggled) in Hz.

### 2.2 Hand-over kick

The model carries the kick that the finedac bench's own runs measure at the corner. Those runs
are made by `handover_kick(setup)` in bench/baton_dco.py from the finedac bench's functions: its
static curve at the 800 MHz band (search, mid point, span and DC sweep, as for a mismatch sample)
and its hand-over transient. The finedac bench counts a lead positive and the model takes a delay,
so the sign is turned. The 511 to 512 kind gives the kick when the split cell moves up and
512 to 511 the kick when it moves down. The alternating kind is printed only. The kick is
measured at the 800 MHz band and used at every band.

### 2.3 Start of the comparison run

`settle_errors` (bench/baton_model.py) starts the model from the transistor run's measured start
error and preset error. The preset error is in codes of the table's fine curve, positive when the
DCO runs fast at the preset. The DCO is given the frequency of code preset + error, so the
integral settles that many codes below the preset. A test with a fine curve whose slope near the
preset is a third of its mean reads +2 and -2 LSB back as a fine code settled 2 codes below and
2 codes above the preset, where the mean LSB of the curve would have given 6.

## 3. Results

The figures of each corner are in the loop model's document (BATON loop model, section 6). At
every corner every case of the sweep locked in 43.55 µs from reset. That time is the sequencer's
own length (32 settling cycles, the search, 16 restart cycles and three gears of 300 cycles), with
lock declared at the first lock-gear check.

The toggled unit at the 800 MHz band is 0.92 of the static one at typical, 0.91 at fast and
0.79 at slow, where the unit's current is lowest against the charge of its node. At the 400 MHz
band the ratios are 0.96, 0.85 and 0.72, but those readings are less certain. After the held-high
state the ring at that band drifts by several kHz over the remaining 120 ns, and the drift is not
linear, so it does not cancel. The two held-low readings of the run differ by 12.5, 12.4 and
3.2 kHz at the 400 MHz band (typical, slow, fast), against 0.3, 5.2 and 4.3 kHz at the 800 MHz
band, where the unit is twice as large.

In lock at 800 MHz the model's limit cycle gives 9 ps p-p over 1,000 cycles at every corner. Its
period is 6.8, 11.0 and 6.1 reference cycles, and its decisions repeat a period later in 82, 59
and 98% of the cycles, so the cycle is quasi-periodic. At typical and slow every window of 64
cycles reads the same 9 ps. At fast the windows read 6 to 9 ps (7.5 ps on average), so the
transistor run's fixed window of 64 cycles can read up to a third low there. The model's edges
fall on a 1 ps grid, which rounds these figures. With the lock point moved onto a cell boundary
(fine code 511.5) the split cell changes 239 to 292 times in 1,000 cycles, and the measured
kicks raise the p-p to 12 ps at typical and fast and 13 ps at slow.

The planted fault tests/faults/circuit_prop_sense.patch (bb and bb_n swapped at the steering
pair) was run with `signoff sim` on patched copies of the tree, at typical on commit 90dcc79 and
at slow and fast on commit 27fa16e, whose bench differs only in a line of stderr. The results
are given in the table below. At every corner none of the 54 cases of the sweep locked and
model.lock_time_us read 60 µs against the limit of 50, so the row catches the fault.

| Corner | Static unit (kHz) | Toggled unit (kHz) | longest_run | lock_time_us | CPU (s) |
|---|---|---|---|---|---|
| typical | -201.1 | -220.6 | 156 | 60 | 336 |
| slow | -176.3 | -212.2 | 166 | 60 | 296 |
| fast | -222.2 | -232.5 | 151 | 60 | 352 |

## 4. Failures

### 4.1 No lock at N = 8 to 10 with a positive residual

In the sweep at every corner, automatic mode never declared lock at N = 8 to 10 when the
DCO was left 1.5% fast after the search. An earlier sweep at typical with residuals of +0.5, +1
and +1.25% failed at N = 8 from +0.5% and at N = 9 and 10 from +1%. The fine code ran to 1023
in gear 0, the wrong way, and stayed at the rail. The residuals that the search leaves itself
(-0.2 to -0.9% in those runs, since the search keeps the highest band whose count is under 128)
and every residual down to -1.5% locked.

The cause is the divided clock's high time of N - 6 DCO periods (25% of the period at N = 8),
which DR4 described, together with the release delay of R11. The first divided edge comes about
half a reference period late at N = 8, the gear 0 integral winds up while that error is worked
off, and the phase then overshoots early by more than the high time. The sampler then reads the
divided clock low and decides "late" in about three cycles of four, so the integral drifts
further fast. Two model runs with altered tables separated the causes. With the high time set to
N/2 DCO periods every case at N = 8 and 9 locked up to +1.25%. With the release at the first DCO
edge and the measured high time, N = 8 still failed from +1%.

The logic now carries the fix (an acquisition guard in gear 0 that takes the phase sign from
the divided-edge count, recorded attempt by attempt in the acquisition design notes). With it
every case of the sweep locks at 43.55 µs on the same tables at each corner. A further fix
belongs to the divider, whose divided clock must stay high for about half its period at
every N (or at least well beyond the overshoot of gear 0 at N = 8), and the model bench's sweep
is the check. A release timed by the logic to bring the first divided edge near a reference
edge would remove the overshoot's origin as well.

### 4.2 Proportional unit taken from a static step

The tables took the proportional step from 31 units with bb toggling at 50 MHz, read 2 ns after
each bb edge, which leaves out the switch's own transient, and the model scaled it to one unit.
In lock one unit is switched at every reference edge, and its node (prop) swings by about 0.1 V
at each change, with the charge taken from the unit. At slow the transistor loop's correction
was 172 kHz against a static unit of 182 kHz (Loop closure notes, section 12). The model now
takes the unit measured at one unit with bb driven by the detector and changing at every
reference edge (section 2.1). Against the static step it reads 8% low at typical, 9% at fast and 21% at slow
at the 800 MHz band. The kick, the start error and the preset error were zero in the model as
well, and are now taken as measured (sections 2.2 and 2.3).

### 4.3 A hand-over kick that advances the phase stalled the ring model

With the measured kicks in the tables, a known-answer test of a -30 ps kick at 511 to 512 found
that the model's DCO stopped. The kick was added to the half period in progress, and when it
was larger than what remained of it, the ring waited for a negative delay, which Icarus never
ends. A kick that advances the phase past the coming edge now gives that edge at once and keeps
the rest. The test runs both signs in both directions, and a move within one cell, which must
give no kick.

### 4.4 The unit read the time step instead of the switch

The first unit deck made three runs (bb held low, toggling, held high) at the dco bench's 50
steps a DCO cycle, read at dco_clk. Their readings over 40 ns spread by ±15 kHz, as much as the
effect sought, because the level restorer's edges, a few time steps long, carry 0.4 ps of
numerical spread. At 125 steps a cycle the spread fell to ±3 kHz, but windows started at 30 to
80 ns gave toggled units from 186 to 190 kHz at typical, and a held run read at exactly 100
steps a cycle wandered by ±3 kHz with a period of about 250 ns, the beat of the step grid
against the ring. The deck now runs one transient through the five states, so that a linear drift
cancels, at 60.5 steps a cycle, so that the beat is two cycles long, and reads the edges where
ring_out crosses half of vring, whose slow edges leave 0.02 to 0.04 ps of spread. In runs at
typical outside signoff, 60.5 and 100.5 steps a cycle gave toggled units of 180.3 and 181.6 kHz
and static units of 195.5 and 197.4 kHz.

### 4.5 The bench failed where the loop slips

On the planted fault the first run of the new bench stopped with an error, because its jitter
run counted fewer DCO edges than 1,000 locked cycles hold, so model.lock_time_us was not printed
and the row read "not measured". The jitter is now taken against the ideal period however many
edges there are, and the limit cycle is left out, with a note on stderr, when the divided clock
slips against the reference. The fault then reads 60 µs (section 3).


## 5. The repaired core

The model bench was run once at each corner on the code of commit 29fc160, with the repaired DCO
core (counted copies, proportional units as fingers of the cell device, dump node amplifier;
`signoff sim signoff/baton.toml model --corner CORNER`, schematic characterisation, outside CI).
Its figures are given below.

| Figure | typical | slow | fast |
|---|---|---|---|
| `lock_time_us` | 43.55 | 43.55 | 43.55 |
| unit at the 800 MHz band, static and toggled (kHz) | 210.2, 204.9 | 208.7, 184.2 | 217.7, 229.2 |
| toggled over static, 800 and 400 MHz bands | 0.975, 0.972 | 0.883, 0.719 | 1.053, 0.821 |
| kick up and down (ps of delay) | -1.05, +1.92 | -2.65, +2.76 | -1.13, +1.55 |
| `jitter_pp_ps` over 1,000 cycles | 10 | 9 | 10 |
| 64-cycle windows, least to most (ps) | 10 to 10 | 9 to 9 | 9 to 10 |
| `limit_cycle_period` (cycles) | 6.85 | 7.60 | 7.94 |
| `jitter_pp_boundary_ps` (hand-overs in 1,000 cycles) | 14 (208) | 13 (215) | 11 (265) |
| `cpu_s` | 206 | 192 | 246 |

With the units on the cells' own line the toggled unit at the 800 MHz band comes within 3% of the
static one at typical and 12% at slow, against 8% and 21% with the old units. At fast it reads
5% above the static one. At the 400 MHz band the slow corner's ratio is still 0.72, with the
drift of section 3 in the reading.

## 6. Agreement with the transistor loop on the extracted core

### 6.1 Cause

With the extracted core the model settled 13.0%, 37.5% and 30.3% later than the whole transistor
loop at typical, slow and fast (loop bench, commit 4fddd5d), against a limit of 20%. The stored
runs of that commit were read again outside the bench: the transistor run's DCO frequency in
each reference period, the model from the same tables, and decks of the DCO chain run alone at
each corner on the same extracted netlist.

The model held the unit measured with bb toggling (152.2 kHz at slow) for every decision, while
a run of equal decisions gets the step with bb held (194.8 kHz). The first slew after the step
holds bb for 34 to 36 cycles, and the swings after it hold it for 30 to 60. At slow the model
followed the transistor error within 10 ps through the first swing, but where bb rose after
60 cycles low the transistor's error slope changed by about 5 ps a cycle against 3.8 ps in the
model, so the model's second swing reached 44 ps against 25 ps and its last exit from the 40 ps
band came 33 cycles later.

In the transistor run the first period after a rise of bb is short of the held step by 57 to
86 kHz (averaged over the lock region), and the first period after a fall lies 18 to 41 kHz
above the held-low level. Decks of the unit with bb held for eight periods between changes gave
the same picture on the core alone: each rise of bb delays the phase by 0.7 to 0.8 ps at typical
and fast and by 1.5 ps at slow, and a fall advances it by less than 0.4 ps. The steering node
(prop) swings from 0.66 to 0.93 V at slow and must charge from the unit before the unit feeds
vring, so that charge is lost at each rise. A switch that holds the static step and takes a
delay at each rise gives the toggled unit as its mean and the static step in a run of equal
decisions.

The unit deck also read its states while the ring still settled from the deck's operating
point. With bb held low throughout, the ring at fast ran up to 50 kHz fast for its first
300 ns, and the deck's windows all lay within 350 ns of its start. The units read with a lead of
16 periods are given in the table below, beside the readings of the loop bench on commit 4fddd5d
(DCO chain with the extracted core, 60.5 time steps a DCO cycle, the loop bench's band and fine
code).

| Corner | Static, 1 period lead (kHz) | Static, 16 periods lead (kHz) | Toggled, 1 period lead (kHz) | Toggled, 16 periods lead (kHz) |
|---|---|---|---|---|
| typical | 185.5 | 203.5 | 169.5 | 178.1 |
| slow | 194.8 | 198.0 | 152.2 | 146.5 |
| fast | 193.6 | 203.4 | 182.5 | 189.7 |

### 6.2 Attempt 1: held unit, switch kick and a settled unit deck

The model's switch now adds the static unit whenever bb is high, and each rise of bb delays the
DCO phase by the switch kick times the units, the kick of one unit being (static - toggled)
times the reference period over the frequency (table dco_switch.txt). A switch toggling at the
reference rate then gives the toggled unit as its mean, so the lock point, the preset scale and
the gains (prop_unit_lsb) are those of before. The unit deck holds bb low for 16 periods before
its first window. The loop bench passes its static unit to `loop_tables` (bench/loop.py,
`model_figures`), and the model bench tabulates the static unit and the kick at both bands.

Before the bench was run, the form was checked outside it against the stored runs of commit
4fddd5d, with the units of a unit deck of 16 periods lead run on their netlists. The model then
settled in 1520, 1600 and 1560 ns against 1540, 1760 and 1320 ns (-1.3%, -9.1% and +18.2% at
typical, slow and fast). Each change alone fell short, as the table below shows (same stored
runs and code path, model settling time against the transistor's).

| Form | typical | slow | fast |
|---|---|---|---|
| toggled unit held, 1-period lead (as before) | +13.0% | +37.5% | +30.3% |
| toggled unit held, 16-period lead | +6.5% | +45.5% | +21.2% |
| static unit and kick, 1-period lead | +3.9% | -10.2% | +25.8% |
| static unit and kick, 16-period lead | -1.3% | -9.1% | +18.2% |

The loop bench was then run at each corner on commit 3fe024d
(`signoff sim signoff/baton.toml loop --corner <corner>`, three corners at once). Its figures
are given in the table below. The whole transistor run, the characterisation and the model all
use the extracted core.

| Figure | typical | slow | fast |
|---|---|---|---|
| static and toggled unit (kHz) | 203.5, 178.1 | 198.0, 146.5 | 203.4, 189.7 |
| switch kick (ps) | 0.634 | 1.288 | 0.343 |
| preset fine code | 496 | 526 | 505 |
| preset error (LSB) | +0.14 | +1.34 | -0.03 |
| start error (ps) | 199.9 | 196.1 | 196.8 |
| transistor settle (ns) | 1540 | 1760 | 1360 |
| model settle (ns) | 1520 | 1600 | 1560 |
| `settle_error_pct` | -1.3 | -9.1 | +14.7 |
| bench CPU (s) | 1,431 | 1,187 | 1,753 |

The probe's correction of the preset takes the held unit and the toggled one, so at fast the
new units moved the preset from 504 to 505, and the transistor run differs from the stored one
there (1360 against 1320 ns, preset error -0.03 against -1.02 LSB). At typical and slow the run
is that of commit 4fddd5d. The unit deck takes 73, 66 and 76 s of CPU against 40 s before.

The model bench, run next on commit 3fe024d, took the kick as one value for any gain. Every
case of the sweep still locked at 43.55 µs, but the gear compensation of GAINS, which holds the
toggled unit, then missed the mean step at the change from gear 0 to gear 1 by 15 to 22 LSB
(gear_step_lsb_01), against about 4 LSB before. The kick is therefore one unit's and scales with
the units, as the step does (commit 39ac03f), so a toggling switch keeps the toggled unit per
unit at every gain. The lock gear runs one unit, so the comparison does not move: from the loop
bench's own transistor run at fast the model of commit 39ac03f settles in the same 1560 ns, and
from the stored runs in the same 1520, 1600 and 1560 ns.

The model bench was then run once at each corner on commit 39ac03f
(`signoff sim signoff/baton.toml model --corner <corner>`, extracted core). Its main figures are
given in the table below, and the whole set is in the loop model's document (BATON loop model,
section 6).

| Figure | typical | slow | fast |
|---|---|---|---|
| `lock_time_us` (cases that never locked) | 43.55 (0 of 54) | 43.55 (0 of 54) | 43.55 (0 of 54) |
| `gear2_pp_ps` | 28 | 32 | 30 |
| `gear_step_lsb_01` | -3.82 | +4.18 | -4.13 |
| unit at band 216, static and toggled (kHz) | 202.6, 174.0 | 184.9, 134.1 | 202.7, 180.4 |
| `switch_kick_ps` at bands 216 and 31 | 0.75, 1.33 | 1.38, 2.01 | 0.56, 1.60 |
| `jitter_pp_ps` | 11 | 11 | 11 |
| `cpu_s` | 250.7 | 234.2 | 282.0 |

gear2_pp_ps reads 32 ps at slow against the aim of 30 ps (23 to 26 ps on the schematic with
the toggled unit), because the held unit makes the swings of gear 2 larger.

The planted fault tests/faults/circuit_prop_sense.patch was applied to a copy of the tree at
commit 39ac03f, the core extracted again (`make extracted`) and the model bench run at typical.
The units read -200.3 kHz static and -223.4 kHz toggled, none of the 54 cases locked, and
model.lock_time_us read 60 µs against the limit of 50 (261 s of CPU), so the row still catches
the fault. The logic bench, which runs the model's built-in tables, passed its 12 cases and the
reset test on commit 39ac03f (`signoff sim signoff/baton.toml logic`).

Every corner meets the limit of 20%, so the row model_agreement leaves the pending list. The
fast corner has the least room, and section 6.3 gives the cause that remains there.

### 6.3 What the model still leaves out

The transistor run starts with the logic's reset values on the band and fine lines (band 256,
fine 512) and writes the preset 230 ns after the start, 370 ns before the phase step. A deck of
the DCO chain with that sequence (its operating point at the reset values) and bb held high,
run outside the bench at fast, shows the ring 105 kHz fast 170 ns after the write, still 80 kHz
fast at the step, and settling with a time constant of about 0.6 µs (band 256 to 222). At slow,
where the band moves from 256 to 259, the ring runs 12 kHz slow at the step. A trial model that
adds that decaying offset from the step (80 kHz and 0.63 µs at fast) settled in 1360 ns against
the stored run's 1320 ns (+3.0%, +18.2% without it), and at slow the measured offset moved the
model by 20 ns. The trial was not taken into the model, so the DCO's settling after a change of
band is not modelled.

The unit also depends on the time step by several percent. At fast, the unit deck with a
16-period lead read a static unit of 221.0 kHz at the loop deck's 33 ps step, 203.4 kHz at 60.5
steps a cycle and 211.0 kHz at 100.5 steps a cycle, and the toggled unit 201.7, 189.7 and
186.2 kHz. The model takes the deck at 60.5 steps a cycle.

The transistor run's sampled error settles about a mean of -9.4, -5.3 and -1.7 ps at slow,
typical and fast (stored runs of commit 4fddd5d), where the model settles within 1 ps of zero.
The detector bench's threshold search gives an offset within 0.1 ps at each corner on the same
netlists, so the shift comes from the loop deck's edges rather than the detector, and the model
does not carry it.

## 7. Band-line filter

### 7.1 Model and characterisation

The coarse DAC's band line now passes a low-pass of about 1 MΩ and 20 pF, which the logic's
band_hold bypasses in every state but TRACK and FAILED. The model carries the line as a first
order lag of the log of the coarse frequency, with the closed time constant while band_hold is
high and the open one while it is low, and a step when band_hold falls (BATON loop model,
section 2.2). A change of band in the search therefore reaches the DCO through the closed time
constant, and the step at the release decays through the open one from the first cycle of
gear 0, where band_hold falls in automatic mode.

The model bench reads the line with the band bench's functions at its own corner. The release
step and the open time constant come from `baton_band.held_points` at the two bands of the fine
curves, with vring held at its running level from `baton_band.running_vring`. The closed time
constant comes from the band bench's path deck, run over a path of its own (from code 0 to 256,
then 511, 384, 128, 64, 16 and 0, each step 136 reference cycles), so that the table spans
the band codes that the search visits above 256 as well. Each reading goes through the band
bench's own checks, and a missing or garbled trace or reading stops the bench.

### 7.2 Runs

The model bench was run at each corner on commit 2947bb3
(`signoff sim signoff/baton.toml model --corner <corner> --out build/model-<corner>`, extracted
core, typical and slow together, then fast beside another run). Every case of the sweep locked
at 38.43 µs at every corner with gears of 214 cycles (acquisition design notes, section 6), and
the whole set of figures is in the loop model's document (BATON loop model, section 6). The
band line's figures are given in the table below.

| Figure | typical | slow | fast |
|---|---|---|---|
| release step at bands 221 and 40 (LSB, positive when the DCO slows) | -0.079, +0.047 | +0.085, +0.210 | -0.292, -0.422 |
| open time constant at bands 221 and 40 (µs) | 19.56, 19.35 | 22.37, 21.90 | 16.97, 16.87 |
| closed time constant at codes 0, 128 and 511 (ns) | 52.8, 30.4, 21.8 | 63.2, 36.4, 27.5 | 44.7, 25.6, 18.6 |
| CPU of the three line decks (s) | 41.5 | 44.2 | 40.6 |
| bench CPU (s) | 404.8 | 375.7 | 387.3 |

The release step is under half an LSB at every corner, so its decay over 20 µs moves the
integral by less than one lock-gear step. At slow the closed time constant after the step from
511 to 384 read 42.4 ns, longer than the 36.4 ns at code 128, where the diode carries less
current. The path's readings were not examined further, and the model takes them as read.

The bench's CPU rose by 41 to 44 s for the band line's decks, and the model's runs in Icarus
took 58 to 82 s against 34 to 35 s on commit 39ac03f. The ring reads a moving line at the middle
of each half period, and the runs shared the machine with other runs. The budget of 480 s holds
at every corner.

### 7.3 Failures met

With the built-in tables given the band line of the typical run (release rows at bands 40 and
221, closed time constants of 21.8 to 52.8 ns), the logic bench failed its end_code_0_locks case,
which locked at band 1 instead of 0. The case scales the DCO from the model's own frequency at
code 0, which the logic bench's coarse_ends run counts from six reference cycles after the
restart that applies the preset band. The line then still settles from the band before it with
a time constant of 53 ns, so that count read 319.40 MHz against 312.52 MHz once settled, and
the case's DCO ran 1.7% slow at code 0 instead of 0.5% fast. The built-in tables come from a schematic that had no band-line filter, so they now carry a
line that follows the band at once and no release step, and the logic bench passes again. A
logic bench that reads the band line would need that count to start after the line settles.

gear2_pp_ps reads 33 ps at slow against the 30 ps of design review finding DR2, and no gear
length moved it (acquisition design notes, section 6.3). With gear 2's integral step at half an
LSB, on a copy of the logic outside the repository, it read 26, 28 and 26 ps at typical, slow
and fast, with every case still locked at 38.43 µs.

### 7.4 Planted fault

The planted fault tests/faults/circuit_prop_sense.patch was applied to a clone of commit
2947bb3, the core extracted again (`make extracted`) and the model bench run at typical
(`signoff sim signoff/baton.toml model --corner typical`). The units read -198.5 kHz static and
-227.9 kHz toggled at band 221, none of the 54 cases locked, and model.lock_time_us read 60 µs
against the limit of 50 (355 s of CPU), so the row still catches the fault. Slow and fast were
not run with the fault.

### 7.5 Comparison with the transistor loop

The loop bench starts the model at the divider's release of its transistor run, where
band_hold falls in manual mode. `settle_errors` therefore takes the band line at the run's band
as a parameter with no default (release, the reading of `baton_band.release`), and the run
takes the step when band_hold falls. The loop bench's preset error is read from the final fine
codes of the transistor run, which already hold what is left of the step, so the code given to
the model must be taken less `release_left_lsb(release, t)` at the time t of those codes from the
release. The loop bench was not changed or run with the filter in the model.

