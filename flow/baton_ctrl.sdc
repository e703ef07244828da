# ------------------------------------------------------------------------------
# baton_ctrl.sdc  Constraints of the PLL control logic
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clocks
set reference_period 20.0

# The DCO's highest top frequency on record is 1605.5 MHz, divided by the
# smallest N of 8. The divided clock is high for N - 6 DCO cycles, 2 of 8.
set divided_period 4.9
set divided_high   [expr {$divided_period * 2 / 8}]

create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name div_clk -period $divided_period -waveform [list 0 $divided_high] [get_ports div_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------- port groups
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set register_outputs [get_ports {reg_rdata[*] locked loss_of_lock lol_count[*] fine_code[*]}]
set analog_outputs [get_ports {bias_en band_hold band[*] fine_th[*] fine_next[*] fine_lsb[*] fine_lsb_n[*]
                               pgain[*] p[*] s div_rst}]

# ---------------------------------------------------------------- port budgets
set outside [at_mean_arrival clk]

# The register port and the status lines reach the bus bridge of the
# reference domain across the chip, so each side takes 30% of the period.
set_input_delay {*}$outside -max 6.0 $register_inputs
set_input_delay {*}$outside -min 0.5 $register_inputs
set_output_delay {*}$outside -max 6.0 $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs

# The control lines reach the DCO and the divider, placed beside this block.
set_output_delay {*}$outside -max 3.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# ---------------------------------------------------------------- detector decision
# bb leaves the detector's retiming flop, which the reference clocks: in the
# top level the detector's ref_clk pin and this block's clk port are one node.
# So bb's delays count from the clk port's edge, not from the registers' clock.
# bb changes at the port no earlier than bb_earliest after ref_clk crosses
# mid-rail there, the limit of the row bb_arrival_fast. Its bench measures
# 0.301 ns at the fast corner and 0.287 ns at 1.95 V, the supply of the fast
# Liberty. The input delay counts from the clock's ideal edge. Before derate,
# the timer puts the clk port's crossing 0.105 ns after that edge (the buf_2
# driving cell into the clk net) and adds 0.008 ns on bb's port, so
# clk_port_lead, added to bb_earliest, is their difference rounded down.
# Both are the routed block's at fast. The maximum is a budget.
set bb_earliest   0.28
set clk_port_lead 0.09
set_input_delay -clock clk -max 3.0 [get_ports bb]
set_input_delay -clock clk -min [expr {$bb_earliest + $clk_port_lead}] [get_ports bb]

# ---------------------------------------------------------------- asynchronous reset
# rst is asserted at any time and released through the two-flop synchroniser,
# so only a bound on its delay to the synchroniser is kept. The input delay
# only gives the port its clock.
set_input_delay {*}$outside 0.0 [get_ports rst]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]

# ---------------------------------------------------------------- divided-clock crossing
# The edge count crosses to clk in Gray code through two flops, so a sample
# taken during a change reads the old or the new count. Only the bits' skew
# matters, and it must stay under one divided period.
set_max_delay $divided_period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk]

# The counter's reset is released while the divider is held in restart, so
# no div_clk edge comes near the release. The bound keeps it within a
# reference cycle.
set_max_delay $reference_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks div_clk]
