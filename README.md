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
              │                            integral, gears, encoder  ──fine─► band + fine + proportional current
 baton_divider ◄── baton_level ◄── ring_out                          ──band─► baton_coarse_dac ◄── baton_bias
 (TSPC 2/3 + swallow, N = 2P + S)   │
                                    └────► baton_outbuf ──► clk_out (0.5 pF)
```

Every analog block is a hand-written SPICE subcircuit of kit devices with junction areas and
estimated wire loads (`cw_*`). Every control line from the logic reaches its analog pin through a
kit inverter (`sky130_fd_sc_hd__inv_1`) taken as transistors. The logic is synthesisable
SystemVerilog, run inside ngspice through `d_cosim` and Icarus.

The blocks are listed in the table below.

| Block | File | Function |
|---|---|---|
| baton_bias | analog/baton_bias.sp | beta-multiplier with start-up, about 0.5 µA a DAC unit |
| baton_coarse_dac | analog/baton_coarse_dac.sp | 9-bit binary DAC plus 80 always-on units into the band mirror |
| baton_dco_core | analog/baton_dco_core.sp | ring, 32-cell fine DAC with a 5-bit MOS divider, proportional switch |
| baton_level | analog/baton_level.sp | ring-to-rail level restorer |
| baton_prescaler | analog/baton_prescaler.sp | TSPC 2/3 prescaler |
| baton_swallow | analog/baton_swallow.sp | pulse-swallow counter, N = 2P + S |
| baton_bbpd | analog/baton_bbpd.sp | arbiter sampler, capture and retiming flops |
| baton_outbuf | analog/baton_outbuf.sp | inverter chain into 0.5 pF |
| baton_ctrl | rtl/baton_ctrl.sv | loop filter, gears, fine encoder, divider restart, loss-of-lock flag |

## 2. Results

The table below was made by `scripts/results_table.py` from the `spec/values.csv` of one
`signoff run signoff/baton.toml` on a clean clone, at the typical (tt, 1.80 V, 27 °C), slow (ss,
1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R and C) corners. Each value is
the worst over the corners and samples that its row names. Every figure comes from the schematic
with junction areas and estimated wire loads. No block is drawn yet and no model exists yet.

| Row | Limit | Value | Unit | Where | From | Status | Run |
|---|---|---|---|---|---|---|---|
| coarse_low | ≤ 400 | 318.6 | MHz | fast | schematic | met | `dco` bench, signoff run |
| coarse_high | ≥ 800 | 1156 | MHz | slow | schematic | met | `dco` bench, signoff run |
| coarse_step | ≤ 1.5 | 0.7135 | % | fast | schematic | met | `dco` bench, signoff run |
| fine_span | ≥ 4.6 | 4.848 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_step | ≤ 0.006 | 0.00555 | % | fast | schematic | met | `dco` bench, signoff run |
| divider_top | ≥ 0 | 105.6 | % | slow | schematic | met | `dco` bench, signoff run |
| fine_monotonic | ≥ 0 | 0.004311 | % | typical sample 19 | schematic | met | `finedac` bench, signoff run |
| fine_step_mismatch | ≤ 0.006 | 0.006061 | % | typical sample 2 | schematic | unmet | `finedac` bench, signoff run |
| detector_offset | ≥ -15 and ≤ 15 | 3.754 | ps | typical sample 11 | schematic | met | `detector` bench, signoff run |
| detector_offset_corners | ≥ -15 and ≤ 15 | -0.0836 | ps | typical | schematic | met | `detector` bench, signoff run |
| lock_typical | ≥ 1 | 1 |  | typical | schematic | met | `loop` bench, signoff run |
| lock_corners | ≥ 1 | 0 |  | slow | schematic | unmet | `loop` bench, signoff run |
| jitter_pp | ≤ 40 | 107.2 | ps | slow | schematic | unmet | `loop` bench, signoff run |
| reference_spur | ≤ -32 | -61.23 | dBc | slow | schematic | met | `loop` bench, signoff run |
| reference_spur_stretch (stretch) | ≤ -35 | -61.23 | dBc | slow | schematic | met | `loop` bench, signoff run |
| power | ≤ 14 | 4.218 | mW | typical | schematic | met | `loop` bench, signoff run |
| model_agreement | ≥ -20 and ≤ 20 | not measured | % | | | pending | |
| lock_time | ≤ 50 | not measured | us | | | pending | |
| random_jitter | ≤ 12 | not measured | ps | | | pending | |
| random_jitter_stretch (stretch) | ≤ 9 | not measured | ps | | | pending | |
| logic_bench | ≤ 0 | not measured |  | | | pending | |
| logic_reset | ≤ 0 | not measured |  | | | pending | |
| flow_violations | ≤ 0 | not measured |  | | | pending | |
| flow_setup_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_setup_fast | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_fast | ≥ 0 | not measured | ns | | | pending | |

The verdict of that run was SIGNOFF FAIL, because `fine_step_mismatch` and `jitter_pp` were not
yet in `signoff/pending`. They were added after the run, with the reasons below. In that run the
loop bench's `loss_of_lock_count` was read from the logic's sticky flag, and the logic now sends
its own count. No whole run has been made since these changes.

- The transistor loop locks at typical (settling 2.28 µs after the 200 ps step, jitter 13.9 ps
  p-p, spur -67.1 dBc, 4.22 mW, longest run 57, no loss of lock). At slow and fast it still rings
  at the end of its 200 cycles, so `locked` is 0 and the p-p figure there is the ringing.
- One of the 30 fine DAC samples has a 0.00606% step, at the 15-to-16 transition of the 5-bit
  divider.
- The loop bench took 3705 s of CPU at typical, 3294 s at slow and 4389 s at fast in that run,
  with eight simulations sharing eight cores, against an aim of 30 minutes a corner.

The coarse tuning curves in `doc/dco_tuning.png` come from `make tuning` (the `dco` bench at the
three corners, schematic). The lock transient in `doc/lock_typical.png` is the typical loop run of
the sign-off run above.

![Lock transient at typical](doc/lock_typical.png)

![Coarse tuning](doc/dco_tuning.png)

## 3. Use

Two commands do the whole set-up on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make lock` | builds the logic, runs the transistor loop at the typical corner, and writes its figures and `doc/lock_typical.png` |
| `make test` | builds the logic, runs the tests of the measurement code and the logic, then `signoff run signoff/baton.toml` |

`.ci/run` installs what the run uses, calls `make test` and prints `signoff/pending`. On a
clean clone on 8 cores it took 89 minutes, most of it the three loop corners, which run side by
side. On a machine with fewer cores it takes longer in proportion.

The project needs the sign-off command `signoff` (installed at `/usr/local/bin`), ngspice with
Icarus co-simulation, Icarus Verilog, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints.

## 4. Layout of the repository

| Path | Contents |
|---|---|
| analog/ | one subcircuit a file, the leaf blocks and the divider parent |
| rtl/ | logic and the `d_cosim` wrapper |
| bench/ | ngspice decks and the command benches; behavioural bring-up blocks in bench/behavioural/ |
| scripts/ | measurement code and plots |
| tests/ | tests of the measurement code and the logic; self-written inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | review table, design notes and plots |
