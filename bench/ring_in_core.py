#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring_in_core.py  Fine curve with the drawn ring in the core
# ------------------------------------------------------------------------------
# usage: ring_in_core.py CORNER schematic|drawn BAND|search SIGNOFF_FOLDER
# SIGNOFF_FOLDER is the build/signoff/NAME folder of a sign-off run, whose dco
# corner folder gives the header and cells and whose spice folder gives the
# ngspice settings. Run make ring-extraction first.
import os, re, sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench")); sys.path.insert(0, str(ROOT / "scripts"))
corner, variant, signoff = sys.argv[1], sys.argv[2], Path(sys.argv[4])
src = signoff / "spec" / "dco" / corner
run = ROOT / "build" / "work" / "ring_in_core" / f"{corner}_{variant}"
run.mkdir(parents=True, exist_ok=True)
cells = (src / "cells.spice").read_text()

# ring, source and their wire loads give way to the extraction
if variant == "drawn":
    drawn = re.compile(r"^(xring_|xvring_cap|cw_vring |cw_ring)")
    lines = [l for l in cells.splitlines() if not drawn.match(l)]
    at = next(i for i, l in enumerate(lines) if l.startswith(".ends baton_dco_core"))
    lines.insert(at, "xring_drawn vdd vss vband_p vring ring_out ring1 ring2 baton_ring")
    cells = "\n".join(lines) + "\n" + (ROOT / "build/layout/ring/baton_ring_pex.spice").read_text()
(run / "cells.spice").write_text(cells)
# supply and temperature follow the corner's entry in the bench's own table
os.environ.update(SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(run),
                  SIGNOFF_HEADER=str(src / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"),
                  SPICE_USERINIT_DIR=str(signoff / "spice"))
import baton_bench as bench, baton_dco as dco
setup = bench.Setup("dco")
if sys.argv[3] == "search":
    band, searched = dco.find_band(setup, 800e6)
    print(corner, variant, "band search", {code: round(hz / 1e6, 2) for code, hz in sorted(searched.items())})
else:
    band = int(sys.argv[3])
fine, curve = dco.fine_preset(setup, band, 800e6)
f = dict(curve)
print(corner, variant, "band", band, "curve", [(c, round(v / 1e6, 3)) for c, v in curve],
      "span_pct", round(100 * (f[1023] - f[0]) / f[512], 3), "preset", fine, flush=True)
