# Loop model design notes

## 1. Design

The loop model (BATON loop model) closes the loop around baton_ctrl in Icarus with real-number
stand-ins for the DCO, the divider and the detector. The model bench (`python3 bench/model.py`)
characterises those blocks at its corner on transistors and writes the tables that the model
reads, so every figure of the model bench follows the schematic at that corner.

## 2. Characterisation

The characterisation uses three ngspice decks, each with the `set num_threads=1` line. Their
content is given in the table below.

| Deck | Content |
|---|---|
| curves | band current at every coarse code by DC, frequency at coarse codes 0, 115, 300 and 511 and at fine codes 0, 512 and 1023 on the bands nearest 400 and 800 MHz, and the switch at 31 units with bb toggling at 50 MHz on both bands |
| divider | baton_divider at N × 50 MHz for N = 8, 11 and 16, release to the first divided edge, edge delay and high time, interpolated linearly in N for the other ratios |
| detector | the detector bench's threshold search with the corner's header |

The coarse curve is interpolated in log f against log I between the measured transients, as the
dco bench does. The bands for the fine and proportional points are taken from a power-law guess
of the curve (1.3 GHz at code 511, exponent 0.7), so they land near 400 and 800 MHz rather than on
them, and the model interpolates between the two bands. The proportional step is the mean DCO
period over the bb-low half periods against the bb-high ones, 2 ns after each bb edge, so its
sign is kept. Only 31 units are measured, and the model takes the step as linear in units.

The hand-over kick is 0 in the tables until the fine DAC bench measures it. The model carries it
as a phase step at each change of the split cell.

## 3. Results

The figures of each corner are in the loop model's document (BATON loop model, section 6), from
`python3 bench/model.py` with gear lengths of 300 cycles. At every corner every case locked in
43.55 µs from reset with the search's own residual and with -1.5%, and at N = 11 to 16 also with
+1.5%. That time is the sequencer's own length (32 settling cycles, the search, 16 restart
cycles and three gears of 300 cycles), with lock declared at the first lock-gear check. Gear
lengths were left at 300, because the cases that lock are within the 45 µs target and a shorter
gear would not help the cases that never lock (section 4.1).

The model's limit cycle in lock at 800 MHz gives 11.0 ps p-p at typical, 8.0 ps at slow and
11.0 ps at fast over 1,000 cycles. The first 64 cycles read within 0.3 ps of that at typical and
slow, and 0.95 ps low at fast. A ±200 ps step with a ±5 LSB preset gives runs of at most
70 (typical), 76 (slow) and 67 (fast), under the 128 of loss of lock. A 3% step in lock is
flagged after 189 cycles at typical and fast and 61 at slow.

The planted fault tests/faults/circuit_prop_sense.patch (bb and bb_n swapped at the steering
pair) was run on a patched copy of the tree at typical. The model bench measured a step of
-0.80% and -0.75% at 31 units, none of the 54 cases of the sweep locked, longest_run rose to
151 and model.lock_time_us read 60 µs (433.8 CPU seconds). Until the failure of section 4.1 is
fixed, the unpatched design reads the same 60 µs, so the row cannot yet tell the fault from the
design.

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
