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

## 5. Two runs in place of the whole loop

The whole transistor loop from a 200 ps step cost 55 to 73 CPU minutes a corner, so the loop
bench made two runs at every corner, and each figure named the run that made it. Section 15
replaces them with one run.

The settling run replaces the bias, coarse DAC, core, level restorer and divider by one fitted
stand-in (`baton_fit_chain`, written by bench/baton_loop.py into the deck). It decodes the same
band, fine and proportional pins as the transistor chain, takes its frequency from the fine curve
that the bench measures at the corner with bb toggling, adds or removes half a proportional step
with bb, and gives the divided clock through a digital oscillator at f/N with the divider's
measured delay and high time. The detector, the reference buffers, the 190 kit inverters of the
control lines and the logic stay as they are. The run starts from the corrected preset with a
200 ps phase error and ends 130 reference cycles after the logic first declares lock, by a
breakpoint on the `locked` monitor. It prints `settle_locked` (declared, never dropped, no loss
of lock, held for 128 cycles), `settle_ns`, `lock_cycle`, `longest_run` and
`loss_of_lock_count`.

The in-lock run is every block as transistors, started at the corrected preset with the
reference shifted onto the first divided edge, for 64 reference cycles after release. It prints
`inlock_locked` (16 DCO edges in every divided period, and a proportional correction that speeds
the DCO up after a late sample), `edge_count_min` and `edge_count_max`, `correction_sign`,
`preset_error_lsb`, `jitter_pp_ps`, `spur_dbc` and `power_mw`. `locked` is 1 only when both runs
print 1.

The preset comes from a probe of the in-lock deck itself. The probe runs to the third divided
edge, reads the DCO frequency over the last seven reference cycles before release with the
switch's state, and moves the fine code by the measured error (R2). The same hold window in the
in-lock run gives `preset_error_lsb`. The model is then run from the settling run's first
measured error and settled by the same measure (`settle_error_pct`, DR7).

The output buffer is left out of the settling run. It only loads the stand-in's output, nothing
in it reaches the loop, and its 800 MHz edges set the solver's step. With it in, 40 reference
cycles took 464 s and 46,525 time points at typical. Without it they took 120 s and 13,731 time
points.

## 6. Run time

The runs below were made at typical with `SIGNOFF_DIR` set (own header, schematic), while
up to ten other simulations shared the eight cores, so the CPU figures are high by perhaps a
third.

| Run | Length | CPU (s) | Accepted points | Iterations a point |
|---|---|---|---|---|
| probe, transistors | to 3.6 cycles after the first divided edge (40 cycles) | 867 | 30,266 | 5.1 |
| settling probe, fitted | same | 42 | 2,755 | |
| settling run, fitted | 200 ps step to lock plus 130 cycles (about 320 cycles) | 387 | 30,940 | 4.9 |
| in-lock run, transistors | 102 cycles | 2,281 | 76,511 | |

Device evaluation takes three quarters of the analysis time in every run (615 of 850 s in the
probe, 305 of 397 s in the settling run), and the 190 kit inverters are most of the devices of
the fitted deck. The manual-mode release comes 37 reference cycles after the start, because the
logic waits for its 32-cycle settle and 16 cycles after the last preset write, so about a third
of each transistor run is spent before the divider is released.

## 7. Failures met in the two runs

**The first fitted deck was slower than the transistors.** Its `tran` line gave a print step of
100 ps and no ceiling, and ngspice takes the print step as the ceiling, so every reference cycle
took at least 200 points. The fitted deck now gives a 1 ns print step and a 2 ns ceiling, and
its edges set the step.

**The probe read the DCO while it settled.** The first probe window began 12 cycles before
release, while the split node was still settling from the presets, and read 0.1% low. Only the
last seven held cycles are now read.

**A preset taken under another core missed by 7 LSB.** In a trial the probe and the in-lock run
were made on two revisions of the core, so the in-lock run started 7 LSB slow and 192 ps late,
the integral took 40 cycles to catch up, and bb never changed in the window. The bench now
always characterises, probes and runs on the one netlist, and `correction_sign` refuses a window
in which the decisions never change.

## 8. In-lock runs on the final core

The two-run bench was run whole at typical outside CI, on the final core with the logic's
32-cycle bias wait (own header, schematic), and then at every corner in the sign-off run on a
clean clone, with the co-simulation wrapper's 12-cycle bias wait. The figures are given in the
table below.

| Run | Corner | settle_locked | inlock_locked | correction_sign | preset_error_lsb | jitter_pp_ps | settle_error_pct |
|---|---|---|---|---|---|---|---|
| outside CI, 32-cycle wait | typical | 1 | 1 | 1 | -7.28 | 82.6 | -2.8 |
| sign-off run, 12-cycle wait | typical | 1 | 0 | 0 | -6.39 | 84.7 | 12.6 |
| sign-off run, 12-cycle wait | slow | 1 | 0 | 0 | +10.52 | 342.6 | 1.0 |
| sign-off run, 12-cycle wait | fast | 1 | 1 | 1 | -9.93 | 331.1 | -3.8 |

The settling runs locked at every corner, and the model agreed with them. The in-lock runs read
the DCO 6 to 10 LSB away from the frequency that the probe had corrected to, and their loops
never caught up within 64 cycles.

The frequency over the hold window and the 64 cycles of the typical run outside CI shows the
cause. During reset the logic drives band 256, and the DCO runs at 873 MHz until the band preset
(215) arrives at about 220 ns. After the band step the frequency keeps falling for over a
microsecond, by about 0.3 MHz (8 LSB) between 300 ns and 740 ns and by a further 0.3 MHz over
the 64 cycles, while the integral raises the fine code from 524 to 539. The probe and the
in-lock run read the same frequency at fine codes 516 and 524. With ideal pin sources and no band
step the same core moves by 0.314 MHz between fine codes 516 and 524 within 100 ns and then holds
its frequency to 1 kHz for 2 µs, and so does the previous core. A run of the DCO chain with ideal pin sources, bb low and the same band step from 256 to 215
at 220 ns then showed the fine cells' own gate line (`vband_cells`) settled to 60 µV by 400 ns,
and the frequency drifted by only 0.03 MHz (under one LSB) between 400 ns and 2 µs. So the gate
line is not the slow node, and the drift of the loop deck comes from something that the bench
chain lacks: the pins driven through kit inverters, bb held high by the detector with the
proportional unit on, or the divider's load. It has not yet been found. The earlier core locked
at typical in the whole transistor loop (13.9 ps), so lock_typical stands in `signoff/pending`
as a regression of this core revision until the cause is found and mended.

The drift also matters outside the bench, because the band search changes the band before the
16-cycle divider restart. The settling run's fitted oscillator has no such drift, so the
settling run and the model cannot show it.

A 32-cycle wait in the sign-off run would lengthen every transistor run by 11 cycles. At the
fast corner, where the loop bench took 4,566 s of wall time, that would put CI near its
120-minute limit, so the wrapper keeps the 12-cycle wait.

## 9. The drift found: the deck's start state

The drift of section 8 came from the deck, not from the loop. The co-simulated logic posts its
first outputs 10 ps after the operating point, and at the operating point every bridge output
is low, so every loop deck was solved with all band pins high and no fine cell in split. The
fine divider's split node then started 0.4 V from its operating point and recovered over
microseconds, and its charge reached the ring through the low bits that were on (DCO core design
notes, section 22). Every loop deck is now solved with each pin at the level that the logic
drives in reset, read from a short run of the logic alone and written as `.ic` values on the
inverter outputs. The probe then read the DCO 2 to 4 LSB from the characterisation's preset
(it had read 6 to 10 LSB before).

The same runs showed a second, smaller error. The probe's natural phase belongs to its own fine
code, and the corrected preset runs the DCO faster or slower from the preset (230 ns) to the
probed divided edge (605 ns), which moved the in-lock run's first sampled error to -78 ps at
slow. The bench now moves the natural phase by that gain, (f_new - f_probe) / f_new times the
time between the preset and the probed edge; on the probes of those runs this predicts -4582 ps
at slow, -5078 ps at typical and -5123 ps at fast, against the -4589 ps, -5077 ps and -5140 ps that
the in-lock runs showed. The in-lock run prints this first error as
`start_error_ps`. A DCO edge that crosses the divider's release would move the divided edge by a
whole DCO period instead; that is not predicted, and `start_error_ps` would show it.

Runs of the two-run bench after the reset-level fix and before the start-phase fix (schematic,
`signoff sim signoff/baton.toml loop -j 3`, outside CI):

| Corner | settle_locked | inlock_locked | preset_error_lsb | first sampled error (ps) | jitter_pp_ps | settle_error_pct | in-lock CPU s |
|---|---|---|---|---|---|---|---|
| typical | 1 | 1 | -0.62 | -37.5 | 34.3 | -1.9 | 2494 |
| slow | 1 | 1 | +1.34 | -78.4 | 66.8 | +1.8 | 2141 |
| fast | 1 | 1 | +1.56 | -60.9 | 73.6 | -2.9 | 3282 |

At slow the 64-cycle p-p is the pull-in from the -78 ps start: after cycle 40 the sampled error
stays within -15 to +11 ps (-9.6 to +0.5 ps at typical, -9.1 to +7.4 ps at fast).

The sign-off run of commit 02381b1 has both fixes. Its in-lock runs started 2.2, -10.5 and
-20.3 ps from lock at typical, slow and fast, held lock at every corner with 16 DCO edges in
every divided period and a correcting sign, and gave 16.2, 12.7 and 28.1 ps p-p over the 64
cycles (README, section 2).

## 10. In-lock run near a fine cell boundary

`make handover-lock` picks, within four bands of the preset, the band whose fine code for 800 MHz
lies nearest a cell boundary (a multiple of 32), and runs the in-lock run there. It was run once
at typical (schematic, after the reset-level fix and before the start-phase fix): band 211 put the
target at fine 702, and the probe moved the preset to 700, 4 LSB below the boundary at 704. The
run started 44 ps late, the integral crossed the boundary from 703 to 704 during the pull-in,
and the loop then settled on codes 704 and 705, one LSB above the boundary, with its sampled
error within -11.6 to +0.9 ps after cycle 40. The in-lock figures were `inlock_locked` 1, edge
counts 16, correction sign +1, preset error -0.61 LSB, jitter 49.0 ps p-p over the 64 cycles
(the pull-in from the 44 ps start), spur -68.7 dBc and 4.38 mW, for 2614 CPU s. The loop did not
settle into a toggle across the boundary itself, so this run shows the crossing but not a held
limit cycle that straddles it.

## 11. Solver settings tried for CI time

A clean-clone CI run of commit e9d8782 did not finish within CI's 120 minutes, so each transistor
deck of the loop was profiled. The figures below come from the fast corner's probe deck, cut to
150 ns or 60 ns and run directly with the sign-off tool's ngspice init, while four to eight other
simulations shared the machine. CPU seconds a Newton iteration varied by up to half between runs,
so iteration counts are compared here.

| Setting | Operating point iterations | Transient iterations (150 ns) | Result |
|---|---|---|---|
| as in the bench (trap, reltol 3e-3, trtol 1 set by ngspice for XSPICE) | 2,379 | 36,067 | kept |
| trtol 7 (`xtrtol=7`) | 2,379 | 24,889 | rejected, see below |
| trtol 7, abstol 1e-10, vntol 1e-5 | 2,374 | 24,324 | not pursued |
| Gear, order 2 | | 50,319 | rejected |
| device bypass | failed gmin stepping | 21,765 | rejected, the ring ran at 266 MHz in place of 916 MHz |
| no dynamic gmin stepping (`gminsteps=0`) | 1,143 | | not taken, source stepping reported a singular matrix on the way |
| 1 TOhm shunt on every node (`rshunt=1e12`) | 1,005 | unchanged over 66 ps | kept |
| 10 GOhm shunt on every node | 429 | | not taken, a hundred times gmin |

The operating point costs 90 to 120 CPU seconds of a loaded run without the shunt. A profile of
that phase shows half of the time in the sparse matrix's element search during gmin stepping.
The operating points with and without the shunt differ only on the divider's dynamic nodes,
which have no dc path and are driven within the first clock cycles, so the shunt stays in every
loop deck. ngspice's HSPICE mode, which the sign-off tool sets, made no difference to the
transient's iterations (10,030 either way over 60 ns).

Raising trtol to 7 cut the probe's accepted points by 18% and the ten-cycle in-lock run's CPU by
a quarter, but `make timestep` at typical then gave 13.13 ps p-p at the 33 ps ceiling against
4.53 ps at 6.25 ps with trtol 1. The truncation control is what places the extra points on the
ring's edges, so the decks keep ngspice's trtol of 1.

The preset correction now reads its slope from the preset and a point one cell (32 codes) either
side, measured in the characterisation deck, in place of the 256-code spacing of the fine curve.
In the fast corner's sign-off run of commit 02381b1 the probe and the in-lock run, two codes
apart, differed by 138 kHz where the 256-code slope gives 85 kHz, which left the preset 1.56 LSB
high. A single frequency point of the characterisation deck carries about 1e-4 of numerical
spread (dco bench, a 2e-10 change in one load capacitor), so a span narrower than a cell would
not give a better slope.

## 12. Correction sign read wrong at slow

A clean-clone CI run of commit 3d51e43 ended its in-lock run at slow with edge counts of 16,
9.4 ps p-p of sampled error and 13.3 ps p-p of output jitter, and yet printed
`correction_sign = -1`, so `loop.locked` was 0. The preset had landed 0.13 LSB from the target,
so the run started in lock and never left it. Every sampled error lay between -13.6 and -5.9 ps,
centred on -9.5 ps, because the detector's offset and the paths from the reference and divided
edges to it put the loop's lock point there. The sign test compared each decision with the sign
of the error, found agreement in 48% of the cycles, and called the correction wrong. The
frequency after cycles called late was 172 kHz above that after cycles called early, close to the
proportional unit of 182 kHz, so the correction was right.

The test now judges the decisions by the mean sampled error of the cycles called late against
those called early, which an offset does not move, and keeps the frequency comparison. Read
again from the saved waveforms, it gives +1 for that run at slow and for the sign-off run of
commit 02381b1 at all three corners. A swapped decision and a swapped switch still give -1 in
the tests, with and without an offset of ±9.5 ps.

## 13. Preset error at fast: the split node again

In the CI run of commit ecdc782 the in-lock run at fast read its DCO 1.80 LSB above the target,
after the probe had moved the preset from 520 to 522. The fine slope was not the cause. Every
loop deck was solved with its pins at the logic's reset codes (section 9), so at the band and
fine writes the split node of the fine divider started moving towards the preset's operating
point, and the charge it moved through the branches whose bits were on reached the ring. Code 522
has one more low bit on than 520, so the two decks drifted differently: two codes apart they
differed by about 160 kHz in the held window, against 86 kHz on the static curve.

Each loop deck is now solved with its pins at the levels that the logic drives after its preset
writes, read from a run of the logic alone with the reference running, so that the core starts
at the preset's own operating point, as after a long time in lock. The logic still posts its
reset codes for the first 11.5 reference cycles, before its writes land. Two probes at fast
(codes 520 and 522, band 196, schematic, runs outside CI) then read 799.9781 and 800.0551 MHz,
77 kHz apart. The run below used that start state with the core before the dump follower (DCO
core design notes, section 24).

| Corner | preset_error_lsb | start_error_ps | jitter_pp_ps | spur_dbc | settle_error_pct | Run |
|---|---|---|---|---|---|---|
| slow | +0.12 | +4.3 | 24.1 | -63.5 | +9.3 | `signoff sim signoff/baton.toml loop --corner fast,slow -j 2` |
| fast | -0.65 | +1.0 | 16.7 | -72.0 | -3.1 | the same run |

Both runs held lock with 16 DCO edges in every divided period and a correcting sign. At slow the
fine code wandered between 503 and 505 over the 64 cycles, with the sampled error between -16
and +1 ps, so the jitter is higher than the 13.3 ps of the CI run of ecdc782. The settling run at slow
settled in 2160 ns against 2360 ns from the model, 9.3% apart, where the CI run of ecdc782 had
1.8%.

The clean-clone CI run of commit fa51989, with the dump follower in the core (DCO core design
notes, section 24), gave the figures below. Its dco and model benches failed on a fault of the
bench runner (section 14), so that run did not end in a verdict on them.

| Corner | preset_error_lsb | start_error_ps | jitter_pp_ps | spur_dbc | power_mw | settle_error_pct |
|---|---|---|---|---|---|---|
| typical | +0.21 | -9.2 | 14.1 | -67.8 | 4.42 | +5.1 |
| slow | -0.61 | +3.3 | 22.5 | -85.4 | 4.46 | +8.3 |
| fast | +0.45 | +9.1 | 27.8 | -81.1 | 4.50 | -7.6 |

Every corner held lock in both runs, with 16 DCO edges in every divided period and a correcting
sign, so finding R2 is met at the three corners.

## 14. Run time: KLU and the settling run beside the in-lock run

Two changes cut the loop bench's CPU and its critical path. The transistor decks use KLU,
which took 162 s in place of 202 s on the first 200 ns of the typical probe deck, with the same
DCO frequency to 1e-8 and every edge within 1.3 ps. The settling run needs only
the preset, so it now runs in a second thread beside the in-lock run, and each deck's CPU is read
from its own process when it is reaped, so that two decks running at once keep separate figures.

| Corner | probe (s) | in-lock (s) | bench (s) | bench wall (s) | Run |
|---|---|---|---|---|---|
| slow, CI of ecdc782 | 692 | 2190 | 3515 | | CI |
| slow | 573 | 1392 | 2564 | 2278 | section 13 |
| fast, CI of ecdc782 | 1093 | 3174 | 5036 | | CI |
| fast | 801 | 2068 | 3525 | 3224 | section 13 |
| typical, CI of fa51989 | 697 | 2180 | 3571 | 3412 | CI |
| slow, CI of fa51989 | 592 | 1763 | 2944 | 2815 | CI |
| fast, CI of fa51989 | 849 | 2658 | 4359 | 4086 | CI |

The probe at fast took 27,214 accepted points, as many as before, so the cut is in the CPU of a
point. It is larger than the fifth that KLU gave in the controlled comparison, and the rest is
likely the machine's load, which differed between the runs (four to eight other ngspice runs in
the CI run, four to six here).

The first clean-clone CI run with the settling run in its own thread (commit c8ed006) lost the
settling run at typical. Both threads built their decks at once, and each ran the logic-alone
deck of section 13 under one file name. The settling thread wrote no deck of its own after that,
which points to it having read the other thread's files and raised, an error that the bench
reports only when it joins the thread after the in-lock run. That CI run was stopped after 44
minutes. Each deck now names its own logic run, and a test builds two decks'
levels at once from two threads.

The CI run of fa51989 that followed found a fault in the new runner. It sent ngspice's output and error streams to
one file, and ngspice buffers its output, so a 'dynamic gmin stepping' note on the error stream
landed inside the printed line of one band's frequency, and the dco bench stopped with no value
for it (the model bench likewise at slow). The runner now catches the streams apart and writes
the error stream after the output, as the earlier runner did, and a test prints a figure around
an error message.

## 15. One whole transistor run

The two runs of sections 5 to 14 compared the model with a settling run whose oscillator came from
the model's own tables, so model_agreement held by construction, and the in-lock run's count of
DCO edges a divided period could not see a loop that drifts. The loop bench now makes one run at
each corner, the whole transistor loop from a 200 ps step, and reads every loop figure from it.
The two-run form is kept as `make lock-fitted` and no longer runs in CI. `make handover-lock`
makes the same whole run with the preset within a few LSB of a fine cell boundary (section 10),
at the corner that `HANDOVER_CORNER` names. It has not been run in this form.

The bench first characterises the corner (band search, fine curve with bb toggling, the local
slope a cell either side of the preset, the proportional unit held and toggled, the hand-over
kick). The run itself then starts from that preset. The co-simulated logic is built for each run
with the preset as its reset codes, so no band or fine line moves before the release, and the
deck is solved with its pins at those levels and the proportional gain off, as the logic holds it
until its last preset write. Reset lasts four reference cycles. From 60 ns the run reads the DCO
over 96 edges, adds half a toggled unit and moves the fine preset pins to the code that the fine
curve gives for 800 MHz (finding R2), 4 ns before the logic latches its FINE write. The last write
(CTRL) lands at 250 ns and enables one proportional unit, the fine code takes the corrected preset
at 270 ns, and the divider is released at 440 ns, 7 cycles after the last write. Section 21 gives
the reasons for this start, which replaced a probe deck of its own.

The run pauses at the first divided edge, reads the DCO period over the 80 held edges that end a
reference period before it, and predicts the next divided edge from it. It then moves the
reference pulse, by an `alter` of its delay at a moment when the pulse and its moved copy are both
low, so that the reference edge paired with that divided edge comes 200 ps before it. The step is
therefore placed from the run's own divider, with no phase carried over from another deck. The
run ends 184.25 reference cycles after the first divided edge and is measured afterwards, with no
early stop.

The figures that the run prints are given in the table below. Every in-lock figure is read over
the last 64 reference periods of the run.

| Figure | Reading |
|---|---|
| `settle_ns` | last time the sampled error leaves ±40 ps about the mean of the last 64 samples |
| `start_error_ps` | first sampled error after the step |
| `preset_error_lsb` | preset less the mean fine code of the last 64 cycles (positive when the DCO runs fast at the preset) |
| `fine_move_lsb` | largest distance of the fine code from the preset after the step |
| `edge_count_min`, `edge_count_max`, `edge_count_total` | DCO edges in each reference period and in all 64 |
| `error_spread_ps` | largest distance of the sampled error from its mean over the last 32 cycles |
| `decisions_seen` | distinct decisions in the last 16 cycles |
| `correction_sign` | section 12, over the last 64 cycles |
| `jitter_pp_ps` | p-p of the output edges against the ideal period 1/(16 × 50 MHz), phase fitted, period not |
| `spur_dbc`, `power_mw` | last 64 whole reference cycles |
| `longest_run`, `loss_of_lock_count` | decisions from the step on, and the logic's count |
| `held_error_lsb` | DCO error over the held cycles before the release, at the corrected preset |
| `probe_error_lsb` | DCO error at the characterisation's preset, read by the run before the preset writes |
| `locked` | 1 when the error settles within 120 cycles (the run less the 64 read in lock, section 21.3), the fine code moves at least 3 LSB, every count is 16 ± 1 and the total 1024 ± 1, the spread is within 20 ps, both decisions appear and the correction sign is +1 |
| `model_settle_longest_cycles` | longest settling of the loop model from the run's start error, with presets from 2 LSB below to 2 LSB above the run's |

The model is started from the run's first sampled error, at the run's preset, with a DCO offset
(`model_offset_lsb`) that puts its lock code at the run's final mean fine code in the model's own
table terms, so that the rounding of the characterisation's preset is not counted twice. Its
tables come from the characterisation and from the run's divider delay and high time, and it is
settled by the same measure (`settle_error_pct`). The proportional unit is the static one, bb held
high and then low, printed as `prop_unit_static_hz`, until a unit measured with bb toggling at the
reference rate replaces it in one call of `characterise()`.

Tests of the measurement code run a small recurrence of the lock gear (one unit of 5 ps, a quarter
LSB of 0.98 ps, latencies 1 and 2). A held lock prints 1 with presets 2, 0 and -3 LSB off and with
detector offsets of ±12 ps. A dead integral with the DCO 3.5 LSB fast (a drifting phase, under one
unit), a fine code stopped at a rail 0.1 unit beyond what the switch holds (a frequency error of
a tenth of a unit), a fine code that never moves, a swapped switch, an excursion of either sign one
cycle past the settling bound (one cycle inside it still prints 1), a spread of 25 ps in either
sign and three missing DCO edges each print 0.

## 16. Bridged control lines

A control line that holds one level through the whole run is driven by the co-simulation's bridge
in place of its kit inverter. A line qualifies when the logic-alone run (section 13) never moves it
after its first outputs, when it is not the divider's restart, and, for a fine line, when it holds
its level for every fine code within 48 of the preset. While the logic drove its own reset codes
before the preset writes, the band and fine bits that those codes changed were left out, and 67 to
70 of the 94 lines qualified. With the reset codes at the preset (section 21) only the
proportional gain bit moves before the release, and 74 lines qualify at each corner, every band
line among them. The bridge gives the pin the complement of the logic bit, as the inverter did, with
the full-swing rise and fall that the pin's own kit inverter shows into its load, measured per pin
in a 6 ns deck of the loop's blocks (13 to 279 ps at the three corners). Each bridge drives its pin through 100 Ohm,
because an `.ic` on a node that a bridge drives directly is ignored at the operating point. The run
saves every bridged pin and fails when any of them moves by more than a tenth of vdd after its
first nanosecond (`static_swing_v`).

The comparison was made once at typical, both runs side by side from one probe (`make
lock-bridges`, commit fa2e044, schematic). Its figures are given in the table below.

| Figure | Bridged lines | Every line on its kit cell |
|---|---|---|
| lines bridged | 67 | 0 |
| `locked` | 1 | 1 |
| `settle_ns` | 1520 | 1520 |
| `start_error_ps` | 196.5 | 197.0 |
| `preset_error_lsb` | +1.19 | +1.11 |
| `jitter_pp_ps` | 15.04 | 14.78 |
| `spur_dbc` | -70.4 | -68.4 |
| `power_mw` | 4.418 | 4.418 |
| run CPU (s) | 2,401 | 3,085 |
| accepted and rejected points | 171,644 and 39,905 | 171,607 and 40,053 |
| device load (s) | 1,844 | 2,427 |

The jitter moved by 0.26 ps and the settling time not at all, inside the 1 ps and 2% that the
bridges must keep, so every loop deck bridges its static lines. The two runs made the same
decisions for the first 109 cycles after the step, with their sampled errors within 5.9 ps of
each other. At cycle 110 the sampled error was -2.3 ps and one decision differed,
after which the two limit cycles follow their own sequences, up to 11.1 ps apart. The bridges cut
the run's CPU by 22% at the same time points, all of it in device load.

## 17. Run time

The whole run of the corners' build, its probe to the third divided edge and the release with
200 cycles after it, took 6,415 CPU s at fast in CI. Each cut below was measured on the runs of
section 18 or on the comparison of section 16, with four to nine simulations sharing the eight
cores.

| Attempt | Measured on | CPU (s) |
|---|---|---|
| 1. probe ends at the release, the step is placed from the run's own first divided edge, and the divider's delay and high time come from the run | probe at fast | 355, against 849 for the probe to the third divided edge in the CI run of fa51989 |
| 2. static lines bridged (section 16) | run at typical, 229 cycles | 2,401, against 3,085 on kit cells |
| 3. probe left out | bench at typical | would save the probe's 305 of 2,664, not taken (below) |

With the logic as built then, the start before the release could not be cut by the bench. The
release came about 29 reference cycles into each deck (2 cycles of reset, 2 of the logic's
synchroniser, 5 preset writes and the 16 cycles that the logic waits after the last write).
Section 21 builds the logic for each run with its reset codes at the preset and a shorter wait.

The run without the probe (typical, own header, schematic) locked and settled in 1,700 ns, with
the fine code settling 1.8 LSB above the characterisation's preset, and the model agreed within
2.4%. The probe moved the preset by 2.7 LSB at typical, 3.5 LSB at slow and 3.4 LSB at fast, so
without it the slow and fast runs would start 3 to 4 LSB from their lock points, where the rings
of the first loops came from (section 4). It costs about 30 reference cycles, 11 to 12% of the
bench, and every corner fits its budget with it, so it stays.

A profile of the run at fast, from ngspice's own counters, gave the figures below.

| Deck | Accepted points | Rejected points | Newton iterations a point | Analysis (s) | Device load (s) | ms an accepted point |
|---|---|---|---|---|---|---|
| probe | 24,432 | 8,093 | 4.25 | 354 | 266 | 14.5 |
| run | 192,003 | 65,493 | 4.41 | 2,715 | 2,062 | 14.1 |

Device load is three quarters of the analysis time, and the bridged kit cells were the part of it
that the bench could remove. A quarter of the attempted points are rejected at fast (a fifth at
typical), the run accepts about 52 points a DCO cycle (47 at typical), and each point takes over
four Newton iterations. The step ceiling and trtol that decide both stay as the step comparison
of finding R5 and section 11 left them, so nothing further was cut.

## 18. The three corners

The whole run was made once at each corner on commit fa2e044 (`signoff sim signoff/baton.toml
loop --corner CORNER`, schematic, outside CI, the three corners side by side with up to six other
simulations on the machine). Every figure below comes from the whole transistor loop at that
corner, except `settle_error_pct`, which compares the loop model with it.

| Figure | typical | slow | fast |
|---|---|---|---|
| `locked` | 1 | 1 | 1 |
| `settle_ns` | 1520 | 1760 | 1420 |
| model settling (ns) | 1560 | 1700 | 1600 |
| `settle_error_pct` | +2.6 | -3.4 | +12.7 |
| `start_error_ps` | 196.5 | 194.8 | 204.3 |
| `preset_error_lsb` | +1.19 | -0.69 | -0.19 |
| `fine_move_lsb` | 8 | 10 | 8 |
| edge counts (min, max, total) | 16, 16, 1024 | 16, 16, 1024 | 16, 16, 1024 |
| `error_spread_ps` | 5.6 | 4.5 | 9.2 |
| decisions in the last 16, correction sign | 2, +1 | 2, +1 | 2, +1 |
| longest run, loss-of-lock count | 52, 0 | 57, 0 | 47, 0 |
| `jitter_pp_ps` | 15.0 | 13.4 | 22.8 |
| `spur_dbc` | -70.4 | -74.8 | -73.5 |
| `power_mw` | 4.42 | 4.46 | 4.50 |
| preset band, fine (characterised, run) | 215, 516, 519 | 244, 499, 502 | 196, 520, 523 |
| lines bridged | 67 | 68 | 70 |
| run CPU (s) and accepted points | 2,139 and 171,644 | 2,002 and 156,964 | 2,709 and 192,003 |
| bench CPU (s) and wall time (s) | 2,664 and 2,690 | 2,482 and 2,514 | 3,276 and 3,317 |

Every corner locked, and the model agreed within 12.7%, where the whole run of the corners' build
at fast was 25.8% from it with a band of ±15 ps. The typical run repeated the bridged run of
section 16 point for point. The preset error at typical is 1.2 LSB, outside the ±1 LSB that
finding R2 asked of the probe, because the held cycles read the DCO 0.6 LSB fast, and the lock
point settled 0.6 LSB further down. The fast corner, the longest, took 55 minutes of the 75 that
the bench may spend, so no corner falls back to the in-lock run of section 5.

## 19. The repaired core

The repaired DCO core (counted copies, dump node amplifier, DCO core notes sections 25 to 31)
changes the proportional unit and the band codes, so the whole run was made again at each corner
on the code of commit 29fc160 (`signoff sim signoff/baton.toml loop --corner CORNER`, schematic,
outside CI, the three corners side by side with up to three other simulations on the machine).
The characterisation now measures the proportional unit with bb toggling at the reference rate
and the hand-over kick (model notes, sections 2.1 and 2.2), and the model comparison takes both.
The probe's held reading is turned into the toggling mean by taking off the static unit at the
level bb holds and adding half the toggled unit. The figures are given below.

| Figure | typical | slow | fast |
|---|---|---|---|
| `locked` | 1 | 1 | 1 |
| `settle_ns` | 1440 | 1600 | 1560 |
| model settling (ns) | 1620 | 1620 | 1540 |
| `settle_error_pct` | +12.5 | +1.3 | -1.3 |
| `start_error_ps` | 199.6 | 196.2 | 205.1 |
| `preset_error_lsb` | +0.28 | +1.44 | -0.25 |
| `fine_move_lsb` | 8 | 8 | 8 |
| edge counts (min, max, total) | 16, 16, 1024 | 16, 16, 1024 | 16, 16, 1024 |
| `error_spread_ps` | 7.2 | 5.3 | 8.4 |
| decisions in the last 16, correction sign | 2, +1 | 2, +1 | 2, +1 |
| longest run, loss-of-lock count | 49, 0 | 57, 0 | 51, 0 |
| `jitter_pp_ps` | 17.4 | 14.2 | 17.5 |
| `spur_dbc` | -70.6 | -75.1 | -67.9 |
| `power_mw` | 4.63 | 4.71 | 4.69 |
| proportional unit, static and toggled (kHz) | 204.3, 195.1 | 207.0, 185.3 | 212.4, 223.4 |
| kick, up and down (ps of delay) | -1.05, +1.92 | -2.65, +2.76 | -1.13, +1.55 |
| preset band, fine (characterised, run) | 181, 496, 499 | 205, 529, 534 | 165, 483, 487 |
| lines bridged | 68 | 68 | 69 |
| run CPU (s) and accepted points | 1,135 and 171,658 | 880 and 157,063 | 1,342 and 192,155 |
| bench CPU (s) and wall time (s) | 1,456 and 1,466 | 1,159 and 1,168 | 1,751 and 1,762 |

Every corner locked, and the model agreed within 12.5%. The accepted points match those of
section 18 within 0.1%, while the CPU seconds fell by about half. The earlier runs shared the
eight cores with up to six other simulations, these with up to three, so the CPU seconds of a
run depend on the machine's load and the accepted points are the figure to compare runs by. The
preset error at slow is 1.4 LSB, outside the ±1 LSB of finding R2: the held cycles read the DCO
1.1 LSB fast after the probe's correction, so the probe still misses the run's own operating
point by about a proportional unit's fifth. The integral takes it up in the settling, which the
run's fine code shows moving 8 LSB.

## 20. Run near a fine cell boundary on the repaired core

`make handover-lock HANDOVER_CORNER=slow` ran the whole run at the slow corner, where the finedac
bench reads the largest hand-over (2.76 ps), on the code of commit 29fc160 (schematic, outside
CI). Band 206 puts the target 4 LSB above the boundary at code 480 (preset fine 484 after the
probe). The run locked: settling 1640 ns, 11.7 ps p-p, -73.3 dBc, 4.71 mW, preset error
+1.11 LSB, 8 LSB of fine move and 1024 DCO edges in the last 64 cycles. The fine code crossed
the boundary twice in the pull-in and held at 482 and 483 over the last 64 cycles, so the run
shows no hand-over in lock. The model places its lock point on the boundary (code 511.5) and
reads 13 ps p-p at slow with the measured kicks, against 9 ps away from it (model notes,
section 5). The bench printed no `settle_error_pct` in this form, because the boundary form does
not run the model.

## 21. Run time against commit 4e0c7ae

A clean-clone CI of commit 4e0c7ae on another machine of the same kind stopped the loop bench at
fast after its 90-minute time-out (design review finding R35). The bench's CPU was therefore cut
against that commit, measured on one machine. Every figure of this section comes from the whole
transistor loop with the extracted core unless it names the model.

### 21.1 Profile of commit 4e0c7ae

Commit 4e0c7ae was run with `signoff sim signoff/baton.toml loop -j 3`, the three corners side by
side. The CPU seconds of its decks are given in the table below.

| Deck | Decks a corner | typical | slow | fast |
|---|---|---|---|---|
| band search | 9 | 68.0 | 57.1 | 70.8 |
| fine curve | 1 | 28.8 | 26.3 | 30.7 |
| local fine curve | 1 | 17.4 | 16.2 | 18.7 |
| proportional unit | 1 | 73.7 | 71.2 | 79.6 |
| hand-over kick | 2 | 35.2 | 34.2 | 47.4 |
| kit-cell edges of the bridged lines | 1 or 2 | 20.9 | 12.5 | 9.8 |
| probe to the release | 1 | 181.5 | 136.2 | 246.4 |
| run | 1 | 1,219.9 | 1,012.7 | 1,459.8 |
| bench | | 1,645.7 | 1,366.6 | 1,963.5 |

The solver's counters of the two loop decks are given in the table below.

| Deck | Corner | Accepted points | Rejected points | Newton iterations | Device load (s) |
|---|---|---|---|---|---|
| probe | typical | 21,972 | 4,986 | 111,097 | 123 |
| run | typical | 171,123 | 39,790 | 903,703 | 822 |
| run | slow | 156,795 | 22,055 | 739,214 | 691 |
| run | fast | 192,275 | 64,393 | 1,131,500 | 999 |

The loop decks take 85% of the bench at typical. Their points are spread evenly over the run,
held or released, at about 746 a reference cycle (47 a DCO cycle) at typical, so their cost is the
number of reference cycles simulated: 29.3 in the probe and 229.5 in the run. In the run, 58% of
the simulated time is covered by steps at the 33 ps ceiling, and the other half of the points are
shorter steps placed by the truncation test, whose tolerance ngspice drops to 1 in a deck with
event-driven models. A fifth of the attempted points (a quarter at fast) are rejected by that
test, and a point takes 4.1 to 4.4 Newton iterations. Device load is two thirds of the analysis,
and about 0.9 ms an iteration on this machine with three loop runs side by side.

### 21.2 Cuts

The cuts below follow the attempts of section 17. Attempts 4 to 6 were measured at typical, and
the counters of a deck are the figure to compare by, because the CPU of a point moved by up to 60%
with the machine's load.

| Attempt | Commit | Change | Figures it moved |
|---|---|---|---|
| 4 | 4032973 | logic built for each run with its reset codes at the preset; 7 cycles from the last preset write to the release in place of 16; band lines bridged; band search from a power law through the codes measured; code 512 of the fine curve taken from the search | probe 15,207 points (21,972), run 146,388 (171,123); band search 2 decks and 19 s (9 decks, 68 s); locked, 1500 ns, 13.8 ps, -70.0 dBc, 5.11 mW, preset error +1.84 LSB |
| 5 | 79220af | truncation tolerance 3 | rejected: ten cycles in lock moved 1.93 ps from a run at 200 steps a DCO cycle (below) |
| 6 | 0ac106d | the run reads its own DCO before the preset writes and moves the fine preset pins (no probe deck); reset of four cycles; 184 cycles after the step (section 21.3); tolerance 3 | run 131,509 points and 643,715 iterations, against 1,014,800 in the probe and run of 4e0c7ae; locked, 1600 ns, 11.6 ps, -67.5 dBc, 5.11 mW, preset error -0.72 LSB |
| 7 | d1f0fcc | truncation tolerance 2 | kept: 0.62 ps from the run at 200 steps a DCO cycle |

Attempt 4 moved the start, not the loop. With the preset as the logic's reset codes no control line
moves before the release except the proportional gain, which the logic enables with its last
write, so the deck holds the state in which it was solved, the band lines join the bridged lines,
and the wait after the writes only has to cover the held reading. The CPU of that run (1,905 s)
is not comparable, because 16 to 20 other simulations shared the machine and a point took 11.3 ms
against 7.1 ms.

The tolerance was first judged on the first 400 ns of the probe deck of attempt 4 (typical),
with the DCO free-running and the gain enabled at 230 ns. The Newton iterations and the spread of
the output's periods over 280 to 395 ns are given in the table below.

| Ceiling, tolerance | Newton iterations | Rejected points | Output period p-p (ps) |
|---|---|---|---|
| 33 ps, 1 | 74,354 | 3,320 | 2.5 |
| 33 ps, 2 | 63,496 | 1,372 | 1.2 |
| 33 ps, 3 | 59,903 | 585 | 2.9 |
| 33 ps, 5 | 57,523 | 124 | 1.6 |
| 40 ps, 3 | 54,609 | 585 | 6.3 |
| 50 ps, 2 | 52,898 | 1,398 | 28.0 |
| 66 ps, 3 | 44,600 | 1,208 | 32.4 |

A ceiling above 33 ps spreads the output's periods by 6 to 32 ps and moves the DCO by 0.3 to 0.6
MHz, so the ceiling stays. Past a tolerance of 3 the steps sit at the ceiling and little more is
gained. `make timestep` judged the tolerance by finding R5 (BATON_LOOP=timestep, typical, each
setting from its own probe): 12.74 ps at tolerance 3 against 10.81 ps at 6.25 ps on commit
254fe5d, and 11.42 ps at tolerance 2 against 10.79 ps on commit d1f0fcc. The earlier comparison
of section 11 took both runs from one probe, but the DCO runs 0.06% faster at 6.25 ps than at
33 ps (800.33 against 799.85 MHz at fine code 491), so the finer run drifted about 10 ps a cycle
and showed no limit cycle. Each setting now has its own probe.

Attempt 6 folded the probe into the run. The preset writer latches the FINE write's data 5.5
reference cycles after reset falls, so with a reset of four cycles the run reads the DCO over 96
edges from 60 ns, while the gain is still off, and moves the pins of the fine preset 4 ns before
that edge. The held frequency plus half a toggled unit is the mean that the preset must give, so
the static unit no longer enters the correction. The release follows 7 cycles after the last write
(440 ns, 22 cycles), where the probe deck and the run of 4e0c7ae held 29 cycles each.

The remaining candidates were measured and not taken. The proportional-unit deck with its states
cut to low, toggling and high (a prefix of the five states, read from the saved waveforms of the
4e0c7ae runs) would save 19% of that deck, but moved the toggled unit by up to 2.4% (its two
toggling windows differ by 6% at typical). Leaving out the local fine curve would save 17 s, and
the slope across 256 codes then sets the correction, which attempt 4's 8-code correction already
missed by 0.9 LSB.

### 21.3 Run length

The run of 4e0c7ae and the earlier whole runs settled within 66 to 88 cycles of the step at the
three corners (sections 18 and 19). The loop rings, with an undershoot of about 125 ps near cycle
55 and a second overshoot of about 40 ps near cycle 105, so the settling measure gives either the
end of the first ring or, when the second overshoot leaves the ±40 ps band, about 110 cycles. The
loop model was run on the tables that the bench of 4e0c7ae wrote at each corner, from start errors
of 195, 200 and 205 ps and with presets 2 LSB below to 2 LSB above each run's own, in steps of
0.2 LSB. Its longest settling is given in the table below.

| Corner | Within 1 LSB (cycles) | Within 2 LSB (cycles) |
|---|---|---|
| typical | 81 | 83 |
| slow | 110 | 119 |
| fast | 79 | 80 |

At slow the second overshoot leaves the band from 1 LSB above the run's preset. The preset errors
of the whole runs have ranged over 2.5 LSB (-0.7 to +1.8), so the settling bound is set at 120
cycles, the slow corner's longest within 2 LSB, and the run lasts 120 + 64 = 184 cycles after the
step, against 200. `locked` asks for settling within the first 120. Each run now prints the same
sweep of the model from its own start error, in steps of 0.5 LSB (`model_settle_longest_cycles`).

### 21.4 The three corners

Commit da49d45 was run with `signoff sim signoff/baton.toml loop --corner typical,slow -j 2`,
the two corners alone on the machine, and then with `--corner fast`, beside up to three short
decks of other benches. Every corner locked. The figures are given in the table below.

| Figure | typical | slow | fast |
|---|---|---|---|
| `locked` | 1 | 1 | 1 |
| `settle_ns` | 1640 | 1740 | 1480 |
| model settling (ns) | 1520 | 1540 | 1520 |
| `settle_error_pct` | -7.3 | -11.5 | +2.7 |
| `model_settle_longest_cycles` | 85 | 84 | 80 |
| `start_error_ps` | 196.5 | 197.2 | 203.2 |
| `preset_error_lsb` | -1.17 | -0.33 | +0.80 |
| `probe_error_lsb`, preset moved from and to | -4.88, 491 to 496 | -7.74, 492 to 500 | +0.19, 502 to 502 |
| `held_error_lsb` | -2.12 | -1.22 | -0.13 |
| `fine_move_lsb` | 10 | 9 | 8 |
| edge counts (min, max, total) | 16, 16, 1024 | 16, 16, 1024 | 16, 16, 1024 |
| `error_spread_ps` | 8.7 | 7.2 | 8.9 |
| decisions in the last 16, correction sign | 2, +1 | 2, +1 | 2, +1 |
| longest run, loss-of-lock count | 50, 0 | 57, 0 | 51, 0 |
| `jitter_pp_ps` | 15.7 | 15.1 | 17.6 |
| `spur_dbc` | -82.7 | -69.5 | -60.0 |
| `power_mw` | 5.11 | 5.18 | 5.18 |
| lines bridged | 74 | 74 | 74 |
| characterisation CPU (s) | 182 | 170 | 256 |
| run CPU (s), accepted and rejected points | 915, 135,410 and 13,959 | 785, 130,570 and 5,416 | 1,302, 143,646 and 14,511 |
| run Newton iterations | 681,000 | 581,000 | 912,000 |
| bench CPU (s), against 4e0c7ae | 1,106 (67%) | 965 (71%) | 1,574 (80%) |

The loop decks took 67%, 70% and 72% of the Newton iterations of commit 4e0c7ae's probe and run
at typical, slow and fast. A Newton iteration cost 0.90, 0.89 and 1.01 ms of device load against
0.91, 0.93 and 0.88 ms in the runs of 4e0c7ae, so the bench CPU figures compare like with like at
typical and slow, and the fast one carries about 14% of the machine's load. The fast run took 5.8
iterations a point against 4.4 before, which the other corners did not show; its cause was not
looked into. The spur at fast is -60.0 dBc against -71.6 dBc on 4e0c7ae, 28 dB inside the
specification's limit, and its cause was not looked into either.

### 21.5 Failures met

**The first band-search floors sat above the frequency.** A floor of 0.85 of the lowest frequency
measured was above the frequency of a code far below it, which a test with the target near code 40
found. The floors now come from the power law through the measured codes, and a point whose run
still ends short is run again at the default length.

**The first in-deck probe needed a cell either side of the preset.** It used the slopes on either
side of the preset, which at typical ends 21 codes away at the curve's point 512, and the bench
stopped before the run. The deck now reads its code off the whole fine curve, as the bench's
correction does.

**ngspice's echo prints six digits.** The held frequency reached the bench 500 Hz coarse, and the
check of the deck's code against the bench's correction failed by 0.004 codes after the whole run
of attempt 6. The deck prints the frequency's offset from the target.

### 21.6 What sets the floor

Half of commit 4e0c7ae's CPU (823, 683 and 982 s) was not reached at any corner after four
attempts. The run alone costs more than half of the old bench at typical (915 s against 823 s), and
its cost is the product of three figures that the bench cannot move further:

- 206 reference cycles: 22 before the release (four of reset, the five preset writes and the
  proportional gain's settling, then 80 held edges for the step's placement), the 120 of the
  settling bound of section 21.3, and the 64 read in lock;
- about 660 to 700 accepted points a reference cycle, which the 33 ps ceiling and the truncation
  tolerance of 2 set, both at the limit of finding R5's comparison;
- 4.3 to 5.8 Newton iterations a point at about 0.9 ms each for the deck's 550 devices.

Half at typical would need the run near 140 reference cycles at today's cost a cycle, or a
coarser step that finding R5 rejects. The characterisation (170 to 256 s) holds the rest: the
proportional-unit deck (73 to 97 s) and the hand-over decks (35 to 60 s) keep their accuracy and
stay as they are.


## 22. The band line's filter in the loop

Every figure of this section comes from the whole transistor loop with the extracted core and the
band line's low-pass of baton_coarse_dac, unless it names the model.

### 22.1 The probe read the DCO inside the line's start tail

The first run with the filter, commit 134ea81 at slow (`signoff sim signoff/baton.toml loop`,
three corners side by side, the slow corner alone finished), locked but moved 14 LSB, settled in
2200 ns against 1740 ns unfiltered, and read 30.1 ps peak-to-peak in lock against 15.1 ps; its
preset lay -4.55 LSB from the lock point, where the in-deck probe had moved it one code down, and
the phase error was still ringing through the last 64 cycles. The DCO's frequency over 30 ns
windows of that run fell from 812.7 MHz at the start to 799.71 MHz at 240 ns, and the probe's
window, 96 edges from 60 ns, read it 0.25 MHz (about 7 LSB) fast.

A copy of the deck up to 500 ns with the line's nodes saved showed the cause. The co-simulated
logic posts its first outputs only after the operating point, so at the deck's first step the
bridged lines leave their solved levels for about a nanosecond (band1 reached 0.77 V) and
band_hold dips to 1.39 V. The band diode falls 66 mV in the first step and vband_p 3.3 mV, and
with the bypass closed the line's 18.5 pF returns through the transmission gate and the diode
with a time constant of about 40 ns at slow: vband_p was 2.0 mV low over the first 30 ns, 0.56 mV at
30 to 60 ns and 0.17 mV at 60 to 90 ns, and settled from about 180 ns. Before the filter the line held some 30 fF and the
same start was over within a few nanoseconds. The characterisation decks drive their pins from
voltage sources, and the first point deck of the slow corner's fine curve (band 269), run to
600 ns, held vband_p within 0.15 mV of its operating point from the start and its frequency within 0.1 MHz from 30 ns.

The chip has no such start: its lines leave reset at their levels. The decks therefore hold reset
for 11 reference cycles in place of 4, and the probe reads its 96 edges from 190 ns, five time
constants after the start, and ends before the pins are moved at 326 ns, 4 ns before the preset writer
latches the FINE write (commit a67d0b4). A test keeps the window inside those bounds. The run gains 7 reference cycles
before the release, 29 in all.

### 22.2 The three corners

Commit a67d0b4 was run with `signoff sim signoff/baton.toml loop -j 6`, the three corners side by
side and alone on the machine. Every corner locked, and every loop row was met. The figures are
given in the table below.

| Figure | typical | slow | fast |
|---|---|---|---|
| `locked` | 1 | 1 | 1 |
| `settle_ns` | 1520 | 1680 | 1560 |
| model settling (ns) | 1500 | 1520 | 1600 |
| `settle_error_pct` | -1.3 | -9.5 | +2.6 |
| `model_settle_longest_cycles` | 79 | 83 | 115 |
| `start_error_ps` | 197.1 | 195.5 | 195.1 |
| `preset_error_lsb` | +1.13 | +0.73 | +3.36 |
| `model_offset_lsb` | -1.95 | -3.73 | +3.46 |
| `probe_error_lsb`, preset moved from and to | -2.97, 494 to 497 | -5.09, 523 to 528 | +0.36, 503 to 503 |
| `held_error_lsb` | +0.16 | +0.02 | +1.42 |
| `release_step_lsb` | -0.08 | +0.06 | -0.28 |
| `fine_move_lsb` | 8 | 8 | 9 |
| edge counts (min, max, total) | 16, 16, 1024 | 16, 16, 1024 | 16, 16, 1024 |
| `error_spread_ps` | 7.6 | 6.0 | 7.6 |
| longest run, loss-of-lock count | 52, 0 | 58, 0 | 59, 0 |
| `jitter_pp_ps` | 14.1 | 14.6 | 18.4 |
| `spur_dbc` | -78.7 | -70.6 | -58.8 |
| `power_mw` | 5.11 | 5.17 | 5.18 |
| run: accepted points, iterations a point | 140,044, 4.56 | 134,997, 4.27 | 148,376, 5.74 |
| run CPU (s), bench CPU (s) | 1,368, 1,592 | 1,154, 1,373 | 1,580, 1,832 |

The held reading now agrees with the lock point to 0.2 LSB at typical and slow. At fast the run
locks 3.4 LSB above its preset while the held cycles read 1.4 LSB: the rest is the loop's own
offset, which the model, run from the same start and preset, gives as 3.5 LSB. The switch's kicks
are unequal there (-1.0 ps at each rise against +2.3 ps), so the limit cycle centres off the
preset's frequency. The preset cannot be nearer than that offset, and `preset-error` stays in
`signoff/pending` with these figures.

The run's points and iterations are those of commit da49d45 (section 21.4) within 3%, but a
point took 8.5 to 10.6 ms against 6.0 to 9.0 ms there. The same 500 ns copy of the slow deck took
121 CPU s beside two loop benches and 77 s alone, so a loop run's CPU on this machine moves by up
to 60% with what runs beside it, and only runs side by side compare.

### 22.3 Attempt 8: Newton tolerances

A 900 ns window of the fast run of commit 134ea81, run alone from its own deck, took 75,673 Newton
iterations with the default tolerances, 74,758 with vntol of 10 µV and 74,085 with abstol of
0.1 nA, with the same accepted points within 0.2%. A gain of 1 to 2% does not pay for a looser
solution, and the tolerances stay at ngspice's defaults.

### 22.4 Against commit 4e0c7ae, side by side

Commit 4e0c7ae and commit a67d0b4 were run at once with `signoff sim signoff/baton.toml loop
--corner typical,fast -j 2` each, four loop benches side by side and nothing else on the
machine. Both commits locked at both corners (jitter 14.4 and 17.8 ps on 4e0c7ae, 14.1 and 18.4
ps on a67d0b4). The CPU seconds are given in the table below.

| Deck | 4e0c7ae typical | a67d0b4 typical | 4e0c7ae fast | a67d0b4 fast |
|---|---|---|---|---|
| probe to the release | 164 | in the run | 200 | in the run |
| run | 1,409 | 1,033 | 1,780 | 1,353 |
| run: accepted points, iterations a point | 171,123, 4.28 | 140,044, 4.56 | 192,275, 4.41 | 148,376, 5.74 |
| bench | 1,814 | 1,220 | 2,238 | 1,557 |
| bench against 4e0c7ae | | 67% | | 70% |

The bench takes 67% and 70% of commit 4e0c7ae's CPU on one machine, not the half that finding
R35 asks, for the reasons of section 21.6; the reset of 11 cycles (section 22.1) adds 7 of the
run's 213 reference cycles. At fast a67d0b4's run takes 5.74 Newton iterations a point against
4.41, so it makes 23% fewer points than 4e0c7ae's run but as many iterations (852,000 against
848,000); why the fast corner's points need more iterations since attempt 4 (section 21.4) was
not found.
`loop-runtime` stays in `signoff/pending`.
