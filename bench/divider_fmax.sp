BATON divider bench: highest input frequency counted at every N
* ------------------------------------------------------------------------------
* divider_fmax.sp  Highest divider input frequency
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
* Frequency search
* ------------------------------------------------------------------------------
.control
set num_threads=1
option method=trap

op
let supply = v(vdd)
let half = supply / 2
set supply_text = "$&supply"
set half_text = "$&half"

* Bisection in MHz. A frequency passes when every N gives three periods of
* exactly N input cycles after restart.
set low_mhz = 500
set high_mhz = 4000
set low_passed = 0
set last_mhz = 0
repeat 8
  let low = $low_mhz
  let high = $high_mhz
  let trial = floor((low + high) / 2)
  if $low_passed = 0
    let trial = low
  end
  set trial_text = "$&trial"
  set trial_ok = 1
  foreach n 8 9 10 11 12 13 14 15 16
    let supply = $supply_text
    let trial = $trial_text
    let period = 1e-6 / trial
    let width = period / 2 - 40p
    let tstep = period / 50
    let release = 0.2n + 6.9 * period
    let release_end = release + 50p
    alter @vclock[pulse] = [ 0 $supply_text 0.2n 40p 40p $&width $&period ]
    alter @vrestart[pwl] = [ 0 0 $&release 0 $&release_end $supply_text ]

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

    set period_text = "$&period"
    let tstop = (12 + 3 * ratio) * period
    tran $&tstep $&tstop 0 $&tstep
    let half = $half_text
    let period = $period_text
    let ratio = $n

    * measures, each preset so that a failed one is caught
    let t_rise1 = -1
    let t_rise2 = -1
    let t_rise3 = -1
    let t_rise4 = -1
    meas tran t_rise1 when v(div_clk)=$&half rise=1
    meas tran t_rise2 when v(div_clk)=$&half rise=2
    meas tran t_rise3 when v(div_clk)=$&half rise=3
    meas tran t_rise4 when v(div_clk)=$&half rise=4

    let nominal = ratio * period
    let errors = vector(3)
    let errors[0] = t_rise2 - t_rise1 - nominal
    let errors[1] = t_rise3 - t_rise2 - nominal
    let errors[2] = t_rise4 - t_rise3 - nominal
    let error_max = vecmax(abs(errors))
    if (t_rise1 < 0) | (t_rise2 < 0) | (t_rise3 < 0) | (t_rise4 < 0) | (error_max > 0.05 * period)
      set trial_ok = 0
      echo "miscount at $trial_text MHz, N = $n"
      break
    end
  end

  if $trial_ok = 1
    set low_mhz = "$trial_text"
    set last_mhz = "$trial_text"
    set low_passed = 1
  else
    if $low_passed = 0
      break
    end
    set high_mhz = "$trial_text"
  end
end

echo "fmax_mhz = $last_mhz"
.endc

.end
