* ------------------------------------------------------------------------------
* baton_level.sp  Ring-to-rail clock restorer
* ------------------------------------------------------------------------------
* The ring swings from vss to vring only, so its tap is AC coupled into an
* inverter held at its own trip point. Duty then follows the ring, not vring.

.subckt baton_level vdd vss ring_out dco_clk

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
xcouple    ring_out   trip       sky130_fd_pr__cap_mim_m3_1    w=5  l=5  m=1                  $ 50 fF, 10x the trip-point gate so 90% of the swing arrives
xfeedback  trip       stage1     vss  sky130_fd_pr__res_xhigh_po_0p35 l=20 mult=1       $ about 110 kOhm, high-pass corner near 30 MHz

* ------------------------------------------------------------------------------
* Trip-point inverter
* ------------------------------------------------------------------------------
xstage1_p  stage1     trip       vdd       vdd    sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ small gate load on the ring tap
xstage1_n  stage1     trip       vss       vss    sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ trip point near vdd/2

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
xstage2_p  stage2     stage1     vdd       vdd    sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ fan-out of three from stage 1
xstage2_n  stage2     stage1     vss       vss    sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xstage3_p  dco_clk    stage2     vdd       vdd    sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74 as=1.74 pd=12.6 ps=12.6 m=1  $ 40 fF of prescaler and buffer in under 60 ps
xstage3_n  dco_clk    stage2     vss       vss    sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_trip    trip       vss  1f    $ 5 um of met1 at 0.2 fF/um
cw_stage1  stage1     vss  1f    $ 5 um of met1 at 0.2 fF/um
cw_stage2  stage2     vss  1f    $ 5 um of met1 at 0.2 fF/um
cw_dco_clk dco_clk    vss  6f    $ 30 um of met1 to the divider and buffer

.ends baton_level
