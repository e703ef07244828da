BATON bias start-up bench
* ------------------------------------------------------------------------------
* bias.sp  Bias start-up from a supply ramp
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
vdd       vdd       0  pwl(0 0 5u {vdd})
vdd_bias  vdd_bias  0  pwl(0 0 5u {vdd})
vdd_dac   vdd_dac   0  pwl(0 0 5u {vdd})

* ------------------------------------------------------------------------------
* Enable through a kit inverter
* ------------------------------------------------------------------------------
* The inverter runs from the ramping supply with its input low, so en rises with
* vdd and the bias must start while its own supply is still coming up. It is
* then disabled from 15 to 20 us and must start again at full supply.
ven_in    en_in  0  pwl(0 0 15u 0 15.05u {vdd} 20u {vdd} 20.05u 0)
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
vcode_lo  code_lo_n  0  pwl(0 0 5u {vdd})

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
.tran 5n 30u

.control
set num_threads=1
run

* Sentinels catch a measure that fails and keeps no value. An average over a
* window past the end of the run gives 0 with no error, so the run length is checked too.
let missing     = 1e99
let ibias_on    = missing
let ibias_pre   = missing
let ibias_off   = missing
let ibias_back  = missing
let iout_on     = missing
let iband_on    = missing
let kick_on     = missing
let supply_end  = missing

meas tran ibias_pre  avg i(vdd_bias)       from=11u to=12u
meas tran ibias_on   avg i(vdd_bias)       from=13u to=15u
meas tran iout_on    avg i(esense)          from=13u to=15u
meas tran iband_on   avg i(vdd_dac)        from=13u to=15u
meas tran kick_on    avg v(xbias.kick)     from=13u to=15u
meas tran ibias_off  avg i(vdd_bias)       from=19u to=20u
meas tran ibias_back avg i(vdd_bias)       from=28u to=30u
meas tran supply_end avg v(vdd_bias)       from=28u to=30u

* Checks
let measured   = (ibias_on lt missing) and (ibias_pre lt missing) and (ibias_off lt missing) and (ibias_back lt missing)
let measured   = measured and (iout_on lt missing) and (iband_on lt missing) and (kick_on lt missing) and (supply_end lt missing)
let measured   = measured and (vecmax(time) ge 29.99u)
let startup_ok = 0
let disable_ok = 0

* Figures (code 256 plus the 80 always-on units is 336 units)
if measured
  let ibias_ua   = -iout_on * 1e7
  let iunit_ua   = -iband_on * 1e6 / 336
  let power_uw   = -ibias_on * supply_end * 1e6
  let off_ua     = -ibias_off * 1e6
  let settle     = abs(ibias_pre / ibias_on - 1)
  let restart    = abs(ibias_back / ibias_on - 1)
  let startup_ok = (ibias_ua gt 20) and (ibias_ua lt 150) and (kick_on lt 0.1) and (settle lt 0.01) and (restart lt 0.01)
  let disable_ok = off_ua lt 0.1
  print ibias_ua iunit_ua power_uw off_ua kick_on
end
print startup_ok disable_ok
.endc
.end
