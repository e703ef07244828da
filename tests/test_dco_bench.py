# ------------------------------------------------------------------------------
# test_dco_bench.py  Known-answer tests of the dco bench arithmetic
# ------------------------------------------------------------------------------
import math
import random
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import baton_dco                                                    # noqa: E402
import baton_netlist as net                                         # noqa: E402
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


def test_proportional_unit_in_lsb():
    assert dco.prop_lsb(0.025, 5.115) == pytest.approx(5.0)
    assert dco.prop_lsb(0.05, 5.115) == pytest.approx(10.0)
    for garbled in ((0.025, 0.0), (-0.025, 5.0), (float("nan"), 5.0)):
        with pytest.raises(BenchError):
            dco.prop_lsb(*garbled)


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


def test_divider_top_takes_a_partial_trial_below_the_top_as_passed():
    # a trial run at one ratio only passes by the faster trial that ran them all
    records = trial(2.6e9) + trial(1.3e9)[:1] + trial(3.9e9, good=False, bad_ratio=8)
    top, bracketed, tried = dco.divider_top(records)
    assert top == 2.6e9
    assert bracketed
    assert tried == [1.3e9, 2.6e9, 3.9e9]


def test_divider_top_leaves_a_partial_trial_above_the_top_undecided():
    records = trial(2.6e9) + trial(3.0e9)[:2] + trial(3.9e9, good=False, bad_ratio=8)
    assert dco.divider_top(records)[0] == 2.6e9


# ------------------------------------------------------------------------------
# Divider search
# ------------------------------------------------------------------------------
# Trials and verdicts of the divider deck that searched in one ngspice run,
# from its logs at slow and typical (top from the bands deck, verdicts in order).
SEARCHES = [
    (1.187816e9, [True, False, True, False, True, False, True, False],
     [1.18782e9, 3.56345e9, 2.05736e9, 2.70764e9, 2.36021e9, 2.52796e9, 2.44265e9, 2.48494e9], 2.44265e9),
    (1.2915e9, [True, False, True, True, False, True, True, False],
     [1.2915e9, 3.8745e9, 2.23694e9, 2.94398e9, 3.37734e9, 3.15322e9, 3.26336e9, 3.31986e9], 3.26336e9),
]


@pytest.mark.parametrize("top, verdicts, trials, passed", SEARCHES)
def test_search_path_repeats_the_trials_of_the_deck(top, verdicts, trials, passed):
    given = iter(verdicts)
    path, last = dco.search_path(top, lambda freq: next(given))
    assert path == trials
    assert last == passed


def test_search_path_ends_at_the_ceiling_or_the_floor():
    assert dco.search_path(1.2e9, lambda freq: True) == ([1.2e9, 3.6e9], 3.6e9)
    path, passed = dco.search_path(1.2e9, lambda freq: False)
    assert path == [1.2e9, 4e8] and passed == 0


def test_trial_text_reads_back_to_the_same_trial():
    for freq in (1.18782e9, 2.05736e9, 3.8745e9, 4e8):
        assert float(dco.trial_text(freq)) == freq


def oracle(limits, default=1e12):
    """A divider that miscounts ratio N from limits[N] Hz up, and the runs asked of it."""
    runs = []

    def run(freq, ratios):
        runs.append((freq, list(ratios)))
        found = []
        for ratio in ratios:
            found.append((ratio, freq < limits.get(ratio, default)))
            if not found[-1][1]:
                break
        return found
    return run, runs


def eager(top, limits, default=1e12):
    """Last passing trial and transients of the search that runs every ratio of a passing trial."""
    order, transients = list(dco.DIVIDER_RATIOS), 0

    def verdict(freq):
        nonlocal order, transients
        for ratio in order:
            transients += 1
            if freq >= limits.get(ratio, default):
                order = [ratio] + [n for n in order if n != ratio]
                return False
        return True
    return dco.search_path(top, verdict)[1], transients


def full_passes(tested):
    return [freq for freq, verdicts in tested.items()
            if set(verdicts) == set(dco.DIVIDER_RATIOS) and all(verdicts.values())]


@pytest.mark.parametrize("top, limits", [
    (1.187816e9, {8: 2.6e9, 9: 2.6e9, 10: 2.46e9}),
    (1.2915e9, {8: 3.5e9, 10: 3.3e9}),
    (1.33e9, {}),
    (1.3e9, {12: 1.0e9}),
    (1.2e9, {8: 2.9e9, 9: 2.7e9, 10: 2.5e9, 11: 2.3e9, 12: 2.2e9, 13: 2.1e9}),
])
def test_lazy_search_ends_where_the_full_search_ends(top, limits):
    run, runs = oracle(limits)
    tested = dco.search_divider(top, run)
    passed, _ = eager(top, limits)
    assert max(full_passes(tested), default=0) == passed


def test_lazy_search_runs_fewer_transients_at_the_recorded_corners():
    for top, limits, most in [(1.187816e9, {8: 2.6e9, 9: 2.6e9, 10: 2.46e9}, 25),
                              (1.2915e9, {8: 3.5e9, 10: 3.3e9}, 26)]:
        run, runs = oracle(limits)
        tested = dco.search_divider(top, run)
        transients = sum(map(len, tested.values()))
        assert transients <= most < eager(top, limits)[1]


def test_lazy_search_ends_where_the_full_search_ends_for_random_dividers():
    draw = random.Random(7)
    for _ in range(200):
        top = draw.uniform(0.8e9, 1.4e9)
        limits = {ratio: top * draw.uniform(0.5, 3.5) for ratio in dco.DIVIDER_RATIOS if draw.random() < 0.7}
        run, runs = oracle(limits)
        tested = dco.search_divider(top, run)
        assert max(full_passes(tested), default=0) == eager(top, limits)[0]
        assert len(runs) <= dco.DIVIDER_DECKS
        records = [(freq, ratio, rises(freq, ratio) if ok else [])
                   for freq, verdicts in tested.items() for ratio, ok in verdicts.items()]
        if full_passes(tested):
            assert dco.divider_top(records)[0] == max(full_passes(tested))


def test_lazy_search_refuses_a_deck_that_runs_out_of_turn():
    with pytest.raises(BenchError):
        dco.search_divider(1.2e9, lambda freq, ratios: [])
    with pytest.raises(BenchError):
        dco.search_divider(1.2e9, lambda freq, ratios: [(17, True)])


def test_lazy_search_stops_at_its_deck_budget():
    run, runs = oracle({8: 2.9e9, 9: 2.7e9, 10: 2.5e9, 11: 2.3e9, 12: 2.2e9, 13: 2.1e9})
    with pytest.raises(BenchError):
        dco.search_divider(1.2e9, run, decks=5)
    assert len(runs) == 5


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def fake_setup(tmp_path=None, behavioural=()):
    return SimpleNamespace(vdd=1.8, behavioural=list(behavioural), dir=tmp_path,
                           preamble=lambda title: title + "\n")


@pytest.mark.parametrize("error", [0.0, -4e-15, 4e-15])
def test_band_expressions_give_the_pin_levels_of_every_code(error):
    # ngspice's floor can miss an integer by a few 1e-15, which must move no level
    def floor(value):
        return math.floor(value) + error

    pins = net.band_pins()
    expressions = {pin: compile(dco.band_expression(pin, "x").replace("v(x)", "x"), pin, "eval") for pin in pins}
    for code in range(dco.BAND_CODES):
        wanted = net.band_levels(code)
        for pin in pins:
            value = eval(expressions[pin], {"floor": floor, "x": code})
            assert abs(value - wanted[pin]) < 1e-13, (code, pin)
    for pin in ("pgain_n0", "band", "bandx"):
        with pytest.raises(ValueError):
            dco.band_expression(pin, "x")


def test_current_deck_sweeps_the_band_code_with_the_ring_held():
    text = dco.current_deck(fake_setup())
    lines = text.split("\n")
    for pin in net.band_pins():
        assert f"v_{pin} " not in text
        assert any(line.startswith(f"b_{pin} {pin} 0 v = 1.8*") for line in lines)
    assert "v_fine_th_n0 fine_th_n0 0 dc 0" in lines and "v_band_code band_code 0 dc 0" in lines
    sweep = lines.index("dc v_band_code 0 511 1")
    assert lines.index("alter r_hold_vring = 1e-3") < sweep and lines.index("alter r_hold_ring = 1e-3") < sweep
    assert "wrdata band_current.txt i(v_band_supply)" in lines


def test_decks_use_klu_except_with_behavioural_blocks():
    points = dco.band_points([500e6] * 512, {"400": 30, "800": 200}, 1.3e9)
    for behavioural, solver in [((), True), (("baton_dco_core",), False)]:
        setup = fake_setup(behavioural=behavioural)
        for text in (dco.current_deck(setup), dco.coarse_deck(setup), dco.band_deck(setup, points, {"400": 30}),
                     dco.divider_deck(setup, 1.2e9, [8, 9])):
            assert (dco.KLU in text.split("\n")) == solver
            assert "rusage all" in text


def test_coarse_deck_runs_transients_only():
    lines = dco.coarse_deck(fake_setup()).split("\n")
    assert "op" not in lines
    assert sum(line.startswith("tran ") for line in lines) == len(dco.COARSE_CODES) + 1


def test_swept_values_read_back(tmp_path):
    setup = fake_setup(tmp_path)
    (tmp_path / "band_current.txt").write_text("".join(f" {code:.12e}  {4e-5 + code * 5e-7:.12e}\n"
                                                       for code in range(512)))
    currents = dco.swept(setup, "band_current.txt", 512)
    assert len(currents) == 512 and currents[1] == pytest.approx(4e-5 + 5e-7)
    with pytest.raises(BenchError):
        dco.swept(setup, "band_current.txt", 256)
    (tmp_path / "band_current.txt").write_text(" 0 1e-3\n 2 1e-3\n")
    with pytest.raises(BenchError):
        dco.swept(setup, "band_current.txt", 2)
    (tmp_path / "band_current.txt").write_text(" 0 1e-3\n 1\n")
    with pytest.raises(BenchError):
        dco.swept(setup, "band_current.txt", 2)


def test_divider_deck_runs_the_given_ratios_at_one_trial():
    text = dco.divider_deck(fake_setup(), 2.05736e9, [10, 8, 9])
    assert 'set trial = "2.05736E+09"' in text
    assert "set order = ( 10 8 9 )" in text
    assert "repeat" not in text and "foreach n $order" in text


# ------------------------------------------------------------------------------
# Frequency runs of the loop bench
# ------------------------------------------------------------------------------
def test_frequency_deck_keeps_its_length_without_a_floor():
    text = baton_dco.frequency_deck(fake_setup(), [(200, 512, 1)])
    assert "tran 25p 1.514e-07 0 25p" in text
    text = baton_dco.frequency_deck(fake_setup(), [(200, 512, 1)], floors=[680e6])
    assert f"tran 25p {30e-9 + 34 / 680e6:.4g} 0 25p" in text


def test_floor_comes_from_the_codes_at_or_below():
    measured = {(127, 512, 1, "toggle"): 620e6, (255, 512, 1, "toggle"): 830e6}
    assert baton_dco.floor_hz({}, 200) == baton_dco.FLOOR_HZ
    assert baton_dco.floor_hz(measured, 100) == baton_dco.FLOOR_HZ
    assert baton_dco.floor_hz(measured, 200) == pytest.approx(0.85 * 620e6)
    assert baton_dco.floor_hz(measured, 255) == pytest.approx(0.85 * 830e6)


def test_frequencies_run_a_short_point_again_at_full_length(monkeypatch, tmp_path):
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text("*\n"), header.write_text("*\n")
    setup = SimpleNamespace(vdd=1.8, behavioural=[], dir=tmp_path, corner="slow", temp=125,
                            netlist=netlist, header=header, preamble=lambda title: title + "\n")
    decks = []

    def run_deck(setup, name, text):
        decks.append((name, text))
        if name == "first":
            return "", {"freq_0": 6.2e8, "curr_0": 1e-3}, 0
        if name == "second":
            # point 1 ran short at its floor from point 0
            return "", {"freq_0": 7.0e8, "curr_0": 1e-3, "short_1": 1}, 0
        return "", {"freq_0": 5.0e8, "curr_0": 2e-3}, 0

    monkeypatch.setattr(baton_dco.bench, "run_deck", run_deck)
    assert baton_dco.frequencies(setup, [(127, 512, 1)], "first") == [(6.2e8, 1e-3)]
    found = baton_dco.frequencies(setup, [(191, 512, 1), (200, 512, 1)], "second")
    assert found == [(7.0e8, 1e-3), (5.0e8, 2e-3)]
    assert [name for name, _ in decks] == ["first", "second", "second_again"]
    assert "tran 25p 1.514e-07 0 25p" in decks[0][1]
    assert f"tran 25p {30e-9 + 34 / (0.85 * 6.2e8):.4g} 0 25p" in decks[1][1]
    assert "tran 25p 1.514e-07 0 25p" in decks[2][1]


# ------------------------------------------------------------------------------
# Band-line bypass in the characterisation chain
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("hold, level", [(True, "1.8"), (False, "0")])
def test_chain_holds_band_hold_by_a_bench_source(hold, level):
    text = baton_dco.chain(SimpleNamespace(vdd=1.8), "low", band_hold=hold)
    sources = [line for line in text.splitlines() if line.split()[:2] == ["v_band_hold", "band_hold"]]
    assert sources == [f"v_band_hold band_hold 0 dc {level}"]
    coarse = [line for line in text.splitlines() if line.startswith("xcdac ")]
    assert coarse == ["xcdac vdda 0 ibias_n " + " ".join(net.band_pins()) + " band_hold vband_p baton_coarse_dac"]


def test_chain_closes_the_bypass_by_default():
    assert "v_band_hold band_hold 0 dc 1.8" in baton_dco.chain(SimpleNamespace(vdd=1.8), "toggle")
