# ------------------------------------------------------------------------------
# test_bb_arrival.py  The bb arrival deck's measurement on stand-in signals
# ------------------------------------------------------------------------------
# The deck's control section runs on ideal sources in place of the circuit:
# ref_clk rising every 20 ns, and bb and bb_logic toggling at known delays
# after it, so each printed figure has a known answer.
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "bench" / "bb_arrival.sp"
FIGURES = ("arrival_min_ns", "arrival_max_ns", "arrival_rise_ns", "arrival_fall_ns", "at_pin_min_ns")
REF_MID_S = 10.05e-9    # ref_clk's first mid-rail crossing: 10 ns delay, 100 ps edge
REFERENCE = "vref ref_clk 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)"


def control_section():
    text = DECK.read_text()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:end]


def toggling(node, rise_s, fall_s):
    """A node that rises rise_s after one reference crossing and falls fall_s after the next."""
    start = REF_MID_S + rise_s - 50e-12
    width = 20e-9 + fall_s - rise_s - 100e-12
    return f"v_{node} {node} 0 pulse(0 1.8 {start:.6e} 100p 100p {width:.6e} 40n)"


def run(tmp_path, bb_logic, bb, reference=REFERENCE):
    deck = "\n".join([
        "bb arrival stand-in",
        "vsupply vdd 0 1.8",
        reference,
        bb_logic,
        bb,
        control_section(),
        ".end",
    ])
    path = tmp_path / "stand_in.sp"
    path.write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120,
                          cwd=tmp_path)
    output = done.stdout + done.stderr
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if match:
            figures[name] = float(match.group(1))
    return figures, output


# bb's rise and fall at the port and at the pin, and the figures they must give. In the
# second case the fall is the earlier edge: the minimum follows it, and the two edges' figures swap.
EDGES = [((0.25e-9, 0.40e-9), (0.20e-9, 0.30e-9),
          {"arrival_min_ns": 0.25, "arrival_max_ns": 0.40, "arrival_rise_ns": 0.25,
           "arrival_fall_ns": 0.40, "at_pin_min_ns": 0.20}),
         ((0.40e-9, 0.25e-9), (0.30e-9, 0.20e-9),
          {"arrival_min_ns": 0.25, "arrival_max_ns": 0.40, "arrival_rise_ns": 0.40,
           "arrival_fall_ns": 0.25, "at_pin_min_ns": 0.20})]


@pytest.mark.parametrize("port, pin, expected", EDGES, ids=["rise_first", "fall_first"])
def test_known_delays(tmp_path, port, pin, expected):
    figures, _ = run(tmp_path, toggling("bb_logic", *port), toggling("bb", *pin))
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.002), name


def test_still_bb_prints_nothing(tmp_path):
    figures, output = run(tmp_path, "v_bb_logic bb_logic 0 dc 0", "v_bb bb 0 dc 0")
    assert figures == {}
    assert "Error: bb did not cross" in output


def test_still_pin_prints_nothing(tmp_path):
    # bb toggles at the port but its measure at the detector's pin finds no crossing.
    figures, output = run(tmp_path, toggling("bb_logic", 0.25e-9, 0.40e-9), "v_bb bb 0 dc 0")
    assert figures == {}
    assert "Error: bb did not cross" in output


def test_late_bb_prints_nothing(tmp_path):
    # bb changes 4 ns after the reference edge, outside the 3 ns window.
    figures, output = run(tmp_path, toggling("bb_logic", 4e-9, 4e-9), toggling("bb", 4e-9, 4e-9))
    assert figures == {}
    assert "Error: bb did not cross" in output


def test_half_swing_prints_nothing(tmp_path):
    # bb crosses mid-rail but never reaches the rails.
    figures, output = run(tmp_path, toggling("bb_logic", 0.25e-9, 0.40e-9).replace("pulse(0 1.8", "pulse(0.8 1.0"),
                          toggling("bb", 0.20e-9, 0.30e-9))
    assert figures == {}
    assert "Error: bb did not cross" in output


def test_missing_reference_edges_print_nothing(tmp_path):
    # The reference stops after four edges, so later edges can't be found.
    stopping = ("vref ref_clk 0 pwl(0 0 10n 0 10.1n 1.8 20n 1.8 20.1n 0 30n 0 30.1n 1.8 40n 1.8 40.1n 0"
                " 50n 0 50.1n 1.8 60n 1.8 60.1n 0 70n 0 70.1n 1.8 80n 1.8 80.1n 0)")
    figures, output = run(tmp_path, toggling("bb_logic", 0.25e-9, 0.40e-9), toggling("bb", 0.20e-9, 0.30e-9),
                          reference=stopping)
    assert figures == {}
    assert "Error: bb did not cross" in output


# ------------------------------------------------------------------------------
# The logic's constraint and the row
# ------------------------------------------------------------------------------
def test_constraint_takes_the_rows_limit():
    root = DECK.parent.parent
    sdc = (root / "flow" / "baton_ctrl.sdc").read_text()
    earliest = re.findall(r"^set bb_earliest\s+(\S+)\s*$", sdc, re.MULTILINE)
    assert len(earliest) == 1
    assert re.search(r"^set_input_delay -clock clk -min \[expr \{\$bb_earliest \+ \$clk_port_lead\}\] "
                     r"\[get_ports bb\]$", sdc, re.MULTILINE)
    rows = [row for row in tomllib.loads((root / "signoff" / "baton.toml").read_text())["spec"]
            if row["name"] == "bb_arrival_fast"]
    assert len(rows) == 1
    assert rows[0]["min"] == float(earliest[0])
    assert rows[0]["figure"] == "bb_arrival.arrival_min_ns"
