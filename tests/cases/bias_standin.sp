* ------------------------------------------------------------------------------
* bias_standin.sp  Stand-ins with known waveforms for the bias bench's checks
* ------------------------------------------------------------------------------
* The including deck sets line_tau, the line's level while disabled (park), the
* supply current while disabled (off_current) and two steps on the line (bump
* and bump_at, bump2 and bump2_at), each 2 us long. The gate line follows en as
* a plain RC, so after the restart a unit's error is gm/Id 10 times
* (0.6 V - park) exp(-t / line_tau), which falls through 0.2% after
* line_tau ln(3000) when park is 0.

.param line_final = 0.6

* Kit inverter with a 1 ns output pole
.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
binv drive vgnd v = v(vpwr) * u(v(vpwr) / 2 - v(a))
rinv drive y 1k
cinv y vgnd 1p
.ends sky130_fd_sc_hd__inv_1

* Square-law nfet, gm/Id = 2 / (0.6 V - 0.4 V) at the line's final voltage
.model standin_n nmos level=1 vto=0.4 kp=25u lambda=0
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b standin_n w={w * 1u} l={l * 1u}
.ends sky130_fd_pr__nfet_01v8

.subckt baton_bias vdd vss en ibias_n
bline drive vss v = {line_final} * u(v(en) - 0.9) + {park} * (1 - u(v(en) - 0.9))
rline drive line {line_tau / 1p}
cline line vss 1p
vbump line stepped pwl(0 0 {bump_at} 0 {bump_at + 10n} {bump} {bump_at + 2u} {bump} {bump_at + 2.01u} 0)
vbump2 stepped ibias_n pwl(0 0 {bump2_at} 0 {bump2_at + 10n} {bump2} {bump2_at + 2u} {bump2} {bump2_at + 2.01u} 0)
bsupply vdd vss i = 80u * u(v(en) - 0.9) + {off_current} * (1 - u(v(en) - 0.9))
vkick kick vss 0
.ends baton_bias

.subckt baton_coarse_dac vdd vss ibias_n band0 band1 band2 band3 band4 band5 band6 band7 band8 band_hold vband_p
rload vdd vss 10k
rband vband_p vss 1meg
.ends baton_coarse_dac
