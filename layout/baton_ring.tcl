# ------------------------------------------------------------------------------
# baton_ring.tcl  DCO ring and ring supply source, drawn by hand
# ------------------------------------------------------------------------------
# Run from build/layout/ring with the kit's magicrc. Writes baton_ring.mag,
# the generated device cells and baton_ring.gds into the current folder.

drc off
# clear a cell left by an earlier run
load baton_ring -silent
cellname delete (UNNAMED)
box values -1000um -1000um 1000um 1000um
select area
delete
select clear

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc draw {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The generator places a device with the lower left corner of its fixed
# bounding box at the cursor box, so each call is given that corner.
proc device {gencell name left bottom args} {
    box values ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sky130::sky130_fd_pr__$gencell $name {*}$args
    select clear
}

# Via1 wants 0.03 um more metal on two opposite sides than Magic's contact
# type carries, so both metals are widened along the given axis.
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

# Source and drain stripes alternate, so even and odd stripes take their vias at
# different heights: bottom and top of each are given relative to the device row.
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

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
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

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Each stage is one shared-diffusion device of 52 fingers, its pfet above its
# nfet. Stages are not interleaved with one another, because each output
# would then run the length of the row.
set stage 1
foreach x $columns {
    device pfet_01v8_lvt xring_p$stage [expr {$x - 17.21}] [expr {$pmos_y - 1.655}] \
        w 2 l 0.35 nf 52 m 1 guard 1 topc 0 botc 1 viagt 100
    device nfet_01v8_lvt xring_n$stage [expr {$x - 15.91}] [expr {$nmos_y - 1.13}] \
        w 1 l 0.3 nf 52 m 1 guard 1 topc 1 botc 0 viagb 100
    incr stage
}

device pfet_01v8 xring_src [expr {$source_x - 17.95}] [expr {$source_y - 2.655}] \
    w 4 l 0.5 nf 44 m 1 guard 1 topc 1 botc 0 viagt 100
device cap_mim_m3_1 xvring_cap [expr {$cap_x - 10.93}] [expr {$cap_y - 10.2}] \
    w 20 l 20

# one well under all ring pfets, all at vring
draw nwell [expr {[lindex $columns 0] - 17.475}] [expr {$pmos_y - 1.92}] \
    [expr {[lindex $columns 2] + 17.475}] [expr {$pmos_y + 1.92}]

# ------------------------------------------------------------------------------
# Ring stages
# ------------------------------------------------------------------------------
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

# ------------------------------------------------------------------------------
# Ring supply source
# ------------------------------------------------------------------------------
stripes [expr {$source_x + $source_first}] $source_pitch 44 $source_y 0.25 1.15 -1.95 -1.05
for {set offset -16.0} {$offset <= 16.0} {set offset [expr {$offset + 2.0}]} {
    via [expr {$source_x + $offset - 0.3}] [expr {$source_y + 2.525}] \
        [expr {$source_x + $offset + 0.3}] [expr {$source_y + 2.785}] x
}

# gate bar
draw metal1 [expr {$source_x - 19.6}] [expr {$source_y + 2.025}] \
    [expr {$source_x + 17.215}] [expr {$source_y + 2.255}]

# ------------------------------------------------------------------------------
# Supply nets
# ------------------------------------------------------------------------------
# vdd
draw metal2 [expr {$source_x - 18.0}] [expr {$source_y + 0.2}] \
    [expr {$source_x + 18.0}] [expr {$source_y + 2.85}]

# vring
draw metal2 [expr {$first - 17.2}] [expr {$pmos_y + 0.50}] 110.5 [expr {$pmos_y + 1.85}]
draw metal2 [expr {$source_x - 17.6}] [expr {$pmos_y + 0.50}] \
    [expr {$source_x + 17.6}] [expr {$source_y - 1.0}]

# vss
draw metal2 [expr {$first - 16.2}] [expr {$nmos_y - 1.35}] 134.7 [expr {$nmos_y - 0.30}]

# ------------------------------------------------------------------------------
# Decoupling capacitor
# ------------------------------------------------------------------------------
# The top plate is reached on metal4 from the left, clear of the bottom
# plate. The bottom plate via sits outside capm, which must not cover via2.
draw metal4 109.6 [expr {$pmos_y + 0.5}] [expr {$cap_x - 10.4}] [expr {$pmos_y + 1.7}]
draw metal3 109.6 [expr {$pmos_y + 0.5}] 111.8 [expr {$pmos_y + 1.7}]
draw via3 110.9 [expr {$pmos_y + 0.6}] 111.6 [expr {$pmos_y + 1.6}]
draw via2 109.7 [expr {$pmos_y + 0.6}] 110.4 [expr {$pmos_y + 1.6}]
draw via2 133.8 [expr {$nmos_y - 1.25}] 134.6 [expr {$nmos_y - 0.40}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
port_label vdd      metal2 [expr {$source_x - 1.0}] [expr {$source_y + 2.3}] \
    [expr {$source_x + 1.0}] [expr {$source_y + 2.8}] 1
port_label vss      metal2 [expr {$first - 15.0}] -1.2 [expr {$first - 13.0}] -0.9 2
port_label vband_p  metal1 [expr {$source_x - 19.5}] [expr {$source_y + 2.05}] \
    [expr {$source_x - 18.5}] [expr {$source_y + 2.23}] 3
port_label vring    metal2 [expr {$first - 15.0}] [expr {$pmos_y + 1.2}] \
    [expr {$first - 13.0}] [expr {$pmos_y + 1.5}] 4
port_label ring_out metal2 [expr {$last + 17.8}] 0.6 [expr {$last + 18.2}] 1.2 5
port_label ring1    metal2 [expr {$first + 17.8}] 0.6 [expr {$first + 18.2}] 1.2 6
port_label ring2    metal2 [expr {[lindex $columns 1] + 17.8}] 0.6 \
    [expr {[lindex $columns 1] + 18.2}] 1.2 7

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write baton_ring
