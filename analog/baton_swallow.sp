* ------------------------------------------------------------------------------
* baton_swallow.sp  Pulse-swallow counter, N = 2P + S
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

.subckt baton_swallow_flop_clear vdd vss rst rst_n clk clk_n d q q_n
* master latch, open while clk is low
xm1  d    clk_n ma   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate, the path has a full cycle
xm2  d    clk   ma   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate
xm3  mb   ma    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ nand2 pull-up
xm4  mb   rst_n vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ restart only
xm5  mb   ma    m_n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ nand2 two-high stack
xm6  m_n1 rst_n vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ nand2 two-high stack
xm7  mf   mb    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper, minimum
xm8  mf   mb    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper, minimum
xm9  mf   clk   ma   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper pass gate, minimum
xm10 mf   clk_n ma   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper pass gate, minimum
* slave latch, open while clk is high
xm11 mb   clk   sa   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate
xm12 mb   clk_n sa   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate
xm13 q    sa    s_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ nor2 two-high stack, drives logic
xm14 s_p1 rst   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ nor2 two-high stack
xm15 q    sa    vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ nor2 pull-down, drives logic
xm16 q    rst   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ restart only
xm17 q_n  q     vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ complement output drives logic
xm18 q_n  q     vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ complement output drives logic
xm19 q_n  clk_n sa   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper pass gate, minimum
xm20 q_n  clk   sa   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper pass gate, minimum
.ends baton_swallow_flop_clear

.subckt baton_swallow_flop_set vdd vss rst rst_n clk clk_n d q q_n
* master latch, open while clk is low
xm1  d    clk_n ma   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate, the path has a full cycle
xm2  d    clk   ma   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate
xm3  mb   ma    m_p1 vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ nor2 two-high stack
xm4  m_p1 rst   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ nor2 two-high stack
xm5  mb   ma    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ nor2 pull-down
xm6  mb   rst   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ restart only
xm7  mf   mb    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper, minimum
xm8  mf   mb    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper, minimum
xm9  mf   clk   ma   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper pass gate, minimum
xm10 mf   clk_n ma   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper pass gate, minimum
* slave latch, open while clk is high
xm11 mb   clk   sa   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate
xm12 mb   clk_n sa   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum pass gate
xm13 q    sa    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ nand2 pull-up, drives logic
xm14 q    rst_n vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ restart only
xm15 q    sa    s_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ nand2 two-high stack
xm16 s_n1 rst_n vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ nand2 two-high stack
xm17 q_n  q     vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ complement output drives logic
xm18 q_n  q     vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ complement output drives logic
xm19 q_n  clk_n sa   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper pass gate, minimum
xm20 q_n  clk   sa   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ keeper pass gate, minimum
.ends baton_swallow_flop_set

.subckt baton_swallow_inv vdd vss a y
xm1  y    a     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum
xm2  y    a     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ twice xm1 for equal edges
.ends baton_swallow_inv

.subckt baton_swallow_nand2 vdd vss a b y
xm1  y    a     n1   vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ two-high stack
xm2  n1   b     vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ two-high stack
xm3  y    a     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ parallel pull-up
xm4  y    b     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ parallel pull-up
.ends baton_swallow_nand2

.subckt baton_swallow_nand3 vdd vss a b c y
xm1  y    a     n1   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ three-high stack
xm2  n1   b     n2   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ three-high stack
xm3  n2   c     vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ three-high stack
xm4  y    a     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ parallel pull-up
xm5  y    b     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ parallel pull-up
xm6  y    c     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ parallel pull-up
.ends baton_swallow_nand3

.subckt baton_swallow_nor2 vdd vss a b y
xm1  y    a     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ parallel pull-down
xm2  y    b     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ parallel pull-down
xm3  y    a     p1   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ two-high stack
xm4  p1   b     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ two-high stack
.ends baton_swallow_nor2

* y = not (a and b or c)
.subckt baton_swallow_aoi21 vdd vss a b c y
xm1  y    a     n1   vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ two-high branch
xm2  n1   b     vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ two-high branch
xm3  y    c     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ single branch
xm4  y    c     p1   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ two-high stack
xm5  p1   a     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ two-high stack
xm6  p1   b     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ two-high stack
.ends baton_swallow_aoi21

* y = not (a and b or c and d)
.subckt baton_swallow_aoi22 vdd vss a b c d y
xm1  y    a     n1   vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ two-high branch
xm2  n1   b     vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ two-high branch
xm3  y    c     n2   vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ two-high branch
xm4  n2   d     vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1  $ two-high branch
xm5  y    a     p1   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ two-high stack
xm6  y    b     p1   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ two-high stack
xm7  p1   c     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ two-high stack
xm8  p1   d     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1  $ two-high stack
.ends baton_swallow_aoi22

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------

.subckt baton_swallow vdd vss rst pre_clk p0 p1 p2 p3 s mc div_clk

* restart
xrst   vdd vss rst rst_n                                       baton_swallow_inv

* state b2 b1 b0, restart at 001
xbit0  vdd vss rst rst_n pre_clk clk_n next0_n b0_n b0         baton_swallow_flop_clear
xbit1  vdd vss rst rst_n pre_clk clk_n next1_n b1_n b1         baton_swallow_flop_set
xbit2  vdd vss rst rst_n pre_clk clk_n next2_n b2_n b2         baton_swallow_flop_set
xhigh  vdd vss rst rst_n pre_clk clk_n high_next_n high_n high baton_swallow_flop_set

* terminal count at 001
xtc0   vdd vss b0 b1_n b2_n tc_n                               baton_swallow_nand3
xtc1   vdd vss tc_n tc                                         baton_swallow_inv

* decrement
xdec1  vdd vss b1 b0_n b1_n b0 dec1                            baton_swallow_aoi22
xlow0  vdd vss b1 b0 low_zero                                  baton_swallow_nor2
xlow1  vdd vss b1_n b0_n low_one                               baton_swallow_nand2
xdec2  vdd vss b2 low_zero b2_n low_one dec2                   baton_swallow_aoi22

* Load p2 p1 p0 at terminal count. The decrement is 000 there, so an OR stands in for the
* multiplexer. P = 8 loads 000, which the down-counter passes through as an eighth state, so
* p3 carries no logic.
xnext0 vdd vss tc p0 b0_n next0_n                              baton_swallow_aoi21
xnext1 vdd vss tc p1 dec1 next1_n                              baton_swallow_aoi21
xnext2 vdd vss tc p2 dec2 next2_n                              baton_swallow_aoi21

* output high from the load through state 4
xhigh0 vdd vss tc dec2 high_next_n                             baton_swallow_nor2

* swallow request in the state after terminal count
xmc0   vdd vss s tc mc_n                                       baton_swallow_nand2

* drivers
xm1 clk_n   pre_clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ drives 16 minimum pass gates
xm2 clk_n   pre_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1  $ twice xm1
xm3 mc      mc_n    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ drives two 1 um prescaler gates and 20 um of wire
xm4 mc      mc_n    vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1  $ twice xm3
xm5 div_clk high_n  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ drives 10 fF and the detector input
xm6 div_clk high_n  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=1  $ twice xm5

* wire loads
cw_clk_n    clk_n    vss  8f  $ 40 um of met1 at 0.2 fF/um along four flops
cw_tc       tc       vss  4f  $ 20 um of met1 at 0.2 fF/um to five gates
cw_dec2     dec2     vss  2f  $ 10 um of met1 at 0.2 fF/um
cw_mc       mc       vss  4f  $ 20 um of met1 at 0.2 fF/um to the prescaler
cw_div_clk  div_clk  vss  4f  $ 20 um of met1 at 0.2 fF/um to the block edge

.ends baton_swallow
