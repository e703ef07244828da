# ------------------------------------------------------------------------------
# test_merge_fingers.py  Parallel fingers of an extracted netlist
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import merge_fingers

PFET = "sky130_fd_pr__pfet_01v8"


def finger(name, drain, source, ad, as_, pd, ps, gate="g", w="0.7", l="4.1"):
    return f"X{name} {drain} {gate} {source} vdd {PFET} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}\n"


def devices(text):
    return [line.split() for line in text if line.startswith("X")]


def test_three_fingers_one_reversed():
    lines = [".subckt top a b g vdd\n",
             finger(0, "a", "b", 0.1, 0.2, 1.0, 2.0),
             finger(1, "b", "a", 0.5, 0.3, 5.0, 3.0),
             finger(2, "a", "b", 0.1, 0.2, 1.0, 2.0),
             "C0 a vss 1.5e-15\n", ".ends top\n"]
    merged = merge_fingers.merge(lines)
    [device] = devices(merged)
    assert device[1:5] == ["a", "g", "b", "vdd"]
    values = dict(field.split("=") for field in device[6:])
    assert values["m"] == "3" and values["mult"] == "3"
    # the reversed finger's drain is at b, so its as and ps count on the a side
    assert float(values["ad"]) == pytest.approx((0.1 + 0.3 + 0.1) / 3, rel=1e-5)
    assert float(values["as"]) == pytest.approx((0.2 + 0.5 + 0.2) / 3, rel=1e-5)
    assert float(values["pd"]) == pytest.approx((1.0 + 3.0 + 1.0) / 3, rel=1e-5)
    assert float(values["ps"]) == pytest.approx((2.0 + 5.0 + 2.0) / 3, rel=1e-5)
    assert values["w"] == "0.7" and values["l"] == "4.1"
    assert "C0 a vss 1.5e-15" in merged


def test_other_gate_or_width_stays_apart():
    lines = [finger(0, "a", "b", 0.1, 0.1, 1, 1),
             finger(1, "a", "b", 0.1, 0.1, 1, 1, gate="h"),
             finger(2, "a", "b", 0.1, 0.1, 1, 1, w="1.4"),
             finger(3, "a", "b", 0.1, 0.1, 1, 1)]
    found = devices(merge_fingers.merge(lines))
    assert len(found) == 3
    assert [field for field in found[0] if field.startswith("m=")] == ["m=2"]
    assert [field for field in found[1] if field.startswith("m=")] == ["m=1"]


def test_capacitor_device_is_kept():
    line = "X9 vring vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20"
    assert merge_fingers.merge([line + "\n"]) == [line]


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([f"X0 a g b vdd {PFET} ad=0.1 pd w=0.7 l=4.1\n"])


def test_missing_length_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([f"X0 a g b vdd {PFET} ad=0.1 w=0.7\n"])


def test_multiplied_input_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([f"X0 a g b vdd {PFET} w=0.7 l=4.1 m=2\n"])


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(SCRIPTS / "merge_fingers.py"), str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
