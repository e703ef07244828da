# baton_ctrl flow notes

## 1. Design

baton_ctrl is placed and routed by the stock OpenROAD-flow-scripts at `$FLOW_HOME` on the
sky130hd platform. The flow is run by flow/run.sh on one core, in build/flow/orfs by default or
in the folder given as its first argument, and every run starts from empty results. The flow's
`make lvs` fails as installed and is not called. The files are listed in the table below.

| File | Contents |
|---|---|
| flow/config.mk | design configuration: sources, corners, floorplan, repair settings |
| flow/baton_ctrl.sdc | clocks, derates, port budgets and the crossing exceptions |
| flow/post_cts.tcl | reads the SDC again once the tree is built, then repairs timing |
| flow/tie_padding.tcl | pads the tie cells before each legalisation |
| flow/run.sh | runs the flow |
| flow/corner_timing.tcl | times the routed block at one corner with its own extraction |
| bench/flow.py | command bench `flow` (`make flow`) |
| scripts/layout_png.py | picture of the routed GDS (`make flow-png`) |

The main settings are given in the table below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ADDER_MAP_FILE | empty | the kit's half-adder chain misses the divided clock at the slow corner (section 5.1) |
| ABC_CLOCK_PERIOD_IN_PS | 4900 | the divided clock, whose counter is the deepest logic (section 5.3) |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port budgets count from the built tree |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.05 ns | |
| PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL | flow/tie_padding.tcl | a free site either side of each conb_1, which otherwise breaks the kit's npc.2 rule beside some cells |
| NUM_CORES | 1 | a command bench holds one core |

The routed block is shown in doc/flow_baton_ctrl.png (metal 1 to 5 and cell outlines).

## 2. Corners

The flow repairs both corners at once (CORNERS = slow fast). The slow corner is
sky130_fd_sc_hd__ss_n40C_1v60 and the fast corner sky130_fd_sc_hd__ff_n40C_1v95, both from
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`. The IP runs from 1.71 to 1.89 V and from -40 to
125 °C. The kit's ss views at or under 1.71 V are at 1.60 V and below, at -40 or 100 °C, and none
is at 125 °C. At 1.60 V the cells are slower cold than hot, so the cold view bounds the slow end.
The clock-to-output delay of dfrtp_1 at 0.1 ns input slew and 10 fF is 0.77 ns at ss_n40C_1v60,
0.73 ns at ss_100C_1v60 and 0.58 ns at ss_n40C_1v76, read from the Liberty tables. The hot view
gave more slack than the cold one on this block (table below), and the 0.11 V under the range is
taken to cover the 25 °C above it. At the fast end, ff_n40C_1v95 is at the range's cold limit
and 0.06 V over its top, the nearest view that bounds it.

The candidates were timed once, each file alone with the RC rules of its side, by
flow/corner_timing.tcl on the routed block of section 4 (RCX extraction). The results are given
in the table below.

| Liberty | RC rules | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| ss_n40C_1v60 (chosen) | max | 0.488 | 0.092 |
| ss_100C_1v60 | max | 0.790 | 0.259 |
| ff_n40C_1v95 (chosen) | min | 3.543 | 0.087 |
| ff_100C_1v95 | min | 3.504 | 0.119 |

The chosen files give the least setup slack at slow and the least hold slack at fast.

## 3. Constraints

The clocks are given in the table below. The divided clock comes from the feedback divider and
clocks the divided-edge counter only. Its period is the DCO's highest top frequency on record,
1605.5 MHz (Corner crossings, section 7, schematic ring at slow_low_rc), divided by the
smallest N of 8, which is 4.98 ns, taken as 4.9 ns. The extracted core reaches 1294.0 MHz at
fast (Layout and extraction notes, section 8.6). At N = 8 the divided clock is high for 2 of 8
DCO cycles.

| Clock | Port | Period (ns) | High (ns) | Uncertainty, setup and hold (ns) |
|---|---|---|---|---|
| clk | clk | 20.0 | 10.0 | 0.1, 0.05 |
| div_clk | div_clk | 4.9 | 1.225 | 0.1, 0.05 |

Cells and nets are derated by 0.95 early and 1.05 late. Every input is driven by
sky130_fd_sc_hd__buf_2 and every output carries 20 fF. The port budgets are given in the table
below. They count from the mean clock arrival at the registers (`at_mean_arrival` of
/opt/signoff/sdc.tcl), so the SDC is read again once the tree is built, except bb's, which
counts from the clk port's edge.

| Ports | Far end | Max (ns) | Min (ns) |
|---|---|---|---|
| reg_addr, reg_wdata, reg_write (in) | register interface of the reference domain | 6.0 | 0.5 |
| reg_rdata, locked, loss_of_lock, lol_count, fine_code (out) | register interface | 6.0 | 0.0 |
| bb (in) | retiming flop of the detector, beside the block, clocked from the node of the clk port | 3.0 | 0.37 |
| bias_en, band, fine_th, fine_next, fine_lsb, fine_lsb_n, pgain, p, s, div_rst (out) | control lines of the DCO, bias and divider, beside the block | 3.0 | 0.0 |

bb's minimum is the earliest change at the port after ref_clk crosses mid-rail there, 0.28 ns,
which is the limit of the row bb_arrival_fast (its deck measures 0.301 ns at the fast corner and
0.287 ns at 1.95 V), plus 0.09 ns: before derate the timer puts the clk port's crossing 0.105 ns
after the clock's ideal edge through its buf_2 driving cell, and bb's port 0.008 ns after its
input delay (routed block at fast), so bb stands 7 ps earlier in the timer than the row's limit.

div_rst leaves a flop on the falling reference edge, so its path to the divider is timed over
half a period (10 ns) less its output budget, with no exception.

The exceptions are given in the table below. Each keeps a bound on its path.

| From | To | Constraint | Reason |
|---|---|---|---|
| div_clk | clk | max delay 4.9 ns without clock latency, no hold | the edge count crosses in Gray code through two flops, so only the skew between bits matters, and under one divided period a sample reads the old or the new count |
| clk | div_clk | max delay 20 ns without clock latency, no hold | the counter's reset is released while the divider is held in restart, so no div_clk edge comes near it |
| rst | reset synchroniser | max delay 5 ns, no hold | asserted at any time, released through two flops |

Synthesis merges gray[11] with count[11], which hold the same value, so the top bit of the
crossing leaves count[11]. One bit still changes on each divided edge.

## 4. Results

The figures are from the flow bench in the clean-clone CI run of commit 75141f6 (no corners, the
flow times its own), on the routed layout with RCX extraction. The flow took 824 CPU seconds and
the bench with its timing 834. The results are given in the table below, beside those of the
clean-clone CI run of commit 7bcf073 (781 s; the run of commit dfe7166 gave the same figures in
777 s) and of the bench's own run on commit 2dd43bf, before the bias restart changed the
sequencer. On commit 75141f6 the hold repair puts one dlygate4sd3_1 on bb, and bb's worst hold
path, to lock_detector.last_bb, has 0.381 ns of slack at fast and 0.431 ns at slow (the timer on
the bench's own run of that commit's constraint values).

| Figure | Commit 75141f6 | Commit 7bcf073 | Commit 2dd43bf | Row |
|---|---|---|---|---|
| routing DRC and antenna violations | 0 | 0 | 0 | flow_violations |
| setup slack at slow (ns) | 0.458 | 0.493 | 0.488 | flow_setup_slow |
| hold slack at slow (ns) | 0.120 | 0.137 | 0.092 | flow_hold_slow |
| setup slack at fast (ns) | 3.536 | 3.546 | 3.543 | flow_setup_fast |
| hold slack at fast (ns) | 0.095 | 0.115 | 0.087 | flow_hold_fast |
| cells, without fill and taps | 3,081 | 3,084 | 2,893 (401 flip-flops) | |
| cell area (µm²) | 28,549 | 28,630 | 27,088 | |
| core (µm²) | 60,470 | 60,583 | 57,585 (240.6 × 239.4 µm) | |

The paths below were read on commit 2dd43bf. The worst setup path at slow is the divided-edge counter from count[0] to count[11]. The worst
hold slack at both corners is a removal check, from reset_sync[1] through one clkinv_8 to the
reset pins of the reference-domain flops (band_search.window_start[0] at slow,
lock_detector.window_counts[12] at fast). The removal time of dfrtp_1 is 0.96 ns at
ss_n40C_1v60. The worst data hold path is the synchroniser from gray_meta[11] to gray_sync[11],
with 0.485 ns at slow and 0.110 ns at fast. The flow's own final report, with both corners loaded
together and the platform's extraction rules, gives 0.53 ns setup slack at slow and 0.08 ns
hold slack at fast. Every tie cell has fill cells on both sides in the final layout.

The slacks are measured by flow/corner_timing.tcl in one openroad run for each corner. The
run reads the final ODB and the corner's Liberty file alone, extracts with OpenRCX and the
kit's rules (rules.openrcx.sky130A.max.calibre at slow, min at fast), writes and reads back the
SPEF, and reads the SDC with the tree marked as built. The bench takes the worst of the reported
paths of each kind (setup, recovery and max delay, or hold and removal), and fails unless it
equals the timer's own worst slack. It also fails when a driver that has loads lacks parasitics.
The violations are the entries of the detailed router's DRC report, which must equal the last
count in its log, plus the nets that check_antennas finds on the final ODB.

## 5. Failures

### 5.1 Counter too slow at the cold slow corner

The first route used ss_100C_1v60 as the slow corner, and the flow's own report gave 0.23 ns
setup slack on the divided-edge counter. Timed at ss_n40C_1v60, the same counter missed by
1.165 ns, and that figure was read without wire parasitics (section 5.2), so the real miss was
larger. Synthesis had mapped the 12-bit increment onto a chain of half adders (ha_4), each about
0.3 ns at ss_100C_1v60. With ADDER_MAP_FILE empty, ABC builds the increment from gates with a
carry tree. The counter path from count[0] to count[11] then takes 3.91 ns from the clock pin
through seven gates, with 0.514 ns of slack at ss_n40C_1v60 (flow bench on commit 9525f85).
The synthesised netlist grew from 2,007 to 2,639 cells.

### 5.2 Extraction not seen by the timer

The first corner timing script ran extract_parasitics and then timed the block, which gave
0 fF of wire capacitance on every net and optimistic slacks. The extraction reaches OpenSTA only
through SPEF, so the script writes the SPEF and reads it back. The bench reads the timer's list
of drivers without parasitics and fails on any that is not a dangling output (the tree's dummy
loads and the unused half of a tie cell).

### 5.3 Synthesis period read from the SDC text

ORFS takes ABC's clock period from the first `-period` word in the SDC's text. The SDC names the
period by a variable, so the text gave none and ABC ran without a period. ABC_CLOCK_PERIOD_IN_PS
is set in flow/config.mk.

### 5.4 Less reset margin after the tie padding

The tie padding of commit 2dd43bf changed the placement from detailed placement on. The worst
removal slack at slow fell from 1.159 to 0.092 ns, and at fast from 0.441 to 0.087 ns (flow
bench on commits 9525f85 and 2dd43bf), while the setup slacks moved by less than 30 ps. The
cause in the new placement was not traced. Both removal slacks stay positive, and the flow's
own report gives 0.08 ns at fast. Detailed routing took 525 s against 388 s, and the
flow's CPU time rose from 540 to 680 s, against the bench's budget of 900 s.

### 5.5 Route stalled by a small change of the logic

The first form of the bias restart in the sequencer (bias_en taken from the next state) gave a
netlist whose detailed route stopped improving at ten met3 spacing violations, between output
pins on the right edge and VDD at the die's edge (x = 246.43 µm). The flow bench ran into
signoff's 30-minute time-out on that commit, while the commit before it routed cleanly. ABC's
cell area moves by a few percent with any small change of the logic (23,262, 24,088 and
24,647 µm² on three versions), and the die is sized from the utilisation, so its edge and the
pins on it move too. The sequencer now takes the bias's off cycles from the entries into OFF,
SETTLE and RATIO, an equal function, and that netlist routes with no violation in 778 s of flow
CPU (flow bench on commit ffb4a3f). A later change of the logic can meet the same conflict, and
a fixed die area would remove it. The bench's time-out is 40 minutes.
