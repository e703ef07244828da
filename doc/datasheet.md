# BATON datasheet

BATON is a bang-bang all-digital PLL for SKY130, the clock generator of a 1.8 V system on chip.
It multiplies a 50 MHz reference by N = 8 to 16 to give 400 to 800 MHz over 1.71 to 1.89 V and
-40 to 125 °C, calibrates its band after reset, and reports lock and loss of lock through a
small register block.

## 1. Design

The DCO is a three-stage inverter ring whose supply node is fed by current. A 9-bit coarse DAC
sets the band current, which a PMOS mirror copies into the ring, into a 10-bit segmented fine
DAC and into a proportional current switch. Every copy is counted in fingers or stacks of its
mirror's diode device, so the fine and proportional steps stay fixed fractions of the band
current over process, supply and temperature. The detector is an arbiter sampler followed by a
capture flop and a retiming flop, and the retimed decision `bb` switches the proportional
current directly, so the proportional path has a latency of one reference cycle. The same
decision drives an integral accumulator in the logic, whose fine code reaches the DAC one cycle
later.

```
 ref_clk ─► baton_bbpd (arbiter sample + retime) ──bb──┬──────────────────► proportional switch ─┐
              ▲                                        │                                        ▼
              │ div_clk                    baton_ctrl (reference clock)      baton_dco_core: ring fed by
              │                            sequencer, search, gears,  ─fine─► band + fine + proportional current
 baton_divider ◄── baton_level ◄── ring_out  lock detection, registers ─band─► baton_coarse_dac ◄── baton_bias
 (TSPC 2/3 + swallow, N = 2P + S)   │
                                    └────► baton_outbuf ──► clk_out (0.5 pF)
```

The blocks are listed in the table below. Every analog block is a hand-written SPICE
subcircuit of kit devices with junction areas. The DCO core is drawn in Magic and simulated as
its capacitance-only extraction, and the other analog blocks carry estimated wire loads. Every
control line from the logic reaches its analog pin through one kit inverter
(`sky130_fd_sc_hd__inv_1`).

| Block | Source | Function |
|---|---|---|
| baton_bias | analog/baton_bias.sp | beta-multiplier with start-up, about 0.5 µA a DAC unit |
| baton_coarse_dac | analog/baton_coarse_dac.sp | 9-bit binary DAC plus 68 always-on units into the band mirror (diode of 7 fingers), and the band line's low-pass to vband_p: 1 MΩ and 18.5 pF, a corner of 7 to 10 kHz, bypassed by a transmission gate while band_hold is high |
| baton_dco_core | analog/baton_dco_core.sp, layout/baton_dco_core.tcl | ring, 32-cell fine DAC with a 5-bit MOS divider for the split cell, proportional switch of cell fingers (150 devices, 33,098 µm²) |
| baton_level | analog/baton_level.sp | ring-to-rail level restorer |
| baton_prescaler | analog/baton_prescaler.sp | TSPC 2/3 prescaler |
| baton_swallow | analog/baton_swallow.sp | pulse-swallow counter, N = 2P + S |
| baton_bbpd | analog/baton_bbpd.sp | arbiter sampler, capture and retiming flops |
| baton_outbuf | analog/baton_outbuf.sp | inverter chain into 0.5 pF |
| baton_ctrl | rtl/baton_ctrl.sv and five modules | sequencer, band search, edge counter, lock detector, loop filter, encoder, registers |
| loop model | model/ | real-number DCO, divider and detector around baton_ctrl |

The loop is closed in three gears of acquisition and a lock gear. The gears are given in the
table below. One proportional unit is about 0.02% of the output frequency, and one fine LSB
about 0.005%.

| Gear | Proportional units | Integral step | Length (reference cycles) |
|---|---|---|---|
| 0 | 31 | 8 LSB | 214 |
| 1 | 8 | 2 LSB | 214 |
| 2 | 2 | 1/2 LSB | 214 |
| 3 (lock) | 1 | 1/4 LSB | held |

## 2. Ports

The ports of the PLL are given in the table below. The blocks are joined as in the deck of the
loop bench (`bench/baton_loop.py`), which is the PLL's top level. No top-level layout is drawn.

| Port | Direction | Function |
|---|---|---|
| vdda | supply | analog supply, 1.71 to 1.89 V (bias, DACs, DCO, divider, detector, output buffer) |
| vddd | supply | logic supply and the control lines' inverters, same range |
| vss | ground | common ground |
| ref_clk | in | 50 MHz reference, rail to rail |
| rst | in | asynchronous reset, active high, released through a two-flop synchroniser |
| reg_addr[2:0], reg_wdata[31:0], reg_write | in | register port, synchronous to ref_clk |
| reg_rdata[31:0] | out | register read data, combinational from reg_addr |
| clk_out | out | 400 to 800 MHz, drives 0.5 pF |
| locked | out | lock declared |
| loss_of_lock | out | sticky loss-of-lock flag |

## 3. Registers

The registers sit on a synchronous port in the reference domain. A write takes effect on the
reference edge where reg_write is high, and the port accepts writes from the third reference
edge after rst falls. The map is given in the table below.

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | CTRL | [0] enable | 1 | 0 holds the PLL in OFF |
| | | [1] manual | 0 | manual mode, read at the end of SETTLE |
| | | [2] restart | | write 1 to restart at SETTLE, reads 0 |
| 1 | DIVIDE | [4:0] N | 16 | 8 to 16, any other value of the whole word is refused |
| 2 | BAND | [8:0] | 256 | writes the manual preset, reads the band in use |
| 3 | FINE | [9:0] | 512 | writes the manual preset, reads the fine code |
| 4 | GAINS | [5:0] prop_lsb_q | 20 | proportional unit in quarter LSB, for gear compensation |
| | | [9:8] preset gear | 3 | gear held in manual mode |
| 5 | STATUS | [0] locked | 0 | read only |
| | | [1] searching | 0 | RATIO or SEARCH |
| | | [2] calibration failed | 0 | search end code out of reach, or three timeouts |
| | | [3] refused write | 0 | last DIVIDE write refused, cleared by an accepted one |
| | | [4] loss of lock | 0 | sticky flag |
| | | [7:5] | 0 | reads 0. band_hold is not read back, because it follows the state field by one cycle (high in states 0 to 4) |
| | | [15:8] loss-of-lock count | 0 | saturates at 255 |
| | | [19:16] search attempts | 0 | searches since the last restart, DIVIDE write or loss of lock |
| | | [21:20] gear | 0 | gear in use |
| | | [24:22] state | 1 | 0 OFF, 1 SETTLE, 2 RATIO, 3 SEARCH, 4 RESTART, 5 TRACK, 6 FAILED |

A refused DIVIDE write leaves the register unchanged and sets the refused flag. An accepted
DIVIDE write in automatic mode after SETTLE restarts the sequence at the search. In manual mode
a write to DIVIDE, BAND, FINE or GAINS takes effect at the next restart (CTRL.restart).

## 4. Operating modes

### 4.1 Automatic

After reset the sequencer enables the bias and gives it 32 reference cycles to settle, then
searches the band in nine binary steps. The band line's bypass is closed (band_hold high) from
reset through the search, so each band step reaches the ring within about 40 ns. Each step sets a trial code, waits 4 cycles and counts divided edges over
128 reference cycles, and a count under 128 keeps the trial bit. The divider is then restarted
and released on a falling reference edge. band_hold falls on the rising edge before the
release, so the loop acquires in gears 0 to 2 on the filtered line before it holds the lock
gear. Lock is declared when no run of equal decisions exceeds 8 over 64 cycles and the
128-cycle edge count is 128 ± 1. From reset to lock this takes 38.4 µs in the model at every
corner (section 5).

### 4.2 Manual

With CTRL.manual set, the search is skipped. The sequencer applies the BAND and FINE presets,
holds the GAINS preset gear and releases the divider at least 16 cycles after the last preset
write. band_hold falls at that release whatever gear is preset. Lock is declared by the same rule in any gear.

### 4.3 Loss of lock

A run of 128 equal decisions, a 512-cycle edge count off by more than 1, or the fine code at
0 or 1023 is loss of lock. It clears `locked`, sets the sticky flag and counts up
STATUS[15:8]. In automatic mode it also starts a new search through RATIO (8 cycles), which
closes the band line's bypass and returns the band to 256; the bias and clk_out keep running. In manual mode it is only flagged, and lock can be declared again.

### 4.4 Calibration failure

Calibration fails when the search ends at code 0 or 511 with a count more than 3 away from
128, so the target lies outside the DCO's range, or when the lock gear runs 1024 cycles
without lock three times in a row. The sequencer then enters FAILED and sets STATUS[2]. FAILED
holds band, fine code and gear with no proportional current, with the bypass open, until CTRL.restart, CTRL.enable = 0
or, in automatic mode, a DIVIDE write.

## 5. Results

The table below was made by `scripts/results_table.py` from the `spec/values.csv` of the two
sign-off runs that `.ci/run` made on a clean clone of commit dfe7166 with an empty HOME,
`signoff run signoff/baton.toml` and `signoff run signoff/baton_dco_core.toml`, at the typical
(tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R
and C) corners. Each value is the worst over the corners and samples that its row names, and the
column "From" says what was simulated. The DCO core is its drawn layout's capacitance-only
extraction in every bench, and every other analog block is its schematic with junction areas and
estimated wire loads. The loop rows come from one whole transistor run at each corner, from a
200 ps phase step at the divider's release through 200 reference cycles, with the in-lock figures
read over the last 64. Random jitter is an estimate from simulated sensitivities and device noise
applied to the linearised loop. Both runs ended SIGNOFF PASS, with the three planted faults of the
PLL and the layout fault of the core caught.

| Row | Limit | Value | Unit | Where | From | Status | Run |
|---|---|---|---|---|---|---|---|
| lock_typical | ≥ 1 | 1 |  | typical | extracted core, schematic | met | `loop` bench, whole transistor run, signoff run |
| lock_corners | ≥ 1 | 1 |  | typical | extracted core, schematic | met | `loop` bench, whole transistor run, signoff run |
| jitter_pp | ≤ 40 | 17.81 | ps | fast | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur | ≤ -32 | -66.4 | dBc | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur_stretch (stretch) | ≤ -35 | -66.4 | dBc | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| power | ≤ 14 | 5.111 | mW | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| model_agreement | ≥ -20 and ≤ 20 | 11.76 | % | fast | extracted core, schematic | met | `loop` bench, model against the whole transistor run, signoff run |
| lock_time | ≤ 50 | 43.55 | us | typical | model of the extracted core | met | `model` bench, signoff run |
| random_jitter | ≤ 12 | 11.39 | ps | slow | estimate from device noise, extracted core, schematic | met | `noise` bench, signoff run |
| random_jitter_stretch (stretch) | ≤ 9 | 11.39 | ps | slow | estimate from device noise, extracted core, schematic | unmet | `noise` bench, signoff run |
| logic_bench | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| logic_reset | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| flow_violations | ≤ 0 | 0 |  | typical | routed logic | met | `flow` bench, signoff run |
| flow_setup_slow | ≥ 0 | 0.4933 | ns | typical | routed logic | met | `flow` bench, signoff run |
| flow_hold_slow | ≥ 0 | 0.1367 | ns | typical | routed logic | met | `flow` bench, signoff run |
| flow_setup_fast | ≥ 0 | 3.546 | ns | typical | routed logic | met | `flow` bench, signoff run |
| flow_hold_fast | ≥ 0 | 0.1145 | ns | typical | routed logic | met | `flow` bench, signoff run |
| coarse_low | ≤ 400 | 293.7 | MHz | typical | extracted core, schematic | met | `dco` bench, signoff run |
| coarse_high | ≥ 800 | 1118 | MHz | slow | extracted core, schematic | met | `dco` bench, signoff run |
| coarse_step | ≤ 1.5 | 0.6564 | % | fast | extracted core, schematic | met | `dco` bench, signoff run |
| fine_span | ≥ 4.6 | 4.852 | % | slow | extracted core, schematic | met | `dco` bench, signoff run |
| fine_step | ≤ 0.006 | 0.005603 | % | fast | extracted core, schematic | met | `dco` bench, signoff run |
| divider_top | ≥ 0 | 112.8 | % | slow | extracted core, schematic | met | `dco` bench, signoff run |
| fine_monotonic | ≥ 0 | 0.004423 | % | typical sample 14 | extracted core | met | `finedac` bench, signoff run |
| fine_step_mismatch | ≤ 0.006 | 0.005877 | % | typical sample 22 | extracted core | met | `finedac` bench, signoff run |
| detector_offset | ≥ -15 and ≤ 15 | 3.754 | ps | typical sample 11 | schematic | met | `detector` bench, signoff run |
| detector_offset_corners | ≥ -15 and ≤ 15 | -0.0836 | ps | typical | schematic | met | `detector` bench, signoff run |
| fine_handover | ≤ 5 | 3.929 | ps | slow | extracted core | met | `finedac` bench, signoff run |
| core_fine_span | ≥ 4.6 | 4.738 | % | slow | extracted core | met | `core` bench, signoff run |

The loop bench's figures at each corner are given below. `locked` is 1 only when the error
settles within 136 cycles, the fine code moves at least 3 LSB, the last 64 cycles hold 64·N ± 1
DCO edges and N ± 1 in each period, the error stays within ±20 ps of its mean over the last 32,
both decisions appear in the last 16 and the switch's correction opposes the error. Settling is
the last exit from ±40 ps about the mean of the last 64 cycles, and the model starts from the
run's measured start and preset errors. Jitter is taken against the ideal period.

| Corner | Preset band | Settling (ns) | Model (ns) | Model error (%) | Preset error (LSB) | Fine move (LSB) | Edges | Jitter p-p (ps) | Spur (dBc) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 237 | 1500 | 1500 | 0.0 | +1.19 | 8 | 1024 | 14.4 | -66.4 | 5.11 | 1,476 |
| slow | 260 | 1720 | 1620 | -5.8 | +1.78 | 8 | 1024 | 15.2 | -73.1 | 5.18 | 1,210 |
| fast | 222 | 1360 | 1520 | +11.8 | +0.50 | 8 | 1024 | 17.8 | -71.6 | 5.18 | 1,768 |

The proportional unit held and toggled at the reference rate was 206.0 and 182.4 kHz at typical,
197.0 and 145.7 kHz at slow, and 212.3 and 186.0 kHz at fast. The noise bench's estimate at slow
has a crossover of 1.24 MHz with 5.4 dB of peaking, a detector sigma of 11.6 ps, and the coarse
DAC (9.7 ps), the band mirror (5.2 ps) and the bias (2.6 ps) as its largest parts. A bang-bang
recurrence with the same noise, which the bench prints beside the estimate, gives 13.8 ps. The
model's lock time from reset is 43.55 µs at every corner. The routed logic holds 3,084 cells
(28,630 µm² of cells in a core of 60,583 µm²) at slow and fast corners of the cell library
(ss, 1.60 V, -40 °C and ff, 1.95 V, -40 °C) with a 5% derate.

The run took 41.2 minutes of wall time and 174.5 CPU minutes (user and system of its own
processes, /usr/bin/time) on 8 cores, which no other run shared. The PLL's spec checks took
1,782 s and its planted faults 582 s. The loop bench took 1,476, 1,210 and 1,768 CPU s at
typical, slow and fast, the model bench 261, 243 and 298 s, the noise bench 252 s, the flow
777 s, the dco bench 372, 273 and 463 s, the finedac bench 84, 61 and 138 s at the corners and
1,335 s over its 30 samples, and the core bench 42, 35 and 44 s. An earlier clean-clone run of
commit 7bcf073, which differed only in documents, the picture script and the flow bench's import
of its error class, gave the same table in 42.2 minutes and 176.9 CPU minutes.

## 6. Plots

The plots are listed in the table below.

| Plot | Content | Made by |
|---|---|---|
| doc/dco_tuning.png | coarse tuning at the three corners, fine code 512 | `make tuning` (dco bench, extracted core, commit 6848433) |
| doc/lock_typical.png | sampled phase error and fine code after the 200 ps step at typical | `scripts/plot_lock.py` on the loop bench's typical run of the CI run of commit 7bcf073 |
| doc/phase_noise_slow.png | phase noise by source at slow, with the crossover | `scripts/plot_phase_noise.py` on the noise bench's run of the CI run of commit 7bcf073 |
| doc/layout_dco_core.png | the drawn DCO core, 150 devices, 33,098 µm² | `make layout-png` |
| doc/flow_baton_ctrl.png | the routed logic, metal 1 to 5 and cell outlines | `scripts/layout_png.py` on the flow bench's GDS of the CI run of commit 7bcf073 |

![Coarse tuning](dco_tuning.png)

![Lock transient at typical](lock_typical.png)

![Phase noise by source at slow](phase_noise_slow.png)

![Layout of baton_dco_core](layout_dco_core.png)

![Routed baton_ctrl](flow_baton_ctrl.png)

## 7. Departures from the specification

The design departs from the specification's text in the points given in the table below. No
limit of the specification is changed by them.

| Specification's text | Design | Reason |
|---|---|---|
| The detector is a single sampling flop followed by a retiming flop. | A cross-coupled NAND arbiter samples, a capture flop holds its state half a cycle later, and the retiming flop follows. | A flop reads late by its setup time, which moves with the corner. The arbiter is the same seen from either input, so its nominal offset stays near zero at every corner (detector_offset_corners, section 5), and the retimed decision still switches the proportional current one reference cycle after the sample. |
| The proportional step is 5 ps per reference period (0.025%). | One unit held on is 0.026%, 0.025% and 0.027% of 800 MHz at typical, slow and fast (5.1, 4.9 and 5.3 ps a reference period). Switched at every reference edge it gives 0.023%, 0.018% and 0.023%. | The steering node takes charge from the unit at each rise of bb before the unit reaches the ring, which costs most at slow. The model takes the held unit and a phase kick at each rise, both measured at the corner. |
| The linearised bandwidth is 2 to 3 MHz. | The noise bench's linearised loop crosses over at 1.24 MHz at slow. | The switch moves the phase by half its unit either side of lock, so one decision moves it by about 1.8 ps at slow, not 5 ps. The 2.65 MHz of the plan's known answer assumes the whole unit a decision. |
| Random jitter is an estimate from .noise on the bias and DACs and the ring's impulse sensitivity. | The estimate also takes the ring devices' own noise over the cycle and solves the detector's gain against the limit cycle and the random part together. | The limit cycle spreads the error at the detector as noise does, so the random part alone sets the detector's gain too high. |
| The block is extracted for capacitance and put back into the loop, and rows are read at the slow corner after extraction. | Every bench at every corner simulates the extracted core. | The extraction is simulated wherever the core appears, so no row reads the schematic core. |
| Bias is a beta-multiplier, and loss of lock repeats the search. | The beta-multiplier's output line to the coarse DAC carries a low-pass of about 8 kHz, bypassed for 25 to 40 µs after the bias is enabled, and the bias is restarted before every search (bias_en low for the first 4 cycles of SETTLE and RATIO, RATIO 32 cycles long). | Unfiltered, the bias's flicker noise gave a random-jitter estimate of 5.2 ns. A search with the filter in would be moved by up to 73 codes by the charge that each coarse switch leaves on the line. clk_out stops while the bias restarts, and a relock takes 0.56 µs longer. |

## 8. Open items

The items below stand in `signoff/pending`, which CI prints. None of them fails a check of either
configuration.

| Item | State |
|---|---|
| random_jitter_stretch | 11.39 ps against the stretch of 9 ps. The coarse DAC's units and the band mirror set it, mostly by the white noise of devices in weak inversion, so a low-pass on vband_p bypassed through every search or a larger DAC current would be needed. |
| crossing-coarse-low, crossing-handover, crossing-divider-margin | The block benches at the crossings of process, supply, temperature and passives were last run on the schematic core and were not run again on the extraction. |
| preset-error | The loop bench's preset lies +1.19, +1.78 and +0.50 LSB from the run's lock point, over the ±1 LSB that the plan asks at typical and slow. |
| loop-runtime | CI takes 41 minutes of wall time against the specification's aim of 30, set by the loop bench's fast corner (29.5 CPU minutes) and the faults that follow the spec checks. |
| split-startup | The fine divider's split node takes over 4 µs to settle after the bias is enabled, and no closed-loop start from a disabled bias has been run on transistors. |
| coarse-step-window | The largest coarse step's window takes codes from measured frequencies at a resolution that can move a code across the window's edge. |
| finedac-fixture | The finedac bench feeds the core alone through ideal elements at its boundary. |
| dither | The delta-sigma dither of the fine DAC was reviewed before design and not built, because the limit cycle already moves the fine code across an LSB and the dither gave no gain in a recurrence of the lock gear. |

The bias's timer was run at its corners and crossings but not under mismatch, and no closed-loop
transistor run with a search after a loss of lock has been made. The crossings of the noise
estimate, the detector at the crossings and the logic's flow at other Liberty views were not run.
