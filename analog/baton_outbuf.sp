* ------------------------------------------------------------------------------
* baton_outbuf.sp  Output clock buffer for 0.5 pF
* ------------------------------------------------------------------------------

.subckt baton_outbuf vdd vss dco_clk clk_out

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------
* Stages grow by three or four. The PMOS is 2.7 times the NMOS width, which evens the
* edges and keeps the duty cycle near 50%.
xmn1  stage1  dco_clk  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1   $ small load on dco_clk
xmp1  stage1  dco_clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.39  as=0.39  pd=3.28 ps=3.28 m=1   $ 2.7 times the NMOS
xmn2  stage2  stage1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4   $ fan-out of four
xmp2  stage2  stage1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.39  as=0.39  pd=3.28 ps=3.28 m=4   $ fan-out of four
xmn3  stage3  stage2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12  $ fan-out of three
xmp3  stage3  stage2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.39  as=0.39  pd=3.28 ps=3.28 m=12  $ fan-out of three
xmn4  clk_out stage3   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=36  $ 18 um keeps the slow-corner edges under 150 ps
xmp4  clk_out stage3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.39  as=0.39  pd=3.28 ps=3.28 m=36  $ 49 um to match the fall

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_dco_clk  dco_clk  vss  4f    $ 20 um of met1 from the level restorer at 0.2 fF/um
cw_stage1   stage1   vss  1f    $ 5 um of met1 at 0.2 fF/um
cw_stage2   stage2   vss  2f    $ 10 um of met1 at 0.2 fF/um
cw_stage3   stage3   vss  4f    $ 20 um of met1 at 0.2 fF/um
cw_clk_out  clk_out  vss  20f   $ 100 um of met2 to the pad ring at 0.2 fF/um

.ends baton_outbuf
