# Loop closure notes

## 1. Bring-up

The loop was first closed in ngspice with behavioural stand-ins for every analog block
(bench/behavioural/baton_behavioural.sp), with the logic in Icarus through `d_cosim`, the kit
inverters on every control line, and the measurement code of scripts/baton_measure.py. The
stand-ins keep the names and ports of the transistor blocks, and `BATON_BEHAVIOURAL` names the
groups that a run takes from them (`dco`, `divider`, `bbpd`, `outbuf`). The blocks were then
swapped for transistors. The table below lists the runs, all at the typical corner, N = 16, in
the lock gear from a 200 ps step.

The runs of the table used the logic with its first 4-cycle restart and ran 270 reference
cycles. Jitter from a run with the behavioural DCO is numerical: the stand-in's edges come from a
phase integrator that is resolved only at the 33 ps time step. It is no figure of the design.

| Run | Transistor blocks | locked | Settling (ns) | Longest run | Jitter p-p (ps) |
|---|---|---|---|---|---|
| behavioural | none | 1 | 2080 | 53 | 32.6 |
| swap 1 | bbpd | 1 | 1520 | 48 | 38.4 |
| swap 2 | bbpd, divider | 1 | 4580 | 55 | 46.3 |
| swap 3 | bbpd, divider, output buffer | 0 | none | 52 | 42.2 |
| transistor | all (first core) | 1 | 3080 | 67 | 15.9 |

Swap 3 did not break the loop. Its phase error stayed within about ±25 ps of zero from 2.5 µs
on, but the stand-in DCO's edge noise put single samples outside the ±15 ps band, so the
settling measure never held. The all-transistor run, whose ring edges are resolved, locked.
No swap broke the loop.

## 2. Failures met

**The first probe deck stalled.** The logic's vector file had been built without `-s
baton_cosim`, so `d_cosim` saw no ports and the run crawled. The build now names the top.

**KLU broke the behavioural ring.** With `.options klu`, an `.ic` on a node driven by a
behavioural source cannot be placed in the matrix, and the run ended with "out of memory".
The loop decks use the default solver.

**A gmin-stepping warning was read as a failure.** At the fast corner the operating point
needed true gmin stepping after dynamic gmin stepping gave up. The bench runner now fails only
on errors, aborted analyses and missing models, and no longer on the word "failed".

**The DCO was still settling at the phase step.** During reset the logic drives band 256 and
fine code 512, and the divider was released 4 cycles after the presets. The DCO was then still
running 3% fast and took about 200 ns to reach the preset frequency, so the sampled error grew
from 200 ps to 250 ps at typical and to 370 ps at slow before the loop turned it. At slow the
loop then rang for the whole run and did not settle. The logic now holds the divider in restart
for 16 reference cycles after the presets.

**A cell boundary kicks the phase.** In the lock run at typical the fine code crossed from 511
to 512, where the split cell changes, and the sampled error jumped by about 40 ps in one cycle
before the loop pulled it back. The fine DAC's split node takes about 100 ns to settle when a new
cell is split. The run still settles, but the kick is larger than the limit cycle. It is not yet
mended, and it will matter where the preset sits next to a cell boundary.

**The proportional unit was twice its target.** The first core gave 0.049% (10 LSB) a unit, so
the limit cycle would have used most of the 40 ps budget. The unit source was lengthened to
give 0.025% (5.0 LSB) at typical.

## 3. Run time

The transistor loop holds about 560 devices, 190 of them in the kit inverters that carry the
control lines. With a 25 ps step ceiling and the default tolerance, 400 ns took 320 s, which
puts a 270-cycle run near 75 minutes. A ceiling of 33 ps and `reltol=3e-3` cut the cost by
2.3 times, and over the same 120 ns window the DCO frequency stayed within 0.01% of a run with a
10 ps ceiling. `.options bypass=1` gained 20% alone but moved the frequency by 0.4%, so it is
not used. KLU gained 5% and is not used (above).

A 270-cycle run at typical then took 4200 s of CPU with three other loops on the machine, and
settled 119 cycles after the step. The run was cut to 200 cycles after the step. That still
leaves the 32 cycles in band and the 64-cycle tail that the settling measure needs, for a loop
that settles within about 130 cycles. In the sign-off run on a clean clone the loop bench took
3705 s at typical, 3294 s at slow and 4389 s at fast, with eight simulations sharing eight cores.
Every corner is therefore over the 30-minute aim, which stands in `signoff/pending` as
`loop-runtime`. The bench's own limit on the lock run is 105 minutes and sign-off's is 115.

## 4. Open at slow and fast

In the sign-off run the loop did not lock at slow or fast within its 200 cycles. At slow the
sampled error first grew from 200 ps to 275 ps, because the DCO at the preset ran about 4 LSB
slow against the fine curve of the characterisation, and a phase kick at the cell boundary near
code 512 added to the ringing. The loop then rang with a period of about 3 µs and ±60 ps at
the end of the run. Neither cause is mended yet: the preset error between the characterisation
decks and the loop deck, and the split node's settling at a cell boundary.
