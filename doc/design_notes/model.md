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

The model takes the toggled unit as a fraction of f(low), linear in units, at each band. The
edges are read where ring_out crosses half of vring, at 60.5 time steps a DCO cycle
(section 4.4). `proportional_unit(setup, band, fine)` in bench/baton_dco.py runs the same
transient at one point near 800 MHz for the loop bench and returns (static, toggled) in Hz.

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
