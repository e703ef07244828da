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

f = f0 · (1 + bb · P(band, pgain)), with f0 = exp(ℓ) · F(band, code) / F(band, 512) · fscale · (1 + step)

where ℓ is the band line of section 2.2 (ln C(band) once it has settled), step is the +fstep_pct
step once it applies, C is the coarse table (log f linear between listed bands), F the fine table (linear
between listed codes, the ratio taken on each measured band and linear in band between the
nearest measured bands, held beyond them), and P the proportional table (a signed fraction of
frequency, linear in units through zero). The switch is on or off with bb, and P is the step
measured with bb held. Each rise of bb (with pgain not zero) delays the phase by the switch
kick of the table at the band, because the unit's steering node must charge from the unit
before the unit feeds the ring. A switch toggling at the reference rate then gives the unit
measured with bb changing at every reference edge as its mean, while a run of equal decisions
gives the held step. The kick is measured at one unit and taken linear in units, as the step is,
so the mean of a toggling switch is the toggled unit times the units at every gain and the gear
compensation of GAINS holds.

The ring keeps its phase in half periods. A change of any line retunes the half period in
progress from the phase already run, so a step of the fine code or of bb within a DCO cycle is
carried exactly, and edges fall on the 1 ps grid of the timescale without drift. When the split
cell (the one-hot fine_next) moves to a higher cell, the phase of the next edge is delayed by the
table's upward hand-over kick, and when it moves to a lower cell by the downward kick (negative
values advance it). A kick that advances the phase past the coming edge gives that edge at once.
The ring stops while bias_en is low.

### 2.2 Band line

The coarse DAC's output line vband_p reaches the ring through a low-pass that band_hold bypasses.
The model carries the line as ℓ, the log of the coarse frequency that the line gives, and moves it
towards the band's own value ln C(b) at the band b on the lines, first order:

ℓ(t) = ln C(b) + (ℓ(t0) − ln C(b)) · exp(−(t − t0) / τ), with τ = τc(b) while band_hold is high and τo(b) while it is low

where t0 is the last change of any control line, τc the closed time constant and τo the open one
of the tables at b. A change of band during the search therefore reaches the DCO through τc, and
each 128-cycle count sees the line's tail. When band_hold falls, ℓ takes the release step

Δℓ = −s(b) · L(b) / F(b, code), with L(b) = (F(b, 1023) − F(b, 0)) / 1023

where s is the table's step in fine LSB (positive when the line rises, which slows the DCO), F the
fine curve relative to its code 512 and code the fine code at that moment, so the DCO drops by s
mean fine LSB of the band. The step then decays through τo. When band_hold rises again, what is
left of it decays through τc, and so does any change of band that follows. The line starts
settled at the first band the model sees, as the transistor decks start with the filter node at
its settled value. While the line moves, each half period of the ring takes the frequency at its
own middle.

### 2.3 Divider

While div_rst is high the divided clock is low and the count is cleared. After release the
first divided rising edge follows the DCO rising edge numbered release_cycles, counting the
first DCO edge after release as 1, by the table's delay. Later rising edges follow every N DCO
edges. Each falling edge comes high_cycles DCO periods after its rising edge, with the period
taken from the last two DCO edges. A ratio with no table row stops the run.

### 2.4 Detector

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
| dco_prop.txt | band, units, fraction | signed step of frequency with bb held high, units 1 to 31 rising within a band |
| dco_switch.txt | band, kick (ps) | delay of the DCO phase at each rise of bb for one unit, bands rising, each within ±1,000 ps, linear in band and held beyond |
| dco_handover.txt | upward kick (ps), downward kick (ps) | one row, delay of the DCO phase when the split cell moves, each within ±1,000 ps |
| divider.txt | N, release cycles, delay (ps), high time (DCO periods) | one row a ratio, 8 to 16 |
| bbpd.txt | offset (ps) | one row, the skew (divided minus reference) at which the decision turns |
| dco_release.txt | band, step (LSB), open time constant (µs) | band line at the fall of band_hold, bands rising, step within ±100 LSB, time constant 0 to 10,000 µs, linear in band and held beyond |
| dco_closed.txt | band, closed time constant (ns) | band line with the bypass closed, bands rising, 0 to 10,000 ns, linear in band and held beyond |

A coarse table of one row gives that frequency at every band, which suits a run at a preset
band. The model bench writes the tables with bench/baton_model.py (`write_tables`), and the
loop bench builds a one-band set with `loop_tables` from its own figures.

Without `+tables` the model uses built-in tables of the typical corner, which come from the
schematic through the typical run of `python3 bench/model.py` in section 6. Their proportional
rows hold that run's static units, and their switch kicks are taken from its static and toggled
units. That schematic had no band-line filter, so their line follows the band at once (closed
and open time constants of 0) and takes no release step.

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

The testbench parameter GEAR_LENGTH (214, the logic's default) sets the length of gears 0 to 2
in the logic. The testbench releases reset after two reference cycles and then writes DIVIDE,
GAINS, BAND and FINE (the last two in manual mode only) and CTRL, one write every two cycles,
within the logic's start-up settling time.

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
| prop_unit_static_hz, prop_unit_toggled_hz, prop_unit_ratio | one proportional unit at fine code 512 of the band nearest 800 MHz, with bb held and with bb changing at every reference edge, and their ratio; the same with suffix _400 at the band nearest 400 MHz |
| switch_kick_ps, switch_kick_ps_400 | the switch kick that the model takes at each band, (static - toggled) times the reference period over the frequency |
| kick_up_ps, kick_down_ps, kick_toggle_ps | the finedac bench's hand-over at 511 to 512, 512 to 511 and 510/514, as a delay of the DCO phase |
| release_step_lsb, open_tau_us | the band line's step when band_hold falls (positive when the DCO slows) and its open time constant at the band nearest 800 MHz; the same with suffix _400 at the band nearest 400 MHz |
| closed_tau_ns | the longest closed time constant of the band line along its path of band steps |
| gear_step_lsb_01, _12, _23 | step of the mean frequency (switch at half its units) at each gear change less that cycle's integral step, in mean fine LSB of the band, largest over the cases that locked, changes at a rail left out |

The band line is read with the band bench's functions (bench/baton_band.py): vring's running
level at codes 0 and 511 and at the two bands of the fine curves, the release step and the open
filter's corner at those two bands with vring held at its running level, and the closed time
constant after each step of the path 0, 256, 511, 384, 128, 64, 16 and 0, each step 136
reference cycles long, from the line's distance to its settled level 80 and 160 ns after the
change.

The divider is simulated at N = 8, 11 and 16, and the delay and high time of the other ratios
are interpolated linearly in N. The counter's design makes the high time N - 6 DCO periods. At
typical the interpolated rows differed from nine simulated ratios by at most 0.003 periods in
high time and 14 ps in delay (at N = 9). A constant delay only moves the divided edge against the
DCO, so it shifts the first error after release and nothing in lock. The manual runs start from a preset at 800 MHz taken from the fine table with
the switch at half its units, and their reference is delayed once to set the first error.

The functions of bench/baton_model.py that other benches use are given in the table below.

| Function | Use |
|---|---|
| `Tables(coarse, fine, prop, divider, offset_s, kick_s, switch, release, closed)` | tables in the units of section 3, times in seconds; kick_s is one kick for both ways or (up, down), switch the (band, kick) rows of one unit, release the (band, step LSB, open time constant) rows and closed the (band, time constant) rows of the band line |
| `write_tables(folder, tables)` | checks and writes the table files |
| `loop_tables(band, fine_points, prop_unit_hz, divider_delay_s, ratio, toggled_units, release_cycles, high_cycles, offset_s, kick_s, static_hz)` | one-band tables from a loop bench's figures, with half of the toggled unit (prop_unit_hz) taken off the fine points; with static_hz the switch holds the static unit and takes the switch kick that leaves the toggled unit as its mean; no release row (settle_errors adds it), and a closed line taken as immediate, since the one-band coarse table moves no frequency with the band |
| `switch_kick_s(static_hz, toggled_hz, freq_hz)` | that kick, in seconds |
| `prop_unit_lsb(tables, band)` | one unit in fine LSB as a switch toggling at the reference rate gives it, from the row of the largest gain |
| `build(folder)` | compiles the model, the testbench and rtl/*.sv (except the co-simulation wrapper) |
| `run(image, folder, name, tables, **plusargs)` | one run, returning its records and DCO edges |
| `settle_errors(folder, tables, band, fine, ratio, start_error_s, cycles, offset_lsb, detector_offset_s, prop_lsb_q, release=...)` | manual lock-gear run from a first error and a preset error, with the release step from the divider's release, returning one sampled error (s) a reference edge |
| `settle_run(...)` | the same run and the cycle of its first compared edge, for its fine codes |
| `fine_hz(tables, band, code)`, `preset_scale(tables, band, fine, error_lsb)` | the fine curve as the model builds it, and the frequency scale that leaves the DCO error_lsb codes fast at a preset |
| `release_at(tables, band)`, `release_hz(tables, band)` | the release step (LSB) and open time constant (s) at a band, and the step as a drop of frequency |
| `release_left_lsb(release, elapsed_s)` | what is left of a release step (the band bench's reading) a time after the release |

settle_errors runs a probe for the natural error, then delays the reference from the next
compared edge so that edge has the given error. The delay also moves the switch, so the run is
repeated once with the delay corrected, which brings the first error within 0.5 ps. An advance
is made as a delay of one period less the advance, against the next divided edge.
detector_offset_s replaces the table's offset. release has no default: it is the band line at the
run's band as `baton_band.release(setup, band)` returns it (step_lsb and tau_s), which replaces the
release rows of the tables, or None to keep the rows of a full set of tables. The run takes the step
when band_hold falls at the divider's release, as the transistor run does. offset_lsb is the preset error in codes of the
table's fine curve, positive when the DCO runs fast at the preset: the DCO runs at the frequency
of code fine + offset_lsb, so the integral settles offset_lsb codes below the preset. A loop
bench that measures its preset error as the final mean fine code less the preset passes the
negative of that figure. That code already holds what is left of the release step at the end of
the run, which the model adds again, so the code is taken less `release_left_lsb` at that time.

The functions of bench/baton_dco.py that the model and loop benches share for the DCO are given
in the table below.

| Function | Use |
|---|---|
| `proportional_unit(setup, band, fine)` | one unit near 800 MHz, bb driven by the detector: (static_hz, toggled_hz) |
| `unit_figures(setup, points, name, guesses, states)` | the same at several (band, fine) points, with every state's frequency |
| `handover_kick(setup)` | the finedac bench's hand-over run at the corner, each kind as a delay in seconds |

## 6. Runs

The figures below come from the model with tables from the extracted core, made by
`signoff sim signoff/baton.toml model --corner <corner> --out build/model-<corner>` on commit
2947bb3, two corners at a time, with gear lengths of 214 cycles. The units and the band line's
release are measured at bands 40 and 221, fine code 512, at every corner.

| Figure | Typical | Slow | Fast | Aim |
|---|---|---|---|---|
| lock_time_us | 38.43 | 38.43 | 38.43 | ≤ 50, plan ≤ 40 |
| cases that never locked | 0 of 54 | 0 of 54 | 0 of 54 | 0 |
| gear2_pp_ps | 28 | 33 | 28 | ≤ 30 |
| rail_events | 18 | 18 | 18 | |
| longest_run | 67 | 69 | 70 | < 128 |
| flag_cycles | 61 | 61 | 189 | ≤ 512 |
| jitter_pp_ps | 12 | 14 | 12 | |
| jitter_pp_64_min_ps, _mean_ps, _max_ps | 10, 10.96, 11 | 13, 13.36, 14 | 11, 11.10, 12 | |
| limit_cycle_period (cycles) | 7.41 | 9.79 | 7.12 | |
| limit_cycle_repeat | 0.80 | 0.88 | 0.80 | |
| jitter_pp_boundary_ps | 16 | 15 | 14 | |
| boundary_handovers | 242 | 292 | 281 | |
| gear_step_lsb_01 | 2.79 | 2.88 | 2.98 | |
| gear_step_lsb_12 | 1.50 | 0.96 | 1.11 | |
| gear_step_lsb_23 | 0.71 | 0.72 | 0.75 | |
| prop_unit_static_hz | 202,316 | 182,567 | 206,408 | |
| prop_unit_toggled_hz | 180,176 | 131,073 | 181,543 | |
| prop_unit_ratio | 0.891 | 0.718 | 0.880 | |
| switch_kick_ps | 0.586 | 1.420 | 0.638 | |
| prop_unit_static_hz_400 | 95,315 | 99,025 | 101,407 | |
| prop_unit_toggled_hz_400 | 73,495 | 49,450 | 73,117 | |
| prop_unit_ratio_400 | 0.771 | 0.499 | 0.721 | |
| switch_kick_ps_400 | 1.162 | 2.679 | 1.496 | |
| release_step_lsb | -0.079 | +0.085 | -0.292 | band bench ≤ 2 |
| release_step_lsb_400 | +0.047 | +0.210 | -0.422 | band bench ≤ 2 |
| open_tau_us, open_tau_us_400 | 19.56, 19.35 | 22.37, 21.90 | 16.97, 16.87 | |
| closed_tau_ns | 52.8 | 63.2 | 44.7 | |
| kick_up_ps, kick_down_ps | -1.35, 2.69 | -2.36, 3.93 | -0.99, 2.28 | |
| kick_toggle_ps | 1.93 | -3.02 | 3.19 | |
| prop_lsb_q (GAINS) | 20 | 15 | 19 | |
| band_800, fine_800 | 247, 503 | 269, 529 | 232, 511 | |
| cpu_s | 404.8 | 375.7 | 387.3 | ≤ 480 |

The CPU of the transistor decks was 323, 294 and 330 s, of which the band line's three decks
took 41.5, 44.2 and 40.6 s, and the model's runs in Icarus took 82, 82 and 58 s. The closed
time constants along the path were 52.8, 46.6, 36.7, 30.4, 23.8 and 21.8 ns at codes 0, 16, 64,
128, 384 and 511 at typical, 63.2, 55.8, 44.3, 36.4, 42.4 and 27.5 ns at slow, and 44.7, 39.3,
29.4, 25.6, 19.4 and 18.6 ns at fast. gear2_pp_ps at slow is 3 ps over its aim at every gear
length tried (acquisition design notes, section 6).

The built-in tables come from the typical run of commit 90dcc79 on the schematic, with the
coarse curve kept every 32 codes. Its units at bands 30 and 215 (397.3 and 799.8 MHz) were
104,770 and 195,420 Hz with bb held and 100,150 and 180,100 Hz with bb toggling, and its
detector offset -0.08 ps.
