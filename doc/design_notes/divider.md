# Divider design notes

## 1. Design

The feedback divider (baton_divider) is a TSPC 2/3 prescaler (baton_prescaler) followed by a
static pulse-swallow counter (baton_swallow), with N = 2P + S. The prescaler holds two TSPC flops.
Stage A toggles and stage B adds a third cycle when mc is high at the end of a pre_clk low phase.
pre_clk rises when stage A falls, which leaves the counter two input cycles to settle mc.

The counter is a 3-bit static down-counter clocked by pre_clk. It loads p2 p1 p0 at the terminal
state 001 and otherwise decrements, so its period is P for P = 4 to 8 (P = 8 loads 000, and p3
carries no logic). mc equals s during the terminal state, so the interval that follows the load
is the long one. div_clk is a registered signal that is high from the load through state 4.

The table below gives the intended high time of div_clk in input cycles.

| N  | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|----|---|---|----|----|----|----|----|----|----|
| High time | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |

While rst is high the counter is held at 001 with div_clk low, and the prescaler is held with both
flops clear. dco_clk must keep running during restart, because the prescaler clears synchronously.
A two-flop synchroniser on dco_clk retimes the release for the prescaler. The first rising edge of
div_clk follows the fourth rising edge of dco_clk after rst falls, counting the first edge that
meets the synchroniser's setup time as edge 1.

## 2. Results

Every figure below is from the schematic with junction areas and wire loads. The runs are
bench/divider.sp at 800 MHz and bench/divider_fmax.sp at each corner.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Delay from dco_clk to div_clk (ps) | 492 | 650 | 385 |
| Restart to first edge (input cycles) | 4 | 4 | 4 |
| Power at 800 MHz, N = 16 (uW) | 182 | 170 | 194 |
| Highest input frequency, every N (MHz) | 1948 | 1620 | 2304 |

Two further schematic runs were made once, outside the benches. At ff, 1.71 V and 125 C the divider
counted every N correctly at 300 MHz. At the slow corner with N = 11 and 800 MHz, rst was released
at ten phases across a dco_clk cycle, and every phase gave a count of 4 and an exact first period.

## 3. Design failures met

### 3.1 Low-frequency miscount at the slow corner

The first prescaler kept its clock device at the supply end of the input latch. When dco_clk was
high and qa_n fell, the shared node above the data devices (charged to the supply) was connected
to a_in, which rose to about 0.7 V at the slow corner. The precharged node then drained through
the half-on evaluation device, and at 500 MHz the divider miscounted. The clock devices now sit
next to the latch outputs, and the output stages have their clock devices next to qa_n and qb_n.

### 3.2 Restart close to a clock edge

rst entered the toggle stage directly. A release within about 0.1 cycle of a rising edge of
dco_clk left that stage half set, so the first divided period was one cycle short at the slow
corner and the restart count differed between corners (2 at typical, 3 at slow). Two TSPC flops
now retime rst to dco_clk before it reaches the toggle stage, which adds two cycles to the count.

### 3.3 Bench release placed on the wrong edge

dco_clk is the kit inverter's output, so it rises on the falling edge of the pulse source. The
first bench timed the release from the source's rising edge, which put it 0.1 cycle ahead of a
rising edge of dco_clk and hid the failure in 3.2 at typical. The release is now timed 40% of a
cycle after a rising edge of dco_clk.

### 3.4 Bench values lost between transient runs

Each transient opens a new plot in ngspice, so vectors set before the loop were no longer visible
and every measure failed. Values that span the loop are now kept as control variables and read
back after each run.

### 3.5 Lower top frequency after the fixes in 3.1 and 3.2

Before those fixes the search gave 3288 MHz at typical and 3370 MHz at fast. After them it gives
1948 MHz and 2304 MHz. The search stops at the first failing N and restarts the divider at each
trial, so the minimum-size synchroniser and the moved clock devices are both suspects. The cause
has not yet been isolated, and the typical figure still clears the 1.6 GHz requirement.
