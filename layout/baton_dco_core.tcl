# ------------------------------------------------------------------------------
# baton_dco_core.tcl  DCO core drawn by hand with the kit's generators
# ------------------------------------------------------------------------------
# Run from build/layout/baton_dco_core with the kit's magicrc. Writes
# baton_dco_core.mag, baton_ring.mag, the generated device cells and
# baton_dco_core.gds into the current folder.

drc off
snap internal

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc draw {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc clear_cell {name} {
    load $name -silent
    catch {cellname delete (UNNAMED)}
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
}

# via1 centred at (x, y), with the extra metal that Magic's contact type lacks
proc v1 {x y} {
    draw metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc v2 {x y} {
    draw metal2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    draw metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    draw via2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc v3 {x y} {
    draw metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    draw metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    draw via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal and vertical wires by centre line and width
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    draw $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    draw $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Well and substrate ties: a tap strip with its contact and local interconnect.
proc tap {kind x1 y1 x2 y2} {
    if {$kind == "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    draw $diff $x1 $y1 $x2 $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    draw li [expr {$x1 + 0.04}] [expr {$ym - 0.085}] [expr {$x2 - 0.04}] [expr {$ym + 0.085}]
    draw $cont [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
}

# mcon from a tap strip up to an m1 column
proc tie {x y} {
    draw mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

# ports numbered in the schematic's order
set ports {vdd vss vband_p}
for {set i 0} {$i < 31} {incr i} {lappend ports fine_th_n$i}
for {set i 0} {$i < 32} {incr i} {lappend ports fine_next_n$i}
foreach name {fine_lsb fine_lsb_n} {for {set i 0} {$i < 5} {incr i} {lappend ports $name$i}}
for {set i 0} {$i < 5} {incr i} {lappend ports pgain_n$i}
lappend ports bb bb_n ring_out

# A labelled port, numbered by its place in order (the core's ports unless given)
proc pin {name layer x1 y1 x2 y2 {order ""}} {
    global ports
    if {$order == ""} {set order $ports}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make [expr {[lsearch -exact $order $name] + 1}]
}

# Every MOS device shares its poly contacts between rows (poverlap) and has no
# gate via, so that an m1 column can run over each source or drain stripe
# through all rows. The lower left corner of the device's box is (x, y).
proc mos {type name x y w l nf m} {
    global dev
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf m $m \
        guard 0 poverlap 1 viagate 0 topc 1 botc 1
    select clear
    if {[string match pfet* $type]} {
        set side 0.18; set cont 0.18; set reach 0.32
    } else {
        set side 0.0; set cont 0.165; set reach 0.275
    }
    set pitch [expr {$l + 0.29}]
    set height [expr {$m * ($w + 2 * $reach) + 2 * $cont}]
    set dev($name,x) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend dev($name,x) [expr {$x + $side + 0.145 + $i * $pitch}]
    }
    set dev($name,cb) [expr {$y + $cont}]
    set dev($name,ct) [expr {$y + $height - $cont}]
    set dev($name,db) [expr {$y + $cont + $reach}]
    set dev($name,dt) [expr {$y + $height - $cont - $reach}]
    set dev($name,l)  $l
    set dev($name,right) [expr {[lindex $dev($name,x) end] + 0.145 + $side}]
    set dev($name,top) [expr {$y + $height}]
}

proc stripe {name i} {
    global dev
    return [lindex $dev($name,x) $i]
}

# Gate bar: the poly contacts of one end row joined on li and strapped in m1.
# A split bar has one m1 pad a finger, so that columns can pass between them.
proc gate {name end {split 0}} {
    global dev
    set y $dev($name,c[string index $end 0])
    set a [expr {[stripe $name 0] + 0.145}]
    set b [expr {[stripe $name end] - 0.145}]
    if {$dev($name,l) < 0.33} {
        set a [expr {($a + $b) / 2.0 - 0.165}]
        set b [expr {$a + 0.33}]
    }
    draw li $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
    if {!$split} {
        draw mcon $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
        draw metal1 [expr {$a - 0.06}] [expr {$y - 0.115}] [expr {$b + 0.06}] [expr {$y + 0.115}]
        return
    }
    set xs $dev($name,x)
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set left [expr {[lindex $xs $i] + 0.27}]
        set right [expr {[lindex $xs [expr {$i + 1}]] - 0.27}]
        draw mcon [expr {$left + 0.04}] [expr {$y - 0.085}] [expr {$right - 0.04}] [expr {$y + 0.085}]
        draw metal1 $left [expr {$y - 0.145}] $right [expr {$y + 0.145}]
    }
}

# centre of finger i
proc finger {name i} {
    return [expr {([stripe $name $i] + [stripe $name [expr {$i + 1}]]) / 2.0}]
}

# m1 columns over the stripes, through every row of the device and on to the
# given height. pick is all, even, odd or a list of stripe indices.
proc cols {name to {pick all}} {
    global dev
    set low [expr {min($to, $dev($name,db))}]
    set high [expr {max($to, $dev($name,dt))}]
    foreach i [picked $name $pick] {
        vwire metal1 [stripe $name $i] $low $high 0.26
    }
}

proc picked {name pick} {
    global dev
    set count [llength $dev($name,x)]
    if {$pick == "all" || $pick == "even" || $pick == "odd"} {
        set found {}
        for {set i 0} {$i < $count} {incr i} {
            if {$pick == "all" || ($pick == "even") == ($i % 2 == 0)} {lappend found $i}
        }
        return $found
    }
    return $pick
}

# via1 from the chosen columns to an m2 bus at height y
proc drop {name y {pick all}} {
    foreach i [picked $name $pick] {v1 [stripe $name $i] $y}
}

# A diode-connected device: its end drain columns run up to the gate bar.
proc diode_bridge {name end pick} {
    global dev
    foreach i [picked $name $pick] {
        set x [stripe $name $i]
        if {$end == "top"} {
            vwire metal1 $x $dev($name,dt) [expr {$dev($name,ct) + 0.115}] 0.26
        } else {
            vwire metal1 $x [expr {$dev($name,cb) - 0.115}] $dev($name,db) 0.26
        }
    }
}

# ------------------------------------------------------------------------------
# Ring, its supply source and the vring capacitor
# ------------------------------------------------------------------------------
# The ring is its own cell, drawn as it was first extracted alone, so that
# make ring-extraction still measures it. Its ports are the cell's own, not
# ports of the core.
proc ring_device {gencell name left bottom args} {
    box values ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sky130::sky130_fd_pr__$gencell $name {*}$args
    select clear
}

proc via {x1 y1 x2 y2 axis} {
    if {$axis == "x"} {
        draw metal1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
        draw metal2 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
    } else {
        draw metal1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
        draw metal2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    }
    draw via1 $x1 $y1 $x2 $y2
}

# even and odd stripes take their vias at different heights above the row
proc stripes {first pitch count row even_bottom even_top odd_bottom odd_top} {
    for {set i 0} {$i <= $count} {incr i} {
        set stripe [expr {$first + $i * $pitch}]
        if {$i % 2 == 0} {
            via [expr {$stripe - 0.13}] [expr {$row + $even_bottom}] \
                [expr {$stripe + 0.13}] [expr {$row + $even_top}] y
        } else {
            via [expr {$stripe - 0.13}] [expr {$row + $odd_bottom}] \
                [expr {$stripe + 0.13}] [expr {$row + $odd_top}] y
        }
    }
}

proc draw_ring {} {
    set columns      {18.0 54.0 90.0}
    set nmos_y       0.0
    set pmos_y       4.0
    set source_x     54.0
    set source_y     10.5
    set cap_x        124.0
    set cap_y        6.0

    # finger pitch and first stripe offset
    set pmos_pitch   0.64
    set pmos_first   -16.64
    set nmos_pitch   0.59
    set nmos_first   -15.34
    set source_pitch 0.79
    set source_first -17.38

    # devices
    # Each stage is one shared-diffusion device of 52 fingers, its pfet above its
    # nfet. Stages are not interleaved with one another, because each output
    # would then run the length of the row.
    set stage 1
    foreach x $columns {
        ring_device pfet_01v8_lvt xring_p$stage [expr {$x - 17.21}] [expr {$pmos_y - 1.655}] \
            w 2 l 0.35 nf 52 m 1 guard 1 topc 0 botc 1 viagt 100
        ring_device nfet_01v8_lvt xring_n$stage [expr {$x - 15.91}] [expr {$nmos_y - 1.13}] \
            w 1 l 0.3 nf 52 m 1 guard 1 topc 1 botc 0 viagb 100
        incr stage
    }

    ring_device pfet_01v8 xring_src [expr {$source_x - 17.95}] [expr {$source_y - 2.655}] \
        w 4 l 0.5 nf 44 m 1 guard 1 topc 1 botc 0 viagt 100
    ring_device cap_mim_m3_1 xvring_cap [expr {$cap_x - 10.93}] [expr {$cap_y - 10.2}] \
        w 20 l 20

    # one well under all ring pfets, all at vring
    draw nwell [expr {[lindex $columns 0] - 17.475}] [expr {$pmos_y - 1.92}] \
        [expr {[lindex $columns 2] + 17.475}] [expr {$pmos_y + 1.92}]

    # ring stages
    foreach x $columns {
        # pfet stripes, even to vring and odd to the stage output
        stripes [expr {$x + $pmos_first}] $pmos_pitch 52 $pmos_y 0.56 1.06 -0.62 -0.02
        draw metal2 [expr {$x - 16.8}] [expr {$pmos_y - 0.72}] [expr {$x + 18.25}] [expr {$pmos_y + 0.05}]

        # nfet stripes, even to vss and odd to the stage output
        stripes [expr {$x + $nmos_first}] $nmos_pitch 52 $nmos_y -0.62 -0.36 -0.07 0.28
        draw metal2 [expr {$x - 15.5}] [expr {$nmos_y - 0.10}] [expr {$x + 18.25}] [expr {$nmos_y + 0.31}]

        # stage output
        draw metal2 [expr {$x + 17.75}] [expr {$nmos_y - 0.10}] [expr {$x + 18.25}] [expr {$pmos_y + 0.05}]

        # gate bars and straps
        draw metal1 [expr {$x - 16.475}] [expr {$pmos_y - 1.255}] [expr {$x + 16.475}] [expr {$pmos_y - 1.025}]
        draw metal1 [expr {$x - 15.19}] [expr {$nmos_y + 0.505}] [expr {$x + 15.19}] [expr {$nmos_y + 0.735}]
        foreach offset {-14.94 0.0 14.94} {
            draw metal1 [expr {$x + $offset - 0.25}] [expr {$nmos_y + 0.505}] \
                [expr {$x + $offset + 0.25}] [expr {$pmos_y - 1.025}]
        }

        # gate tap
        draw metal2 [expr {$x - 16.6}] 1.50 [expr {$x - 14.69}] 1.96
        via [expr {$x - 15.07}] 1.60 [expr {$x - 14.81}] 1.86 y

        # well and substrate ties
        for {set offset -16.0} {$offset <= 16.0} {set offset [expr {$offset + 2.0}]} {
            via [expr {$x + $offset - 0.3}] [expr {$pmos_y + 1.525}] \
                [expr {$x + $offset + 0.3}] [expr {$pmos_y + 1.785}] x
            via [expr {$x + $offset - 0.3}] [expr {$nmos_y - 1.26}] \
                [expr {$x + $offset + 0.3}] [expr {$nmos_y - 1.00}] x
        }
    }

    # stage 1 and 2 outputs to the next gates
    foreach x [lrange $columns 0 1] next [lrange $columns 1 2] {
        draw metal2 [expr {$x + 17.75}] 1.50 [expr {$next - 14.69}] 1.96
    }

    # ring_out back to stage 1 on metal3
    set first [lindex $columns 0]
    set last  [lindex $columns 2]
    draw metal3 [expr {$first - 16.6}] 1.50 [expr {$last + 18.25}] 1.96
    draw via2 [expr {$first - 16.52}] 1.57 [expr {$first - 16.20}] 1.89
    draw via2 [expr {$last + 17.84}] 1.57 [expr {$last + 18.16}] 1.89

    # ring supply source
    stripes [expr {$source_x + $source_first}] $source_pitch 44 $source_y 0.25 1.15 -1.95 -1.05
    for {set offset -16.0} {$offset <= 16.0} {set offset [expr {$offset + 2.0}]} {
        via [expr {$source_x + $offset - 0.3}] [expr {$source_y + 2.525}] \
            [expr {$source_x + $offset + 0.3}] [expr {$source_y + 2.785}] x
    }

    # gate bar
    draw metal1 [expr {$source_x - 19.6}] [expr {$source_y + 2.025}] \
        [expr {$source_x + 17.215}] [expr {$source_y + 2.255}]

    # supply nets
    # vdd
    draw metal2 [expr {$source_x - 18.0}] [expr {$source_y + 0.2}] \
        [expr {$source_x + 18.0}] [expr {$source_y + 2.85}]

    # vring
    draw metal2 [expr {$first - 17.2}] [expr {$pmos_y + 0.50}] 110.5 [expr {$pmos_y + 1.85}]
    draw metal2 [expr {$source_x - 17.6}] [expr {$pmos_y + 0.50}] \
        [expr {$source_x + 17.6}] [expr {$source_y - 1.0}]

    # vss
    draw metal2 [expr {$first - 16.2}] [expr {$nmos_y - 1.35}] 134.7 [expr {$nmos_y - 0.30}]

    # decoupling capacitor
    # The top plate is reached on metal4 from the left, clear of the bottom
    # plate. The bottom plate via sits outside capm, which must not cover via2.
    draw metal4 109.6 [expr {$pmos_y + 0.5}] [expr {$cap_x - 10.4}] [expr {$pmos_y + 1.7}]
    draw metal3 109.6 [expr {$pmos_y + 0.5}] 111.8 [expr {$pmos_y + 1.7}]
    draw via3 110.9 [expr {$pmos_y + 0.6}] 111.6 [expr {$pmos_y + 1.6}]
    draw via2 109.7 [expr {$pmos_y + 0.6}] 110.4 [expr {$pmos_y + 1.6}]
    draw via2 133.8 [expr {$nmos_y - 1.25}] 134.6 [expr {$nmos_y - 0.40}]

    # ports, in the order that make ring-extraction instantiates
    set order {vdd vss vband_p vring ring_out ring1 ring2}
    pin vdd      metal2 [expr {$source_x - 1.0}] [expr {$source_y + 2.3}] \
        [expr {$source_x + 1.0}] [expr {$source_y + 2.8}] $order
    pin vss      metal2 [expr {$first - 15.0}] -1.2 [expr {$first - 13.0}] -0.9 $order
    pin vband_p  metal1 [expr {$source_x - 19.5}] [expr {$source_y + 2.05}] \
        [expr {$source_x - 18.5}] [expr {$source_y + 2.23}] $order
    pin vring    metal2 [expr {$first - 15.0}] [expr {$pmos_y + 1.2}] \
        [expr {$first - 13.0}] [expr {$pmos_y + 1.5}] $order
    pin ring_out metal2 [expr {$last + 17.8}] 0.6 [expr {$last + 18.2}] 1.2 $order
    pin ring1    metal2 [expr {$first + 17.8}] 0.6 [expr {$first + 18.2}] 1.2 $order
    pin ring2    metal2 [expr {[lindex $columns 1] + 17.8}] 0.6 \
        [expr {[lindex $columns 1] + 18.2}] 1.2 $order
}

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# Left edge m3 verticals, then the arrays from x0. The unary cells sit in
# slices at the bottom edge, where their switch gates take their pins.
set x0          10.0
set slice       5.2
set slices      32
set array_mid   [expr {$x0 + $slices * $slice / 2.0}]

set vss_x       1.0
set vdd_x       3.6
set split_x     5.45
set copy_x      6.55
set dump_x      185.0
set trunk_x     187.5
set right_edge  190.0
set vss3_y      52.0

clear_cell baton_ring
draw_ring
clear_cell baton_dco_core

# ------------------------------------------------------------------------------
# Unary cells
# ------------------------------------------------------------------------------
# Common-centroid order: cell k sits at slot 15 - k/2 for even k and 16 + k/2
# for odd k, so every even count of full cells is centred on the array and a
# linear gradient cancels at each second code of the thermometer.
set gate_y      1.2
set jog_y       7.33
set split_y     7.95
set vring_y     9.5
set cell_jog_y  10.93
set vdd5_y      11.9
set cell_y      12.8
set bandc_y     22.0

proc slot {k} {
    if {$k % 2 == 0} {return [expr {15 - $k / 2}]}
    return [expr {16 + $k / 2}]
}

for {set k 0} {$k < $slices} {incr k} {
    set sx [expr {$x0 + [slot $k] * $slice}]
    set on  [expr {$sx + 0.5}]
    set nx  [expr {$sx + 2.5}]

    # current source, six fingers stacked, source left and drain right
    mos pfet_01v8 xcell$k [expr {$sx + 0.08}] $cell_y 0.7 4.1 1 6
    gate xcell$k top
    cols xcell$k [expr {$vdd5_y - 0.2}] 0
    cols xcell$k $cell_jog_y 1
    drop xcell$k $vdd5_y 0
    tie [stripe xcell$k 0] $vdd5_y
    set gx [expr {($sx + 0.08 + 2.52)}]
    vwire metal1 $gx $dev(xcell$k,ct) [expr {$bandc_y - 0.1}] 0.26
    v1 $gx [expr {$bandc_y - 0.25}]

    # next switch, source left to the cell and drain right to split
    mos pfet_01v8 xcell_next$k $nx [expr {$gate_y - 0.18}] 3 0.35 1 1
    gate xcell_next$k bottom
    cols xcell_next$k $jog_y 0
    cols xcell_next$k [expr {$split_y + 0.2}] 1
    drop xcell_next$k $split_y 1
    set gn [expr {$nx + 0.645}]
    vwire metal1 $gn 0.55 $gate_y 0.26
    v1 $gn 0.7
    vwire metal2 $gn 0 0.7 0.26
    pin fine_next_n$k metal2 [expr {$gn - 0.13}] 0 [expr {$gn + 0.13}] 0.3

    # full switch, drain left to vring and source right to the cell
    if {$k < 31} {
        mos pfet_01v8 xcell_on$k $on [expr {$gate_y - 0.18}] 4.8 1 1 1
        gate xcell_on$k bottom
        cols xcell_on$k [expr {$vring_y + 0.5}] 0
        cols xcell_on$k $jog_y 1
        drop xcell_on$k [expr {$vring_y + 0.4}] 0
        set gf [expr {$on + 0.97}]
        vwire metal1 $gf 0.55 $gate_y 0.26
        v1 $gf 0.7
        vwire metal2 $gf 0 0.7 0.26
        pin fine_th_n$k metal2 [expr {$gf - 0.13}] 0 [expr {$gf + 0.13}] 0.3
        set left [stripe xcell_on$k 1]
    } else {
        set left [stripe xcell_next$k 0]
    }

    # cell node: both switch sources, then over the buses to the cell drain
    set mid [expr {($left + [stripe xcell_next$k 0]) / 2.0}]
    hwire metal1 [expr {$left - 0.13}] [expr {[stripe xcell_next$k 0] + 0.13}] $jog_y 0.26
    vwire metal1 $mid [expr {$jog_y - 0.13}] [expr {$cell_jog_y + 0.13}] 0.26
    hwire metal1 [expr {$mid - 0.13}] [expr {[stripe xcell$k 1] + 0.13}] $cell_jog_y 0.26
}

# buses along the slices
set x1 [expr {$x0 - 0.3}]
set x2 [expr {$x0 + $slices * $slice + 0.3}]
hwire metal2 $x1 $x2 $split_y 0.5
hwire metal2 $x1 $x2 $vring_y 1.8
hwire metal2 $x1 $x2 $vdd5_y 0.8
tap n $x1 [expr {$vdd5_y - 0.3}] $x2 [expr {$vdd5_y + 0.3}]

# ------------------------------------------------------------------------------
# Cell diode and proportional units
# ------------------------------------------------------------------------------
# The diode sits on the centre line of the cells. Its gate bar on top meets the
# proportional units' gate bar, and both drain ends run up to it.
set vdd4_y      23.2
set diode_y     24.0
set prop_y      46.15
set ps_y        46.9
set vdd3_y      49.9

hwire metal2 $x1 $x2 $bandc_y 0.8
hwire metal2 $x1 [expr {$x2 - 13.0}] $vdd4_y 0.8
tap n $x1 [expr {$vdd4_y - 0.3}] [expr {$x2 - 13.0}] [expr {$vdd4_y + 0.3}]

set diode_x [expr {$array_mid - (30 * 4.39 + 0.65) / 2.0}]
mos pfet_01v8 xcell_diode $diode_x $diode_y 0.7 4.1 30 16
gate xcell_diode top
diode_bridge xcell_diode top {0 30}
cols xcell_diode [expr {$bandc_y + 0.1}] even
cols xcell_diode [expr {$vdd4_y - 0.2}] odd
drop xcell_diode [expr {$bandc_y + 0.25}] even
drop xcell_diode $vdd4_y odd
foreach i [picked xcell_diode odd] {tie [stripe xcell_diode $i] $vdd4_y}

# units from sixteen fingers down to one, each drain on its own track
set px [expr {$array_mid - (31 * 4.39 + 5 * 0.65) / 2.0}]
foreach bit {4 3 2 1 0} {
    set nf [expr {1 << $bit}]
    mos pfet_01v8 xprop$bit $px $prop_y 0.7 4.1 $nf 1
    gate xprop$bit bottom
    set track [expr {$ps_y + $bit * 0.56}]
    if {$nf == 1} {set source 0; set drain 1} else {set source even; set drain odd}
    cols xprop$bit [expr {$vdd3_y + 0.2}] $source
    cols xprop$bit [expr {$track + 0.16}] $drain
    drop xprop$bit $vdd3_y $source
    drop xprop$bit $track $drain
    foreach i [picked xprop$bit $source] {tie [stripe xprop$bit $i] $vdd3_y}
    set ps_from($bit) [expr {[stripe xprop$bit 1] - 0.2}]
    set px $dev(xprop$bit,right)
}
draw metal1 [expr {[stripe xcell_diode 0] - 0.13}] $dev(xcell_diode,ct) \
    [expr {[stripe xcell_diode end] + 0.13}] $dev(xprop0,cb)
hwire metal2 $x1 [expr {$px + 0.3}] $vdd3_y 0.8
tap n $x1 [expr {$vdd3_y - 0.3}] [expr {$px + 0.3}] [expr {$vdd3_y + 0.3}]

# enables and the steering pair at the right end, gates to pins on the right edge
set ex [expr {$px + 1.0}]
set pin_y 45.6
foreach name {xprop_en0 xprop_en1 xprop_en2 xprop_en3 xprop_en4 xprop_on xprop_off} \
        signal {pgain_n0 pgain_n1 pgain_n2 pgain_n3 pgain_n4 bb_n bb} {
    if {[string match xprop_en* $name]} {
        mos pfet_01v8 $name $ex $prop_y 0.42 0.35 1 1
    } else {
        mos pfet_01v8 $name $ex $prop_y 1 0.15 1 1
    }
    gate $name bottom
    set gx [expr {([stripe $name 0] + [stripe $name 1]) / 2.0}]
    vwire metal1 $gx [expr {$pin_y - 0.16}] $dev($name,cb) 0.26
    v1 $gx $pin_y
    hwire metal2 [expr {$gx - 0.13}] $right_edge $pin_y 0.26
    pin $signal metal2 [expr {$right_edge - 0.5}] [expr {$pin_y - 0.13}] $right_edge [expr {$pin_y + 0.13}]
    set pin_y [expr {$pin_y - 0.5}]
    set ex [expr {$dev($name,right) + 0.4}]
}
foreach bit {0 1 2 3 4} {
    set track [expr {$ps_y + $bit * 0.56}]
    cols xprop_en$bit [expr {$track + 0.16}] 0
    drop xprop_en$bit $track 0
    hwire metal2 $ps_from($bit) [expr {[stripe xprop_en$bit 0] + 0.13}] $track 0.36
    cols xprop_en$bit [expr {$vdd3_y + 0.2}] 1
    drop xprop_en$bit $vdd3_y 1
}
cols xprop_on [expr {$vdd3_y + 0.2}] 0
cols xprop_off [expr {$vdd3_y + 0.2}] 0
drop xprop_on $vdd3_y 0
drop xprop_off $vdd3_y 0
hwire metal2 [expr {[stripe xprop_en0 1] - 0.13}] [expr {[stripe xprop_off 0] + 0.13}] $vdd3_y 0.8
set prop_vring_x [stripe xprop_on 1]
set prop_vss_x [stripe xprop_off 1]
cols xprop_on [expr {$vdd3_y + 1.2}] 1
cols xprop_off [expr {$vss3_y + 0.16}] 1
v1 $prop_vss_x $vss3_y

draw nwell [expr {$x1 - 0.5}] [expr {$gate_y - 0.7}] [expr {$x2 + 0.5}] [expr {$vdd3_y + 0.8}]

# ------------------------------------------------------------------------------
# Cell gate line mirror and dump node amplifier
# ------------------------------------------------------------------------------
# Tracks under the row: vss over the substrate ties, then vband_cells (under
# the copy) and dump (from the sink on), amp_tail, and vring for the amplifier.
set low1_y      52.6
set low2_y      53.2
set low3_y      53.8
set row3_y      53.6
set mirror_y    62.95
set out_y       63.55
set vdd_amp_y   64.15
set inner_vss_y 62.2

hwire metal2 [expr {$vss_x - 0.5}] 186.0 $vss3_y 0.5
tap p $x1 [expr {$vss3_y - 0.3}] 183.0 [expr {$vss3_y + 0.3}]

# nfet mirror: the output copy beside the input, the sink under the input, both
# with sources down to vss and drains to the track under the row
proc mirror_row {name x nf m} {
    global row3_y vss3_y low1_y
    mos nfet_01v8 $name $x $row3_y 2 8 $nf $m
    gate $name top
    cols $name [expr {$vss3_y - 0.2}] even
    cols $name [expr {$low1_y - 0.2}] odd
    drop $name $vss3_y even
    drop $name $low1_y odd
    foreach i [picked $name even] {tie [stripe $name $i] $vss3_y}
}

mirror_row xcopy_out $x0 9 9
hwire metal2 [expr {[stripe xcopy_out 1] - 0.13}] [expr {[stripe xcopy_out end] + 0.13}] $low1_y 0.36

set mx [expr {$dev(xcopy_out,right) + 2.1}]
mirror_row xdump_sink $mx 6 3

mos nfet_01v8 xcopy_in $mx 62.8 2 8 7 5
gate xcopy_in top
diode_bridge xcopy_in top odd
cols xcopy_in $dev(xdump_sink,ct) odd
cols xcopy_in [expr {$inner_vss_y - 0.2}] even
drop xcopy_in $inner_vss_y even
hwire metal2 [expr {$mx - 1.2}] [expr {[stripe xcopy_in end] + 0.13}] $inner_vss_y 0.36
vwire metal1 [expr {$mx - 1.05}] [expr {$vss3_y - 0.16}] [expr {$inner_vss_y + 0.16}] 0.26
v1 [expr {$mx - 1.05}] $vss3_y
v1 [expr {$mx - 1.05}] $inner_vss_y

# cell_copy: the gate bars of the copy and the input joined, and the left edge line
set bar [expr {$dev(xcopy_in,ct)}]
vwire metal1 [expr {$mx - 1.6}] [expr {$dev(xcopy_out,ct) - 0.115}] [expr {$bar + 0.115}] 0.26
hwire metal1 [expr {[stripe xcopy_out end] - 0.2}] [expr {$mx - 1.47}] $dev(xcopy_out,ct) 0.23
hwire metal1 [expr {$mx - 1.73}] [expr {[stripe xcopy_in 0] + 0.2}] $bar 0.23
hwire metal1 [expr {$copy_x - 0.13}] [expr {[stripe xcopy_out 0] + 0.2}] $dev(xcopy_out,ct) 0.23
v1 $copy_x $dev(xcopy_out,ct)
v2 $copy_x $dev(xcopy_out,ct)

# amplifier tail beside the sink, its gate bar in line with the sink's
set tx [expr {$dev(xdump_sink,right) + 0.6}]
mos nfet_01v8 xamp_tail $tx [expr {$dev(xdump_sink,top) - 2.88}] 2 8 1 1
gate xamp_tail top
hwire metal1 [expr {[stripe xdump_sink end] - 0.2}] [expr {[stripe xamp_tail 0] + 0.2}] $dev(xamp_tail,ct) 0.23
cols xamp_tail [expr {$vss3_y - 0.2}] 0
cols xamp_tail [expr {$low2_y - 0.2}] 1
drop xamp_tail $vss3_y 0
tie [stripe xamp_tail 0] $vss3_y
drop xamp_tail $low2_y 1

# input pair: sources down through the split gate bar, drains up to the loads
set ax [expr {$dev(xamp_tail,right) + 0.6}]
foreach name {xamp_ref xamp_sense} {
    mos nfet_01v8 $name $ax $row3_y 8 4 2 1
    gate $name bottom 1
    cols $name [expr {$low2_y - 0.2}] 1
    drop $name $low2_y 1
    set ax [expr {$dev($name,right) + 0.6}]
}
cols xamp_ref [expr {$mirror_y + 0.2}] {0 2}
drop xamp_ref $mirror_y {0 2}
cols xamp_sense [expr {$out_y + 0.2}] {0 2}
drop xamp_sense $out_y {0 2}
v1 [finger xamp_ref 0] $low3_y
set gx [finger xamp_sense 0]
vwire metal1 $gx [expr {$low1_y - 0.16}] $dev(xamp_sense,cb) 0.26
v1 $gx $low1_y
hwire metal2 [expr {[stripe xdump_sink 1] - 0.13}] [expr {$dump_x + 0.25}] $low1_y 0.36
hwire metal2 [expr {[stripe xamp_tail 1] - 0.13}] [expr {[stripe xamp_sense 1] + 0.13}] $low2_y 0.36
hwire metal2 [expr {[stripe xamp_ref 0] - 0.13}] [expr {[stripe xamp_ref 2] + 0.13}] $mirror_y 0.36

# output capacitor, its gate bar under the amp_out track
set cx [expr {$ax + 0.0}]
mos nfet_01v8 xamp_comp $cx [expr {$out_y + 0.165 - 10.88}] 10 10 1 1
gate xamp_comp top
cols xamp_comp [expr {$vss3_y - 0.2}] all
drop xamp_comp $vss3_y all
foreach i {0 1} {tie [stripe xamp_comp $i] $vss3_y}
v1 [finger xamp_comp 0] $out_y

# native follower: source down to dump, drain up to vdd, gate reached on li
set fx [expr {$dev(xamp_comp,right) + 1.2}]
mos nfet_03v3_nvt xdump_follow $fx $row3_y 0.7 0.5 1 4
set fy $dev(xdump_follow,ct)
draw li [expr {$fx - 0.75}] [expr {$fy - 0.085}] [expr {[stripe xdump_follow 1] - 0.145}] [expr {$fy + 0.085}]
draw mcon [expr {$fx - 0.7}] [expr {$fy - 0.085}] [expr {$fx - 0.35}] [expr {$fy + 0.085}]
draw metal1 [expr {$fx - 0.76}] [expr {$fy - 0.145}] [expr {$fx - 0.29}] [expr {$fy + 0.145}]
vwire metal1 [expr {$fx - 0.525}] $fy [expr {$out_y + 0.16}] 0.26
v1 [expr {$fx - 0.525}] $out_y
cols xdump_follow [expr {$low1_y - 0.2}] 0
drop xdump_follow $low1_y 0
cols xdump_follow [expr {$vdd_amp_y + 0.2}] 1
drop xdump_follow $vdd_amp_y 1
hwire metal2 [expr {[stripe xamp_sense 0] - 0.13}] [expr {$fx - 0.3}] $out_y 0.36

# load mirror above the pair, in its own well
set ly 64.7
mos pfet_01v8 xamp_diode [expr {[stripe xamp_ref 2] - 8.29 - 0.325}] $ly 8 8 1 1
mos pfet_01v8 xamp_load [expr {[stripe xamp_sense 2] - 8.29 - 0.325}] $ly 8 8 1 1
foreach name {xamp_diode xamp_load} {
    gate $name top
    cols $name [expr {$vdd_amp_y - 0.2}] 0
    drop $name $vdd_amp_y 0
    tie [stripe $name 0] $vdd_amp_y
}
diode_bridge xamp_diode top 1
cols xamp_diode [expr {$mirror_y - 0.2}] 1
drop xamp_diode $mirror_y 1
cols xamp_load [expr {$out_y - 0.2}] 1
drop xamp_load $out_y 1
hwire metal1 [stripe xamp_diode 1] [finger xamp_load 0] $dev(xamp_load,ct) 0.23
hwire metal2 [expr {[stripe xamp_diode 0] - 0.13}] [expr {[stripe xdump_follow 1] + 0.13}] $vdd_amp_y 0.36
tap n [expr {[stripe xamp_diode 0] - 0.4}] [expr {$vdd_amp_y - 0.25}] [expr {$dev(xamp_load,right) - 0.2}] [expr {$vdd_amp_y + 0.25}]
draw nwell [expr {[stripe xamp_diode 0] - 0.6}] [expr {$vdd_amp_y - 0.45}] $dev(xamp_load,right) $dev(xamp_load,top)

# amplifier supply from the bus under the proportional units
set vx [expr {$px - 0.6}]
vwire metal3 $vx $vdd3_y $vdd_amp_y 0.5
v2 $vx $vdd3_y
v2 $vx $vdd_amp_y

# substrate ties over the mirror, within the latch-up distance of its top rows
set vss_top_y [expr {max($dev(xcopy_in,top), $dev(xcopy_out,top)) + 0.75}]
tap p $x1 [expr {$vss_top_y - 0.3}] [expr {$dev(xamp_tail,right) + 0.3}] [expr {$vss_top_y + 0.3}]
hwire metal2 [expr {$vss_x - 0.5}] [expr {$dev(xamp_tail,right) + 0.3}] $vss_top_y 0.5
for {set x [expr {$x0 + 2.0}]} {$x < $dev(xamp_tail,right)} {set x [expr {$x + 8.0}]} {
    tie $x $vss_top_y
    v1 $x $vss_top_y
}
v2 $vss_x $vss_top_y
v2 $vss_x $vss3_y

# vband_cells from the copy's drain track down to the diode's gate bar
set bx 20.0
draw metal1 [expr {$bx - 0.13}] [expr {$dev(xcell_diode,ct) - 0.115}] [expr {[stripe xcell_diode 0] + 0.13}] [expr {$dev(xprop4,cb) + 0.115}]
v1 $bx [expr {$dev(xcell_diode,ct) + 0.34}]
v2 $bx [expr {$dev(xcell_diode,ct) + 0.34}]
vwire metal3 $bx [expr {$dev(xcell_diode,ct) + 0.34}] $low1_y 0.5
v2 $bx $low1_y
hwire metal2 [expr {$bx - 0.2}] [stripe xcopy_out 1] $low1_y 0.36

# ------------------------------------------------------------------------------
# Five-bit divider
# ------------------------------------------------------------------------------
# Common-centroid by stacks: each weight's top unit sits in the lower half and
# its bottom unit at the mirror place through the array centre, so both units
# of every stack share that centre and a linear gradient cancels in each weight.
# Rows from the bottom: sixteen tops on two rows, eight tops, the small tops,
# the small bottoms, eight bottoms, sixteen bottoms on two rows. The small rows
# hold the terminal, one, two and four in point-symmetric order.
set right_spine 175.6
set div_mid_x   [expr {$x0 + 82.46}]
set x8          [expr {$div_mid_x - (8 * 20.29 + 0.65) / 2.0}]
set row_gap     0.35
set h12         3.66
set h34         6.46
set div_mid_y   [expr {81.5 + 13.64 + $h12 + 7.0 + $row_gap + 7.0 + $h34 / 2.0}]
set r3_top      [expr {$div_mid_y - $h34 / 2.0}]
set r4_y        [expr {$div_mid_y + $h34 / 2.0}]
set r2_y        [expr {$r3_top - 7.0 - $row_gap - 7.0}]
set r01_y       [expr {$r2_y - $h12 - 13.64}]
set r5_y        [expr {$r4_y + 7.0 + $row_gap}]
set r67_y       [expr {$r5_y + 7.0 + $h12}]
set c12         [expr {$r01_y + 13.64}]
set c56         [expr {$r5_y + 7.0}]
set div4_a_x    7.65
set div3_a_x    8.75

proc track {base i} {return [expr {$base + 0.63 + $i * 0.56}]}

# sixteen and eight: columns into the channel between their rows, from the
# side away from the gate bar
proc divider_row {name y m end even odd} {
    global x8
    set side [expr {$end == "bottom" ? 0.2 : -0.2}]
    mos pfet_01v8 $name $x8 $y 6 20 8 $m
    gate $name $end
    cols $name [expr {$even + $side}] even
    cols $name [expr {$odd + $side}] odd
    drop $name $even even
    drop $name $odd odd
}

divider_row xdiv4_top $r01_y 2 bottom [track $c12 0] [track $c12 1]
divider_row xdiv3_top $r2_y  1 top    [track $c12 0] [track $c12 2]
divider_row xdiv3_bot $r5_y  1 bottom [track $c56 0] [track $c56 1]
divider_row xdiv4_bot $r67_y 2 top    [track $c56 2] [track $c56 3]

# small rows: tops with columns up, bottoms with columns down, into one channel
# of nine tracks: split, the four middle nodes, then branch2 to branch0 and dump
set c34_tracks {split term_a div0_a div1_a div2_a branch2 branch1 branch0 dump}
set dx $x0
foreach name {xdiv_term_top xdiv0_top xdiv1_top xdiv2_top} nf {1 1 2 4} {
    mos pfet_01v8 $name $dx [expr {$r3_top - 7.0}] 6 20 $nf 1
    gate $name bottom
    set dx $dev($name,right)
}
set dx $x0
foreach name {xdiv2_bot xdiv1_bot xdiv0_bot xdiv_term_bot} nf {4 2 1 1} {
    mos pfet_01v8 $name $dx $r4_y 6 20 $nf 1
    gate $name top
    set dx $dev($name,right)
}
set small_right $dx
foreach name {xdiv_term_top xdiv0_top xdiv1_top xdiv2_top} node {term_a div0_a div1_a div2_a} {
    set i [lsearch $c34_tracks $node]
    cols $name [expr {[track $r3_top 0] + 0.2}] even
    cols $name [expr {[track $r3_top $i] + 0.2}] odd
    drop $name [track $r3_top 0] even
    drop $name [track $r3_top $i] odd
    set span($node) [list [expr {[stripe $name 1] - 0.13}] [expr {[stripe $name end] + 0.13}]]
}
# The terminal bottom takes its middle node on its right stripe, because its
# left stripe lies over a column of the four-unit top, which rises to a higher track.
foreach name {xdiv_term_bot xdiv0_bot xdiv1_bot xdiv2_bot} node {term_a div0_a div1_a div2_a} \
        branch {dump branch0 branch1 branch2} inner {1 even even even} outer {0 odd odd odd} {
    set i [lsearch $c34_tracks $node]
    set j [lsearch $c34_tracks $branch]
    cols $name [expr {[track $r3_top $i] - 0.2}] $inner
    cols $name [expr {[track $r3_top $j] - 0.2}] $outer
    drop $name [track $r3_top $i] $inner
    drop $name [track $r3_top $j] $outer
    set left [expr {min([lindex $span($node) 0], [stripe $name 0] - 0.13)}]
    set right [expr {max([lindex $span($node) 1], [stripe $name end] + 0.13)}]
    hwire metal2 $left $right [track $r3_top $i] 0.36
    set branch_from($branch) [expr {[stripe $name [lindex [picked $name $outer] 0]] - 0.13}]
}

# gate bars: merged pairs in the middle, all out to the vss spine on the right
foreach {lower upper} {xdiv3_top xdiv_term_top xdiv2_bot xdiv3_bot} {
    draw metal1 [expr {$x0 + 0.2}] [expr {$dev($lower,ct) - 0.115}] [expr {$small_right - 0.2}] \
        [expr {$dev($upper,cb) + 0.115}]
}
foreach name {xdiv4_top xdiv3_top xdiv2_bot xdiv4_bot} end {cb ct ct ct} {
    hwire metal1 [expr {[stripe $name end] - 0.2}] [expr {$right_spine + 0.13}] $dev($name,$end) 0.23
}
vwire metal1 $right_spine [expr {$vss_top_y - 0.16}] [expr {$dev(xdiv4_bot,ct) + 0.115}] 0.26
v1 $right_spine $vss_top_y
hwire metal2 [expr {$dev(xamp_tail,right) + 0.2}] [expr {$right_spine + 0.13}] $vss_top_y 0.5

# channel tracks and the left edge lines
hwire metal2 [expr {$split_x - 0.2}] [expr {[stripe xdiv4_top end] + 0.13}] [track $c12 0] 0.36
hwire metal2 [expr {$div4_a_x - 0.2}] [expr {[stripe xdiv4_top end-1] + 0.13}] [track $c12 1] 0.36
hwire metal2 [expr {$div3_a_x - 0.2}] [expr {[stripe xdiv3_top end-1] + 0.13}] [track $c12 2] 0.36
hwire metal2 [expr {$div3_a_x - 0.2}] [expr {[stripe xdiv3_bot end] + 0.13}] [track $c56 0] 0.36
hwire metal2 [expr {$div4_a_x - 0.2}] [expr {[stripe xdiv4_bot end] + 0.13}] [track $c56 2] 0.36
hwire metal2 [expr {$split_x - 0.2}] [expr {[stripe xdiv2_top end] + 0.13}] [track $r3_top 0] 0.36
foreach {x y1 y2} [list $split_x $split_y [track $r3_top 0] \
        $div4_a_x [track $c12 1] [track $c56 2] $div3_a_x [track $c12 2] [track $c56 0]] {
    vwire metal3 $x $y1 $y2 0.5
    v2 $x $y1
    v2 $x $y2
}
foreach y [list [track $c12 0]] {v2 $split_x $y}

# well ties under each channel, fed from the left edge vdd line
foreach y [list [expr {$r01_y - 0.9}] [expr {$c12 + 2.91}] [expr {$r3_top + 5.71}] \
        [expr {$c56 + 2.91}] [expr {$dev(xdiv4_bot,top) + 0.9}]] {
    tap n [expr {$x0 - 0.3}] [expr {$y - 0.2}] $small_right [expr {$y + 0.2}]
    tie [expr {$x0 - 0.1}] $y
    v1 [expr {$x0 - 0.1}] $y
    hwire metal2 [expr {$vdd_x - 0.2}] [expr {$x0 - 0.1}] $y 0.32
    v2 $vdd_x $y
}
draw nwell [expr {$x0 - 0.8}] [expr {$r01_y - 1.5}] 184.8 [expr {$dev(xdiv4_bot,top) + 1.5}]

# ------------------------------------------------------------------------------
# Divider switches
# ------------------------------------------------------------------------------
# Each pair is two narrow columns beside the array, the full-on switch with its
# drain up to a vring track and the dump switch with its drain up to the dump
# track, their sources joined on the branch track. Gates go down to pins on the
# right edge.
set c34_dump    [track $r3_top 8]
set c34_vring   [expr {$r3_top + 5.67}]
set c56_dump    [expr {$c56 + 2.87}]
set c56_vring   [expr {$c56 + 3.43}]

foreach bit {2 1 0 4 3} px {176.4 179.1 181.8 176.4 179.1} \
        base [list [expr {$r3_top + 0.5}] [expr {$r3_top + 1.5}] [expr {$r3_top + 2.5}] \
                  [expr {$c56 - 0.5}] [expr {$c56 - 0.5}]] \
        pins [list [expr {$r3_top + 0.2}] [expr {$r3_top - 1.0}] [expr {$r3_top - 2.2}] \
                  [expr {$c56 - 1.0}] [expr {$c56 - 2.2}]] {
    set m [expr {1 << $bit}]
    if {$bit <= 2} {
        set branch_y [track $r3_top [lsearch $c34_tracks branch$bit]]
        set dump_y $c34_dump
        set vring_y_track $c34_vring
    } else {
        set branch_y [track $c56 [expr {$bit == 3 ? 1 : 3}]]
        set dump_y $c56_dump
        set vring_y_track $c56_vring
    }
    mos pfet_01v8 xlsb_on$bit $px $base 0.42 0.15 1 $m
    mos pfet_01v8 xlsb_off$bit [expr {$px + 1.5}] $base 0.42 0.15 1 $m
    set top [expr {max($dev(xlsb_on$bit,dt), $branch_y + 0.16)}]
    cols xlsb_on$bit $top 1
    cols xlsb_off$bit $top 0
    hwire metal1 [stripe xlsb_on$bit 1] [stripe xlsb_off$bit 0] $branch_y 0.26
    drop xlsb_on$bit $branch_y 1
    cols xlsb_on$bit [expr {$vring_y_track + 0.16}] 0
    drop xlsb_on$bit $vring_y_track 0
    cols xlsb_off$bit [expr {$dump_y + 0.16}] 1
    drop xlsb_off$bit $dump_y 1
    set pin_y $pins
    foreach name [list xlsb_on$bit xlsb_off$bit] signal [list fine_lsb_n$bit fine_lsb$bit] {
        gate $name bottom
        set gx [finger $name 0]
        vwire metal1 $gx [expr {$pin_y - 0.16}] $dev($name,cb) 0.26
        v1 $gx $pin_y
        hwire metal2 [expr {$gx - 0.13}] $right_edge $pin_y 0.26
        pin $signal metal2 [expr {$right_edge - 0.5}] [expr {$pin_y - 0.13}] $right_edge [expr {$pin_y + 0.13}]
        set pin_y [expr {$pin_y - 0.6}]
    }
    if {$bit == 3} {set branch_from(branch3) [expr {[stripe xdiv3_bot 1] - 0.13}]}
    if {$bit == 4} {set branch_from(branch4) [expr {[stripe xdiv4_bot 1] - 0.13}]}
    hwire metal2 $branch_from(branch$bit) [expr {[stripe xlsb_on$bit 1] + 0.13}] $branch_y 0.36
}
hwire metal2 $branch_from(dump) [expr {$dump_x + 0.25}] $c34_dump 0.36
hwire metal2 176.0 [expr {$dump_x + 0.25}] $c56_dump 0.36
hwire metal2 176.0 [expr {$trunk_x + 0.3}] $c34_vring 0.36
hwire metal2 176.0 [expr {$trunk_x + 0.3}] $c56_vring 0.36

# ------------------------------------------------------------------------------
# Dump line and vring trunk on the right edge
# ------------------------------------------------------------------------------
# The trunk is 3 um of m4 from the cells' vring bus to the capacitor's top plate,
# which it reaches under the ring, clear of the plate's m4 tie to vss.
hwire metal2 [expr {[finger xamp_ref 0] - 0.13}] [expr {$trunk_x + 0.3}] $low3_y 0.36
vwire metal3 $dump_x $low1_y $c56_dump 0.5
foreach y [list $low1_y $c34_dump $c56_dump] {v2 $dump_x $y}

hwire metal2 [expr {$x2 - 0.2}] [expr {$trunk_x + 0.3}] $vring_y 1.8
v1 $prop_vring_x [expr {$vdd3_y + 1.2}]
hwire metal2 [expr {$prop_vring_x - 0.13}] [expr {$trunk_x + 0.3}] [expr {$vdd3_y + 1.2}] 0.36
foreach y [list $vring_y [expr {$vdd3_y + 1.2}] $low3_y $c34_vring $c56_vring] {
    v2 $trunk_x $y
    v3 $trunk_x $y
}

set ring_x 9.5
set ring_y 158.0
vwire metal4 $trunk_x [expr {$vring_y - 0.9}] [expr {$ring_y - 4.6}] 3.0
draw metal4 [expr {$ring_x + 126.0}] [expr {$ring_y - 7.3}] [expr {$trunk_x + 1.5}] [expr {$ring_y - 4.6}]
draw metal4 [expr {$ring_x + 126.0}] [expr {$ring_y - 7.3}] [expr {$ring_x + 133.0}] [expr {$ring_y - 3.5}]

# ------------------------------------------------------------------------------
# Ring placement and cell copy
# ------------------------------------------------------------------------------
# The copy stacks sit beside the ring source on its gate line, so the copy and
# the ring current come from neighbouring band units.
box values ${ring_x}um ${ring_y}um ${ring_x}um ${ring_y}um
getcell baton_ring child 0 0
select clear

set copy_y [expr {$ring_y + 7.82}]
set cvdd_y [expr {$ring_y + 6.4}]
set cmid_y [expr {$ring_y + 6.96}]
set ccopy_y [expr {$ring_y + 7.52}]
mos pfet_01v8 xcell_copy_top [expr {$ring_x + 74.0}] $copy_y 4 0.5 8 1
mos pfet_01v8 xcell_copy_bot [expr {$dev(xcell_copy_top,right) + 0.4}] $copy_y 4 0.5 8 1
foreach name {xcell_copy_top xcell_copy_bot} {gate $name top}
cols xcell_copy_top [expr {$cvdd_y - 0.2}] even
cols xcell_copy_top [expr {$cmid_y - 0.2}] odd
cols xcell_copy_bot [expr {$cmid_y - 0.2}] even
cols xcell_copy_bot [expr {$ccopy_y - 0.2}] odd
drop xcell_copy_top $cvdd_y even
drop xcell_copy_top $cmid_y odd
drop xcell_copy_bot $cmid_y even
drop xcell_copy_bot $ccopy_y odd
hwire metal1 [expr {$ring_x + 71.0}] [expr {[stripe xcell_copy_bot end] - 0.1}] $dev(xcell_copy_top,ct) 0.23
hwire metal2 [expr {[stripe xcell_copy_top 0] - 0.13}] [expr {[stripe xcell_copy_top end] + 0.13}] $cvdd_y 0.36
hwire metal2 [expr {[stripe xcell_copy_top 1] - 0.13}] [expr {[stripe xcell_copy_bot end] + 0.13}] $cmid_y 0.36
hwire metal2 [expr {[stripe xcell_copy_bot 1] - 0.13}] [expr {$dev(xcell_copy_bot,right) + 0.9}] $ccopy_y 0.36
set cx2 [expr {$dev(xcell_copy_bot,right) + 0.7}]
v2 $cx2 $ccopy_y
hwire metal3 [expr {$copy_x - 0.25}] $cx2 $ccopy_y 0.5
vwire metal3 $copy_x $dev(xcopy_out,ct) $ccopy_y 0.5
v2 $copy_x $ccopy_y

# copy supply from the ring source's vdd plate
draw metal2 [expr {$ring_x + 71.8}] [expr {$ring_y + 11.2}] [expr {$ring_x + 73.5}] [expr {$ring_y + 11.8}]
vwire metal2 [expr {$ring_x + 73.3}] [expr {$cvdd_y - 0.18}] [expr {$ring_y + 11.8}] 0.4
hwire metal2 [expr {$ring_x + 73.1}] [expr {[stripe xcell_copy_top 0] + 0.13}] $cvdd_y 0.36
draw nwell [expr {$ring_x + 72.0}] $copy_y [expr {$dev(xcell_copy_bot,right)}] [expr {$ring_y + 13.42}]
tap n [expr {$ring_x + 71.9}] [expr {$ring_y + 13.05}] [expr {$dev(xcell_copy_bot,right) - 0.2}] [expr {$ring_y + 13.24}]

# ------------------------------------------------------------------------------
# Supply lines on the left edge
# ------------------------------------------------------------------------------
foreach y [list $vdd5_y $vdd4_y $vdd3_y] {
    hwire metal2 [expr {$vdd_x - 0.2}] [expr {$x1 + 0.2}] $y 0.8
    v2 $vdd_x $y
}
hwire metal2 [expr {$split_x - 0.25}] [expr {$x1 + 0.2}] $split_y 0.5
vwire metal3 $vdd_x $vdd5_y [expr {$ring_y + 11.5}] 2.0
vwire metal3 $vss_x $vss3_y [expr {$ring_y - 0.8}] 2.0
hwire metal2 [expr {$vdd_x - 0.2}] [expr {$ring_x + 36.2}] [expr {$ring_y + 11.5}] 0.6
v2 $vdd_x [expr {$ring_y + 11.5}]
hwire metal2 [expr {$vss_x - 0.5}] [expr {$ring_x + 2.0}] [expr {$ring_y - 0.8}] 0.6
v2 $vss_x [expr {$ring_y - 0.8}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin vdd metal3 [expr {$vdd_x - 1.0}] 20.0 [expr {$vdd_x + 1.0}] 21.0
pin vss metal3 [expr {$vss_x - 1.0}] 60.0 [expr {$vss_x + 1.0}] 61.0
draw metal1 [expr {$ring_x + 34.4}] [expr {$ring_y + 12.525}] [expr {$ring_x + 35.5}] [expr {$ring_y + 12.755}]
pin vband_p metal1 [expr {$ring_x + 34.4}] [expr {$ring_y + 12.525}] [expr {$ring_x + 35.5}] [expr {$ring_y + 12.755}]
draw metal2 [expr {$ring_x + 107.75}] [expr {$ring_y + 0.6}] [expr {$ring_x + 108.25}] [expr {$ring_y + 1.2}]
pin ring_out metal2 [expr {$ring_x + 107.75}] [expr {$ring_y + 0.6}] [expr {$ring_x + 108.25}] [expr {$ring_y + 1.2}]

select top cell
writeall force
gds write baton_dco_core
