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
| prop_unit | one unit at the lock point, bb driven by the detector low, toggling and low again (toggled unit) |
| isf | the ring's impulse sensitivity and current gain (section 4.1) |
| device_noise | `.noise` of the chain into vring and of the ring's devices (sections 3 and 4.2) |

The band is interpolated in log f against log band current between the two search points, and
the fine curve is measured there. Where the curve's middle point puts a neighbouring band nearer
to 800 MHz, that band is measured instead, at most three times. The fine code for 800 MHz is
interpolated linearly on the fine curve, and the LSB is the slope of its segment there. The
proportional unit is the toggled unit of the model bench (model design notes, section 2.1), read
from one transient with the states low, toggling and low, which cancels a linear drift as the
model bench's five states do.

The lock gear is read from the logic: PROP_UNITS and INTEGRAL_STEP of LOCK_GEAR in
rtl/baton_ctrl.sv, and the fraction bits from the slice of the accumulator that
rtl/baton_loop_filter.sv gives to the fine code. The lock gear switches one unit and moves the
accumulator by one quarter of an LSB a decision. Because the switch is on or off and the integral
carries its mean, one decision moves the phase by half the unit, so the loop's steps a decision
are defined as follows:

- proportional step: half the toggled unit, as timing over one reference period (toggled unit
  over 800 MHz, times 20 ns, over 2);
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
the fine code one period later, so its latency is two. With p and i the steps of section 2, the
open-loop gain is

L(z) = K z⁻¹ (p z⁻¹ + i z⁻² / (1 − z⁻¹)) / (1 − z⁻¹),

with K = √(2/π)/σ the small-signal gain of a sign detector whose input error has Gaussian spread
σ. The DCO's noise reaches the output through 1/(1 + L), and the crossover is where |L| falls
through 1. Two peaks are printed, that of L/(1 + L), from the reference to the output
(`peaking_db`), and that of 1/(1 + L), from the DCO to the output (`peaking_dco_db`).

Design-review finding DR12 takes a proportional step of 5 ps a reference period as the move of one
decision, and 12 ps rms at the detector then puts the crossover at 2.65 MHz, which tests/test_noise.py
checks. The switch's unit of 5 ps moves the phase by ±2.5 ps about lock, so the same σ puts the
real loop's crossover near 1.3 MHz.

### 5.2 Detector sigma

σ holds the random error that the DCO's noise leaves at the detector and the limit cycle, in
quadrature. The detector's gain comes from the spread of the error that it samples, whatever its
cause, and the limit cycle spreads the error about as much as noise of the same rms. With the
random part alone the gain would be set too high and the crossover too far out, which is the
fault of finding DR12. The limit cycle is the rms error of the noiseless loop, a recurrence of the
decisions with the same steps and latencies, and the accumulator's quarter steps truncated at the
DAC. It is taken as the rms over eight lock points a further eighth of an LSB apart.

The random part is the error's density, |1/(1 + L)|² times the free DCO's timing as the reference
samples it, integrated from 1 Hz to 25 MHz. The sampled density is T²S(dx/dt)/(4 sin²(πfT)) with
T = 20 ns, which holds the aliases of the white noise above 25 MHz. σ is solved by bisection in
log σ until it equals the spread that it leaves, with a loop that would be unstable counted as a σ
too small. The search ends at a quarter of the reference period, where the detector's error would
wrap. Where no σ up to that point holds, the figures are taken there, `sigma_solved` is 0, and the
linearised loop does not hold lock.

### 5.3 Output jitter

The output's timing density is that of the free DCO times |1/(1 + L)|², and rj_ps is the square
root of its integral from 10 kHz to 25 MHz, each interval between grid points taken as a power
law. In terms of L(f), this is the rms jitter of the lecture notes on all-digital PLLs (D.-K. Jeong,
Integrated Systems Design Laboratory, Seoul National University), part "ADPLL noise and Verilog
simulation", section "RMS jitter calculation from phase noise". Each source's part and its share of
rj_ps squared are printed beside it.

### 5.4 Bang-bang recurrence

As a check of the linearisation, the bench runs the decisions' recurrence for 262,144 reference
periods with seeded noise of the same densities, shaped in frequency, and once without noise. The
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

- The reference clock's own noise and the detector's own noise, which the loop would pass through
  its low-pass. The specification gives no reference noise.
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

