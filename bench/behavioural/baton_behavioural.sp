* ------------------------------------------------------------------------------
* baton_behavioural.sp  Behavioural stand-ins for loop bring-up
* ------------------------------------------------------------------------------
* Same names and ports as the transistor blocks, so a bring-up deck can take
* any of them in place of the real one. Never used in a sign-off figure.

.model behav_in  adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model behav_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model behav_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
.model behav_inv d_inverter(rise_delay=1p fall_delay=1p)
.model behav_and d_and(rise_delay=1p fall_delay=1p)
.model behav_integrator int(gain=1 out_ic=0 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1)
.model behav_div16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=100p fall_delay=100p)

* ---------------------------------------------------------------- DCO chain
* Band code carried as 1 mV per code on vband_p
.subckt baton_bias vdd vss en ibias_n
r_bias ibias_n vss 1meg
.ends

.subckt baton_coarse_dac vdd vss ibias_n band0 band1 band2 band3 band4 band5 band6 band7 band8 band_hold vband_p
b_code vband_p vss v = 1m*( (v(band0)>vdd/2)*1 + (v(band1)>vdd/2)*2 + (v(band2)>vdd/2)*4
+ + (v(band3)>vdd/2)*8 + (v(band4)>vdd/2)*16 + (v(band5)>vdd/2)*32 + (v(band6)>vdd/2)*64
+ + (v(band7)>vdd/2)*128 + (v(band8)>vdd/2)*256 )
.ends

* f = 300 MHz ((80 + band)/80)^0.8 (1 + 4.7% fine/1024 + 0.025% per unit while bb is high)
.subckt baton_dco_core vdd vss vband_p
+ fine_th_n0 fine_th_n1 fine_th_n2 fine_th_n3 fine_th_n4 fine_th_n5 fine_th_n6 fine_th_n7
+ fine_th_n8 fine_th_n9 fine_th_n10 fine_th_n11 fine_th_n12 fine_th_n13 fine_th_n14 fine_th_n15
+ fine_th_n16 fine_th_n17 fine_th_n18 fine_th_n19 fine_th_n20 fine_th_n21 fine_th_n22 fine_th_n23
+ fine_th_n24 fine_th_n25 fine_th_n26 fine_th_n27 fine_th_n28 fine_th_n29 fine_th_n30
+ fine_next_n0 fine_next_n1 fine_next_n2 fine_next_n3 fine_next_n4 fine_next_n5 fine_next_n6 fine_next_n7
+ fine_next_n8 fine_next_n9 fine_next_n10 fine_next_n11 fine_next_n12 fine_next_n13 fine_next_n14 fine_next_n15
+ fine_next_n16 fine_next_n17 fine_next_n18 fine_next_n19 fine_next_n20 fine_next_n21 fine_next_n22 fine_next_n23
+ fine_next_n24 fine_next_n25 fine_next_n26 fine_next_n27 fine_next_n28 fine_next_n29 fine_next_n30 fine_next_n31
+ fine_lsb0 fine_lsb1 fine_lsb2 fine_lsb3 fine_lsb4 fine_lsb_n0 fine_lsb_n1 fine_lsb_n2 fine_lsb_n3 fine_lsb_n4
+ pgain_n0 pgain_n1 pgain_n2 pgain_n3 pgain_n4 bb bb_n ring_out
b_cells cells vss v = (v(fine_th_n0)<vdd/2) + (v(fine_th_n1)<vdd/2) + (v(fine_th_n2)<vdd/2)
+ + (v(fine_th_n3)<vdd/2) + (v(fine_th_n4)<vdd/2) + (v(fine_th_n5)<vdd/2) + (v(fine_th_n6)<vdd/2)
+ + (v(fine_th_n7)<vdd/2) + (v(fine_th_n8)<vdd/2) + (v(fine_th_n9)<vdd/2) + (v(fine_th_n10)<vdd/2)
+ + (v(fine_th_n11)<vdd/2) + (v(fine_th_n12)<vdd/2) + (v(fine_th_n13)<vdd/2) + (v(fine_th_n14)<vdd/2)
+ + (v(fine_th_n15)<vdd/2) + (v(fine_th_n16)<vdd/2) + (v(fine_th_n17)<vdd/2) + (v(fine_th_n18)<vdd/2)
+ + (v(fine_th_n19)<vdd/2) + (v(fine_th_n20)<vdd/2) + (v(fine_th_n21)<vdd/2) + (v(fine_th_n22)<vdd/2)
+ + (v(fine_th_n23)<vdd/2) + (v(fine_th_n24)<vdd/2) + (v(fine_th_n25)<vdd/2) + (v(fine_th_n26)<vdd/2)
+ + (v(fine_th_n27)<vdd/2) + (v(fine_th_n28)<vdd/2) + (v(fine_th_n29)<vdd/2) + (v(fine_th_n30)<vdd/2)
b_lsb lsb vss v = (v(fine_lsb0)>vdd/2)*1 + (v(fine_lsb1)>vdd/2)*2 + (v(fine_lsb2)>vdd/2)*4
+ + (v(fine_lsb3)>vdd/2)*8 + (v(fine_lsb4)>vdd/2)*16
b_units units vss v = (v(pgain_n0)<vdd/2)*1 + (v(pgain_n1)<vdd/2)*2 + (v(pgain_n2)<vdd/2)*4
+ + (v(pgain_n3)<vdd/2)*8 + (v(pgain_n4)<vdd/2)*16
b_freq frequency vss v = 300e6*pwr((80 + v(vband_p)*1000)/80, 0.8)
+ * (1 + 0.047*(32*v(cells) + v(lsb))/1024 + 0.00025*v(units)*(v(bb)>vdd/2))
a_phase frequency phase behav_integrator
b_ring ring_out vss v = vdd/2*(1 + tanh(8*sin(2*3.141592653589793*v(phase))))
.ends

.subckt baton_level vdd vss ring_out dco_clk
b_level dco_clk vss v = vdd/2*(1 + tanh(10*(v(ring_out) - vdd/2)))
.ends

* ---------------------------------------------------------------- divider, N = 16 only
.subckt baton_divider vdd vss rst dco_clk p0 p1 p2 p3 s div_clk
a_in [dco_clk rst] [clock reset] behav_in
a_hold reset run behav_inv
a_gate [clock run] gated behav_and
a_div gated divided behav_div16
a_out [divided] [div_clk] behav_out
.ends

* ---------------------------------------------------------------- detector
* bb is high when the divided edge comes after the reference edge
.subckt baton_bbpd vdd vss ref_clk div_clk bb bb_n
a_in [ref_clk div_clk] [ref divided] behav_in
a_sample divided ref null null sample sample_n behav_dff
a_retime sample_n ref null null late late_n behav_dff
a_out [late late_n] [bb bb_n] behav_out
.ends

* ---------------------------------------------------------------- output buffer
.subckt baton_outbuf vdd vss dco_clk clk_out
b_out clk_out vss v = vdd/2*(1 + tanh(10*(v(dco_clk) - vdd/2)))
.ends
