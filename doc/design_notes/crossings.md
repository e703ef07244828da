# Corner crossings

## 1. Crossings

The sign-off corners pair slow transistors with high temperature and fast transistors with low
temperature, where the bias current and the transistor speed partly cancel. The shortest bench of
every block is therefore run once, outside CI, at the four crossings that the specification's
ranges allow, listed in the table below.

| Crossing | Transistors | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold    | ss | 1.71 | -40 | high |
| fast_hot     | ff | 1.71 | 125 | low  |
| slow_low_rc  | ss | 1.71 | 125 | low  |
| fast_high_rc | ff | 1.89 | -40 | high |

The first two keep the passives of the sign-off slow and fast corners and move temperature (and,
for fast_hot, the supply) to the other end of its range. The last two keep the supply and
temperature of the sign-off slow and fast corners and put the kit's resistors and capacitors
against its transistors. The combined kit library has no section that mixes a transistor corner
with a resistor and capacitor corner, so each run's header (`header.spice`) holds the ss or ff
section of `sky130.lib.spice` with its nominal resistor and capacitor files replaced by the high
or low ones, in the same form as the sign-off tool's own corner headers, followed by `.temp` and
`.param vdd`.

## 2. Runs

Every run below was made by `python3 scripts/crossings.py` (`make crossings`), which runs each
bench at each crossing in its own folder under `build/crossings/`, two ngspice processes at a
time with one thread each. The decks (bias, coarse DAC, divider, detector, output buffer) are run
by ngspice with their own model line, `.temp` and `.param vdd` replaced by the crossing header.
The command benches (`bench/dco.py`, `bench/finedac.py`) are run with `SIGNOFF_HEADER`,
`SIGNOFF_CORNER`, `SIGNOFF_PROCESS`, `SIGNOFF_VDD`, `SIGNOFF_TEMP` and `SIGNOFF_DIR` set, as the
sign-off tool sets them. The fine DAC bench runs the nominal circuit (no mismatch sample). The
script writes `build/crossings/table.md` and fails when a bench exits with an error or prints no
value for one of its figures. Every figure in this note comes from the schematic with junction
areas and estimated wire loads. No block is drawn or extracted.

The benches and their figures are listed in the table below.

| Block | Bench | Figures |
|---|---|---|
| bias          | bench/bias.sp          | output current, unit current, power, settling from 0 V, start-up and restart check |
| coarse DAC    | bench/coarse_dac.sp    | band current at codes 0 and 511, unit, lowest vband_p, step spread, check |
| divider       | bench/divider.sp       | power at N = 16, delay, restart count, ratio check at 800 MHz |
| divider       | bench/divider_fmax.sp  | highest input frequency counted at every N |
| detector      | bench/detector.sp      | offset, clock to bb |
| output buffer | bench/outbuf.sp        | power, edges and duty cycle at 800 MHz into 0.5 pF |
| DCO           | bench/dco.py           | coarse range and step, fine span and step, divider margin |
| fine DAC      | bench/finedac.py       | fine steps, span, exponent, proportional step |
| coarse DAC    | bench/band.py          | count error of the band line's tail, release step, leakage shift, filter corner (section 8) |

A figure is judged against the specification row that holds it at every corner, the pass flag of
its own bench, or the architecture's targets (code 511 at least 880 MHz at slow_cold, code 0 at most 375 MHz at
fast_hot, and at most 5 ps of excess phase at a fine cell hand-over).

## 3. Blocks without the DCO core

The bias, coarse DAC, divider, detector and output buffer benches were run at every crossing
with the analog files of the working tree at 15:10 to 15:40. Every run finished and printed
every figure, and every pass flag and row held. The values are given in the table below
(`build/crossings/table.md` of those runs).

| Block | Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|---|
| bias          | output current (uA)             | 42.5   | 88.7   | 108.0  | 38.7   |                |
| bias          | unit current (uA)               | 0.342  | 0.741  | 0.891  | 0.324  |                |
| bias          | power (uW)                      | 96.9   | 202.3  | 246.1  | 97.7   |                |
| bias          | start-up and restart            | pass   | pass   | pass   | pass   | bench check    |
| coarse DAC    | band current, code 0 (uA)       | 27.8   | 60.3   | 72.6   | 26.4   |                |
| coarse DAC    | band current, code 511 (uA)     | 199.5  | 432.3  | 518.6  | 189.6  |                |
| coarse DAC    | lowest vband_p (V)              | 0.348  | 0.441  | 0.339  | 0.573  |                |
| coarse DAC    | step, min and max (units)       | 0.980, 1.025 | 0.978, 1.026 | 0.969, 1.032 | 0.984, 1.022 | bench check 0.8 to 1.2 |
| divider       | every N at 800 MHz              | pass   | pass   | pass   | pass   | bench check    |
| divider       | delay at N = 16 (ps)            | 652    | 470    | 651    | 385    |                |
| divider       | restart to first edge (cycles)  | 4      | 4      | 4      | 4      |                |
| divider       | power at N = 16 (uW)            | 158    | 177    | 170    | 194    |                |
| divider       | highest input frequency (MHz)   | 1565   | 2031   | 1620   | 2304   |                |
| detector      | offset (ps)                     | 0.20   | -0.05  | -0.13  | 0.02   | ±15 (detector_offset_corners) |
| detector      | clock to bb (ps)                | 495    | 329    | 496    | 283    |                |
| output buffer | rise, fall (ps)                 | 128, 108 | 92, 96 | 113, 138 | 87, 68 | bench check 150 |
| output buffer | duty cycle (%)                  | 49.4   | 50.3   | 50.5   | 49.9   | bench check 45 to 55 |
| output buffer | power (mW)                      | 1.71   | 1.76   | 1.75   | 2.09   |                |

The divider, detector and output buffer hold no kit resistor or capacitor, so the two passive
crossings give the same figures as the sign-off slow and fast corners. The bias resistor is the
kit's high-resistance poly, and the beta-multiplier current goes as the inverse square of its
resistance. The unit current therefore spans 0.32 to 0.89 uA (2.8:1) over the crossings, against
0.38 to 0.67 uA (1.75:1) over the sign-off corners, and the coarse DAC carries up to 519 uA at
code 511 at slow_low_rc. The bias draws 246 uW there, above the 0.2 mW that the architecture
budgets at typical. The lowest divider input frequency counted at every N is 1565 MHz, at
slow_cold, which is 52% above the DCO's top frequency there (section 4).

## 4. DCO and fine DAC

The dco and finedac benches were run at every crossing from 16:51 to 17:19, with the
baton_dco_core of the working tree. At the start of these runs the core held uncommitted changes
(73 lines added and 43 removed, `git diff --stat analog/baton_dco_core.sp`), and the netlist that
was run is byte for byte the one committed later in 4a250d3 (cell gate line and three-unit divider
branches). Its figures hold for that netlist only and will move with any later change to the core. The
coarse range at the crossings is given in the table below (`bench/dco.py`, coarse codes at fine
code 512 by transient, the largest step interpolated over 400 to 800 MHz).

| Crossing | f(0) (MHz) | f(511) (MHz) | Largest coarse step (%) | Band for 400 MHz | Band for 800 MHz |
|---|---|---|---|---|---|
| slow_cold    | 222.9 | 991.7  | 0.458 (code 87 to 88) | 87 | 351 |
| fast_hot     | 387.4 | 1432.5 | 0.864 (code 3 to 4)   | 4  | 148 |
| slow_low_rc  | 432.3 | 1499.8 | 0.885                 | 0  | 118 |
| fast_high_rc | 231.0 | 1018.2 | 0.473                 | 82 | 336 |

At slow_cold, f(511) is 991.7 MHz, above the architecture's 880 MHz target. At fast_hot, f(0) is
387.4 MHz, which holds the specification's 400 MHz but misses the architecture's 375 MHz target
by 12.4 MHz. The other DCO and fine DAC figures are given in the table below.

| Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|
| fine span, dco bench (%)                | 6.104    | 4.278 (missed) | 4.773  | 5.582  | ≥ 4.6 (fine_span) |
| largest fine step, dco bench (%)        | 0.00671 (missed) | 0.00443 | 0.00479 | 0.00569 | ≤ 0.006 (fine_step) |
| divider margin, dco bench (%)           | 128      | 144      | 59       | 200    | ≥ 0 (divider_top) |
| α at 400 MHz, dco bench                 | 0.776    | 0.725    | 0.715    | 0.772  |          |
| α at 800 MHz, dco bench                 | 0.706    | 0.662    | 0.649    | 0.711  |          |
| proportional step, dco bench (%)        | 0.0256   | 0.0212   | 0.0228   | 0.0271 |          |
| DCO top frequency (MHz)                 | 1028     | 1471     | 1529     | 1053   |          |
| smallest fine step, finedac bench (%)   | 0.00576  | 0.00264  | 0.00321  | 0.00530 | ≥ 0 (fine_monotonic) |
| largest fine step, finedac bench (%)    | 0.00644 (missed) | 0.00428 | 0.00463 | 0.00548 | ≤ 0.006 (fine_step_mismatch) |
| fine span, finedac bench (%)            | 5.92     | 4.17     | 4.66   | 5.43   |          |
| cell hand-over, finedac bench (ps)      | 36.7 (missed) | 25.9 (missed) | 31.8 (missed) | 9.1 (missed) | ≤ 5 (architecture) |

## 5. Misses at the crossings

Each case below was seen in the runs of sections 3 and 4 and is not mended yet.

### 5.1 Coarse range floor at slow_low_rc

At ss, 1.71 V, 125 °C with low resistance, f(0) is 432.3 MHz against the specification's 400 MHz
(coarse_low), so N = 8 can not be reached there, and the 400 MHz band sits at code 0 with no
coarse code below it. The low bias resistor raises the coarse DAC unit to 0.87 uA, 31% above the
0.667 uA of the sign-off slow corner, and code 0 then carries 72.6 uA. At fast_hot, f(0) is 387.4
MHz, inside the row but over the architecture's 375 MHz target. A lower floor needs fewer
always-on units or a bias current that does not follow the resistor corner, and either must keep
f(511) at slow_cold (991.7 MHz now) above 880 MHz.

### 5.2 Fine DAC window over the crossings

The fine span, as a fraction of frequency, runs from 4.28% at fast_hot to 6.10% at slow_cold, a
ratio of 1.43, while the span and step rows leave a window of 1.33:1. The largest step therefore
misses 0.006% at slow_cold (0.00671% in the dco bench, 0.00644% in the finedac bench) and the span
misses 4.6% at fast_hot (4.28%). α at the two bands spans 0.649 to 0.776 over the crossings (a
spread of 1.20), over the architecture's 1.15 budget, and the span falls with it.

### 5.3 Cell hand-over

The finedac bench gave an excess phase of 9.1 to 36.7 ps at the hand-over of the split cell,
worst when the code toggles across a cell boundary, against the architecture's 5 ps budget. This
is the case of the first loop, and the core was being changed for it when these runs were made.

The finedac bench was run again at the four crossings with the dump follower of the DCO core
design notes, section 24 (`scripts/crossings.py --bench finedac`, schematic). The hand-over came
to 3.8, 82.2, 5.3 and 2.8 ps at slow_cold, fast_hot, slow_low_rc and fast_high_rc. At fast_hot
the kick is a lead of 10.3, 42.4 and 82.2 ps (up, down, toggle). Operating points of the core at
that crossing, with vring held at its running 0.756 V, put the dump node 159 mV above vring at
codes 496 to 512, so the native follower's gate-source voltage is about -0.16 V at ff, 1.71 V and
125 °C, where it is within 12 mV of zero at the three sign-off corners. Its threshold moves with
process and temperature far more than the slow corner's window of a few millivolts allows, so
the follower holds the row at the sign-off corners but not across the crossings. The largest step
in the same runs was 0.00645% at slow_cold (missed, as before), 0.00429%, 0.00464% and 0.00548%.

### 5.4 Divider margin in the divider bench

The divider bench (bench/divider_fmax.sp) counts every N up to 1620 MHz at slow_low_rc, which is
6% above the DCO top frequency of 1529 MHz there, under the architecture's 10% margin. The dco
bench's own divider search gives 2430 MHz at the same crossing (a margin of 59%), because it
accepts a period within 20% of a cycle over two divided periods, where the divider bench requires
5% over three. The two criteria disagree by a factor of 1.5 in frequency.

## 6. Not run

Mismatch samples, the loop bench and the model were not run at the crossings. The detector and
fine DAC were run on the nominal circuit only.

## 7. The repaired core at the crossings

The dco and finedac benches were run again at every crossing on commit 50bce19, with the core of
the DCO core design notes, sections 25 to 30, and the band mirror of seven fingers and 78
always-on units (`python3 scripts/crossings.py --bench finedac --crossing <crossing>` and the
same with `--bench dco`, one crossing a call, schematic with junction areas and estimated wire
loads). Every run finished and printed every figure. The figures are given below.

| Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|
| f(0), dco bench (MHz)                 | 242.1   | 420.5 (missed) | 467.7 (missed) | 251.8 | ≤ 400 (coarse_low), ≤ 375 at fast_hot (architecture) |
| f(511), dco bench (MHz)               | 1075.6  | 1539.6  | 1582.7  | 1107.2 | ≥ 800 (coarse_high), ≥ 880 at slow_cold (architecture) |
| largest coarse step, dco bench (%)    | 0.522   | 0.913   | 0.894   | 0.541 | ≤ 1.5 (coarse_step) |
| fine span, dco bench (%)              | 5.063   | 4.819   | 4.756   | 5.043 | ≥ 4.6 (fine_span) |
| largest fine step, dco bench (%)      | 0.00552 | 0.00534 | 0.00522 | 0.00545 | ≤ 0.006 (fine_step) |
| divider margin, dco bench (%)         | 112.8   | 128.0   | 51.0    | 200 (every trial passed) | ≥ 0 (divider_top) |
| α at 400 and 800 MHz, dco bench       | 0.777, 0.707 | 0.720, 0.660 | 0.705, 0.647 | 0.770, 0.711 | |
| proportional unit, dco bench (LSB)    | 4.94    | 5.12    | 5.19    | 5.22 | |
| DCO top frequency (MHz)               | 1108.8  | 1578.1  | 1605.5  | 1141.5 | |
| smallest fine step, finedac bench (%) | 0.00482 | 0.00367 | 0.00374 | 0.00480 | ≥ 0 (fine_monotonic) |
| largest fine step, finedac bench (%)  | 0.00537 | 0.00514 | 0.00516 | 0.00528 | ≤ 0.006 (fine_step_mismatch) |
| dump offset, finedac bench (mV)       | -3.77   | +0.01   | -2.00   | -0.88   | |
| cell hand-over, finedac bench (ps)    | 7.35 (missed) | 7.15 (missed) | 3.15 | 2.83 | ≤ 5 (architecture) |

The runs took 372, 255, 233 and 290 s of CPU for the dco bench and 83, 48, 48 and 128 s for the
finedac bench, in the order of the table. The fine window holds at every crossing. The span and step over the crossings run from 4.756% to
5.063% and from 0.00522% to 0.00552% in the dco bench, where section 5.2 had 4.278% to 6.104%,
because the copies are now counted in fingers of one device and only the exponent moves the span.

The hand-over misses 5 ps at slow_cold and fast_hot. Its kinds are 1.04, 4.41 and 7.35 ps (up,
down, toggle) at slow_cold and 7.15, -2.25 and 3.97 ps at fast_hot. At these two crossings the
excess phase also drifts by about 0.04 to 0.05 ps/ns between the changes, so the ideal DCO's
period, fitted over 30 to 60 ns, is not the period that the run settles to, and every kind picks
up about 3 to 4 ps over its four reference cycles. The core of commit e746271 drifted by a
similar amount with the opposite sign in the same bench (6.9 ps at slow_cold, trial run). An
output capacitor of 0.2 pF with a tail of two cells (trial netlist on commit dec0643) brought
slow_cold to 4.57, 3.94 and 5.16 ps, and the terminal unit on vss in place of the dump node made
it worse (7.57 ps). Neither trial was run at the other crossings or corners, and the source of
the drift is not found. At fast_hot the dump node now sits within 0.01 mV of vring at code 512,
where the plain follower left it 159 mV above.

The floor of the coarse range rises with the mirror of seven fingers. With the schematic ring,
f(0) is 420.5 MHz at fast_hot and 467.7 MHz at slow_low_rc, against 387.4 and 432.3 MHz in
section 4. With the drawn ring in the core, f(0) at fast_hot is 372.2 MHz (extraction notes,
section 9.2); slow_low_rc was not run with the drawn ring.

The DCO's top frequency at slow_low_rc is 1605.5 MHz with the schematic ring, 0.9% under the
1620 MHz that the divider bench counts at every N there (section 5.4), against the plan's 10%
margin. The drawn ring runs at 0.85 to 0.89 of the schematic's frequency at equal current, which
would put the top near 1400 MHz and the margin near 15%, but that was not run.

## 8. The band-line filter and 68 always-on units on the extraction

scripts/crossings.py now runs the command benches on the drawn core's extraction (build/layout/baton_dco_core/baton_dco_core.spice, written by `make extracted`) with the other cells' schematics, as the sign-off tool hands them, and fails before any run when that file is missing. `--schematic` runs the core's schematic as before. The script also runs the band bench (band-line filter, bias, coarse DAC and output buffer notes, section 5), reads the bias bench's settling against the SETTLE wait of 640 ns, and judges every figure against the project's own rows of signoff/baton.toml as well as the locked ones, so the hand-over is judged by the row fine_handover.

`python3 scripts/crossings.py` (the script of `make crossings`) on commit 490faa1 made 36 runs, two ngspice processes at a time, in 3,188 CPU s. None failed, and one row was missed. The DCO figures are given in the table below.

| Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|
| f(0), dco bench (MHz)                  | 181.5   | 339.9   | 377.0   | 190.1   | ≤ 400 (coarse_low), ≤ 375 at fast_hot (architecture) |
| f(511), dco bench (MHz)                | 919.2   | 1372.6  | 1417.9  | 949.0   | ≥ 800 (coarse_high), ≥ 880 at slow_cold (architecture) |
| largest coarse step, 400 to 800 MHz (%) | 0.420  | 0.838   | 0.979   | 0.438   | ≤ 1.5 (coarse_step) |
| largest coarse step, every code (%)    | 1.207 (code 0) | 1.053 (code 0) | 1.052 (code 0) | 1.181 (code 0) | ≤ 1.5 (the specification) |
| bands for 400 and 800 MHz              | 115, 404 | 17, 168 | 6, 139 | 107, 383 | |
| fine span, dco bench (%)               | 5.237   | 4.903   | 4.850   | 5.206   | ≥ 4.6 (fine_span) |
| largest fine step, dco bench (%)       | 0.00570 | 0.00547 | 0.00545 | 0.00561 | ≤ 0.006 (fine_step) |
| DCO top frequency (MHz)                | 948.7   | 1408.2  | 1439.5  | 979.9   | |
| divider, every N right over three periods (MHz) | 1565 | 2031 | 1620 | 2304 | |
| divider margin over the DCO top, divider bench (%) | 65.0 | 44.2 | 12.5 | 135.1 | ≥ 10 (plan) |
| divider margin, dco bench's own criterion (%) | 148.4 | 157.1 | 67.4 | 200 (every trial passed) | ≥ 0 (divider_top) |
| largest fine step, finedac bench (%)   | 0.00557 | 0.00523 | 0.00523 | 0.00543 | ≤ 0.006 (fine_step_mismatch) |
| cell hand-over, finedac bench (ps)     | 2.29    | 6.36 (missed) | 4.00 | 3.13 | ≤ 5 (fine_handover) |

The coarse range's low end now holds at every crossing: f(0) at slow_low_rc is 377.0 MHz on the extraction, against 467.7 MHz on the schematic core with 78 units (section 7), and at fast_hot 339.9 MHz against the 375 MHz target. Code 511 at slow_cold reaches 919.2 MHz, 4.5% over its 880 MHz target. The step from code 0 to 1 is the largest of the curve at every crossing, 1.05 to 1.21%. The divider bench's criterion leaves 12.5% over the extracted DCO's top at slow_low_rc, where the schematic core left 0.9%. The hand-over misses at fast_hot by its up kind (6.36 ps, with -2.50 ps down and 3.42 ps toggle), where the schematic core gave 7.15 ps.

The band bench and the bias at the crossings are given in the table below.

| Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|
| count error, worst step (counts)     | 0.101 | 0.087 | 0.070 | 0.096 | under 0.25 (band_count_error) |
| release step, worst code (LSB)       | 0.811 (code 0) | 0.725 (code 0) | 0.125 (code 511) | 0.232 (code 64) | ≤ 2 (band_release_step) |
| leakage shift (LSB)                  | under 1e-5 | under 1e-5 | under 1e-5 | under 1e-5 | ≤ 4 (band_leakage_shift) |
| filter corner, highest (kHz)         | 7.72 | 8.91 | 9.69 | 7.10 | ≤ 50 (band_corner) |
| fine LSB on vband_p, code 0 (uV)     | 4.41 | 7.83 | 8.53 | 4.27 | |
| closed time constant, code 0 (ns)    | 57.6 | 51.2 | 48.7 | 57.8 | |
| line at codes 0 and 511 (V)          | 0.535, 0.332 | 0.776, 0.411 | 0.718, 0.305 | 0.751, 0.558 | |
| bias settling from 0 V (ns)          | 303 | 211 | 209 | 282 | ≤ 640 (bench check) |
| bias output current (uA)             | 42.5 | 88.7 | 108.0 | 38.7 | |
| band current, codes 0 and 511 (uA)   | 23.7, 194.9 | 51.5, 422.4 | 61.7, 505.7 | 22.4, 185.3 | |

Every band-line figure holds at every crossing, and the bias settles from 0 V within 303 ns. The divider, detector and output buffer decks gave the same figures as in section 3.

### 8.1 Not run

Mismatch samples, the loop bench, the model and the noise bench were not run at the crossings. The finedac bench ran the nominal circuit.
