# ------------------------------------------------------------------------------
# test_model_bench.py  Known-answer tests of the model bench arithmetic
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "scripts"))

import baton_dco                                                    # noqa: E402
import baton_measure                                                # noqa: E402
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
# Proportional unit
# ------------------------------------------------------------------------------
REFERENCE = 20e-9
SAMPLE = 2e-12


def unit_run(low_hz, unit_hz, loss_s=0.0, lag_s=0.0, levels=None, states=baton_dco.UNIT_STATES, drift=0.0,
             start_hz=0.0):
    """ring_out and vring of a DCO whose frequency follows bb through the unit's sequence, every 2 ps.

    bb takes each period's level 0.3 ns after its reference edge. The switch
    acts lag_s after bb, and each time it turns on it loses loss_s of its
    step, as a node charged from the unit would take it. drift moves the
    whole frequency linearly, in Hz a second, and start_hz adds a start-up
    offset that decays with a time constant of 80 ns.
    """
    if levels is None:
        levels, _ = baton_dco.unit_sequence(states)
    stop = baton_dco.unit_stop(states) + 2e-9
    time_s = np.arange(0, stop, SAMPLE)
    period = np.floor((time_s - baton_dco.UNIT_FIRST_S - 0.3e-9) / REFERENCE).astype(int)
    inside = (period >= 1) & (period <= len(levels))
    high = np.zeros(len(time_s), dtype=bool)
    high[inside] = np.asarray(levels)[period[inside] - 1] > 0
    switch = np.roll(high, int(round(lag_s / SAMPLE)))
    if loss_s:
        for index in np.flatnonzero(switch[1:] & ~switch[:-1]) + 1:
            switch[index:index + int(round(loss_s / SAMPLE))] = False
    freq = low_hz + unit_hz * switch + drift * time_s + start_hz * np.exp(-time_s / 80e-9)
    phase = np.cumsum(freq) * SAMPLE
    vring = 0.8 + 0.01 * np.sin(2 * np.pi * 3 * phase)
    ring = vring * (0.5 - 0.5 * np.cos(2 * np.pi * phase))
    return time_s, ring, vring, high.astype(float)


@pytest.mark.parametrize("low, unit, loss, lag", [
    (800e6, 200e3, 1.4e-9, 0.0),
    (800e6, 200e3, 1.4e-9, 0.8e-9),
    (800e6, -200e3, 0.0, 0.0),
    (400e6, 100e3, 4e-9, 0.3e-9),
])
def test_unit_static_and_toggled_known_answer(low, unit, loss, lag):
    # A toggling unit turns on once in each bb period, so it loses loss_s of
    # every 40 ns, while the held run turns on before its window.
    found = baton_dco.unit_from_run(*unit_run(low, unit, loss_s=loss, lag_s=lag), 1.0)
    assert found["low_hz"] == pytest.approx(low, abs=300)
    assert found["static_hz"] == pytest.approx(unit, abs=600)
    assert found["toggled_hz"] == pytest.approx(unit * (1 - loss / REFERENCE), abs=600)


def test_unit_cancels_a_linear_drift():
    found = baton_dco.unit_from_run(*unit_run(800e6, 200e3, drift=2e5 / 40e-9), 1.0)
    levels, windows = baton_dco.unit_sequence()
    apart = (windows[-1][1] - windows[0][1]) * REFERENCE
    assert found["low_drift_hz"] == pytest.approx(2e5 / 40e-9 * apart, rel=0.01)
    assert found["static_hz"] == pytest.approx(200e3, abs=600)
    assert found["toggled_hz"] == pytest.approx(200e3, abs=600)


@pytest.mark.parametrize("start", [50e3, -50e3])
def test_unit_waits_for_the_start_of_the_ring(start):
    # The bench's ring runs some 50 kHz off for its first 300 ns; read inside
    # that, the held-low state before the toggling one would sit apart.
    found = baton_dco.unit_from_run(*unit_run(800e6, 200e3, loss_s=1.4e-9, start_hz=start), 1.0)
    assert found["static_hz"] == pytest.approx(200e3, abs=600)
    assert found["toggled_hz"] == pytest.approx(200e3 * (1 - 1.4e-9 / REFERENCE), abs=600)
    _, windows = baton_dco.unit_sequence()
    assert baton_dco.edge_time(windows[0][1]) - baton_dco.UNIT_SPREAD_S > 300e-9


def test_unit_without_the_held_high_state():
    found = baton_dco.unit_from_run(*unit_run(400e6, 100e3, loss_s=2e-9, states="LTL"), 1.0, "LTL")
    assert "static_hz" not in found
    assert found["toggled_hz"] == pytest.approx(90e3, abs=600)


def test_unit_refuses_bb_that_differs_from_the_sequence():
    levels, _ = baton_dco.unit_sequence()
    # a swapped detector, and a switch that changes twice a period
    for wrong in ([1 - level for level in levels], [0] * len(levels)):
        with pytest.raises(BenchError):
            baton_dco.unit_from_run(*unit_run(800e6, 200e3, levels=wrong), 1.0)
    time_s, ring, vring, switch = unit_run(800e6, 200e3)
    fast = ((time_s % 10e-9) < 5e-9).astype(float)
    with pytest.raises(BenchError):
        baton_dco.unit_from_run(time_s, ring, vring, fast, 1.0)


def test_unit_needs_the_whole_run():
    waves = unit_run(800e6, 200e3)
    short = waves[0] < baton_dco.unit_stop() - 30e-9
    with pytest.raises(BenchError):
        baton_dco.unit_from_run(*(wave[short] for wave in waves), 1.0)


@pytest.mark.parametrize("states", ["", "LHL", "TT", "LXT"])
def test_unit_sequence_refuses_bad_states(states):
    with pytest.raises(BenchError):
        baton_dco.unit_sequence(states)


def test_unit_sequence_centres_each_state():
    levels, windows = baton_dco.unit_sequence("LTHTL")
    centres = {}
    for state, period in windows:
        centres.setdefault(state, []).append(period)
        assert levels[period - 2] == levels[period] or state == "T"
        pattern = levels[period - 1:period + 1]
        assert pattern in ([0, 0], [1, 1]) if state != "T" else sorted(pattern) == [0, 1]
    middle = {state: np.mean(periods) for state, periods in centres.items()}
    assert sorted(middle) == ["H", "L", "T"] and middle["L"] == middle["T"] == middle["H"]
    assert len(levels) == baton_dco.UNIT_SETTLE + 5 * baton_dco.UNIT_SEGMENT


def test_divided_clock_source_follows_the_sequence():
    # the inverter's source is high (the divided clock low, read late) half a
    # period before each reference edge that decides a bb of 1
    text = baton_dco.divided_pwl(1.8, [0, 0, 1, 0])
    assert text == "pwl(0 0 3.2e-08 0 3.215e-08 1.8 5.2e-08 1.8 5.215e-08 0)"


def test_unit_deck_drives_bb_from_the_detector(tmp_path):
    setup = SimpleNamespace(vdd=1.8, behavioural=[], dir=tmp_path, preamble=lambda title: title + "\n")
    text = baton_dco.unit_deck(setup, [(215, 512), (30, 512)], "unit", [800e6, 400e6])
    lines = text.split("\n")
    levels, _ = baton_dco.unit_sequence()
    assert "xpd vdda 0 ref_clk div_clk bb bb_n baton_bbpd" in lines
    assert f"v_divsrc divsrc 0 {baton_dco.divided_pwl(1.8, levels)}" in lines
    assert not any(line.startswith(("v_bb ", "v_bb_n ")) for line in lines)
    assert "v_pgain_n0 pgain_n0 0 dc 0" in lines
    assert "save ring_out xcore.vring bb" in lines
    steps = [line.split()[1] for line in lines if line.startswith("tran ")]
    assert [1 / (float(step) * freq) for step, freq in zip(steps, (800e6, 400e6))] == \
        [pytest.approx(baton_dco.UNIT_STEPS, rel=1e-4)] * 2


@pytest.mark.parametrize("text", [None, "time v(ring_out) v(bb)\n0 0 0\n", "garbled\n"])
def test_unit_figures_fail_on_a_missing_or_garbled_trace(tmp_path, monkeypatch, text):
    setup = SimpleNamespace(vdd=1.8, behavioural=[], dir=tmp_path, preamble=lambda title: title + "\n")

    def run_deck(setup, name, deck):
        if text is not None:
            (tmp_path / f"{name}_0.txt").write_text(text)
        return "", {}, 0.0

    monkeypatch.setattr(baton_dco.bench, "run_deck", run_deck)
    with pytest.raises(BenchError):
        baton_dco.unit_figures(setup, [(215, 512)], "unit")


def test_band_current_sweep_leaves_the_hspice_mode(tmp_path):
    setup = SimpleNamespace(vdd=1.8, behavioural=[], dir=tmp_path, preamble=lambda title: title + "\n")
    lines = model.current_deck(setup).split("\n")
    sweep = lines.index("dc v_band_code 0 511 1")
    assert lines.index("unset ngbehavior") < sweep < lines.index("set ngbehavior = \"$finedac_ngbehavior\"")
    assert "alter r_hold_vring = 1e-3" in lines[:sweep]
    assert (tmp_path / "ngbehavior.cmd").read_text().startswith("*ng_script")


# ------------------------------------------------------------------------------
# Band line
# ------------------------------------------------------------------------------
LINE_TAUS = {511: 20e-9, 384: 24e-9, 128: 31e-9, 64: 37e-9, 16: 47e-9, 0: 53e-9}


def line_trace(path, taus=LINE_TAUS, still=None):
    """Path trace whose line settles after each band change with the step's time constant."""
    steps = model.baton_band.schedule(model.LINE_PATH)
    time_s = np.arange(0, model.baton_band.path_stop(steps) + 10e-9, 1e-9)
    level = lambda code: 0.72 - 0.00053 * code
    line = np.full(len(time_s), level(model.baton_band.ENTRY_CODE))
    before = level(model.baton_band.ENTRY_CODE)
    for code, change, _ in steps:
        after = time_s >= change
        tau = taus.get(code, 30e-9)
        line[after] = level(code) + (before - level(code)) * np.exp(-(time_s[after] - change) / tau)
        if code == still:
            line[after] = before
        before = level(code)
    rows = [f"{x:.6e} {1e-4 * (2 - v):.6e} {v:.9e} {v:.9e}" for x, v in zip(time_s, line)]
    Path(path).write_text("time i(v_hold_vring) v(vband_p) v(xcdac.band_diode)\n" + "\n".join(rows) + "\n")


def line_setup(tmp_path, monkeypatch, trace):
    """A setup whose decks return known band-line readings and the given path trace."""
    setup = SimpleNamespace(vdd=1.8, behavioural=[], dir=tmp_path, preamble=lambda title: title + "\n")
    steps = {40: 0.05, 221: -0.08}
    monkeypatch.setattr(model.baton_band, "running_vring",
                        lambda setup, codes, name: [(0.8 + 0.0005 * code, 1e9) for code in codes])
    monkeypatch.setattr(model.baton_band, "held_points",
                        lambda setup, points, name: [{"code": code, "step_lsb": steps[code], "tau_s": 19.5e-6}
                                                     for code, _ in points])

    def run_deck(setup, name, deck):
        if trace is not None:
            trace(tmp_path / f"{name}.txt")
        return "", {}, 0.0

    monkeypatch.setattr(model.bench, "run_deck", run_deck)
    return setup


def test_band_line_rows_from_known_readings(tmp_path, monkeypatch):
    setup = line_setup(tmp_path, monkeypatch, line_trace)
    release, closed = model.band_line(setup, [221, 40])
    assert release == [(40, 0.05, 19.5e-6), (221, -0.08, 19.5e-6)]
    assert [code for code, _ in closed] == sorted(model.LINE_PATH[1:])
    for code, tau in closed:
        assert tau == pytest.approx(LINE_TAUS[code], rel=0.01), code


@pytest.mark.parametrize("trace", [None, lambda path: Path(path).write_text("time v(vband_p)\n0 0.7\n"),
                                   lambda path: line_trace(path, still=64)])
def test_band_line_fails_on_a_missing_or_garbled_path(tmp_path, monkeypatch, trace):
    setup = line_setup(tmp_path, monkeypatch, trace)
    with pytest.raises((BenchError, baton_measure.MeasureError)):
        model.band_line(setup, [221, 40])


def test_kick_delays_turn_the_lead_into_a_delay():
    delays = baton_dco.kick_delays({"up": 3.5, "down": -1.9, "toggle": 3.1, "worst": 3.5})
    assert delays == {"up": pytest.approx(-3.5e-12), "down": pytest.approx(1.9e-12),
                      "toggle": pytest.approx(-3.1e-12)}
    for kinds in ({"up": 3.5, "down": -1.9}, {"up": 3.5, "down": float("nan"), "toggle": 1.0}):
        with pytest.raises(BenchError):
            baton_dco.kick_delays(kinds)


def test_mean_frequency_reads_a_steady_clock():
    edges = 1e-9 + np.arange(400) / 799.9e6
    assert baton_dco.mean_frequency(edges, 50e-9) == pytest.approx(799.9e6, rel=1e-9)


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
    # gear 1 to 2: -1.5 LSB on top of -2 LSB (bb low); gear 2 to 3: +0.5 on top of +0.5
    mean = np.array([0, 0, 11, 11, 7.5, 7.5, 8.5, 8.5]) * lsb + 8e8
    steps = model.gear_steps(fake_run(pgain, [0.0] * 8, bb=bb, mean_hz=mean), tables)
    assert steps[0] == [pytest.approx(3.0)]
    assert steps[1] == [pytest.approx(-1.5)]
    assert steps[2] == [pytest.approx(0.5)]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_sweep_figures_take_the_worst_lock_and_count_a_case_that_never_locked(order):
    tables = baton_model.Tables(coarse=[(376, 8e8)], fine=[(376, 0, 8e8 - 512 * 4e4), (376, 1023, 8e8 + 511 * 4e4)],
                                prop=[(376, 31, 7.75e-3)], divider=[(16, 4, 1e-10, 8)])
    pgain = [2] * 70 + [1] * 30
    runs = [fake_run(pgain, [0.0] * 70 + [0.0] * 30), fake_run(pgain, list(np.tile([-9.0, 9.0], 35)) + [0.0] * 30),
            fake_run(pgain, [0.0] * 100)]
    runs[0].locked_cycle, runs[1].locked_cycle = 1921, 1985
    cases = [(f"case{index}", 8, None, 0.0, 20, 0.0, runs[index]) for index in order]
    found = model.sweep_figures(cases, tables, 214)
    assert sorted(found["lock_times"]) == pytest.approx([100 * 20e-9, (1921 + 0.5 - 2) * 20e-9,
                                                         (1985 + 0.5 - 2) * 20e-9])
    assert found["lock_times"][found["worst"]] == pytest.approx((1985 + 0.5 - 2) * 20e-9)
    assert found["unlocked"] == 1 and found["read_locked"]
    assert max(found["pps"]) == pytest.approx(18e-12) and len(found["pps"]) == 2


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
# Jitter in lock and the limit cycle
# ------------------------------------------------------------------------------
DCO_PERIOD = 1.25e-9


def modulated_edges(cycles, amplitude, period_cycles, shape="sine", period=DCO_PERIOD):
    """DCO edges, 16 a reference cycle, moved by a periodic error of the given peak."""
    count = np.arange(16 * cycles)
    where = count / 16 / period_cycles
    if shape == "sine":
        error = amplitude * np.sin(2 * np.pi * where)
    else:
        error = amplitude * (4 * np.abs(where % 1 - 0.5) - 1)
    return 3e-9 + period * count + error


def test_ideal_tie_reads_the_peak_to_peak():
    edges = modulated_edges(1000, 5e-12, 14, "triangle")
    assert np.ptp(model.ideal_tie(edges, DCO_PERIOD)) == pytest.approx(10e-12, rel=0.01)


def test_ideal_tie_counts_a_frequency_error():
    # 1e-5 off the ideal period walks 20 ps in 1000 reference cycles
    edges = modulated_edges(1000, 0.0, 14, period=DCO_PERIOD * (1 + 1e-5))
    assert np.ptp(model.ideal_tie(edges, DCO_PERIOD)) == pytest.approx(200e-12, rel=0.01)


def test_running_pp_reads_a_slow_cycle_low():
    edges = modulated_edges(1000, 5e-12, 500)
    running = model.running_pp(edges, DCO_PERIOD, 16 * 64, 16)
    assert len(running) == 1000 - 64 + 1
    assert running.max() == pytest.approx(10e-12 * np.sin(np.pi * 64 / 500), rel=0.02)
    assert running.min() < 0.5 * running.max()

    fast = model.running_pp(modulated_edges(1000, 5e-12, 14, "triangle"), DCO_PERIOD, 16 * 64, 16)
    assert fast.min() == pytest.approx(10e-12, rel=0.02)


def test_running_pp_needs_a_whole_window():
    with pytest.raises(BenchError):
        model.running_pp(modulated_edges(50, 5e-12, 14), DCO_PERIOD, 16 * 64, 16)


@pytest.mark.parametrize("period", [6, 14, 37, 180])
def test_limit_cycle_period_known_answer(period):
    cycles = np.arange(1000)
    errors = 4e-12 * (4 * np.abs((cycles / period) % 1 - 0.5) - 1) + 2e-12
    assert model.limit_cycle_period(errors) == pytest.approx(period, rel=0.02)


def test_limit_cycle_period_of_a_still_error_and_of_garbage():
    assert model.limit_cycle_period(np.full(1000, 3e-12)) is None
    with pytest.raises(BenchError):
        model.limit_cycle_period([1e-12, 2e-12])
    with pytest.raises(BenchError):
        model.limit_cycle_period(np.r_[np.zeros(100), np.nan])


def test_repeat_fraction():
    bits = np.tile([0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1], 70)
    assert model.repeat_fraction(bits, 14.0) == 1.0
    assert model.repeat_fraction(bits, 13.8) == 1.0
    assert model.repeat_fraction(bits, 7) < 0.9
    with pytest.raises(BenchError):
        model.repeat_fraction(bits, 0.2)


def test_handovers_count_changes_of_the_split_cell():
    assert model.handovers([511, 512, 511, 513, 545, 545, 544]) == 4
    assert model.handovers([513, 514, 513, 520]) == 0


# ------------------------------------------------------------------------------
# Planted circuit fault
# ------------------------------------------------------------------------------
def test_circuit_fault_swaps_the_steering_pair(tmp_path):
    for folder, name in (("analog", "baton_dco_core.sp"), ("layout", "baton_dco_core.tcl")):
        (tmp_path / folder).mkdir()
        shutil.copy(ROOT / folder / name, tmp_path / folder)
    patch = ROOT / "tests" / "faults" / "circuit_prop_sense.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    gates = {}
    for line in (tmp_path / "analog" / "baton_dco_core.sp").read_text().splitlines():
        words = line.split()
        if words[:1] in (["xprop_on"], ["xprop_off"]):
            gates[words[0]] = words[2]
    assert gates == {"xprop_on": "bb", "xprop_off": "bb_n"}
    script = (tmp_path / "layout" / "baton_dco_core.tcl").read_text()
    assert "signal {pgain_n0 pgain_n1 pgain_n2 pgain_n3 pgain_n4 bb bb_n}" in script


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
