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

RUNTIME_TEXT
