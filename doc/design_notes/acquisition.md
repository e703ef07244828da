# Acquisition design notes

## 1. Design

Automatic mode reaches lock through the band search, a 16-cycle divider restart and three
gears of 214 cycles before the lock gear (300 cycles until section 6). Gear 0 (31 proportional units, an integral step of
8 LSB) must pull in whatever residual the search leaves, up to about ±1.4%. The divided clock is
high for only N - 6 DCO periods, so the detector reads "late" whenever the phase is more than
that high time early, which at N = 8 is any phase from a quarter to a half period early. An
acquisition guard in baton_ctrl therefore checks bb against the divided-edge count during
gear 0, and lets the count decide the integral once the two disagree.

The guard keeps a reference count that advances by one every reference cycle from the divider's
release, and compares it with the synchronised divided-edge count. The difference (lead) is 0
when the cycle's divided edge came before its reference edge and -1 when after it, whatever
the duty cycle. A whole cycle slipped either way moves the reference by a cycle. The guard's
rules are given in the table below.

| Condition in gear 0 | Action |
|---|---|
| bb = 1 with lead = 0 on two cycles in a row | count mode until the end of gear 0 |
| lead above 0 or below -1 | count mode, reference moved by a cycle |
| count mode | integral up when lead is negative, down otherwise |
| count mode, bb disagrees with the count | pgain is 0 in the next cycle |

The switch is held off while bb disagrees because bb drives it directly, so it would otherwise
push the wrong way with 31 units. The guard is armed three cycles after the release, when the
count first shows the divided edges, and is never armed in manual mode or in gears 1 to 3.
While bb and the count agree the loop runs exactly as before. In the model sweep the guard
changed only cases at +1.5%, those that never locked and those at N = 11 to 16 that had touched
a rail in gear 0, and every other case gave the same per-cycle record.

Count mode adds one cycle of latency to the integral (the Gray synchroniser), which gear 0
tolerates. The logic test bench and the logic bench never enter count mode, except the timeout
case, whose stuck decision gives no lock either way.

## 2. Failure

In the model bench at every corner, automatic mode never declared lock at N = 8 to 10 with the
DCO left 1.5% fast after the search. Gear 0 starts near zero phase and runs early at about
300 ps a cycle while its integral winds down (0.039% a cycle). At N = 8 it passed the 4.9 ns high
time about 20 cycles after the release, bb then read "late", and the integral climbed to
1023, where it spent most of the run (typical, N = 8, +1.5%). Lock time read 60 µs (the run
length) with 6 of 54 cases never locked at each corner. The loop model's design notes (section
4.1) give the measurements that separated the causes.

## 3. Attempts

Every attempt changed a copy of the logic and was run through the model bench's lock sweep (the
same cases, N = 8 to 16, references at 0 and 7 ns, the search's residual and ±1.5% set by a step
while the divider is held, gears of 300 cycles), on the tables of the last model bench run at
each corner, without a new characterisation. The figures are from the model, with tables from
the schematic. A run on N = 8 to 10 or 8 to 11 only is marked as a subset. The two reference
phases gave identical records in every run, because the delay moves the whole bench. A full
sweep of 54 cases took about 120 CPU seconds a corner.

**Attempt 0, no change.** The sweep reproduced the model bench's own figures.

**Attempt 1, unwrapped count.** In gear 0 the count overrode bb once it showed a whole cycle
slipped, and held the override until the phase returned within that cycle. The override pushed
the integral to code 0 while the phase unwound a full cycle, and gears 1 to 3 then never
settled.

**Attempt 2, count mode on a slip.** After a whole-cycle slip, the count decided the integral
for the rest of gear 0, and each later slip moved the reference. At N = 9 the phase ran past the
high time and back for about 30 cycles before the slip was seen, and the integral then ran
to the rail.

**Attempt 3, count mode on disagreement.** Count mode also started when bb read "late" for two
cycles while the count showed the phase early. Typical and fast locked in every case. At slow
the fine range below code 512 is only 2.3% at N = 8, the integral overshot to code 0 in count
mode, and the phase then had most of a cycle to unwind there, which failed at N = 8 to 11.

**Attempt 4, slip at the rail.** At a rail in count mode the reference moved a cycle the way
the count was pushing. The loop kept slipping from rail to rail (618 rail events on the slow
subset).

**Attempt 5, leave count mode at the rail.** As attempt 4, but count mode also ended at the
rail. The sweep locked at every corner, but a sweep of other residuals (section 4) found
N = 8 at +1.25% never locked at any corner. There the rail came with the phase still nearer its
own edge, so the moved reference was wrong.

**Attempt 6, switch held off on disagreement.** As attempt 5, with pgain at 0 in count mode
whenever bb disagreed with the count. Slow failed at N = 8 at +1.5%, again with the reference
moved at the rail while the phase was still nearer its own edge.

**Attempt 7, attempt 6 without the rail rule.** With the switch held off, the integral alone
brings the phase back from the rail within gear 0, so the rail rule was dropped. This is the
design of section 1, and the sweep of the logic as written gave the same figures.

The sweep figures of each attempt are given in the table below. Each cell gives the worst lock
time, the cases never locked, the gear 2 p-p of the cases that locked and the rail events.

| Attempt | Typical | Slow | Fast |
|---|---|---|---|
| 0 | 60 µs, 6 of 54, 24 ps, 284 | 60 µs, 6 of 54, 23 ps, 262 | 60 µs, 6 of 54, 25 ps, 322 |
| 1 (subset, N = 8 to 10) | 60 µs, 4 of 18, 24 ps, 6 | not run | not run |
| 2 (subset, N = 8 to 10) | 60 µs, 2 of 18, 24 ps, 4 | not run | not run |
| 3 | 43.55 µs, 0 of 54, 24 ps, 18 | 60 µs, 8 of 54, 23 ps, 28 | 43.55 µs, 0 of 54, 25 ps, 18 |
| 4 (subset, N = 8 to 11) | not run | 60 µs, 8 of 24, 23 ps, 618 | not run |
| 5 | 43.55 µs, 0 of 54, 24 ps, 24 | 43.55 µs, 0 of 54, 23 ps, 32 | 43.55 µs, 0 of 54, 25 ps, 24 |
| 6 | 43.55 µs, 0 of 54, 24 ps, 20 | 60 µs, 2 of 54, 23 ps, 30 | 43.55 µs, 0 of 54, 25 ps, 18 |
| 7 | 43.55 µs, 0 of 54, 24 ps, 18 | 43.55 µs, 0 of 54, 24 ps, 24 | 43.55 µs, 0 of 54, 25 ps, 18 |

Every case that locked in attempts 3 to 7 declared lock at the first check of the lock gear,
43.55 µs after reset, so the guard costs no time. The specification's 50 µs limit and the
45 µs target are met by attempt 7 at every corner in the model. Each case that the guard
changed in attempt 7 touched a rail once in gear 0.

## 4. Checks

A wider sweep set residuals of -2, -1, -0.5, +0.5, +1, +1.25, +1.75 and +2% besides the search's
own, at N = 8 to 16 with the reference at 0 ns (81 cases a corner, model, same tables). Its
results are given in the table below.

| Design | Typical | Slow | Fast |
|---|---|---|---|
| no guard | 11 of 81 never locked, N = 8 to 11 from +1.25% and N = 16 at -2% | not run | not run |
| attempt 5 | N = 8 at +1.25% never locked | N = 8 at +1.25% never locked | N = 8 and 9 at +1.25% never locked |
| attempt 7 | 0 of 81 never locked, 43.55 µs, 42 rail events | N = 16 at -2% never locked, 73 rail events | 0 of 81 never locked, 40 rail events |

The one failure of attempt 7 lies outside the ±1.5% of the sweep, at a residual where the fine
code must reach about 960 at slow. The design of attempt 7 also passed the checks below, all
run on the changed logic with the current model.

| Check | Result |
|---|---|
| logic test bench (Icarus 13.0) | 119 passed, 0 failed |
| reset test | unknown_outputs = 0 |
| logic bench (model built-in tables) | failures = 0, unknown_outputs = 0, cold starts lock 43.56 µs after reset |
| logic bench with the Gray-as-binary fault patch | failures = 11 |
| verilator --lint-only -Wall, tops baton_ctrl and baton_cosim | no warnings |
| yosys read_slang and synth -top baton_ctrl | 0 errors, 0 warnings, 401 flip-flops (384 before) |

The transistor loop bench and a signoff run were not run with the guard. The loop bench runs in
manual mode, where the guard is never armed.

## 5. Caveats

Count mode starts only when bb reads "late" while the count shows the divided edge early. The
count's threshold is where the Gray register's change meets the synchroniser's setup, and the
detector's is the sampling flop's offset. If the count's threshold sat later than the
detector's, a phase between the two would look like a false "late". On the chip the Gray
register's clock-to-output and the synchroniser's setup put the count's threshold earlier, so
the two can only disagree the other way, which the guard ignores. The flow must keep the
divided clock to the counter no later than to the detector.

The model carries no noise. A disagreement from noise needs two cycles in a row, and the
guard acts in gear 0 only, where the limit cycle spans hundreds of picoseconds.

## 6. Gear lengths

### 6.1 Timing

The plan asks for the model's lock time from reset, band search included, to be at most 40 µs
at every corner, 20% under the specification's 50 µs. With gears of 300 cycles every case of
the sweep locked at 43.55 µs. The path to the lock gear is fixed by the sequencer: two reset
cycles, 32 settling cycles, nine search steps of 136 cycles, 16 restart cycles and the three
gears, so gear 0 starts at cycle 1277 of the model's testbench and the lock gear at 1277 plus
three gear lengths. Lock is declared only at a check of the lock detector, which comes every
32 cycles from reset (cycles 1891, 1923, 1955, 1987 and so on), and only when the last 64
cycles held no run of more than 8 equal decisions. A lock time of at most 40 µs therefore needs lock at the
check of cycle 1987 or earlier (39.71 µs), and a case that misses its first check moves 0.64 µs
later.

The three gears are kept of one length, because the co-simulation wrapper replicates one
GEAR_LENGTH for all three.

### 6.2 Attempts

Each attempt ran the lock sweep of bench/model.py (N = 8 to 16, references at 0 and 7 ns, the
search's own residual and ±1.5%, 54 cases) with the gear length changed, on the tables of one
model bench run at each corner with the band-line filter in the model (extracted core, working
tree before commit 2947bb3, gears of 300 cycles). The figures are from the model, about 65 s of
CPU a sweep. Every attempt locked all 54 cases at every corner with 18 rail events. The table
below gives the worst lock time, the cases that missed their first check of the lock gear and
gear 2's sampled p-p (gear2_pp_ps), as typical, slow and fast.

| Gear length (cycles) | Lock gear from | Worst lock (µs) | Cases locked after the first check | gear2_pp_ps |
|---|---|---|---|---|
| 300 | 2177 | 43.55, 43.55, 43.55 | 0, 0, 0 | 29, 32, 29 |
| 240 | 1997 | 41.63, 41.63, 41.63 | 12, 12, 10 (all at the third check) | 28, 32, 29 |
| 236 | 1985 | 39.71, 39.71, 39.71 | 0, 0, 0 | 29, 32, 30 |
| 225 | 1952 | 39.07, 39.07, 39.07 | 0, 0, 0 | 28, 33, 29 |
| 214 | 1919 | 38.43, 38.43, 38.43 | 0, 0, 0 | 29, 33, 28 |
| 200 | 1877 | 39.07, 39.71, 39.71 | 12, 14, 16 | 29, 31, 30 |

At 240 cycles the first check comes 22 cycles into the lock gear, and the runs that follow the
change from gear 2 put 10 to 12 cases two checks later. At 200 cycles gear 2 ends less settled,
and 12 to 16 cases lock one or two checks late. Gears of 236 cycles meet 40 µs with no check to
spare, and 225 cycles with one.

Gears of 214 cycles were taken. The lock gear starts at cycle 1919, 4 cycles before the check
of cycle 1923, every case locks at that check at every corner (38.43 µs), and a case could miss
two checks and still lock within 40 µs. The lengths from 205 to 215 cycles share that check,
and 214 is the longest of them that still leaves the lock gear a few cycles before it.

### 6.3 Checks

The wider sweep of section 4 (residuals of -2 to +2%, reference at 0 ns, 81 cases) was run with
gears of 214 cycles on the same tables. Its results are given in the table below.

| Corner | Cases never locked | Worst lock of the others (µs) | Rail events |
|---|---|---|---|
| typical | 0 of 81 | 38.43 | 42 |
| slow | 1 of 81 (N = 16 at -2%, as with gears of 300 cycles in section 4) | 38.43 | 43 |
| fast | 0 of 81 | 38.43 | 40 |

gear2_pp_ps stays at 32 to 33 ps at slow for every gear length tried, against the 30 ps of
design review finding DR2, while typical and fast read 28 to 30 ps. It is set by gear 2's gains,
not by its length. Two changes of gear 2 were tried on a copy of the logic outside the
repository, gears of 214 cycles, same tables and sweep. Their results are given in the table
below, as typical, slow and fast.

| Gear 2 | Worst lock (µs) | gear2_pp_ps |
|---|---|---|
| 2 units, integral step 1 LSB (the logic as built) | 38.43, 38.43, 38.43 | 29, 33, 28 |
| 3 units, integral step 1 LSB | not run, 38.43, not run | not run, 38, not run |
| 2 units, integral step 1/2 LSB | 38.43, 38.43, 38.43 | 26, 28, 26 |

The change to half an LSB is not in the logic, so gear2_pp_ps at slow still misses its 30 ps.

### 6.4 Runs

The model bench was run at each corner on commit 2947bb3
(`signoff sim signoff/baton.toml model --corner <corner>`, extracted core, two corners at a
time). Every case of the sweep locked at 38.43 µs at every corner, and the figures are given
in the loop model's document (BATON loop model, section 6). The logic test bench
(`bash tests/rtl/run.sh`) passed 149 checks with unknown_outputs = 0, and the logic bench
(`python3 bench/logic.py`, the model's built-in tables) passed its 16 cases with the cold
starts locking 38.44 µs after reset.

