#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# ring_extraction.sh  Drawn ring against its schematic, three corners
# ------------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
layout=$root/build/layout/ring
work=$root/build/work/ring
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
points=${RING_POINTS:-"0.53 0.57 0.61 0.65 0.69"}
mkdir -p "$layout" "$work"

# ------------------------------------------------------------------------------
# Draw, check, extract
# ------------------------------------------------------------------------------
# The core's script writes the ring as its own cell, with its own ports.
cd "$layout"
magic -dnull -noconsole -rcfile "$magicrc" "$root/layout/baton_dco_core.tcl" < /dev/null > draw.log 2>&1
magic -dnull -noconsole -rcfile "$magicrc" > drc.log 2>&1 <<'TCL'
load baton_ring
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "DRC_COUNT [drc list count total]"
quit -noprompt
TCL
count=$(sed -n 's/^DRC_COUNT //p' drc.log)
[ -n "$count" ] || { echo "ring_extraction: no DRC count in $layout/drc.log" >&2; exit 1; }
echo "drc_errors = $count"

# Capacitance only: the loop benches will take the same extraction.
magic -dnull -noconsole -rcfile "$magicrc" > extract.log 2>&1 <<'TCL'
load baton_ring
select top cell
extract do capacitance
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice subcircuit top on
ext2spice -o baton_ring_pex.spice
quit -noprompt
TCL
[ -s baton_ring_pex.spice ] || { echo "ring_extraction: no extracted netlist" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Schematic ring, taken from the core's own lines
# ------------------------------------------------------------------------------
{
    echo ".subckt ring_schematic vdd vss vband_p vring ring_out ring1 ring2"
    grep -E '^(xring_|xvring_cap|cw_vring |cw_ring)' "$root/analog/baton_dco_core.sp"
    echo ".ends ring_schematic"
} > "$work/ring_schematic.sp"
[ "$(grep -c '^x' "$work/ring_schematic.sp")" = 8 ] || { echo "ring_extraction: ring lines not found" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Frequency and supply current against vband_p
# ------------------------------------------------------------------------------
cd "$work"
for corner in tt ss ff; do
    case $corner in
        tt) supply=1.80; temp=27 ;;
        ss) supply=1.71; temp=125 ;;
        ff) supply=1.89; temp=-40 ;;
    esac
    for variant in schematic extracted; do
        if [ $variant = schematic ]; then netlist=$work/ring_schematic.sp cell=ring_schematic
        else netlist=$layout/baton_ring_pex.spice cell=baton_ring; fi
        deck=ring_${corner}_${variant}.sp
        cat > "$deck" <<DECK
* Ring oscillator, $variant, corner $corner
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice $corner
.include $netlist
.temp $temp
.options method=trap

vdd   vdd     0  $supply
vband vband_p 0  1.0
xring vdd 0 vband_p vring ring_out ring1 ring2 $cell

* level restorer input
cload ring_out 0 5f

* start off the balance point
.ic v(ring1)=0

.control
set num_threads=1
foreach vb $points
    alter vband dc=\$vb
    tran 2p 45n 0 5p
    meas tran vring_avg avg v(vring) from=15n to=45n
    let threshold = vring_avg / 2
    meas tran t_first when v(ring_out)=\$&threshold rise=1 td=15n
    meas tran t_last  when v(ring_out)=\$&threshold rise=7 td=15n
    let freq = 6 / (t_last - t_first)
    meas tran i_ring avg i(vdd) from=\$&t_first to=\$&t_last
    let current = -i_ring
    echo "RESULT $corner $variant vband_p=\$vb freq_hz=\$&freq i_ring_a=\$&current vring_v=\$&vring_avg"
    destroy all
end
quit
.endc
.end
DECK
        ngspice -b "$deck" > "${deck%.sp}.log" 2>&1
        found=$(grep -c '^RESULT' "${deck%.sp}.log" || true)
        [ "$found" = "$(echo $points | wc -w)" ] || { echo "ring_extraction: $deck gave $found points" >&2; exit 1; }
        grep '^RESULT' "${deck%.sp}.log"
    done
done
