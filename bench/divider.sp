BATON divider bench: ratio, high time, restart delay and power over N = 8 to 16
* ------------------------------------------------------------------------------
* divider.sp  Divider ratio, restart and power bench
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include analog/baton_prescaler.sp
.include analog/baton_swallow.sp
.include analog/baton_divider.sp

.param vdd = 1.8
.temp 27
.options method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsupply  vdd      0  {vdd}
vdivider vdd_div  0  {vdd}

* ------------------------------------------------------------------------------
* Clock and control drivers
* ------------------------------------------------------------------------------
* Source levels are set by the control section. Every pin sits behind one kit
* inverter, so a source is the complement of its pin.
vclock   clock_src  0  pulse(0 1.8 0.2n 40p 40p 0.585n 1.25n)
vrestart rst_src    0  pwl(0 0 1n 0 1.05n 1.8)
vp0      p0_src     0  dc 0
vp1      p1_src     0  dc 0
vp2      p2_src     0  dc 0
vp3      p3_src     0  dc 0
vs       s_src      0  dc 0

xclock   clock_src  0 0 vdd vdd dco_clk  sky130_fd_sc_hd__inv_4
xrestart rst_src    0 0 vdd vdd rst      sky130_fd_sc_hd__inv_1
xp0      p0_src     0 0 vdd vdd p0       sky130_fd_sc_hd__inv_1
xp1      p1_src     0 0 vdd vdd p1       sky130_fd_sc_hd__inv_1
xp2      p2_src     0 0 vdd vdd p2       sky130_fd_sc_hd__inv_1
xp3      p3_src     0 0 vdd vdd p3       sky130_fd_sc_hd__inv_1
xs       s_src      0 0 vdd vdd s        sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Divider and its load
* ------------------------------------------------------------------------------
xdut     vdd_div 0 rst dco_clk p0 p1 p2 p3 s div_clk  baton_divider

cload    div_clk    0  10f
xload    div_clk    0 0 vdd vdd detector_in  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Ratio sweep
* ------------------------------------------------------------------------------
.control
set num_threads=1
option method=trap

op
let supply = v(vdd)
let half = supply / 2
let period = 1.25n
let width = period / 2 - 40p
let tstep = period / 50
set supply_text = "$&supply"
set half_text = "$&half"
set period_text = "$&period"
set tstep_text = "$&tstep"
alter @vclock[pulse] = [ 0 $supply_text 0.2n 40p 40p $&width $period_text ]

* rst falls 40% of a cycle after the seventh rising edge of dco_clk
let release = 0.2n + 6.9 * period
let release_end = release + 50p
alter @vrestart[pwl] = [ 0 0 $&release 0 $&release_end $supply_text ]

* Each transient opens a new plot, so values that span the loop are kept as
* variables and read back after every run.
set all_ok = 1
set restart_common = -1
foreach n 8 9 10 11 12 13 14 15 16
  let supply = $supply_text
  let period = $period_text
  let ratio = $n
  let pcount = floor(ratio / 2)
  let swallow = ratio - 2 * pcount
  let bit0 = pcount - 2 * floor(pcount / 2)
  let bit1 = floor(pcount / 2) - 2 * floor(pcount / 4)
  let bit2 = floor(pcount / 4) - 2 * floor(pcount / 8)
  let bit3 = floor(pcount / 8) - 2 * floor(pcount / 16)
  let level0 = supply * (1 - bit0)
  let level1 = supply * (1 - bit1)
  let level2 = supply * (1 - bit2)
  let level3 = supply * (1 - bit3)
  let level_s = supply * (1 - swallow)
  alter vp0 dc = $&level0
  alter vp1 dc = $&level1
  alter vp2 dc = $&level2
  alter vp3 dc = $&level3
  alter vs dc = $&level_s

  let tstop = (12 + 4 * ratio) * period
  tran $tstep_text $&tstop 0 $tstep_text
  let supply = $supply_text
  let half = $half_text
  let period = $period_text
  let ratio = $n

  * measures, each preset so that a failed one is caught
  let t_release = -1
  let t_edge = -1
  let t_rise1 = -1
  let t_rise2 = -1
  let t_rise3 = -1
  let t_rise4 = -1
  let t_rise5 = -1
  let t_fall2 = -1
  let low_max = -1
  let supply_current = 1
  meas tran t_release when v(rst)=$&half fall=1
  meas tran t_edge when v(dco_clk)=$&half rise=1 td=$&t_release
  meas tran t_rise1 when v(div_clk)=$&half rise=1
  meas tran t_rise2 when v(div_clk)=$&half rise=2
  meas tran t_rise3 when v(div_clk)=$&half rise=3
  meas tran t_rise4 when v(div_clk)=$&half rise=4
  meas tran t_rise5 when v(div_clk)=$&half rise=5
  meas tran t_fall2 when v(div_clk)=$&half fall=1 td=$&t_rise2
  meas tran low_max max v(div_clk) from=0.5n to=$&t_release
  meas tran supply_current avg i(vdivider) from=$&t_rise2 to=$&t_rise4

  let ok = 1
  if (t_release < 0) | (t_edge < 0) | (t_rise1 < 0) | (t_rise2 < 0) | (t_rise3 < 0) | (t_rise4 < 0) | (t_rise5 < 0) | (t_fall2 < 0) | (low_max < 0)
    let ok = 0
    echo "measure failed at N = $n"
  end
  if supply_current > 0
    let ok = 0
    echo "supply measure failed at N = $n"
  end

  * period exactly N input cycles, four times over
  let nominal = ratio * period
  let errors = vector(4)
  let errors[0] = t_rise2 - t_rise1 - nominal
  let errors[1] = t_rise3 - t_rise2 - nominal
  let errors[2] = t_rise4 - t_rise3 - nominal
  let errors[3] = t_rise5 - t_rise4 - nominal
  let error_max = vecmax(abs(errors))
  if error_max > 0.05 * period
    let ok = 0
    echo "wrong period at N = $n"
  end

  if (t_rise1 < t_release) | (low_max > 0.1 * supply)
    let ok = 0
    echo "div_clk not held low in restart at N = $n"
  end

  let high_cycles = (t_fall2 - t_rise2) / period
  let delay = (t_rise2 - t_edge) - period * floor((t_rise2 - t_edge) / period)
  let delay_ps = delay * 1e12
  let restart_cycles = floor((t_rise1 - t_edge) / period) + 1
  if $restart_common < 0
    set restart_common = "$&restart_cycles"
  end
  if restart_cycles <> $restart_common
    let ok = 0
    echo "restart delay differs at N = $n"
  end
  if ok < 1
    set all_ok = 0
  end

  echo "high_cycles_n$n = $&high_cycles"
  echo "delay_ps_n$n = $&delay_ps"
  echo "restart_cycles_n$n = $&restart_cycles"
  echo "ok_n$n = $&ok"
  if ratio = 16
    let power_uw = -supply_current * supply * 1e6
    echo "power_uw = $&power_uw"
  end
end

echo "restart_cycles = $restart_common"
echo "divide_ok = $all_ok"
.endc

.end
