# ------------------------------------------------------------------------------
# test_model_bench.py  Known-answer tests of the model bench arithmetic
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "scripts"))

import baton_model                                                  # noqa: E402
import model                                                        # noqa: E402
from baton_bench import BenchError                                  # noqa: E402

STEP = 1e-12


def square(edges, stop, width):
    """Sampled 0/1 wave that rises at each edge and falls width later."""
    time_s = np.arange(0, stop, STEP * 5)
    wave = np.zeros_like(time_s)
    for edge in edges:
        wave[(time_s >= edge) & (time_s < edge + width)] = 1.0
    return time_s, wave


# ------------------------------------------------------------------------------
# Proportional step
# ------------------------------------------------------------------------------
def clock_with_switch(low_hz, high_hz, toggles=6, period=20e-9):
    """DCO edges whose frequency follows a bb square wave of the given period."""
    edges, t = [], 0.0
    while t < toggles * period:
        high = (t % period) < period / 2
        t += 1 / (high_hz if high else low_hz)
        edges.append(t)
    stop = toggles * period
    time_s, clock = square(edges, stop, 0.4 / high_hz)
    switch = ((time_s % period) < period / 2).astype(float)
    return time_s, clock, switch


@pytest.mark.parametrize("low, high", [(800e6, 806e6), (806e6, 800e6), (400e6, 403.1e6)])
def test_prop_fraction_is_signed(low, high):
    time_s, clock, switch = clock_with_switch(low, high)
    fraction = model.prop_fraction(time_s, clock, switch, 0.5, 10e-9)
    assert fraction == pytest.approx(high / low - 1, rel=0.03)


def test_prop_fraction_needs_half_periods():
    time_s, clock, switch = clock_with_switch(800e6, 806e6, toggles=1)
    with pytest.raises(BenchError):
        model.prop_fraction(time_s, clock, switch, 0.5, 10e-9)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------
def divider_waves(ratio, release_cycles, delay, high, period=1.25e-9, release=8.9e-9):
    clock_edges = 0.2e-9 + period * np.arange(200)
    after = clock_edges[clock_edges > release]
    first = after[release_cycles - 1] + delay
    rises = first + ratio * period * np.arange(4)
    stop = rises[-1] + ratio * period
    time_s, clock = square(clock_edges, stop, period / 2)
    _, divided = square(rises, stop, high * period)
    restart = (time_s < release).astype(float)
    return time_s, clock, divided, restart


@pytest.mark.parametrize("ratio, cycles, delay, high", [(8, 4, 150e-12, 4), (11, 5, 90e-12, 6),
                                                        (16, 4, 300e-12, 7)])
def test_divider_figures_known_answer(ratio, cycles, delay, high):
    found = model.divider_figures(*divider_waves(ratio, cycles, delay, high), 0.5, ratio)
    assert found[0] == cycles
    assert found[1] == pytest.approx(delay, abs=6e-12)
    assert found[2] == pytest.approx(high, abs=0.01)


def test_divider_figures_refuse_a_wrong_ratio():
    waves = divider_waves(9, 4, 150e-12, 4)
    with pytest.raises(BenchError):
        model.divider_figures(*waves, 0.5, 8)


# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------
def fake_run(pgain, error_ps, fine_code=None, bb=None, mean_hz=None, lost=None):
    count = len(pgain)
    columns = {
        "cycle": np.arange(count), "error_ps": np.asarray(error_ps, dtype=float), "paired": np.ones(count),
        "bb": np.zeros(count) if bb is None else np.asarray(bb), "fine_code": np.full(count, 512)
        if fine_code is None else np.asarray(fine_code), "pgain": np.asarray(pgain), "band": np.full(count, 376),
        "locked": np.zeros(count), "loss_of_lock": np.zeros(count) if lost is None else np.asarray(lost),
        "mean_hz": np.full(count, 8e8) if mean_hz is None else np.asarray(mean_hz),
    }
    log = np.column_stack([columns[name] for name in baton_model.LOG_COLUMNS])
    return baton_model.Run(cycles=count, locked_cycle=-1, log=log, edges_s=np.array([]), output="")


def test_gear2_pp_reads_the_last_64_cycles_of_gear_2():
    pgain = [31] * 10 + [2] * 100 + [1] * 20
    errors = [500.0] * 10 + [300.0] * 36 + list(np.tile([-7.0, 5.0], 32)) + [100.0] * 20
    assert model.gear2_pp(fake_run(pgain, errors)) == pytest.approx(12e-12)
    assert model.gear2_pp(fake_run([31] * 50, [0.0] * 50)) is None


def test_rail_events_count_entries():
    codes = [512, 0, 0, 3, 1023, 1023, 700, 0]
    assert model.rail_events(fake_run([31] * 8, [0.0] * 8, fine_code=codes)) == 3
    assert model.rail_events(fake_run([31] * 3, [0.0] * 3, fine_code=[0, 5, 5])) == 1


def test_gear_steps_remove_the_integral_step():
    tables = baton_model.Tables(coarse=[(376, 8e8)], fine=[(376, 0, 8e8 - 512 * 4e4), (376, 1023, 8e8 + 511 * 4e4)],
                                prop=[(376, 31, 7.75e-3)], divider=[(16, 4, 1e-10, 8)])
    lsb = baton_model.lsb_hz(tables, 376)
    pgain = [31, 31, 8, 8, 2, 2, 1, 1]
    bb = [1, 1, 0, 0, 1, 1, 0, 0]
    # gear 0 to 1: +3 LSB mean step on top of +8 LSB integral step (bb high)
    # gear 1 to 2: -1.5 LSB on top of -2 LSB (bb low); gear 2 to 3: +0.5 on top of +1
    mean = np.array([0, 0, 11, 11, 7.5, 7.5, 9, 9]) * lsb + 8e8
    steps = model.gear_steps(fake_run(pgain, [0.0] * 8, bb=bb, mean_hz=mean), tables)
    assert steps[0] == [pytest.approx(3.0)]
    assert steps[1] == [pytest.approx(-1.5)]
    assert steps[2] == [pytest.approx(0.5)]


def test_flag_cycles_count_from_the_step():
    lost = [0] * 300 + [1] * 10
    assert model.flag_cycles_of(fake_run([1] * 310, [0.0] * 310, lost=lost), 200) == 100
    assert model.flag_cycles_of(fake_run([1] * 310, [0.0] * 310), 200) is None


def test_longest_run_after_start():
    bb = [1] * 40 + [0, 1] * 10 + [0] * 12 + [1]
    run = fake_run([1] * len(bb), [0.0] * len(bb), bb=bb)
    assert model.longest_after(run, 40) == 12
    assert model.longest_after(run, 0) == 40


# ------------------------------------------------------------------------------
# Planted circuit fault
# ------------------------------------------------------------------------------
def test_circuit_fault_swaps_the_steering_pair(tmp_path):
    (tmp_path / "analog").mkdir()
    shutil.copy(ROOT / "analog" / "baton_dco_core.sp", tmp_path / "analog")
    patch = ROOT / "tests" / "faults" / "circuit_prop_sense.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    gates = {}
    for line in (tmp_path / "analog" / "baton_dco_core.sp").read_text().splitlines():
        words = line.split()
        if words[:1] in (["xprop_on"], ["xprop_off"]):
            gates[words[0]] = words[2]
    assert gates == {"xprop_on": "bb", "xprop_off": "bb_n"}


def test_divider_rows_are_interpolated_in_ratio():
    rows = model.interpolate_divider([(16, 4, 500e-12, 10.0), (8, 4, 520e-12, 2.0), (11, 4, 505e-12, 5.0)])
    assert [row[0] for row in rows] == list(range(8, 17))
    assert rows[1] == (9, 4, pytest.approx(515e-12), pytest.approx(3.0))
    assert rows[-1] == (16, 4, pytest.approx(500e-12), pytest.approx(10.0))
    with pytest.raises(BenchError):
        model.interpolate_divider([(8, 4, 5e-10, 2.0), (16, 5, 5e-10, 10.0)])
    with pytest.raises(BenchError):
        model.interpolate_divider([(8, 4, 5e-10, 2.0), (12, 4, 5e-10, 6.0)])


@pytest.mark.parametrize("natural, following, target, shift", [
    (5e-9, 5.1e-9, 2e-10, 4.8e-9),
    (-5e-9, -5.1e-9, -2e-10, 15.1e-9),
    (1e-10, 1.2e-10, 2e-10, 19.92e-9),
])
def test_reference_shift_is_a_delay(natural, following, target, shift):
    assert baton_model.reference_shift_s(natural, following, target) == pytest.approx(shift)


def test_reference_shift_refuses_an_unreachable_error():
    with pytest.raises(baton_model.ModelError):
        baton_model.reference_shift_s(-5e-9, -5e-9, 16e-9)
