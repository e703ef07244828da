# baton_ctrl design notes

## 1. Design

The control logic holds the register block, the sequencer, the band search, the lock
detector and the integral path with its fine encoder, all in the reference domain apart from
the divided-edge counter. rtl/README.md is its datasheet. The notes below keep the failures met
while it was built, each with its cause and fix.

## 2. Failures

**Ratio writes lost after reset.** In the first logic bench run the cold starts at N = 8 and
N = 12 locked at 800 MHz. The bench wrote DIVIDE on the second reference edge after rst fell,
while the register port was still held by the reset synchroniser, so the write was dropped
and N stayed at its reset value of 16. The bench now writes from the third edge, and the
datasheet gives the port's first edge. The wrapper's preset writer uses the same synchroniser
and writes one cycle later still.

**Reset level at time zero.** The first reset test counted 170 unknown output bits before the
first clock edge. A reset that is already high at time zero gives Icarus no posedge event, so
the asynchronous reset branch never ran until the first clock edge. In silicon the flops are
held by the level. The reset test now raises rst from unknown just after time zero, as a
power-up ramp would, and every output is then known before any clock edge.

**Icarus 13.0 limits.** A packed-array parameter is not supported, so GEAR_LENGTH is a plain
30-bit vector of three 10-bit fields. An enum assigned from a conditional expression needs an
explicit cast, so the sequencer uses if and else there. In the logic bench, automatic tasks that
pass formatted strings corrupted their arguments, and a case statement on a string failed at
run time, so the bench uses static tasks and an if chain.

**Slip to the fine rail at N = 8.** In a sweep of the cold start over the model's frequency
scale (0.970 to 1.030 in steps of 0.005, N = 8, 12 and 16, built-in typical tables) one case in
39 never locked (N = 8, fscale 0.990), and the end-code case at N = 8 with code 0 0.5% fast
never locked either. The divider's first edge comes 4 DCO cycles after its release (R11), which
is half a reference period at N = 8, so gear 0 started at the edge of the detector's range.
The loop slipped, and because the divided clock at N = 8 is high for only 2 of 8 DCO cycles,
the detector read "late" three times in four while slipping, so the integral ran to code 1023
and stayed there (the mechanism of DR4). The divider is now released on the falling reference
edge, half a cycle after the rising edge that ends the restart, which starts acquisition
between -4.5 ns (N = 16) and +0.5 ns (N = 8) from zero phase. The same sweep then locks in 39
of 39 cases, and both end-code cases lock. The release is a half-cycle path, which the flow's
constraints must carry.

**Slow lock from a manual restart.** The manual-mode case locks about 2700 cycles after the
divider's release, while the cold starts declare lock a few cycles into the lock gear. A manual
restart starts the loop directly in the held lock gear at about 4.5 ns from zero phase at
N = 16, and the lock gear corrects about 2.5 ps a cycle, so the fine code swings by about 30 LSB
for 2000 cycles before it settles (model, built-in typical tables, manual_presets case). This
is not changed in the logic. A manual start that must lock quickly can preset gear 2 through
GAINS, and the transistor loop bench shifts its reference so that its run starts at 200 ps.

**Behavioural divider at half a period.** After the release moved to the falling edge, a 7 µs
behavioural loop deck (bench/baton_loop.py loop_deck with the dco, divider, bbpd and outbuf
stand-ins, typical, manual presets band 185 and fine 496) started at -9.6 ns, slipped, flagged
loss of lock and never locked, where the same deck had locked at 6.47 µs with the release on
the rising edge. The behavioural divider gives its first edge about 0.5 ns after its release,
without the 4 DCO cycles of the transistor divider, so the falling-edge release puts it half a
period out. The logic was not changed for the stand-in. With the reference shifted after the
release so that the run starts at 200 ps, as the loop bench does from its probe, the deck
locked at 4.56 µs and held to 7 µs with no loss of lock.

## 3. Bias restart before every search

The bias keeps a low-pass of about 8 kHz on the coarse DAC's gate line, and a timer inside the
bias bypasses it for 25 to 40 µs after bias_en rises. That covered only the first search after
reset. A search after a loss of lock, a timeout retry, a DIVIDE write in automatic mode or
CTRL.restart ran with the filter in, where each switch of the coarse DAC leaves charge on the
line for about 21 µs, and a model of the search moved its result by up to 73 codes (Bias,
coarse DAC and output buffer notes, section 4.2).

bias_en is now low in OFF and in the first 4 cycles of SETTLE and of RATIO, and RATIO lasts
SETTLE_CYCLES (32) instead of 4 cycles. Every search therefore starts 28 cycles after a fresh
rise of bias_en, and the bias's timer keeps the filter bypassed through it. SETTLE keeps its
length, so the cold start's timing, the co-simulation and the model's lock time are unchanged.
bias_en is registered from bias_off, which is high on every entry into OFF, SETTLE or RATIO
(CTRL.enable low, CTRL.restart, a DIVIDE write in automatic mode, OFF, and a retry or loss of
lock in TRACK) and in the first 3 cycles spent in SETTLE or RATIO. bias_en stays a flop and adds
none (401 flip-flops in Yosys, as before). No port changed. The bias needed a stronger timer
reset to restart in 80 ns (Bias, coarse DAC and output buffer notes, section 4.8).

The first form took bias_off from the next state and the next cycle count. It behaved the same
in every test, but the flow bench stopped at its 30-minute limit (commit c56fc5b). The detailed
route stalled at 10 met3 spacing violations, each between an output pin on the right edge of
the die and VDD at x = 246.43 µm, the die edge. ABC's cell area moves by several percent with
any small change of the logic (23,262 µm² on commit e597b3b, 24,088 µm² for the first form and
24,647 µm² for the present form, Yosys in the flow), and with a core sized by utilization the
die's edge moves with it. The present form routes with no violation. The flow's die sizing can
meet the same conflict after any later change of the logic.

The logic bench's frequency_step case counted the repeated search 10 cycles after the loss of
lock, which the longer RATIO outlasts, so the case failed with "the search repeats" although
the search did repeat. It now waits 10 cycles plus RATIO's length.

The cases that search again are compared in the table below (`python3 bench/logic.py`, the
model's built-in typical tables, RTL, on commit e597b3b before and ffb4a3f after the change).

| Case | Before | After |
|---|---|---|
| divide_16_to_15 | relock 43.34 µs after the write | relock 43.98 µs after the write |
| frequency_step (3% at 70 µs) | loss of lock after 86 cycles, relock 46.54 µs after the step | loss of lock after 86 cycles, relock 45.26 µs after the step |
| timeout_retries | calibration failure 190.80 µs after reset | calibration failure 191.92 µs after reset |
| manual_presets | lock 2758 cycles after the release | lock 2790 cycles after the release |
| cold starts, N = 8, 12 and 16 | lock 43.56 µs after reset | lock 43.56 µs after reset |

Each search through RATIO takes 28 cycles (0.56 µs) longer, and lock is checked every 32
cycles, so divide_16_to_15 relocks 0.64 µs later and the three searches of timeout_retries end
1.12 µs later. In frequency_step the lock gear also started 0.56 µs later, but lock was
declared in its first cycle instead of 93 cycles into it, so the relock came 1.28 µs sooner.
In manual_presets the bias now rises 3 cycles later in SETTLE, and the model stops its ring
while bias_en is low. The release is unchanged, and lock came one check of the detector later.

`signoff sim signoff/baton.toml flow` on commit ffb4a3f met every flow row, with the figures
below against those of commit e597b3b.

| Figure | Before | After |
|---|---|---|
| cells, cell area | 2893, 27,088 µm² | 3084, 28,630 µm² |
| core area | 57,585 µm² | 60,583 µm² |
| routing DRC and antenna violations | 0 | 0 |
| setup slack at slow and fast (ns) | 0.488, 3.543 | 0.493, 3.547 |
| hold slack at slow and fast (ns) | 0.092, 0.087 | 0.137, 0.115 |
| flow CPU, with timing (s) | 673 | 778 |

`signoff sim signoff/baton.toml model --corner typical` on commit ffb4a3f (tables from the
extracted core, schematic blocks, 257 CPU s in the bench) gave lock_time_us = 43.55, as before
the change, and every other figure of the bench as with the first form of bias_off (commit
c56fc5b, 275 CPU s).

## 4. Band hold and the shorter RATIO

The coarse DAC now carries a low-pass of about 1 MΩ and 20 pF between its band diode and
vband_p, bypassed by a transmission gate while the band may change (the plan, section 9.1). The
logic drives the gate through a new output, band_hold, which is high in OFF, SETTLE, RATIO,
SEARCH and RESTART and low in TRACK and FAILED. It is registered from the state like
restart_hold, so it falls on the rising edge where the loop is first released, half a cycle
before the divider: at the first cycle of gear 0 in automatic mode, and at the first cycle of
the preset gear in manual mode, whichever gear is preset (design review finding R27). In FAILED
it falls one cycle after the entry. The pin is driven through one sky130_fd_sc_hd__buf_1 in the
loop decks, and it is not read back in STATUS, because the state field already gives it.

Registered from the state alone, band_hold would rise on the same edge as the band's return to
256 (or to the BAND preset) on every entry into OFF, SETTLE or RATIO from TRACK or FAILED, so the
band would move while the bypass is still open. The band register is therefore loaded only
while band_hold is already high, and on those entries the band moves one cycle after the
bypass has closed. A scratch copy of commit 62d9ad1 without that condition was caught by both
benches: the testbench counted 7 of 80 band changes with band_hold low, and the logic bench's
divide_16_to_15 and frequency_step cases each counted 1 of 19.

The bias restart before every search (section 3) is removed, because its analog timer goes with
the band-line filter. bias_en is registered from the next state and is low only in reset, in
the first cycle after the synchroniser and in OFF. RATIO needs only to hold the divider while
the new ratio reaches it and to return the band to 256 with the bypass closed. It lasts 8
cycles, which puts the search's first count 11 cycles (220 ns) after the band's return. A return
from twice the frequency then leaves 0.03 count in that 128-cycle count for the line's closed
time constant of 50 ns, and under a quarter count up to 75 ns. The logic bench's frequency_step
case waits RATIO's length from the parameter, so it needed no change.

The cases that search again are compared in the table below (`python3 bench/logic.py`, the
model's built-in typical tables, RTL, on commit 61bcf66 before and 13c9816 after the change).
The cold starts and the failures after the first search are unchanged.

| Case | Before | After |
|---|---|---|
| divide_16_to_15 | relock 43.98 µs after the write | relock 43.34 µs after the write |
| frequency_step (3% at 70 µs) | loss of lock after 86 cycles, relock 45.26 µs after the step | the same |
| timeout_retries | calibration failure 191.92 µs after reset | calibration failure 190.96 µs after reset |
| manual_presets | lock 2790 cycles after the release | lock 2758 cycles after the release |
| cold starts, N = 8, 12 and 16 | lock 43.56 µs after reset | lock 43.56 µs after reset |

Each RATIO is 24 cycles (0.48 µs) shorter, so the two retries of timeout_retries end 0.96 µs
sooner, and divide_16_to_15 relocks one lock check (0.64 µs) sooner. In manual_presets the bias
rises 3 cycles earlier in SETTLE, as before section 3, and lock came one check sooner.

`python3 bench/flow.py` on commit 62d9ad1 (SIGNOFF_DIR build/logic-flow) met every flow row,
with the figures below against those of commit ffb4a3f.

| Figure | Before | After |
|---|---|---|
| cells, cell area | 3084, 28,630 µm² | 2912, 27,541 µm² |
| core area | 60,583 µm² | 57,805 µm² |
| routing DRC and antenna violations | 0 | 0 |
| setup slack at slow and fast (ns) | 0.493, 3.547 | 0.593, 3.566 |
| hold slack at slow and fast (ns) | 0.137, 0.115 | 0.118, 0.109 |
| flow CPU, with timing (s) | 778 | 586 |

The timing reports name band_hold as the one unconstrained endpoint, because the flow's
constraints do not yet list it among the analog outputs, so its output budget of 3 ns was not
checked. It leaves a flop with no logic after it, as bias_en does.

`signoff sim signoff/baton.toml model --corner typical` on commit 62d9ad1 (tables from the
extracted core, schematic blocks) gave lock_time_us = 43.55, as before. The model's DCO does not
yet take band_hold.

## 5. Gears of 214 cycles and gear 2's half-LSB step

The model's start-up sweep locked every case with gears of 214 cycles (model notes), and gear 2's
integral step went from one LSB to half an LSB, because with the shorter gears and the band
line's release step gear 2's peak-to-peak error read 33 ps at slow against the 30 ps that design
review finding DR2 allows. GEAR_LENGTH's default and the loop filter's step
table changed with them. The logic bench on commit 134ea81 (`python3 bench/logic.py`, the model's
built-in typical tables, RTL) gave the figures below against those of section 4.

| Case | Section 4 | Gears of 214 cycles |
|---|---|---|
| cold starts, N = 8, 12 and 16 | lock 43.56 µs after reset | lock 38.44 µs after reset |
| divide_16_to_15 | relock 43.34 µs after the write | relock 38.22 µs after the write |
| frequency_step (3% at 70 µs) | relock 45.26 µs after the step | relock 40.14 µs after the step |
| timeout_retries | calibration failure 190.96 µs after reset | calibration failure 175.48 µs after reset |
| manual_presets | lock 2758 cycles after the release | lock 2758 cycles after the release |

The flow of the clean-clone CI run of commit 75141f6 met every flow row with 3,081 cells, setup
slack of 0.458 and 3.536 ns and hold slack of 0.120 and 0.095 ns at slow and fast.
