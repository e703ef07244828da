* ------------------------------------------------------------------------------
* baton_prescaler.sp  TSPC divide-by-2/3 prescaler
* ------------------------------------------------------------------------------

.subckt baton_prescaler vdd vss rst dco_clk mc pre_clk

* ------------------------------------------------------------------------------
* Restart synchroniser
* ------------------------------------------------------------------------------
* Two flops retime the release to dco_clk, so a release close to a clock edge
* cannot leave the toggle stage half set.
xm1  rst_n   rst     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum, static line
xm2  rst_n   rst     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum, static line
xm3  r1_top  rst_n   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum, one flop delay is allowed
xm4  r1_in   dco_clk r1_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm5  r1_in   rst_n   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm6  r1_pre  dco_clk vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm7  r1_pre  r1_in   r1_n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm8  r1_n1   dco_clk vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm9  r1_out  r1_pre  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm10 r1_out  dco_clk r1_n2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm11 r1_n2   r1_pre  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm12 r2_top  r1_out  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm13 r2_in   dco_clk r2_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm14 r2_in   r1_out  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm15 r2_pre  dco_clk vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm16 r2_pre  r2_in   r2_n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm17 r2_n1   dco_clk vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm18 run     r2_pre  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ drives two gates of stage A
xm19 run     dco_clk r2_n2  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ drives two gates of stage A
xm20 r2_n2   r2_pre  vss    vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ drives two gates of stage A

* ------------------------------------------------------------------------------
* Toggle stage A (stores qa_n)
* ------------------------------------------------------------------------------
* Input latch, nand3 of qa_n, qb_n and run. The clock device sits next to a_in
* so that the shared node above it cannot charge a_in while dco_clk is high.
xm21 a_in    dco_clk a_top  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 m=1  $ clock device of the two-high pull-up
xm22 a_top   qa_n    vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ one of three parallel, each sees the clock device in series
xm23 a_top   qb_n    vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ as xm22
xm24 a_top   run     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ restart only, no speed needed
xm25 a_in    qa_n    a_n1   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ three-high stack, latest input on top
xm26 a_n1    qb_n    a_n2   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ three-high stack
xm27 a_n2    run     vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ three-high stack
* precharged stage
xm28 a_pre   dco_clk vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ precharge within half a cycle at 2 GHz
xm29 a_pre   a_in    a_n3   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ evaluate path, two-high
xm30 a_n3    dco_clk vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ evaluate path, two-high
* output stage
xm31 qa_n    a_pre   vdd    vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ drives qa_n fan-out of four gates
xm32 qa_n    dco_clk a_n4   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ two-high pull-down, clock on top isolates qa_n
xm33 a_n4    a_pre   vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ two-high pull-down
* true output
xm34 qa      qa_n    vdd    vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ drives stage B input and the output inverter
xm35 qa      qa_n    vss    vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ half of xm34 for equal edges

* ------------------------------------------------------------------------------
* Swallow stage B (stores qb_n)
* ------------------------------------------------------------------------------
* input latch, nand2 of qa and mc
xm36 b_in    dco_clk b_top  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 m=1  $ as xm21
xm37 b_top   qa      vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ as xm22
xm38 b_top   mc      vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ as xm22
xm39 b_in    qa      b_n1   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ two-high stack, qa arrives last
xm40 b_n1    mc      vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ two-high stack
* precharged stage
xm41 b_pre   dco_clk vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ as xm28
xm42 b_pre   b_in    b_n3   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ as xm29
xm43 b_n3    dco_clk vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ as xm30
* output stage
xm44 qb_n    b_pre   vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ drives stage A input only
xm45 qb_n    dco_clk b_n4   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ two-high pull-down, clock on top
xm46 b_n4    b_pre   vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ two-high pull-down

* ------------------------------------------------------------------------------
* Output to the counter clock
* ------------------------------------------------------------------------------
xm47 pre_clk qa      vdd    vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 m=1  $ drives the counter clock net, about 25 fF
xm48 pre_clk qa      vss    vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 m=1  $ half of xm47

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_dco_clk  dco_clk  vss  4f  $ 20 um of met1 at 0.2 fF/um over 17 gates
cw_qa_n     qa_n     vss  1f  $ 5 um of met1 at 0.2 fF/um
cw_qa       qa       vss  2f  $ 10 um of met1 at 0.2 fF/um
cw_qb_n     qb_n     vss  2f  $ 10 um of met1 at 0.2 fF/um
cw_pre_clk  pre_clk  vss  6f  $ 30 um of met1 at 0.2 fF/um to the counter

.ends baton_prescaler
