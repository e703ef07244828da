# Random-jitter budget design notes

## 1. Design

The noise bench (`python3 bench/noise.py`, bench `noise` of signoff/baton.toml) estimates the
random jitter of the 800 MHz output (N = 16) from 10 kHz to 25 MHz at the slow corner, the figure
`noise.rj_ps` of the rows random_jitter (at most 12 ps rms) and random_jitter_stretch (9 ps).
ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is
an estimate from simulated sensitivities and device noise. The bench takes the noise of every
device from `.noise` at its bias point in the running DCO, the DCO's sensitivity to each source
from transients, and applies the sum to the linearised loop. No jitter of a noiseless transient is
taken as random jitter. The bench prints every figure with the run that made it and the line that
the figure is such an estimate.

The DCO core is the capacitance extraction of the drawn block (make extracted), and the bias,
coarse DAC and level restorer are schematics with wire loads, as in every bench of the loop. The
chain is the DCO characterisation's (bench/baton_dco.py): bias, coarse DAC, core, level restorer
and output buffer into 0.5 pF, with the control pins held by bench sources.

## 2. Lock point and loop steps

The bench finds the lock point and the loop's steps itself, because benches share no results.
The decks are listed below, each with the `set num_threads=1` line.

| Deck | Content |
|---|---|
| band_search | frequency at band codes 220 and 300, fine code 512, bb toggling at one unit |
| fine_BAND | frequency at fine codes 0, 512 and 1023 of the band, bb toggling at one unit |
| prop_unit | one unit at the lock point, bb driven by the detector low, toggling, high, toggling and low (held and toggled unit) |
| isf | the ring's impulse sensitivity and current gain (section 4.1) |
| detector | the arbiter's timing per charge at its decision (section 11.2) |
| device_noise | `.noise` of the chain into vring, of the ring's devices and of the arbiter's (sections 3, 4.2 and 11.2) |

The band is interpolated in log f against log band current between the two search points, and
the fine curve is measured there. Where the curve's middle point puts a neighbouring band nearer
to 800 MHz, that band is measured instead, at most three times. The fine code for 800 MHz is
interpolated linearly on the fine curve, and the LSB is the slope of its segment there. The
proportional unit is read as the model bench reads it (model design notes, section 2.1), from one
transient with the states low, toggling, high, toggling and low, which gives the held (static)
unit and the toggled unit and cancels a linear drift.

The lock gear is read from the logic: PROP_UNITS and INTEGRAL_STEP of LOCK_GEAR in
rtl/baton_ctrl.sv, and the fraction bits from the slice of the accumulator that
rtl/baton_loop_filter.sv gives to the fine code. The lock gear switches one unit and moves the
accumulator by one quarter of an LSB a decision. Because the switch is on or off and the integral
carries its mean, one decision moves the phase by half the held unit, and the charge lost at each
rise of bb adds a difference term (section 11.1). The loop's steps a decision are defined as
follows:

- proportional step: half the held unit, as timing over one reference period (held unit over
  800 MHz, times 20 ns, over 2);
- difference step: a quarter of the rise loss, the held unit less the toggled unit as timing;
- integral step: a quarter of the LSB, as the change of that timing that one decision leaves for
  every later period.

## 3. Bias and DACs

The chain is biased at the lock point with vring held at its mean over four cycles of the free
ring in the isf run, and ring_out held at the same voltage, so that the ring rests in one state.
The current into the source that holds vring is the ring's supply current, and a current-controlled
voltage source reads it as the output of `.noise` from 1 Hz to 1 GHz, five points a decade. The
default sparse solver is used, because KLU breaks `.noise`. ngspice gives the contribution of
every device, and each is given to one source by its instance, as in the table below.

| Source | Devices |
|---|---|
| bias | every device of baton_bias |
| coarse DAC | every device of baton_coarse_dac but the band diode |
| band mirror | the band diode (xmband) and the ring source, the core's device with its gate on vband_p and its drain on vring |
| fine DAC | the cell gate line, unary cells, switches, current divider and dump amplifier of the core |
| proportional source | the five sources, enables and steering pair of the switch |

The noise is read with bb low and with bb high, and the two densities are averaged, because the
switch sends the proportional source into vring half the time in lock. The ring's own devices
also reach the held vring, and they are left out here and taken in section 4.

The current density is referred to frequency through the DCO's current gain, measured in the isf
run as the frequency change that a step of 5 µA into vring brings (section 4.1). A current source
into vring divides with the ring source's output resistance exactly as the devices' noise does,
so the gain applies to the noise read at the held node without correction.

## 4. Ring

### 4.1 Impulse sensitivity

The isf deck holds two equal chains in one transient at the lock point with bb low. One chain
(xkicked) takes the kicks and the current step, and the other (xfree) runs unkicked as the
reference. Both share every time step, so the numerical error of an edge cancels between them.
The time step is at most 1/100 of a DCO period. Each kick is a triangle of charge 5 fC, 20 ps at
its base, from a current source into ring1, ring2, ring_out or vring. The ring nodes hold about
0.5 pF and swing about 0.85 V, so a kick is near 1% of their charge.

The kicks start 25 ns after the start of the run, as listed below.

| Node | Kicks | Spacing (DCO cycles) |
|---|---|---|
| ring1, ring2, ring_out | 24 each | 3 + 1/24 |
| vring | 8 | 6 + 1/8 |

Each kick falls a further fraction of a cycle on, so the kicks of a node spread over one cycle. The
edges are where ring_out rises through half of vring, in each chain. A kick's delay is the lag of
the kicked chain behind the free one at the last edge before the next kick, less its lag at the
last edge before the kick, and its phase is read from the free chain's edges. The bench fails when
two neighbouring phases of a node's n kicks lie more than 2/n of a cycle apart, or when the
kicked chain gains or loses an edge. The largest change of the lag between the last two edges
read is printed as `isf_residue_ps`.

After the last kick, 5 µA is stepped into vring, and the slope of the lag from 10 ns to 30 ns
after the step gives the current gain. The mean of vring's sensitivity over the cycle must give
the same gain, and the ratio of the two is printed as `kick_gain_ratio`. The same deck run once
more with 2.5 fC kicks, at the same lock point and outside the sign-off tool, gave the mean and
rms sensitivity of every node within 4% of the 5 fC run.

### 4.2 Device noise over the cycle

The free chain's voltages on ring1, ring2, ring_out and vring are taken at 24 equal phases of its
last cycle before the first kick. The ring's six transistors are copied from the netlist that the
bench runs once for every phase, with their nodes held at that phase's voltages, and the drain
currents of the copies are summed into one output of `.noise`. The flicker density of a device
is its `.1overf` contribution, and the rest is its white density.

### 4.3 From device noise to timing

The sensitivities are delays per charge (ps/fC), and they are interpolated around the cycle onto
the 24 phases. An nfet's channel current leaves its drain node for vss, so its sensitivity is
that of the node, negated. A pfet's leaves vring for its drain node, so its sensitivity is that of
the node less that of vring. The noise of each device is treated as stationary noise whose
amplitude follows the cycle, which is the effective impulse sensitivity of "A general theory of
phase noise in electrical oscillators" (A. Hajimiri and T. H. Lee, IEEE Journal of Solid-State
Circuits, 1998), section "Cyclostationary Noise Sources". The density of the DCO's timing rate
dx/dt is then taken as follows:

- white noise: the cycle's mean of the squared sensitivity times the white density;
- flicker: the square of the cycle's mean of the sensitivity times the flicker amplitude;
- bias and DACs: the current density times the square of the current gain over 800 MHz.

The timing x of the free DCO has the density of dx/dt over (2πf)², and its phase noise is
L(f) = (2π · 800 MHz)² S_x(f) / 2.

## 5. Loop

### 5.1 Linearised loop

The loop is taken at the reference rate. The detector's decision on the error of period k switches
the unit from period k + 1 on (one reference cycle of latency), and the logic's accumulator moves
the fine code one period later, so its latency is two. With p, q and i the proportional,
difference and integral steps of section 2, the open-loop gain is

L(z) = K z⁻¹ ((p − q (1 − z⁻¹)) z⁻¹ + i z⁻² / (1 − z⁻¹)) / (1 − z⁻¹),

with K = √(2/π)/σ the small-signal gain of a sign detector whose input error has Gaussian spread
σ. The DCO's noise reaches the output through 1/(1 + L), the detector's own noise through
L/(1 + L), and the crossover is where |L| falls through 1. Two peaks are printed, that of
L/(1 + L), from the reference and the detector to the output (`peaking_db`), and that of
1/(1 + L), from the DCO to the output (`peaking_dco_db`).

Design-review finding DR12 takes a proportional step of 5 ps a reference period as the move of one
decision, and 12 ps rms at the detector then puts the crossover at 2.65 MHz, which tests/test_noise.py
checks. The switch's unit of 5 ps moves the phase by ±2.5 ps about lock, so the same σ puts the
real loop's crossover near 1.3 MHz.

### 5.2 Detector sigma

σ holds the random error that the DCO's and the detector's noise leave at the detector and the
limit cycle, in quadrature. The detector's gain comes from the spread of the error that it samples, whatever its
cause, and the limit cycle spreads the error about as much as noise of the same rms. With the
random part alone the gain would be set too high and the crossover too far out, which is the
fault of finding DR12. The limit cycle is the rms error of the noiseless loop, a recurrence of the
decisions with the same steps and latencies, and the accumulator's quarter steps truncated at the
DAC. It is taken as the rms over eight lock points a further eighth of an LSB apart.

The random part is the error's density, |1/(1 + L)|² times the sum of the free DCO's timing as
the reference samples it and the detector's own timing density, integrated from 1 Hz to 25 MHz. The sampled density is T²S(dx/dt)/(4 sin²(πfT)) with
T = 20 ns, which holds the aliases of the white noise above 25 MHz. σ is solved by bisection in
log σ until it equals the spread that it leaves, with a loop that would be unstable counted as a σ
too small. The search ends at a quarter of the reference period, where the detector's error would
wrap. Where no σ up to that point holds, the figures are taken there, `sigma_solved` is 0, and the
linearised loop does not hold lock.

### 5.3 Output jitter

The output's timing density is that of the free DCO times |1/(1 + L)|² and that of the
detector times |L/(1 + L)|², and rj_ps is the square root of its integral from 10 kHz to 25 MHz, each interval between grid points taken as a power
law. In terms of L(f), this is the rms jitter of the lecture notes on all-digital PLLs (D.-K. Jeong,
Integrated Systems Design Laboratory, Seoul National University), part "ADPLL noise and Verilog
simulation", section "RMS jitter calculation from phase noise". Each source's part and its share of
rj_ps squared are printed beside it.

### 5.4 Bang-bang recurrence

As a check of the linearisation, the bench runs the decisions' recurrence for 262,144 reference
periods with seeded noise of the same densities, shaped in frequency, and once without noise. The
switch moves the held unit in each period with bb high, less the rise loss in a period that
follows one with bb low, and the detector's noise is added to the error at each decision. The
noiseless run's jitter is taken out of the noisy run's in quadrature, and the rest is printed as
`rj_recurrence_ps`. `recurrence_slips` is 1 when the error passes half a reference period.

## 6. First run at the slow corner

The figures below are from `signoff sim signoff/baton.toml noise --corner slow` on commit 07401e7,
with the DCO core extracted and the other blocks schematic. Its lock point and steps come first.

| Figure | Value |
|---|---|
| Band, fine code | 259, 519 |
| Toggled unit | 190.95 kHz (0.0239%) |
| Proportional step a decision | 2.387 ps |
| LSB | 36.58 kHz, integral step 0.229 ps a decision |
| Current gain | 438.5 kHz/µA, from the vring kicks 1.004 times that |
| Ring supply current, vring | 1.175 mA, 0.927 V |
| Sensitivity of ring1, ring2, ring_out (mean, rms) | -0.297 and 0.476, -0.252 and 0.452, -0.297 and 0.477 ps/fC |
| Sensitivity of vring (mean) | -0.550 ps/fC |
| Largest lag change at the last edge read | 0.115 ps |
| Limit cycle at the detector | 2.60 ps rms (2.12 to 2.84 over the lock points) |

The budget's figures are given below.

| Figure | Value |
|---|---|
| rj_ps | 5193 ps, a bound (σ not solved) |
| σ, random part | 5000 ps (the quarter period), 5195 ps |
| Crossover, peaking | 48.1 kHz, 25.9 dB |
| rj_recurrence_ps | 5232 ps, with slips |

The share of each source in rj_ps squared is given below.

| Source | Part (ps) | Share (%) |
|---|---|---|
| bias | 5180.5 | 99.51 |
| coarse DAC | 256.0 | 0.243 |
| band mirror | 254.1 | 0.239 |
| ring, thermal | 24.9 | 0.0023 |
| ring, flicker | 18.6 | 0.0013 |
| fine DAC | 11.9 | 0.0005 |
| proportional source | 0.41 | 0.0000006 |

The free DCO's phase noise at the lock point is -17, -45, -71 and -99 dBc/Hz at 10 kHz, 100 kHz,
1 MHz and 10 MHz. doc/phase_noise_slow.png shows the output's phase noise by source from the same
run (`make noise`). The row random_jitter stands in signoff/pending.

## 7. Random jitter far over its limit: noise of the bias

**Cause.** The beta multiplier's flicker noise reaches the ring current unfiltered. Its core
devices are 1 µm by 1 µm (two fingers), and the current that they set is copied through the coarse
DAC and the band mirror into every current of the core, so the ring's supply current carries the
bias's relative noise. That noise is -100 dB/Hz at 1 kHz, -116 dB/Hz at 100 kHz and -123 dB/Hz at
1 MHz of the 1.175 mA, against -142 and -143 dB/Hz at 100 kHz from the coarse DAC and the band
mirror. Through the current gain, the bias alone moves the free DCO's frequency by 0.071% rms between
10 kHz and 1 MHz, three times the unit of 0.024%. No σ up to a quarter of the reference period
holds against the error that this leaves, and the recurrence with the same noise slips cycles, so
the loop would not hold lock at all with the bias as it is.

**Fix.** The bias's noise must be filtered before it reaches the coarse DAC's gate line, or made
far smaller. The bench finds the corner of a first-order low-pass on the bias source alone that
brings rj_ps to 12 ps: 58.6 kHz (`bias_pole_for_limit_khz`), which is 31 dB down at 2 MHz. With it
the estimate is 11.99 ps, σ 12.35 ps and the crossover 1.36 MHz, with the parts given below
(same run, computed from its densities, no circuit changed).

| Source | Part (ps) |
|---|---|
| coarse DAC | 8.58 |
| bias, filtered | 6.86 |
| band mirror | 4.57 |
| ring, thermal | 1.37 |
| fine DAC | 0.46 |
| ring, flicker | 0.16 |

The coarse DAC and the band mirror alone give 9.7 ps together, so the stretch row of 9 ps also
needs their noise filtered, for example by a low-pass on vband_p, which holds the bias, the coarse
DAC and the band diode but not the ring source. A filter on the DAC's gate line (about 20 pF of
gate) needs about 135 kΩ for 58.6 kHz. Its resistor adds 4kTR at the gates below the corner,
and its time constant of about 2.7 µs is longer than the start-up's 32 reference cycles (0.64 µs). Both belong to the
owners of baton_bias and baton_coarse_dac, and the budget must be run again on the repaired bias.

## 8. Not modelled

The estimate leaves out the sources below.

- The reference clock's own noise, which the loop would pass through its low-pass. The
  specification gives no reference noise.
- The gate noise of the arbiter's grant inverters and input buffers, which load its decision nodes
  and pins but carry no channel current into them.
- Noise on the supplies and the substrate.
- The noise of the level restorer, output buffer, divider and kit inverters, whose edge jitter is
  not accumulated by the DCO.
- The decisions' residue about the linear gain, which the Gaussian linearisation treats as white
  noise of 1 - 2/π of their variance. With the limit cycle in σ the residue is largely the limit
  cycle itself, which the row jitter_pp judges, so it is not added. The recurrence of section 5.4
  holds it, noise-driven part and all.
- The ripple of vring over the cycle (0.91 to 0.93 V) in the `.noise` of the bias and DACs, which
  is taken at the mean.
- Mismatch, the other corners and the crossings, and the fine DAC's hand-over kicks.

## 9. Corners and run time

signoff runs a bench only at the corners that its rows name, and both rows of `noise.rj_ps` name
the slow corner, so nothing runs at the typical and fast corners (`signoff sim signoff/baton.toml
noise` without `--corner` runs the slow corner alone). The run of section 6 took 209 s of CPU on
one ngspice thread a run, 208 s of it in ngspice, against a budget of 5 minutes. The table below
gives the decks' CPU, with other simulations sharing the machine.

| Deck | CPU (s) |
|---|---|
| band_search | 19.7 |
| fine_260, fine_259 | 16.7, 17.7 |
| prop_unit | 26.9 |
| isf | 125.2 |
| device_noise | 1.3 |

## 10. Run with the filtered bias

The bias now carries a low-pass of about 8 kHz on the coarse DAC's gate line (bias, coarse DAC
and output buffer notes, section 4). With it, 800 MHz at the slow corner lies within 0.01 code of
the midpoint between bands 259 and 260, the estimate from either band pointed at the other, and
the band search stopped after three tries without a figure. The bench now stops when it reaches a
band already measured and takes, of the bands measured, the one whose middle code lies nearest
800 MHz. The noise tables also held the resistors' contributions under the names
`onoise_r.PATH`, which the bench had not read, so no resistor's thermal noise was counted. They
are now read and given to the block that holds them. Both are covered by tests.

The figures below are from `signoff sim signoff/baton.toml noise --corner slow` on commit
d2d59c6, with the DCO core extracted and the other blocks schematic. The proportional unit is the
unit deck's toggled unit after its 16-period lead (model notes, section 6), 144.8 kHz against
190.95 kHz in the first run.

| Figure | Value |
|---|---|
| Band, fine code | 260, 492 |
| Toggled unit, step a decision | 144.8 kHz, 1.81 ps |
| LSB, integral step a decision | 37.34 kHz, 0.233 ps |
| rj_ps | 11.39 ps |
| σ (random part, limit cycle) | 11.64 ps (11.47, 1.95) |
| Crossover, peaking to the output, peaking from the DCO | 1.24 MHz, 5.4 dB, 4.5 dB |
| rj_recurrence_ps | 13.75 ps, no slips |
| CPU | 266 s |

The parts of rj_ps are given below.

| Source | Part (ps) | Share (%) |
|---|---|---|
| coarse DAC | 9.66 | 72.0 |
| band mirror | 5.16 | 20.5 |
| bias (filter resistor included) | 2.64 | 5.4 |
| ring, thermal | 1.56 | 1.9 |
| fine DAC | 0.51 | 0.2 |
| ring, flicker | 0.18 | 0.03 |
| proportional source | 0.02 | 0.0004 |

The row random_jitter is met by the linearised estimate with 0.6 ps in hand, and the stretch row
of 9 ps is missed. The bang-bang recurrence with the same noise gives 13.75 ps, 21% above the
linearised figure, because its decisions' residue adds to the error at the detector (section 8).
The specification takes the linearised loop as the basis of the estimate, so rj_ps stays the
linearised figure, and the recurrence is printed beside it. The coarse DAC's units and the band
mirror now set the budget. At 1 MHz the largest contributions are the units of bit 8 (56% of the
chain's density), the band diode (19%), the always-on units (17%) and the filter resistor (6%),
and the units' density falls by only a factor of 1.8 from 100 kHz to 1 MHz, so their part is
mostly the white noise of devices in weak inversion, which is set by the DAC's current and not by
its area. A trial outside the committed design, with the units and the bias's output diode at
twice the length and half the filter capacitor (same netlist otherwise, noise bench at slow),
gave 10.56 ps, the coarse DAC's part falling only from 9.66 to 9.16 ps, while the bias bench's
first start at ss, 1.71 V, 125 °C settled in 721 ns against its 700 ns deadline. It was not taken.
The stretch row needs the DAC's noise filtered, by a low-pass on vband_p that is bypassed through
every band search as the bias's filter is, or a larger DAC current with a smaller band mirror
ratio, at some cost in power.


## 11. Proportional gain, detector noise and both figures

Design-review finding R26 found the linearised estimate of section 10 optimistic, because the
proportional step was taken as half the toggled unit at every frequency. The bench now models the
switch with its held unit and the charge lost at each rise of bb, prints the recurrence beside the
linearised figure with the same switch, and adds the detector's own noise as a source.

### 11.1 Gain of the switch

The switch adds the held unit s (as timing over one reference period) in each period with bb
high. Each rise of bb first swings the node between the unit's source and the steering pair (model
design notes, section 2.1), and the charge for that swing is lost to the ring, r as timing at each
rise. The timing that the switch moves in period k is then

u(k) = s b(k) − r b(k) (1 − b(k−1)),

with b = 1 for bb high. A switch toggling at 25 MHz is high one period in two and rises once in
two, so its mean is (s − r)/2 and the toggled unit is t = s − r. The bench measures s and t in
the prop_unit deck and takes r = s − t.

With b = (1 + d)/2 for the decision d = ±1, the rise term is b(k)(1 − b(k−1)) =
(1 + d(k) − d(k−1) − d(k) d(k−1))/4. Its constant is carried by the integral path. The product
d(k) d(k−1) is even in the error, so for an error of zero mean and Gaussian spread it has no part
linear in the error and adds no gain. What is left is linear in the decisions,

u(k) = (s/2) d(k) − (r/4) (d(k) − d(k−1)),

which the sign detector's gain K turns into the proportional path of L(z) in section 5.1, with
p = s/2 and q = r/4:

P(z) = s/2 − (r/4) (1 − z⁻¹).

At low frequency P is half the held unit. At 25 MHz z⁻¹ = −1 and P = (s − r)/2 = t/2, half the
toggled unit, which is the step that the bench took at every frequency before. At the crossover
fT is small (0.035 at 1.77 MHz), |1 − z⁻¹| = 2 sin(πfT) is about 0.22, and P stays within 0.3% of
s/2. The recurrence of section 5.4 and the limit cycle of section 5.2 switch s and r in the same
way, and their drift is the toggling mean t/2, as at the lock point. tests/test_noise.py checks
that a held unit of 5 ps and a rise loss of 1.5 ps give 2.5 ps at low frequency and 1.75 ps at
25 MHz, and that a swapped difference term or a factor of 2 on either part fails.

### 11.2 Detector's own noise

ngspice has no periodic noise analysis, and a `.noise` of the arbiter held at one point of its
decision has no meaning, because there the cross-coupled pair sits at its unstable balance with a
loop gain above 1, and its bias moves within picoseconds. The arbiter's noise is therefore read as
the ring's is (section 4), as charge on its decision nodes over the time of the decision, referred
to its input through the decision's response to a skew of the pins. The decision of a copy of the
arbiter is read as won_ref less won_div at one instant while the latch still regenerates
linearly. A charge q on a node at time τ moves it by g(τ) q, and a skew Δ of the pins by a Δ, so
h(τ) = g(τ)/a is the node's timing per charge, a charge acting as that much skew. The slope a
holds the input edge's slope and the latch's gain together, which is the sampler's noise over its
regeneration divided by the input edge's slope, as simulated.

The detector deck holds, in one transient, copies of the arbiter with the loads on its pins: the
kit transistors with a drain, gate or source on ref_clk, div_clk, won_ref, won_div, stk_ref or
stk_div, and the capacitors among their nodes. The flops and the capture delay act after the
decision and are left out. Copies that kept the capture delay, or the whole detector, gave the
same h within 2%. Each pin is
driven by its own kit inv_2 with 4.5 fF of wire from a source with 100 ps edges, as in the
detector bench, so the balanced copy's pins cross together. The copies are listed below.

| Copies | Content |
|---|---|
| base | pins rising together |
| plus, minus | div_clk 0.1 ps late and early |
| k_won_ref_N, k_stk_ref_N | a kick of 0.0125 fC (10 ps base) at each of 22 instants 15 ps apart, −154 to +161 ps about the reference pin's crossing at slow |
| m_won_div_N, m_stk_div_N | the same kicks at three of those instants, as a check of the mirror |

The decision is read 375 ps after the sources' edge starts (251 ps after the pins cross at slow)
and the time step is at most 1 ps. The div side is taken as the mirror of the ref side, h(won_div)
= −h(won_ref) and h(stk_div) = −h(stk_ref). The bench fails when the skewed copies differ from a
straight line through the base by more than 5% of their spread, when the base lies more than two
skews from balance, when either end of the kicks reaches 15% of the peak, or when a mirror kick
misses by more than 5% of the peak. Run outside the sign-off tool with the bench's functions at
slow, a kick of twice the charge changed h by at most 1.1%, and a read at 330 ps with a 0.5 ps step
by at most 0.3%.

The arbiter's eight channel devices (the four of each side whose drain or source is a decision
node) are copied at each kick's bias point into the device_noise deck, with the base copy's
voltages held on every terminal and a source of its own on each drain, so a device between two
decision nodes gives its whole channel noise to the output. A device's current from drain to
source acts with h(source) − h(drain), with the supplies at zero. The white part of each density
S gives the decision's white timing variance

σ² = Σ over devices and kicks of (S/2) h² Δτ,

and the flicker, slow against the decision, gives the density (Σ h √S_flicker Δτ)² for each
device. The decisions' white error is a sampled white sequence of density 2σ²/f_ref. The sum is
added at the detector's input, reaches the output through L/(1 + L), widens σ through
|1/(1 + L)|², and enters the recurrence as an error added at each decision from its own seed.

### 11.3 Failures met

1. **Proportional gain taken at 25 MHz.** The toggled unit is the switch's step only at the Nyquist
   rate; near the crossover the gain is half the held unit, 35% higher at slow. The linearised
   figure of section 10 (11.39 ps) and its recurrence (13.76 ps) were both too high. Fixed by the
   model of section 11.1.
2. **A bias pole where none was needed.** bias_pole_for_limit_khz printed 25000 when the budget
   already met 12 ps, because the search returned its upper end. The bench now prints
   `bias_pole_needed` = 0 and no corner in that case, and a corner only when a filter is needed.
3. **Detector deck of 167 s.** The first deck held 39 copies of the whole detector over 2.2 ns at
   a 0.5 ps step. The copies are now the arbiter and its pin loads, the run starts 0.2 ns before the
   edge and ends at the read, the step is 1 ps and the solver KLU, which gives 53 copies in 7 to
   13 s of CPU.

The KLU solver was tried in the isf deck as well (working tree of commit a3e015a, `signoff sim
signoff/baton.toml noise --corner slow --out build/noise-3`). Every figure but the recurrence's
fifth digit was the same. The run shared the machine at a load average near 19, and against the
other decks' rise the isf deck's CPU fell by about 10% at most, within the spread that the load
gives, so it was not taken.

### 11.4 Run on the circuit without the band-line filter

The figures below are from `signoff sim signoff/baton.toml noise --corner slow --out
build/noise-2` on commit a3e015a, with the DCO core extracted and the other blocks schematic. The
coarse DAC carries no band-line filter yet.

| Figure | Value |
|---|---|
| Band, fine code | 260, 492 |
| Held and toggled unit | 197.0 and 145.7 kHz |
| Step a decision: low frequency, crossover, 25 MHz | 2.463, 2.456, 1.821 ps |
| Rise loss | 1.284 ps |
| rj_ps (linearised) | 8.79 ps |
| rj_recurrence_ps | 10.14 ps, no slips |
| σ (random part, limit cycle) | 9.31 ps (8.90, 2.71) |
| Crossover | 1.77 MHz |
| Peaking, reference and detector to output | 3.23 dB |
| Peaking, DCO to output | 3.39 dB |
| Detector: white timing a decision, its part of rj_ps | 0.148 ps, 0.079 ps |
| Detector: slope at the read, largest timing per charge | −1986 mV/ps, −7.42 ps/fC |
| bias_pole_needed | 0 |

The parts of rj_ps are given below.

| Source | Part (ps) | Share (%) |
|---|---|---|
| coarse DAC | 7.56 | 73.9 |
| band mirror | 3.92 | 19.9 |
| bias (filter resistor included) | 1.76 | 4.0 |
| ring, thermal | 1.24 | 2.0 |
| fine DAC | 0.39 | 0.2 |
| ring, flicker | 0.12 | 0.02 |
| detector | 0.079 | 0.008 |
| proportional source | 0.018 | 0.0004 |

The higher gain moves the crossover from 1.24 to 1.77 MHz and filters more of the DCO's noise,
while the limit cycle grows from 1.95 to 2.71 ps with the larger held unit. The linearised
estimate falls from 11.39 to 8.79 ps and meets both the row random_jitter and its stretch of 9 ps,
and the recurrence falls from 13.76 to 10.14 ps, 15% above it. Neither meets the plan's target of
4.5 ps, which needs the band-line filter. The arbiter's flicker density at 100 kHz (1.3e-33 s²/Hz)
is above its white density (8.8e-34 s²/Hz), but both are far below the DCO's, and the detector
adds 0.08 ps in quadrature.

The bench took 287.5 s of CPU, 285.8 s of it in ngspice, against its budget of 5 minutes, with
the machine's load average rising from about 1 to 19 during the run. The decks took the CPU below.

| Deck | CPU (s) |
|---|---|
| band_search | 20.2 |
| fine_260, fine_259 | 17.1, 17.3 |
| prop_unit | 75.5 |
| isf | 140.3 |
| detector | 12.6 |
| device_noise | 2.8 |

The same bench on commit 61bcf66 took 236.8 s (prop_unit 57.5 s, isf 120.9 s), so the held unit
and the detector add about 30 s at equal load. The KLU trial of section 11.3, under a load
average near 19, took 315 s, so the margin to 5 minutes depends on the machine's load.

### 11.5 Reading the noise with the filter in

The noise must be read with the band-line filter in, as in lock. chain_lines() holds band_hold low
through the chain's own source v_band_hold wherever baton_coarse_dac has a band_hold port, and
fails where no such source drives it. The `.noise` decks then read the filter's resistor and
capacitor with the other devices of baton_coarse_dac. `make noise` reruns the bench and redraws
doc/phase_noise_slow.png once the filter is in. Until then the plot script was checked on the run
of section 11.4 only, and doc/phase_noise_slow.png still shows an earlier run.
