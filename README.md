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
estimated wire loads (`cw_*`). The DCO core is drawn in Magic (`layout/baton_dco_core.tcl`,
`doc/layout_dco_core.png`), and every bench simulates its capacitance-only extraction in place
of its schematic. Every control line from the logic reaches its analog pin through a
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

The table below was made by `scripts/results_table.py` from the `spec/values.csv` of the two
sign-off runs that `.ci/run` made on a clean clone of commit 4914efb with an empty HOME,
`signoff run signoff/baton.toml` and `signoff run signoff/baton_dco_core.toml`, at the typical
(tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R
and C) corners. Each value is the worst over the corners and samples that its row names. The
column "From" says what was simulated. The DCO core is its drawn layout's capacitance-only
extraction in every bench (parallel fingers merged, `make extracted`), and every other analog
block is its schematic with junction areas and estimated wire loads. The loop rows come from one
whole transistor run at each corner, from a 200 ps phase step at the divider's release through
200 reference cycles, with the in-lock figures read over the last 64. The PLL's run ended
SIGNOFF OPEN (19 of 26 spec items passed, every failure in `signoff/pending`, both planted faults
caught), and the drawn core's run SIGNOFF PASS (DRC clean in both decks, LVS match of 150
devices, core_fine_span met at every corner, the planted layout fault caught by LVS).

| Row | Limit | Value | Unit | Where | From | Status | Run |
|---|---|---|---|---|---|---|---|
| lock_typical | ≥ 1 | 1 |  | typical | extracted core, schematic | met | `loop` bench, whole transistor run, signoff run |
| lock_corners | ≥ 1 | 1 |  | typical | extracted core, schematic | met | `loop` bench, whole transistor run, signoff run |
| jitter_pp | ≤ 40 | 15.8 | ps | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur | ≤ -32 | -68.89 | dBc | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| reference_spur_stretch (stretch) | ≤ -35 | -68.89 | dBc | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| power | ≤ 14 | 5.11 | mW | typical | extracted core, schematic | met | `loop` bench, whole transistor run, last 64 cycles, signoff run |
| model_agreement | ≥ -20 and ≤ 20 | 37.5 | % | slow | extracted core, schematic | unmet | `loop` bench, model against the whole transistor run, signoff run |
| lock_time | ≤ 50 | 43.55 | us | typical | model of the extracted core | met | `model` bench, signoff run |
| random_jitter | ≤ 12 | not measured | ps | | | pending | |
| random_jitter_stretch (stretch) | ≤ 9 | not measured | ps | | | pending | |
| logic_bench | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| logic_reset | ≤ 0 | 0 |  | typical | RTL | met | `logic` bench, signoff run |
| flow_violations | ≤ 0 | not measured |  | | | pending | |
| flow_setup_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_slow | ≥ 0 | not measured | ns | | | pending | |
| flow_setup_fast | ≥ 0 | not measured | ns | | | pending | |
| flow_hold_fast | ≥ 0 | not measured | ns | | | pending | |
| coarse_low | ≤ 400 | 293.7 | MHz | fast | extracted core, schematic | met | `dco` bench, signoff run |
| coarse_high | ≥ 800 | 1118 | MHz | slow | extracted core, schematic | met | `dco` bench, signoff run |
| coarse_step | ≤ 1.5 | 0.6566 | % | fast | extracted core, schematic | met | `dco` bench, signoff run |
| fine_span | ≥ 4.6 | 4.854 | % | slow | extracted core, schematic | met | `dco` bench, signoff run |
| fine_step | ≤ 0.006 | 0.005608 | % | fast | extracted core, schematic | met | `dco` bench, signoff run |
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

| Corner | locked | preset band | settle_ns | model (ns) | settle_error_pct | preset_error_lsb | fine move (LSB) | edges | spread (ps) | jitter_pp_ps | spur_dbc | power_mw | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1 | 237 | 1540 | 1740 | +13.0 | +0.14 | 9 | 1024 | 7.4 | 15.8 | -68.9 | 5.11 | 1,417 |
| slow | 1 | 259 | 1760 | 2420 | +37.5 | +1.34 | 8 | 1024 | 4.3 | 13.6 | -75.3 | 5.17 | 1,163 |
| fast | 1 | 222 | 1320 | 1720 | +30.3 | -1.02 | 8 | 1024 | 7.6 | 13.7 | -73.3 | 5.18 | 1,707 |

The loop locks at every corner on the extracted core. The loop model settles later than the
transistor run at slow and fast, outside model_agreement's 20%, because the transistor run is
more damped after its first swing (layout and extraction notes, section 10.7), and the preset
error is over the ±1 LSB of design review finding R2 at slow and fast (`preset-error`). The
proportional unit measured with bb toggling at the reference rate was 169.5, 152.2 and 182.5 kHz
at typical, slow and fast (static 185.5, 194.8 and 193.6 kHz), and the finedac bench's cell
hand-over 2.69, 3.93 and 3.19 ps.

The CI run took 34.5 minutes of wall time and 143.5 CPU minutes (user and system of its own
processes, /usr/bin/time) on 8 cores, which no other run shared. The PLL's spec checks took
1,722 s and its planted faults 254 s, and the drawn core's checks about 80 s. The loop bench took
1,417, 1,163 and 1,707 CPU s at typical, slow and fast, the dco bench 277, 244 and 318 s, the
finedac bench 84, 61 and 142 s at the corners and 1,366 s over its 30 samples, the model bench
201, 192 and 233 s, and the core bench 43, 35 and 41 s.

The layout of the drawn core is shown below (`make layout-png`). The lock transient in
`doc/lock_typical.png` was drawn by `scripts/plot_lock.py` from the whole run at typical of
commit fa2e044, on the schematic before the DCO core's repair. The coarse tuning curves in
`doc/dco_tuning.png` are from an earlier schematic core and have not been made again.

![Layout of baton_dco_core](doc/layout_dco_core.png)

![Lock transient at typical](doc/lock_typical.png)

![Coarse tuning](doc/dco_tuning.png)

## 3. Use

The commands below run from the repository's root.

| Command | What it does |
|---|---|
| `make test` | builds the logic and the core's layout, runs the tests of the measurement code and the logic, then `signoff run` on every configuration under signoff/ |
| `make lock` | the whole transistor loop from a 200 ps step at typical, and `doc/lock_typical.png` |
| `make lock-corners` | the whole transistor loop at the three corners, in parallel |
| `make timestep` | ten in-lock cycles at the loop bench's step ceiling and at 200 steps a DCO cycle |
| `make handover-lock` | the whole run with the target near a fine cell boundary (`HANDOVER_CORNER`, typical by default) |
| `make lock-bridges` | the whole run at typical with the static control lines bridged and on their kit cells |
| `make lock-fitted` | the earlier pair of runs, a fitted settling run and 64 in-lock cycles on transistors |
| `make layout` | draws the DCO core in Magic and writes its GDS under build/layout/ |
| `make extracted` | Magic's extraction of the core, with parallel fingers merged, for the benches |
| `make layout-png` | `doc/layout_dco_core.png` from the core's GDS |
| `make ring-extraction` | the drawn ring and its supply source against the schematic, at three corners |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives |
| `make tuning` | the coarse tuning curves of `doc/dco_tuning.png` |

`.ci/run` installs what the run uses, calls `make test` and prints `signoff/pending`. Its
clean-clone run of commit 4914efb took 35 minutes of wall time and 144 CPU minutes on 8 cores
(section 2), against the specification's aim of 30 minutes and CI's limit of 120, so
`loop-runtime` stays in `signoff/pending`. Earlier runs are listed in
doc/design_notes/signoff_runs.md.

The project needs the sign-off command `signoff` (installed at `/usr/local/bin`), ngspice with
Icarus co-simulation, Icarus Verilog, Magic, Netgen, KLayout, and the SKY130 PDK under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which CI prints.

## 4. Layout of the repository

| Path | Contents |
|---|---|
| analog/ | one subcircuit a file, the leaf blocks and the divider parent |
| layout/ | Magic script of the drawn DCO core |
| rtl/ | logic and the `d_cosim` wrapper |
| model/ | real-number loop model |
| bench/ | ngspice decks and the command benches; behavioural bring-up blocks in bench/behavioural/ |
| scripts/ | measurement code, crossing runs and plots |
| tests/ | tests of the measurement code, the logic and the model; self-written inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations of the PLL and of the drawn core, the locked limits and the pending list |
| doc/ | review table, design notes and plots |
