BATON output buffer bench
* ------------------------------------------------------------------------------
* outbuf.sp  Output buffer edges and power at 800 MHz
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/baton_outbuf.sp

.param vdd = 1.8
.param period = 1.25n
.temp 27
.options method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd       vdd      0  {vdd}
vdd_buf   vdd_buf  0  {vdd}

* ------------------------------------------------------------------------------
* Clock source
* ------------------------------------------------------------------------------
* Two kit inverters shape the pulse, so dco_clk has the edges and the source
* impedance of a logic gate rather than those of an ideal source.
vclk      clk_src  0  pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
xshape    clk_src  0 0 vdd vdd clk_mid  sky130_fd_sc_hd__inv_1
xdrive    clk_mid  0 0 vdd vdd dco_clk  sky130_fd_sc_hd__inv_2
c_prescaler dco_clk 0 3f   $ TSPC prescaler clock input on the same line

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbuf      vdd_buf 0 dco_clk clk_out  baton_outbuf
c_load    clk_out 0 0.5p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.tran 2p 25n

.control
set num_threads=1
run

* Sentinels catch a measure that fails and keeps no value. An average over a
* window past the end of the run gives 0 with no error, so the run length is checked too.
let missing   = 1e99
let rail      = missing
let rise_time = missing
let fall_time = missing
let high_from = missing
let high_to   = missing
let next_rise = missing
let supply_i  = missing

meas tran rail      avg v(vdd_buf) from=10n to=20n
let low_level  = 0.2 * rail
let high_level = 0.8 * rail
let mid_level  = 0.5 * rail
meas tran rise_time trig v(clk_out) val=$&low_level  rise=10 targ v(clk_out) val=$&high_level rise=10
meas tran fall_time trig v(clk_out) val=$&high_level fall=10 targ v(clk_out) val=$&low_level  fall=10
meas tran high_from when v(clk_out)=$&mid_level rise=10
meas tran high_to   when v(clk_out)=$&mid_level fall=10
meas tran next_rise when v(clk_out)=$&mid_level rise=11
meas tran supply_i  avg i(vdd_buf) from=10n to=20n

* Checks
let measured  = (rail lt missing) and (rise_time lt missing) and (fall_time lt missing) and (high_from lt missing)
let measured  = measured and (high_to lt missing) and (next_rise lt missing) and (supply_i lt missing)
let measured  = measured and (vecmax(time) ge 24.99n)
let outbuf_ok = 0

* Figures
if measured
  let rise_ps   = rise_time * 1e12
  let fall_ps   = fall_time * 1e12
  let cycle     = next_rise - high_from
  let high      = high_to - high_from
  let high      = high + cycle * (high lt 0)
  let duty_pct  = 100 * high / cycle
  let power_mw  = -supply_i * rail * 1e3
  let freq_mhz  = 1e-6 / cycle
  let outbuf_ok = (rise_ps lt 150) and (fall_ps lt 150) and (duty_pct gt 45) and (duty_pct lt 55)
  let outbuf_ok = outbuf_ok and (freq_mhz gt 799) and (freq_mhz lt 801)
  print power_mw rise_ps fall_ps duty_pct freq_mhz
end
print outbuf_ok
.endc
.end
