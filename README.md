# BATON

BATON is a bang-bang all-digital PLL for SKY130, the clock generator of a 1.8 V system on
chip. It multiplies a 50 MHz reference by N = 8 to 16 to give 400 to 800 MHz over 1.71 to
1.89 V and -40 to 125 °C.

## 1. Design

The DCO is a three-stage inverter ring whose supply node is fed by current. A 9-bit coarse DAC
sets the band current, which a PMOS mirror copies into the ring, into a 10-bit segmented fine
DAC and into a proportional current switch. The fine and proportional steps are therefore fixed
fractions of the band current. The detector is a sampling flop and a retiming flop, and the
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
| baton_coarse_dac | analog/baton_coarse_dac.sp | 9-bit binary DAC plus 80 always-on units into the band mirror |
| baton_dco_core | analog/baton_dco_core.sp | ring, 32-cell fine DAC on its own gate line with a 5-bit MOS divider, proportional switch (147 devices) |
| baton_level | analog/baton_level.sp | ring-to-rail level restorer |
| baton_prescaler | analog/baton_prescaler.sp | TSPC 2/3 prescaler |
| baton_swallow | analog/baton_swallow.sp | pulse-swallow counter, N = 2P + S |
| baton_bbpd | analog/baton_bbpd.sp | arbiter sampler, capture and retiming flops |
| baton_outbuf | analog/baton_outbuf.sp | inverter chain into 0.5 pF |
| baton_ctrl | rtl/baton_ctrl.sv and five modules | sequencer, band search, edge counter, lock detector, loop filter, encoder, registers |
| loop model | model/ | real-number DCO, divider and detector around baton_ctrl (model/README.md) |

## 2. Results

The table below was made by `scripts/results_table.py` from the `spec/values.csv` of one
`signoff run signoff/baton.toml`, run by `.ci/run` on a clean clone of the commit before the last
notes (the loop bench has since had a refactor of its preset routine only), at the typical (tt,
1.80 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R and
C) corners. Each value is the worst over the corners and samples that its row names. The loop
rows come from the loop bench's two runs: the settling run with a fitted oscillator and divider,
and the 64-cycle in-lock run with every block as transistors. Every circuit figure comes from the
schematic with junction areas and estimated wire loads. No block is drawn yet.

| Row | Limit | Value | Unit | Where | From | Status | Run |
|---|---|---|---|---|---|---|---|
| coarse_low | ≤ 400 | 318.6 | MHz | fast | schematic | met | `dco` bench, signoff run |
| coarse_high | ≥ 800 | 1156 | MHz | slow | schematic | met | `dco` bench, signoff run |
| coarse_step | ≤ 1.5 | 0.7134 | % | fast | schematic | met | `dco` bench, signoff run |
| fine_span | ≥ 4.6 | 4.82 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_step | ≤ 0.006 | 0.005647 | % | fast | schematic | met | `dco` bench, signoff run |
| divider_top | ≥ 0 | 105.6 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_monotonic | ≥ 0 | 0.004581 | % | typical sample 15 | schematic | met | `finedac` bench, signoff run |
| fine_step_mismatch | ≤ 0.006 | 0.005573 | % | typical sample 8 | schematic | met | `finedac` bench, signoff run |
| detector_offset | ≥ -15 and ≤ 15 | 3.754 | ps | typical sample 11 | schematic | met | `detector` bench, signoff run |
| detector_offset_corners | ≥ -15 and ≤ 15 | -0.0836 | ps | typical | schematic | met | `detector` bench, signoff run |
| lock_typical | ≥ 1 | 0 |  | typical | schematic | unmet | `loop` bench, settling and in-lock runs, signoff run |
| lock_corners | ≥ 1 | 0 |  | typical | schematic | unmet | `loop` bench, settling and in-lock runs, signoff run |
| jitter_pp | ≤ 40 | 342.6 | ps | slow | schematic | unmet | `loop` bench, in-lock run, signoff run |
| reference_spur | ≤ -32 | -42.82 | dBc | slow | schematic | met | `loop` bench, in-lock run, signoff run |
| reference_spur_stretch (stretch) | ≤ -35 | -42.82 | dBc | slow | schematic | met | `loop` bench, in-lock run, signoff run |
| power | ≤ 14 | 4.386 | mW | typical | schematic | met | `loop` bench, in-lock run, signoff run |
| model_agreement | ≥ -20 and ≤ 20 | 12.63 | % | typical | schematic | met | `loop` bench, model against the settling run, signoff run |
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
| fine_handover | ≤ 5 | 33.21 | ps | slow | schematic | unmet | `finedac` bench, signoff run |

The verdict of that run was SIGNOFF FAIL, because lock_typical, lock_corners and jitter_pp were
not yet in `signoff/pending`. They were added after the run with the reasons below, and every
other failure of the run stands there. No whole run has been made since.

- The settling run locked at every corner (lock declared 189 to 197 cycles after the 200 ps
  step, longest run 50 to 55, no loss of lock), and the loop model settled within 12.6% of it.
- The in-lock run lost its lock at typical and slow and held it at fast only with 513 ps of
  sampled error. The DCO of this core keeps drifting for over a microsecond after the band
  preset, so the probe's correction is stale by 6 to 10 LSB when the divider is released
  (doc/design_notes/loop.md, section 8). The same core with ideal pin sources settles within
  about 200 ns of that band step, so the cause lies in what the loop deck adds and has not been
  found. lock_typical, met by the earlier core, is therefore a regression of this core revision
  and stands in `signoff/pending` until it is mended.
- The model bench locks every start case at 43.55 µs at each corner, with the acquisition guard
  of the logic (rtl/README.md, section 4), against the 50 µs limit.
- The fine DAC's hand-over kick is 4.8 ps at typical, 33.2 ps at slow and 9.3 ps at fast
  against the project's own 5 ps row.

The coarse tuning curves in `doc/dco_tuning.png` and the lock transient in
`doc/lock_typical.png` are from the previous core and logic, and have not been made again.

![Lock transient at typical](doc/lock_typical.png)

![Coarse tuning](doc/dco_tuning.png)

## 3. Use

The commands below run from the repository's root.

| Command | What it does |
|---|---|
| `make test` | builds the logic, runs the tests of the measurement code and the logic, then `signoff run signoff/baton.toml` |
| `make lock` | the whole transistor loop from a 200 ps step at typical, and `doc/lock_typical.png` |
| `make lock-corners` | the whole transistor loop at the three corners, one after another |
| `make timestep` | ten in-lock cycles at the loop bench's step ceiling and at 200 steps a DCO cycle |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives |
| `make tuning` | the coarse tuning curves of `doc/dco_tuning.png` |

`.ci/run` installs what the run uses, calls `make test` and prints `signoff/pending`. On a
clean clone on 8 cores it took 100 minutes of wall time and 366 CPU minutes (user and system, all
processes), against the specification's aim of 30 minutes. The spec checks took 93 minutes and
the two planted faults 6 minutes. The loop bench's three corners took 66 to 76 minutes each,
most of it the transistor probe (648 to 1,070 CPU s) and the in-lock run (1,898 to 2,576 CPU s),
and it starts about 18 minutes into the run, after the dco, finedac and detector runs. On a
machine with fewer cores the run takes longer in proportion.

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
