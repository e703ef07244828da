* ------------------------------------------------------------------------------
* bias_standin.sp  Stand-ins with known waveforms for the bias bench's checks
* ------------------------------------------------------------------------------
* The including deck sets line_tau, the bypass's times (open_time, close_time and
* open_again_time), the timer's reset ramp (reset_from, reset_time) and two steps
* on the line (bump and bump_at, bump2 and bump2_at), each 5 us long. The gate
* line follows en as a plain RC, so after the first restart a unit's error is
* gm/Id 10 times 0.6 V exp(-t / line_tau), which falls through 0.2% after
* 8.006 line_tau.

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
bline drive vss v = {line_final} * u(v(en) - 0.9)
rline drive line {line_tau / 1p}
cline line vss 1p
vbump line stepped pwl(0 0 {bump_at} 0 {bump_at + 10n} {bump} {bump_at + 5u} {bump} {bump_at + 5.01u} 0)
vbump2 stepped ibias_n pwl(0 0 {bump2_at} 0 {bump2_at + 10n} {bump2} {bump2_at + 5u} {bump2} {bump2_at + 5.01u} 0)
bsupply vdd vss i = 80u * u(v(en) - 0.9)
vkick kick vss 0
vhold_open  hold held  pwl(0 1.8 {open_time} 1.8 {open_time + 10n} 0)
vhold_close held reheld pwl(0 0 {close_time} 0 {close_time + 10n} 1.8)
vhold_again reheld vss  pwl(0 0 {open_again_time} 0 {open_again_time + 10n} -1.8)
vtimer timer vss pwl(0 0 {reset_from} 0 {reset_from + reset_time} 1.8)
.ends baton_bias

.subckt baton_coarse_dac vdd vss ibias_n band0 band1 band2 band3 band4 band5 band6 band7 band8 vband_p
rload vdd vss 10k
rband vband_p vss 1meg
.ends baton_coarse_dac
