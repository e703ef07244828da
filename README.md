# BATON

BATON is a bang-bang all-digital PLL for SKY130, the clock generator of a 1.8 V system on chip.
It multiplies a 50 MHz reference by N = 8 to 16 to give 400 to 800 MHz over 1.71 to 1.89 V and
-40 to 125 °C. A current-fed three-stage ring is tuned by a 9-bit coarse DAC, a 10-bit
segmented fine DAC and a proportional current switch, all scaled copies of one band current.
An arbiter detector drives the switch directly and an integral path in the logic, which also
searches the band after reset and reports lock through a small register block. The
[datasheet](doc/datasheet.md) gives the ports, registers, operating modes, every result with the run that
made it, the plots, the departures from the specification and what stays open.

```
 ref_clk ─► baton_bbpd (arbiter sample + retime) ──bb──┬──────────────────► proportional switch ─┐
              ▲                                        │                                        ▼
              │ div_clk                    baton_ctrl (reference clock)      baton_dco_core: ring fed by
              │                            sequencer, search, gears,  ─fine─► band + fine + proportional current
 baton_divider ◄── baton_level ◄── ring_out  lock detection, registers ─band─► baton_coarse_dac ◄── baton_bias
 (TSPC 2/3 + swallow, N = 2P + S)   │
                                    └────► baton_outbuf ──► clk_out (0.5 pF)
```

## 1. Results

The specification's rows are given in the table below, each at its worst corner, from the
clean-clone CI run of commit 75141f6 (`.ci/run`: the PLL's configuration SIGNOFF OPEN only on the
three dither rows listed in `signoff/pending`, the core's SIGNOFF PASS). Section 5 of the
datasheet gives every row with its run, the loop's figures at each corner and the run's CPU
time.

| Row | Limit | Result | Where | From |
|---|---|---|---|---|
| coarse range | 400 to 800 MHz | 264.1 to 1107 MHz | typical, slow | extracted core, dco bench |
| coarse step | ≤ 1.5% | 0.656% | fast | extracted core, dco bench |
| fine span, step, step under mismatch | ≥ 4.6%, ≤ 0.006%, ≤ 0.006% | 4.852%, 0.005606%, 0.005876% | slow, fast, typical | extracted core, dco and finedac benches |
| lock on transistors from a 200 ps step | locked | locked at typical, slow and fast | every corner | whole transistor loop, extracted core |
| deterministic jitter p-p at 800 MHz | ≤ 40 ps | 18.4 ps | fast | whole transistor loop, extracted core |
| reference spur at 50 MHz offset | ≤ -32 dBc (stretch -35) | -58.8 dBc | fast | whole transistor loop, extracted core |
| detector offset under mismatch | ≤ 15 ps | 3.75 ps | typical | schematic, detector bench |
| random jitter, 10 kHz to 25 MHz | ≤ 12 ps (stretch 9) | 1.74 ps linearised, 3.17 ps from the bang-bang recurrence; crossover 4.71 MHz, peaking 8.6 dB | slow | estimate from device noise and the loop |
| lock time from reset | ≤ 50 µs | 38.43 µs | every corner | model |
| power at 800 MHz | ≤ 14 mW | 5.11 mW | typical | whole transistor loop, extracted core |
| model settling against transistors | within 20% | -9.5% | slow | model and whole transistor loop |
| routed logic: violations, setup and hold slack | 0, ≥ 0 ns | 0; 0.458 and 0.120 ns at slow, 3.536 and 0.095 ns at fast | slow, fast | OpenROAD flow, 5% derate |
| bb at the logic's port after ref_clk, earliest | ≥ 0.28 ns, the logic's hold constraint | 0.301 ns | fast | detector schematic, extracted core, bb_arrival deck |
| dither mode: lock, jitter, spur | as above | not built | | |

The run took 48 minutes of wall time and 221 CPU minutes on 8 cores, against the specification's
aim of 30 minutes; its loop bench took 1,561, 1,422 and 1,920 CPU s at typical, slow and fast. The
same decks took 37 minutes and 162 CPU minutes in the clean-clone CI run of commit febf9a9, whose
rows gave the same values except the flow's.
The items still open are listed in section 8 of the datasheet and in `signoff/pending`.

![Lock transient at typical](doc/lock_typical.png)

## 2. Use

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
| `make noise` | the random-jitter estimate at slow and `doc/phase_noise_slow.png` |
| `make flow` | baton_ctrl through OpenROAD-flow-scripts at slow and fast corners |
| `make flow-png` | `doc/flow_baton_ctrl.png` from the routed GDS |

`.ci/run` installs what the run uses, calls `make test` and prints `signoff/pending`. Its
clean-clone run of commit 75141f6 took 47.9 minutes of wall time and 220.9 CPU minutes on 8 cores
(section 5 of the datasheet), against the specification's aim of 30 minutes and CI's limit of
120; the loop bench took 1,561, 1,422 and 1,920 CPU s at typical, slow and fast, so
`loop-runtime` stays in `signoff/pending`. Earlier runs are listed in
the design notes, "Sign-off runs".

The project needs the sign-off command `signoff` (installed at `/usr/local/bin`), ngspice with
Icarus co-simulation, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts at
`$FLOW_HOME`, Magic, Netgen, KLayout, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints.

## 3. Layout of the repository

| Path | Contents |
|---|---|
| analog/ | one subcircuit a file, the leaf blocks and the divider parent |
| layout/ | Magic script of the drawn DCO core |
| flow/ | OpenROAD-flow-scripts configuration, constraints and run script of baton_ctrl |
| rtl/ | logic and the `d_cosim` wrapper |
| model/ | real-number loop model |
| bench/ | ngspice decks and the command benches; behavioural bring-up blocks in bench/behavioural/ |
| scripts/ | measurement code, crossing runs and plots |
| tests/ | tests of the measurement code, the logic and the model; self-written inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations of the PLL and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, review table, design notes and plots |
