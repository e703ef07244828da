# ------------------------------------------------------------------------------
# test_loop_bench.py  Pure helpers of the loop bench
# ------------------------------------------------------------------------------
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import baton_bench as bench
import baton_cosim_netlist as cosim
import baton_netlist as net
import baton_loop as loop
import baton_measure as measure
import loop as loop_bench


# ---------------------------------------------------------------- reference source
def rising_starts(text):
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    pairs = list(zip(values[0::2], values[1::2]))
    return [time for (time, level), (_, after) in zip(pairs, pairs[1:]) if level == 0 and after > 0]


def test_reference_edges_every_period_without_shift():
    starts = rising_starts(loop.reference_pwl(1.8, 200e-9))
    assert np.allclose(np.diff(starts), loop.PERIOD)
    assert starts[0] == pytest.approx(loop.PERIOD / 2)


def test_reference_shift_delays_only_later_edges():
    plain = rising_starts(loop.reference_pwl(1.8, 200e-9))
    moved = rising_starts(loop.reference_pwl(1.8, 200e-9, shift_from=95e-9, shift=300e-12))
    for before, after in zip(plain, moved):
        expected = before + (300e-12 if before > 95e-9 else 0)
        assert after == pytest.approx(expected)
    advanced = rising_starts(loop.reference_pwl(1.8, 200e-9, shift_from=95e-9, shift=-300e-12))
    assert advanced[5] == pytest.approx(plain[5] - 300e-12)


# ---------------------------------------------------------------- log parsing
def test_timesteps_reads_accepted_points():
    log = "Transient timepoints = 257194\nAccepted timepoints = 208396\nRejected timepoints = 48798\n"
    assert loop.timesteps(log) == 208396


def test_timesteps_missing_raises():
    with pytest.raises(bench.BenchError):
        loop.timesteps("Transient timepoints = 10\n")


# ---------------------------------------------------------------- pin levels
def test_fine_levels_of_a_split_cell():
    levels = net.fine_levels(33)
    assert levels["fine_th_n0"] == 0 and levels["fine_th_n1"] == 1
    assert levels["fine_next_n1"] == 0 and levels["fine_next_n0"] == 1
    assert (levels["fine_lsb0"], levels["fine_lsb_n0"], levels["fine_lsb1"]) == (1, 0, 0)


def test_fine_levels_at_both_ends():
    assert all(levels == 1 for pin, levels in net.fine_levels(0).items() if pin.startswith("fine_th_n"))
    top = net.fine_levels(1023)
    assert all(top[f"fine_th_n{cell}"] == 0 for cell in range(31))
    assert top["fine_next_n31"] == 0 and all(top[f"fine_lsb{bit}"] == 1 for bit in range(5))


@pytest.mark.parametrize("call, value", [(net.fine_levels, 1024), (net.band_levels, -1),
                                         (net.pgain_levels, 32), (net.divide_levels, 17)])
def test_levels_out_of_range_raise(call, value):
    with pytest.raises(ValueError):
        call(value)


def test_divide_levels_split_ratio():
    assert net.divide_levels(15) == {"p0": 1, "p1": 1, "p2": 1, "p3": 0, "s": 1}
    assert net.divide_levels(16) == {"p0": 0, "p1": 0, "p2": 0, "p3": 1, "s": 0}


# ---------------------------------------------------------------- logic bit map
def test_output_map_is_most_significant_first():
    pins = cosim._outputs()
    assert cosim._buffered() == ["band_hold"]
    assert len(cosim._buffered()) + len(pins) + len(cosim.monitor_nodes()) == 114
    assert pins[0] == "band8" and pins[-1] == "div_rst"
    assert pins.index("fine_lsb4") < pins.index("fine_lsb_n4")


def test_band_hold_is_buffered_and_never_static():
    setup = type("Setup", (), {"vdd": 1.8})()
    presets = {"band": 215, "fine": 520, "gear": 3, "divide": 16, "manual": 1}
    text = cosim.instance(setup, presets)
    assert "xbuf_band_hold l_band_hold 0 0 vddd vddd band_hold sky130_fd_sc_hd__buf_1" in text
    assert "xinv_band_hold " not in text
    outputs = text.split("a_logic [")[1].split("] [")[1].split("]")[0].split()
    assert outputs[:3] == ["q_band_hold", "q_locked", "q_lc7"] and len(outputs) == 114
    assert cosim.pin_class("band_hold") == "hold" and cosim.pin_class("band8") == "band"
    assert "band_hold" not in loop.static_lines(set(), 520)
    with pytest.raises(bench.BenchError):
        cosim.instance(setup, presets, ["band_hold"], {"band_hold": (1e-10, 1e-10)})


def test_input_map_is_most_significant_first():
    nodes = cosim._inputs({"divide": 16, "gear": 3, "fine": 1, "band": 256, "manual": 1})
    assert len(nodes) == 31
    assert nodes[0] == "div_clk"
    assert nodes[1:6] == ["hi", "lo", "lo", "lo", "lo"]
    assert nodes[6:8] == ["hi", "hi"]
    assert nodes[8:18] == ["lo"] * 9 + ["hi"]
    assert nodes[-4:] == ["hi", "bb_logic", "rst_src", "ref_clk"]


def test_loss_of_lock_count_and_flag():
    time_s = np.array([0.0, 1.0])
    waves = {f"v(lc{bit})": np.zeros(2) for bit in range(8)}
    waves["v(lc1)"] = np.array([0.0, 1.8])
    waves["v(lol)"] = np.array([0.0, 1.8])
    assert cosim.loss_of_lock(time_s, waves, 1.8) == 2
    waves["v(lol)"] = np.zeros(2)
    with pytest.raises(bench.BenchError):
        cosim.loss_of_lock(time_s, waves, 1.8)


# ---------------------------------------------------------------- fitted stand-ins
CURVE = [(0, 780e6), (256, 790e6), (512, 800e6), (768, 810e6), (1023, 820e6)]


def fit(**changes):
    values = dict(band=220, fine_curve=CURVE, unit_hz=200e3, alpha=0.7, divider_delay_s=300e-12, high_cycles=8)
    values.update(changes)
    return loop.Fit(**values)


def test_fit_frequency_takes_half_a_unit_either_way():
    model = fit()
    assert model.frequency(512, 1) == pytest.approx(800e6 + 100e3)
    assert model.frequency(512, 0) == pytest.approx(800e6 - 100e3)
    assert model.frequency(384, 0.5) == pytest.approx(795e6)


def test_fit_code_and_slope():
    model = fit()
    assert model.code_for(800e6) == 512
    assert model.code_for(805e6) == 640
    assert model.lsb_hz(600) == pytest.approx(10e6 / 256)
    moved = model.shifted(-39.0625e3 * 4)
    assert moved.code_for(800e6) == 516


@pytest.mark.parametrize("changes", [dict(fine_curve=CURVE[:3]), dict(fine_curve=[(0, 1e9)] + CURVE[1:]),
                                     dict(divider_delay_s=0.0), dict(high_cycles=0)])
def test_fit_refuses_a_bad_characterisation(changes):
    with pytest.raises(bench.BenchError):
        fit(**changes)


def test_fit_refuses_a_target_outside_the_fine_range():
    with pytest.raises(bench.BenchError):
        fit().code_for(900e6)


def test_fitted_cells_carry_the_fit():
    text = loop.fitted_cells(fit(), 1.8)
    assert "pwl(v(code), 0, 780, 256, 790, 512, 800, 768, 810, 1023, 820)" in text
    assert "duty_cycle=0.5" in text and "rise_delay=3.0000e-10" in text and ")/16" in text
    assert "((v(bb)>0.9) - 0.5)" in text and "*0.2*" in text


# ---------------------------------------------------------------- in-lock figures
def ring_and_divider(period=1.25e-9, cycles=64, swallow=None):
    ring = np.arange(cycles * 16 + 1) * period + 1e-9
    div = ring[::16] + period / 4
    if swallow is not None:
        ring = np.delete(ring, swallow)
    return ring, div


def test_edge_counts_of_a_clean_divider():
    ring, div = ring_and_divider()
    assert loop.edge_counts(ring, div) == [16] * 64


def test_edge_counts_show_a_missing_edge():
    ring, div = ring_and_divider(swallow=100)
    counts = loop.edge_counts(ring, div)
    assert min(counts) == 15 and counts.count(15) == 1


def correction_case(sense=1, bb_agrees=True, cycles=20, offset=0.0):
    """Reference cycles whose DCO runs 0.05% fast after a late sample when sense is 1.

    offset moves every error, as the detector's offset moves the lock point.
    """
    period = 20e-9
    times = np.arange(cycles + 1) * period
    late_cycles = np.array([index % 3 != 0 for index in range(cycles + 1)])
    errors = np.where(late_cycles, 5e-12, -5e-12) + offset
    bits = late_cycles[:-1].astype(int) if bb_agrees else (~late_cycles[:-1]).astype(int)
    ring = []
    for index in range(cycles):
        late = late_cycles[index]
        step = 1.25e-9 / (1 + sense * (0.0005 if late else -0.0005))
        ring += list(times[index] + 0.1e-9 + step * np.arange(15))
    return times, errors, np.array(ring), bits


def test_correction_sign_of_a_right_switch():
    assert loop.correction_sign(*correction_case()) == 1


def test_correction_sign_of_a_swapped_switch():
    assert loop.correction_sign(*correction_case(sense=-1)) == -1


def test_correction_sign_of_a_swapped_decision():
    assert loop.correction_sign(*correction_case(bb_agrees=False)) == -1


def test_correction_sign_about_an_offset_lock_point():
    assert loop.correction_sign(*correction_case(offset=-9.5e-12)) == 1
    assert loop.correction_sign(*correction_case(offset=9.5e-12)) == 1
    assert loop.correction_sign(*correction_case(offset=-9.5e-12, bb_agrees=False)) == -1
    assert loop.correction_sign(*correction_case(offset=-9.5e-12, sense=-1)) == -1


def test_correction_sign_refuses_misaligned_input():
    times, errors, ring, bits = correction_case()
    with pytest.raises(Exception):
        loop.correction_sign(times, errors, ring, bits[:-2])
    assert loop.correction_sign(times, errors, ring, np.zeros_like(bits)) == 0


def test_decisions_sample_half_a_period_late():
    time_s = np.linspace(0, 100e-9, 1001)
    bb = np.where((time_s > 25e-9) & (time_s < 45e-9), 1.8, 0.0)
    assert list(loop.decisions(time_s, bb, [0.0, 20e-9, 40e-9], 1.8)) == [0, 1, 0]


# ---------------------------------------------------------------- logic monitors
def flag_waves(locked, count=0):
    time_s = np.arange(len(locked)) * 1e-8
    waves = {f"v(lc{bit})": np.full(len(locked), 1.8 if (count >> bit) & 1 else 0.0) for bit in range(8)}
    waves["v(lol)"] = np.full(len(locked), 1.8 if count else 0.0)
    waves["v(locked)"] = np.array(locked, dtype=float) * 1.8
    return time_s, waves


def test_logic_flags_lock_declared_and_held():
    declared, dropped, lost = loop.logic_flags(*flag_waves([0, 0, 1, 1, 1]), 1.8)
    assert declared == pytest.approx(2e-8) and not dropped and lost == 0


def test_logic_flags_lock_dropped():
    declared, dropped, _ = loop.logic_flags(*flag_waves([0, 1, 1, 0, 0]), 1.8)
    assert declared == pytest.approx(1e-8) and dropped


def test_logic_flags_never_locked():
    declared, dropped, _ = loop.logic_flags(*flag_waves([0, 0, 0]), 1.8)
    assert declared is None and not dropped


def test_logic_flags_need_the_monitor():
    time_s, waves = flag_waves([0, 1])
    del waves["v(locked)"]
    with pytest.raises(bench.BenchError):
        loop.logic_flags(time_s, waves, 1.8)


# ---------------------------------------------------------------- start state
PRESETS = {"band": 215, "fine": 516, "gear": 2, "divide": 16, "manual": 1}


def test_preset_levels_are_the_written_codes(tmp_path, monkeypatch):
    """After its writes the logic drives band 215 and fine 516, not its reset codes 256 and 512."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    setup = bench.Setup("loop")
    levels = cosim.preset_levels(setup, PRESETS, loop.PERIOD, loop.RESET_CYCLES * loop.PERIOD)
    expected = {**net.band_levels(215), **net.fine_levels(516)}
    assert {pin: levels[pin] for pin in expected} == expected
    assert set(levels) == set(cosim._outputs())
    line = cosim.initial_conditions(setup, PRESETS, loop.PERIOD, loop.RESET_CYCLES * loop.PERIOD).split()
    assert "v(band8)=0" in line and "v(band7)=1.8" in line and "v(fine_lsb2)=1.8" in line


def test_preset_levels_side_by_side(tmp_path, monkeypatch):
    """Two decks built at once, as the settling and in-lock runs are, keep their own levels."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    setup = bench.Setup("loop")
    other = {**PRESETS, "band": 196, "fine": 523}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(cosim.preset_levels, setup, presets, loop.PERIOD, loop.RESET_CYCLES * loop.PERIOD,
                            name) for presets, name in ((PRESETS, "in_lock_levels"), (other, "settle_levels"))]
        first, second = (run.result() for run in runs)
    assert first["band8"] == 0 and first["band2"] == 1 and first["fine_lsb2"] == 1
    assert {pin: second[pin] for pin in net.band_levels(196)} == net.band_levels(196)
    assert {pin: second[pin] for pin in net.fine_levels(523)} == net.fine_levels(523)


def test_preset_levels_fail_when_the_writes_come_too_late(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # levels read from 3 cycles after reset falls, before the writes 5.5 cycles after it
    monkeypatch.setattr(cosim, "WRITTEN_AT", 3)
    with pytest.raises(bench.BenchError):
        cosim.preset_levels(bench.Setup("loop"), PRESETS, loop.PERIOD, loop.RESET_CYCLES * loop.PERIOD)


def test_preset_levels_fail_without_the_logic(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(cosim, "VVP", tmp_path / "missing.vvp")
    with pytest.raises(bench.BenchError):
        cosim.preset_levels(bench.Setup("loop"), PRESETS, loop.PERIOD, loop.RESET_CYCLES * loop.PERIOD)


def test_logic_image_starts_at_the_preset(tmp_path, monkeypatch):
    """With its reset codes at the preset only the proportional gain moves before the release."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    setup = bench.Setup("loop")
    image = loop.logic_image(setup, 215, 516, "preset_logic")
    presets = {**PRESETS, "gear": loop.LOCK_GEAR}
    levels, changed = cosim.logic_start(setup, presets, loop.PERIOD, loop.RESET_CYCLES * loop.PERIOD,
                                        "preset_levels", vvp=image)
    assert changed == {"pgain_n0"}
    assert {pin: levels[pin] for pin in net.band_levels(215)} == net.band_levels(215)
    assert {pin: levels[pin] for pin in net.fine_levels(516)} == net.fine_levels(516)
    plain = cosim.logic_start(setup, presets, loop.PERIOD, loop.RESET_CYCLES * loop.PERIOD, "plain_levels")[1]
    assert {"band8", "band6", "fine_lsb2"} <= plain


def test_logic_image_fails_without_sources_or_compiler(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    setup = bench.Setup("loop")
    monkeypatch.setattr(loop, "RTL_DIR", tmp_path / "none")
    with pytest.raises(bench.BenchError):
        loop.logic_image(setup, 215, 516, "no_sources")
    monkeypatch.undo()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError):
        loop.logic_image(setup, 215, 516, "no_compiler")
    monkeypatch.undo()
    with pytest.raises(bench.BenchError):
        loop.logic_image(setup, 215, 1516, "bad_code")


# ---------------------------------------------------------------- cell boundary preset
def boundary_case(sign=1):
    """A straight fine curve with the target at code 530 and ten codes a band."""
    lsb = 39.1e3
    curve = [(0, 800e6 - 530 * lsb), (1023, 800e6 + 493 * lsb)]
    alpha = sign * math.log(1 + 10 * lsb / 800e6) / math.log((loop.BASE_UNITS + 201) / (loop.BASE_UNITS + 200))
    return curve, alpha


def test_boundary_band_picks_the_code_nearest_a_boundary():
    curve, alpha = boundary_case()
    band, code = loop_bench.boundary_band(200, curve, alpha)
    # codes by band: 570 560 550 540 530 520 510 500 490; 510 is 2 from 512
    assert band == 202
    assert code == pytest.approx(510, abs=0.5)


def test_boundary_band_follows_the_sign_of_alpha():
    curve, alpha = boundary_case(-1)
    band, code = loop_bench.boundary_band(200, curve, alpha)
    assert band == 198
    assert code == pytest.approx(510, abs=0.5)


def test_boundary_band_fails_when_no_band_reaches_the_target():
    far = [(0, 900e6), (1023, 950e6)]
    with pytest.raises(bench.BenchError):
        loop_bench.boundary_band(200, far, 0.7)


# ---------------------------------------------------------------- start phase after the correction
def test_moved_phase_brings_the_edge_earlier_for_a_faster_dco():
    # 1e-4 faster for 400 ns: 40 ps earlier
    moved = loop.moved_phase(-5e-9, 600e-9, 200e-9, 800e6, 800.08e6)
    assert moved == pytest.approx(-5e-9 - 40e-12, abs=0.1e-12)
    slower = loop.moved_phase(-5e-9, 600e-9, 200e-9, 800e6, 799.92e6)
    assert slower == pytest.approx(-5e-9 + 40e-12, abs=0.1e-12)


def test_moved_phase_fails_when_the_preset_follows_the_edge():
    with pytest.raises(bench.BenchError):
        loop.moved_phase(-5e-9, 200e-9, 600e-9, 800e6, 800.08e6)


def fine_waves(codes, times, vdd=1.8):
    return {f"v(fc{bit})": np.array([vdd * ((code >> bit) & 1) for code in codes]) for bit in range(10)}


def test_fine_set_finds_when_the_held_code_arrived():
    times = np.array([0, 100e-9, 230e-9, 231e-9, 400e-9, 600e-9])
    codes = [512, 512, 512, 503, 503, 504]
    assert loop.fine_set(times, fine_waves(codes, times), 1.8, 450e-9) == pytest.approx(231e-9)
    # a code that never changed holds from the start
    assert loop.fine_set(times, fine_waves([503] * 6, times), 1.8, 450e-9) == 0


def test_fine_set_fails_past_the_end_of_the_run():
    times = np.array([0, 100e-9])
    with pytest.raises(bench.BenchError):
        loop.fine_set(times, fine_waves([512, 503], times), 1.8, 300e-9)


# ---------------------------------------------------------------- local fine curve
def fake_frequencies(asked):
    def frequencies(setup, points, name, floors):
        asked.append([code for _, code, _ in points])
        assert len(floors) == len(points) and all(floor < 700e6 for floor in floors)
        return [700e6 + 50e3 * code + (30e3 * (code - 520) if code > 520 else 0) for _, code, _ in points]
    return frequencies


COARSE = [(0, 700e6), (256, 712.8e6), (512, 725.6e6), (768, 746.0e6), (1023, 758.75e6)]


def test_local_curve_adds_the_preset_and_its_neighbours(monkeypatch):
    asked = []
    monkeypatch.setattr(loop_bench, "frequencies", fake_frequencies(asked))
    curve = loop_bench.local_curve(None, 200, 520, COARSE)
    assert asked == [[488, 520, 552]]
    assert [code for code, _ in curve] == [0, 256, 488, 512, 520, 552, 768, 1023]
    fit = loop.Fit(200, curve, 200e3, 0.7, 300e-12, 8)
    assert fit.lsb_hz(516) == pytest.approx(50e3)
    assert fit.lsb_hz(530) == pytest.approx(80e3)


def test_local_curve_stays_inside_the_code_range(monkeypatch):
    asked = []
    monkeypatch.setattr(loop_bench, "frequencies", fake_frequencies(asked))
    loop_bench.local_curve(None, 200, 1020, COARSE)
    assert asked == [[988, 1020]]


def test_local_curve_runs_nothing_when_every_code_is_known(monkeypatch):
    asked = []
    monkeypatch.setattr(loop_bench, "frequencies", fake_frequencies(asked))
    known = sorted(COARSE + [(480, 724e6), (544, 727.2e6)])
    assert loop_bench.local_curve(None, 200, 512, known) == known
    assert asked == []


# ---------------------------------------------------------------- band search
def power_law(scale_hz=800e6, code_hz=237, alpha=0.67):
    """Band frequency of a DCO that gives scale_hz at code_hz, as (BASE + code)^alpha."""
    return lambda code: scale_hz * ((loop.BASE_UNITS + code) / (loop.BASE_UNITS + code_hz)) ** alpha


def fake_bands(law, asked):
    def frequencies(setup, points, name, floors):
        asked.append(([code for code, _, _ in points], list(floors)))
        assert all(fine == 512 and pgain == 1 for _, fine, pgain in points)
        return [law(code) for code, _, _ in points]
    return frequencies


@pytest.mark.parametrize("target_code, alpha", [(236.6, 0.67), (236.4, 0.67), (259.7, 0.62), (221.2, 0.74),
                                                (40.3, 0.67), (470.8, 0.67)])
def test_band_search_closes_on_the_two_codes_around_the_target(monkeypatch, target_code, alpha):
    asked = []
    law = power_law(800e6, target_code, alpha)
    monkeypatch.setattr(loop_bench, "frequencies", fake_bands(law, asked))
    band, seen = loop_bench.find_band(None, 800e6)
    assert band == round(target_code)
    low = math.floor(target_code)
    assert seen[low] < 800e6 <= seen[low + 1]
    assert asked[0] == ([loop_bench.FIRST_BAND], [loop_bench.FIRST_FLOOR_HZ])
    assert len(asked) <= 4 and sum(len(codes) for codes, _ in asked) <= 7
    for codes, floors in asked[1:]:
        assert all(floor < law(code) for code, floor in zip(codes, floors))


@pytest.mark.parametrize("scale, end", [(3.0, 0), (0.3, 511)])
def test_band_search_stops_at_an_end_of_the_range(monkeypatch, scale, end):
    asked = []
    monkeypatch.setattr(loop_bench, "frequencies", fake_bands(power_law(800e6 * scale, 255), asked))
    band, seen = loop_bench.find_band(None, 800e6)
    assert band == end and end in seen and len(asked) <= 4


def test_band_search_fails_when_it_does_not_close(monkeypatch):
    monkeypatch.setattr(loop_bench, "frequencies", lambda setup, points, name, floors: [800e6 + code
                                                                                      for code, _, _ in points])
    monkeypatch.setattr(loop_bench, "SEARCH_STEPS", 2)
    with pytest.raises(bench.BenchError):
        loop_bench.find_band(None, 800e6 + 0.5 + 300)


def test_fine_preset_takes_code_512_from_the_search(monkeypatch):
    asked = []
    monkeypatch.setattr(loop_bench, "frequencies", fake_frequencies(asked))
    fine, curve = loop_bench.fine_preset(None, 200, 725.0e6, 725.6e6)
    assert asked == [[0, 256, 768, 1023]]
    assert [code for code, _ in curve] == [0, 256, 512, 768, 1023] and dict(curve)[512] == 725.6e6
    assert fine == 500
    assert loop_bench.fine_preset(None, 200, 690e6, 725.6e6)[0] is None
    with pytest.raises(bench.BenchError):
        loop_bench.fine_preset(None, 200, 725.0e6, 760e6)


def test_frequencies_run_short_points_again_and_fail_on_a_missing_one(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    setup = bench.Setup("loop")
    printed = [{"freq_0": 801e6, "short_1": 1.0}, {"freq_0": 802e6}]
    decks = []

    def run_deck(setup, name, text, minutes=40):
        decks.append((name, text))
        return "", printed[len(decks) - 1], 1.0
    monkeypatch.setattr(loop_bench.bench, "run_deck", run_deck)
    assert loop_bench.frequencies(setup, [(237, 0, 1), (237, 512, 1)], "fine", [700e6, 700e6]) == [801e6, 802e6]
    assert [name for name, _ in decks] == ["fine", "fine_again"]
    assert "tran 25p 7.857e-08" in decks[0][1] and "tran 25p 1.514e-07" in decks[1][1]
    printed[:] = [{"freq_0": 801e6, "short_1": 1.0}, {"short_0": 1.0}]
    decks.clear()
    with pytest.raises(bench.BenchError):
        loop_bench.frequencies(setup, [(237, 0, 1), (237, 512, 1)], "fine", [700e6, 700e6])
    printed[:] = [{"freq_0": float("nan")}]
    decks.clear()
    with pytest.raises(bench.BenchError):
        loop_bench.frequencies(setup, [(237, 0, 1)], "fine", [700e6])


# ---------------------------------------------------------------- lock figures of a whole run
def loop_recurrence(cycles=loop.RUN_CYCLES, preset_error=2.0, step=200e-12, prop_sense=1, integral_sense=1, rail=None,
                    offset=0.0, preset=520):
    """Edges of a bang-bang loop in the lock gear: one unit of 5 ps, a quarter LSB of 0.98 ps.

    The switch acts in the cycle after its decision and the integral in the one
    after that. preset_error is how many LSB the DCO runs fast at the preset,
    rail the fine codes that the integral cannot leave, and offset the lock
    point that the detector's offset sets. Each divided edge comes 0.4 ns after
    a DCO edge. Returns reference edges, sampled errors, DCO edges, decisions
    and fine codes from the step on.
    """
    period = loop.PERIOD
    unit, lsb = 5e-12 / period, 0.98e-12 / period
    errors, bits, codes = [], [], []
    error, quarters = step, 0
    for _ in range(cycles + 1):
        code = preset + quarters // 4
        bit = int(error > offset)
        errors.append(error)
        bits.append(bit)
        codes.append(code)
        fast = (preset_error + code - preset) * lsb + (bit - 0.5) * unit * prop_sense
        quarters += integral_sense * (1 if bit else -1)
        if rail is not None:
            quarters = min(max(quarters, 4 * (rail[0] - preset)), 4 * (rail[1] - preset))
        error -= fast * period
    ref = np.arange(cycles + 1) * period
    div = ref + np.array(errors)
    ring = np.concatenate([div[k] - 0.4e-9 + np.arange(16) * (div[k + 1] - div[k]) / 16 for k in range(cycles)])
    return ref[:-1], np.array(errors[:-1]), ring, np.array(bits[:-1]), np.array(codes[:-1])


def lock_figures(**case):
    ref, errors, ring, bits, codes = loop_recurrence(**case)
    return loop.lock_figures(ref, errors, ring, bits, codes, case.get("preset", 520))


@pytest.mark.parametrize("case", [dict(), dict(preset_error=0.0), dict(preset_error=-3.0),
                                  dict(offset=12e-12), dict(offset=-12e-12)])
def test_a_held_lock_prints_locked(case):
    figures = lock_figures(**case)
    assert figures["locked"] == 1
    assert figures["edge_count_total"] == 1024 and figures["decisions_seen"] == 2
    assert figures["correction_sign"] == 1 and figures["fine_move_lsb"] >= 6
    assert figures["preset_error_lsb"] == pytest.approx(case.get("preset_error", 2.0), abs=0.5)
    assert 60 <= figures["settle_cycles"] <= 90
    assert figures["start_error_ps"] == pytest.approx(200)


def test_a_drifting_phase_prints_unlocked():
    """A dead integral with the DCO 3.5 LSB fast, under one unit: the phase walks about 0.9 ps a cycle."""
    figures = lock_figures(integral_sense=0, preset_error=3.5)
    assert figures["locked"] == 0
    assert figures["decisions_seen"] == 1 and figures["correction_sign"] == 0
    assert figures["edge_count_total"] == 1024


def test_a_frequency_error_of_a_tenth_of_a_unit_prints_unlocked():
    """The fine code moves 4 LSB to a rail and leaves the DCO 0.6 unit fast, 0.1 unit more than the switch holds."""
    ref, errors, ring, bits, codes = loop_recurrence(preset_error=4 + 3.0 / 0.98, rail=(516, 600))
    figures = loop.lock_figures(ref, errors, ring, bits, codes, 520)
    assert figures["locked"] == 0
    assert figures["fine_move_lsb"] == 4
    assert figures["decisions_seen"] == 1 and figures["correction_sign"] == 0
    assert figures["edge_count_total"] == 1024 and figures["error_spread_ps"] < 20
    tail = ring[ring >= ref[-64]]
    drift = 64 * 0.5e-12
    assert measure.tie_pp_ideal(tail, loop.PERIOD / 16) == pytest.approx(drift, rel=0.15)
    assert measure.tie_pp(tail)[0] < 2e-12


def test_a_fine_code_that_never_moves_prints_unlocked():
    """A dead integral with the DCO 1 LSB fast: the switch alone holds the phase."""
    figures = lock_figures(integral_sense=0, preset_error=1.0)
    assert figures["locked"] == 0
    assert figures["fine_move_lsb"] == 0
    assert figures["settle_cycles"] <= loop.SETTLE_CYCLES and figures["decisions_seen"] == 2
    assert figures["correction_sign"] == 1 and abs(figures["edge_count_total"] - 1024) <= 1


def test_a_swapped_switch_prints_unlocked():
    figures = lock_figures(prop_sense=-1)
    assert figures["locked"] == 0


@pytest.mark.parametrize("kick", [60e-12, -60e-12])
def test_a_late_excursion_is_settling_past_the_bound(kick):
    """The bound is the run less the 64 cycles read in lock: one cycle past it is unlocked, within it locked."""
    assert loop.SETTLE_CYCLES == loop.RUN_CYCLES - loop.LOCK_CYCLES
    ref, errors, ring, bits, codes = loop_recurrence()
    late = errors.copy()
    late[loop.SETTLE_CYCLES] += kick
    figures = loop.lock_figures(ref, late, ring, bits, codes, 520)
    assert figures["settle_cycles"] == pytest.approx(loop.SETTLE_CYCLES + 1)
    assert figures["locked"] == 0
    early = errors.copy()
    early[loop.SETTLE_CYCLES - 2] += kick
    figures = loop.lock_figures(ref, early, ring, bits, codes, 520)
    assert figures["settle_cycles"] == pytest.approx(loop.SETTLE_CYCLES - 1)
    assert figures["locked"] == 1


@pytest.mark.parametrize("kick", [25e-12, -25e-12])
def test_the_spread_over_the_last_32_cycles(kick):
    ref, errors, ring, bits, codes = loop_recurrence()
    errors = errors.copy()
    errors[-10] += kick
    figures = loop.lock_figures(ref, errors, ring, bits, codes, 520)
    assert figures["error_spread_ps"] == pytest.approx(abs(kick) * 31 / 32 * 1e12, abs=1.5)
    assert figures["settle_cycles"] <= loop.SETTLE_CYCLES
    assert figures["locked"] == 0


@pytest.mark.parametrize("where, count", [(-300, 15), (-600, 17)])
def test_a_missing_or_extra_dco_edge_in_the_last_64_cycles(where, count):
    ref, errors, ring, bits, codes = loop_recurrence()
    ring = np.delete(ring, len(ring) + where) if count == 15 else np.sort(np.append(ring, ring[where] + 1e-12))
    figures = loop.lock_figures(ref, errors, ring, bits, codes, 520)
    assert figures["edge_count_total"] == 64 * 16 + count - 16
    assert figures["locked"] == 1
    ring = np.delete(ring, [len(ring) - 300, len(ring) - 600, len(ring) - 900])
    assert loop.lock_figures(ref, errors, ring, bits, codes, 520)["locked"] == 0


def test_lock_figures_refuse_misaligned_or_short_input():
    ref, errors, ring, bits, codes = loop_recurrence()
    with pytest.raises(measure.MeasureError):
        loop.lock_figures(ref, errors, ring, bits[:-1], codes, 520)
    with pytest.raises(measure.MeasureError):
        loop.lock_figures(ref[:90], errors[:90], ring, bits[:90], codes[:90], 520)


def test_codes_at_read_the_code_of_each_cycle():
    time_s = np.array([0, 5e-9, 21e-9, 45e-9, 70e-9])
    assert list(loop.codes_at(time_s, [512, 512, 513, 514, 514], [0, 20e-9, 40e-9])) == [512, 513, 514]


# ---------------------------------------------------------------- bridged static lines
def test_static_lines_leave_out_what_moves():
    changed = {"band0", "band8", "pgain_n0", "fine_lsb3"}
    found = loop.static_lines(changed, 520)
    assert "div_rst" not in found and "band0" not in found and "pgain_n0" not in found
    assert "band3" in found and "pgain_n4" in found and "p3" in found and "s" in found
    # codes 472 to 568 split cells 14 to 17, whose lines may move
    for cell in (14, 15, 16, 17):
        assert f"fine_next_n{cell}" not in found
    assert "fine_th_n13" in found and "fine_th_n14" not in found and "fine_th_n16" not in found
    assert "fine_th_n17" in found and "fine_next_n18" in found and "fine_next_n13" in found
    assert not any(pin.startswith("fine_lsb") for pin in found)


def test_static_lines_at_the_end_of_the_range():
    found = loop.static_lines(set(), 1000)
    assert "fine_th_n29" not in found and "fine_th_n30" not in found and "fine_next_n31" not in found
    assert "fine_th_n28" in found and "fine_next_n28" in found


def test_pin_edges_are_full_swing_and_refuse_a_missing_one():
    figures = {"rise_band3": 80e-12, "fall_band3": 40e-12}
    assert loop.pin_edges(figures, ["band3"]) == {"band3": pytest.approx((100e-12, 50e-12))}
    with pytest.raises(bench.BenchError):
        loop.pin_edges(figures, ["band3", "band5"])
    with pytest.raises(bench.BenchError):
        loop.pin_edges({"rise_band3": 80e-12, "fall_band3": -1.0}, ["band3"])


def test_bridged_pins_lose_their_inverters():
    setup = type("Setup", (), {"vdd": 1.8})()
    presets = {"band": 215, "fine": 520, "gear": 3, "divide": 16, "manual": 1}
    text = cosim.instance(setup, presets, ["band3", "fine_th_n30"],
                          {"band3": (100e-12, 50e-12), "fine_th_n30": (200e-12, 90e-12)})
    assert "xinv_band3 " not in text and "xinv_band4 " in text
    assert "a_static_band3 [q_band3] [s_band3] static_band3" in text
    assert "r_static_band3 s_band3 band3 100" in text
    assert "static_fine_th_n30 dac_bridge(out_low=1.8 out_high=0" in text and "t_rise=9.0000e-11" in text
    assert "l_band3" not in text.split("from_logic")[0].split("a_out")[1]
    with pytest.raises(bench.BenchError):
        cosim.instance(setup, presets, ["band3"])


# ---------------------------------------------------------------- probe and model start
def test_corrected_code_follows_the_held_frequency():
    curve = [(0, 780e6), (512, 800e6), (1023, 820e6)]
    lsb = 20e6 / 512
    code, error = loop.corrected_code(curve, 512, 800e6 - 3 * lsb)
    assert code == 515 and error == pytest.approx(-3, rel=1e-2)
    code, error = loop.corrected_code(curve, 512, 800e6 + 2.4 * lsb)
    assert code == 510 and error == pytest.approx(2.4, rel=1e-2)
    with pytest.raises(bench.BenchError):
        loop.corrected_code(curve, 512, 830e6)


def held_waves(freq_hz=800.1e6, bb=1.0, first_div=600e-9, step=20e-12, gain_on=230e-9):
    time_s = np.arange(0, first_div + 5e-9, step)
    return time_s, {"v(dco_clk)": 0.9 + 0.9 * np.sin(2 * np.pi * freq_hz * time_s),
                    "v(div_clk)": np.where(time_s > first_div, 1.8, 0.0),
                    "v(bb)": np.full(len(time_s), 1.8 * bb),
                    "v(pgain_n0)": np.where(time_s > gain_on, 0.0, 1.8)}


def test_held_figures_read_the_last_held_cycles():
    held = loop.held_figures(*held_waves(), 1.8)
    assert held["held_hz"] == pytest.approx(800.1e6, rel=2e-5)
    assert held["bb_held"] == 1 and held["first_div_s"] == pytest.approx(600e-9, abs=20e-12)
    assert loop.held_figures(*held_waves(bb=0.0), 1.8)["bb_held"] == 0


def test_held_figures_refuse_a_toggling_bb_or_no_release():
    time_s, waves = held_waves()
    waves["v(bb)"] = np.where(np.sin(2 * np.pi * 25e6 * time_s) > 0, 1.8, 0.0)
    with pytest.raises(bench.BenchError):
        loop.held_figures(time_s, waves, 1.8)
    time_s, waves = held_waves()
    waves["v(div_clk)"] = np.zeros(len(time_s))
    with pytest.raises(bench.BenchError):
        loop.held_figures(time_s, waves, 1.8)


def test_held_figures_read_after_the_gain_is_enabled():
    """The window is the five cycles before the first divided edge, and the gain must not move inside it."""
    held = loop.held_figures(*held_waves(first_div=405e-9), 1.8)
    assert held["held_hz"] == pytest.approx(800.1e6, rel=2e-5)
    for gain_on in (300e-9, 380e-9):
        with pytest.raises(bench.BenchError):
            loop.held_figures(*held_waves(first_div=405e-9, gain_on=gain_on), 1.8)
    with pytest.raises(bench.BenchError):
        loop.held_figures(*held_waves(first_div=100e-9), 1.8)


def test_model_offset_puts_the_model_lock_code_on_the_run():
    import baton_model as model
    curve = [(0, 780e6), (512, 800e6), (1023, 830e6)]
    tables = model.loop_tables(215, curve, 200e3, 300e-12, toggled_units=1, high_cycles=8)
    unit = model.prop_unit_lsb(tables, 215) * model.lsb_hz(tables, 215)
    for code in (515.0, 509.5):
        offset = loop_bench.model_offset_lsb(tables, 215, 512, code)
        scale = model.preset_scale(tables, 215, 512, offset)
        mean = model.fine_hz(tables, 215, code) + unit / 2
        assert mean * scale == pytest.approx(loop.TARGET_HZ, rel=1e-9)
    assert loop_bench.model_offset_lsb(tables, 215, 512, 515.0) < 0 < loop_bench.model_offset_lsb(tables, 215, 512, 509.5)


def test_toggling_mean_takes_the_static_unit_off_and_half_the_toggled_unit_on():
    assert loop.toggling_mean(800.1e6, 1, 200e3, 180e3) == pytest.approx(799.99e6, abs=1)
    assert loop.toggling_mean(799.9e6, 0, 200e3, 180e3) == pytest.approx(799.99e6, abs=1)
    assert loop.toggling_mean(800.1e6, 1, 180e3, 200e3) != pytest.approx(799.99e6, abs=1e3)
    with pytest.raises(bench.BenchError):
        loop.toggling_mean(800e6, 0.5, 200e3, 180e3)


# ---------------------------------------------------------------- profile
def test_profile_reads_the_rusage_lines():
    log = ("Transient iterations = 124098\nTransient timepoints = 30025\nAccepted timepoints = 24563\n"
           "Rejected timepoints = 5462\nTransient analysis time = 426.811\nTransient load time = 328.056\n"
           "Transient factor time = 20.1\nTransient solve time = 9.5\nTransient trunc time = 14.2\n")
    found = loop.profile(log)
    assert found["accepted"] == 24563 and found["rejected"] == 5462 and found["iterations"] == 124098
    assert found["load_s"] == pytest.approx(328.056)
    with pytest.raises(bench.BenchError):
        loop.profile(log.replace("Rejected timepoints = 5462\n", ""))
    with pytest.raises(bench.BenchError):
        loop.profile(log.replace("= 328.056", "= nan x"))


# ---------------------------------------------------------------- step deck
def test_step_deck_moves_the_reference_at_the_first_divided_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    setup = bench.Setup("loop")
    levels = {pin: 1 for pin in cosim._outputs()}
    text = loop.step_deck(setup, 215, 520, "run", 200, bridged=["band3"], edges={"band3": (1e-10, 5e-11)},
                          levels=levels)
    control = text.split(".control")[1]
    assert control.index("stop when v(div_clk) > 0.9") < control.index("tran 33p")
    assert "pulse(0 1.8 1.000000e-08 1.5000e-10" in text
    assert "alter @v_refsrc[pulse]" in control and "let shift = natural - 2e-10" in control
    assert "200.25 * 2e-08" in control and " band3\n" in control.split("tran")[0]
    assert "meas tran lo_band3 min v(band3) from=1n" in control
    assert "pf0" not in text and "probe" not in control


PROBE_CURVE = [(0, 780e6), (256, 790e6), (488, 798.72e6), (520, 800e6), (552, 801.6e6), (768, 810e6), (1023, 820e6)]


def test_step_deck_with_the_probe_moves_the_fine_preset_pins_before_the_write(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    setup = bench.Setup("loop")
    levels = {pin: 1 for pin in cosim._outputs()}
    found = loop_bench.Corner(215, 520, PROBE_CURVE, 180e3, 0.7, 200e3, {"up": 0, "down": 0})
    text = loop.step_deck(setup, 215, 520, "run", 184, levels=levels, probe=loop_bench.probe_terms(found))
    control = text.split(".control")[1]
    assert control.index(f"stop when time > {loop.probe_until():.6e}") < control.index("stop when v(div_clk)")
    assert loop.probe_until() == pytest.approx((loop.RESET_CYCLES + 5.5) * loop.PERIOD - 4e-9)
    # the probe's edges, at the lowest frequency that a preset within reach gives, end before the write
    assert loop.PROBE_FROM_S + (loop.PROBE_EDGES + 1) / (0.97 * loop.TARGET_HZ) < loop.probe_until()
    # and start five of the band line's start time constants (40 ns at slow) after the deck's start
    assert loop.PROBE_FROM_S >= 5 * 38e-9
    assert "v_pf9 pf9 0 dc 1.8" in text and "v_pf5 pf5 0 dc 0" in text and "v_pf3 pf3 0 dc 1.8" in text
    a_logic = next(line for line in text.splitlines() if line.startswith("a_logic"))
    assert "d_pf9 d_pf8" in a_logic and a_logic.count("d_pf") == 10
    probe = control[control.index("meas tran probe_a"):control.index("let paused")]
    assert "let probe_want = 1600000000 - probe_hz - 90000" in probe
    assert "if probe_want > 800000000\n  let probe_exact = 520 + (probe_want - 800000000) / 50000" in probe
    assert "if probe_want > 798720000\n  let probe_exact = 488 + (probe_want - 798720000) / 40000" in probe
    assert "alter @v_pf0[dc] = $&probe_level" in probe and "quit 3" in probe
    assert probe.index("delete 1") < probe.index("resume")


def test_probe_terms_carry_a_rising_curve_around_the_preset():
    found = loop_bench.Corner(215, 520, PROBE_CURVE, 180e3, 0.7, 200e3, {"up": 0, "down": 0})
    terms = loop_bench.probe_terms(found)
    assert terms["codes"][3] == 520 and terms["freqs"][3] == 800e6 and terms["toggled_hz"] == 180e3
    with pytest.raises(bench.BenchError):
        loop_bench.probe_terms(found._replace(curve=[(0, 780e6), (520, 800e6), (600, 799e6), (1023, 820e6)]))
    with pytest.raises(bench.BenchError):
        loop_bench.probe_terms(found._replace(fine=1030))


@pytest.mark.parametrize("mean_hz, exact", [(799.8e6, 524.0), (800.128e6, 516.8)])
def test_probed_takes_the_deck_code_when_the_bench_agrees(mean_hz, exact):
    """A DCO 200 kHz slow moves the preset up 4 codes of 50 kHz, one 128 kHz fast down 3.2 codes of 40 kHz."""
    found = loop_bench.Corner(215, 520, PROBE_CURVE, 180e3, 0.7, 200e3, {"up": 0, "down": 0})
    figures = {"probe_offset_hz": mean_hz - 90e3 - 800e6, "probe_exact": round(exact, 3),
               "probe_code": math.floor(exact + 0.5)}
    moved, error, held_hz = loop_bench.probed(found, figures)
    assert moved.fine == round(exact) and error == pytest.approx(520 - exact)
    assert held_hz == pytest.approx(mean_hz - 90e3)
    with pytest.raises(bench.BenchError):
        loop_bench.probed(found, {**figures, "probe_code": figures["probe_code"] + 1})
    with pytest.raises(bench.BenchError):
        loop_bench.probed(found, {**figures, "probe_exact": exact + 0.01})
    with pytest.raises(bench.BenchError):
        loop_bench.probed(found, {key: value for key, value in figures.items() if key != "probe_code"})
