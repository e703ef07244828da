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
xmp_out   ibias_n vp  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12  $ six times the core, 60 uA
xmn_out   ibias_n ibias_n vss vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=120 $ 120 coarse DAC units at 0.5 uA each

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
xmoff_out ibias_n en_n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ parks the DAC gate line at vss

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vp     vp    vss   5f                                                                                   $ 25 um of met1 at 0.2 fF/um
cw_vn     vn    vss   5f                                                                                   $ 25 um of met1 at 0.2 fF/um
cw_kick   kick  vss   2f                                                                                   $ 10 um of met1 at 0.2 fF/um
cw_ibias_n ibias_n vss 40f                                                                                 $ 200 um of met2 to the coarse DAC at 0.2 fF/um

.ends baton_bias
