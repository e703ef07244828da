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
frequency, linear in units through zero). The switch is on or off with bb.

The ring keeps its phase in half periods. A change of any line retunes the half period in
progress from the phase already run, so a step of the fine code or of bb within a DCO cycle is
carried exactly, and edges fall on the 1 ps grid of the timescale without drift. When the split
cell (the one-hot fine_next) changes, the phase of the next edge is delayed by the hand-over
kick of the table (negative values advance it). The ring stops while bias_en is low.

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
| dco_handover.txt | kick (ps) | one row, phase added when the split cell changes |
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
| jitter_pp_ps, jitter_pp_64_ps | p-p time-interval error of the DCO over 1,000 cycles in lock, and over its first 64 |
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
| `Tables(coarse, fine, prop, divider, offset_s, kick_s)` | tables in the units of section 3, times in seconds |
| `write_tables(folder, tables)` | checks and writes the table files |
| `loop_tables(band, fine_points, prop_unit_hz, divider_delay_s, ratio, toggled_units, release_cycles, high_cycles, offset_s, kick_s)` | one-band tables from a loop bench's figures, with half of the toggled switch taken off the fine points |
| `build(folder)` | compiles the model, the testbench and rtl/*.sv (except the co-simulation wrapper) |
| `run(image, folder, name, tables, **plusargs)` | one run, returning its records and DCO edges |
| `settle_errors(folder, tables, band, fine, ratio, start_error_s, cycles, offset_lsb, detector_offset_s, prop_lsb_q)` | manual lock-gear run from a first error, returning one sampled error (s) a reference edge |

settle_errors runs a probe for the natural error, then delays the reference from the next
compared edge so that edge has the given error. The delay also moves the switch, so the run is
repeated once with the delay corrected, which brings the first error within 0.5 ps. An advance
is made as a delay of one period less the advance, against the next divided edge. offset_lsb
moves the DCO by that many fine LSB and detector_offset_s replaces the table's offset.

## 6. Runs

The figures below come from the model with tables from the schematic, made by
`SIGNOFF_CORNER=<corner> python3 bench/model.py` run directly (not through signoff) with gear
lengths of 300 cycles. The built-in tables are the typical run's, with the coarse curve kept
every 32 codes. CPU time includes about 12 s a deck for reading the kit's library, which a
signoff run avoids.

| Figure | Typical | Slow | Fast | Aim |
|---|---|---|---|---|
| lock_time_us | 60 (run length) | 60 (run length) | 60 (run length) | ≤ 50 (target 45) |
| lock time of the cases that locked (µs) | 43.55 | 43.55 | 43.55 | |
| cases that never locked | 6 of 54 | 6 of 54 | 6 of 54 | 0 |
| gear2_pp_ps | 24 | 23 | 25 | ≤ 30 |
| rail_events | 284 | 262 | 322 | |
| longest_run | 70 | 76 | 67 | < 128 |
| flag_cycles | 189 | 61 | 189 | ≤ 512 |
| jitter_pp_ps | 11.02 | 8.03 | 11.04 | |
| jitter_pp_64_ps | 11.07 | 8.23 | 10.09 | |
| gear_step_lsb_01 | 2.24 | -9.82 | -3.00 | |
| gear_step_lsb_12 | 0.68 | -2.60 | -0.95 | |
| gear_step_lsb_23 | 0.65 | 0.62 | 0.66 | |
| prop_lsb_q (GAINS) | 20 | 16 | 20 | |
| cpu_s | 414 | 415 | 489 | about 480 |

Every case that never locked had a residual of +1.5% at N = 8 to 10, at each corner. Those
cases gave 272 of the rail events at typical and 244 at slow. Each of the others came from a
case at ±1.5% at N = 11 to 16 that touched a rail once in gear 0 and then locked. The cause is
in the loop model design notes. These runs were made before the logic's acquisition guard
(rtl/README.md section 4). On the same tables with the guard, every one of the 54 cases locked
at 43.55 µs at each corner, with gear-2 p-p of 24, 24 and 25 ps (sweep runs recorded in the
acquisition design notes); the sign-off run's figures are in the project README. The divider's interpolation was checked against an
earlier typical run that simulated all nine ratios.
