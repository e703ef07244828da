# BATON

BATON is a bang-bang all-digital PLL for SKY130, the clock generator of a 1.8 V system on
chip. It multiplies a 50 MHz reference by N = 8 to 16 to give 400 to 800 MHz over 1.71 to
1.89 V and -40 to 125 °C.

## 1. Design

The DCO is a three-stage inverter ring whose supply node is fed by current. A 9-bit coarse DAC
sets the band current, which a PMOS mirror copies into the ring, into a 10-bit segmented fine
DAC and into a proportional current switch. Every copy is counted in fingers or stacks of its
mirror's diode device, so the fine and proportional steps stay fixed fractions of the band
current over process, supply and temperature. The detector is a sampling flop and a retiming flop, and the
retimed decision `bb` switches the proportional current directly, so the proportional path has
a latency of one reference cycle. The same decision drives an integral accumulator in the
logic, whose fine code reaches the DAC one cycle later.

```
 ref_clk ─► baton_bbpd (arbiter sample + retime) ──bb──┬──────────────────► proportional switch ─┐
              ▲                                        │                                        ▼
              │ div_clk                    baton_ctrl (reference clock)      baton_dco_core: ring fed by
              │                            sequencer, search, gears,  ─fine─► band + fine + proportional current
 baton_divider ◄── baton_level ◄── ring_out  lock detection, registers ─band─► baton_coarse_dac ◄── baton_bias
 (TSPC 2/3 + swallow, N = 2P + S)   │
                                    └────► baton_outbuf ──► clk_out (0.5 pF)
```

Every analog block is a hand-written SPICE subcircuit of kit devices with junction areas and
estimated wire loads (`cw_*`). Every control line from the logic reaches its analog pin through a
kit inverter (`sky130_fd_sc_hd__inv_1`) taken as transistors. The logic is synthesisable
SystemVerilog, run inside ngspice through `d_cosim` and Icarus, and around the real-number loop
model in Icarus.

After reset the logic waits 32 cycles for the bias, searches the band in nine binary steps of
128 counted reference cycles, restarts the divider on a reference edge and acquires in three
gears before it holds the lock gear (one proportional unit, a quarter LSB of integral). Lock is
declared when no run of equal decisions exceeds 8 over 64 cycles and the 128-cycle edge count is
128 ± 1. A run of 128 equal decisions, a 512-cycle count off by more than 1 or a fine rail is
loss of lock, which repeats the search in automatic mode and is only flagged in manual mode.
rtl/README.md gives the sequencer, the registers and the co-simulation bit map.

The blocks are listed in the table below.

| Block | File | Function |
|---|---|---|
| baton_bias | analog/baton_bias.sp | beta-multiplier with start-up, about 0.5 µA a DAC unit |
| baton_coarse_dac | analog/baton_coarse_dac.sp | 9-bit binary DAC plus 78 always-on units into the band mirror (diode of 7 fingers) |
| baton_dco_core | analog/baton_dco_core.sp | ring, 32-cell fine DAC on its own gate line with a 5-bit MOS divider whose dumped branches an amplifier-driven follower holds at vring, proportional switch of cell fingers (150 devices) |
| baton_level | analog/baton_level.sp | ring-to-rail level restorer |
| baton_prescaler | analog/baton_prescaler.sp | TSPC 2/3 prescaler |
| baton_swallow | analog/baton_swallow.sp | pulse-swallow counter, N = 2P + S |
| baton_bbpd | analog/baton_bbpd.sp | arbiter sampler, capture and retiming flops |
| baton_outbuf | analog/baton_outbuf.sp | inverter chain into 0.5 pF |
| baton_ctrl | rtl/baton_ctrl.sv and five modules | sequencer, band search, edge counter, lock detector, loop filter, encoder, registers |
| loop model | model/ | real-number DCO, divider and detector around baton_ctrl (model/README.md) |

## 2. Results

The table below was made by `scripts/results_table.py` from the `spec/values.csv` of one
`signoff run signoff/baton.toml`, run by `.ci/run` on a clean clone of commit e746271 with an
empty HOME, at the typical (tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast
(ff, 1.89 V, -40 °C, low R and C) corners. Each value is the worst over the corners and samples
that its row names. Every circuit figure comes from the schematic with junction areas and
estimated wire loads, because no block of the loop is drawn yet. The loop rows come from the loop
bench's two runs at each corner: a settling run from a 200 ps step with a fitted oscillator and
divider, and a 64-cycle in-lock run with every block as transistors. The run ended SIGNOFF OPEN
(20 of 26 spec items passed, every failure in `signoff/pending`, both planted faults caught).

| Row | Limit | Value | Unit | Where | From | Status | Run |
|---|---|---|---|---|---|---|---|
| lock_typical | ≥ 1 | 1 |  | typical | schematic | met | `loop` bench, settling and in-lock runs, signoff run |
| lock_corners | ≥ 1 | 1 |  | typical | schematic | met | `loop` bench, settling and in-lock runs, signoff run |
| jitter_pp | ≤ 40 | 27.81 | ps | fast | schematic | met | `loop` bench, in-lock run, signoff run |
| reference_spur | ≤ -32 | -67.81 | dBc | typical | schematic | met | `loop` bench, in-lock run, signoff run |
| reference_spur_stretch (stretch) | ≤ -35 | -67.81 | dBc | typical | schematic | met | `loop` bench, in-lock run, signoff run |
| power | ≤ 14 | 4.418 | mW | typical | schematic | met | `loop` bench, in-lock run, signoff run |
| model_agreement | ≥ -20 and ≤ 20 | 8.257 | % | slow | schematic | met | `loop` bench, model against the settling run, signoff run |
| lock_time | ≤ 50 | 43.55 | us | typical | model | met | `model` bench, signoff run |
| random_jitter | ≤ 12 | not measured | ps | | | pending | |
| random_jitter_stretch (stretch) | ≤ 9 | not measured | ps | | | pending | |
| logic_bench | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| logic_reset | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| flow_violations | ≤ 0 | not measured |  | | | pending | |
| flow_setup_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_setup_fast | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_fast | ≥ 0 | not measured | ns | | | pending | |
| coarse_low | ≤ 400 | 318.7 | MHz | fast | schematic | met | `dco` bench, signoff run |
| coarse_high | ≥ 800 | 1156 | MHz | slow | schematic | met | `dco` bench, signoff run |
| coarse_step | ≤ 1.5 | 0.7125 | % | fast | schematic | met | `dco` bench, signoff run |
| fine_span | ≥ 4.6 | 4.824 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_step | ≤ 0.006 | 0.005651 | % | fast | schematic | met | `dco` bench, signoff run |
| divider_top | ≥ 0 | 105.6 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_monotonic | ≥ 0 | 0.004584 | % | typical sample 15 | schematic | met | `finedac` bench, signoff run |
| fine_step_mismatch | ≤ 0.006 | 0.005575 | % | typical sample 8 | schematic | met | `finedac` bench, signoff run |
| detector_offset | ≥ -15 and ≤ 15 | 3.754 | ps | typical sample 11 | schematic | met | `detector` bench, signoff run |
| detector_offset_corners | ≥ -15 and ≤ 15 | -0.0836 | ps | typical | schematic | met | `detector` bench, signoff run |
| fine_handover | ≤ 5 | 4.164 | ps | slow | schematic | met | `finedac` bench, signoff run |

The loop bench's figures at each corner are given below. The settling run declares lock through
the logic and holds it 128 cycles more, and the in-lock run counts DCO edges in each divided
period and judges the correction's sign about the loop's lock point.

| Corner | settle_locked | lock_cycle | inlock_locked | edge counts | correction_sign | preset_error_lsb | start_error_ps | jitter_pp_ps | spur_dbc | power_mw | settle_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1 | 197 | 1 | 16 to 16 | +1 | +0.21 | -9.2 | 14.1 | -67.8 | 4.42 | +5.1 |
| slow | 1 | 197 | 1 | 16 to 16 | +1 | -0.61 | +3.3 | 22.5 | -85.4 | 4.46 | +8.3 |
| fast | 1 | 229 | 1 | 16 to 16 | +1 | +0.45 | +9.1 | 27.8 | -81.1 | 4.50 | -7.6 |

The model agreement above compares the loop model with the fitted settling run, whose
oscillator comes from the same tables as the model. Against the whole transistor loop
(`make lock-corners` on commit fa51989, the same circuits) the model settled 1.0% and 5.6% off
at typical and slow and 25.8% off at fast, outside the specification's 20%
(`lock-corners` in `signoff/pending`, doc/design_notes/signoff_runs.md).

The run took 64.7 minutes of wall time and 226 CPU minutes (user and system of its own
processes, /usr/bin/time) on 8 cores, which three other workers' ngspice runs shared with it
throughout. The spec checks took 3,549 s and the planted faults 282 s. The loop bench took
2,747, 2,349 and 3,338 CPU s at typical, slow and fast, the dco bench 408, 374 and 391 s, the
finedac bench 111, 104 and 132 s at the corners, and the model bench 240, 233 and 263 s.

The lock transient in `doc/lock_typical.png` was drawn by `scripts/plot_lock.py` from the
typical run of `make lock-corners` on commit fa51989. The coarse tuning curves in
`doc/dco_tuning.png` are from an earlier core and have not been made again.

![Lock transient at typical](doc/lock_typical.png)

![Coarse tuning](doc/dco_tuning.png)

## 3. Use

The commands below run from the repository's root.

| Command | What it does |
|---|---|
| `make test` | builds the logic, runs the tests of the measurement code and the logic, then `signoff run signoff/baton.toml` |
| `make lock` | the whole transistor loop from a 200 ps step at typical, and `doc/lock_typical.png` |
| `make lock-corners` | the whole transistor loop at the three corners, in parallel |
| `make timestep` | ten in-lock cycles at the loop bench's step ceiling and at 200 steps a DCO cycle |
| `make handover-lock` | the whole run with the target near a fine cell boundary (`HANDOVER_CORNER`, typical by default) |
| `make lock-bridges` | the whole run at typical with the static control lines bridged and on their kit cells |
| `make lock-fitted` | the earlier pair of runs, a fitted settling run and 64 in-lock cycles on transistors |
| `make ring-extraction` | the drawn ring and its supply source against the schematic, at three corners |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives |
| `make tuning` | the coarse tuning curves of `doc/dco_tuning.png` |

`.ci/run` installs what the run uses, calls `make test` and prints `signoff/pending`. Its
clean-clone run of commit e746271 took 65 minutes of wall time and 226 CPU minutes on 8 cores
(section 2), against the specification's aim of 30 minutes and CI's limit of 120, so
`loop-runtime` stays in `signoff/pending`. Earlier runs are listed in
doc/design_notes/signoff_runs.md.

The project needs the sign-off command `signoff` (installed at `/usr/local/bin`), ngspice with
Icarus co-simulation, Icarus Verilog, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints.

## 4. Layout of the repository

| Path | Contents |
|---|---|
| analog/ | one subcircuit a file, the leaf blocks and the divider parent |
| rtl/ | logic and the `d_cosim` wrapper |
| model/ | real-number loop model |
| bench/ | ngspice decks and the command benches; behavioural bring-up blocks in bench/behavioural/ |
| scripts/ | measurement code, crossing runs and plots |
| tests/ | tests of the measurement code, the logic and the model; self-written inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | review table, design notes and plots |
