BATON coarse DAC transfer bench
* ------------------------------------------------------------------------------
* coarse_dac.sp  Band current at every coarse code
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/baton_bias.sp
.include ../analog/baton_coarse_dac.sp

.param vdd = 1.8
.temp 27
.options method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The DAC has its own supply source, so its current is the band current.
vdd       vdd      0  {vdd}
vdd_dac   vdd_dac  0  {vdd}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
ven_in    en_in  0  0
xen       en_in  0 0 vdd vdd en  sky130_fd_sc_hd__inv_1
xbias     vdd 0 en ibias_n  baton_bias

* ------------------------------------------------------------------------------
* Band lines through kit inverters
* ------------------------------------------------------------------------------
vcode0    code_n0  0  {vdd}
vcode1    code_n1  0  {vdd}
vcode2    code_n2  0  {vdd}
vcode3    code_n3  0  {vdd}
vcode4    code_n4  0  {vdd}
vcode5    code_n5  0  {vdd}
vcode6    code_n6  0  {vdd}
vcode7    code_n7  0  {vdd}
vcode8    code_n8  0  {vdd}
xband0    code_n0  0 0 vdd vdd band0  sky130_fd_sc_hd__inv_1
xband1    code_n1  0 0 vdd vdd band1  sky130_fd_sc_hd__inv_1
xband2    code_n2  0 0 vdd vdd band2  sky130_fd_sc_hd__inv_1
xband3    code_n3  0 0 vdd vdd band3  sky130_fd_sc_hd__inv_1
xband4    code_n4  0 0 vdd vdd band4  sky130_fd_sc_hd__inv_1
xband5    code_n5  0 0 vdd vdd band5  sky130_fd_sc_hd__inv_1
xband6    code_n6  0 0 vdd vdd band6  sky130_fd_sc_hd__inv_1
xband7    code_n7  0 0 vdd vdd band7  sky130_fd_sc_hd__inv_1
xband8    code_n8  0 0 vdd vdd band8  sky130_fd_sc_hd__inv_1

* Filter bypass closed, as through the band search
vhold     hold_n   0  0
xhold     hold_n   0 0 vdd vdd band_hold  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdac      vdd_dac 0 ibias_n band0 band1 band2 band3 band4 band5 band6 band7 band8 band_hold vband_p  baton_coarse_dac

.control
set num_threads=1

* Supply level for the code sources
op
let rail_level = v(vdd)
set rail = $&rail_level
destroy

* Code sweep
let iband = vector(512)
let vband = vector(512)
let code = 0
while code lt 512
  let k = 0
  while k lt 9
    let bitv  = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
    let level = (1 - bitv) * $rail
    set bit = $&k
    alter vcode$bit dc = $&level
    let k = k + 1
  end
  op
  let const.iband[code] = -i(vdd_dac)
  let const.vband[code] = v(vband_p)
  destroy
  let code = code + 1
end
setplot const

* Every code must have converged to a live bias
let measured = (length(iband) eq 512) and (vecmin(iband) gt 1e-6) and (iband[511] gt iband[0])
let dac_ok   = 0

* Steps in units of the mean step
if measured
  let steps          = iband[1,511] - iband[0,510]
  let mean_step      = (iband[511] - iband[0]) / 511
  let iband_min_ua   = vecmin(iband) * 1e6
  let iband_max_ua   = vecmax(iband) * 1e6
  let iunit_ua       = mean_step * 1e6
  let vband_min_v    = vecmin(vband)
  let step_max_units = vecmax(steps) / mean_step
  let step_min_units = vecmin(steps) / mean_step
  let dac_ok         = (step_max_units lt 1.2) and (step_min_units gt 0.8)
  print iband_min_ua iband_max_ua iunit_ua vband_min_v
  print step_max_units step_min_units
end
print dac_ok
.endc
.end
