#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring_in_core.py  DCO frequency with the drawn ring in the core
# ------------------------------------------------------------------------------
# usage: ring_in_core.py CONDITION schematic|drawn POINTS SIGNOFF_FOLDER
# CONDITION is a sign-off corner or a crossing of scripts/crossings.py. POINTS is
# BAND (the fine curve at that band), search (the band nearest 800 MHz, then its
# fine curve) or CODE:FINE,... (the frequency and core current at each point).
# SIGNOFF_FOLDER is the build folder of a sign-off dco run, whose cells.spice and
# ngspice settings are used. Run make ring-extraction first.
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "scripts"))

import crossings                                                     # noqa: E402

EXTRACTION = ROOT / "build" / "layout" / "ring" / "baton_ring_pex.spice"
DRAWN      = re.compile(r"^(xring_|xvring_cap|cw_vring |cw_ring)")


def drawn_cells(cells, extraction):
    """The cells with the ring, its source, capacitor and their wire loads given way to the extraction."""
    lines = [line for line in cells.splitlines() if not DRAWN.match(line)]
    if len(lines) != len(cells.splitlines()) - 12:
        raise SystemExit("ring_in_core: the core's ring lines were not all found")
    at = next(n for n, line in enumerate(lines) if line.startswith(".ends baton_dco_core"))
    lines.insert(at, "xring_drawn vdd vss vband_p vring ring_out ring1 ring2 baton_ring")
    return "\n".join(lines) + "\n" + extraction


def points(text):
    """(band, fine) pairs of a CODE:FINE,... argument."""
    found = []
    for item in text.split(","):
        band, _, fine = item.partition(":")
        if not band.isdigit() or not fine.isdigit():
            raise SystemExit(f"ring_in_core: garbled point {item!r}")
        found.append((int(band), int(fine)))
    return found


def main(argv):
    condition, variant, what, signoff = argv[0], argv[1], argv[2], Path(argv[3])
    source = next((signoff / "spec" / "dco").glob("*/cells.spice"), None)
    if source is None:
        raise SystemExit(f"ring_in_core: no dco run in {signoff}")
    run = ROOT / "build" / "work" / "ring_in_core" / f"{condition}_{variant}"
    run.mkdir(parents=True, exist_ok=True)
    cells = source.read_text()
    if variant == "drawn":
        cells = drawn_cells(cells, EXTRACTION.read_text())
    (run / "cells.spice").write_text(cells)

    # supply and temperature follow the corner's entry in the bench's table or the crossing
    environment = {"SIGNOFF_CORNER": condition, "SIGNOFF_DIR": str(run), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                   "SPICE_USERINIT_DIR": str(signoff / "spice")}
    if condition in crossings.CROSSINGS:
        setting = crossings.CROSSINGS[condition]
        header = run / "header.spice"
        header.write_text(crossings.header_text(condition, setting))
        environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_PROCESS=setting.process,
                           SIGNOFF_VDD=f"{setting.vdd:g}", SIGNOFF_TEMP=f"{setting.temp:g}")
    else:
        environment["SIGNOFF_HEADER"] = str(source.parent.parent / condition / "header.spice")
    os.environ.update(environment)

    import baton_bench as bench                                      # noqa: E402
    import baton_dco as dco                                          # noqa: E402
    setup = bench.Setup("dco")
    if ":" in what:
        wanted = points(what)
        measured = dco.frequencies(setup, [(band, fine, 1) for band, fine in wanted], "points")
        for (band, fine), (freq, current) in zip(wanted, measured):
            print(condition, variant, f"band {band} fine {fine}", f"f_mhz = {freq / 1e6:.2f}",
                  f"chain_ma = {current * 1e3:.4f}", flush=True)
        return
    if what == "search":
        band, searched = dco.find_band(setup, 800e6)
        print(condition, variant, "band search", {code: round(hz / 1e6, 2) for code, hz in sorted(searched.items())})
    else:
        band = int(what)
    fine, curve = dco.fine_preset(setup, band, 800e6)
    f = dict(curve)
    print(condition, variant, "band", band, "curve", [(c, round(v / 1e6, 3)) for c, v in curve],
          "span_pct", round(100 * (f[1023] - f[0]) / f[512], 3), "preset", fine, flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__ or "usage: ring_in_core.py CONDITION schematic|drawn POINTS SIGNOFF_FOLDER")
    main(sys.argv[1:])
