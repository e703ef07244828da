# Layout and extraction notes

## 1. Design

The cell baton_ring is the first drawn part of baton_dco_core. It holds the three-stage
low-Vt ring, the ring supply source and the vring decoupling capacitor, with the sizes and
device types of the schematic. The fine DAC, the proportional switch and the vring trunk that
cw_vring stands for are not drawn yet. Every device comes from the kit's Magic device
generators, and the wiring is placed at fixed coordinates. The ring was first drawn by a script
of its own, which the core's script (section 10) has since taken in as its procedure draw_ring.

Each ring stage is one shared-diffusion device of 52 fingers, with its pfet above its nfet, and
the three stages sit side by side. Source and drain stripes alternate along each device, so
every finger shares its diffusion with its neighbours. The stages are not interleaved with one
another, because each stage output would then run the length of the row. The ring pfets share
one n-well tied to vring, which is their bulk in the schematic. The supply source sits above
the ring pfets in its own n-well at vdd, and the capacitor is placed to the right of stage 3.
ring_out returns to the stage 1 gates on metal3.

The drawn devices are listed below.

| Instance | Device | Fingers | W (um) | L (um) | Drawn as |
|---|---|---|---|---|---|
| xring_p1 to xring_p3 | sky130_fd_pr__pfet_01v8_lvt | 52 | 2 | 0.35 | one 52-finger device per stage |
| xring_n1 to xring_n3 | sky130_fd_pr__nfet_01v8_lvt | 52 | 1 | 0.3 | one 52-finger device per stage |
| xring_src | sky130_fd_pr__pfet_01v8 | 44 | 4 | 0.5 | one 44-finger device |
| xvring_cap | sky130_fd_pr__cap_mim_m3_1 | 1 | 20 | 20 | top plate at vring, bottom plate at vss |

Every port is labelled on metal in the top cell, as the following table gives.

| Port | Layer | Net |
|---|---|---|
| vdd | metal2 | supply, source and well of xring_src |
| vss | metal2 | ground, ring nfet sources, substrate ties, capacitor bottom plate |
| vband_p | metal1 | gate of xring_src |
| vring | metal2 | ring supply, ring pfet sources and well, capacitor top plate |
| ring_out | metal2 | output of stage 3 |
| ring1 | metal2 | output of stage 1 |
| ring2 | metal2 | output of stage 2 |

The cell measures 134.41 um by 20.40 um (2742 um2). Its extraction holds 357 devices, which
are 44 source fingers, 156 ring pfet fingers, 156 ring nfet fingers and the capacitor.

## 2. Verification

`make ring-extraction` runs bench/ring_extraction.sh, which draws the core with
layout/baton_dco_core.tcl in Magic with the kit's magicrc, then checks and extracts its cell
baton_ring alone and runs the testbench below. The .mag files and the extraction are written to
build/layout/ring. Magic's drc(full) style reports 0 errors on the hierarchical cell. In the first
run of the script, the GDS read back and flattened also gave 0 errors in Magic, and the kit's
KLayout deck with the FEOL, BEOL and off-grid groups reported 0 items on the same GDS. Those two
checks are not part of the committed script.

The extraction keeps capacitance only, with the following Magic commands.

```
extract do capacitance
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice subcircuit top on
ext2spice -o baton_ring_pex.spice
```

The netlist is flat, one device per finger, with the port order vdd vss vband_p vring ring_out
ring1 ring2. No LVS run was made at this step. The terminals of every finger in the netlist
were counted against the schematic devices, and all of them match.

## 3. Testbench

The testbench is one ngspice deck per corner and netlist, ring_CORNER_VARIANT.sp, written by
bench/ring_extraction.sh in build/work/ring. The deck loads the kit's sky130.lib.spice section of
the corner and runs one thread. vband_p is held by a DC source at each of 0.53, 0.57, 0.61, 0.65
and 0.69 V, which covers 400 to 1000 MHz in the schematic at typical. ring_out carries 5 fF for
the level restorer. The ring is started with ring1 held at 0 V in the operating point, and each
transient stops at 45 ns with a step of at most 5 ps. The tables below come from one run of
these decks at all five points; the committed script was run again at 0.57 V only
(`RING_POINTS=0.57`) and gave the same figures to the last printed digit.

The frequency is counted over six periods of ring_out after 15 ns, at half of the mean vring.
The ring supply current is the mean current from vdd over the same six periods. The schematic
netlist (variant schematic) is built from the DCO core's own lines for xring_src, xvring_cap and
the six ring devices, with cw_vring, cw_ring1, cw_ring2 and cw_ring_out. The extracted netlist
(variant extracted) is the extraction of this drawn ring with no wire load added. Note that
the extraction therefore lacks the 16 fF of cw_vring, which stands for wiring that is not drawn.

The corners are typical (tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 125 °C) and fast (ff, 1.89 V,
-40 °C). A point takes about 8 s with the schematic and about 85 s with the extraction.

## 4. Results

At equal vband_p the two netlists draw the same supply current within 0.1%, and vring agrees
within 1.2 mV. The source is saturated, and the ring settles at the vring where its devices carry
that current whatever the load, so the ratio at equal current equals the ratio at equal
vband_p within 0.001. The extraction runs 13% to 14% slower than the schematic at typical,
11% to 12% slower at the slow corner and 14% to 15% slower at the fast corner.

The typical corner gives the following figures, from ring_tt_schematic.sp for the schematic
and ring_tt_extracted.sp for the extraction of this drawn ring.

| vband_p (V) | Schematic (MHz) | Schematic (mA) | Extraction (MHz) | Extraction (mA) | Ratio, equal vband_p | Ratio, equal current |
|---|---|---|---|---|---|---|
| 0.53 | 1002.8 | 1.174 | 873.0 | 1.174 | 0.871 | 0.871 |
| 0.57 | 842.0 | 0.910 | 730.7 | 0.910 | 0.868 | 0.868 |
| 0.61 | 685.5 | 0.680 | 592.6 | 0.680 | 0.865 | 0.865 |
| 0.65 | 536.1 | 0.485 | 461.7 | 0.485 | 0.861 | 0.861 |
| 0.69 | 398.9 | 0.327 | 341.9 | 0.327 | 0.857 | 0.857 |

The slow corner gives the following figures, from ring_ss_schematic.sp and
ring_ss_extracted.sp.

| vband_p (V) | Schematic (MHz) | Schematic (mA) | Extraction (MHz) | Extraction (mA) | Ratio, equal vband_p | Ratio, equal current |
|---|---|---|---|---|---|---|
| 0.53 | 776.9 | 1.094 | 693.0 | 1.094 | 0.892 | 0.892 |
| 0.57 | 675.9 | 0.886 | 602.1 | 0.886 | 0.891 | 0.891 |
| 0.61 | 575.5 | 0.699 | 512.0 | 0.699 | 0.890 | 0.890 |
| 0.65 | 477.8 | 0.534 | 424.2 | 0.534 | 0.888 | 0.888 |
| 0.69 | 385.0 | 0.394 | 340.5 | 0.394 | 0.884 | 0.884 |

The fast corner gives the following figures, from ring_ff_schematic.sp and
ring_ff_extracted.sp.

| vband_p (V) | Schematic (MHz) | Schematic (mA) | Extraction (MHz) | Extraction (mA) | Ratio, equal vband_p | Ratio, equal current |
|---|---|---|---|---|---|---|
| 0.53 | 1415.8 | 1.649 | 1221.6 | 1.649 | 0.863 | 0.863 |
| 0.57 | 1184.0 | 1.276 | 1018.1 | 1.276 | 0.860 | 0.860 |
| 0.61 | 957.4 | 0.949 | 820.0 | 0.949 | 0.857 | 0.857 |
| 0.65 | 739.8 | 0.670 | 631.1 | 0.670 | 0.853 | 0.853 |
| 0.69 | 538.3 | 0.442 | 456.8 | 0.442 | 0.849 | 0.849 |

The oscillator gain df/dI is given below as the least-squares slope over the five points and
as the range of slopes between neighbouring points, from the same decks. The gain rises with
current at every corner, and the extraction lowers it by 10% to 13%.

| Corner | Schematic fit (MHz/mA) | Schematic steps (MHz/mA) | Extraction fit (MHz/mA) | Extraction steps (MHz/mA) | Ratio of fits |
|---|---|---|---|---|---|
| tt | 710 | 609 to 869 | 624 | 539 to 759 | 0.88 |
| ss | 558 | 486 to 661 | 502 | 437 to 596 | 0.90 |
| ff | 724 | 622 to 884 | 631 | 546 to 765 | 0.87 |

At typical the schematic reaches 800 MHz at 0.85 mA and the extraction at 1.04 mA, both
interpolated from the tables above. At the fast corner the figures are 0.75 mA and 0.92 mA.
The band mirror must supply about 22% more current for the same band centre once this
layout replaces the schematic.

## 5. Extracted node capacitance

The wiring capacitance of each net, summed over all its coupling terms in the extraction of
this drawn ring, is listed below against the schematic's wire load. Device capacitance comes
from the kit's models in both netlists.

| Net | Extraction (fF) | Largest terms (fF) | Schematic wire load (fF) |
|---|---|---|---|
| ring1 | 77.8 | 33.8 to vring, 25.4 to vss, 10.1 to ring_out, 8.4 to ring2 | 3 |
| ring2 | 77.7 | 33.7 to vring, 25.5 to vss, 10.1 to ring_out, 8.4 to ring1 | 3 |
| ring_out | 82.9 | 35.0 to vring, 27.7 to vss, 10.1 to ring1 and to ring2 | 5 |
| vring | 235.1 | 94.0 to vss, 35.0 to ring_out, 33.8 to ring1, 33.7 to ring2, 30.1 to vdd | 16 |

The shared diffusion gives each stage output half of the drain area that the schematic lines
carry (15.1 um2 of pfet and 7.5 um2 of nfet drain, against 30.2 um2 and 15.1 um2), which
offsets part of the added wiring. The frequency ratio of 0.86 at equal current corresponds to
about 16% more switched capacitance per stage.

## 6. Limitations

The fine DAC, the proportional switch and the vring trunk are not drawn, and their loads on
vring are absent from both netlists except for cw_vring in the schematic. Resistance was not
extracted, so the figures hold for capacitance alone. The same five vband_p values are used
at every corner, so the slow corner spans 385 to 777 MHz and the fast corner 538 to 1416 MHz
in the schematic. No generator failed, and no DRC error was left.

## 7. The drawn ring in the core

bench/ring_in_core.py puts the extraction of the drawn ring in place of the core's ring, supply
source, capacitor and their wire loads, keeps the fine DAC and proportional switch as schematic,
and reads the fine curve at one band with the dco bench's own routine, with the header, cells
and ngspice settings of the sign-off run of commit 02381b1. The bands are the presets of that
run. The schematic variant gave the sign-off run's fine curves to the last digit.

| Corner | Band | Netlist | f at fine 0 (MHz) | f at fine 512 (MHz) | f at fine 1023 (MHz) | Fine span (%) |
|---|---|---|---|---|---|---|
| slow | 244 | schematic | 781.503 | 800.480 | 819.099 | 4.697 |
| slow | 244 | drawn ring | 691.751 | 708.778 | 725.475 | 4.758 |
| typical | 215 | schematic | 779.411 | 799.829 | 819.957 | 5.069 |
| typical | 215 | drawn ring | 675.655 | 693.669 | 711.438 | 5.159 |

The drawn ring runs the core at 0.885 of its schematic frequency at slow and 0.867 at typical
at the same band, as the ring alone did. The fine span as a fraction of frequency holds (it
grows by 1% to 2% of itself), so the extraction moves the band that reaches 800 MHz and not the
fine window. These runs were made from a copy of the script with fixed paths; the committed
script was run again for the slow schematic row only.

A band search of the core with the drawn ring at slow (the dco bench's own search, run from a
copy of the script; the committed `search` option was not run) put 800 MHz at band 312 in place
of 244, where the fine span is 4.731% (fine 0 to 1023 from 781.297 to 819.162 MHz) and the fine
preset is 500. The searched bands gave 724.23 MHz at 255 and 887.61 MHz at 383, so the coarse
range at slow still reaches 800 MHz with room. The cold crossing is taken up in section 8.

## 8. Re-centring the core for the drawn ring

### 8.1 Runs

The core is re-centred from the figures of this section, which compare the core with its
schematic ring against the core with the extraction of the drawn ring. Each row comes from one
ngspice run (one thread) of the dco bench's own transient points: the fixture, pin moves, time
step and period count of bench/dco.py, with fine code 512, one proportional unit and bb low
unless a table says otherwise, 24 periods after 20 ns, and 64 periods for the proportional pair.
The core's supply was split off through a 0 V source, so that each run also gives the core
current, the band current and the current of the whole DCO chain (bias, coarse DAC, core, level
restorer and output buffer into 0.5 pF). The drawn variant replaces the ring, its source, the
capacitor and their wire loads by the extraction, as in section 7. In both variants the fine
DAC, the proportional switch and the cell gate line are still schematic with their estimated wire
loads, and the vring trunk of the drawn variant is absent. The runs were made from a copy of
bench/ring_in_core.py extended for these points and for the trial sizes of section 8.5, with the
netlist and ngspice settings of the sign-off tool's dco folder at commit 3d51e43, whose analog
files are those of 02381b1. The committed script was not run for these figures.

The conditions of the runs are listed below. The crossings slow_cold and fast_hot are those of
the coarse range targets, and their headers were written from the sign-off slow and fast headers
with the temperature and supply changed.

| Condition | Transistors | Supply (V) | Temperature (°C) | R and C | Header                          |
|-----------|-------------|------------|------------------|---------|---------------------------------|
| typical   | tt          | 1.80       | 27               | nominal | sign-off typical                |
| slow      | ss          | 1.71       | 125              | high    | sign-off slow                   |
| slow_cold | ss          | 1.71       | -40              | high    | sign-off slow at -40 °C         |
| fast_hot  | ff          | 1.71       | 125              | low     | sign-off fast at 1.71 V, 125 °C |

The time step of each point is set from a guessed frequency, as in the bench, but here one
guess serves a whole run. The schematic rows at slow therefore differ from the dco bench's own
run at slow by up to 5e-5 of a frequency, and the span at the 800 MHz band reads 4.814% here
against 4.820% there. Schematic and drawn rows use the same steps and compare directly.

### 8.2 Top and floor of the coarse range

The coarse range at its two crossings and at the slow corner is given below, at fine code 512.
The core current is the mean over the measured periods.

| Condition | Code | Netlist    | f (MHz) | Drawn / schematic | Core current (mA) | Band current (uA) |
|-----------|------|------------|---------|-------------------|-------------------|-------------------|
| slow_cold | 511  | schematic  | 990.2   |                   | 1.238             | 199.4             |
| slow_cold | 511  | drawn ring | 843.5   | 0.852             | 1.238             | 199.4             |
| slow      | 511  | schematic  | 1155.5  |                   | 1.968             | 322.5             |
| slow      | 511  | drawn ring | 1028.1  | 0.890             | 1.968             | 322.5             |
| fast_hot  | 0    | schematic  | 387.3   |                   | 0.376             | 60.1              |
| fast_hot  | 0    | drawn ring | 342.6   | 0.885             | 0.376             | 60.1              |

With the drawn ring, code 511 at slow_cold gives 843.5 MHz, which misses the 880 MHz target by
4.2%. The drawn ring runs slowest against its schematic in the cold, as the ring alone did at
the fast corner in section 4. The sign-off slow corner still reaches 1028 MHz, so coarse_high
holds there. At fast_hot the drawn ring brings code 0 from 387.3 MHz, over the 375 MHz target,
to 342.6 MHz.

### 8.3 Fine span, gain and proportional unit at slow

The fine span and the oscillator gain at the slow corner's two bands are given below. The bands
are those nearest 400 and 800 MHz at fine code 512: 37 and 244 for the schematic, as in the
dco bench, and 59 and 312 for the drawn ring. Interpolation puts 400 MHz at code 60.1 with the
drawn ring, one code above the band that was run. α is taken between codes 8 below and 8
above the band, with the band currents measured in the same run, which agree with the dco
bench's DC sweep at slow within 0.01%.

| Band    | Netlist    | Code | f at fine 0 (MHz) | f at fine 1023 (MHz) | Fine span (%) | α     |
|---------|------------|------|-------------------|----------------------|---------------|-------|
| 400 MHz | schematic  | 37   | 390.391           | 409.437              | 4.879         | 0.725 |
| 400 MHz | drawn ring | 59   | 388.096           | 407.213              | 4.926         | 0.722 |
| 800 MHz | schematic  | 244  | 781.571           | 819.195              | 4.814         | 0.649 |
| 800 MHz | drawn ring | 312  | 781.398           | 819.273              | 4.847         | 0.639 |

The smallest span with the drawn ring is 4.847%, at the 800 MHz band, against 4.6% (fine_span),
which leaves 5.4% of the limit in hand. The drawn ring lowers α by 0.4% at 400 MHz and by 1.4%
at 800 MHz, and the span rises by 1.0% and 0.7% of itself. The fine window therefore does not
move. The largest fine step was not run with these bands. Scaled from the dco bench's DC sweep at
slow (0.00486% at 400 MHz, 0.00478% at 800 MHz) by the ratio of the spans, it is about 0.0049%,
against 0.006% (fine_step). Section 8.6 gives the step measured with the proposed sizes.

The proportional unit at the 800 MHz band (bb high against bb low, 64 periods each) is given
below.

| Netlist    | f, bb low (MHz) | f, bb high (MHz) | Unit (%) | Unit (fine LSB) |
|------------|-----------------|------------------|----------|-----------------|
| schematic  | 800.513         | 800.699          | 0.0232   | 4.94            |
| drawn ring | 800.492         | 800.680          | 0.0235   | 4.96            |

### 8.4 Current and power at 800 MHz

The currents at 800 MHz at the typical corner are given below, interpolated linearly between
the two measured codes that bracket 800 MHz (215 and 223 for the schematic, 284 and 292 for the
drawn ring). α is taken between the codes 8 below and 8 above the middle code of each run (207
and 223, 276 and 292).

| Netlist    | Band for 800 MHz | Core current (mA) | DCO chain current (mA) | α at 800 MHz |
|------------|------------------|-------------------|------------------------|--------------|
| schematic  | 215.1            | 0.946             | 2.312                  | 0.683        |
| drawn ring | 284.3            | 1.162             | 2.562                  | 0.679        |

The drawn ring needs 22.8% more core current for 800 MHz, and the chain draws 0.250 mA more,
which is 0.45 mW at 1.80 V. The sign-off run of 02381b1 gave 4.389 mW in lock at typical with
the schematic core (row power). With the drawn ring the loop would then draw about 4.84 mW,
against 14 mW. This is an estimate, because the loop bench was not run with the drawn ring. The
other blocks of the loop draw the same current in both cases.

### 8.5 Band mirror and floor trials

The sizes below were tried in the netlist of the runs only, with the drawn ring. The band diode
is xmband in baton_coarse_dac (8 fingers of the ring source's unit device), and the always-on
units are xmu_base and xms_base.

| Condition | Code | Diode fingers | Always-on units | f (MHz) | Core current (mA) | Target             |
|-----------|------|---------------|-----------------|---------|-------------------|--------------------|
| slow_cold | 511  | 8             | 80              | 843.5   | 1.238             | at least 880 MHz   |
| slow_cold | 511  | 7             | 80              | 923.2   | 1.407             | at least 880 MHz   |
| slow_cold | 511  | 7             | 78              | 921.2   | 1.403             | at least 880 MHz   |
| slow      | 511  | 7             | 80              | 1110.2  | 2.225             | at most 2.5 mA     |
| fast_hot  | 0    | 7             | 80              | 377.2   | 0.429             | at most 375 MHz    |
| fast_hot  | 0    | 7             | 78              | 370.4   | 0.418             | at most 375 MHz    |

From the first two rows, α at code 511 at slow_cold is 0.707, so 880 MHz needs 1.062 times
the core current, which is a ring mirror ratio of at least 5.84 against today's 5.5. Seven
diode fingers raise every source on vband_p by 8/7 and give 923.2 MHz. They also raise code 0 at
fast_hot to 377.2 MHz, and 78 always-on units bring it back to 370.4 MHz.

### 8.6 Proposed sizes in the dco bench

The dco bench was run whole on the core with the drawn ring, seven band diode fingers and 78
always-on units, at slow and at fast, as `SIGNOFF_CORNER=<corner> SIGNOFF_HEADER=<sign-off
header> SIGNOFF_NETLIST=<netlist with these sizes> python3 bench/dco.py`. The schematic columns
are the same bench in the CI run of 3d51e43, whose analog files are those of 02381b1, and the
drawn columns hold the drawn ring with the proposed sizes. The figures are given below. At fast
the divider counted every trial up to three times the DCO's top frequency, so its 200% is a
lower bound in both columns.

| Figure                    | Row         | Limit   | slow, schematic | slow, drawn  | fast, schematic | fast, drawn  |
|---------------------------|-------------|---------|-----------------|--------------|-----------------|--------------|
| f at code 0 (MHz)         | coarse_low  | ≤ 400   | 303.1           | 287.7        | 318.7           | 290.9        |
| f at code 511 (MHz)       | coarse_high | ≥ 800   | 1155.7          | 1108.3       | 1331.9          | 1250.6       |
| Largest coarse step (%)   | coarse_step | ≤ 1.5   | 0.612           | 0.587        | 0.712           | 0.654        |
| Fine span (%)             | fine_span   | ≥ 4.6   | 4.820           | 4.858        | 5.541           | 5.640        |
| Largest fine step (%)     | fine_step   | ≤ 0.006 | 0.00486         | 0.00490      | 0.00565         | 0.00579      |
| Divider margin (%)        | divider_top | ≥ 0     | 105.6           | 112.8        | 200             | 200          |
| α at 400 and 800 MHz      |             |         | 0.726, 0.649    | 0.722, 0.641 | 0.773, 0.712    | 0.774, 0.710 |
| Bands for 400 and 800 MHz |             |         | 37, 244         | 45, 265      | 27, 196         | 40, 225      |
| Proportional unit (%)     |             |         | 0.0233          | 0.0232       | 0.0257          | 0.0253       |
| DCO top frequency (MHz)   |             |         | 1187.8          | 1137.7       | 1377.3          | 1294.0       |

### 8.7 Sizes to change before the rest is drawn

The band mirror must change before the fine DAC and the proportional switch are drawn. The fine
cell and the proportional unit need not, and the current budget is restated below.

- Band mirror. xmband in baton_coarse_dac goes from 8 to 7 fingers, which sets the ring mirror
  to 1:6.29 and raises the ring source, the cell copy and the proportional sources together by
  8/7. The drawn ring stays as it is, and the fine and proportional fractions do not move. A
  larger ring source would need the ring redrawn and would shrink both fractions.
- Always-on units. xmu_base and xms_base go from 80 to 78 with the mirror, which keeps code 0 at
  fast_hot at 370.4 MHz, under the 375 MHz target.
- Fine cell. No change. With the drawn ring the smallest span is 4.858% at slow and the largest
  step 0.00579% at fast, both inside their rows, and α moves by at most 1.4%. The drawn ring
  raises span and step by 0.7% to 2.5% of themselves. The window over the crossings (crossings.md,
  section 5.2) was short before the ring was drawn and is neither mended nor widened by it.
- Proportional unit. No change. It is 0.0232% at slow with the drawn ring, 4.9 fine LSB, as with
  the schematic ring.
- Current budget. The core needs 1.16 mA for 800 MHz at typical with the drawn ring, against
  0.95 mA with the schematic ring, and the mirror change leaves this as it is, because the band
  for 800 MHz moves down by the same factor. At the sign-off corners the core draws most at code
  511 at slow, 2.23 mA with seven diode fingers, within the block's 2.5 mA. At the slow_low_rc
  crossing the band current at code 511 is 1.61 times that of slow (crossings.md, section 3),
  which would put the core near 3.6 mA. That crossing was not run here. The loop's power at
  typical is estimated at 4.84 mW, against 14 mW.

The vring trunk and the wiring of the fine DAC and the proportional switch load vring and split,
not the ring's stage outputs, and are absent from every figure here. The core is to be run again
once they are drawn.

### 8.8 Not run

The crossings other than slow_cold and fast_hot, the typical corner with the proposed sizes, the
fine DAC under mismatch, the cell hand-over, the loop bench and LVS were not run with the drawn
ring. The largest fine step with today's sizes (section 8.3) is scaled, not run, and the loop's
power (section 8.4) is estimated from the DCO chain's current. The proposed sizes were tried in
the netlist of the runs only, and analog/ is unchanged.

## 9. Re-centring applied

The band diode xmband in baton_coarse_dac now has seven fingers of the unit device and the
always-on units are 78, as proposed in section 8.7, so the ring source copies the band current
1:6.29. The fine DAC bench's fixture diode and band offset, and BASE_UNITS of bench/dco.py and
bench/baton_loop.py, follow the coarse DAC. The ring is not redrawn. The core itself was repaired
at the same time (DCO core design notes, sections 25 to 30), so the figures after the change hold
for the repaired core with the new mirror.

### 9.1 Drawn ring

`RING_POINTS=0.57 make ring-extraction` was run again on commit dec0643, whose ring lines are
those of every later commit. Magic's drc(full) style reported 0 errors, and the point at
vband_p = 0.57 V gave the following figures, the same as in section 4 to the last printed digit,
since the ring's lines are unchanged.

| Corner | Schematic (MHz) | Extraction (MHz) | Ring current, both (mA) | Ratio |
|---|---|---|---|---|
| tt | 842.0  | 730.7  | 0.910 | 0.868 |
| ss | 675.9  | 602.1  | 0.886 | 0.891 |
| ff | 1184.0 | 1018.1 | 1.276 | 0.860 |

### 9.2 Range at the crossings

bench/ring_in_core.py now takes a crossing of scripts/crossings.py as its condition and a list
of band and fine codes, and prints the frequency and the current of the whole DCO chain (bias,
coarse DAC, core, level restorer and output buffer into 0.5 pF) at each point. The runs below use
the cells and ngspice settings of the sign-off dco run at typical of section 29 of the DCO core
notes (commit 50bce19, `python3 bench/ring_in_core.py CONDITION drawn|schematic CODE:512
build/runs/dco2_typical`). The rows before the change use the core and coarse DAC of commit
e746271 in the same cells file.

| Condition | Code | Netlist | Mirror | f (MHz) | Chain current (mA) | Target |
|---|---|---|---|---|---|---|
| slow_cold | 511 | drawn ring | 8 fingers, 80 units, core of e746271 | 844.4 | 2.634 | at least 880 MHz |
| slow_cold | 511 | drawn ring | 7 fingers, 78 units, repaired core   | 918.0 | 3.067 | at least 880 MHz |
| slow_cold | 511 | schematic  | 7 fingers, 78 units, repaired core   | 1075.6 | 3.279 | |
| fast_hot  | 0   | drawn ring | 8 fingers, 80 units, core of e746271 | 342.9 | 1.052 | at most 375 MHz |
| fast_hot  | 0   | drawn ring | 7 fingers, 78 units, repaired core   | 372.2 | 1.211 | at most 375 MHz |
| fast_hot  | 0   | schematic  | 7 fingers, 78 units, repaired core   | 420.6 | 1.277 | |

With the drawn ring, code 511 at slow_cold reaches 918.0 MHz, 4.3% over the target, and code 0
at fast_hot stays at 372.2 MHz, under its target. The core with the cell copy of two parallel
units (commit dec0643) gave 918.3 and 372.3 MHz. The committed script gives 844.4 MHz for the
old core where the copy of section 8 gave 843.5 MHz. The schematic ring at fast_hot puts code 0
at 420.6 MHz, over the specification's 400 MHz of coarse_low, which the sign-off rows do not
judge at that crossing and which the drawn ring brings back under the target (crossings notes,
section 7).

### 9.3 DCO bench and current

The dco bench's figures before and after the change are given below (schematic, whole DCO
chain). Before is section 20 of the DCO core notes, the core of 147 devices and the mirror of
eight fingers; after is section 29 of the same notes.

| Figure | Row | typical, before | typical, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|---|
| f(0) (MHz) | coarse_low, at most 400 | 312.5 | 339.7 | 303.0 | 329.3 | 318.6 | 346.4 |
| f(511) (MHz) | coarse_high, at least 800 | 1251.6 | 1352.1 | 1155.7 | 1243.3 | 1331.9 | 1442.4 |
| Coarse step (%) | coarse_step, at most 1.5 | 0.667 | 0.764 | 0.612 | 0.701 | 0.713 | 0.811 |
| Fine span (%) | fine_span, at least 4.6 | 5.21 | 4.925 | 4.82 | 4.762 | 5.54 | 5.033 |
| Fine step (%) | fine_step, at most 0.006 | 0.00538 | 0.00543 | 0.00486 | 0.00538 | 0.00565 | 0.00544 |
| Divider margin (%) | divider_top, at least 0 | 152.7 | 135.9 | 105.6 | 92.0 | 200 | 189.9 |

The core draws 1.103, 1.293 and 0.977 mA at its 800 MHz band at typical, slow and fast (finedac
bench, section 29 of the DCO core notes), against 0.964, 1.130 and 0.860 mA for the corners'
build in runs of the same day. The 0.139 mA more at typical is the cell line's copy and diode
and the amplifier's sink, about 0.25 mW at 1.80 V. Operating points with vring held at 1.05 V
(finedac fixture, scaled to the coarse DAC's 322.5 uA at code 511 at slow) put the core at about
2.59 mA at code 511 at slow, against about 2.26 mA for the old core with the same mirror. The
core's budget is therefore restated as 2.6 mA at code 511 at the slow corner. The loop was not
run with the repaired core. From the 4.42 mW of the whole transistor loop at typical on commit
fa51989 (loop notes), the loop is estimated at 4.67 mW with the schematic ring and about 5.1 mW
with the drawn one (section 8.4), against the specification's 14 mW.

## 10. The whole core drawn

### 10.1 Floorplan

layout/baton_dco_core.tcl draws the whole of baton_dco_core with the kit's Magic device
generators, one generator call for each device of the schematic, and writes
build/layout/baton_dco_core/baton_dco_core.gds (`make layout`, 5 s). The block measures about
190 um by 175 um (33,098 um2 by the sign-off's area figure) and holds the 150 devices of the
schematic. The floorplan from the bottom edge is given below.

| Rows (from the bottom) | Contents | Order |
|---|---|---|
| 32 slices along the bottom edge | unary cells with their full and next switches, switch gates to pins on the edge | common-centroid: cell k in slot 15 - k/2 for even k and 16 + k/2 for odd k |
| above the cells | cell diode (480 fingers) on the array's centre line, proportional units and enables beside it | diode centred on the cells |
| middle | nfet mirror (copy in 35, cell line 81), dump sink and amplifier tail, dump amplifier, compensation device, native follower | mirror devices side by side |
| upper | five-bit divider of stacks of two units, with its switch columns on the right | common-centroid by stacks: each weight's top and bottom units mirrored through the array centre |
| top | ring of three 52-finger stages, ring source (44 fingers), vring capacitor, cell copy stacks | stages side by side, not interleaved |

vring runs up the right edge on a 3 um metal4 trunk, and the power lines run on metal3 along
the left edge. Every port is labelled on metal in the top cell.

### 10.2 Checks

`signoff run signoff/baton_dco_core.toml --only drc,lvs,pex` on the drawn core (commit of this
section) gave no violation in either DRC deck, an LVS match of 150 devices and 84 ports, and
4,815 fF of wiring capacitance. The planted fault layout_copy_via (the via2 on the cell copy's
drain left out of the script) splits cell_copy in two, and LVS reports it (145 nets against 144,
run on a patched copy).

### 10.3 Capacitance on the main nets

The table below gives each net's wiring capacitance in Magic's extraction, summed over all its
coupling terms, against the estimated wire load of the schematic that it replaces.

| Net | Extraction (fF) | To vss (fF) | Estimate cw_* (fF) |
|---|---|---|---|
| vring | 371.5 | 116.9 | 16 |
| ring1 | 77.9 | 25.4 | 3 |
| ring2 | 77.8 | 25.5 | 3 |
| ring_out | 87.0 | 30.6 | 5 |
| split | 162.7 | 42.5 | 20 |
| dump | 57.0 | 23.3 | 8 |
| vband_cells | 532.5 | 13.3 | 20 |
| vband_p | 43.2 | 2.3 | 20 |
| prop | 5.4 | 0.8 | 2 |
| amp_out | 16.5 | 8.8 | 4 |

The ring nodes carry about 34 fF each to vring, from the stripes of the stage above the pfet
sources, as in section 5. vring and vband_cells are large but quiet nets, each with its own
capacitor or diode.

### 10.4 Simulating the extraction

Magic writes each finger as its own instance, so the extraction holds 1,417 transistors against
the schematic's 149 and a transient of the loop ran about ten times slower (a band run of the
loop bench at slow took 50 to 57 CPU s against 5 to 6 s). scripts/merge_fingers.py writes
fingers that share all four nets, model, width and length as one device with m and mult equal
to their count, with junction areas and perimeters averaged so that their sums hold, and keeps
every capacitor. `make extracted` takes Magic's extraction through `signoff extract` and merges
it, and both configurations name the merged netlist as the core's own extraction, which the
sign-off matches against the schematic and whose capacitance it compares with Magic's. The core
bench at slow gave the same figures on both netlists (794.765 MHz at band 200 and a fine span
of 4.61373%) in 8.4 against 54.3 CPU s for its first search step.

### 10.5 Effect of the extraction

The figures below compare the schematic with estimated wire loads (clean-clone CI run of commit
918f08f) with the extracted core before the fine window was moved (dco and finedac benches at
slow, `signoff sim ... --corner slow --samples 0`, extracted core of 36 copy fingers).

| Figure (slow) | Schematic | Extracted |
|---|---|---|
| f at code 0 (MHz) | 329.3 | 291.8 |
| f at code 511 (MHz) | 1243.3 | 1117.7 |
| band for 800 MHz | 205 | 259 |
| largest coarse step (%) | 0.701 | 0.651 |
| α at 400 / 800 MHz | 0.724 / 0.648 | 0.719 / 0.640 |
| fine span, dco bench (%) | 4.762 | 4.719 |
| fine span at 800 MHz, finedac bench (%) | 4.652 | 4.616 |
| fine span, core bench (%) | 4.652 | 4.614 |
| largest fine step (%) | 0.00538 | 0.00531 |
| proportional unit, finedac static (LSB) | 5.33 | 5.29 |
| cell hand-over (ps) | 2.76 | 3.77 |
| divider margin (%) | 92.0 | 112.8 |

The ring runs at 0.90 of its schematic frequency at code 511, so 800 MHz moves from band 205 to
259 and the range keeps its room. α falls by about 1%, and the fine span as a fraction of
frequency by about 1% with it. The core bench then met core_fine_span by 0.3% of its limit
(4.614% against 4.6%) at slow, the corner of lowest α, while the largest step under mismatch
had about 5% in hand (0.005713% at typical, schematic).

### 10.6 Fine window after extraction

The fine window must leave equal room on the span at the lowest α and on the step under
mismatch at the highest. The nfet copy that feeds the cells went from 36 to 35 input fingers
against 81 on the cell line, which raises the cell current, the proportional unit, the dump sink
and the amplifier tail by 2.9%. The layout draws the copy as 7 fingers by 5 rows in place of 6
by 6, and the substrate ties above the mirror follow the taller of its two devices. DRC and LVS
passed again at the first run. The core bench at slow then gave a span of 4.738% (3.0% in hand),
and the step under mismatch is expected at about 0.00588% (2% in hand).
Thirty mismatch samples at typical on the extraction (`signoff sim signoff/baton.toml finedac
--corner typical`, commit 4fddd5d) gave a largest step of 0.005877% (sample 22) against the
0.006% of fine_step_mismatch, and a smallest step of 0.004423%.

### 10.7 The loop on the extracted core

The table below gives the whole transistor run of the loop bench on the extracted core, one
`signoff sim signoff/baton.toml loop --corner <corner> --samples 0` at each corner on commit
4fddd5d, against the schematic's clean-clone CI run of commit 918f08f.

| Figure | typical, schematic | typical, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| preset band | 181 | 237 | 205 | 259 | 165 | 222 |
| settle (ns) | 1440 | 1540 | 1600 | 1760 | 1560 | 1320 |
| model settle (ns) | 1620 | 1740 | 1620 | 2420 | 1540 | 1720 |
| preset error (LSB) | +0.28 | +0.14 | +1.44 | +1.34 | -0.25 | -1.02 |
| unit toggled / static (kHz) | 195.1 / 204.3 | 169.5 / 185.5 | 185.3 / 207.0 | 152.2 / 194.8 | 223.4 / 212.4 | 182.5 / 193.6 |
| jitter p-p (ps) | 17.4 | 15.8 | 14.2 | 13.6 | 17.5 | 13.7 |
| spur (dBc) | -70.6 | -68.9 | -75.1 | -75.3 | -67.9 | -73.3 |
| power (mW) | 4.63 | 5.11 | 4.71 | 5.17 | 4.69 | 5.18 |
| bench CPU (s) | 1,359 | 1,424 | 1,173 | 1,173 | 1,710 | 1,704 |

The loop locks at every corner, and its jitter, spur and power rows hold with room. The core
draws about 0.5 mW more, because the slower ring needs a band code some 55 higher for 800 MHz.
The proportional unit measured with bb toggling falls to 0.78 of the static step at slow
(0.89 on the schematic). The 371 fF of wiring on vring (16 fF estimated) is the likely cause,
because it slows the step's response, but that was not measured apart.

The loop model no longer agrees with the transistor run at slow and fast (model_agreement, at
most 20%). At slow the model follows the transistor's error within 10 ps through its first
swing (196 ps down to -117 ps), and the transistor then swings back by 35 ps about its mean of
-10 ps against 44 ps in the model, so the model's last exit from the 40 ps band comes one
half-swing later. At fast the transistor is damped from the first swing on (undershoot 57 ps,
model 98 ps). The model was run again from the same tables, outside the bench, to find the
cause. With the static unit in place of the toggled one it settles in 1520 ns at slow and
1620 ns at fast, but its first swing at slow then undershoots by 84 ps against the transistor's
117 ps. With its preset error moved by 1.5 or 3 LSB either way it keeps the late second swing.
Neither form follows the transistor run, so the extra damping of the extracted core is not yet
explained. The lock points agree (the model's last 64 codes average 525.08 at slow and 505.03 at
fast, the transistor's 524.66 and 505.02), but at fast the transistor's error falls by 13 ps
over the first six cycles against 5 ps in the model, as if its DCO ran about 1.3 LSB faster
just after the release than in lock. A slow settling of vring, split or dump after the hold
with bb high, and a phase kick at every LSB change of the divider, whose split and dump nodes
now carry 163 and 57 fF, are candidates that were not measured.

A least-squares fit of the transistor run's DCO frequency in each reference cycle at slow gives
36.2 kHz a code, 157.3 kHz for bb in that cycle, 37.9 kHz for bb in the cycle before and
-8.8 kHz for bb two cycles before (12.8 kHz rms residual), so part of the proportional step
arrives one cycle late. A trial form of the
model, run outside the bench from a copy, took the static unit and a phase kick at every change
of bb that restores the toggled unit ((static - toggled) times 20 ns over 800 MHz, 1.06, 0.40 and
0.28 ps at slow, typical and fast). It settled in 1520, 1640 and 1620 ns at slow, typical and
fast against 1760, 1540 and 1320 ns, so it met 20% at slow and typical and missed at fast, where
the transistor's first undershoot (57 ps) stays well under the model's (84 ps). That trial was
not taken into the model as it stood. The model now adds the held unit while bb is high and a
switch kick at each rise of bb, both from the unit deck at the same corner, and its settling
came within -1.3%, -9.1% and +14.7% of the transistor run at typical, slow and fast (model notes,
section 6).

### 10.8 Not run

The crossings (`make crossings`) and `make lock-corners` were not run on the extracted core.
Resistance was not extracted. The other blocks of the loop are still schematics with wire
loads.

### 10.9 One script for the ring

The ring's own script was retired once the core's script drew the same cell, and
`make ring-extraction` now draws the core and extracts its ring cell, whose labels the core's
script makes ports of that cell. Run with one vband_p point (0.61 V), it gave 0 DRC errors and
extracted-to-schematic frequency ratios of 0.857, 0.883 and 0.849 at tt, ss and ff, as in
section 4.
