* ------------------------------------------------------------------------------
* baton_bbpd.sp  Arbiter bang-bang phase detector with retiming
* ------------------------------------------------------------------------------

* ==============================================================================
* Flip-flop
* ==============================================================================

* Static transmission-gate master-slave flop, rising edge
.subckt baton_bbpd_dff vdd vss d clk q qb

* local clock phases
xm_ckb_n   ckb  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum, drives four gates
xm_ckb_p   ckb  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ twice n for a centred threshold
xm_ckd_n   ckd  ckb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum, drives four gates
xm_ckd_p   ckd  ckb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ twice n

* master latch
xm_tm_n    d    ckb  m    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate
xm_tm_p    d    ckd  m    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate
xm_mb_n    mb   m    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ drives slave pass gate and keeper
xm_mb_p    mb   m    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ twice n
xm_mf_n    mf   mb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper, isolated by its gate
xm_mf_p    mf   mb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper
xm_km_n    mf   ckd  m    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm_km_p    mf   ckb  m    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum

* slave latch
xm_ts_n    mb   ckd  s    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate
xm_ts_p    mb   ckb  s    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate
xm_sb_n    sb   s    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ drives keeper and one output stage
xm_sb_p    sb   s    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ twice n
xm_sf_n    sf   sb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper
xm_sf_p    sf   sb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper
xm_ks_n    sf   ckb  s    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm_ks_p    sf   ckd  s    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum

* output stages
xm_q_n     q    s    vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ 20 fF load in about 40 ps
xm_q_p     q    s    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=1  $ twice n
xm_qb_n    qb   sb   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ same as q, so both loads see equal edges
xm_qb_p    qb   sb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=1  $ twice n

* wire loads
cw_ckb     ckb  vss  1.2f  $ 8 um of met1 at 0.15 fF/um
cw_ckd     ckd  vss  1.2f  $ 8 um of met1 at 0.15 fF/um
cw_m       m    vss  0.3f  $ 2 um of li1 at 0.15 fF/um
cw_mb      mb   vss  0.5f  $ 3 um of met1 at 0.15 fF/um
cw_s       s    vss  0.5f  $ 3 um of met1 at 0.15 fF/um
cw_sb      sb   vss  0.5f  $ 3 um of met1 at 0.15 fF/um
.ends baton_bbpd_dff

* ==============================================================================
* Detector
* ==============================================================================

* The sampler is a cross-coupled NAND arbiter rather than a flop. A flop reads
* late by its setup time, which moves with corner; the arbiter is the same seen
* from either input, so its nominal offset is zero at every corner and only
* mismatch remains. Its state equals a flop's sample of div_clk at the ref_clk
* edge until the first falling input, so the capture flop is clocked about
* 0.5 ns after ref_clk, and the retiming flop then has a full reference period.
.subckt baton_bbpd vdd vss ref_clk div_clk bb bb_n

* arbiter
xm_ar_pi   won_ref  ref_clk  vdd      vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ 1 um pairs hold the mismatch offset near 2 ps rms
xm_ar_pf   won_ref  won_div  vdd      vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ same
xm_ar_ni   won_ref  ref_clk  stk_ref  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ input next to the output, so the first edge pulls down at once
xm_ar_nf   stk_ref  won_div  vss      vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ same
xm_br_pi   won_div  div_clk  vdd      vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ mirror of the ref side
xm_br_pf   won_div  won_ref  vdd      vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ mirror
xm_br_ni   won_div  div_clk  stk_div  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ mirror
xm_br_nf   stk_div  won_ref  vss      vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ mirror

* grant inverters
xm_gr_n    late     won_ref  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ small, to keep the arbiter nodes light
xm_gr_p    late     won_ref  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ twice n
xm_gd_n    early    won_div  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ twin of the late side, keeps the arbiter balanced
xm_gd_p    early    won_div  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ twin

* reference clock buffer
xm_rb_n    ref_b    ref_clk  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum, the pin load that div_clk copies
xm_rb_p    ref_b    ref_clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ twice n
xm_rk_n    rck      ref_b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ drives the retiming flop and the delay line
xm_rk_p    rck      ref_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1  $ twice n

* divided clock dummy load
* The dummy copies the reference buffer's first stage and its load, so both
* pins carry the same capacitance and edge rate into the arbiter.
xm_db_n    div_b    div_clk  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ copy of xm_rb_n
xm_db_p    div_b    div_clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ copy of xm_rb_p
xm_dk_n    div_d    div_b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ copy of xm_rk_n
xm_dk_p    div_d    div_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1  $ copy of xm_rk_p

* capture clock delay
xm_d1_n    cd1      rck      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ long channel for delay
xm_d1_p    cd1      rck      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ long channel for delay
xm_d2_n    cd2      cd1      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ long channel for delay
xm_d2_p    cd2      cd1      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ long channel for delay
xm_d3_n    cd3      cd2      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ long channel for delay
xm_d3_p    cd3      cd2      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ long channel for delay
xm_d4_n    cck      cd3      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ short channel, sharp edge into the flop
xm_d4_p    cck      cd3      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ twice n

* capture and retiming flops
xcapture   vdd vss late   cck  held  held_n  baton_bbpd_dff
xretime    vdd vss held   rck  bb    bb_n    baton_bbpd_dff

* wire loads
cw_won_ref won_ref  vss  0.6f  $ 4 um of li1 and met1 at 0.15 fF/um
cw_won_div won_div  vss  0.6f  $ 4 um of li1 and met1 at 0.15 fF/um
cw_late    late     vss  0.9f  $ 6 um of met1 at 0.15 fF/um
cw_early   early    vss  0.9f  $ twin of cw_late
cw_ref_b   ref_b    vss  0.6f  $ 4 um of met1 at 0.15 fF/um
cw_div_b   div_b    vss  0.6f  $ twin of cw_ref_b
cw_rck     rck      vss  3f    $ 20 um of met1 at 0.15 fF/um
cw_div_d   div_d    vss  3f    $ twin of cw_rck
cw_cck     cck      vss  1.5f  $ 10 um of met1 at 0.15 fF/um
cw_held    held     vss  1.5f  $ 10 um of met1 at 0.15 fF/um
cw_bb      bb       vss  1.5f  $ 10 um of met1 to the block edge at 0.15 fF/um
cw_bb_n    bb_n     vss  1.5f  $ 10 um of met1 to the block edge at 0.15 fF/um
.ends baton_bbpd
