BATON bb arrival at the logic's port
* ------------------------------------------------------------------------------
* bb_arrival.sp  Time from the reference edge to bb at the logic's port
* ------------------------------------------------------------------------------
* In the PLL's top level the detector's ref_clk pin and the logic's clk port are
* one node, and bb reaches the logic through one kit buffer. This deck builds
* that path as the loop bench's deck has it (reference through its source
* impedance and two kit inverters, detector, DCO chain on bb and bb_n, the
* buffer), with the routed logic block's loads on the clk and bb ports, and
* measures, for every cycle after the start, the time from ref_clk crossing
* mid-rail to bb crossing mid-rail at the logic's port. The divided
* clock comes 300 ps early and late on alternate cycles, so bb toggles every
* cycle and both of its edges are measured. The constraints of the logic take
* bb's earliest arrival from this figure.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/baton_bias.sp
.include ../analog/baton_coarse_dac.sp
.include ../analog/baton_dco_core.sp
.include ../analog/baton_level.sp
.include ../analog/baton_bbpd.sp

.param vdd  = 1.8
.param skew = 300p

.options method=trap reltol=1e-3

* ==============================================================================
* Supplies and static levels
* ==============================================================================
vsupply  vdd  0  {vdd}
vground  vss  0  0
vhigh    hi   0  {vdd}
vlow     lo   0  0

* ==============================================================================
* Clocks
* ==============================================================================

* Reference: 150 ps edges from a 50 ohm source, rising at 10 ns and every 20 ns
* after, through the top level's inv_2 and inv_4, so ref_clk rises with it.
vref     ref_source  0  pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rref     ref_source  ref_in  50
xref1    ref_in  vss vss vdd vdd  ref_b    sky130_fd_sc_hd__inv_2
xref2    ref_b   vss vss vdd vdd  ref_clk  sky130_fd_sc_hd__inv_4

* Divided clock through the same chain, 2.5 ns high. The two sources in series
* give rising edges alternately skew before and skew after the reference's.
* The logic's clock net loads ref_clk and not div_clk, which moves the
* detector's decision point here by 80 to 150 ps at fast (40 and 80 ps of skew
* left bb still, 150 ps toggled it), so the skew is 300 ps. bb is retimed by
* the reference, so its arrival does not depend on the skew.
vdiv_e   div_mid     0        pulse(0 {vdd} {10n - skew} 150p 150p 2.35n 40n)
vdiv_l   div_source  div_mid  pulse(0 {vdd} {30n + skew} 150p 150p 2.35n 40n)
rdiv     div_source  div_in  50
xdiv1    div_in  vss vss vdd vdd  div_b    sky130_fd_sc_hd__inv_2
xdiv2    div_b   vss vss vdd vdd  div_clk  sky130_fd_sc_hd__inv_4

* The logic's clk port is the same node. In the routed block it drives the
* clock tree's root buffer over 33 fF of wire (fast corner's extraction).
xclk_port  ref_clk vss vss vdd vdd  clk_root  sky130_fd_sc_hd__clkbuf_16
cw_clk     ref_clk vss  33f  $ the routed block's clk net, port to root buffer

* ==============================================================================
* Detector, its loads and the logic's port
* ==============================================================================
xdut     vdd vss ref_clk div_clk bb bb_n  baton_bbpd

* The DCO chain as in the top level, at band 232 and fine code 512 with one
* proportional unit: bb and bb_n drive the core's proportional switch.
xbias    vdd vss hi ibias_n  baton_bias
xcdac    vdd vss ibias_n lo lo lo hi lo hi hi hi lo  lo  vband_p  baton_coarse_dac
xcore    vdd vss vband_p
+        lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+        hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+        hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+        lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+        lo lo lo lo lo  hi hi hi hi hi
+        lo hi hi hi hi
+        bb bb_n ring_out  baton_dco_core
xlevel   vdd vss ring_out dco_clk  baton_level

* bb into the logic through the top level's buffer. In the routed block the
* port drives the hold repair's delay gate (dlygate4sd3_1) over 0.9 fF of wire.
xbbbuf   bb       vss vss vdd vdd  bb_logic  sky130_fd_sc_hd__buf_1
xbb_in   bb_logic vss vss vdd vdd  bb_core   sky130_fd_sc_hd__dlygate4sd3_1
cw_bb    bb_logic vss  0.9f  $ the routed block's bb net, port to its first gate

.ic v(ring_out)=0

* ==============================================================================
* Measurement
* ==============================================================================
.control
set num_threads=1

* Ten reference edges; the first two settle the detector's flops. A failed
* measure keeps its old value, so each is cleared first. bb at the port must
* stand at opposite rails at its reference edge and 3 ns after, which a missing
* edge (its time left at 0) or a missing crossing fails, and bb at the pin must
* cross within those 3 ns.
tran 5p 206n
rusage time
rusage accept
let supply   = v(vdd)[0]
let half     = supply / 2
let count    = 8
let arrival  = vector(count)
let at_pin   = vector(count)
let on_rise  = vector(count) * 0 + 1
let on_fall  = vector(count) * 0 + 1
let rises    = 0
let valid    = 1
let n        = 0
foreach edge 3 4 5 6 7 8 9 10
  let t_ref  = 0
  let t_port = 0
  let t_pin  = 0
  let before = half
  let after  = half
  meas tran t_ref when v(ref_clk)=$&half rise=$edge
  let from = t_ref
  let upto = t_ref + 3n
  meas tran t_port when v(bb_logic)=$&half cross=1 td=$&from
  meas tran t_pin  when v(bb)=$&half cross=1 td=$&from
  meas tran before find v(bb_logic) at=$&from
  meas tran after  find v(bb_logic) at=$&upto
  if t_pin le from or t_pin gt upto
    let valid = 0
  end
  let arrival[n] = t_port - t_ref
  let at_pin[n]  = t_pin - t_ref
  if before lt 0.1 * supply and after gt 0.9 * supply
    let on_rise[n] = arrival[n]
    let rises = rises + 1
  else
    if before gt 0.9 * supply and after lt 0.1 * supply
      let on_fall[n] = arrival[n]
    else
      let valid = 0
    end
  end
  let n = n + 1
end

* Both edges must occur. The edges of one kind are kept in their own vector,
* the others standing at 1 s.
if valid = 0 or rises = 0 or rises = count
  echo "Error: bb did not cross between the rails within 3 ns of every measured reference edge, or a reference edge is missing"
else
  let arrival_min_ns  = vecmin(arrival) / 1n
  let arrival_max_ns  = vecmax(arrival) / 1n
  let arrival_rise_ns = vecmin(on_rise) / 1n
  let arrival_fall_ns = vecmin(on_fall) / 1n
  let at_pin_min_ns   = vecmin(at_pin) / 1n
  print arrival_min_ns arrival_max_ns arrival_rise_ns arrival_fall_ns at_pin_min_ns
end
.endc

.end
