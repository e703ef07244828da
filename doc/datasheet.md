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
sign-off runs that `.ci/run` made on a clean clone of commit 75141f6 with an empty HOME,
`signoff run signoff/baton.toml` and `signoff run signoff/baton_dco_core.toml`, at the typical
(tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R
and C) corners. Each value is the worst over the corners and samples that its row names, and the
column "From" says what was simulated. The DCO core is its drawn layout's capacitance-only
extraction in every bench, and every other analog block is its schematic with junction areas and
estimated wire loads. The loop rows come from one whole transistor run at each corner, from a
200 ps phase step at the divider's release through 184 reference cycles, with the in-lock figures
read over the last 64. Random jitter is an estimate from simulated sensitivities and device noise
applied to the linearised loop. The PLL's run ended SIGNOFF OPEN only on the three dither rows,
which stand in `signoff/pending` because the dither mode is not built, with its three planted
faults caught; the core's run ended SIGNOFF PASS with its layout fault caught.

| Row | Limit | Value | Unit | Where | From | Status | Run |
|---|---|---|---|---|---|---|---|
| lock_typical | ≥ 1 | 1 |  | typical | extracted core, schematic | met | `loop` bench, whole transistor run, signoff run |
| lock_corners | ≥ 1 | 1 |  | typical | extracted core, schematic | met | `loop` bench, whole transistor run, signoff run |
| jitter_pp | ≤ 40 | 18.39 | ps | fast | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur | ≤ -32 | -58.79 | dBc | fast | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur_stretch (stretch) | ≤ -35 | -58.79 | dBc | fast | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| power | ≤ 14 | 5.111 | mW | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| model_agreement | ≥ -20 and ≤ 20 | -9.524 | % | slow | extracted core, schematic | met | `loop` bench, model against the whole transistor run, signoff run |
| lock_dither | ≥ 1 | not measured |  | | | pending | |
| jitter_pp_dither | ≤ 40 | not measured | ps | | | pending | |
| reference_spur_dither | ≤ -32 | not measured | dBc | | | pending | |
| lock_time | ≤ 50 | 38.43 | us | typical | model of the extracted core | met | `model` bench, signoff run |
| random_jitter | ≤ 12 | 1.744 | ps | slow | estimate from device noise, extracted core, schematic | met | `noise` bench, signoff run |
| random_jitter_stretch (stretch) | ≤ 9 | 1.744 | ps | slow | estimate from device noise, extracted core, schematic | met | `noise` bench, signoff run |
| logic_bench | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| logic_reset | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| flow_violations | ≤ 0 | 0 |  | typical | routed logic | met | `flow` bench, signoff run |
| flow_setup_slow | ≥ 0 | 0.4578 | ns | typical | routed logic | met | `flow` bench, signoff run |
| flow_hold_slow | ≥ 0 | 0.1202 | ns | typical | routed logic | met | `flow` bench, signoff run |
| flow_setup_fast | ≥ 0 | 3.536 | ns | typical | routed logic | met | `flow` bench, signoff run |
| flow_hold_fast | ≥ 0 | 0.0947 | ns | typical | routed logic | met | `flow` bench, signoff run |
| coarse_low | ≤ 400 | 264.1 | MHz | typical | extracted core, schematic | met | `dco` bench, signoff run |
| coarse_high | ≥ 800 | 1107 | MHz | slow | extracted core, schematic | met | `dco` bench, signoff run |
| coarse_step | ≤ 1.5 | 0.6564 | % | fast | extracted core, schematic | met | `dco` bench, signoff run |
| fine_span | ≥ 4.6 | 4.852 | % | slow | extracted core, schematic | met | `dco` bench, signoff run |
| fine_step | ≤ 0.006 | 0.005606 | % | fast | extracted core, schematic | met | `dco` bench, signoff run |
| divider_top | ≥ 0 | 112.8 | % | slow | extracted core, schematic | met | `dco` bench, signoff run |
| fine_monotonic | ≥ 0 | 0.004423 | % | typical sample 14 | extracted core | met | `finedac` bench, signoff run |
| fine_step_mismatch | ≤ 0.006 | 0.005876 | % | typical sample 22 | extracted core | met | `finedac` bench, signoff run |
| detector_offset | ≥ -15 and ≤ 15 | 3.754 | ps | typical sample 11 | schematic | met | `detector` bench, signoff run |
| detector_offset_corners | ≥ -15 and ≤ 15 | -0.0836 | ps | typical | schematic | met | `detector` bench, signoff run |
| fine_handover | ≤ 5 | 3.93 | ps | slow | extracted core | met | `finedac` bench, signoff run |
| bb_arrival_fast | ≥ 0.28 | 0.3015 | ns | fast | extracted core, schematic | met | `bb_arrival` bench, signoff run |
| band_count_error | ≤ 0.25 | 0.1344 | counts | slow | schematic | met | `band` bench, signoff run |
| band_release_step | ≤ 2 | 0.4085 | LSB | fast | schematic | met | `band` bench, signoff run |
| band_leakage_shift | ≤ 4 | 5.818e-06 | LSB | fast | schematic | met | `band` bench, signoff run |
| band_corner | ≤ 50 | 9.461 | kHz | fast | schematic | met | `band` bench, signoff run |
| core_fine_span | ≥ 4.6 | 4.738 | % | slow | extracted core | met | `core` bench, signoff run |

The loop bench's figures at each corner are given below. `locked` is 1 only when the error
settles within 120 cycles, the fine code moves at least 3 LSB, the last 64 cycles hold 64·N ± 1
DCO edges and N ± 1 in each period, the error stays within ±20 ps of its mean over the last 32,
both decisions appear in the last 16 and the switch's correction opposes the error. Settling is
the last exit from ±40 ps about the mean of the last 64 cycles, and the model starts from the
run's measured start and preset errors and carries the band line's release step. Jitter is taken
against the ideal period.

| Corner | Preset band | Settling (ns) | Model (ns) | Model error (%) | Preset error (LSB) | Release step (LSB) | Fine move (LSB) | Edges | Jitter p-p (ps) | Spur (dBc) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 247 | 1520 | 1500 | -1.3 | +1.13 | -0.08 | 8 | 1024 | 14.1 | -78.7 | 5.11 | 1,561 |
| slow | 269 | 1680 | 1520 | -9.5 | +0.73 | +0.06 | 8 | 1024 | 14.6 | -70.6 | 5.17 | 1,422 |
| fast | 232 | 1560 | 1600 | +2.6 | +3.36 | -0.28 | 9 | 1024 | 18.4 | -58.8 | 5.18 | 1,920 |

The proportional unit held and toggled at the reference rate was 205.5 and 175.0 kHz at typical,
197.8 and 145.9 kHz at slow, and 208.1 and 187.3 kHz at fast. Random jitter at slow is 1.74 ps
on the linearised estimate (the row's figure) and 3.17 ps from the noise bench's bang-bang
recurrence of the same noise, which takes the whole in-band jitter, limit cycle included, and so
bounds the random part from above; without the noise the recurrence's limit cycle alone gives
3.28 ps. The linearised loop crosses over at 4.71 MHz with 8.6 dB of peaking on the reference
path (10.6 dB on the DCO's), from a proportional step of 2.47 ps a decision (half the held unit,
with the rise loss as a difference term) and a detector sigma of 3.24 ps. The band mirror
(1.26 ps) and the ring's thermal noise (1.09 ps) are its largest parts. The bias (0.25 ps) and
the coarse DAC's units (0.23 ps), which reach the ring only through the band line's filter, and
the detector (0.17 ps) are small. The model's lock time from reset is 38.43 µs at every corner. The band bench's count error is 0.134 counts at
slow, its release step 0.41 LSB at fast and its corner 7.3 to 9.5 kHz. The routed logic holds
3,081 cells (28,549 µm² of cells in a core of 60,470 µm²) at slow and fast corners of the cell
library (ss, 1.60 V, -40 °C and ff, 1.95 V, -40 °C) with a 5% derate.

The run took 47.9 minutes of wall time and 220.9 CPU minutes (user and system of its own
processes, /usr/bin/time) on 8 cores, which no other run shared. The PLL's spec checks took
1,938 s and its planted faults 795 s. The loop bench took 1,561, 1,422 and 1,920 CPU s at
typical, slow and fast, the model bench 396, 373 and 439 s, the noise bench 375 s, the flow
824 s, the dco bench 452, 338 and 635 s, the band bench 64, 62 and 70 s, the finedac bench 121,
81 and 206 s at the corners and 1,774 s over its 30 samples, the core bench 51, 48 and 52 s, and
the bb arrival deck 168 s of analysis at fast. Every figure of this section other than the
flow's, bb_arrival_fast and the CPU times equals that of the clean-clone CI run of commit
febf9a9, whose benches took 0.57 to 0.83 of these CPU seconds (sign-off runs notes, section 7). Side by side on one machine, the
loop bench of commit a67d0b4, whose loop code 75141f6 carries unchanged, took 67% and 70% of
commit 4e0c7ae's CPU at typical and fast (loop design notes, section 22.4). The commits after
75141f6 change documents and comments, the bb arrival test's cases, and the bb arrival deck's
checks of its own measures; the clean-clone CI run of commit 42a6003, which carries them, gave
the same values for every row in 47.4 minutes of wall time and 195.7 CPU minutes.

## 6. Plots

The plots are listed in the table below.

| Plot | Content | Made by |
|---|---|---|
| doc/dco_tuning.png | coarse tuning at the three corners, fine code 512 | `scripts/plot_tuning.py` on the dco bench's runs of the CI run of commit febf9a9 (extracted core) |
| doc/lock_typical.png | sampled phase error and fine code after the 200 ps step at typical | `scripts/plot_lock.py` on the loop bench's typical run of the CI run of commit febf9a9 |
| doc/phase_noise_slow.png | phase noise by source at slow, with the crossover | `scripts/plot_phase_noise.py` on the noise bench's run of the CI run of commit febf9a9 |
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
| The proportional step is 5 ps per reference period (0.025%). | One unit held on is 0.026%, 0.025% and 0.026% of 800 MHz at typical, slow and fast (5.1, 4.9 and 5.2 ps a reference period). Switched at every reference edge it gives 0.022%, 0.018% and 0.023%. | The steering node takes charge from the unit at each rise of bb before the unit reaches the ring, which costs most at slow. The model takes the held unit and a phase kick at each rise, both measured at the corner. |
| The linearised bandwidth is 2 to 3 MHz. | The noise bench's linearised loop crosses over at 4.71 MHz at slow, with 8.6 dB of peaking. | A bang-bang detector's gain is set by the random error at its input. With the band line filtered that error is 1.8 ps, with a 2.7 ps limit cycle, so one decision of 2.47 ps (half the held unit) moves the loop faster than the plan's 12 ps of random error allowed for. The jitter integrated to 25 MHz, peaking included, is 1.74 ps. |
| Random jitter is an estimate from .noise on the bias and DACs and the ring's impulse sensitivity. | The estimate also takes the ring devices' own noise over the cycle and solves the detector's gain against the limit cycle and the random part together. | The limit cycle spreads the error at the detector as noise does, so the random part alone sets the detector's gain too high. |
| The block is extracted for capacitance and put back into the loop, and rows are read at the slow corner after extraction. | Every bench at every corner simulates the extracted core. | The extraction is simulated wherever the core appears, so no row reads the schematic core. |
| The coarse DAC sets the band current, which a PMOS mirror copies into the ring. | The band line from the mirror's diode to the ring's source device carries a low-pass of 1 MΩ and 18.5 pF (a corner of 7 to 10 kHz), bypassed by a transmission gate while band_hold is high, from reset through the search to the loop's first release. | Unfiltered, the coarse DAC's units, the band diode and the bias reached the ring directly and set a random-jitter estimate of 11.4 ps at slow. The bypass lets each search step settle in about 40 ns, leaving at most 0.13 counts of error in a 128-cycle count. |

## 8. Open items

The items below stand in `signoff/pending`, which CI prints. Apart from the three dither rows,
which are not measured because the mode is not built, none of them fails a check of either
configuration.

| Item | State |
|---|---|
| dither, lock_dither, jitter_pp_dither, reference_spur_dither | The fine DAC's delta-sigma dither mode is not built, so the dither bench and its three rows do not exist yet. |
| baton_bbpd, baton_prescaler | The detector and the prescaler are not drawn, so their configurations and rows (bbpd_offset, bbpd_offset_corners, prescaler_fmax_typical, prescaler_fmax_slow, prescaler_fmax_fast) are not run. |
| crossing-handover | The cell hand-over is 6.36 ps at ff, 1.71 V, 125 °C on the extracted core, over the 5 ps of fine_handover (`make crossings` on commit 490faa1). |
| fine-step-mismatch-fast | The finedac bench's 30 mismatch samples at fast, outside the sign-off, gave a largest step of 0.006053% in one sample against 0.006%. |
| preset-error | The loop bench's preset lies +1.13, +0.73 and +3.36 LSB from the run's lock point, over the ±1 LSB that the plan asks at typical; at fast the rest beyond the held reading's +1.42 LSB is the loop's own offset, which the model gives as +3.46 LSB. |
| loop-runtime | CI takes 37 minutes of wall time against the specification's aim of 30. The loop bench takes 67% and 70% of commit 4e0c7ae's CPU at typical and fast side by side on one machine, not the half that finding R35 asks, after five recorded attempts; its floor is the run's 213 reference cycles at about 700 points each (loop design notes, sections 21.6 and 22.4). |
| split-startup | The fine divider's split node takes over 4 µs to settle after the bias is enabled, and no closed-loop start from a disabled bias has been run on transistors. |
| coarse-step-window | The largest coarse step's window takes codes from measured frequencies at a resolution that can move a code across the window's edge. |
| finedac-fixture | The finedac bench feeds the core alone through ideal elements at its boundary. |

The band line's deep-nwell and isolated-pwell junctions are not modelled and were not run. The
bypass and release step were run at the corners, not under mismatch, and no closed-loop
transistor run with a search after a loss of lock has been made. The crossings of the noise
estimate, the detector at the crossings and the logic's flow at other Liberty views were not run.
