BATON detector bench, offset by threshold search
* ------------------------------------------------------------------------------
* detector.sp  Bang-bang detector offset by bisection
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/baton_bbpd.sp

.param vdd        = 1.8
.param width      = 0.9n
.param first_skew = 100p
.csparam width_base = {width}

.options method=trap

* ==============================================================================
* Supplies
* ==============================================================================
vsupply  vdd  0  {vdd}
vground  vss  0  0

* ==============================================================================
* Clocks
* ==============================================================================

* Both clocks are inverted by their drivers. The reference pin rises at 0.5 ns
* while the divided pin is still high, so that edge reads early and bb is known
* to be low before 22 ns. The 2 ns edge samples the divided pin's rise, which
* comes the skew under test later, and the 22 ns edge retimes it.
vref     ref_source  0  pwl(0 {vdd} 0.5n {vdd} 0.6n 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdiv     div_source  0  pulse(0 {vdd} 1n 100p 100p {width + first_skew} 20n)

xref_driver  ref_source  vss vss vdd vdd  ref_clk  sky130_fd_sc_hd__inv_2
xdiv_driver  div_source  vss vss vdd vdd  div_clk  sky130_fd_sc_hd__inv_2
cw_ref_clk   ref_clk     vss  4.5f  $ 30 um of met2 from the reference buffer at 0.15 fF/um
cw_div_clk   div_clk     vss  4.5f  $ 30 um of met2 from the divider at 0.15 fF/um

* ==============================================================================
* Detector and its loads
* ==============================================================================
xdut  vdd vss ref_clk div_clk bb bb_n  baton_bbpd

* Each output drives about 10 fF of proportional switch gates, and bb also
* feeds the logic through one kit inverter.
xload_bb     vdd  bb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ 1.2 um2 of gate, about 10 fF
xload_bb_n   vdd  bb_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ 1.2 um2 of gate, about 10 fF
xlogic_in    bb   vss vss vdd vdd  bb_logic  sky130_fd_sc_hd__inv_1
cw_bb        bb    vss  6f  $ 40 um of met2 to the switch at 0.15 fF/um
cw_bb_n      bb_n  vss  6f  $ 40 um of met2 to the switch at 0.15 fF/um

.save v(ref_clk) v(div_clk) v(bb) v(bb_n) v(vdd)

* ==============================================================================
* Threshold search
* ==============================================================================
.control
set num_threads=1

* search state, kept in the constant plot
let supply        = 0
let half          = 0
let pulse_div     = vector(7)
let delay_low     = 0
let delay_high    = 0
let delay_mid     = 0
let shift_sum     = 0
let runs          = 0
let clock_to_bb   = 0
let clock_to_bb_n = 0
let late_ok       = 0
let early_ok      = 0
let rails_ok      = 1
let step          = 0

* The skew is set at the source, and its offset to the pins is the mean over
* every run of the pin crossings less the source delay. One run's crossings
* carry about 0.05 ps of interpolation noise, which is the search's own step.

* first run at +100 ps, which must read late
tran 20p 24n
let supply     = v(vdd)[0]
let half       = supply / 2
let pulse_div  = @vdiv[pulse]
let delay_high = pulse_div[5] - width_base
meas tran t_ref  when v(ref_clk)=$&half rise=1 td=1.5n
meas tran t_div  when v(div_clk)=$&half rise=1 td=1.5n
meas tran t_ref2 when v(ref_clk)=$&half rise=1 td=15n
meas tran t_bb   when v(bb)=$&half      rise=1 td=21n
meas tran t_bb_n when v(bb_n)=$&half    fall=1 td=21n
meas tran bb_before find v(bb)   at=21.5n
meas tran bb_after  find v(bb)   at=23.9n
meas tran bbn_after find v(bb_n) at=23.9n
let shift_sum     = shift_sum + t_div - t_ref - delay_high
let runs          = runs + 1
let clock_to_bb   = t_bb - t_ref2
let clock_to_bb_n = t_bb_n - t_ref2
let late_ok       = bb_before lt 0.1 * supply and bb_after gt 0.9 * supply and bbn_after lt 0.1 * supply
destroy all

* second run at -100 ps at the pins, which must read early
let delay_low    = -100p - shift_sum / runs
let pulse_div[5] = width_base + delay_low
alter @vdiv[pulse] = pulse_div
tran 20p 24n
meas tran t_ref  when v(ref_clk)=$&half rise=1 td=1.5n
meas tran t_div  when v(div_clk)=$&half rise=1 td=1.5n
meas tran bb_before find v(bb)   at=21.5n
meas tran bb_after  find v(bb)   at=23.9n
meas tran bbn_after find v(bb_n) at=23.9n
let shift_sum = shift_sum + t_div - t_ref - delay_low
let runs      = runs + 1
let early_ok  = bb_before lt 0.1 * supply and bb_after lt 0.1 * supply and bbn_after gt 0.9 * supply
destroy all

if late_ok = 0
  echo "Error: the detector does not read late at +100 ps, or its outputs are not at the rails"
end
if early_ok = 0
  echo "Error: the detector does not read early at -100 ps, or its outputs are not at the rails"
end
if late_ok = 0 or early_ok = 0
  let step = 12
end

* bisection, 12 steps to 0.05 ps
while step lt 12
  let delay_mid    = (delay_low + delay_high) / 2
  let pulse_div[5] = width_base + delay_mid
  alter @vdiv[pulse] = pulse_div
  tran 20p 24n
  meas tran t_ref  when v(ref_clk)=$&half rise=1 td=1.5n
  meas tran t_div  when v(div_clk)=$&half rise=1 td=1.5n
  meas tran bb_after  find v(bb)   at=23.9n
  meas tran bbn_after find v(bb_n) at=23.9n
  let shift_sum = shift_sum + t_div - t_ref - delay_mid
  let runs      = runs + 1
  if bb_after gt 0.9 * supply and bbn_after lt 0.1 * supply
    let delay_high = delay_mid
  else
    if bb_after lt 0.1 * supply and bbn_after gt 0.9 * supply
      let delay_low = delay_mid
    else
      let rails_ok = 0
    end
  end
  destroy all
  let step = step + 1
end

if rails_ok = 0
  echo "Error: bb or bb_n was between the rails 1.9 ns after the retiming edge"
end

* results, withheld when a check failed
let offset_ps        = ((delay_low + delay_high) / 2 + shift_sum / runs) / 1p
let resolution_ps    = (delay_high - delay_low) / 1p
let clock_to_bb_ps   = clock_to_bb / 1p
let clock_to_bb_n_ps = clock_to_bb_n / 1p
if late_ok and early_ok and rails_ok
  print offset_ps resolution_ps clock_to_bb_ps clock_to_bb_n_ps
end
.endc

.end
