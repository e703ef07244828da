BATON bias start-up bench
* ------------------------------------------------------------------------------
* bias.sp  Bias start-up, restart and gate-line settling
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
* The dc values give the enabled operating point that the settling is read
* against. The transient starts from the pwl values at t = 0.
vdd       vdd       0  dc {vdd} pwl(0 0 5u {vdd})
vdd_bias  vdd_bias  0  dc {vdd} pwl(0 0 5u {vdd})
vdd_dac   vdd_dac   0  dc {vdd} pwl(0 0 5u {vdd})

* ------------------------------------------------------------------------------
* Enable through a kit inverter
* ------------------------------------------------------------------------------
* The inverter runs from the ramping supply with its input low, so en rises with
* vdd and the bias must start while its own supply is still coming up. It is
* then disabled from 50 to 55 us and must start again at full supply, where the
* gate line's settling and the bypass timer are read. At 110 us, with the
* filter in, en falls for 80 ns, as the sequencer drops bias_en for four
* reference cycles before a new search, and the same readings are made again.
ven_in    en_in  0  dc 0 pwl(0 0 50u 0 50.05u {vdd} 55u {vdd} 55.05u 0 110u 0 110.0001u {vdd} 110.08u {vdd} 110.0801u 0)
xen       en_in  0 0 vdd vdd en  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
xbias     vdd_bias 0 en ibias_n  baton_bias
* Code 256 through kit inverters
xdac      vdd_dac 0 ibias_n band_lo band_lo band_lo band_lo band_lo band_lo band_lo band_lo band_hi vband_p baton_coarse_dac
xband_hi  code_hi_n 0 0 vdd vdd band_hi  sky130_fd_sc_hd__inv_1
xband_lo  code_lo_n 0 0 vdd vdd band_lo  sky130_fd_sc_hd__inv_1
vcode_hi  code_hi_n  0  0
vcode_lo  code_lo_n  0  dc {vdd} pwl(0 0 5u {vdd})

* ------------------------------------------------------------------------------
* Output current probe
* ------------------------------------------------------------------------------
* A tenth-size copy of the output diode, with its drain held at the gate voltage,
* carries a tenth of the output current without touching the block.
esense   sense  0  ibias_n  0  1
xsense   sense  ibias_n  0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1

* Enabled operating point: the gate line's final voltage and a unit's gm/Id there
op
let line_final = v(ibias_n)
let gm_id      = @m.xsense.msky130_fd_pr__nfet_01v8[gm] / @m.xsense.msky130_fd_pr__nfet_01v8[id]
print line_final gm_id

tran 5n 165u

* Sentinels catch a measure that fails and keeps no value. An average over a
* window past the end of the run gives 0 with no error, so the run length is checked too.
let missing       = 1e99
let ibias_on      = missing
let ibias_pre     = missing
let ibias_off     = missing
let ibias_back    = missing
let ibias_again   = missing
let iout_on       = missing
let iband_on      = missing
let kick_on       = missing
let supply_end    = missing
let en_rise       = missing
let open_at       = missing
let last_out      = missing
let worst_late    = missing
let hold_pre      = missing
let en_fall       = missing
let en_rise_again = missing
let close_at      = missing
let open_again    = missing
let last_again    = missing
let peak_again    = missing
let worst_again   = missing
let timer_v       = missing
let reset_at      = missing

meas tran ibias_pre     avg  i(vdd_bias)           from=45u to=47u
meas tran ibias_on      avg  i(vdd_bias)           from=48u to=50u
meas tran iout_on       avg  i(esense)             from=48u to=50u
meas tran iband_on      avg  i(vdd_dac)            from=48u to=50u
meas tran kick_on       avg  v(xbias.kick)         from=48u to=50u
meas tran ibias_off     avg  i(vdd_bias)           from=54u to=55u
meas tran ibias_back    avg  i(vdd_bias)           from=105u to=110u
meas tran hold_pre      avg  v(xbias.hold)         from=105u to=110u
meas tran ibias_again   avg  i(vdd_bias)           from=160u to=165u
meas tran supply_end    avg  v(vdd_bias)           from=160u to=165u

* Gate-line error, as the relative current of a DAC unit. A unit copy's own
* current is not used, because in ngspice it drifts by up to 0.7% over tens of
* microseconds with its terminal voltages held. Each restart is read on its own
* part of the run.
let line_error  = abs(op1.gm_id * (v(ibias_n) - op1.line_final))
let error_first = line_error * (time lt 110e-6)
let error_again = line_error * (time gt 110e-6)

* Restart after 5 us off
meas tran en_rise       when v(en)=0.9             rise=1 td=54u
meas tran open_at       when v(xbias.hold)=0.9     fall=1 td=55u
meas tran last_out      when error_first=0.002     fall=last
meas tran worst_late    max  line_error            from=55.725u to=110u

* Restart after 80 ns off, with the filter in
meas tran en_fall       when v(en)=0.9             fall=1 td=109.9u
meas tran en_rise_again when v(en)=0.9             rise=1 td=109.9u
meas tran close_at      when v(xbias.hold)=0.9     rise=1 td=109.9u
meas tran open_again    when v(xbias.hold)=0.9     fall=1 td=109.9u
meas tran timer_v       find v(xbias.timer)        when v(en)=0.9 rise=1 td=109.9u
let timer_left = v(vdd_bias) - v(xbias.timer)
meas tran reset_at      when timer_left=0.018      fall=1 td=109.9u
meas tran peak_again    max  error_again           from=110u to=165u
meas tran last_again    when error_again=0.002     fall=last
meas tran worst_again   max  line_error            from=110.78u to=165u

* A line that never leaves 0.2% has settled when en rises
if (peak_again lt 0.002) and (en_rise_again lt missing)
  let last_again = en_rise_again
end

* Checks
let measured   = (ibias_on lt missing) and (ibias_pre lt missing) and (ibias_off lt missing) and (ibias_back lt missing)
let measured   = measured and (iout_on lt missing) and (iband_on lt missing) and (kick_on lt missing) and (supply_end lt missing)
let measured   = measured and (en_rise lt missing) and (open_at lt missing) and (last_out lt missing) and (worst_late lt missing)
let measured   = measured and (ibias_again lt missing) and (hold_pre lt missing) and (en_fall lt missing)
let measured   = measured and (en_rise_again lt missing) and (close_at lt missing) and (open_again lt missing)
let measured   = measured and (timer_v lt missing) and (reset_at lt missing) and (peak_again lt missing) and (last_again lt missing)
let measured   = measured and (worst_again lt missing) and (vecmax(time) ge 164.99u)
let startup_ok = 0
let disable_ok = 0
let settle_ok  = 0
let restart_ok = 0

* Figures (code 256 plus the 80 always-on units is 336 units)
if measured
  let ibias_ua   = -iout_on * 1e7
  let iunit_ua   = -iband_on * 1e6 / 336
  let power_uw   = -ibias_on * supply_end * 1e6
  let off_ua     = -ibias_off * 1e6
  let settle     = abs(ibias_pre / ibias_on - 1)
  let restart    = abs(ibias_back / ibias_on - 1)
  let again      = abs(ibias_again / ibias_on - 1)
  let settle_ns  = (last_out - en_rise) * 1e9
  let open_us    = (open_at - en_rise) * 1e6
  let line_error_pct = worst_late * 100
  let close_ns   = (close_at - en_fall) * 1e9
  let reset_ns   = (reset_at - en_fall) * 1e9
  let settle_again_ns = (last_again - en_rise_again) * 1e9
  let open_again_us   = (open_again - en_rise_again) * 1e6
  let line_error_again_pct = worst_again * 100

* The first count of the band search opens 35 reference cycles (700 ns) after
* bias_en rises. The bypass must stay closed until the ninth search step
* (1116 cycles, kept at 22.4 us) and open before the lock gear (2168 cycles,
* 43.36 us), and the run must go on 10 us past it. After the short off time
* the bypass must close while en is low, with the filter in before it.
  let settle_ok  = (settle_ns gt 0) and (settle_ns lt 700) and (worst_late lt 0.002)
  let settle_ok  = settle_ok and (open_us gt 22.4) and (open_us lt 43.36) and (open_at lt 100u)
  let restart_ok = (hold_pre lt 0.1) and (close_ns gt 0) and (close_at lt en_rise_again)
  let restart_ok = restart_ok and (settle_again_ns ge 0) and (settle_again_ns lt 700) and (worst_again lt 0.002)
  let restart_ok = restart_ok and (open_again_us gt 22.4) and (open_again_us lt 43.36) and (open_again lt 155u)
  let restart_ok = restart_ok and (again lt 0.01)
  let startup_ok = (ibias_ua gt 20) and (ibias_ua lt 150) and (kick_on lt 0.1) and (settle lt 0.01) and (restart lt 0.01)
  let startup_ok = startup_ok and settle_ok and restart_ok
  let disable_ok = off_ua lt 0.1
  print ibias_ua iunit_ua power_uw off_ua kick_on settle_ns open_us line_error_pct
  print close_ns reset_ns timer_v settle_again_ns open_again_us line_error_again_pct
end
print startup_ok disable_ok settle_ok restart_ok
.endc
.end
