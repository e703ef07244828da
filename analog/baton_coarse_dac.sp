* ------------------------------------------------------------------------------
* baton_coarse_dac.sp  Binary coarse current DAC and band mirror
* ------------------------------------------------------------------------------

.subckt baton_coarse_dac vdd vss ibias_n band0 band1 band2 band3 band4 band5 band6 band7 band8 band_hold vband_p

* ------------------------------------------------------------------------------
* Band mirror
* ------------------------------------------------------------------------------
xmband    band_diode band_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7 mult=7  $ unit device of the DCO band mirror, 1:6.29 into the ring

* ------------------------------------------------------------------------------
* Band-line filter
* ------------------------------------------------------------------------------
* The units, the diode and the bias reach the ring only through this low-pass,
* whose corner sits near 8 kHz, far below the loop's crossover.
xres_band band_diode vband_p vss       sky130_fd_pr__res_high_po_0p35 l=1000 mult=1                                   $ 1.0 Mohm, a plain resistor body, so .noise holds its thermal noise
xcap_band vdd        vband_p vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=100  $ 18.5 pF, about 20 pF with the core's gates; low Vt keeps it inverted up to the line's 0.78 V

* ------------------------------------------------------------------------------
* Bypass
* ------------------------------------------------------------------------------
* band_hold closes the gate through every band change, so the line follows the
* diode with a time constant of 25 to 65 ns. The gate and its dummies sit in
* wells tied to band_diode (the nfets in an isolated pwell over deep nwell), so
* no junction on vband_p is biased and none leaks through the 1 Mohm. The
* dummies take back the channel charge and edge coupling when the gate opens,
* each switched by the opposite edge to its partner.
xbypass_n band_diode band_hold   vband_p band_diode sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ carries the line, which sits at 0.30 to 0.78 V; w=4 keeps the count error near 0.14
xbypass_p band_diode band_hold_b vband_p band_diode sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ helps at the line's top, and its edge offsets the nfet's
xdummy_n  vband_p    band_hold_b vband_p band_diode sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ half the nfet, both ends on the line
xdummy_p  vband_p    band_hold   vband_p band_diode sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=1  $ three eighths of the pfet, the least step over the corners; half leaves up to 2.3 LSB
xhold_n   band_hold_b band_hold  vss     vss        sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1  $ complement for the pfet and the nfet dummy
xhold_p   band_hold_b band_hold  vdd     vdd        sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=1  $ twice the nfet, so both edges are near one inverter delay

* ------------------------------------------------------------------------------
* Always-on units
* ------------------------------------------------------------------------------
* The always-on group keeps a switch tied on, so that every unit sees the same
* drain voltage and the fixed group stays matched to the binary bits.
xmu_base base       ibias_n vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=68   $ 68 units set the lowest band, 34 uA
xms_base band_diode vdd     base vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=68   $ one switch per unit, as in the bits

* ------------------------------------------------------------------------------
* Binary bits
* ------------------------------------------------------------------------------
* Every bit has one switch per unit, so the switch drop and the unit drain
* voltage are the same at every weight and the MSB step stays one unit.
xmu_bit0 bit0       ibias_n vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1    $ unit, weak inversion at 0.5 uA, saturated above 0.15 V
xms_bit0 band_diode band0   bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1    $ minimum switch, drop under 1 mV at 0.5 uA
xmu_bit1 bit1       ibias_n vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2    $ weight 2
xms_bit1 band_diode band1   bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2    $ one switch per unit
xmu_bit2 bit2       ibias_n vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4    $ weight 4
xms_bit2 band_diode band2   bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4    $ one switch per unit
xmu_bit3 bit3       ibias_n vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8    $ weight 8
xms_bit3 band_diode band3   bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8    $ one switch per unit
xmu_bit4 bit4       ibias_n vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16   $ weight 16
xms_bit4 band_diode band4   bit4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16   $ one switch per unit
xmu_bit5 bit5       ibias_n vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32   $ weight 32
xms_bit5 band_diode band5   bit5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32   $ one switch per unit
xmu_bit6 bit6       ibias_n vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64   $ weight 64
xms_bit6 band_diode band6   bit6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64   $ one switch per unit
xmu_bit7 bit7       ibias_n vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=128  $ weight 128
xms_bit7 band_diode band7   bit7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=128  $ one switch per unit
xmu_bit8 bit8       ibias_n vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=256  $ weight 256
xms_bit8 band_diode band8   bit8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=256  $ one switch per unit

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vband_p    vband_p     vss  30f   $ 150 um of met2 to the DCO core at 0.2 fF/um
cw_diode      band_diode  vss  20f   $ 100 um of met2 along the unit switches to the diode at 0.2 fF/um
cw_sum        base        vss  10f   $ 50 um of met1 along the unit array at 0.2 fF/um
cw_hold       band_hold   vss  20f   $ 100 um of met1 from the logic's buffer at 0.2 fF/um
cw_hold_b     band_hold_b vss  4f    $ 20 um of met1 to the pfet and the nfet dummy at 0.2 fF/um

.ends baton_coarse_dac
