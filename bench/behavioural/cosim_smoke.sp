BATON control logic in ngspice through d_cosim
* ------------------------------------------------------------------------------
* cosim_smoke.sp  Control logic co-simulated with Icarus
* ------------------------------------------------------------------------------

* ==============================================================================
* Stimulus
* ==============================================================================

* 50 MHz reference, first rising edge at 10 ns
vclk  clk  0  pulse(0 1.8 10n 100p 100p 9.9n 20n)

* bb changes 1 ns after a reference edge and is high three cycles in four
vbb   bb   0  pulse(0 1.8 11n 100p 100p 59.9n 80n)

* divided clock on frequency, 5 ns after the reference
vdiv  div  0  pulse(0 1.8 15n 100p 100p 9.9n 20n)

vrst  rst  0  pwl(0 1.8 50n 1.8 50.1n 0)
vhi   hi   0  1.8
vlo   lo   0  0

* ==============================================================================
* Logic
* ==============================================================================

* divide 16, gear 2, preset fine 512, preset band 256, manual
aadc [div
+     hi lo lo lo lo
+     hi lo
+     hi lo lo lo lo lo lo lo lo lo
+     hi lo lo lo lo lo lo lo lo
+     hi bb rst clk]
+    [d_div_clk
+     d_divide4 d_divide3 d_divide2 d_divide1 d_divide0
+     d_gear1 d_gear0
+     d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+     d_band8 d_band7 d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0
+     d_manual d_bb d_rst d_clk] to_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* Most significant bit first
acosim [d_div_clk
+       d_divide4 d_divide3 d_divide2 d_divide1 d_divide0
+       d_gear1 d_gear0
+       d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+       d_band8 d_band7 d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0
+       d_manual d_bb d_rst d_clk]
+      [d_band_hold d_locked
+       d_lc7 d_lc6 d_lc5 d_lc4 d_lc3 d_lc2 d_lc1 d_lc0
+       d_band_i8 d_band_i7 d_band_i6 d_band_i5 d_band_i4 d_band_i3 d_band_i2 d_band_i1 d_band_i0
+       d_th30 d_th29 d_th28 d_th27 d_th26 d_th25 d_th24 d_th23 d_th22 d_th21 d_th20
+       d_th19 d_th18 d_th17 d_th16 d_th15 d_th14 d_th13 d_th12 d_th11 d_th10
+       d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0
+       d_nx31 d_nx30 d_nx29 d_nx28 d_nx27 d_nx26 d_nx25 d_nx24 d_nx23 d_nx22 d_nx21 d_nx20
+       d_nx19 d_nx18 d_nx17 d_nx16 d_nx15 d_nx14 d_nx13 d_nx12 d_nx11 d_nx10
+       d_nx9 d_nx8 d_nx7 d_nx6 d_nx5 d_nx4 d_nx3 d_nx2 d_nx1 d_nx0
+       d_lsbn4 d_lsbn3 d_lsbn2 d_lsbn1 d_lsbn0
+       d_lsb4 d_lsb3 d_lsb2 d_lsb1 d_lsb0
+       d_pg4 d_pg3 d_pg2 d_pg1 d_pg0
+       d_p_i3 d_p_i2 d_p_i1 d_p_i0 d_s_i d_div_rst_i
+       d_lol
+       d_fc9 d_fc8 d_fc7 d_fc6 d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0] logic
.model logic d_cosim simulation="ivlng" sim_args=["build/rtl/baton_cosim.vvp"] delay=10p

* ==============================================================================
* Monitors
* ==============================================================================

adac [d_fc9 d_fc8 d_fc7 d_fc6 d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0
+     d_lol d_div_rst_i d_pg4 d_pg3 d_pg2 d_pg1 d_pg0 d_th15 d_nx16 d_locked d_band_hold]
+    [fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0
+     lol div_rst_i pg4 pg3 pg2 pg1 pg0 th15 nx16 locked band_hold] from_logic
.model from_logic dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

.options method=trap

.control
set num_threads=1
tran 0.1n 4u

* Monitored fine code and proportional units
let code  = (v(fc0) + 2*v(fc1) + 4*v(fc2) + 8*v(fc3) + 16*v(fc4) + 32*v(fc5)
+         + 64*v(fc6) + 128*v(fc7) + 256*v(fc8) + 512*v(fc9)) / 1.8
let units = (v(pg0) + 2*v(pg1) + 4*v(pg2) + 8*v(pg3) + 16*v(pg4)) / 1.8

meas tran fine_start find code         at=300n
meas tran fine_end   find code         at=1.99u
meas tran release_at when v(div_rst_i)=0.9 rise=1
meas tran hold_fall  when v(band_hold)=0.9 fall=1
meas tran lock_at    when v(locked)=0.9    rise=1
meas tran lock_end   find v(locked)        at=3.99u
meas tran pgain_end  find units        at=1.99u
meas tran lol_end    find v(lol)       at=1.99u
meas tran rst_end    find v(div_rst_i) at=1.99u
meas tran th15_end   find v(th15)      at=1.99u
meas tran nx16_end   find v(nx16)      at=1.99u

if fine_end > fine_start
  echo "cosim_smoke: fine code rose from $&fine_start to $&fine_end"
else
  echo "cosim_smoke: fine code did not rise"
end
if lock_end > 0.9
  echo "cosim_smoke: band_hold fell at $&hold_fall s, divider released at $&release_at s, locked at $&lock_at s"
else
  echo "cosim_smoke: lock not declared"
end
.endc

.end
