* ------------------------------------------------------------------------------
* baton_coarse_dac.sp  Binary coarse current DAC and band mirror
* ------------------------------------------------------------------------------

.subckt baton_coarse_dac vdd vss ibias_n band0 band1 band2 band3 band4 band5 band6 band7 band8 vband_p

* ------------------------------------------------------------------------------
* Band mirror
* ------------------------------------------------------------------------------
xmband    vband_p  vband_p  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=7 mult=7  $ unit device of the DCO band mirror, 1:6.29 into the ring

* ------------------------------------------------------------------------------
* Always-on units
* ------------------------------------------------------------------------------
* The always-on group keeps a switch tied on, so that every unit sees the same
* drain voltage and the fixed group stays matched to the binary bits.
xmu_base  base     ibias_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=78   $ 78 units set the lowest band, 39 uA
xms_base  vband_p  vdd      base vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42  m=78   $ one switch per unit, as in the bits

* ------------------------------------------------------------------------------
* Binary bits
* ------------------------------------------------------------------------------
* Every bit has one switch per unit, so the switch drop and the unit drain
* voltage are the same at every weight and the MSB step stays one unit.
xmu_bit0  bit0     ibias_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=1    $ unit, weak inversion at 0.5 uA, saturated above 0.15 V
xms_bit0  vband_p  band0    bit0 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42  m=1    $ minimum switch, drop under 1 mV at 0.5 uA
xmu_bit1  bit1     ibias_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=2    $ weight 2
xms_bit1  vband_p  band1    bit1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42  m=2    $ one switch per unit
xmu_bit2  bit2     ibias_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=4    $ weight 4
xms_bit2  vband_p  band2    bit2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42  m=4    $ one switch per unit
xmu_bit3  bit3     ibias_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=8    $ weight 8
xms_bit3  vband_p  band3    bit3 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42  m=8    $ one switch per unit
xmu_bit4  bit4     ibias_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=16   $ weight 16
xms_bit4  vband_p  band4    bit4 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42  m=16   $ one switch per unit
xmu_bit5  bit5     ibias_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=32   $ weight 32
xms_bit5  vband_p  band5    bit5 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42  m=32   $ one switch per unit
xmu_bit6  bit6     ibias_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=64   $ weight 64
xms_bit6  vband_p  band6    bit6 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42  m=64   $ one switch per unit
xmu_bit7  bit7     ibias_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=128  $ weight 128
xms_bit7  vband_p  band7    bit7 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42  m=128  $ one switch per unit
xmu_bit8  bit8     ibias_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=256  $ weight 256
xms_bit8  vband_p  band8    bit8 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42  m=256  $ one switch per unit

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vband_p    vband_p  vss  30f   $ 150 um of met2 to the DCO core at 0.2 fF/um
cw_sum        base     vss  10f   $ 50 um of met1 along the unit array at 0.2 fF/um

.ends baton_coarse_dac
