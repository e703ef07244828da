# BATON control logic

## 1. Design

The logic of BATON is synthesisable SystemVerilog clocked by the 50 MHz reference. Its top is
baton_ctrl, which holds the divider ratio and restart, the integral path (baton_loop_filter),
the fine-code encoder (baton_fine_encoder) and the loss-of-lock flag. The reset input is
asserted asynchronously and released through a two-flop synchroniser.

After reset the divider is held in restart (div_rst high) for 16 reference cycles, which lets
the DCO settle at the preset codes before the first comparison. During that
time the band and the integral are preset, and div_rst is then released by a register on a
reference edge. In manual mode the band, the fine code (integer part, fraction 0) and the gear
come from preset_band, preset_fine and preset_gear, and the gear is held. In automatic mode
they start at band 256, fine code 512 and gear 0, and the gears advance on their own.

The divide ratio N (8 to 16) is sent to the divider as P = N >> 1 and S = N & 1.

## 2. Loop filter

The integral is a 12-bit saturating accumulator with 10 integer and 2 fractional bits, so one
count is a quarter of a fine LSB. Every reference cycle it adds the gear's step when bb = 1
(DCO slow) and subtracts it when bb = 0. It stops at 0 and 4095 and never wraps. The fine
code F is the integer part.

The gears are listed in the table below. The proportional units leave as pgain[4:0].

| Gear | Proportional units | Integral step | Step (quarter LSB) |
|---|---|---|---|
| 0 | 31 | 8 LSB | 32 |
| 1 | 8 | 2 LSB | 8 |
| 2 | 2 | 1 LSB | 4 |
| 3 (lock) | 1 | 1/4 LSB | 1 |

Gears 0 to 2 each last gear_length cycles (300 in the co-simulation wrapper), and gear 3 is
held. When the gear advances, the accumulator moves by (units_old - units_new) × prop_lsb_q / 2
quarter LSB in the same cycle as that cycle's step. prop_lsb_q is the proportional unit in
quarter LSB (20 means 5.0 LSB) and must be set from the DCO bench, because the transistors
decide it. With prop_lsb_q = 20 the three changes add 230, 60 and 10 quarter LSB. An odd
product is rounded down.

The encoder registers the accumulator's next value, so the fine lines change on the same
reference edge as the accumulator and without glitches. Latency from bb to the fine lines is
one reference cycle, which gives the loop's latency of 2 with the detector's retiming flop.

Cells 0 to (F >> 5) - 1 are fully on (fine_th), cell F >> 5 is split (fine_next, one-hot), and
fine_lsb = F[4:0] with fine_lsb_n as its complement.

Loss of lock is a run of 128 equal bb decisions. In manual mode it sets the sticky flag
loss_of_lock and increments lol_count, which saturates at 255. Nothing else acts on it.

## 3. Co-simulation bit map

baton_cosim wraps baton_ctrl for the d_cosim model of ngspice, with one input vector. d_cosim
lists the most significant bit first, so the first node in the deck is deck_in[29] and
deck_out[111]. The Icarus bridge of ngspice-45 carries only 32 bits of a port, so the 112
output bits leave in four ports (deck_out3 = [111:96], deck_out2 = [95:64],
deck_out1 = [63:32], deck_out0 = [31:0]), which the deck sees as one list of 112 nodes.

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

Each control line reaches its analog pin through one sky130_fd_sc_hd__inv_1, so the wrapper
drives the complement of the pin level. The output bits are given in the table below.

| deck_out | Wrapper drives | Pin after the inverter |
|---|---|---|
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

The wrapper parameters PROP_LSB_Q (20) and GEAR_LENGTH (300) can be set when the .vvp is
built, for example `-P baton_cosim.PROP_LSB_Q=21`.

## 4. Build and run

The co-simulation image is built with Icarus from the repository root:

```
mkdir -p build/rtl
iverilog -g2012 -s baton_cosim -o build/rtl/baton_cosim.vvp \
  rtl/baton_cosim.sv rtl/baton_ctrl.sv rtl/baton_loop_filter.sv rtl/baton_fine_encoder.sv
ngspice -b bench/behavioural/cosim_smoke.sp
```

The deck names the image as `sim_args=["build/rtl/baton_cosim.vvp"]` with
`simulation="ivlng"`. The path is relative to the directory ngspice runs in, so ngspice must
be started from the repository root. ivlng.so and ivlng.vpi are found in ngspice's code-model
directory (/usr/local/lib/ngspice on this machine).

The testbench is run by `tests/rtl/run.sh`, which builds into build/rtl (or BUILD_DIR) and
exits non-zero unless its last line reads `N passed, 0 failed`.

## 5. Verification

The results of the runs made on this logic are given in the table below. All are from the RTL.

| Run | Result |
|---|---|
| tests/rtl/run.sh (Icarus 13.0) | 94 passed, 0 failed |
| verilator --lint-only -Wall, tops baton_ctrl and baton_cosim | no warnings |
| yosys read_slang and synth -top baton_ctrl | 0 errors, 134 flip-flops |
| bench/behavioural/cosim_smoke.sp (ngspice-45, ivlng) | fine code 512 at 300 ns, 551 at 1.99 us |

The testbench covers every fine code (cell count, thermometer, one-hot split cell, LSB lines
and a modelled current that rises by exactly one LSB), saturation at both rails, the step and
proportional units of each gear, the size and sign of each gear-change step at
prop_lsb_q = 20 and 21, gear lengths, the manual presets, P and S for N = 8 to 16, and the
loss-of-lock flag, which stays low after a run of 127 and is set by the 128th equal decision.
Every output of the three modules is checked for X or Z during reset, after release and at
the end.

In the smoke deck, bb is high three reference cycles in four in gear 2, so the fine code rises
by about 2 LSB every 4 cycles. The loop bench (bench/loop.py) closes the loop around this
logic with every analog block as transistors.
