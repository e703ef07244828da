* ------------------------------------------------------------------------------
* baton_dco_core.sp  Current-fed ring with fine DAC and proportional switch
* ------------------------------------------------------------------------------

.subckt baton_dco_core
+ vdd vss vband_p fine_th_n0 fine_th_n1 fine_th_n2 fine_th_n3 fine_th_n4 fine_th_n5
+ fine_th_n6 fine_th_n7 fine_th_n8 fine_th_n9 fine_th_n10 fine_th_n11 fine_th_n12
+ fine_th_n13 fine_th_n14 fine_th_n15 fine_th_n16 fine_th_n17 fine_th_n18 fine_th_n19
+ fine_th_n20 fine_th_n21 fine_th_n22 fine_th_n23 fine_th_n24 fine_th_n25 fine_th_n26
+ fine_th_n27 fine_th_n28 fine_th_n29 fine_th_n30 fine_next_n0 fine_next_n1 fine_next_n2
+ fine_next_n3 fine_next_n4 fine_next_n5 fine_next_n6 fine_next_n7 fine_next_n8
+ fine_next_n9 fine_next_n10 fine_next_n11 fine_next_n12 fine_next_n13 fine_next_n14
+ fine_next_n15 fine_next_n16 fine_next_n17 fine_next_n18 fine_next_n19 fine_next_n20
+ fine_next_n21 fine_next_n22 fine_next_n23 fine_next_n24 fine_next_n25 fine_next_n26
+ fine_next_n27 fine_next_n28 fine_next_n29 fine_next_n30 fine_next_n31 fine_lsb0
+ fine_lsb1 fine_lsb2 fine_lsb3 fine_lsb4 fine_lsb_n0 fine_lsb_n1 fine_lsb_n2
+ fine_lsb_n3 fine_lsb_n4 pgain_n0 pgain_n1 pgain_n2 pgain_n3 pgain_n4 bb bb_n ring_out

* ------------------------------------------------------------------------------
* Ring supply
* ------------------------------------------------------------------------------
* Arrays carry mult equal to m because they are drawn as m unit fingers whose
* mismatch averages. Each unary cell is one drawn device and keeps its own sample.
xring_src  vring      vband_p        vdd       vdd    sky130_fd_pr__pfet_01v8     w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=44 mult=44  $ band unit device, m puts 800 MHz near band code 220
xvring_cap vring vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1  $ about 0.8 pF, holds vring ripple at 3f below 1%

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* Low-Vt devices let 800 MHz run near 0.8 V on vring, which keeps the fine DAC
* divider and the vring switches below their own threshold, so they stay saturated.
xring_p1   ring1      ring_out       vring     vring  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58 m=52 mult=52  $ minimum low-Vt length, speed needs it
xring_n1   ring1      ring_out       vss       vss    sky130_fd_pr__nfet_01v8_lvt w=1     l=0.3   ad=0.29 as=0.29 pd=2.58 ps=2.58 m=52 mult=52  $ twice minimum length for flicker
xring_p2   ring2      ring1          vring     vring  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58 m=52 mult=52
xring_n2   ring2      ring1          vss       vss    sky130_fd_pr__nfet_01v8_lvt w=1     l=0.3   ad=0.29 as=0.29 pd=2.58 ps=2.58 m=52 mult=52
xring_p3   ring_out   ring2          vring     vring  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58 m=52 mult=52
xring_n3   ring_out   ring2          vss       vss    sky130_fd_pr__nfet_01v8_lvt w=1     l=0.3   ad=0.29 as=0.29 pd=2.58 ps=2.58 m=52 mult=52

* ------------------------------------------------------------------------------
* Cell gate line
* ------------------------------------------------------------------------------
* Every copy of the band current is counted in fingers of one device. Eight
* stacks of two band units on vband_p feed an nfet mirror, whose output is the
* diode of the cells' own gate line. The stacks give the copy the gate area of
* sixteen units at the current of about four, because a copy of two units let
* the span spread by 3% at one sigma. The charge that an idle cell releases when
* it becomes the split cell lands on this line, and the full cells pass on the
* share that their fingers hold against the diode's, so the diode carries
* eighty cells.
xcell_copy_top copy_mid     vband_p        vdd        vdd    sky130_fd_pr__pfet_01v8    w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8  $ band unit device, two in series
xcell_copy_bot cell_copy    vband_p        copy_mid   vdd    sky130_fd_pr__pfet_01v8    w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
xcopy_in       cell_copy    cell_copy      vss        vss    sky130_fd_pr__nfet_01v8    w=2     l=8     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=35 mult=35  $ 35 against 81 centres the fine window after extraction
xcopy_out      vband_cells  cell_copy      vss        vss    sky130_fd_pr__nfet_01v8    w=2     l=8     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=81 mult=81  $ the cell line, see the notes
xcell_diode    vband_cells  vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=480 mult=480  $ eighty cells of six fingers

* ------------------------------------------------------------------------------
* Fine DAC unary cells
* ------------------------------------------------------------------------------
* A vring switch is saturated like the divider it replaces, so a cell source
* sees nearly the same drain voltage whether it is fully on or split. The next
* switches are 0.35 um long because minimum-length ones leak about 1.6 nA each
* into split at the slow corner, which bent the steps by up to two LSB.
xcell0         cell0        vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6  $ six fingers, one of them is a proportional unit
xcell_on0      vring        fine_th_n0     cell0      vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1  $ lifts a full cell node towards the split one
xcell_next0    split        fine_next_n0   cell0      vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1  $ drop under 20 mV, leakage at 125 C about 2 pA
xcell1         cell1        vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on1      vring        fine_th_n1     cell1      vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next1    split        fine_next_n1   cell1      vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell2         cell2        vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on2      vring        fine_th_n2     cell2      vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next2    split        fine_next_n2   cell2      vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell3         cell3        vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on3      vring        fine_th_n3     cell3      vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next3    split        fine_next_n3   cell3      vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell4         cell4        vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on4      vring        fine_th_n4     cell4      vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next4    split        fine_next_n4   cell4      vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell5         cell5        vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on5      vring        fine_th_n5     cell5      vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next5    split        fine_next_n5   cell5      vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell6         cell6        vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on6      vring        fine_th_n6     cell6      vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next6    split        fine_next_n6   cell6      vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell7         cell7        vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on7      vring        fine_th_n7     cell7      vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next7    split        fine_next_n7   cell7      vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell8         cell8        vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on8      vring        fine_th_n8     cell8      vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next8    split        fine_next_n8   cell8      vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell9         cell9        vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on9      vring        fine_th_n9     cell9      vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next9    split        fine_next_n9   cell9      vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell10        cell10       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on10     vring        fine_th_n10    cell10     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next10   split        fine_next_n10  cell10     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell11        cell11       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on11     vring        fine_th_n11    cell11     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next11   split        fine_next_n11  cell11     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell12        cell12       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on12     vring        fine_th_n12    cell12     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next12   split        fine_next_n12  cell12     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell13        cell13       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on13     vring        fine_th_n13    cell13     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next13   split        fine_next_n13  cell13     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell14        cell14       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on14     vring        fine_th_n14    cell14     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next14   split        fine_next_n14  cell14     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell15        cell15       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on15     vring        fine_th_n15    cell15     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next15   split        fine_next_n15  cell15     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell16        cell16       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on16     vring        fine_th_n16    cell16     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next16   split        fine_next_n16  cell16     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell17        cell17       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on17     vring        fine_th_n17    cell17     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next17   split        fine_next_n17  cell17     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell18        cell18       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on18     vring        fine_th_n18    cell18     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next18   split        fine_next_n18  cell18     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell19        cell19       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on19     vring        fine_th_n19    cell19     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next19   split        fine_next_n19  cell19     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell20        cell20       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on20     vring        fine_th_n20    cell20     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next20   split        fine_next_n20  cell20     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell21        cell21       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on21     vring        fine_th_n21    cell21     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next21   split        fine_next_n21  cell21     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell22        cell22       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on22     vring        fine_th_n22    cell22     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next22   split        fine_next_n22  cell22     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell23        cell23       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on23     vring        fine_th_n23    cell23     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next23   split        fine_next_n23  cell23     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell24        cell24       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on24     vring        fine_th_n24    cell24     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next24   split        fine_next_n24  cell24     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell25        cell25       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on25     vring        fine_th_n25    cell25     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next25   split        fine_next_n25  cell25     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell26        cell26       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on26     vring        fine_th_n26    cell26     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next26   split        fine_next_n26  cell26     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell27        cell27       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on27     vring        fine_th_n27    cell27     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next27   split        fine_next_n27  cell27     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell28        cell28       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on28     vring        fine_th_n28    cell28     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next28   split        fine_next_n28  cell28     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell29        cell29       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on29     vring        fine_th_n29    cell29     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next29   split        fine_next_n29  cell29     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell30        cell30       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_on30     vring        fine_th_n30    cell30     vdd    sky130_fd_pr__pfet_01v8    w=4.8   l=1     ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
xcell_next30   split        fine_next_n30  cell30     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xcell31        cell31       vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6
xcell_next31   split        fine_next_n31  cell31     vdd    sky130_fd_pr__pfet_01v8    w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1

* ------------------------------------------------------------------------------
* Five-bit current divider
* ------------------------------------------------------------------------------
* Gates sit at vss and vring stays below the threshold, so every branch is
* saturated and the split ratio does not depend on where a branch goes.
* Each weight is a stack of two units of w=6 l=20, the same gate area as three
* of w=4 at the longest length that the model bins allow. The terminal unit
* drains to the dump node like a dumped bit, so every unit of the divider sees
* the same drain voltage.
xdiv4_top      div4_a       vss            split      vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16 mult=16  $ two units in series per weight, for matching
xdiv4_bot      branch4      vss            div4_a     vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16 mult=16
xdiv3_top      div3_a       vss            split      vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8
xdiv3_bot      branch3      vss            div3_a     vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8
xdiv2_top      div2_a       vss            split      vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xdiv2_bot      branch2      vss            div2_a     vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xdiv1_top      div1_a       vss            split      vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2
xdiv1_bot      branch1      vss            div1_a     vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2
xdiv0_top      div0_a       vss            split      vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 mult=1
xdiv0_bot      branch0      vss            div0_a     vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 mult=1
xdiv_term_top  div_term_a   vss            split      vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 mult=1
xdiv_term_bot  dump         vss            div_term_a vdd    sky130_fd_pr__pfet_01v8    w=6     l=20    ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 mult=1
xlsb_on0       vring        fine_lsb_n0    branch0    vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xlsb_off0      dump         fine_lsb0      branch0    vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xlsb_on1       vring        fine_lsb_n1    branch1    vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xlsb_off1      dump         fine_lsb1      branch1    vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xlsb_on2       vring        fine_lsb_n2    branch2    vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xlsb_off2      dump         fine_lsb2      branch2    vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xlsb_on3       vring        fine_lsb_n3    branch3    vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xlsb_off3      dump         fine_lsb3      branch3    vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xlsb_on4       vring        fine_lsb_n4    branch4    vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xlsb_off4      dump         fine_lsb4      branch4    vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

* ------------------------------------------------------------------------------
* Dump node amplifier
* ------------------------------------------------------------------------------
* A dumped branch node charges from vring when its bit turns on, by as much as
* the dump node sits away from vring, so the node must follow vring within a
* few millivolts at every corner. The native follower keeps the node's impedance
* low during a hand-over, and the amplifier sets its gate, so that the offset is
* the input pair's and not the follower's threshold.
xdump_follow   vdd          amp_out        dump       vss    sky130_fd_pr__nfet_03v3_nvt w=0.7   l=0.5   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4 mult=4  $ near zero Vgs leaves amp_out room at every corner
xdump_sink     dump         cell_copy      vss        vss    sky130_fd_pr__nfet_01v8    w=2     l=8     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=18 mult=18  $ eighteen cells, so a hand-over moves the follower's Vgs little
xamp_tail      amp_tail     cell_copy      vss        vss    sky130_fd_pr__nfet_01v8    w=2     l=8     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
xamp_ref       amp_mirror   vring          amp_tail   vss    sky130_fd_pr__nfet_01v8    w=8     l=4     ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ 64 um2 each for about 0.4 mV of threshold mismatch
xamp_sense     amp_out      dump           amp_tail   vss    sky130_fd_pr__nfet_01v8    w=8     l=4     ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xamp_diode     amp_mirror   amp_mirror     vdd        vdd    sky130_fd_pr__pfet_01v8    w=8     l=8     ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 mult=1  $ long load, its mismatch reaches the input reduced
xamp_load      amp_out      amp_mirror     vdd        vdd    sky130_fd_pr__pfet_01v8    w=8     l=8     ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 mult=1
xamp_comp      vss          amp_out        vss        vss    sky130_fd_pr__nfet_01v8    w=10    l=10    ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 mult=1  $ about 0.8 pF, the loop's dominant pole

* ------------------------------------------------------------------------------
* Proportional switch
* ------------------------------------------------------------------------------
xprop0         prop_src0    vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 mult=1  $ one finger of the cell device, a sixth of a cell
xprop_en0      prop         pgain_n0       prop_src0  vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ long against leakage of unused bits
xprop1         prop_src1    vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=2 mult=2
xprop_en1      prop         pgain_n1       prop_src1  vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xprop2         prop_src2    vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4 mult=4
xprop_en2      prop         pgain_n2       prop_src2  vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xprop3         prop_src3    vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8 mult=8
xprop_en3      prop         pgain_n3       prop_src3  vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xprop4         prop_src4    vband_cells    vdd        vdd    sky130_fd_pr__pfet_01v8    w=0.7   l=4.1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=16 mult=16
xprop_en4      prop         pgain_n4       prop_src4  vdd    sky130_fd_pr__pfet_01v8    w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xprop_on       vring        bb_n           prop       vdd    sky130_fd_pr__pfet_01v8    w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xprop_off      vss          bb             prop       vdd    sky130_fd_pr__pfet_01v8    w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

.ends baton_dco_core
