# BATON loop model

## 1. Design

The loop model is real-number SystemVerilog for Icarus (`iverilog -g2012`, timescale 1ns/1ps). It
stands in for the DCO, the divider and the detector, and closes the loop around the control
logic (baton_ctrl) exactly as the logic sees the chip. Each block takes its figures from plain
text tables written by the model bench from a transistor characterisation at one corner.

The files are listed in the table below.

| File | Module | Function |
|---|---|---|
| baton_analog_model.sv | baton_analog_model | DCO, divider and detector, with the ports of the analog blocks |
| baton_dco_model.sv | baton_dco_model | ring frequency from the band, fine and proportional lines |
| baton_divider_model.sv | baton_divider_model | N = 2P + S with release delay, edge delay and high time |
| baton_bbpd_model.sv | baton_bbpd_model | sampling flop with offset, retiming flop, sampled phase error |
| baton_model_bench.sv | baton_model_bench | reference, reset, register writes and per-cycle records around baton_ctrl |

## 2. Blocks

### 2.1 DCO

The fine code is rebuilt from the lines that the DAC receives, so a fault in the logic's
encoder changes the frequency as it would on the chip. Each cell with fine_th high adds 32
LSB, and each cell with fine_next high and fine_th low adds fine_lsb LSB. The frequency is

f = f0 · (1 + bb · P(band, pgain)), with f0 = C(band) · F(band, code) / F(band, 512) · fscale · (1 + step)

where step is the +fstep_pct step once it applies, C is the coarse table (log f linear between listed bands), F the fine table (linear
between listed codes, the ratio taken on each measured band and linear in band between the
nearest measured bands, held beyond them), and P the proportional table (a signed fraction of
frequency, linear in units through zero). The switch is on or off with bb, and P is the unit
measured with bb changing at every reference edge, which carries the charge that each change of
bb moves on the unit's own nodes.

The ring keeps its phase in half periods. A change of any line retunes the half period in
progress from the phase already run, so a step of the fine code or of bb within a DCO cycle is
carried exactly, and edges fall on the 1 ps grid of the timescale without drift. When the split
cell (the one-hot fine_next) moves to a higher cell, the phase of the next edge is delayed by the
table's upward hand-over kick, and when it moves to a lower cell by the downward kick (negative
values advance it). A kick that advances the phase past the coming edge gives that edge at once.
The ring stops while bias_en is low.

### 2.2 Divider

While div_rst is high the divided clock is low and the count is cleared. After release the
first divided rising edge follows the DCO rising edge numbered release_cycles, counting the
first DCO edge after release as 1, by the table's delay. Later rising edges follow every N DCO
edges. Each falling edge comes high_cycles DCO periods after its rising edge, with the period
taken from the last two DCO edges. A ratio with no table row stops the run.

### 2.3 Detector

The divided clock is sampled at the reference rising edge plus the table's offset, and the
decision is late (bb = 1) when it is still low. The retiming flop passes the decision on the
next reference edge, 0.15 ns after it, so the proportional switch acts one reference cycle after
the sample and the logic takes the decision on the edge after that. The port phase_error_s holds
the last sampled error, the divided rising edge minus the reference rising edge within half of
the nominal 20 ns period (positive when the divided clock is late).

## 3. Tables

The plusarg `+tables=DIR` names the table folder. Each file holds one row a line of numbers
separated by spaces, and a line starting with `#` is a comment. A missing file, a row with too
few or too many numbers, a value out of range, rows out of order or an empty table stop the run
with `$fatal`. The files are given in the table below.

| File | Columns | Rule |
|---|---|---|
| dco_coarse.txt | band, frequency (Hz) | fine code 512, switch off, bands rising, one row or more |
| dco_fine.txt | band, code, frequency (Hz) | switch off, bands then codes rising, two codes or more a band |
| dco_prop.txt | band, units, fraction | signed step of frequency with bb high, units 1 to 31 rising within a band |
| dco_handover.txt | upward kick (ps), downward kick (ps) | one row, delay of the DCO phase when the split cell moves, each within ±1,000 ps |
| divider.txt | N, release cycles, delay (ps), high time (DCO periods) | one row a ratio, 8 to 16 |
| bbpd.txt | offset (ps) | one row, the skew (divided minus reference) at which the decision turns |

A coarse table of one row gives that frequency at every band, which suits a run at a preset
band. The model bench writes the tables with bench/baton_model.py (`write_tables`), and the
loop bench builds a one-band set with `loop_tables` from its own figures.

Without `+tables` the model uses built-in tables of the typical corner, which come from the
schematic through the typical run of `python3 bench/model.py` in section 6.

## 4. Plusargs

The plusargs of the analog model and the testbench are given in the table below.

| Plusarg | Default | Meaning |
|---|---|---|
| +tables=DIR | built-in | table folder |
| +fscale=X | 1 | multiplies every DCO frequency |
| +fstep_pct=X@T | none | multiplies every DCO frequency by 1 + X/100 from T µs on |
| +ratio=N | 16 | DIVIDE register |
| +manual=0/1 | 1 | manual mode (presets) or automatic mode (search and gears) |
| +band=, +fine= | 256, 512 | BAND and FINE presets in manual mode |
| +gear=, +prop_q= | 3, 20 | preset gear and the proportional unit in quarter LSB (GAINS) |
| +cycles=K | 1000 | run length in reference cycles |
| +lock_tail=K | none | stop K cycles after the logic declares lock |
| +phase_ps=X | 0 | delay of the whole reference |
| +shift_ps=S, +shift_cycle=K | none | delay of every reference edge from cycle K on |
| +log=FILE | none | one record a reference cycle |
| +edges=FILE, +edges_from=K, +edges_cycles=M | none | DCO rising edge times (ps) over M cycles from cycle K |

The testbench parameter GEAR_LENGTH (300) sets the length of gears 0 to 2 in the logic. The
testbench releases reset after two reference cycles and then writes DIVIDE, GAINS, BAND and FINE
(the last two in manual mode only) and CTRL, one write every two cycles, within the logic's
start-up settling time.

Each record line holds the reference cycle, the sampled error (ps), whether that edge was paired
with a divided edge, bb, the fine code, pgain, the band, locked, loss_of_lock and the mean DCO
frequency with the switch at half its units (Hz). The run prints `cycles` and `locked_cycle`
(-1 when the logic never declared lock) at its end.

## 5. Benches

The model bench (`python3 bench/model.py`) characterises the DCO, the divider and the detector at
its corner on transistors, writes the tables, and runs the model. Its figures are given in the
table below.

| Figure | Run |
|---|---|
| lock_time_us | automatic mode from reset, worst over N = 8 to 16, two reference phases (0 and 7 ns) and three residuals (the search's own, and -1.5% and +1.5% set by a frequency step while the divider is held after the search); a case that never locks in its 3,000 cycles counts as 60 µs and is named on stderr |
| gear2_pp_ps | sampled p-p over the last 64 cycles of gear 2, worst of the cases that locked |
| rail_events | entries of the fine code into a rail, summed over the sweep |
| longest_run | manual lock gear at 800 MHz, preset fine code ±5 LSB, phase steps of ±200 ps |
| flag_cycles | cycles from a 3% frequency step in manual lock to the loss-of-lock flag |
| jitter_pp_ps | p-p time-interval error of the DCO against the ideal period over 1,000 cycles in lock (manual lock gear at 800 MHz) |
| jitter_pp_64_min_ps, _mean_ps, _max_ps | the same over every window of 64 reference cycles within those 1,000, stepped by one cycle |
| limit_cycle_period | reciprocal of the frequency of the largest line in the spectrum of the sampled error over the 1,000 cycles (Hann window, mean removed), in reference cycles, up to 500 |
| limit_cycle_repeat | fraction of the decisions equal to the one a rounded period earlier |
| jitter_pp_boundary_ps, boundary_handovers | jitter_pp_ps with the lock point moved to fine code 511.5 by the frequency scale, and the changes of the split cell in those cycles |
| prop_unit_static_hz, prop_unit_toggled_hz, prop_unit_ratio | one proportional unit at fine code 512 of the band nearest 800 MHz, with bb held and with bb changing at every reference edge (the model takes the toggled unit), and their ratio; the same with suffix _400 at the band nearest 400 MHz |
| kick_up_ps, kick_down_ps, kick_toggle_ps | the finedac bench's hand-over at 511 to 512, 512 to 511 and 510/514, as a delay of the DCO phase |
| gear_step_lsb_01, _12, _23 | step of the mean frequency (switch at half its units) at each gear change less that cycle's integral step, in mean fine LSB of the band, largest over the cases that locked, changes at a rail left out |

The divider is simulated at N = 8, 11 and 16, and the delay and high time of the other ratios
are interpolated linearly in N. The counter's design makes the high time N - 6 DCO periods. At
typical the interpolated rows differed from nine simulated ratios by at most 0.003 periods in
high time and 14 ps in delay (at N = 9). A constant delay only moves the divided edge against the
DCO, so it shifts the first error after release and nothing in lock. The manual runs start from a preset at 800 MHz taken from the fine table with
the switch at half its units, and their reference is delayed once to set the first error.

The functions of bench/baton_model.py that other benches use are given in the table below.

| Function | Use |
|---|---|
| `Tables(coarse, fine, prop, divider, offset_s, kick_s)` | tables in the units of section 3, times in seconds; kick_s is one kick for both ways or (up, down) |
| `write_tables(folder, tables)` | checks and writes the table files |
| `loop_tables(band, fine_points, prop_unit_hz, divider_delay_s, ratio, toggled_units, release_cycles, high_cycles, offset_s, kick_s)` | one-band tables from a loop bench's figures, with half of the toggled switch taken off the fine points |
| `build(folder)` | compiles the model, the testbench and rtl/*.sv (except the co-simulation wrapper) |
| `run(image, folder, name, tables, **plusargs)` | one run, returning its records and DCO edges |
| `settle_errors(folder, tables, band, fine, ratio, start_error_s, cycles, offset_lsb, detector_offset_s, prop_lsb_q)` | manual lock-gear run from a first error and a preset error, returning one sampled error (s) a reference edge |
| `settle_run(...)` | the same run and the cycle of its first compared edge, for its fine codes |
| `fine_hz(tables, band, code)`, `preset_scale(tables, band, fine, error_lsb)` | the fine curve as the model builds it, and the frequency scale that leaves the DCO error_lsb codes fast at a preset |

settle_errors runs a probe for the natural error, then delays the reference from the next
compared edge so that edge has the given error. The delay also moves the switch, so the run is
repeated once with the delay corrected, which brings the first error within 0.5 ps. An advance
is made as a delay of one period less the advance, against the next divided edge.
detector_offset_s replaces the table's offset. offset_lsb is the preset error in codes of the
table's fine curve, positive when the DCO runs fast at the preset: the DCO runs at the frequency
of code fine + offset_lsb, so the integral settles offset_lsb codes below the preset. A loop
bench that measures its preset error as the final mean fine code less the preset passes the
negative of that figure.

The functions of bench/baton_dco.py that the model and loop benches share for the DCO are given
in the table below.

| Function | Use |
|---|---|
| `proportional_unit(setup, band, fine)` | one unit near 800 MHz, bb driven by the detector: (static_hz, toggled_hz) |
| `unit_figures(setup, points, name, guesses, states)` | the same at several (band, fine) points, with every state's frequency |
| `handover_kick(setup)` | the finedac bench's hand-over run at the corner, each kind as a delay in seconds |

## 6. Runs

The figures below come from the model with tables from the schematic, made by
`signoff sim signoff/baton.toml model --corner <corner>` on commit 90dcc79, two corners at a
time beside other simulations, with gear lengths of 300 cycles. The units are measured at bands
30 and 215, fine code 512, at every corner (397.3 and 799.8 MHz at typical, 382.6 and 753.7 MHz
at slow, 407.5 and 837.6 MHz at fast). The built-in tables are the typical run's, with the
coarse curve kept every 32 codes.

| Figure | Typical | Slow | Fast | Aim |
|---|---|---|---|---|
| lock_time_us | 43.55 | 43.55 | 43.55 | ≤ 50 (target 45) |
| cases that never locked | 0 of 54 | 0 of 54 | 0 of 54 | 0 |
| gear2_pp_ps | 24 | 23 | 26 | ≤ 30 |
| rail_events | 18 | 32 | 18 | |
| longest_run | 71 | 77 | 71 | < 128 |
| flag_cycles | 61 | 61 | 61 | ≤ 512 |
| jitter_pp_ps | 9 | 9 | 9 | |
| jitter_pp_64_min_ps, _mean_ps, _max_ps | 9, 9, 9 | 9, 9, 9 | 6, 7.53, 9 | |
| limit_cycle_period (cycles) | 6.77 | 11.00 | 6.06 | |
| limit_cycle_repeat | 0.82 | 0.59 | 0.98 | |
| jitter_pp_boundary_ps | 12 | 13 | 12 | |
| boundary_handovers | 292 | 239 | 264 | |
| gear_step_lsb_01 | -4.62 | 3.54 | 2.38 | |
| gear_step_lsb_12 | 0.92 | 0.76 | 0.83 | |
| gear_step_lsb_23 | 0.70 | -0.94 | -0.20 | |
| prop_unit_static_hz | 195,420 | 175,410 | 211,310 | |
| prop_unit_toggled_hz | 180,100 | 137,930 | 191,640 | |
| prop_unit_ratio | 0.922 | 0.786 | 0.907 | |
| prop_unit_static_hz_400 | 104,770 | 91,049 | 99,567 | |
| prop_unit_toggled_hz_400 | 100,150 | 65,383 | 84,586 | |
| prop_unit_ratio_400 | 0.956 | 0.718 | 0.850 | |
| kick_up_ps, kick_down_ps | -3.52, 1.94 | -4.16, 3.41 | -2.96, 1.52 | |
| kick_toggle_ps | -3.14 | -2.59 | -3.04 | |
| prop_lsb_q (GAINS) | 18 | 16 | 17 | |
| band_800, fine_800 | 215, 513 | 244, 505 | 197, 486 | |
| cpu_s | 330.0 | 309.4 | 354.8 | ≤ 480 |

The CPU of the transistor decks was 266, 252 and 299 s, of which the unit deck took 119, 107 and
115 s and the finedac bench's two decks 51, 52 and 61 s, and the model's runs in Icarus took 64,
57 and 56 s. The 400 MHz band's units are known to a few kHz only (Loop model design
notes, section 3). A rerun at typical on commit 0da7390 gave the same figures in 330.9 CPU s.
