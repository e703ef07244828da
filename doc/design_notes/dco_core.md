# DCO core design notes

Each note below records a design failure met while sizing baton_dco_core and baton_level,
with its cause and the fix. Figures are from the schematic with wire loads, run by
`python3 bench/finedac.py` standalone at the named corner unless stated otherwise.

## 1. Standard-Vt ring needed too much supply

A ring of standard-Vt devices at twice the minimum length needed about 1.3 V on vring for
800 MHz at typical. The band mirror's unit device (w=4 l=0.5) runs at up to 1.33 V source-gate
voltage at band code 511, so it was left with about 0.5 V of headroom and no margin at the slow
corner. The ring now uses low-Vt devices (nfet l=0.3, pfet l=0.35), which reach 800 MHz with
vring near 0.83 V.

## 2. First ring sizes ran at twice the frequency

With 14 parallel devices per stage the ring ran at 1.8 GHz near band code 230, with vring at
1.17 V. The ring was scaled to 52 parallel devices per stage, which puts 800 MHz at band code
223 with 0.85 mA into vring at typical.

## 3. Fine span short of the window

The first unary cell size (w=1.42 l=2) gave a span of 3.85% at the 800 MHz band, and a second
size gave 4.51% at the 400 MHz band, below the specification's 4.6%. The span is smallest at the
400 MHz band because the long cell sources track the short ring source less well at low current.
The cell width was raised to 2.21 um, which gives 4.68% at the 400 MHz band and 5.01% at the
800 MHz band.

## 4. Proportional unit drifts between bands

Proportional sources of w=0.42 and a length different from the cells give a unit that is about
1.4 times larger, counted in fine LSBs, at the 400 MHz band than at the 800 MHz band. The
narrow source does not scale with the cells over overdrive. The length is set for 5.1 LSB at the
800 MHz band, and the 400 MHz band value is printed by the bench (prop_step_lsb_400).

## 5. Divider dump and drain voltage

A divider in triode with its gates at vss splits by conductance, so dumping its unused branches
into vss would pull current away from the branches that feed vring. The divider and every
cell's vring switch are instead kept saturated, because vring (0.83 V at 800 MHz) stays below the
threshold of their long pfets with the gates at vss. Dumped current then goes to vss without
moving the split ratio, and each cell source sees the same drain voltage whether it is fully on
or split.

## 6. Bench faults met

The first bench runs failed loudly rather than printing wrong figures. Ten periods did not fit a
24 ns transient at the search code 150, so the measurement now counts eight periods after 9 ns.
ngspice read `$var-8e+08` as one variable name, so every operator after a variable is spaced.
The fixture current sign was first taken the wrong way, which the self-test now checks with a
known positive step.

## 7. Proportional unit twice its target

A proportional unit of w=0.42 l=2.4 gave 0.049% of frequency (10.1 LSB) at the 800 MHz band
and 14.2 LSB at the 400 MHz band at typical. At this width the kit device carries about twice the
current that its W/L predicts, and the excess grows at low overdrive, so the unit neither hit its
size nor tracked the cells between bands. The unit is now w=1.2 l=7.8, which carries 0.16 of a
cell and follows the cells within 3% between the two bands. It measures 0.0253% (5.0 LSB) at the
800 MHz band by frequency with bb toggled at one unit enabled.

## 8. Fine span short under mismatch

With the first sizes, seeds 1 and 3 gave a span of 4.51% and 4.49% at the 400 MHz band. Two
causes added. The ring source (m=44) and the ring devices (m=52) had no mult, so the kit drew one
threshold sample for each whole array, as for a single small device, and the ring current and
alpha moved by several percent. The unary cells (l=2) also fell 15% against the ring source
(l=0.5) between the 800 and 400 MHz bands, while alpha rose only 10%, so the 400 MHz band lost
span. Every array now carries mult equal to m, because the layout draws it as m unit fingers. The
cells are three fingers of w=1.4 l=4.1, whose ratio to the ring source falls 9% from the 800 to
the 400 MHz band, close to the inverse of the rise in alpha, so the span is nearly equal in both
bands. Their larger area also brings the cell-to-cell spread from about 3.7% to 1.3% (one sigma).

## 9. Steps bent by switch leakage at the slow corner

At the slow corner the fine DAC went non-monotonic at the 400 MHz band (step_min -0.0039%). The
next switches were minimum length, and each one left off leaked about 1.6 nA from its idle cell
node (at vdd) into split. That current was divided with the split cell, so the steps inside a cell
grew with the number of idle cells and the step into each new cell fell by up to two LSB. The next
switches are now w=3 l=0.35, which leak about 2 pA under the same bias, and the proportional
enables were lengthened for the same reason.

## 10. Divider bits out of match

Under mismatch the step where bit 2 of the fraction turns on came out 8% of an LSB low, because
the divider units (w=1 l=20) run at about 60 nA in weak inversion, where the current error is
the threshold error over about 36 mV. The units are now w=4 l=20, the longest the kit's model bins
allow. The divider gates sit at vss, so the larger gate area loads only split. Note that split then
settles with a time constant near 100 ns when the split cell changes, so a code that crosses a
cell boundary carries a decaying error of about the mismatch between the two cells.

## 11. Step into a new cell too large

With full-on switches of the same W/L as the whole divider, a full cell's node sat 50 mV below a
split one (the next switch adds its drop on the split side), so the cell gave 0.1% more current
when full and the step into every new cell was 3% of an LSB large at typical. The full-on switches
are now w=4.8 l=1, three quarters of the divider's W/L, which brings that step within 1.5% of an
LSB at typical. A divider of w=8 units with matching full-on switches was tried first and made the
step 6.7% large, and it left the divider close to triode at the slow corner, where the steps
inside a cell then sloped by 4% from first to last.

## 12. Bench steps rounded to 1 nA

The first sweep printed i(vfix) with echo, which keeps six digits. At 0.33 mA that rounds to 1 nA,
about 5% of an LSB at the 400 MHz band, and produced false steps of 0.95 and 1.04 LSB. The bench
now decodes the fine code from one swept source, walks all 1024 codes in a single dc sweep and
writes the currents less their value at code 0 with wrdata. This also brought a run from about
65 s to under 40 s.

## 13. Span under-read by short transients

At the slow corner a transient of 8 periods after 6 ns read the span at the 800 MHz band as 5.49%
against 5.11% from 32 periods after 15 ns, because vband_p, loaded by the cell and proportional
gates, was still recovering from the start-up kick. The settle time is now 15 ns at the 800 MHz
band and 20 ns at the 400 MHz band. The sweep also holds vring, while the ring source loses
current as vring rises, so alpha times the swept current read the span 10% low at the slow corner.
The bench therefore scales the swept steps to the measured frequency span, and prints the
alpha-based span as span_dc_pct for comparison.

## 14. Band search failed at the slow corner

The 400 MHz band search at the slow corner found no eight periods in 40 ns at code 40, because
the fixture used 0.5 uA per unit at every corner. The fixture now takes the coarse DAC's unit
current at each corner (0.504, 0.667 and 0.380 uA at typical, slow and fast), and the two search
points are timed over three periods only.

## 15. Results

The fine DAC figures below are from the schematic with wire loads, each from one run of
`SIGNOFF_CORNER=<corner> SIGNOFF_SEED=<seed> python3 bench/finedac.py` (seed 0 is the nominal
circuit). The proportional unit is f(bb high) - f(bb low) at one unit over 32 periods, and the
steps are the dc sweep scaled to the measured span.

| Corner | Band code, 800 MHz | alpha, 800 / 400 MHz | Span, 800 / 400 MHz (%) | Step, min / max (%) | Proportional unit (%, LSB) |
|---|---|---|---|---|---|
| typical | 221 | 0.682 / 0.752 | 5.18 / 5.13 | 0.00501 / 0.00513 | 0.0253, 5.00 |
| slow    | 188 | 0.649 / 0.726 | 5.16 / 4.72 | 0.00398 / 0.00509 | 0.0228, 4.52 |
| fast    | 274 | 0.711 / 0.772 | 5.46 / 5.48 | 0.00533 / 0.00539 | 0.0263, 4.93 |

Seeds 1 to 20 at typical were run with a proportional unit of l=7.5 before it was set to 7.8.
Seed 11 was run again with l=7.8 and gave the same fine DAC figures to three digits, because the
proportional sources follow the fine DAC in the netlist and take their mismatch samples last. The
table below summarises the twenty seeds.

| Figure, worst over seeds 1 to 20 | Value | Seed |
|---|---|---|
| Smallest step | 0.00434% | 8 |
| Largest step | 0.00578% | 11 |
| Smallest span (400 MHz band) | 5.03% | 4 |
| Proportional unit with l=7.5, range | 0.0251 to 0.0269% | |

Seed 11 is the only one above 0.0056%. Its largest step is where the fraction passes from 15 to
16, so it comes from the divider bits rather than the cells. The other nineteen seeds stay at or
below 0.00557%. A run takes 35 to 50 s.

The coarse range was run in a standalone deck holding baton_bias, baton_coarse_dac,
baton_dco_core and baton_level, with fine code 512 and the proportional switch off, measured on
ring_out over 8 periods after 12 ns.

| Condition | f(code 0) (MHz) | f(code 511) (MHz) | Core current at code 511 (mA) |
|---|---|---|---|
| tt, 1.80 V, 27 C   | 312 | 1252 | 1.66 |
| ss, 1.71 V, 125 C  | 354 | 1304 | 2.14 |
| ff, 1.89 V, -40 C  | 266 | 1147 | 1.27 |
| ss, 1.71 V, -40 C  | 260 | 1125 | 1.32 |
| ff, 1.71 V, 125 C  | 323 | 1234 | 1.86 |

Both crossing targets are met (f(511) of at least 880 MHz at ss, 1.71 V, -40 C and f(0) of at most
375 MHz at ff, 1.71 V, 125 C), so the ring mirror ratio is unchanged. The core draws 0.85 mA into
vring at 800 MHz at typical. Started from the dc operating point with `.ic v(ring_out)=0`, the
dco_clk period is within 0.003% of its final value after 30 ns at 811 MHz at typical and at
358 MHz at ss, 1.71 V, -40 C, so a settle time of 60 ns is enough.

## 16. Sign-off run of the fine DAC

In the sign-off run on a clean clone (`finedac` bench, 30 samples at typical with the tool's own
seeds), sample 2 gave a largest step of 0.00606%, just over the 0.006% limit, again where the
fraction passes from 15 to 16. The other 29 samples and the smallest step (0.00431%, sample 19)
are within limits. Two sizings of the divider have been tried so far (the first pass, and units of
w=4 l=20 with a trial at w=8 that was worse). The miss stands in `signoff/pending`. Moving the
divider branches out of weak inversion, with a higher current density per unit, is the next step.

## 17. Phase kick at a cell hand-over

When the fine code crossed 511 to 512 in the first transistor loop, the sampled phase error
jumped by 40 to 50 ps in one reference cycle. The cause is the idle cell. A cell that is neither
full nor split has no path for its current, so its node floats up to vdd and its source sits in
triode with no drain voltage. When the cell becomes the split cell, its node falls to split and
the source enters saturation, which removes about a third of its channel charge from the gate
line. With the cells on vband_p, that charge was absorbed by the band diode, and the ring source
(44 units against the diode's 8) copied the disturbance 5.5 times into vring. The reverse step
puts the charge back with the opposite sign.

Three runs at typical (a ring transient of the core with its fine pins driven through kit
inverters) separated the candidates. With vband_p held by an ideal source the kick fell from
42 ps to under 1 ps. With ideal clamps that held every idle node at 0.9 V it also fell to about
1 ps. The split node's slow settling (a time constant near 200 ns) carries no charge into vring
at 511 to 512, because every divider branch is dumped at code 512.

A clamp for each idle cell needs a third switch in 31 cells, 162 devices against the limit of
150. The cells were instead moved to a gate line of their own (vband_cells). A copy of eight
cells on vband_p feeds an nfet mirror of 1:5 into a diode of 40 cells, so the charge of a cell
hand-over lands on that diode, and only the full cells see it, at a share set by the diode's
size. The copy is of the cells' own geometry, so the cells still track the ring source between
the bands as in section 8. The mirror is long (l=8) because its mismatch moves the whole span;
with l=2 and a copy of four cells, seed 12 of a first pass (stopped after twelve seeds) gave a
span 6% above nominal and a largest step of 0.00576%.

A second part remained when a divider bit turns on. A dumped branch node sits at the Vsg of its
dump switch, about 0.72 V at typical, and rises to vring (0.83 V) when the bit is switched to
vring, drawing its charge from vring. The step from 512 to 511 turns every bit on, which cost
about 12 ps of lag at typical. The dump switches are now high-Vt devices, so a dumped node sits
near vring at the 800 MHz band at typical. At the slow corner, where vring is 0.89 V, the lag at
512 to 511 shows that the node still sits below vring, and that part is what the hand-over
figure of the slow corner holds.

The hand-over figures below are from the finedac bench (schematic, nominal circuit, 800 MHz
band), in ps of phase at the DCO output, with a lead counted positive.

| Core | Corner | 511 to 512 | 512 to 511 | 510/514 toggle | handover_ps | Run |
|---|---|---|---|---|---|---|
| before (131 devices) | slow | 40.5 | -73.7 | -57.9 | 73.7 | bench, slow |
| cells on their own gate line | slow | 3.6 | -19.2 | -27.6 | 27.6 | bench, slow |
| final (147 devices) | typical | 3.5 | -0.7 | 4.8 | 4.8 | bench, typical |
| final (147 devices) | slow | 4.2 | -22.8 | -33.2 | 33.2 | bench, slow |
| final (147 devices) | fast | 2.8 | 2.8 | 9.3 | 9.3 | bench, fast |

Before the change, a ring transient of the core at typical (the same fixture, read the same way)
gave a lead of 42 ps at 511 to 512 and a lag of 54 ps at 512 to 511. The limit of the project's
own row fine_handover is 5 ps. The slow and fast corners still miss it through the branch
charge, with opposite signs, because the high-Vt dump switch balances the branch node against
vring only near the typical corner (its threshold falls at 125 C while vring rises).
Holding a dumped node near vring at every corner needs either a dump node that follows vring or
a cascode on each branch whose gate follows vring, which the headroom between split and vring
at the slow corner does not yet allow.

## 18. Hand-over measurement

The finedac bench runs one transient of the core at its 800 MHz band after the static curve,
on the nominal circuit only, because the kick comes from charge and not from matching. The
mismatch samples skip it. The changing fine pins are driven through kit inverters from smooth
steps, because a pwl corner at a switching time stalled the time step. The operating point is
solved with vring held at its running level, which is released before the ring starts, so
that the split node starts near its final voltage. The holds are listed in the table below.

| From (ns) | Code | Purpose |
|---|---|---|
| 0 | 511 | settle, period fitted over 30 to 60 ns |
| 60 | 512 | hand-over up |
| 160 | 511 | hand-over down |
| 260, 280, 300, 320 | 514, 510, 514, 510 | toggle about 512 every reference period |

The ideal DCO keeps the fitted period and steps its frequency at each change by the ratio that
the static curve (the DC sweep scaled to the measured span) gives for the new code. The excess
of each kind is sampled at the last DCO edge before each reference edge, for four reference
cycles after the kind's last change, relative to its value before the first change, and the
largest is kept with its sign. handover_ps is the largest magnitude over the kinds. With the
final core a corner run of the bench took 111 to 151 s of CPU, hand-over included, and a
mismatch sample 155 s on average, with other simulations sharing the machine, so the bench is
over its aim of about one CPU minute a run.

The same start was given to the static transients. Without it the split node was still
settling when the span was read, and at the slow corner the span at the 800 MHz band read 5.22%
against 4.74% with vring held for the operating point (core before these changes, schematic, bench at slow).
The span at the 400 MHz band moved from 4.79% to 4.75%.

## 19. Divider mismatch, third attempt

Two sizings of the divider are recorded in sections 10 and 16. The third stacks three units of
w=4 l=20 in series for each unit of the divider, so every weight has three times the gate area
at the longest length that the kit's model bins allow (l=20 um; the bins that reach l=100 um
are not in the model set that the benches load). The branch node still carries the drain of a
single unit, so the branch charge of section 17 does not grow. The stack has a third of the
unit's W/L, which should raise split by about 40 mV (not measured). The full-on switches stay at
w=4.8 l=1.

Three sizings tried before it failed. Twice or three times the units in parallel, with the
full-on switches widened to keep their ratio, spread the steps at the slow corner's 800 MHz band
to 0.0037 to 0.0058% and 0.0033 to 0.0075% (bench before the change of section 18). Units of
l=40 are outside the model bins. Stacks of three with full-on switches of l=2.9, to keep three quarters of the divider's W/L, left the full cells short, and
the step into a new cell fell to 0.68 LSB at the slow corner's 400 MHz band.

The table below gives the 30 samples at typical (seeds 1 to 30, the kit's mismatch models),
each from one run of the finedac bench with the final core. A run of `signoff sim
signoff/baton.toml finedac --corner typical`, stopped after its first eight samples, gave the
same largest and smallest steps as seeds 1 to 8 to six digits, so the seeds are the tool's own.

| Figure, worst over seeds 1 to 30 | Value | Seed |
|---|---|---|
| Largest step | 0.00557% | 8 |
| Smallest step | 0.00458% | 15 |
| Smallest span | 5.00% | 22 |

The largest step of seed 8 (1.11 LSB at the 400 MHz band) is again the passage of the fraction
from 15 to 16, so the divider still sets the worst sample, but with 0.00043% in hand against the
limit of 0.006% where the sign-off run left none. A mismatch sample of the bench took 155 s of CPU on average, with other simulations
sharing the machine.

## 20. Results of the final core

The fine DAC figures below are from one run of the finedac bench at each corner with the final
core (schematic, nominal circuit). The bench was run directly, with headers that hold the same
kit sections as the sign-off tool's, not through the tool.

| Corner | Band code, 800 / 400 MHz | alpha, 800 / 400 MHz | Span, 800 / 400 MHz (%) | Step, min / max (%) | Proportional unit (LSB) |
|---|---|---|---|---|---|
| typical | 221 / 34 | 0.682 / 0.752 | 5.07 / 5.14 | 0.00495 / 0.00519 | 5.01 |
| slow    | 189 / 18 | 0.649 / 0.725 | 4.71 / 4.76 | 0.00329 / 0.00470 | 5.02 |
| fast    | 273 / 59 | 0.710 / 0.773 | 5.38 / 5.42 | 0.00526 / 0.00544 | 4.81 |

The dco bench was run once at each corner with the final core in the same way (schematic, whole
DCO chain). Its figures are given in the table below, with the proportional unit taken as
prop_step_pct over the 800 MHz band's span divided by 1023.

| Corner | f(0) (MHz) | f(511) (MHz) | Coarse step (%) | Fine span (%) | Fine step (%) | Divider margin (%) | Proportional unit (LSB) |
|---|---|---|---|---|---|---|---|
| typical | 312.5 | 1251.6 | 0.667 | 5.21 | 0.00538 | 152.7 | 4.88 |
| slow    | 303.0 | 1155.7 | 0.612 | 4.82 | 0.00486 | 105.6 | 4.94 |
| fast    | 318.6 | 1331.9 | 0.713 | 5.54 | 0.00565 | 200.0 | 5.05 |

The fine span of the slow corner's 400 MHz band is 4.88% in the dco bench. At the fast corner
the divider passed every trial, so 200% is a lower bound. The core draws the copy and the cell
diode's current on top of its earlier budget, about 0.1 mA at the 800 MHz band at typical.

## 21. Drift in the loop deck

In the sign-off run on a clean clone the loop bench's in-lock runs read the DCO 6 to 10 LSB
away from the frequency that their probe had corrected to, and the loop could not hold its
phase (loop design notes, section 8). In the loop deck the DCO keeps drifting for over a
microsecond after the band preset. The same core with ideal pin sources settles within 100 ns of
a fine code change, and within about 200 ns of a band step from 256 to 215, after which it moves
by under one LSB in 1.6 µs. The fine cells' own gate line settled to 60 µV by 400 ns in that run,
so it is not the slow node. The cause lies in what the loop deck adds (kit inverters on the
pins, bb held high with the proportional unit on, the divider's load) and has not been found.

## 22. Cause of the drift: the split node's start state

The slow node is the split node and the divider stack below it, not the gate lines. The
co-simulated logic posts its first outputs 10 ps after the operating point, where every bridge
output is low, so the loop deck solved its operating point with all band pins high and no
fine cell in split. Three runs of the DCO chain with ideal pin sources show it (typical,
schematic, scripts outside the repository, run outside signoff and so without its ngspice
compatibility mode, which moves the chain's frequency by about 0.08%):

| Start | split at 0 | split at 1.5 µs | Frequency, 400 ns to 1.5 µs |
|---|---|---|---|
| pins at vdd/2 until 1 ns, then band 256 and fine 512, band 215 and fine 516 at 220 ns | 1.69 V | 1.35 V | 801.23 to 800.15 MHz, still falling |
| pins at band 256 and fine 512 from the operating point, the same step at 220 ns | 1.31 V | 1.30 V | 799.957 to 799.932 MHz |
| bias disabled at the operating point, enabled at 20 ns, band 256 and fine 512 held | 0.86 V | 1.23 V (1.28 V at 3.8 µs) | 872.28 MHz, within 0.01 MHz from 400 ns |

The divider's 96 series units of 4/20 µm (about 64 pF of gate oxide at 8.4 fF/µm²) hang on
split and its inner nodes, and they are charged or discharged only by the split cell's
current, so the node takes microseconds to reach its operating point. While it moves, the
stack's charge flows through every branch whose bit is on into vring: with fine 516 (bit 2
on) the frequency fell by 1.1 MHz (about 27 LSB) in a microsecond. At fine codes that are a
multiple of 32 every branch dumps to vss and the frequency does not move, which is why the
third run holds its frequency while split is still 80 mV from its operating point.

Fix in the bench: each loop deck is solved with every pin at the level that the logic drives
in reset, read from a short run of the logic alone (`reset_levels` in the co-simulation
netlist), as `.ic` values on the inverter outputs. A real reset holds those levels for far
longer than the bench's 40 ns, so this is the state the loop starts from on silicon too.
The decks now start from the levels after the preset writes instead (loop design notes,
section 13).

Open in the core: after the bias is enabled (power-up or leaving power-down), split needs more
than 4 µs to settle, and any fine code with its low bits set then takes part of the
recharge from the ring. The band search runs at fine 512 and sees none of it; the loop's
integral would have to follow the rest. No closed-loop start from a disabled bias has been
run, so its effect on the lock time is not known (`split-startup` in `signoff/pending`).

## 23. Bench run time

The dco and finedac benches were profiled deck by deck after a CI run overran its limit. The
figures below are CPU seconds from `signoff sim` runs at one corner (schematic), with other
simulations sharing the machine, so single runs vary by up to a third. Old and new code were
run side by side where a figure is given as a pair.

In the sign-off tool's HSPICE mode ngspice solves every point of a DC sweep from its own start,
at 27 to 40 Newton iterations a point. The finedac bench's two 1024-code sweeps therefore leave
the mode and return to it afterwards, which gives the same curve to 1e-4 LSB in a quarter of the
CPU. A mismatch sample now runs only what its rows read (band search, mid point, span and the
sweeps), so it no longer prints alpha or the proportional unit. A sample took 152 to 174 s
before and 57 to 63 s after, and a corner run 92 to 140 s, most of it the hand-over transient,
which keeps its 20 ps step because its figure moves by up to 2 ps between 10 and 40 ps.

The dco bench took 805, 905 and 661 s (slow, typical, fast) before and 518, 563 and 406 s after.
The band current is read by one DC sweep with the ring held, in place of 512 operating points
(at fast a free ring took about 200 Newton iterations a code). Coarse runs stop one cycle after
their last measured edge, the divider search runs a trial's other ratios only once it is the
search's last pass, and the decks use KLU. Under KLU two thirds of the transient frequencies
match the default solver to 13 digits and the rest move by up to 1e-4, as much as a change of
2e-10 in one 5 fF load capacitor moves them, so 1e-4 is the resolution of one frequency point.
The proportional step at fast carries about 5% of that spread (0.02733% before, 0.02571% after).
The divider's top frequency and every row's verdict are unchanged.

The loop bench's characterisation uses the same frequency decks. Each run now lasts 34 cycles of
a lower bound on its frequency taken from the bands already measured, and a run that comes out
short is repeated at the old length. At slow it took 170 s against 436 s, with the same band,
fine code and fine curve.

## 24. Hand-over kick, third attempt

Sections 17 and 20 left the cell hand-over at 33.2 ps at slow and 9.3 ps at fast, from the
charge that a dumped branch node draws from vring when its bit turns on. Operating points at
slow showed why that corner is the hard one. The bottom unit of each weight runs at 0.22 V of
source-drain voltage against a Vdsat of 0.13 V, so it is only just saturated, and the drain of
the 16-unit branch holds 261 fF with its bit on. In transients with vring held by a source, the
branch nodes drew about 0.5 fC for each millivolt between a dumped node and vring at slow, 0.1 fC
at typical and 0.03 fC at fast.

The dump switches are now standard-Vt pfets like the on switches, and they drain to a node of
their own, `dump`, in place of vss. A native nfet follower with its gate on vring (xdump_follow)
holds the node up, and a sink of nine cells' current mirrored from cell_copy (xdump_sink) pulls
it down. The core has 149 devices. With every bit dumped, a branch node now sits 1.0, 9.0 and
11.7 mV above its bit-on level at slow, typical and fast, where the high-Vt switches left it 78 mV
below, 25 mV above and 58 mV above. Two trackers were tried first in operating points only and
dropped: a self-biased low-Vt inverter replica sat 0.2 to 0.57 V above vring, and an nfet diode
like cell_copy spread by 61 mV between corners.

The runs below are `signoff sim` runs of the finedac bench on the schematic, nominal circuit, in
a separate work tree. The figures are up, down and toggle, then handover_ps, in ps.

| Core | Typical | Slow | Fast |
|---|---|---|---|
| high-Vt dumps to vss (147 devices) | 3.51, -0.67, 4.83 (4.83) | 4.16, -22.77, -33.21 (33.21) | 2.84, 2.77, 9.32 (9.32) |
| follower of one finger, sink of 3 cells | 3.60, -1.84, 2.95 (3.60) | 4.47, -3.87, -2.63 (4.47) | 3.03, -1.53, 2.98 (3.03) |
| follower of one finger, sink of 4 cells | | 4.29, -5.86, -5.92 (5.92) | |
| follower of four fingers, sink of 9 cells, 8 fF of wire (149 devices) | 3.52, -1.94, 3.14 (3.52) | 4.16, -3.41, 2.59 (4.16) | 2.96, -1.52, 3.04 (3.04) |
| as the last, sink of 10 cells | | 4.17, -6.89, -6.42 (6.89) | |

The largest kind is now the cell hand-over from 511 to 512, which the change does not touch.
Thirty mismatch samples at typical gave a largest step of 0.005575% (seed 8) and a smallest of
0.004584%, against 0.00557% and 0.00458% before, and the dco bench met every row at the three
corners. The coarse step at typical read 0.679 against 0.667 in a run of the old core on the
same day, because code 31 moved from 399.964 to 400.000 MHz, within the 1e-4 resolution of a
frequency point, and so entered the 400 to 800 MHz window.

The slow corner leaves a narrow window. A sink of ten cells, about 10 mV lower, gave 6.9 ps, so
the dump node must stay within about -3.5 to +4 mV of vring there. The follower's threshold
mismatch is about 9 mV at one sigma by the kit's coefficient for four fingers, and the row
fine_handover runs on the nominal circuit only, so it does not see that spread. The native
device's threshold also moves by 35 to 80 mV between l=0.5 and l=0.55. More source-drain
headroom for the bottom units would widen the window. High-Vt bottom units cut the charge per
millivolt by about 40% with vring held but raise split by 39 mV; they were not taken further.

The same operating points showed the on switches near their threshold at fast, where a branch
node sits near 0.8 V with the gate at 0 V at -40 °C and the switch drops 43 mV. No row moved
with it, but it leaves little room if vring falls at that corner.

The follower does not hold at every crossing. At ff, 1.71 V, 125 °C the dump node sits 159 mV
above vring and the hand-over reaches 82.2 ps, against 25.9 ps with the high-Vt dumps (crossings
design notes, section 5.3). A dump node that follows vring over process and temperature needs a
tracker whose offset does not ride on a single device's threshold.


## 25. Copies counted in fingers of one device

The corners' build fed the cells from a copy of length 4.1 um on the band's gate line (length
0.5 um) and made the proportional units 7.8 um long on vband_p, so the cell and proportional
currents moved against the ring source with the threshold and mobility of other lengths. Every
copy is now a count of one device at each mirror, as listed below.

| Mirror | Device | Diode | Copies |
|---|---|---|---|
| band (vband_p) | pfet w=4 l=0.5 | xmband, 7 fingers (baton_coarse_dac) | ring source 44, cell copy 8 stacks of 2 |
| nfet (cell_copy) | nfet w=2 l=8 | xcopy_in, 36 fingers | cell line 81, dump sink 18, amplifier tail 1 |
| cells (vband_cells) | pfet w=0.7 l=4.1 | xcell_diode, 480 fingers | cells 6 each, proportional units 1 to 16 |

A cell is six fingers of w=0.7, the same gate area and W/L as the three fingers of w=1.4 that
it replaces, so that one finger is a sixth of a cell and serves as the proportional unit. The
unit is then 32/6 = 5.33 fine LSB by construction, against about 5.1 before.

The first copy was two band units in parallel. Thirty mismatch samples at typical (`signoff sim
signoff/baton.toml finedac --corner typical` on commit dec0643, schematic) then read spans at the
400 MHz band from -5.7% to +7.5% of the nominal, and the largest step reached 0.00607% (sample
20) against the 0.006% of fine_step_mismatch, a row that the corners' build met at 0.00557%.
A unit of w=4 l=0.5 carries about 7 uA at the typical 400 MHz band, near its threshold, where
its 2 um2 of gate leave a threshold mismatch of some percent of its current. Operating points of
twenty samples (tt with the kit's mismatch models, vring held, 400 MHz band, trial netlists)
gave the spread of the fine current against the ring current below.

| Copy | Gate area (band units) | Current (band units) | One sigma | Largest of twenty |
|---|---|---|---|---|
| 2 units in parallel | 2 | 2 | 3.05% | +7.1% |
| 8 units in parallel | 8 | 8 | 1.85% | +4.4% |
| 4 stacks of 2 | 8 | 1.8 | 1.92% | +3.6% |
| 8 stacks of 2 | 16 | 3.6 | 1.50% | +3.1% |
| corners' build (24 fingers of w=1.4 l=4.1) | | | 1.22% | +3.1% |

The copy is now eight stacks of two units, which costs one device (section 27). A stack is not
exactly half a unit, because its lower device sits above its own bulk, and the span over alpha
moves by 3.6% between the slow and fast corners with it (section 28), against 1% with the
parallel copy. xcopy_out has 81 fingers against 36 on xcopy_in, which centres the fine window.
A larger nfet mirror (twice the fingers on both sides) did not reduce the spread.

## 26. Dump node amplifier

Section 24 left the dump node at a native follower's threshold from vring, which moved from
-107 mV to +148 mV over the crossings. The follower stays as the low-impedance path for the
dumped current, and a five-transistor amplifier now drives its gate: an nfet pair (w=8 l=4, two
fingers each side) compares vring with the dump node over a pfet mirror (w=8 l=8), a tail of one
cell from the nfet mirror biases it, and an nfet of w=10 l=10 on the output (about 0.8 pF) sets
the loop's dominant pole. The sink carries eighteen cells, so that the dumped current (up to one
cell) moves the follower's gate-source voltage by little during a hand-over, before the loop
takes the step out. The terminal unit of the divider drains to the dump node as well, which keeps
at least 1/32 of a cell on it and gives every divider unit the same drain voltage.

The offset left is the pair's mismatch and a systematic part, because the output sits at
vring plus the follower's gate-source voltage and not at the mirror's diode voltage, against a
loop gain of a few hundred. Operating points with vring held at its running level (trial
netlist of the amplifier's final sizes, schematic) give the systematic part below, at fine
code 512.

| Condition | 800 MHz band (mV) | 400 MHz band (mV) |
|---|---|---|
| typical | -1.44 | +0.31 |
| slow | -2.04 | +0.54 |
| fast | -0.85 | +0.47 |
| ss, 1.71 V, -40 C | -3.80 | -1.82 |
| ff, 1.71 V, 125 C | +0.75 | +3.66 |

The finedac bench now prints the offset at code 512 (dump_offset_mv) and its largest value over
the codes (dump_offset_range_mv) from its DC sweep, in every run including the mismatch
samples. Its option `--dump-trim-mv X` puts a source of X mV in series with the amplifier's vring
input, which moves the dump node by X, so that a pair of runs gives the hand-over's sensitivity.
The option is for characterisation and is never used in sign-off.

The sensitivities below are from the finedac bench with the trim at +3 and -3 mV (800 MHz band,
schematic, nominal circuit, commit 50bce19, run directly as `python3 bench/finedac.py --800-only
--dump-trim-mv 3` and `-3` with the headers, cells and ngspice settings of the sign-off runs of
section 29), in ps of excess phase per mV of dump offset, and the largest as scripts/fine_mismatch.py
takes it from the two logs.

| Corner | up | down | toggle | Largest (ps/mV) |
|---|---|---|---|---|
| typical | 0.002 | 0.119 | 0.192 | 0.192 |
| slow | 0.003 | 0.529 | 1.067 | 1.067 |
| fast | 0.003 | 0.047 | 0.089 | 0.089 |

At slow the toggle is not linear in the offset: from -5.0 to -2.0 mV it moves by 1.52 ps/mV and
from -2.0 to +1.0 mV by 0.61 ps/mV. The up kind does not move, because it is
the cell hand-over of section 17 and every branch goes from vring to the dump node there.

Several trackers failed before this one, each in a trial netlist run through the finedac bench
at slow (schematic, nominal circuit) unless stated.

- An amplifier with an input pair of w=20 l=8 gave 4.34, -4.20 and 5.70 ps (up, down, toggle)
  against 4.40, -1.26 and 3.12 ps with the plain follower and the same core. The pair's gate
  sits on vring, and the pair's source follows the dump node whenever a hand-over moves it, so
  charge went into vring until the loop settled. A pair of w=4 l=4 gave 4.22, -2.79 and 4.58 ps.
- Without the output capacitor the loop oscillated, and the toggle read 914 ps.
- A pfet follower that sinks the dumped current needed over 1 V of source-gate voltage for
  35 uA (w=4 l=1, four fingers, typical), because the standard pfet's threshold is near -0.9 V
  at these currents, and the amplifier's output railed at vss.
- A low-Vt nfet follower needs its gate near 1.6 V at ss, 1.71 V, -40 C, where the mirror left
  saturation, and the offset reached -6 to -19 mV there (operating points only).
- A replica pair of 5 V natives (one diode-connected into vring, one follower, no loop) held the
  dump node within -1.0 to +2.7 mV at every corner and crossing, but its follower of 20 fingers
  coupled each move of the dump node into the replica's gate and through it into vring. Up read
  4.12 ps at slow.
- A two-stage amplifier with a pfet pull-up matched to its mirror held the offset under 0.25 mV
  everywhere (operating points), but the pull-up's gate capacitance against the Miller capacitor
  left the dump node at a high impedance during a hand-over, and the toggle read 15.6 ps.

A cell diode of forty cells left the up kind at 4.3 ps at slow with the amplifier. The charge
that an idle cell releases when it turns into the split cell is about 20 fC at slow, and the
full cells pass on their share of it against the diode, so the diode now carries eighty cells,
which brought the up kind to 2.7 ps at slow. Note that this share grows with the number of full
cells, so a hand-over near the top of the fine range kicks about twice as hard as the one at 511
to 512 that the bench measures. No hand-over above code 512 has been run.

Every working loop on the dump node costs Newton iterations in the DC sweeps: with the branches
on the node, the finedac sweep of sixteen codes at the fast corner's 400 MHz band took 4926
iterations, and 305 with the branches moved to a separate node held at vring (trial decks).
Tighter or looser tolerances, KLU, gmin and the solver's iteration limits did not change this.
The finedac bench's static deck takes 83, 39 and 158 s of CPU at typical, slow and fast, against
48, 42 and 69 s for the corners' build in runs of the same day (finedac bench through `signoff
sim`, schematic).

## 27. Device ledger

The core holds 150 devices, counted as instances of the subcircuit with m counting once. The
ledger below gives them by function before and after the changes of sections 25 and 26.

| Function | Corners' build | This build |
|---|---|---|
| Ring supply (source, vring capacitor) | 2 | 2 |
| Ring | 6 | 6 |
| Cell gate line (copy, nfet diode and output, cell diode) | 4 | 5 |
| Unary cells (32 sources, 31 full switches, 32 next switches) | 95 | 95 |
| Divider units | 18 | 12 |
| Divider switches | 10 | 10 |
| Dump node (follower and sink, then amplifier) | 2 | 8 |
| Proportional switch (5 sources, 5 enables, steering pair) | 12 | 12 |
| Total | 149 | 150 |

The six devices of the amplifier (tail, pair, mirror, output capacitor) are paid for by the
divider, whose stacks of three units of w=4 l=20 became stacks of two units of w=6 l=20. The gate
area of every weight, and with it the matching in weak inversion, is unchanged, the bottom unit
of each branch has 1.5 times the drain area, and split sits about 65 mV lower at slow. With the
same amplifier the two divider forms gave 4.34, -4.20, 5.70 ps and 4.42, -4.76, 6.15 ps at slow
(trial netlists). The second device of the cell copy's stack takes the one device that the
corners' build left free, so the drawn core has none in hand. The proportional units moved from
five sources of their own length to fingers of the cell device at no cost in count.

## 28. Fine window and proportional unit

With counted copies the span follows alpha, and the fine current is set for the window of the
plan: the smallest span is at the slow corner's 800 MHz band and the largest step at the fast
corner's 400 MHz band. The terminal unit on the dump node took the step into a new cell from
3.1% to 1.1% of an LSB above the others at fast (trial netlists). Span over alpha, in % of
frequency, reads 7.05, 7.18 and 6.91 at the 800 MHz band and 7.11, 7.25 and 6.93 at the 400 MHz
band at typical, slow and fast (finedac bench, section 29), so the stacked copy gives the fast
corner about 4% less fine current than the slow one. The smallest span is then 4.652% at slow,
1.1% inside fine_span, and the largest nominal step 0.00526% at fast, 12% inside fine_step. The
step keeps the larger share because it must also hold the samples' spread (section 30).

The proportional unit is one finger of the cell device: 5.29, 5.33 and 5.23 LSB at typical, slow
and fast by the finedac bench, and 5.23, 5.22 and 5.01 LSB by the dco bench, where it is now printed
as prop_lsb beside prop_step_pct (section 29). The loop's gains take the
unit from the characterisation, so the change from about 5.1 LSB needs no other edit.

## 29. Results of the repaired core

The fine DAC figures below are from one `signoff sim signoff/baton.toml finedac --corner
<corner> --samples 0` run at each corner on commit 50bce19 (schematic, nominal circuit), with
the band diode of seven fingers and 78 always-on units (extraction notes, section 9).

| Corner | Band code, 800 / 400 MHz | alpha, 800 / 400 MHz | Span, 800 / 400 MHz (%) | Step, min / max (%) | Proportional unit (LSB) | Dump offset (mV) |
|---|---|---|---|---|---|---|
| typical | 186 / 22 | 0.681 / 0.749 | 4.800 / 5.324 | 0.00469 / 0.00525 | 5.29 | -1.44 |
| slow    | 156 / 7  | 0.648 / 0.724 | 4.652 / 5.250 | 0.00375 / 0.00518 | 5.33 | -2.02 |
| fast    | 232 / 44 | 0.709 / 0.769 | 4.901 / 5.328 | 0.00479 / 0.00526 | 5.23 | -0.84 |

The hand-over figures of the same runs are given below, in ps, with a lead counted positive.

| Corner | 511 to 512 | 512 to 511 | 510/514 toggle | handover_ps (row fine_handover, at most 5) |
|---|---|---|---|---|
| typical | 1.05 | -1.92 | -2.25 | 2.25 |
| slow    | 2.65 | -2.76 | 1.94  | 2.76 |
| fast    | 1.13 | -1.55 | -2.35 | 2.35 |

The dco bench was run once at each corner in the same way (`signoff sim signoff/baton.toml dco
--corner <corner>`, commit 50bce19, schematic), and every row of the DCO holds, as given below.

| Corner | f(0) (MHz) | f(511) (MHz) | Coarse step (%) | Fine span (%) | Fine step (%) | Divider margin (%) | Proportional unit (%, LSB) |
|---|---|---|---|---|---|---|---|
| typical | 339.7 | 1352.1 | 0.764 | 4.925 | 0.00543 | 135.9 | 0.0252, 5.23 |
| slow    | 329.3 | 1243.3 | 0.701 | 4.762 | 0.00538 | 92.0  | 0.0243, 5.22 |
| fast    | 346.4 | 1442.4 | 0.811 | 5.033 | 0.00544 | 189.9 | 0.0246, 5.01 |

The coarse step is larger than before (0.667% at typical), because the band for 400 MHz now lies
at a lower code, 19 at typical, where one unit is a larger share of the band current. The dco
bench's fine step is the step over the frequency at its own code, so its largest lies at the
first cell boundary, and it reads above the finedac bench's step, which is taken over the
band's middle frequency. The fine DAC with the copy of two parallel units (commit dec0643) gave
hand-overs of 2.41, 3.41 and 2.56 ps and the same rows within 0.2% of the span, so the figures of
section 26 that were taken on that commit hold for this one too.

## 30. Mismatch at typical and the worst corner

The thirty mismatch samples of `signoff sim signoff/baton.toml finedac --corner typical -j 1`
(commit 50bce19, schematic, the tool's own seeds) gave the figures below.

| Figure | Least | Greatest | Sample | Row |
|---|---|---|---|---|
| Largest step (%) | 0.005297 | 0.005713 | 12 | fine_step_mismatch, at most 0.006 |
| Smallest step (%) | 0.004245 | 0.004654 | 10 | fine_monotonic, at least 0 |
| Span at the 400 MHz band (%) | 5.202 | 5.503 | | |
| Dump offset at code 512 (mV) | -3.197 | +0.045 | | |

The span's spread is 1.48% at one sigma and the dump offset's 0.82 mV, about a mean of -1.33 mV
against the nominal -1.44 mV.

The samples run at typical, where the step has most room, so the worst corner under mismatch is
estimated by scripts/fine_mismatch.py from the logs of the nominal runs of section 29 and of the
thirty samples, and recorded here rather than printed by the bench, because benches share no
results and the bench would otherwise run three nominal corners in every sample. The estimate is
the worst corner's nominal largest step plus the samples' largest rise over the typical nominal
(a sample below the nominal does not lower it). For the hand-over, the samples' largest offset
from the nominal offset is multiplied by the largest sensitivity over the corners (section 26)
and added to the nominal hand-over at typical. The command was

```
python3 scripts/fine_mismatch.py estimate --typical <typical log> --slow <slow log> \
  --fast <fast log> --samples <thirty sample logs> --ps-per-mv <largest sensitivity>
```

The figures below came out, with 1.067 ps/mV as the largest sensitivity.

| Figure | Value | Limit | Margin |
|---|---|---|---|
| Samples' largest rise of the step over the typical nominal (%) | 0.000460 | | |
| Largest step at the worst corner (fast) under mismatch (%) | 0.005725 | 0.006 | 0.000275 |
| Samples' largest offset from the nominal (mV) | 1.76 | | |
| Hand-over under mismatch at typical (ps) | 4.13 | 5 | 0.87 |

The hand-over estimate uses the slow corner's sensitivity with the typical spread, which is
about five times the typical one, so it is pessimistic at typical. At slow itself the samples'
spread would move the toggle by at most about 2.7 ps on the steep side (1.76 mV at 1.52 ps/mV),
from the nominal 1.94 ps to -0.7 ps, and the down kind by 0.9 ps to -3.7 ps. No transient was
run on a mismatch sample.

## 31. Crossings and bench run time

The repaired core holds the fine window at all four crossings, and the cell hand-over misses
5 ps at slow_cold (7.35 ps) and fast_hot (7.15 ps), where the excess phase drifts between the
changes (crossings notes, section 7). Both misses stand in `signoff/pending` as
crossing-handover.

The CPU seconds of the runs of sections 29 and 30 are given below (`signoff sim`, one ngspice
thread a run, other simulations sharing the machine).

| Bench | typical | slow | fast | Aim |
|---|---|---|---|---|
| finedac, nominal (static deck and hand-over) | 123 (83 + 40) | 82 (39 + 43) | 193 (158 + 35) | about 60 |
| finedac, mismatch sample at typical (mean of 30, range) | 59 (38 to 85) | | | about 60 |
| dco | 372 | 265 | 418 | 360 |

The thirty samples took 1760 s of CPU together. The finedac bench's static deck is the part
that grew, through the dump amplifier's iterations in the DC sweeps (section 26), most at the
fast corner.

## 32. Core bench for the drawn block

The drawn core is judged alone by the `core` bench (`bench/core.py`) of the configuration
`signoff/baton_dco_core.toml`, which prints `fine_span_pct` for the row core_fine_span. The bench
takes baton_dco_core only from the netlist that the sign-off tool hands it, which is the
schematic until the layout key is set and the capacitance extraction afterwards. It fails when
that netlist is missing or its ports differ from the interface.

The core is placed in the fixture described below.

| Part | Fixture |
|---|---|
| vband_p | band diode of seven fingers of the band unit device, as in baton_coarse_dac, fed by an nfet copy (64 coarse DAC units, 1:1) of a current set by the bench, with a 30 fF kit capacitor for the wire |
| Band current | (78 + code) times the coarse DAC unit of the corner (0.504, 0.667 and 0.380 uA at typical, slow and fast), codes 0 to 511 |
| Fine, proportional and bb pins | each driven by a kit inverter (sky130_fd_sc_hd__inv_1) from the logic supply, proportional gain 0 and bb low |
| ring_out | baton_level, whose output carries 40 fF of kit capacitor for the prescaler and buffer gates |
| Start | ring_out at 0 V and vring at the level last measured, released after the operating point |

The band is searched at fine code 512 by a secant of log frequency against log band current,
starting at band code 200, until two adjacent codes bracket 800 MHz, and the nearer one is kept.
The search stops with a failure after six points, or when 800 MHz lies beyond the frequency of
code 0 or code 511. Each point is one transient, with a 10 ps step ceiling, and its frequency is
read from eight periods of ring_out rising through half of vring after 15 ns. Fine codes 0 and
1023 are then run at the chosen band, and the span is 100 (f(1023) - f(0)) / f(512).

The step ceiling was chosen from trial runs of the bench's decks at the slow corner (band code
158, schematic, the bench of commit b43ded9 with the step and window changed), whose spans are
given below.

| Step ceiling | 15 ns and 8 periods | 30 ns and 32 periods |
|---|---|---|
| 25 ps | 4.6445% | 4.6446% |
| 10 ps | 4.6499% | 4.6499% |
| 5 ps  | 4.6508% | |

The window is therefore long enough, and 10 ps reads within 0.001 points of 5 ps. The nfet copy
delivers 0.6 to 0.8% less than the set current, because its drain sits at vband_p and not at its
gate, so the search lands one or two codes above the finedac bench's.

The results below are from the schematic with wire loads, one `signoff sim
signoff/baton_dco_core.toml core --corner <corner>` run at each corner on commit b43ded9.

| Corner | Band code | Fixture current (uA) | f(0) / f(512) / f(1023) (MHz) | fine_span_pct (%) | Margin to core_fine_span (at least 4.6%) | Search points | CPU (s) |
|---|---|---|---|---|---|---|---|
| typical | 187 | 132.48 | 779.88 / 799.23 / 818.27 | 4.8038 | 0.204 | 3 | 36.2 |
| slow    | 158 | 156.46 | 781.58 / 800.36 / 818.81 | 4.6524 | 0.052 | 4 | 43.3 |
| fast    | 234 | 117.67 | 780.67 / 800.47 / 819.95 | 4.9063 | 0.306 | 3 | 34.2 |

These agree within 0.005 points with the finedac bench's spans at the 800 MHz band (section 29),
which has no level restorer on ring_out and ideal pin sources. The slow corner holds only 1.1% of
its value in hand, so the extraction's change to alpha decides the row. The figures after
extraction are not yet measured, because the layout does not exist yet.

## 33. Cell copy after extraction

The extracted core read a fine span of 4.614% at slow in the core bench (extraction notes,
section 10.5), 0.3% over core_fine_span, while the step under mismatch kept about 5% of its
limit. The cause is the 1% fall of α that the layout's capacitance brings at the 800 MHz band.
The nfet copy's input went from 36 to 35 fingers, so the cell line's 81 fingers carry 2.9%
more current, and the span rose to 4.738% at slow (extraction notes, section 10.6). The dump
sink, the amplifier tail and the proportional units follow the same line and rose with it.
