# BATON control logic

## 1. Design

The logic of BATON is synthesisable SystemVerilog clocked by the 50 MHz reference, apart from
the divided-edge counter, which runs on div_clk. Its top is baton_ctrl. The reset input is
asserted asynchronously and released through a two-flop synchroniser, so the register port
and the sequencer start on the third reference edge after rst falls.

The modules are listed in the table below, one a file.

| Module | Function |
|---|---|
| baton_ctrl | register block, sequencer, band register, divider ratio and restart, acquisition guard |
| baton_band_search | binary search of the coarse band on divided-edge counts |
| baton_edge_counter | divided-edge counter, crossed into the reference domain in Gray code |
| baton_lock_detector | runs of equal decisions, 128- and 512-cycle counts, lock and loss of lock |
| baton_loop_filter | gear-shifted integral path with gear-change compensation |
| baton_fine_encoder | fine code to the fine DAC's cell lines |
| baton_cosim | d_cosim wrapper for ngspice, with a preset writer (not product logic) |

The ports of baton_ctrl are given in the table below. The gear lengths are the parameter
GEAR_LENGTH, three 10-bit fields with gear 0 in bits [9:0], 214 cycles each by default. The
bias wait of the SETTLE state is the parameter SETTLE_CYCLES, 32 by default. START_BAND and
START_FINE (256 and 512) are the codes driven from reset, and PRESET_CYCLES (16) the wait from
the last preset write to the release in manual mode. The loop decks' wrapper sets all three
from the deck's preset, so that no line moves before the release.

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz reference |
| rst | in | asynchronous reset, active high |
| bb | in | retimed detector decision, 1 = divided clock late (DCO slow) |
| div_clk | in | divided clock, clocks the divided-edge counter only |
| reg_addr[2:0], reg_wdata[31:0], reg_write | in | register port, synchronous to clk |
| reg_rdata[31:0] | out | register read data, combinational from reg_addr |
| bias_en | out | bias enable, low in reset, in the first cycle after it and in OFF |
| band[8:0] | out | coarse code |
| band_hold | out | closes the band line's bypass while high, falls half a cycle before the loop's release |
| fine_th[30:0], fine_next[31:0], fine_lsb[4:0], fine_lsb_n[4:0] | out | fine DAC lines |
| pgain[4:0] | out | proportional units |
| p[3:0], s | out | divide ratio, N = 2P + S |
| div_rst | out | divider held in restart while high |
| locked | out | lock declared |
| loss_of_lock, lol_count[7:0] | out | sticky loss-of-lock flag and its saturating count |
| fine_code[9:0] | out | integer part of the integral |

Every output is a flop or a mux of flops. reg_rdata is the only combinational output.

## 2. Sequencer

The sequencer's states are given in the table below. The automatic path runs from top to
bottom. The divider is held in restart from the cycle after the state enters OFF, SETTLE,
RATIO or RESTART, and is released on the falling reference edge half a cycle after the state
leaves them (section 3 gives the reason).

| State | Cycles | Bias | band_hold | Divider | Band | Integral | Next |
|---|---|---|---|---|---|---|---|
| OFF | while CTRL.enable = 0 | off | high | restart | 256 | 512, no proportional current | SETTLE |
| SETTLE | 32 | on | high | restart | 256, or BAND in manual mode | 512 and gear 0, or FINE and the preset gear | SEARCH, or TRACK in manual mode |
| RATIO | 8 | on | high | restart | 256 | 512, no proportional current | SEARCH |
| SEARCH | 9 × 136, or 10 × 136 | on | high | running | trial code | 512, no proportional current | RESTART, or FAILED |
| RESTART | 16 | on | high | restart | searched | 512, gear 0 | TRACK |
| TRACK | until lock is lost or times out | on | low | running | held | gears 0 to 3, or the held preset gear | RATIO, or FAILED |
| FAILED | until a restart | on | low | running | held | frozen, no proportional current | |

bias_en is registered from the next state, so it is low in exactly the cycles spent in OFF,
and it is also low in reset and in the first cycle after the synchroniser. The bias therefore
runs through every search and every relock, and clk_out no longer stops before a search.

band_hold closes the transmission gate that bypasses the band line's low-pass in
baton_coarse_dac. Like restart_hold, it is registered from the state and follows it by one
cycle, so it falls on the rising edge where the loop is released: the first cycle of gear 0 in
automatic mode, and the first cycle of the preset gear in manual mode, whichever gear is
preset. The divider is released half a cycle later. In FAILED it falls one cycle after the
entry. The band register moves only while band_hold is already high. On an entry into OFF,
SETTLE or RATIO from TRACK or FAILED, band_hold rises one cycle after the state and the band
moves one cycle after that, so the bypass is closed for a whole cycle before the band changes.
The last band change of a search comes at least 16 cycles (RESTART) before band_hold falls.

RATIO holds the divider while the new ratio reaches p and s, and returns the band to 256 with
the bypass closed. Its 8 cycles put the search's first count 11 cycles (220 ns) after the
band's return. Even a return from twice the frequency then leaves less than a quarter count in
that 128-cycle count for a closed time constant of the line up to 75 ns (about 50 ns by
design). CTRL.restart, and a DIVIDE write accepted during RATIO, start the state's cycle count
again.

The divider ratio reaches p and s only in OFF, SETTLE and RATIO, while the divider is held in
restart. In manual mode SETTLE also waits until 16 cycles have passed since the last write to
CTRL, BAND, FINE or GAINS, so the divider restarts at least 16 cycles after the presets. With
the writes made in the first cycles after reset, the divider is released half a cycle after the
34th rising reference edge after rst falls.

In the lock gear the sequencer counts 1024 cycles without lock. A timeout starts a new search
through RATIO, and the third timeout without lock sets calibration failure and moves to
FAILED. A loss of lock in automatic mode starts a new search with the attempt count at one.
FAILED holds band, fine code and gear until CTRL.restart, CTRL.enable = 0 or a DIVIDE write in
automatic mode.

## 3. Band search

The search is a successive approximation over the 9-bit band, starting with code 256. Each
step sets the trial code, waits 4 cycles for the DCO to settle, and counts divided edges over
128 reference cycles. The count window opens 7 cycles after the step starts (4 for the DCO and
3 for the band register and the synchroniser), so a step lasts 136 cycles. A count under 128 (DCO slow)
keeps the trial bit.

A search that ends at code 0 counts that code in a tenth step, because no step measured it. A
search that ends at code 511 has measured it in its last step. Calibration fails when the end
code is 0 or 511 and its count differs from 128 by more than 3. Any other end code is accepted,
because the fine DAC covers the rest.

The divider's first edge comes 4 DCO cycles after its release, which is half a reference
period at N = 8 and a quarter at N = 16. div_rst therefore leaves a flop on the falling
reference edge, so acquisition starts between -4.5 ns (N = 16) and +0.5 ns (N = 8) from zero
phase in the model. Released on the rising edge, the loop started half a period out at N = 8,
slipped, and the divider's 25% duty cycle there drove the integral to the fine rail (the
failure of design review finding DR4). div_rst is a half-cycle path to the divider, and every
other flop is clocked on the rising edge.

The divided-edge counter is a 12-bit binary counter on div_clk with a registered Gray copy.
The Gray code crosses through two reference flops and is converted back to binary. Its reset
is released while the divider is held in restart, so no div_clk edge arrives near the release.

## 4. Loop filter

The integral is a 12-bit saturating accumulator with 10 integer and 2 fractional bits, so one
count is a quarter of a fine LSB. Every reference cycle it adds the gear's step when bb = 1
and subtracts it when bb = 0. It stops at 0 and 4095 and never wraps. The fine code F is the
integer part.

The gears are listed in the table below.

| Gear | Proportional units | Integral step | Step (quarter LSB) |
|---|---|---|---|
| 0 | 31 | 8 LSB | 32 |
| 1 | 8 | 2 LSB | 8 |
| 2 | 2 | 1 LSB | 4 |
| 3 (lock) | 1 | 1/4 LSB | 1 |

When the gear advances, the accumulator moves by (units_old - units_new) × GAINS.prop_lsb_q / 2
quarter LSB in the same cycle as that cycle's step. With prop_lsb_q = 20 (5.0 LSB a unit) the
three changes add 230, 60 and 10 quarter LSB. An odd product is rounded down.

In gear 0 of automatic mode an acquisition guard can take the integral's decision from bb.
The divided clock is high for only N - 6 DCO periods, so bb reads "late" whenever the phase is
more than that high time early, and at N = 8 to 10 a DCO left 1.5% fast by the search drove
the integral to code 1023. The guard compares the divided-edge count with a reference count
that advances by one each cycle from the release, which gives the phase's sign over a whole
cycle. Its states are given in the table below.

| lead (count less reference) | Phase of the cycle's divided edge | Action in gear 0 |
|---|---|---|
| 0 | before its reference edge | bb = 1 on two cycles in a row starts count mode |
| -1 | after its reference edge | none |
| above 0 | a whole cycle early | count mode, reference advanced by one more |
| below -1 | a whole cycle late | count mode, reference held for a cycle |

In count mode, which lasts to the end of gear 0, the integral steps up when lead is negative
and down otherwise, and pgain is 0 in the cycle after any cycle where bb disagrees with that
decision, because bb drives the switch directly. The guard is armed three cycles after the
release, when the count first shows the divided edges, and is never armed in manual mode.
While bb and the count agree the loop is unchanged.

The encoder registers the accumulator's next value, so the fine lines change on the same
reference edge as the accumulator and without glitches. Latency from bb to the fine lines is
one reference cycle. Cells 0 to (F >> 5) - 1 are fully on (fine_th), cell F >> 5 is split
(fine_next, one-hot), and fine_lsb = F[4:0] with fine_lsb_n as its complement.

## 5. Lock and loss of lock

The detector watches the loop while the sequencer is in TRACK with the divider released. A
snapshot of the edge count is taken every 32 cycles, which gives a 128-cycle count at each
snapshot, and every fourth 128-cycle count is filed to make a 512-cycle count. The rules are
given in the table below.

| Event | Rule | Armed |
|---|---|---|
| lock | no run of equal decisions over 8 in the last 64 cycles, and the last 128-cycle count within 128 ± 1, checked every 32 cycles | lock gear in automatic mode, any gear in manual mode |
| loss of lock | a run of 128 equal decisions | locked, or always in manual mode |
| loss of lock | the fine code at 0 or 1023 | locked, or on reaching the rail in manual mode |
| loss of lock | a 512-cycle count that differs from 512 by more than 1, checked every 128 cycles | locked, over counts filed after lock |

Loss of lock clears locked, sets the sticky loss_of_lock flag and increments lol_count, which
saturates at 255. A run longer than 128 counts once. In automatic mode it also starts a new
search. In manual mode nothing else acts on it, and lock can be declared again. The flag and
the count are cleared by reset and by CTRL.restart.

## 6. Registers

The register map, with its reset values and the rules for refused and deferred writes, is
given in section 3 of the datasheet. A write takes effect on the reference
edge where reg_write is high, and reg_rdata follows reg_addr without a clock.

## 7. Co-simulation bit map

baton_cosim wraps baton_ctrl for the d_cosim model of ngspice, with one input vector. The
preset pins reach baton_ctrl through its register port, by a writer in the wrapper that makes
five writes after reset (GAINS, BAND, FINE, DIVIDE, then CTRL with enable and the manual pin).
d_cosim lists the most significant bit first, so the first node in the deck is deck_in[30] and
deck_out[113]. The Icarus bridge of ngspice-45 carries only 32 bits of a port, so the 114
output bits leave in four ports (deck_out3 = [113:96], deck_out2 = [95:64],
deck_out1 = [63:32], deck_out0 = [31:0]), which the deck sees as one list of 114 nodes.

The input bits are given in the table below.

| deck_in | Signal |
|---|---|
| [0] | clk |
| [1] | rst |
| [2] | bb |
| [3] | manual |
| [12:4] | preset_band[8:0] |
| [22:13] | preset_fine[9:0] |
| [24:23] | preset_gear[1:0] |
| [29:25] | divide[4:0] |
| [30] | div_clk |

Each control line reaches its analog pin through one sky130_fd_sc_hd__inv_1, so the wrapper
drives the complement of the pin level. band_hold reaches its pin through one
sky130_fd_sc_hd__buf_1, which drives one transmission gate and its inverter, a few fF. It falls
at the release in every loop run, so a loop deck never drives it by a bridge as a static line.
The output bits are given in the table below.

| deck_out | Wrapper drives | Pin after the kit cell |
|---|---|---|
| [113] | band_hold | band_hold, through the buffer |
| [112] | locked | monitor, no inverter |
| [111:104] | lol_count[7:0] | monitor, no inverter |
| [103:95] | ~band[8:0] | band8 .. band0 |
| [94:64] | fine_th[30:0] | fine_th_n30 .. fine_th_n0 |
| [63:32] | fine_next[31:0] | fine_next_n31 .. fine_next_n0 |
| [31:27] | fine_lsb_n[4:0] | fine_lsb4 .. fine_lsb0 |
| [26:22] | fine_lsb[4:0] | fine_lsb_n4 .. fine_lsb_n0 |
| [21:17] | pgain[4:0] | pgain_n4 .. pgain_n0 |
| [16:13] | ~p[3:0] | p3 .. p0 |
| [12] | ~s | s |
| [11] | ~div_rst | rst of baton_divider |
| [10] | loss_of_lock | monitor, no inverter |
| [9:0] | fine_code[9:0] | monitor, no inverter |

The wrapper parameters PROP_LSB_Q (20), GEAR_LENGTH (300) and SETTLE (12) can be set when the
.vvp is built, for example `-P baton_cosim.PROP_LSB_Q=21`. The deck ties the bias on from time
zero, so bias_en is not carried and the wrapper cuts the bias wait to SETTLE cycles. RATIO keeps
its 8 cycles. SETTLE must outlast the writer's five writes, because the sequencer reads
CTRL.manual when the wait ends. In the loop deck the divider is then released about 26 cycles
after reset instead of 37.

## 8. Build and run

The co-simulation image is built with Icarus from the repository root:

```
mkdir -p build/rtl
iverilog -g2012 -s baton_cosim -o build/rtl/baton_cosim.vvp \
  rtl/baton_cosim.sv rtl/baton_ctrl.sv rtl/baton_loop_filter.sv rtl/baton_fine_encoder.sv \
  rtl/baton_edge_counter.sv rtl/baton_band_search.sv rtl/baton_lock_detector.sv
ngspice -b bench/behavioural/cosim_smoke.sp
```

The deck names the image as `sim_args=["build/rtl/baton_cosim.vvp"]` with
`simulation="ivlng"`. The path is relative to the directory ngspice runs in, so ngspice must
be started from the repository root.

`tests/rtl/run.sh` builds into build/rtl (or BUILD_DIR) and runs the testbench and the reset
test. It exits non-zero unless the testbench ends with `N passed, 0 failed` and the reset test
prints `unknown_outputs = 0`. `python3 bench/logic.py` builds the logic bench around the model
(model/) and the reset test, runs the sixteen cases two at a time, and prints `failures = N` and
`unknown_outputs = N`.

## 9. Verification

The runs made on this logic are given in the table below. All are from the RTL, and the logic
bench uses the model's built-in tables (typical corner, schematic). The testbench, the reset
test and the logic bench were run on commit 13c9816. The fault, the lint, the synthesis and the
co-simulation smoke deck were run on commit 62d9ad1, whose logic is the same. The last two rows
come from earlier commits.

| Run | Result |
|---|---|
| tests/rtl/run.sh (Icarus 13.0), testbench | 149 passed, 0 failed |
| tests/rtl/run.sh (Icarus 13.0), reset test | unknown_outputs = 0 |
| python3 bench/logic.py | failures = 0, unknown_outputs = 0, 23 s CPU |
| bench/logic.py with tests/faults/logic_gray_as_binary.patch | failures = 15 of 16 (10 of 12 on commit ffb4a3f) |
| verilator --lint-only -Wall, tops baton_ctrl and baton_cosim | no warnings |
| yosys read_slang and synth -top baton_ctrl | 0 errors, 0 warnings, 402 flip-flops (one on the falling edge) |
| bench/behavioural/cosim_smoke.sp (ngspice-45, ivlng) | fine code 512 at 300 ns, 548 at 1.99 µs, band_hold fell at 0.570 µs, divider released at 0.580 µs, locked at 3.27 µs |
| behavioural loop deck (bench/baton_loop.py loop_deck, dco, divider, bbpd and outbuf behavioural, typical, manual, band 185, fine 496, lock gear, reference shifted for a 200 ps start), 7 µs | divider released at 0.740 µs, locked at 4.56 µs and held, no loss of lock, 1184 s CPU |
| cold_start_n8, n12, n16 at fscale 0.970 to 1.030 in steps of 0.005 | 39 of 39 lock (38 of 39 with the release on the rising edge, N = 8 at fscale 0.990 failing) |

The testbench covers every fine code, saturation at both rails, the steps, units, lengths and
compensation of each gear, the register map with refused DIVIDE writes (0, 7, 17, 31, 264),
the manual presets and restarts for N = 8 to 16, the release on a reference edge, loss of
lock on a run of 128 and on a 1% frequency error, the search on a linear DCO, calibration
failure at both end codes, acceptance of a count of 130 or 131 at code 0, and the timeout
with three searches. A monitor checks bias_en and band_hold against the sequencer's state in
every cycle, counts every band change made with band_hold low before or after its edge, and
checks that every fall of band_hold comes with the fall of restart_hold into TRACK, half a
cycle before the divider's release, or one cycle into FAILED. The testbench checks that bias_en
stays high through CTRL.restart, DIVIDE writes and timeout retries, RATIO's 8 cycles, the
search 32 cycles after bias_en rises from OFF, band_hold at the manual release in each of the
four preset gears, at the automatic release into gear 0, on a DIVIDE write in TRACK (high one
cycle after the write, band 256 one cycle later) and in FAILED. The reset test samples every
output bit, and reg_rdata at all eight addresses, before the first clock edge, in reset and for
120 cycles after release.

The logic bench results are given in the table below (`python3 bench/logic.py` on commit 134ea81, model
built-in tables). A first run of the bench measures the model's DCO at bands 0 and 511
(312.52 and 1251.98 MHz at fine code 512), and the end-code cases scale the model's frequency
from those figures. Every case also checks band_hold against the state in every cycle, that the
band never moves with band_hold low, and that every release into TRACK comes half a cycle after
band_hold fell.

| Case | Result |
|---|---|
| cold_start_n8 | band_hold falls at gear 0, 25.52 µs after reset, lock 38.44 µs after reset, 400.0 MHz over 1000 cycles |
| cold_start_n12 | band_hold falls at 25.52 µs, lock 38.44 µs after reset, 600.0 MHz |
| cold_start_n16 | band_hold falls at 25.52 µs, lock 38.44 µs after reset, 800.0 MHz |
| unreachable_target (fscale 0.4) | calibration failure at band 511, 25.2 µs after reset, no lock, band_hold falls one cycle into FAILED |
| end_code_0_locks (code 0 0.5% over 400 MHz, N = 8) | search ends at band 0, counted, band_hold falls at 28.24 µs, lock 41.64 µs after reset |
| end_code_511_locks (code 511 1.5% under 800 MHz) | search ends at band 511, lock 38.44 µs after reset |
| end_code_0_fails (code 0 5% over 400 MHz, N = 8) | calibration failure at band 0, 27.9 µs after reset, no lock, band_hold falls one cycle into FAILED |
| divide_16_to_15 | band_hold high one cycle after the write, relock 38.22 µs after the write, 750.0 MHz |
| frequency_step (3% at 70 µs) | loss of lock 86 cycles after the step, band_hold high in the repeated search, relock 40.14 µs after the step |
| timeout_retries (bb stuck at 1) | three lock gears of 1024 cycles, band_hold falls at each release, calibration failure at 175.48 µs, no lock |
| refused_divide (7 and 17) | DIVIDE unchanged, refused flag set, lock kept, band_hold low |
| manual_presets | presets read back, gear held, band_hold falls at both releases, lock 2758 cycles after the release |
| manual_gear_0 to manual_gear_3 | band_hold high while the divider is held, falls at the release in the preset gear, band, band_hold and gear unchanged for 3000 cycles; lock 166, 422, 1446 and 2758 cycles after the release |

The cold-start lock time is the sum of 2 cycles of synchroniser, 32 of SETTLE, 9 search steps
of 136, 16 of RESTART, 642 of gears and the lock decision, which leaves about 11.5 µs to the
specification's 50 µs. A search ending at code 0 adds a tenth step of 2.7 µs. A search through
RATIO waits 8 cycles instead of SETTLE's 32, so a relock after a DIVIDE write or a loss of lock
takes about 0.5 µs less than the cold start, counted from the write or from the loss of lock. In manual mode
the loop starts about 4.5 ns from zero phase at N = 16, and the lock gear alone takes about
2700 cycles to remove it.
