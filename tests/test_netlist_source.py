# ------------------------------------------------------------------------------
# test_netlist_source.py  Schematic or extracted core in a bench's cells
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import baton_bench as bench


def test_extracted_core_is_named(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench loop\n* baton_dco_core, extracted by the project\n"
                     ".subckt baton_dco_core vdd vss\n.ends\n")
    assert bench.netlist_source(cells) == "extracted core"


def test_schematic_core_is_named(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench loop\n* baton_dco_core\n.subckt baton_dco_core vdd vss\n"
                     "* baton_bias, extracted by the project\n.ends\n")
    assert bench.netlist_source(cells) == "schematic"


def test_missing_cells_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.netlist_source(tmp_path / "absent.spice")
