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
* then disabled from 15 to 20 us, which parks the gate line at 0 V, and must
* start again at full supply, where the line's settling is read.
ven_in    en_in  0  dc 0 pwl(0 0 15u 0 15.05u {vdd} 20u {vdd} 20.05u 0)
xen       en_in  0 0 vdd vdd en  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
xbias     vdd_bias 0 en ibias_n  baton_bias
* Code 256 through kit inverters, band-line bypass closed as in the search
xdac      vdd_dac 0 ibias_n band_lo band_lo band_lo band_lo band_lo band_lo band_lo band_lo band_hi band_hi vband_p baton_coarse_dac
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

tran 1n 30u

* Sentinels catch a measure that fails and keeps no value. An average over a
* window past the end of the run gives 0 with no error, so the run length is checked too.
let missing     = 1e99
let ibias_pre   = missing
let ibias_on    = missing
let iout_on     = missing
let iband_on    = missing
let kick_on     = missing
let ibias_off   = missing
let line_off    = missing
let ibias_back  = missing
let supply_end  = missing
let en_rise     = missing
let last_out    = missing
let worst_late  = missing

meas tran ibias_pre     avg  i(vdd_bias)           from=10u to=12u
meas tran ibias_on      avg  i(vdd_bias)           from=12u to=14u
meas tran iout_on       avg  i(esense)             from=12u to=14u
meas tran iband_on      avg  i(vdd_dac)            from=12u to=14u
meas tran kick_on       avg  v(xbias.kick)         from=12u to=14u
meas tran ibias_off     avg  i(vdd_bias)           from=19u to=20u
meas tran line_off      max  v(ibias_n)            from=19u to=20u
meas tran ibias_back    avg  i(vdd_bias)           from=28u to=30u
meas tran supply_end    avg  v(vdd_bias)           from=28u to=30u

* Gate-line error after the restart, as the relative current of a DAC unit
let line_error = abs(op1.gm_id * (v(ibias_n) - op1.line_final)) * (time gt 20e-6)
meas tran en_rise       when v(en)=0.9             rise=1 td=19u
meas tran last_out      when line_error=0.002      fall=last
meas tran worst_late    max  line_error            from=20.67u to=30u

* Checks
let measured   = (ibias_pre lt missing) and (ibias_on lt missing) and (iout_on lt missing) and (iband_on lt missing)
let measured   = measured and (kick_on lt missing) and (ibias_off lt missing) and (line_off lt missing)
let measured   = measured and (ibias_back lt missing) and (supply_end lt missing) and (en_rise lt missing)
let measured   = measured and (last_out lt missing) and (worst_late lt missing) and (vecmax(time) ge 29.99u)
let startup_ok = 0
let disable_ok = 0
let settle_ok  = 0

* Figures (code 256 plus the 68 always-on units is 324 units)
if measured
  let ibias_ua    = -iout_on * 1e7
  let iunit_ua    = -iband_on * 1e6 / 324
  let power_uw    = -ibias_on * supply_end * 1e6
  let off_ua      = -ibias_off * 1e6
  let line_off_mv = line_off * 1e3
  let settle      = abs(ibias_pre / ibias_on - 1)
  let restart     = abs(ibias_back / ibias_on - 1)
  let settle_ns   = (last_out - en_rise) * 1e9
  let line_error_pct = worst_late * 100

* The sequencer's SETTLE wait is 32 reference cycles (640 ns) from the rise of
* bias_en, and the line must hold within 0.2% of a unit from then on. The
* window of the largest later error opens 640 ns after en rises, near 20.03 us.
  let settle_ok  = (settle_ns gt 0) and (settle_ns lt 640) and (worst_late lt 0.002)
  let startup_ok = (ibias_ua gt 20) and (ibias_ua lt 150) and (kick_on lt 0.1) and (settle lt 0.01) and (restart lt 0.01)
  let startup_ok = startup_ok and (line_off_mv lt 10) and settle_ok
  let disable_ok = off_ua lt 0.1
  print ibias_ua iunit_ua power_uw off_ua line_off_mv kick_on settle_ns line_error_pct
end
print startup_ok disable_ok settle_ok
.endc
.end
