# baton_bbpd design notes

## 1. Design

The sampler of baton_bbpd is a cross-coupled NAND arbiter. ref_clk and
div_clk each drive one side of it, and whichever rises first holds its side
low. A capture flop clocked about 0.5 ns after ref_clk stores the result, and
a retiming flop on the next ref_clk edge drives bb and bb_n. Both flops are
static transmission-gate master-slave flops. div_clk carries a dummy copy of
the reference clock buffer, so both pins see the same load.

A plain master-slave flop was not used, because its offset is its setup time,
which is tens of picoseconds and moves with corner. The arbiter looks the
same from either input, so its nominal offset is zero at every corner and
only mismatch is left.

## 2. Results

The figures below are from the schematic, with bench/detector.sp run by hand
in ngspice (one process, one thread). Corners use the plain model sections.
The mismatch figures use section tt_mm with `.options seed=N` for N = 1 to 30.
The table lists the offset and the delay from the retiming edge to bb
(50% to 50%, bb rising).

| Run | Offset (ps) | ref_clk to bb (ps) |
|---|---|---|
| typical (tt, 1.80 V, 27 °C) | -0.08 | 363 |
| slow (ss, 1.71 V, 125 °C) | -0.02 | 496 |
| fast (ff, 1.89 V, -40 °C) | +0.02 | 282 |
| ss, 1.71 V, -40 °C | +0.19 | 495 |
| ff, 1.71 V, 125 °C | -0.05 | 328 |
| tt_mm, 30 seeds, mean | -0.35 | 346 to 382 |
| tt_mm, 30 seeds, standard deviation | 1.73 | |
| tt_mm, 30 seeds, worst | +3.75 | |

The search step is 0.049 ps. One run takes 15 to 26 s, of which about 6 s
is the model library. The bench has not yet been run through `signoff sim`,
and mismatch was not run at the slow and fast corners.

Two known-answer runs were made on modified copies of the detector, which are
not kept. Two inverters inserted before the arbiter's div_clk input, 61.6 ps
from pin to node, gave -53.3 ps. With matched buffers on both inputs and
70.9 ps of extra delay on the div_clk side, the bench gave -74.96 ps. The
gap in the first case comes from the slower edge at the inserted node. With
ref_clk and div_clk swapped at the detector, the bench reported its errors
and printed no offset.

## 3. Failures met

1. **Checks that never passed.** The first late and early checks were always
   false. In an ngspice `let`, the characters `<` and `>` are taken as file
   redirection. The bench now uses `lt`, `gt` and `and`.

2. **Search state lost between runs.** Vectors first made after a transient
   belong to that transient's plot, and `destroy all` removed them. Every
   state vector is now made before the first run, in the constant plot.

3. **Pulse width rounded.** Writing the new pulse through `$&` text keeps six
   significant digits, so a 12 ns width was rounded to 10 fs. The bench now
   assigns a whole vector to `@vdiv[pulse]`, which keeps full precision.

4. **Run time of 74 s.** The first bench ran 44 ns per step at a 5 ps
   maximum step. The preset edge now comes 1.5 ns before the sampling edge,
   so each run is 24 ns, and the maximum step is 20 ps. On seed 16 the offset
   moved from 0.349 ps (5 ps step) to 0.340 ps.

5. **Negative bracket.** Reading the skew from each run's own pin crossings
   gave up to 0.1 ps of interpolation noise. Seeds 7, 12 and 19 then closed
   with the late bound below the early one. The skew is now the source delay plus
   the pin shift averaged over all 14 runs, so the final bracket is exactly
   the search step.

## 4. Planted circuit fault

The planted fault circuit_arbiter_stack is a slip in the arbiter's nfet stack. On the divided
side the input and the cross-coupled feedback are swapped, so div_clk drives the device next to
ground while ref_clk still drives the device next to the output on its own side. The netlist is
still a valid NAND latch, and only the balance of the two sides is lost. The detector bench
catches it through the row detector_offset_corners. The table below gives the nominal offset of
the patched copy, one `signoff sim signoff/baton.toml detector --corner C --samples 0` at each
corner (schematic, on the commit that added the fault).

| Corner | Offset, patched (ps) | Limit (ps) |
|---|---|---|
| typical | -17.87 | ±15 |
| slow | -25.02 | ±15 |
| fast | -13.75 | ±15 |

The fault misses the limit at typical and slow and stays inside it at fast. At typical the
30 mismatch samples of the patched copy ran from -21.59 to -14.31 ps, so the row detector_offset
fails under the fault too.
