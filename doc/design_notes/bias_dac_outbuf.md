# Bias, coarse DAC and output buffer

## 1. Design

The bias (baton_bias) is a beta-multiplier with a K = 4 NMOS pair and a kit high-resistance poly resistor (sky130_fd_pr__res_high_po_0p35, l = 8.3 um, about 9.2 kohm with its heads). The core runs at about 10 uA per branch at typical. A PMOS copy six times the core drives a diode of 120 coarse DAC units, whose gate is ibias_n, so each unit carries about 0.5 uA. The gate-line filter and its timer of section 4 were removed once the band line was filtered (section 6). A NOR of vn and the inverted enable drives the start-up device, which pulls the PMOS gate line down until vn passes the NMOS threshold. When en is low, the PMOS gate line is pulled to vdd, the NMOS gates and ibias_n to vss, and the start-up is held off.

The coarse DAC (baton_coarse_dac) holds 68 always-on units and 511 binary units (nfet_01v8 w=2 l=2) mirrored from ibias_n. Every unit has its own minimum switch on the drain side, including a switch tied on for the always-on group, so all units see the same drain voltage at every code. The sum flows into the band mirror diode (pfet_01v8 w=4 l=0.5 m=7) on its own node, band_diode, which reaches vband_p through the band-line filter and its bypass (section 5). Note that this diode drops the line to 0.30 V at the top code at ss, 1.71 V, -40 C, so the units are kept in weak inversion, where they saturate above about 0.15 V.

The output buffer (baton_outbuf) is a chain of four inverters with NMOS widths of 0.5, 2, 6 and 18 um and PMOS widths 2.7 times those. The first stage presents about 2 um of gate to dco_clk.

## 2. Results

The figures below are from the schematic benches bench/bias.sp, bench/coarse_dac.sp and bench/outbuf.sp, each run once at every condition with the deck's model line, temperature and supply edited. They belong to the first design, with 80 always-on units and a band diode of eight fingers. Section 5.5 gives the coarse DAC of 68 units and section 6 the bias without its filter. I_unit is the mean step of the coarse DAC sweep.

| Condition | I_unit (uA) | I_band, codes 0 and 511 (uA) | Step, min and max (units) | Lowest vband_p (V) | Bias power (uW) | Start-up |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.504 | 41.7, 299.1 | 0.981, 1.024 | 0.47 | 148 | passes |
| ss, 1.71 V, 125 C | 0.667 | 55.2, 396.3 | 0.977, 1.027 | 0.41 | 186 | passes |
| ff, 1.89 V, -40 C | 0.380 | 31.4, 225.8 | 0.983, 1.023 | 0.55 | 117 | passes |
| ss, 1.71 V, -40 C | 0.404 | 33.5, 240.2 | 0.978, 1.027 | 0.32 | 117 | passes |
| ff, 1.71 V, 125 C | 0.566 | 46.8, 336.2 | 0.982, 1.023 | 0.50 | 156 | passes |

The step between codes 255 and 256 is 0.999 units at typical. The steps fall smoothly from 1.02 units at code 0 to 0.98 units at code 511, because the unit drain voltage falls as vband_p drops. The coarse DAC adds no current beyond the band current. With en low the bias draws under 1 nA. The settling of the gate line after en rises is given in section 4.4.

The output buffer drives 0.5 pF at 800 MHz from a dco_clk shaped by two kit inverters, as the table shows.

| Condition | Power (mW) | Rise, 20 to 80% (ps) | Fall, 80 to 20% (ps) | Duty (%) |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 1.91 | 96 | 93 | 50.2 |
| ss, 1.71 V, 125 C | 1.74 | 113 | 138 | 50.5 |
| ff, 1.89 V, -40 C | 2.09 | 87 | 68 | 49.9 |
| ss, 1.71 V, -40 C | 1.71 | 128 | 108 | 49.4 |
| ff, 1.71 V, 125 C | 1.76 | 92 | 96 | 50.3 |

Start-up was also run with supply ramps of 0.1 us and 10 us at tt, at ss, 1.71 V, -40 C and at ff, 1.71 V, 125 C, and it started in every case. Mismatch (tt_mm), noise and slower supply ramps were not run on these blocks.

## 3. Failures met

### 3.1 Bias core far below its current

The first core used an extra-high-resistance poly resistor and a W/L of 1 pair. It ran in weak inversion with only 58 mV across about 29 kohm, so the core gave about 2 uA instead of 10 uA, and reaching 10 uA would have needed an extra-high-resistance resistor about 1 um long. The resistor was changed to the high-resistance poly at l = 8.3 um and the pair to a W/L of 2. The pair now sits in moderate inversion with 95 mV across the resistor.

### 3.2 Output buffer rise too slow

With PMOS widths twice the NMOS and a last stage of 13.5 um NMOS, the rise at typical was 166 ps against a fall of 120 ps. The PMOS of every stage was widened to 2.7 times the NMOS. Widening only the last stage had evened the edges but moved the duty cycle to 52%.

### 3.3 Output buffer edges at the slow conditions

After 3.2 the edges were 124 ps at typical but 178 ps (fall) at ss, 1.71 V, 125 C and 166 ps (rise) at ss, 1.71 V, -40 C. The chain was resized to 1, 4, 12 and 36 units, which keeps every edge under 150 ps at all five conditions for 1.91 mW at typical.

### 3.4 Start-up shown by the supply ramp alone

A copy of the bias without its start-up device still started during the supply ramp, because coupling moves the core out of the zero-current state, but it stayed off after en was toggled at full supply. The bias bench therefore disables the bias from 15 to 20 us and requires the current after the restart to be within 1% of the first.

### 3.5 Comparisons in ngspice control scripts

In a control section, `<` and `>` are taken as file redirection, so a comparison written with them silently gave no result and the pass flag was never set. The benches use `lt`, `gt` and `and` instead.

### 3.6 Averages past the end of a run

A `meas avg` whose window lies past the end of the transient returns 0 with no error, so a shortened run still passed the check for a failed measure. The transient benches now also require the last time point to reach the end of their windows, and a shortened run reports startup_ok = 0 and outbuf_ok = 0.

## 4. Gate-line filter

The filter, timer and restart of this section were removed when the band line got its own filter (sections 5 and 6). The section is kept as the record of that design and its runs.

### 4.1 Cause

The noise bench found the random jitter at the slow corner far over its limit, 5193 ps against the specification's 12 ps (random-jitter budget design notes, section 7, noise bench on commit 07401e7, extracted core). 99.5% of it was the flicker noise of the beta multiplier, whose 1 um by 1 um devices set a current that the coarse DAC and the band mirror copy into every current of the DCO core without filtering. The output diode and its PMOS copy added their own flicker on the same path. Larger core devices cannot close a gap of this size, so the noise is filtered on the DAC's gate line, after the output diode.

### 4.2 Design

The output diode drives ibias_n through a resistor, and a MOS capacitor holds the line together with the gate of the DAC's 589 units (about 12 pF). A bypass switch shorts the resistor from the moment en rises until an on-chip timer expires, so the line settles within the sequencer's wait and the band search that follows sees a low-impedance line. The sequencer drops en for four reference cycles before every search, so every search runs with the bypass closed (section 4.8). The added devices are listed in the table below.

| Device | Size | Function |
|---|---|---|
| xres_filter | res_high_po, 0.35 um by 1000 um, 1.0 Mohm | filter resistor between the diode and ibias_n |
| xcap_filter | nfet_01v8, 40 of 5 um by 5 um, 6.4 pF | filter capacitor, with the DAC's gate about 18 pF in all |
| xbypass | nfet_01v8, w=2 l=0.15 | shorts the resistor while hold is high |
| xdummy | nfet_01v8, w=1 l=0.15, drain and source on ibias_n | takes back the bypass's channel charge, driven by hold_b |
| xres_timer, xmtim_on | res_xhigh_po, 0.35 um by 700 um, about 5 Mohm, switched by en | discharges the timer from vdd |
| xcap_timer, xcap_tmos | MIM 40 um by 40 um to vdd (3.2 pF), nfet_01v8 16 of 5 um by 5 um (3.2 pF) | timer capacitance |
| xmtim_rst | pfet_01v8, w=8 l=0.5 | resets the timer to vdd within the 80 ns that en is low, and holds it there |
| xmdet_n, xmdet_p | nfet w=1 l=1 against a pfet w=0.42 l=8 | detector with its threshold near Vtn |
| xminv1 to xminv3 | three inverters | hold for the bypass and hold_b for the dummy, one inverter apart |

The pole sits near 9 kHz at typical and 7.5 kHz at slow, where the resistor is 1.19 Mohm by the kit's sheet resistance, and the line's time constant is about 21 us. Above the pole the resistor's thermal noise at the gates falls as 1/(R C^2), so the resistor and the capacitor were sized together, with the capacitor the cheaper of the two in area. The filter resistor is high-resistance poly because the kit models the body of the extra-high-resistance poly as a voltage-dependent expression, which ngspice treats as noiseless in .noise. The timer uses the extra-high-resistance poly, whose noise does not matter there and which is six times shorter.

The bypass must stay closed through each band search. With the bypass open, every switch of the coarse DAC that changes state couples charge through its unit into the gate line, and the line keeps it for the filter's 21 us. A transient of the bias and the coarse DAC at ss, 1.71 V, 125 C (schematic, commit d9bd3ee, run outside the benches) moved the open line by 10.3 mV for the change from code 256 to 128, and by 20.8 mV for 128 to 384, which is 81 uV a unit, or 0.125% of the unit current a unit at gm/Id = 15.5. A model of the binary search with this error and time constant, over every target from code 0 to 511, moves the search's result by up to 73 codes when the bypass opens before the search, 6 codes when it opens before the sixth step, one code before the ninth step and none before the tenth. The bypass therefore opens between the start of the search's ninth step (28 + 8 x 136 reference cycles after bias_en rises, 22.32 us, for which the bench keeps 22.4 us) and the start of the lock gear (28 + 9 x 136 + 16 + 3 x 300 cycles, 43.36 us), where the loop needs the filtered noise. As the bypass opens, the line moves by at most 0.08% of the unit current for a few tens of nanoseconds, and the charge left on it moves the current by at most 0.02%, which decays with the filter.

The timer runs from vdd towards vss through the resistor and trips near the NMOS threshold. Its resistor has a temperature coefficient of about -2.5e-3/K, and the threshold falls with temperature, which raises ln(vdd/Vtn), so the two largely cancel. Half the timer capacitance is a MIM capacitor to vdd, so that the timer rises with the supply when en rises with it, and half is a MOS capacitor, which does not follow the MIM corner. The timer is reset while en is low, fully within the sequencer's four reference cycles (section 4.8).

### 4.3 Attempts

One attempt was made, with the filter, bypass and timer of section 4.2 (commit d9bd3ee). Its sizes came from the device-noise deck of the noise bench, run again outside the bench with candidate biases against the sensitivities, lock point and loop steps of a run on commit 4075b52 (extracted core, slow corner), with the resistors' thermal noise counted (section 4.5). The table below gives those estimates.

| Filter resistor length (um) | Capacitor fingers | rj (ps) | Bias part (ps) |
|---|---|---|---|
| 250 | 40 | 10.25 | 4.78 |
| 500 | 40 | 9.10 | 2.77 |
| 1000 | 40 | 8.72 | 1.78 |
| 1000 | 80 | 8.64 | 1.34 |
| 2000 | 40 | 8.57 | 1.19 |

`signoff sim signoff/baton.toml noise --corner slow --out build/noise_1` on commit d9bd3ee gave no figure. The bench stopped with "the band search did not settle in 3 tries": 800 MHz fell within 0.01 of a code of the midpoint between bands 259 and 260 (799.244 and 800.748 MHz at fine code 512), and the band choice went from one to the other on each try. The bench's own code was then run outside the sign-off tool, in the same folder's netlist, header and ngspice settings, with the band choice stopped at the first band measured twice and the band nearest 800 MHz kept (band 260, fine code 492). Its figures are given below (extracted core, slow corner, 221 CPU s), with the same run's densities recomputed with the resistors' thermal noise beside them.

| Figure | Bench as written | Resistors counted |
|---|---|---|
| rj_ps | 8.55 | 8.80 |
| Detector sigma (ps) | 9.04 | 9.27 |
| Random part, limit cycle (ps) | 8.66, 2.58 | |
| Crossover (MHz) | 1.753 | 1.716 |
| Peaking, reference and DCO to output (dB) | 3.27, 3.10 | |
| rj_recurrence_ps, slips | 9.75, none | |
| bias (ps) | 0.64 | 1.78 |
| coarse DAC (ps) | 7.48 | 7.55 |
| band mirror (ps) | 3.88 | 3.93 |
| ring, thermal (ps) | 1.23 | 1.24 |
| fine DAC (ps) | 0.39 | 0.39 |
| ring, flicker (ps) | 0.12 | 0.12 |
| proportional source (ps) | 0.02 | 0.02 |

The same code kept to band 259 (fine code 533) gave 8.35 ps, sigma 8.87 ps and a crossover of 1.817 MHz, and 8.58 ps with the resistors (218 CPU s), so the estimate does not hang on which of the two bands is taken. The verdict is that the bias meets the row, 8.55 ps against 12 ps by the bench's arithmetic and 8.80 ps with the resistors, under the 10.5 ps aimed at. The bias no longer dominates, and the coarse DAC and the band mirror make 97% of the total. The sign-off row stays open until the bench's band choice can settle between two bands that both hold 800 MHz.

### 4.4 Start-up and settling

bench/bias.sp reads the enabled operating point first, then starts the bias with en rising with the supply, disables it from 50 to 55 us and enables it again at full supply with the coarse DAC at code 256 as its load. After the restart it reads the gate line's error as gm/Id of a unit times the line's distance from its operating-point voltage, which is the relative error of every unit's current. A unit copy's own current is not read, because in ngspice it drifts by up to 0.7% over tens of microseconds with its terminal voltages held (0.2% with its drain held at a fixed 0.5 V). The bench prints the settling time to 0.2%, the time at which the bypass opens and the largest error from the search's first count to the end of that part of the run. startup_ok and settle_ok are 0 when the line settles after the first count, when the error later passes 0.2%, or when the bypass opens outside 22.4 to 43.36 us. The first count opens 700 ns (35 reference cycles) after bias_en rises, because the sequencer holds the bias off for the first 4 cycles of its 32-cycle wait (section 4.8), and it opened 760 ns (38 cycles) after it before that change. The bench then drops en for 80 ns with the filter in and makes the same readings again (section 4.8). tests/test_bias_bench.py checks these readings on stand-ins with known waveforms.

The bench was run once at each sign-off corner and at each crossing, with the deck's model line, temperature and supply replaced by the kit section of the condition (schematic, commit d9bd3ee, about 5.3 CPU s each, with the deadline of 760 ns). The results are given below, and section 4.8 gives them again with the stronger timer reset.

| Condition | Settling (ns) | Bypass opens (us) | Largest later error (%) | ibias_ua | Bias power (uW) | Current with en low (nA) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 396 | 31.5 | 0.033 | 61.7 | 148.1 | 0.07 |
| ss, 1.71 V, 125 C, R and C high | 464 | 39.3 | 0.095 | 65.9 | 150.3 | 1.1 |
| ff, 1.89 V, -40 C, R and C low | 328 | 25.1 | 0.084 | 58.3 | 146.9 | 0.07 |
| ss, 1.71 V, -40 C, R and C high | 595 | 33.9 | 0.028 | 42.5 | 97.0 | 0.09 |
| ff, 1.71 V, 125 C, R and C low | 347 | 26.9 | 0.075 | 88.6 | 202.3 | 1.0 |
| ss, 1.71 V, 125 C, R and C low | 422 | 25.8 | 0.067 | 108.0 | 246.1 | 0.9 |
| ff, 1.89 V, -40 C, R and C high | 414 | 38.3 | 0.022 | 38.8 | 97.8 | 0.07 |

At 125 C the junction leakage of the bypass and the dummy, about 45 pA, holds the open line 53 uV below the diode, so the units carry 0.08% less than with the bypass closed. This is most of the largest later error at the hot conditions. With en rising with the supply, the MIM half of the timer lifts it to 0.87 to 1.04 V, the bypass stays closed for 14 to 19 us and the line is within 0.2% at the end of the 5 us ramp (typical, ss, 1.71 V, -40 C and ff, 1.71 V, 125 C, run outside the bench). The coarse DAC bench at typical gave 40.6 to 297.2 uA and steps of 0.979 to 1.026 units, with dac_ok = 1.

`signoff sim signoff/baton.toml dco --corner typical` on commit d9bd3ee (extracted core, 397 CPU s) passed every row, with the figures below.

| Figure | Value |
|---|---|
| f(0), f(511) | 293.66 MHz, 1196.3 MHz |
| Largest coarse step | 0.633% |
| Fine span, largest fine step | 5.059%, 0.00557% |
| Bands for 400 and 800 MHz | 40, 237 |
| alpha at 400 and 800 MHz | 0.748, 0.679 |
| Divider margin | 166.0% |

### 4.5 Resistor noise in the budget

The noise bench reads only the contributions named onoise.DEVICE from ngspice's tables, and ngspice names the contributions of resistors onoise_r.DEVICE, so no resistor's thermal noise reaches the budget, the beta multiplier's own 9.2 kohm included. The figures of section 4.3 with the resistors counted add each resistor's columns to its block's source, exactly as the bench adds a transistor's. The filter resistor is then most of the bias's 1.78 ps.

### 4.6 Failures met during the repair

- A timer charged by a copy of the bias current opened between 18.8 and 57.2 us over the crossings, because the current follows the resistor corner and temperature. It was replaced by the RC timer.
- A timer charged upwards from vss, with a PMOS detector near vdd - |Vtp|, opened between 4.7 and 16.6 us, with the cold conditions earliest. Falling from vdd to an NMOS threshold lets the resistor's temperature coefficient and the threshold cancel instead.
- With the whole timer capacitance in MIM, the cap corner widened the opening times to 24.1 to 43.1 us, against the window's 43.4 us. Half of it is now a MOS capacitor.
- With a MOS capacitor alone, a timer whose en rose with the supply started at vss and never closed the bypass, so the line settled through the filter's 21 us. The MIM half now lifts it.
- The dummy, first driven from the detector's slow output, switched microseconds after the bypass and left up to 0.15% on the line. The three inverters make hold and hold_b change one inverter apart.
- Minimum-length PMOS devices in the inverters that drive the switches leaked 93 nA with en low at ff, 1.71 V, 125 C, against the bench's limit of 100 nA. They are now 0.5 um long, and the bias draws about 1 nA there.

### 4.7 Open points

- The timer opens the bypass 25.2 to 39.4 us after en rises, and the margins to the window are 2.8 us and 4.0 us (section 4.8). Mismatch and a slower supply ramp were not run.
- The stretch row of 9 ps is met by the estimate of section 4.3 with 0.2 to 0.45 ps to spare, and the coarse DAC and the band mirror alone give 8.43 ps. For 8 ps the two parts must come down to about 7.7 ps together, for example the coarse DAC to 6.6 ps and the band mirror to 3.5 ps, which their flicker would give with about 1.3 times the gate area of each unit and of the mirror, or with a low-pass on vband_p ahead of the ring source. Neither was built.

### 4.8 Restart before every search

The timer of section 4.2 closed the bypass only for the first search after en rose. A search after a loss of lock, a timeout retry, a DIVIDE write in automatic mode or CTRL.restart ran with the filter in, where by the model of section 4.2 its result could be off by up to 73 codes. The sequencer now holds bias_en low for the first 4 reference cycles (80 ns) of SETTLE and of RATIO, and RATIO lasts as long as SETTLE (32 cycles), so every search starts 28 cycles after a fresh rise of en (BATON control logic, section 2). No port was added, and the cold start keeps its timing.

Dropping en for 80 ns did not restart the timer with the reset PMOS of w=0.42 l=1 (the bias bench below on the bias of commit e597b3b, schematic). At typical it lifted the timer from near vss to only 0.47 V in that time, and the bypass did not close. The open line then moved by up to 6.6% of a unit's current, was still 6.3% off at the first count and stayed over 0.2% to the end of the run, 55 us later. In a trial netlist a PMOS of w=4 l=0.5 reached 1.59 V at ss, 1.71 V, -40 C and 1.63 V at ss, 1.71 V, 125 C, and the bypass then opened 2.9 and 1.9 us earlier than after a full reset. The reset is now a PMOS of w=8 l=0.5, which brings the timer to within 18 mV of vdd in 38 to 58 ns, so the bypass opens again at the same time as after a long disable. Its channel length keeps its leakage into the timer at 64 pA at ff, 1.71 V, 125 C with en high, against the resistor's 102 nA with 0.45 V on the timer (operating point at that condition, run outside the bench).

bench/bias.sp now also drops en for 80 ns at 110 us through the kit inverter, with the bias settled and the bypass open since the restart at 55 us. After it the bench reads the time from the fall of en to the closing of the bypass, the time for the timer to come within 18 mV of vdd, the timer's voltage when en rises, the line's settling to 0.2%, the time at which the bypass opens again and the largest later error. restart_ok, and with it startup_ok, is 0 when the bypass was not open before en fell or does not close while en is low, when the line settles after 700 ns or later passes 0.2%, when the bypass opens again outside 22.4 to 43.36 us, or when the current at the end of the run differs from the first by 1% or more. The run is 165 us long.

The bench was run at each sign-off corner and at each crossing as in section 4.4 (schematic, commit ffb4a3f, 7.8 to 8.3 CPU s each, 11.7 s at typical with the kit's library call). Every check was met, with the figures below. The settling and opening after the 5 us disable are given first, then those after the 80 ns drop.

| Condition | Settling (ns) | Bypass opens (us) | Bypass closes (ns) | Timer reset (ns) | Settling again (ns) | Bypass opens again (us) | Largest later error, 5 us and 80 ns (%) |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 385 | 31.54 | 9.6 | 46.7 | 367 | 31.54 | 0.078, 0.014 |
| ss, 1.71 V, 125 C, R and C high | 458 | 39.40 | 8.7 | 54.6 | 413 | 39.37 | 0.106, 0.099 |
| ff, 1.89 V, -40 C, R and C low | 328 | 25.17 | 8.4 | 37.7 | 314 | 25.18 | 0.019, 0.017 |
| ss, 1.71 V, -40 C, R and C high | 586 | 33.92 | 13.1 | 57.6 | 543 | 33.89 | 0.027, 0.030 |
| ff, 1.71 V, 125 C, R and C low | 342 | 26.96 | 10.5 | 47.2 | 318 | 26.96 | 0.075, 0.075 |
| ss, 1.71 V, 125 C, R and C low | 416 | 25.81 | 11.0 | 52.2 | 376 | 25.81 | 0.068, 0.080 |
| ff, 1.89 V, -40 C, R and C high | 412 | 38.36 | 6.5 | 39.1 | 391 | 38.36 | 0.088, 0.017 |

The largest later errors are the short movement of the line as the bypass opens (section 4.2), whose sampled peak depends on the time step. The line is settled within the new deadline with at least 114 ns to spare after the long disable and 157 ns after the 80 ns drop, both at ss, 1.71 V, -40 C. The bias's current with en low is unchanged at 0.07 to 1.0 nA. `python3 scripts/crossings.py --bench bias`, the bias part of `make crossings`, gave startup_ok = 1 and disable_ok = 1 at the four crossings on the same commit.
