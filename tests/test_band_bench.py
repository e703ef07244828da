# ------------------------------------------------------------------------------
# test_band_bench.py  Known-answer tests of the band bench's measures
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import baton_band as band                                           # noqa: E402
import baton_netlist as net                                         # noqa: E402
from baton_bench import BenchError                                  # noqa: E402

FINAL_A = 1e-3


def tail(time_s, change, size, tau):
    """Ring current that jumps by size (relative) at change and decays with tau."""
    after = time_s >= change
    return FINAL_A * (1 + size * np.exp(-(time_s - change) / tau) * after)


def linear_counts(size, tau, wait=band.WAIT_S):
    """The plan's formula, exact for alpha = 1: 128 size (tau / 2.56 us) exp(-wait / tau)."""
    return band.COUNT_CYCLES * size * tau / band.COUNT_S * math.exp(-wait / tau) * (1 - math.exp(-band.COUNT_S / tau))


# ------------------------------------------------------------------------------
# Count error
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("size, tau", [(0.4, 50e-9), (0.4, 100e-9), (-0.3, 60e-9), (0.01, 80e-9)])
def test_count_error_of_a_known_tail(size, tau):
    time_s = np.linspace(0, 3e-6, 300001)
    current = tail(time_s, 0.1e-6, size, tau)
    counts = band.count_error(time_s, current, 0.1e-6 + band.WAIT_S, 0.1e-6 + band.STEP_S, alpha=1)
    assert counts == pytest.approx(linear_counts(size, tau), rel=2e-3)


def test_count_error_doubles_with_the_step_and_keeps_its_sign():
    time_s = np.linspace(0, 3e-6, 300001)
    one, two, down = (band.count_error(time_s, tail(time_s, 0.1e-6, size, 60e-9), 0.18e-6, 2.82e-6, alpha=1)
                      for size in (0.1, 0.2, -0.1))
    assert two == pytest.approx(2 * one, rel=1e-9)
    assert down == pytest.approx(-one, rel=1e-9)
    assert one > 0


def test_count_error_follows_the_exponent():
    # A small current error gives alpha times the frequency error
    time_s = np.linspace(0, 3e-6, 300001)
    current = tail(time_s, 0.1e-6, 1e-4, 60e-9)
    full = band.count_error(time_s, current, 0.18e-6, 2.82e-6, alpha=1)
    bound = band.count_error(time_s, current, 0.18e-6, 2.82e-6)
    assert bound == pytest.approx(band.ALPHA_BOUND * full, rel=1e-3)


def test_count_error_reads_the_settled_current_at_the_end_of_the_step():
    time_s = np.linspace(0, 3e-6, 300001)
    current = 2 * tail(time_s, 0.1e-6, 0.2, 60e-9)
    counts = band.count_error(time_s, current, 0.18e-6, 2.82e-6, alpha=1)
    assert counts == pytest.approx(linear_counts(0.2, 60e-9), rel=2e-3)


@pytest.mark.parametrize("case", ["short", "negative", "nan", "lengths", "empty", "backwards"])
def test_count_error_refuses_bad_traces(case):
    time_s = np.linspace(0, 3e-6, 3001)
    current = tail(time_s, 0.1e-6, 0.2, 60e-9)
    opens, settled = 0.18e-6, 2.82e-6
    if case == "short":
        time_s, current = time_s[:2000], current[:2000]
    elif case == "negative":
        current = current.copy()
        current[1000] = -1e-6
    elif case == "nan":
        current = current.copy()
        current[5] = float("nan")
    elif case == "lengths":
        current = current[:-1]
    elif case == "empty":
        time_s, current = [], []
    elif case == "backwards":
        time_s = time_s[::-1].copy()
    with pytest.raises(BenchError):
        band.count_error(time_s, current, opens, settled)


# ------------------------------------------------------------------------------
# Search path
# ------------------------------------------------------------------------------
def test_schedule_of_the_search():
    steps = band.schedule()
    assert [code for code, _, _ in steps] == list(band.SEARCH_PATH)
    assert steps[0][1] == pytest.approx(band.START_S)
    assert steps[0][2] - steps[0][1] == pytest.approx(720e-9)
    assert steps[1][1] - steps[0][1] == pytest.approx(640e-9 + 2.72e-6)
    for (_, change_a, _), (_, change_b, opens_b) in zip(steps[1:], steps[2:]):
        assert change_b - change_a == pytest.approx(2.72e-6)
        assert opens_b - change_b == pytest.approx(80e-9)
    assert band.path_stop(steps) == pytest.approx(steps[-1][1] + 2.72e-6)


@pytest.mark.parametrize("path", [(), (256, 512), (-1,)])
def test_schedule_refuses_a_bad_path(path):
    with pytest.raises(BenchError):
        band.schedule(path)


def test_band_sources_are_the_complement_of_each_bit():
    steps = band.schedule((256, 128, 129))
    for bit in range(9):
        text = band.band_pwl(1.8, steps, bit)
        values = [float(word) for word in text[4:-1].split()]
        times, levels = values[0::2], values[1::2]
        for code, change, _ in steps:
            level = np.interp(change + 2 * band.EDGE_S, times, levels, right=levels[-1])
            assert level == pytest.approx(1.8 * (1 - ((code >> bit) & 1)))
        assert levels[0] == pytest.approx(1.8 * (1 - ((band.ENTRY_CODE >> bit) & 1)))


def test_path_errors_and_the_worst_step_in_either_order():
    steps = band.schedule((256, 128, 64))
    time_s = np.linspace(0, band.path_stop(steps), 800001)
    sizes = {256: 0.0, 128: 0.3, 64: 0.5}
    current = np.full_like(time_s, FINAL_A)
    for index, (code, change, _) in enumerate(steps):
        inside = (time_s >= change) & (time_s < band.step_end(steps, index))
        level = FINAL_A * (1 + code / 256)
        current[inside] = level * (1 + sizes[code] * np.exp(-(time_s[inside] - change) / 60e-9))
    errors = band.path_errors(time_s, current, steps, alpha=1)
    assert [code for code, _ in errors] == [256, 128, 64]
    assert errors[1][1] == pytest.approx(linear_counts(0.3, 60e-9), rel=5e-3)
    assert errors[2][1] == pytest.approx(linear_counts(0.5, 60e-9), rel=5e-3)
    assert band.largest(errors) == (errors[2][1], 64)
    assert band.largest(errors[::-1]) == (errors[2][1], 64)


def test_closed_time_constant_of_a_known_tail():
    time_s = np.linspace(0, 3e-6, 300001)
    line = 0.7 - 0.05 * np.exp(-(time_s - 0.1e-6) / 55e-9) * (time_s >= 0.1e-6)
    assert band.closed_tau(time_s, line, 0.1e-6, 2.82e-6) == pytest.approx(55e-9, rel=1e-3)


def test_closed_time_constant_refuses_a_flat_line():
    time_s = np.linspace(0, 3e-6, 3001)
    with pytest.raises(BenchError):
        band.closed_tau(time_s, np.full_like(time_s, 0.7), 0.1e-6, 2.82e-6)


def test_vring_between_measured_bands():
    vring_at = band.vring_between([0, 64, 256], [0.66, 0.74, 0.92])
    assert vring_at(0) == pytest.approx(0.66)
    assert vring_at(32) == pytest.approx(0.70)
    assert vring_at(160) == pytest.approx(0.83)
    assert vring_at(511) == pytest.approx(0.92)
    assert band.vring_between([256, 0], [0.92, 0.66])(128) == pytest.approx(0.66 + 0.26 * 128 / 256)


@pytest.mark.parametrize("codes, levels", [([0], [0.7]), ([0, 64], [0.7]), ([0, 64], [0.7, float("nan")]),
                                           ([0, 64], [0.7, 0.0])])
def test_vring_between_refuses_missing_levels(codes, levels):
    with pytest.raises(BenchError):
        band.vring_between(codes, levels)


# ------------------------------------------------------------------------------
# LSB, release step and leakage
# ------------------------------------------------------------------------------
def test_lsb_on_the_line_of_known_currents():
    # 10 nA a fine code, and 1 uA a millivolt of gate drive: 10 uV a code
    lsb = band.lsb_volts(300e-6, 300e-6 + 1023 * 10e-9, 301e-6, 299e-6)
    assert lsb == pytest.approx(10e-6)
    assert band.in_lsb(-25e-6, lsb) == pytest.approx(-2.5)


@pytest.mark.parametrize("readings", [
    (300e-6 + 1023e-8, 300e-6, 301e-6, 299e-6),
    (300e-6, 300e-6 + 1023e-8, 299e-6, 301e-6),
    (300e-6, None, 301e-6, 299e-6),
    (300e-6, float("nan"), 301e-6, 299e-6),
])
def test_lsb_refuses_swapped_or_missing_readings(readings):
    with pytest.raises(BenchError):
        band.lsb_volts(*readings)


def test_largest_magnitude_in_either_order():
    values = [(0, -1.5), (64, 1.2), (256, 0.3)]
    assert band.largest(values) == (-1.5, 0)
    assert band.largest(values[::-1]) == (-1.5, 0)
    assert band.largest([(0, 1.2), (1, -0.3)]) == (1.2, 0)


@pytest.mark.parametrize("values", [[], [(0, float("nan"))], [(0, 1.0), (1, None)]])
def test_largest_refuses_missing_values(values):
    with pytest.raises(BenchError):
        band.largest(values)


def test_time_constant_of_a_corner():
    assert band.time_constant(8e3) == pytest.approx(1 / (2 * math.pi * 8e3))
    with pytest.raises(BenchError):
        band.time_constant(0.0)


def held_figures(index=0, **changes):
    figures = {"line": 0.77, "ring": 3e-4, "plus": 301e-6, "minus": 299e-6, "low": 300e-6,
               "high": 300e-6 + 1023 * 10e-9, "step": -5e-6, "held": 1, "corner": 8e3, "leak": 20e-6}
    figures.update(changes)
    return {f"{key}_{index}": value for key, value in figures.items() if value is not None}


def fake_setup(tmp_path):
    return SimpleNamespace(vdd=1.8, behavioural=[], dir=tmp_path, preamble=lambda title: title)


def test_held_points_from_known_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(band.bench, "run_deck", lambda setup, name, text: ("", held_figures(), 1.0))
    point, = band.held_points(fake_setup(tmp_path), [(0, 0.66)])
    assert point["lsb_v"] == pytest.approx(10e-6)
    assert point["step_lsb"] == pytest.approx(-0.5)
    assert point["leak_lsb"] == pytest.approx(2.0)
    assert point["tau_s"] == pytest.approx(1 / (2 * math.pi * 8e3))


@pytest.mark.parametrize("changes", [{"corner": None}, {"step": None}, {"leak": float("nan")}, {"held": 0}])
def test_held_points_fail_on_a_missing_reading(tmp_path, monkeypatch, changes):
    monkeypatch.setattr(band.bench, "run_deck", lambda setup, name, text: ("", held_figures(**changes), 1.0))
    with pytest.raises(BenchError):
        band.held_points(fake_setup(tmp_path), [(0, 0.66)])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_path_deck_drives_each_band_pin_once(tmp_path):
    steps = band.schedule()
    text = band.path_deck(fake_setup(tmp_path), steps, lambda code: 0.8, "trace.txt")
    lines = [line.split() for line in text.splitlines() if line.split()]
    for pin in net.band_pins():
        drivers = [words for words in lines if words[0].lower().startswith(("v", "x", "b", "e"))
                   and words[0] != "xcdac" and pin in words[1:-1] and not words[0].startswith("xcore")]
        assert len(drivers) == 1, pin
        assert drivers[0][0] == f"xinv_{pin}"


def test_held_deck_reads_every_point(tmp_path):
    text = band.held_deck(fake_setup(tmp_path), [(0, 0.66), (511, 1.08)])
    for index in range(2):
        for key in ("line", "plus", "minus", "low", "high", "step", "held", "corner", "leak"):
            assert f"print {key}_{index}" in text or f" {key}_{index}" in text
    assert "xcore vdda 0 vband_core " in text
    assert f"option gmin={band.LEAK_GMIN:g}" in text


def test_bench_refuses_behavioural_blocks(tmp_path):
    environment = {**os.environ, "BATON_BEHAVIOURAL": "dco", "SIGNOFF_DIR": str(tmp_path)}
    environment.pop("SIGNOFF_NETLIST", None)
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "band.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "behavioural" in done.stderr
