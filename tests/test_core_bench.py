# ------------------------------------------------------------------------------
# test_core_bench.py  Known-answer tests of the drawn core's bench
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import baton_netlist as net                                         # noqa: E402
import core                                                         # noqa: E402
import finedac                                                      # noqa: E402
from baton_bench import BenchError                                  # noqa: E402

MHZ = 1e6


# ------------------------------------------------------------------------------
# Span
# ------------------------------------------------------------------------------
def test_span_known_answer():
    assert core.fine_span_pct(780 * MHZ, 800 * MHZ, 820 * MHZ) == pytest.approx(5.0, rel=1e-12)


def test_span_scales_with_the_middle_frequency():
    assert core.fine_span_pct(780 * MHZ, 1600 * MHZ, 820 * MHZ) == pytest.approx(2.5, rel=1e-12)
    assert core.fine_span_pct(760 * MHZ, 800 * MHZ, 840 * MHZ) == pytest.approx(10.0, rel=1e-12)


def test_span_swapped_ends_turn_negative():
    assert core.fine_span_pct(820 * MHZ, 800 * MHZ, 780 * MHZ) == pytest.approx(-5.0, rel=1e-12)


@pytest.mark.parametrize("values", [(0.0, 800e6, 820e6), (780e6, -800e6, 820e6), (780e6, 800e6, math.nan)])
def test_span_refuses_non_physical_frequencies(values):
    with pytest.raises(BenchError):
        core.fine_span_pct(*values)


# ------------------------------------------------------------------------------
# Ring point
# ------------------------------------------------------------------------------
def ring_trace(freq_hz, stop_s, vring=0.82, fixture=-1.3e-4, points=40):
    """ring_out as a sine about half of vring, sampled points times a period."""
    time = np.linspace(0.0, stop_s, int(stop_s * freq_hz * points) + 1)
    ring = vring / 2 + 0.4 * np.sin(2 * np.pi * freq_hz * time + 0.3)
    return time, ring, np.full_like(time, vring), np.full_like(time, fixture)


@pytest.mark.parametrize("freq_hz", [800e6, 400e6])
def test_ring_point_known_frequency(freq_hz):
    stop = core.SETTLE_S + (core.PERIODS + 2) / freq_hz
    point = core.ring_point(*ring_trace(freq_hz, stop))
    assert point["freq_hz"] == pytest.approx(freq_hz, rel=1e-5)
    assert point["vring_v"] == pytest.approx(0.82, rel=1e-9)
    assert point["fixture_a"] == pytest.approx(1.3e-4, rel=1e-9)


def test_ring_point_reads_half_of_vring():
    # the same ring against four times the vring never reaches the threshold
    time, ring, vring, fixture = ring_trace(800e6, 40e-9)
    with pytest.raises(core.ShortRun):
        core.ring_point(time, ring, 4 * vring, fixture)


def test_ring_point_short_run_fails_with_an_estimate():
    time, ring, vring, fixture = ring_trace(800e6, core.SETTLE_S + 4 / 800e6)
    with pytest.raises(core.ShortRun) as caught:
        core.ring_point(time, ring, vring, fixture)
    assert caught.value.estimate_hz == pytest.approx(800e6, rel=1e-4)


def test_ring_point_without_edges_fails():
    time = np.linspace(0, 40e-9, 4001)
    flat = np.full_like(time, 0.1)
    with pytest.raises(core.ShortRun) as caught:
        core.ring_point(time, flat, np.full_like(time, 0.8), flat)
    assert caught.value.estimate_hz is None


def test_mean_over_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 2.0, 3.0])
    assert core.mean_over(time, wave, 0.5, 2.5) == pytest.approx(1.5)
    assert core.mean_over(time, wave, 0.0, 1.0) == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
def write_trace(path, freq_hz, stop_s):
    time, ring, vring, fixture = ring_trace(freq_hz, stop_s)
    rows = [" time v(ring_out) v(xcore.vring) i(vdd_fixture)"]
    rows += [f" {t:.12e} {r:.12e} {v:.12e} {i:.12e}" for t, r, v, i in zip(time, ring, vring, fixture)]
    path.write_text("\n".join(rows) + "\n")


def test_read_point_known_answer(tmp_path):
    trace = tmp_path / "span_0.txt"
    write_trace(trace, 780e6, 30e-9)
    assert core.read_point(trace)["freq_hz"] == pytest.approx(780e6, rel=1e-5)


@pytest.mark.parametrize("case", ["missing.txt", "core_garbled.txt", "core_no_vring.txt"])
def test_read_point_missing_or_garbled_fails(case):
    with pytest.raises(BenchError):
        core.read_point(CASES / case)


def test_read_point_truncated_run_fails(tmp_path):
    trace = tmp_path / "search_1_512.txt"
    write_trace(trace, 800e6, 16e-9)
    with pytest.raises(BenchError):
        core.read_point(trace)


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------
def power_law(freq_at_200, alpha, offset=finedac.BAND_OFFSET):
    calls = []

    def frequency(code):
        calls.append(code)
        return freq_at_200 * ((offset + code) / (offset + 200)) ** alpha
    return frequency, calls


def nearest(frequency, target=800e6):
    return min(range(core.LAST_CODE + 1), key=lambda code: abs(frequency(code) - target))


@pytest.mark.parametrize("start", [5, 60, 200, 480, 511])
@pytest.mark.parametrize("freq_at_200, alpha", [(825e6, 0.68), (887e6, 0.65), (700e6, 0.9), (950e6, 0.5)])
def test_search_finds_the_nearest_band_from_either_side(start, freq_at_200, alpha):
    frequency, calls = power_law(freq_at_200, alpha)
    code, seen = core.find_band(frequency, start=start)
    assert code == nearest(power_law(freq_at_200, alpha)[0])
    assert len(calls) == len(seen) <= core.SEARCH_STEPS
    assert calls[0] == start


def test_search_picks_the_nearer_of_two_neighbours():
    # 10 MHz a code, with 800 MHz 1 MHz above code 100 or 3 MHz below code 101
    for at_100, expected in ((799e6, 100), (793e6, 101)):
        code, seen = core.find_band(lambda code, at_100=at_100: at_100 + 10e6 * (code - 100), start=60)
        assert code == expected
        assert {100, 101} <= set(seen)


def test_search_fails_above_the_fixture_range():
    frequency, _ = power_law(400e6, 0.7)
    with pytest.raises(BenchError, match="above the fixture's range"):
        core.find_band(frequency)


def test_search_fails_below_the_fixture_range():
    frequency, _ = power_law(2200e6, 0.7)
    with pytest.raises(BenchError, match="below the fixture's range"):
        core.find_band(frequency)


def test_search_fails_on_a_falling_law():
    with pytest.raises(BenchError, match="falls"):
        core.find_band(lambda code: 1.2e9 - 1e6 * code)


def test_search_stops_by_count():
    frequency, calls = power_law(825e6, 0.68)
    with pytest.raises(BenchError, match="2 search steps"):
        core.find_band(frequency, start=5, steps=2)
    assert len(calls) == 2


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
class FakeSetup:
    vdd = 1.71
    header = Path("/tmp/header.spice")


def test_deck_drives_every_pin_through_an_inverter(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = core.deck(FakeSetup(), netlist, 1.5e-4, [(0, 30e-9, tmp_path / "a.txt"), (1023, 30e-9, tmp_path / "b.txt")],
                     0.85)
    for pin in finedac.control_pins():
        assert f"xdrive_{pin} {pin}_in 0 0 vdd_logic vdd_logic {pin} sky130_fd_sc_hd__inv_1" in text
    driven = [line.split()[1] for line in text.splitlines() if line.startswith("vin_")]
    assert all(node.endswith("_in") for node in driven)
    assert f".include {netlist}" in text
    assert "analog/baton_dco_core" not in text
    assert "xlevel vdd 0 ring_out dco_clk baton_level" in text


def test_deck_moves_only_the_pins_that_change(tmp_path):
    text = core.deck(FakeSetup(), tmp_path / "cells.spice", 1.5e-4,
                     [(0, 30e-9, tmp_path / "a.txt"), (1023, 30e-9, tmp_path / "b.txt")], 0.85)
    before, after = net.fine_levels(0), net.fine_levels(1023)
    changed = {pin for pin in before if before[pin] != after[pin]}
    altered = {line.split()[1][len("vin_"):] for line in text.splitlines() if line.startswith("alter vin_")}
    assert altered == changed
    # inverter input is the complement of the pin
    assert f"alter vin_fine_th_n0 dc={FakeSetup.vdd:g}" in text
    assert "vin_fine_th_n0 fine_th_n0_in 0 dc 0" in text
    assert f"vin_fine_next_n0 fine_next_n0_in 0 dc {FakeSetup.vdd:g}" in text


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------
def run_bench(tmp_path, netlist=True, spice_exit=0, ports=None):
    """The bench with a stand-in ngspice that writes no trace; returns (exit code, stderr)."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\necho 'No. of Data Rows : 1000'\nexit {spice_exit}\n")
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* typical\n")
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "BATON_BEHAVIOURAL"}
    environment.update(PATH=f"{tools}:{environment['PATH']}", SIGNOFF_CORNER="typical",
                       SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path / "run"))
    if netlist:
        cells = tmp_path / "cells.spice"
        ports = ports or finedac.core_ports()
        cells.write_text(".subckt baton_dco_core " + " ".join(ports) + "\nr1 vdd vss 1k\n.ends baton_dco_core\n")
        environment["SIGNOFF_NETLIST"] = str(cells)
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "core.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stderr


def test_bench_fails_without_the_tool_netlist(tmp_path):
    code, errors = run_bench(tmp_path, netlist=False)
    assert code != 0
    assert "SIGNOFF_NETLIST" in errors


def test_bench_fails_on_other_ports(tmp_path):
    ports = finedac.core_ports()
    ports[3], ports[4] = ports[4], ports[3]
    code, errors = run_bench(tmp_path, ports=ports)
    assert code != 0
    assert "other ports" in errors


def test_bench_fails_when_ngspice_writes_no_trace(tmp_path):
    code, errors = run_bench(tmp_path)
    assert code != 0
    assert "search_1_512.txt" in errors


def test_bench_fails_when_ngspice_fails(tmp_path):
    code, errors = run_bench(tmp_path, spice_exit=1)
    assert code != 0
    assert "ngspice exited 1" in errors
