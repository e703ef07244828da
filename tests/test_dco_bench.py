# ------------------------------------------------------------------------------
# test_dco_bench.py  Known-answer tests of the dco bench arithmetic
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import dco                                                          # noqa: E402
from baton_bench import BenchError                                  # noqa: E402


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------
def test_interpolation_follows_a_power_law_exactly():
    currents = [40e-6 + 0.5e-6 * code for code in range(512)]
    measured = [(currents[code], 1e13 * currents[code] ** 0.8) for code in (0, 100, 300, 511)]
    curve = dco.interpolate(measured, currents)
    for current, freq in zip(currents, curve):
        assert freq == pytest.approx(1e13 * current ** 0.8, rel=1e-12)


def test_interpolation_is_linear_in_logs_between_points():
    curve = dco.interpolate([(1.0, 100.0), (4.0, 400.0)], [2.0])
    assert curve[0] == pytest.approx(200.0)
    curve = dco.interpolate([(4.0, 400.0), (1.0, 100.0), (16.0, 800.0)], [8.0])
    assert curve[0] == pytest.approx(400.0 * math.sqrt(2))


@pytest.mark.parametrize("measured, currents", [
    ([(1.0, 100.0)], [1.0]),
    ([(1.0, 100.0), (2.0, float("nan"))], [1.5]),
    ([(1.0, 100.0), (2.0, -5.0)], [1.5]),
    ([(1.0, 100.0), (1.0, 120.0)], [1.0]),
    ([(1.0, 100.0), (2.0, 90.0)], [1.5]),
    ([(1.0, 100.0), (2.0, 150.0)], [3.0]),
    ([(1.0, 100.0), (2.0, 150.0)], []),
])
def test_interpolation_refuses_garbled_input(measured, currents):
    with pytest.raises(BenchError):
        dco.interpolate(measured, currents)


# ------------------------------------------------------------------------------
# Coarse step
# ------------------------------------------------------------------------------
def test_largest_step_of_a_known_curve():
    # 1% per code with one 2% step at code 30 to 31
    curve = [300e6]
    for code in range(1, 200):
        curve.append(curve[-1] * (1.02 if code == 31 else 1.01))
    step, code = dco.largest_step(curve, 400e6, 800e6)
    assert step == pytest.approx(2.0)
    assert code == 30


def test_largest_step_includes_one_code_outside_each_end():
    curve = [390e6, 405e6, 410e6, 790e6, 810e6, 2000e6]
    step, code = dco.largest_step(curve, 400e6, 800e6)
    assert code == 2
    curve = [100e6, 395e6, 402e6, 404e6, 406e6, 810e6]
    step, code = dco.largest_step(curve, 400e6, 800e6)
    assert code == 4
    assert step == pytest.approx(100 * (810 / 406 - 1))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_picks_the_worst_in_either_order(order):
    steps = [1.004, 1.012][::order]
    curve = [500e6, 500e6 * steps[0], 500e6 * steps[0] * steps[1]]
    step, code = dco.largest_step(curve, 400e6, 800e6)
    assert step == pytest.approx(1.2)
    assert code == (1 if order == 1 else 0)


@pytest.mark.parametrize("curve", [
    [],
    [100e6, 200e6, 300e6],
    [500e6],
    [500e6, float("nan"), 600e6],
    [500e6, 0.0, 600e6],
])
def test_largest_step_refuses_garbled_input(curve):
    with pytest.raises(BenchError):
        dco.largest_step(curve, 400e6, 800e6)


def test_nearest_code():
    curve = [390e6, 398e6, 401e6, 420e6]
    assert dco.nearest_code(curve, 400e6) == 2
    assert dco.nearest_code(curve[::-1], 400e6) == 1


# ------------------------------------------------------------------------------
# Exponent and fine DAC
# ------------------------------------------------------------------------------
def test_exponent_known_answer_and_sign():
    assert dco.exponent(100.0, 100.0 * 2 ** 0.8, 1.0, 2.0) == pytest.approx(0.8)
    assert dco.exponent(100.0 * 2 ** 0.8, 100.0, 2.0, 1.0) == pytest.approx(0.8)
    assert dco.exponent(100.0, 50.0, 1.0, 2.0) == pytest.approx(-1.0)
    with pytest.raises(BenchError):
        dco.exponent(100.0, 120.0, 1.0, 1.0)
    with pytest.raises(BenchError):
        dco.exponent(100.0, 120.0, 0.0, 1.0)


def test_span():
    assert dco.span_pct(800e6, 840e6) == pytest.approx(5.0)
    assert dco.span_pct(840e6, 800e6) < 0


def fine_currents(lsb, wide_code=None, wide=1.0):
    currents, total = [], 1e-3
    for code in range(1024):
        currents.append(total)
        total += lsb * (wide if code == wide_code else 1.0)
    return currents


def test_fine_steps_known_answer():
    # 1023 equal steps that together give a 5% span
    lsb = 1e-3 * 0.05 / 1023
    currents = fine_currents(lsb)
    (largest, code), (smallest, _), alpha = dco.fine_steps(currents, 800e6, 840e6)
    assert alpha == pytest.approx(1.0, rel=1e-9)
    assert largest == pytest.approx(100 * lsb / 1e-3, rel=1e-3)
    assert code == 0
    assert smallest == pytest.approx(100 * lsb / currents[-1], rel=1e-3)


@pytest.mark.parametrize("wide_code", [100, 900])
def test_fine_steps_find_a_wide_step_anywhere(wide_code):
    lsb = 1e-3 * 0.05 / 1023
    currents = fine_currents(lsb, wide_code, 2.5)
    (largest, code), _, _ = dco.fine_steps(currents, 800e6, 800e6 * currents[-1] / currents[0])
    assert code == wide_code
    assert largest == pytest.approx(100 * 2.5 * lsb / currents[wide_code], rel=1e-6)


def test_fine_steps_scale_with_the_transient_span():
    currents = fine_currents(1e-3 * 0.05 / 1023)
    (full, _), _, _ = dco.fine_steps(currents, 800e6, 840e6)
    (half, _), _, alpha = dco.fine_steps(currents, 800e6, 800e6 * 1.05 ** 0.5)
    assert alpha == pytest.approx(0.5, rel=1e-9)
    assert half == pytest.approx(full / 2, rel=1e-2)


@pytest.mark.parametrize("currents, first, last", [
    ([1e-3] * 1023, 800e6, 840e6),
    (fine_currents(1e-8)[:-1] + [float("nan")], 800e6, 840e6),
    (fine_currents(-1e-8), 800e6, 840e6),
    (fine_currents(1e-8), 840e6, 800e6),
    (fine_currents(1e-8), 0.0, 800e6),
])
def test_fine_steps_refuse_garbled_input(currents, first, last):
    with pytest.raises(BenchError):
        dco.fine_steps(currents, first, last)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------
def rises(freq, ratio, counted=None, start=10e-9):
    counted = ratio if counted is None else counted
    return [start + k * counted / freq for k in range(dco.DIVIDER_OUTPUTS + 1)]


def test_counts_correctly_catches_one_period_off():
    assert dco.counts_correctly(1e-9, 10, rises(1e9, 10))
    assert not dco.counts_correctly(1e-9, 10, rises(1e9, 10, 11))
    assert not dco.counts_correctly(1e-9, 10, rises(1e9, 10, 9))
    assert not dco.counts_correctly(1e-9, 10, rises(1e9, 10, 5))
    assert not dco.counts_correctly(1e-9, 10, rises(1e9, 10)[:-1])
    assert not dco.counts_correctly(1e-9, 10, [])


def trial(freq, good=True, bad_ratio=12, stop_after_fail=True):
    records = []
    for ratio in dco.DIVIDER_RATIOS:
        if good or ratio != bad_ratio:
            records.append((freq, ratio, rises(freq, ratio)))
        else:
            records.append((freq, ratio, rises(freq, ratio, ratio - 1)))
            if stop_after_fail:
                break
    return records


def test_divider_top_is_the_highest_passing_trial():
    records = trial(1.3e9) + trial(3.9e9, good=False) + trial(2.6e9) + trial(3.2e9, good=False, bad_ratio=8)
    top, bracketed, tried = dco.divider_top(records)
    assert top == 2.6e9
    assert bracketed
    assert tried == [1.3e9, 2.6e9, 3.2e9, 3.9e9]


def test_divider_top_without_a_failure_is_unbracketed():
    top, bracketed, _ = dco.divider_top(trial(1.3e9) + trial(3.9e9))
    assert top == 3.9e9
    assert not bracketed


@pytest.mark.parametrize("records", [
    [],
    trial(1.3e9, good=False),
    trial(1.3e9)[:-1],
    trial(1.3e9) + trial(1.3e9)[:1],
    trial(1.3e9, good=False) + trial(2.6e9),
    [(1.3e9, 17, rises(1.3e9, 17))] + trial(1.3e9)[1:],
    [(float("nan"), 8, rises(1.3e9, 8))] + trial(1.3e9)[1:],
])
def test_divider_top_refuses_garbled_or_inconsistent_records(records):
    with pytest.raises(BenchError):
        dco.divider_top(records)


def test_divider_records_read_back_from_a_log():
    log = "\n".join([
        "divider_trial 1.3e+09 8 3 1.0e-08 1.6154e-08 2.2308e-08 1",
        "noise line",
        "divider_trial 3.9e+09 9 2 0",
    ])
    records = dco.divider_records(log)
    assert records[0][:2] == (1.3e9, 8) and len(records[0][2]) == 3 and records[0][3] == 1
    assert dco.counts_correctly(1 / 1.3e9, 8, records[0][2])
    assert records[1] == (3.9e9, 9, [], 0)
    with pytest.raises(BenchError):
        dco.divider_records("divider_trial 1.3e+09 eight 3 1 2 3 1")
