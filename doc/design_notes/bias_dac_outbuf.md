# Bias, coarse DAC and output buffer

## 1. Design

The bias (baton_bias) is a beta-multiplier with a K = 4 NMOS pair and a kit high-resistance poly resistor (sky130_fd_pr__res_high_po_0p35, l = 8.3 um, about 9.2 kohm with its heads). The core runs at about 10 uA per branch at typical. A PMOS copy six times the core drives a diode of 120 coarse DAC units, whose gate is ibias_n, so each unit carries about 0.5 uA. A NOR of vn and the inverted enable drives the start-up device, which pulls the PMOS gate line down until vn passes the NMOS threshold. When en is low, the PMOS gate line is pulled to vdd, the NMOS gates and ibias_n to vss, and the start-up is held off.

The coarse DAC (baton_coarse_dac) holds 80 always-on units and 511 binary units (nfet_01v8 w=2 l=2) mirrored from ibias_n. Every unit has its own minimum switch on the drain side, including a switch tied on for the always-on group, so all units see the same drain voltage at every code. The sum flows into the band mirror diode (pfet_01v8 w=4 l=0.5 m=8), whose gate is vband_p. Note that this diode drops vband_p to 0.32 V at the top code at ss, 1.71 V, -40 C, so the units are kept in weak inversion, where they saturate above about 0.15 V.

The output buffer (baton_outbuf) is a chain of four inverters with NMOS widths of 0.5, 2, 6 and 18 um and PMOS widths 2.7 times those. The first stage presents about 2 um of gate to dco_clk.

## 2. Results

The figures below are from the schematic benches bench/bias.sp, bench/coarse_dac.sp and bench/outbuf.sp, each run once at every condition with the deck's model line, temperature and supply edited. I_unit is the mean step of the coarse DAC sweep.

| Condition | I_unit (uA) | I_band, codes 0 and 511 (uA) | Step, min and max (units) | Lowest vband_p (V) | Bias power (uW) | Start-up |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.504 | 41.7, 299.1 | 0.981, 1.024 | 0.47 | 148 | passes |
| ss, 1.71 V, 125 C | 0.667 | 55.2, 396.3 | 0.977, 1.027 | 0.41 | 186 | passes |
| ff, 1.89 V, -40 C | 0.380 | 31.4, 225.8 | 0.983, 1.023 | 0.55 | 117 | passes |
| ss, 1.71 V, -40 C | 0.404 | 33.5, 240.2 | 0.978, 1.027 | 0.32 | 117 | passes |
| ff, 1.71 V, 125 C | 0.566 | 46.8, 336.2 | 0.982, 1.023 | 0.50 | 156 | passes |

The step between codes 255 and 256 is 0.999 units at typical. The steps fall smoothly from 1.02 units at code 0 to 0.98 units at code 511, because the unit drain voltage falls as vband_p drops. The coarse DAC adds no current beyond the band current. With en low the bias draws under 1 nA, and after en returns high ibias_n reaches 99% of its final current in 163 ns at typical and 205 ns at ss, 1.71 V, -40 C.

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
