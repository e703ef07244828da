# ------------------------------------------------------------------------------
# test_results_table.py  Worst-value picking of the results table
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table

LIMITS = """
[[spec]]
name = "power"
figure = "loop.power_mw"
max = 14
unit = "mW"
"""


def test_worst_of_a_max_row_in_both_orders():
    row = {"name": "power", "max": 14}
    assert results_table.worst(row, [(4.0, "a", "s"), (9.0, "b", "s")])[0] == 9.0
    assert results_table.worst(row, [(9.0, "b", "s"), (4.0, "a", "s")])[0] == 9.0


def test_worst_of_a_min_row_in_both_orders():
    row = {"name": "span", "min": 4.6}
    assert results_table.worst(row, [(5.2, "a", "s"), (4.7, "b", "s")])[0] == 4.7
    assert results_table.worst(row, [(4.7, "b", "s"), (5.2, "a", "s")])[0] == 4.7


def test_worst_of_a_window_row_takes_the_nearer_edge():
    row = {"name": "offset", "min": -15, "max": 15}
    assert results_table.worst(row, [(-12.0, "a", "s"), (3.0, "b", "s")])[0] == -12.0
    assert results_table.worst(row, [(3.0, "b", "s"), (13.0, "a", "s")])[0] == 13.0


def test_row_without_limit_raises():
    with pytest.raises(ValueError):
        results_table.worst({"name": "x"}, [(1.0, "a", "s")])


def test_table_and_garbled_value(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npower,typical,4.2,mW,schematic\n")
    assert "| power | ≤ 14 | 4.2 | mW | typical | extracted core, schematic | met |" in results_table.table(limits, values)
    values.write_text("row,where,value,unit,netlist\npower,slow,15,mW,schematic\n")
    assert "| power | ≤ 14 | 15 | mW | slow | extracted core, schematic | unmet |" in results_table.table(limits, values)
    values.write_text("row,where,value,unit,netlist\npower,typical,four,mW,schematic\n")
    with pytest.raises(ValueError):
        results_table.table(limits, values)


def test_missing_values_file_raises(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    with pytest.raises(FileNotFoundError):
        results_table.table(limits, tmp_path / "absent.csv")


def test_worst_over_two_values_files_in_both_orders(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    low, high = tmp_path / "low.csv", tmp_path / "high.csv"
    low.write_text("row,where,value,unit,netlist\npower,typical,4.2,mW,layout\n")
    high.write_text("row,where,value,unit,netlist\npower,fast,9.5,mW,layout\n")
    for paths in (f"{low},{high}", f"{high},{low}"):
        assert "| power | ≤ 14 | 9.5 | mW | fast |" in results_table.table(limits, paths)
