* ------------------------------------------------------------------------------
* baton_bias.sp  Beta-multiplier current reference
* ------------------------------------------------------------------------------

.subckt baton_bias vdd vss en ibias_n

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
xmen_n    en_n  en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ static gate, minimum size
xmen_p    en_n  en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1   $ twice the NMOS width for a mid-rail trip

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
xmp_diode vp    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2   $ 10 uA core branch, l=1 to limit the supply pull
xmp_copy  vn    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2   $ matches the diode
xmn_diode vn    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2   $ W/L of 2 keeps the pair in moderate inversion
xmn_wide  vp    vn    vr    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8   $ four times the diode, K = 4
xres      vr    vss   vss        sky130_fd_pr__res_high_po_0p35 l=8.3 mult=1                                $ 9.2 kohm with heads, 95 mV across it at 10 uA

* ------------------------------------------------------------------------------
* Output branch
* ------------------------------------------------------------------------------
xmp_out   diode vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12  $ six times the core, 60 uA
xmn_out   diode diode vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=120 $ 120 coarse DAC units at 0.5 uA each

* ------------------------------------------------------------------------------
* Gate-line filter
* ------------------------------------------------------------------------------
* The core's flicker noise reaches every current of the DCO through this line.
* With the DAC's own 12 pF of gate the pole sits near 8 kHz. The resistor's
* thermal noise above the pole falls as 1/(R C^2), which sets both sizes.
xres_filter diode ibias_n vss    sky130_fd_pr__res_high_po_0p35 l=1000 mult=1                              $ 1.0 Mohm, a plain resistor body, so .noise holds its thermal noise
xcap_filter vss ibias_n vss vss  sky130_fd_pr__nfet_01v8 w=5    l=5    ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40 $ 6.4 pF at the gate line's 0.53 to 0.66 V

* The bypass holds the gate line on the diode through start-up and the band
* search that follows. The sequencer drops en for four reference cycles before
* every search, so each search runs with the bypass closed. With the bypass
* open, each DAC switch leaves the charge that it couples in on the line for the
* filter's 21 us, which would move a search by up to 73 codes.
xbypass   diode hold  ibias_n vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ line within 0.2% 0.6 us after en with the DAC's load
xdummy    ibias_n hold_b ibias_n vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1   $ half the bypass, takes back its channel charge

* ------------------------------------------------------------------------------
* Bypass timer
* ------------------------------------------------------------------------------
* The bypass opens 25 to 40 us after en rises, after the ninth step of the
* search (22.4 us) and before the lock gear (43.36 us). The resistor's
* negative temperature coefficient offsets the detector's threshold near Vtn,
* which falls with temperature. A timer fed from the bias current spread 3:1
* over the crossings. The timer is reset while en is low, within the four
* reference cycles that the sequencer holds it low, and its MIM part lifts it
* with the supply when en rises with the supply.
xmtim_rst timer en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ resets the timer within the sequencer's 80 ns off time (58 ns at ss, -40 C); l=0.5 leaks under 0.1 nA at ff, 125 C
xres_timer timer tim_tail vss    sky130_fd_pr__res_xhigh_po_0p35 l=700 mult=1                               $ about 5 Mohm
xmtim_on  tim_tail en vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ no current while disabled
xcap_timer timer vdd              sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1                                    $ 3.2 pF to vdd
xcap_tmos vss timer vss vss      sky130_fd_pr__nfet_01v8 w=5    l=5    ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ 3.2 pF, kept off the MIM corner, which widens the spread

xmdet_n   sensed_n timer vss vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1   $ strong against the pull-up
xmdet_p   sensed_n en_n vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ weak pull-up, off while disabled
xminv1_n  armed sensed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ long to limit the crossbar current on the slow input
xminv1_p  armed sensed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
xminv2_n  hold_b armed vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ sharp edges, so the two switches change together
xminv2_p  hold_b armed vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1   $ l=0.5, a minimum pfet leaks 90 nA at ff, 125 C
xminv3_n  hold  hold_b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xminv3_p  hold  hold_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The NOR pull-up is a long weak PMOS so that its trip point sits near the NMOS
* threshold, well below vn in operation, and so that it draws little current.
xmst_p1   st1   en_n  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ weak pull-up
xmst_p2   kick  vn    st1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ weak pull-up
xmst_n1   kick  vn    vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1   $ strong against the pull-up, low trip
xmst_n2   kick  en_n  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ holds kick low while disabled
xmkick    vp    kick  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ a few uA into the core, enough to leave the zero state

* ------------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------------
xmoff_vp  vp    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ turns the PMOS mirror off
xmoff_vn  vn    en_n  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ drains the NMOS gates
xmoff_out diode en_n vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ parks the DAC gate line at vss through the closed bypass

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vp     vp    vss   5f                                                                                   $ 25 um of met1 at 0.2 fF/um
cw_vn     vn    vss   5f                                                                                   $ 25 um of met1 at 0.2 fF/um
cw_kick   kick  vss   2f                                                                                   $ 10 um of met1 at 0.2 fF/um
cw_ibias_n ibias_n vss 40f                                                                                 $ 200 um of met2 to the coarse DAC at 0.2 fF/um
cw_diode  diode vss   4f                                                                                   $ 20 um of met1 at 0.2 fF/um
cw_timer  timer vss   4f                                                                                   $ 20 um of met1 at 0.2 fF/um
cw_hold   hold  vss   4f                                                                                   $ 20 um of met1 at 0.2 fF/um
cw_hold_b hold_b vss  2f                                                                                   $ 10 um of met1 at 0.2 fF/um

.ends baton_bias
