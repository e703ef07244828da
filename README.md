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

RESULTS_PLACEHOLDER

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

`.ci/run` installs what the run uses, calls `make test` and prints `signoff/pending`.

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
