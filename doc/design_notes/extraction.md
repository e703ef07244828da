# Ring layout and extraction notes

## 1. Design

The cell baton_ring is the first drawn part of baton_dco_core. It holds the three-stage
low-Vt ring, the ring supply source and the vring decoupling capacitor, with the sizes and
device types of the schematic. The fine DAC, the proportional switch and the vring trunk that
cw_vring stands for are not drawn yet. Every device comes from the kit's Magic device
generators, and the wiring is placed by the script layout/baton_ring.tcl at fixed coordinates.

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

`make ring-extraction` runs bench/ring_extraction.sh, which draws the cell with
layout/baton_ring.tcl in Magic with the kit's magicrc, checks it, extracts it and runs the
testbench below. The .mag files, baton_ring.gds and the extraction are written to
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
range at slow still reaches 800 MHz with room. The cold crossing's 880 MHz at code 511 has not
been run with the drawn ring.
