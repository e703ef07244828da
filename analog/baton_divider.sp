* ------------------------------------------------------------------------------
* baton_divider.sp  Feedback divider, prescaler and swallow counter
* ------------------------------------------------------------------------------

.subckt baton_divider vdd vss rst dco_clk p0 p1 p2 p3 s div_clk
xprescaler vdd vss rst dco_clk mc      pre_clk                     baton_prescaler
xswallow   vdd vss rst pre_clk p0 p1 p2 p3 s mc div_clk           baton_swallow
.ends baton_divider
