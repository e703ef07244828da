# Bias, coarse DAC and output buffer

## 1. Design

The bias (baton_bias) is a beta-multiplier with a K = 4 NMOS pair and a kit high-resistance poly resistor (sky130_fd_pr__res_high_po_0p35, l = 8.3 um, about 9.2 kohm with its heads). The core runs at about 10 uA per branch at typical. A PMOS copy six times the core drives a diode of 120 coarse DAC units, whose gate is ibias_n, so each unit carries about 0.5 uA. The gate-line filter and its timer of section 4 were removed once the band line was filtered (section 6). A NOR of vn and the inverted enable drives the start-up device, which pulls the PMOS gate line down until vn passes the NMOS threshold. When en is low, the PMOS gate line is pulled to vdd, the NMOS gates and ibias_n to vss, and the start-up is held off.

The coarse DAC (baton_coarse_dac) holds 68 always-on units and 511 binary units (nfet_01v8 w=2 l=2) mirrored from ibias_n. Every unit has its own minimum switch on the drain side, including a switch tied on for the always-on group, so all units see the same drain voltage at every code. The sum flows into the band mirror diode (pfet_01v8 w=4 l=0.5 m=7) on its own node, band_diode, which reaches vband_p through the band-line filter and its bypass (section 5). Note that this diode drops the line to 0.30 V at the top code at ss, 1.71 V, 125 C with low resistors and capacitors, so the units are kept in weak inversion, where they saturate above about 0.15 V.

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

## 5. Band-line filter

### 5.1 Design

The coarse DAC's units (8.5 ps from the binary bits and 4.6 ps from the always-on group at the slow corner), the band diode (4.8 ps) and the bias (2.5 ps) all reached the ring through vband_p (noise notes, section 10). The band diode now sits on its own node, band_diode, and a first-order low-pass joins it to vband_p, so that every one of them is filtered above a corner of 7 to 9.5 kHz. A transmission gate shorts the filter's resistor while band_hold is high, which the logic holds through every band search. The added devices are listed in the table below.

| Device | Size | Function |
|---|---|---|
| xres_band | res_high_po_0p35, 0.35 um by 1000 um, 1.0 Mohm (1.2 Mohm at slow) | filter resistor, a plain resistor body so that .noise holds its thermal noise |
| xcap_band | pfet_01v8_lvt, 100 of 5 um by 5 um, gate on vband_p, the rest on vdd | 18.5 pF, with the core's gates about 20 pF |
| xbypass_n, xbypass_p | nfet and pfet w=4 l=0.15, bodies on band_diode | bypass, closed while band_hold is high |
| xdummy_n, xdummy_p | nfet w=2 and pfet w=1.5, l=0.15, both ends on vband_p, bodies on band_diode | take back the bypass's channel charge and edge coupling |
| xhold_n, xhold_p | inverter, nfet w=0.84 and pfet w=1.68 | band_hold_b for the pfet and the nfet dummy |

The line sits at 0.30 to 0.78 V over the codes, the corners and the crossings (band bench, codes 0 and 511, corner crossings notes, section 8), not the 0.5 to 1.1 V first assumed, which is the band diode's gate-source voltage itself. A standard pfet capacitor to vdd keeps its full capacitance up to a gate voltage of about 0.6 V, and above 0.8 V it falls to 60 to 70% of it at 125 C and to 30% at -40 C (small-signal C-V of one 5 um by 5 um device, run outside the benches). The low-threshold pfet holds 178 to 190 fF a device up to 0.8 V at every corner, so the filter's corner moves by under 5% over the codes at a corner. The capacitor is tied to vdd because vband_p is referred to vdd, so a step on the supply moves the band diode and the filtered line together.

The corner is 7.0 to 7.3 kHz at slow, 8.1 to 8.3 kHz at typical and 9.3 to 9.5 kHz at fast (section 5.3), far below the loop's crossover, so the step left at the bypass's release decays with a time constant of 17 to 23 us. The resistor's noise at the ring falls as 1/(R C^2) above the corner, as in the gate-line filter of section 4.2, and a corner near 8 kHz keeps it well below the plan's 50 kHz.

With the bypass closed the line follows the diode with a time constant of C (R_on + 1/gm), where 1/gm of the diode is largest at the lowest band. The search's count must be nearly free of the line's tail 80 ns after each step, and its two largest steps (256 to 128 and 128 to 64) set the bypass's width: w=4 gives a count error of 0.14 at slow against 0.32 with w=2 (section 5.4). The charge that the bypass leaves on the line when it opens grows with its width, and its product with the closed time constant depends only on the channel length, so the bypass is of minimum length.

The bypass and its dummies sit in wells tied to band_diode: the nfets in an isolated pwell over deep nwell and the pfets in their own nwell. No junction on vband_p is then biased, so no junction current flows through the 1 Mohm, and the switches see no body effect, which lowers their resistance at the top of the line. The wells' own junctions leak into band_diode, where the diode's 1/gm of a few kohm takes them. During a band step the line and band_diode differ by up to about 0.2 V, which forward-biases one well's junctions by that much for a few tens of nanoseconds. The deep nwell and its junctions are not in the schematic.

The nfet dummy is half the bypass nfet, and the pfet dummy three eighths of the bypass pfet. With a half-size pfet dummy the release step reached -1.9 LSB at slow and -2.3 LSB at fast (section 5.4). band_hold comes from a kit buffer in the logic, and the inverter inside the block makes band_hold_b. The bypass nfet opens on the fall of band_hold while the pfet dummy closes, and the bypass pfet opens one inverter delay later while the nfet dummy closes.

### 5.2 Bench

bench/band.py (bench band, rows band_count_error, band_release_step, band_leakage_shift and band_corner of the project) runs the bias, the coarse DAC and the drawn core's extraction at one corner, and measures three things with the band pins, band_hold and vring as follows.

- The ring's running vring at band codes 0, 64, 256 and 511, from a free-running transient of the DCO chain (60 ns, mean over the last 30 ns).
- At each of those codes, with vring and ring_out held at that level: the fine LSB on vband_p, as the mean LSB current (fine codes 0 and 1023) over the change of the ring current with the core's gate voltage (a probe source between vband_p and the core, moved by 1 mV either way); the release step, as the change of v(vband_p) - v(band_diode) from 1 ns before band_hold falls (through a kit buffer) to 100 ns after it, read with reltol 1e-6 and vntol 0.1 nV; the filter's corner with the bypass open, from an ac current into vband_p; and the leakage shift, the same difference at the operating point with the bypass open. The leakage point is solved with gmin 1e-15, because ngspice's default gmin of 1e-12 S across each junction would add a current of the same size as the kit's junctions at 125 C (at fast, -40 C it read 1.2 uV against 0.004 uV with the small gmin, bypass bodies on vss and vdd).
- The search's downward path with the bypass closed and the band pins through kit inverters: from code 0 with the filter in, band_hold rises and the band goes to 256 at the start of the 32-cycle wait, then 128, 64 and so on to 1, and code 0 in a tenth step, each step 136 reference cycles long. vring is held at its running level, interpolated in the band's units between the four codes above. The count error of each step is 128 times the mean of (I/I_settled)^0.8 - 1 over the 128-cycle window that opens 80 ns after the band pins change (720 ns after the first change), where I is the ring current and I_settled its mean over the last 20 ns of the step. The exponent 0.8 bounds the 0.64 to 0.78 with which the frequency follows the current in the dco bench. The bench also prints the line's closed time constant after each step, from its distance to the settled level at 80 and 160 ns.

The bench prints count_error, release_step_lsb and leakage_shift_lsb as magnitudes, with the signed value and the code of the worst in the log, and corner_khz, lsb_uv (the smallest LSB), closed_tau_ns (the longest) and open_tau_us (at code 0). It exits non-zero when a run fails, a measure fails, band_hold does not fall in the release run, or a reading is missing. baton_band.release(setup, band, vring) runs the release and the open filter at one band code and returns the step in LSB and the time constant with which it decays, for the model at the same corner. tests/test_band_bench.py checks the measures on waveforms with a known answer.

### 5.3 Figures

The table below gives the band bench at each corner (`signoff sim -j 1 signoff/baton.toml band --corner slow,typical,fast`, extracted core, commit 490faa1, 49 to 66 CPU s a corner with a dco run beside it).

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| count error, worst step (counts) | 0.085 (to code 32) | 0.134 (to code 32) | 0.048 (to code 32) | under 0.25 (band_count_error) |
| count error, steps to 128 and to 64 (counts) | 0.045, 0.075 | 0.080, 0.126 | 0.018, 0.039 | |
| release step, worst code (LSB) | +0.153 (code 0) | +0.202 (code 64) | -0.409 (code 64) | at most 2 (band_release_step) |
| leakage shift, worst code (LSB) | under 1e-5 | under 1e-5 | under 1e-5 | at most 4 (band_leakage_shift) |
| filter corner, highest (kHz) | 8.27 | 7.35 | 9.46 | at most 50 (band_corner) |
| fine LSB on vband_p, code 0 and code 511 (uV) | 5.91, 14.85 | 7.43, 18.27 | 4.74, 12.40 | |
| closed time constant, steps to 128 and to 0 (ns) | 30.7, 53.1 | 36.7, 63.7 | 23.4, 44.9 | |
| open time constant, code 0 (us) | 19.3 | 21.7 | 16.8 | |
| line at codes 0 and 511 (V) | 0.723, 0.450 | 0.769, 0.438 | 0.726, 0.496 | |

The count error is largest for the steps to codes 64 and 32, where the step is still 25 to 35% of the frequency and the closed time constant has grown to 44 to 51 ns at slow. The steps near code 0 leave under 0.02 counts, because each moves the frequency by about 1%. The step into code 256 at the start of the wait leaves under 0.005 counts. The release step stays within 0.41 LSB at every code of the three corners. The leakage shift is nil because no junction on the line is biased.

### 5.4 Attempts and failures met

Each attempt below was run at ss, 1.71 V, 125 C with the drawn core's extraction.

| Attempt | Count error (counts) | Release step (LSB) | Leakage shift (LSB) | Run |
|---|---|---|---|---|
| bypass nfet and pfet w=2, dummies w=1, bodies on vss and vdd, no junction areas on the switches | 0.323 (to code 64), closed time constant 97 ns at code 0 | | | trial script outside the benches, nominal R and C |
| bypass w=4, dummies w=2, bodies on vss and vdd | 0.144 (nominal R and C); 0.193 (R and C high) | -0.774 | -3.31 (-24.6 uV) | trial script; then the band bench at slow on the working tree before commit 1de3ddb |
| as above, bodies on band_diode, dummies w=2 | 0.138 | -1.908 at slow, -2.31 at fast, -1.59 at typical | nil | band bench at slow; the bench's held deck rerun with the cells edited at typical and fast |
| as above, pfet dummy w=1.5 | 0.138 (0.134 with the settled window of the last item below) | +0.202 at slow, +0.153 at typical, -0.409 at fast | nil | band bench on the working tree before commit 1de3ddb; section 5.3 on commit 490faa1 |

- The first bypass, 2 um wide, had a resistance of about 2.9 kohm at the lowest band at slow, 1.3 times the diode's 1/gm, and its count error of 0.32 missed the quarter count. Twice the width brought it to 0.14 with the trial script's nominal resistors and capacitors and to 0.19 at the sign-off slow corner, whose high resistors lower the bias current.
- With its junction areas in the schematic, the bypass and its dummies drew 20 pA net from the line at 125 C: 92 pA from the nfets' junctions to vss against 71 pA from vdd through the pfets' junctions. Through 1.2 Mohm that held the line 24.6 uV below the diode, 3.3 LSB at code 0 against the limit of 4, and the shift was the same at every code. The first trial had no junction areas on the switches and read 0.02 uV. Tying the wells to band_diode removes the bias from every junction on the line.
- The standard pfet switch in a well on vdd, as a transmission gate with an nfet of equal width, reached 33 to 76 kohm at 0.9 to 1.0 V at ss, 1.71 V, -40 C (trial deck of the gate alone). The line never sits there (section 5.1). With the bodies on band_diode the same gate is under 1.2 kohm from 0.3 to 0.9 V at the three sign-off corners and at ff, 1.71 V, 125 C, and under 0.4 kohm over the 0.30 to 0.55 V that the line spans at ss, 1.71 V, -40 C (same trial deck).
- With the bodies on band_diode the half-size dummies left -1.9 to -2.3 LSB, because the channel charges no longer split as the half-size dummies assume. Scanning the pfet dummy at slow gave -1.92, +0.17 and +2.27 LSB at code 0 for w=2, 1.5 and 1, and w=3 or 4 for the nfet dummy gave +7 to +20 LSB, so the nfet dummy stays at half and the pfet dummy takes three eighths.
- The band bench's first search run drove the band pins both from their static sources and from the kit inverters, because the static sources came as one multi-line string that the filter for band pins did not split. The bench stopped on a ring current that was not positive. The deck is now split by line, and a test checks that every band pin has one driver.
- The settled current of a step was first averaged up to the next step's change, so its last sample belonged to the next band. A test with a known tail read 2.5% low. The window now ends 2 ns before the change.

### 5.5 Coarse range with 68 always-on units

The always-on group was cut from 78 to 68 units for the coarse range's low end at ss, 1.71 V, 125 C with low resistors and capacitors (design review finding R28), where f(0) was 467.7 MHz on the schematic core. BASE_UNITS in bench/baton_netlist.py holds the count for every bench. The dco bench on the extracted core is given below at each corner.

## 6. Bias without its gate-line filter

### 6.1 Design

The gate-line filter of section 4 (xres_filter, xcap_filter, xbypass and xdummy), its timer (xmtim_rst, xres_timer, xmtim_on, xcap_timer and xcap_tmos) and the timer's detector and inverters were removed. The output diode drives ibias_n directly, as in the first design, and the start-up, the enable and the disable devices are kept unchanged. No switch is left in the bias, so nothing in it is driven by band_hold, and the bias needs no restart before a search: a search now starts with the bias already settled and only the band line's bypass closed.

The bias's noise reaches the ring through the coarse DAC's units, ahead of the band-line filter, so it now passes the band line's corner, 7.35 kHz at slow (section 5.3), instead of the gate line's, about 7.5 kHz at slow. By the noise bench's tables, the bias's own devices then add about as much as they did behind the gate-line filter. Section 4.3 gave them 0.64 ps at slow behind a pole near 7.5 kHz (commit d9bd3ee), and noise notes section 7 gave 6.86 ps behind a pole of 58.6 kHz, which scales to about 0.86 ps at 7.35 kHz, since above the pole the part falls about as the pole frequency. The gate-line filter's own resistor, most of the 1.78 ps of section 4.3 with resistors counted, is gone. The band-line resistor of 1.2 Mohm at slow takes its place behind 20 pF instead of 18 pF and is counted by the noise bench under the coarse DAC, the block that holds it. The noise bench was not run on this design, so these are estimates from the old tables, not figures of the design.

### 6.2 Start-up and settling

bench/bias.sp starts the bias with en rising with a 5 us supply ramp, disables it from 15 to 20 us, which parks ibias_n at 0 V, and enables it again at full supply with the coarse DAC at code 256 and its bypass closed as its load. After the restart it reads the gate line's error as gm/Id of a unit times the line's distance from its operating-point voltage, and requires the line to come within 0.2% of a unit's current inside the sequencer's SETTLE wait of 32 reference cycles (640 ns) and to stay within it to the end of the run at 30 us. It also requires the line to lie under 10 mV while the bias is disabled, the current after the restart to be within 1% of the first, and under 0.1 uA with en low. tests/test_bias_bench.py checks these readings on stand-ins with known waveforms, including a line parked 50 mV above 0 V, which must fail.

The bench at the sign-off corners, each with the kit section of the corner and its resistor and capacitor corner (the deck's model line, temperature and supply replaced by the header and deck functions of scripts/crossings.py, called from a short script outside the repository, schematic, commit 1de3ddb), gave the figures below. Every check was met.

| Condition | Settling (ns) | ibias_ua | I_unit (uA) | Bias power (uW) | Current with en low (nA) | Largest later error (%) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 239 | 61.7 | 0.511 | 148.0 | 0.06 | 0.0009 |
| ss, 1.71 V, 125 C, R and C high | 266 | 66.0 | 0.549 | 150.3 | 0.71 | 0.0008 |
| ff, 1.89 V, -40 C, R and C low | 216 | 58.3 | 0.482 | 146.9 | 0.06 | 0.0003 |

The line settles within 266 ns, against 385 to 595 ns through the gate-line filter's bypass (section 4.4), so it is ready 374 ns before the search's first count at every sign-off corner. Section 8 of the corner crossings notes gives the crossings, where the line settles within 303 ns.
| Figure | typical | slow | fast | Row |
|---|---|---|---|---|
| f(0) (MHz) | 264.1 | 263.5 | 263.4 | coarse_low, at most 400 |
| f(511) (MHz) | 1183.6 | 1107.3 | 1244.2 | coarse_high, at least 800 |
| largest coarse step, 400 to 800 MHz (%) | 0.633 | 0.592 | 0.656 | coarse_step, at most 1.5 |
| largest coarse step, every code (%) | 1.125 (code 0) | 1.086 (code 0) | 1.157 (code 0) | the specification's 1.5 |
| fine span (%) | 5.066 | 4.852 | 5.200 | fine_span, at least 4.6 |
| largest fine step (%) | 0.005566 | 0.005469 | 0.005606 | fine_step, at most 0.006 |
| divider margin (%) | 170.6 | 112.8 | 200 (every trial passed) | divider_top, at least 0 |
| bands for 400 and 800 MHz | 50, 247 | 52, 269 | 48, 232 | |
| alpha at 400 and 800 MHz | 0.748, 0.679 | 0.720, 0.640 | 0.773, 0.710 | |
| CPU (s) | 453 | 374 | 539 | |

The figures are from `signoff sim signoff/baton.toml dco --corner CORNER` on commit 490faa1 (extracted core), and the step over every code from each run's coarse_curve.csv. f(0) fell from 293.7 MHz at typical with 78 units (clean-clone CI run of commit dfe7166) to 264.1 MHz, and f(511) at slow from 1118 to 1107 MHz. The finedac bench on the same netlists (`signoff sim signoff/baton.toml finedac --corner CORNER`, 30 mismatch samples each, which sign-off takes at typical only) met fine_monotonic and fine_handover at all three corners (hand-over 2.69, 3.93 and 3.19 ps at typical, slow and fast) and fine_step_mismatch at typical (0.005876%, sample 22) and slow (0.005641%). At fast, where the row is not judged in sign-off, sample 22 gave 0.006053% against 0.006%. The fixture's band codes follow the 68 units, and the run at fast with 78 units was not made, so it is not known whether that sample missed before.

### 5.6 Not run

Mismatch of the bypass and its dummies, the deep nwell's junctions, the noise bench with the filter in, the loop with band_hold from the logic and the model's use of the release step were not run. The finedac bench's fixture still drives vband_p from an ideal current into a copy of the band diode with 30 fF, without the filter, so its hand-over is read on a line that is less stiff than the filtered one.

