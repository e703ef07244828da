# ------------------------------------------------------------------------------
# test_noise.py  Known-answer tests of the random-jitter budget
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "scripts"))

import baton_noise as noise                                         # noqa: E402
from baton_bench import BenchError                                  # noqa: E402
from baton_measure import MeasureError                              # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
PS = 1e-12


def ps(value):
    """Seconds in ps, so that pytest.approx's absolute floor of 1e-12 does not hide them."""
    return value / PS


# ------------------------------------------------------------------------------
# Linearised loop (design-review finding DR12)
# ------------------------------------------------------------------------------
def dr12_loop(step_s=5 * PS):
    return noise.Loop(prop_s=step_s, integral_s=0.0, prop_latency=1)


def test_dr12_crossover():
    crossover = noise.crossover_hz(dr12_loop(), noise.detector_gain(12 * PS))
    assert crossover == pytest.approx(2.65e6, rel=0.01)


@pytest.mark.parametrize("sigma_ps, step_ps", [(24, 5), (6, 5), (12, 2.5), (12, 10)])
def test_dr12_crossover_catches_a_factor_of_two(sigma_ps, step_ps):
    crossover = noise.crossover_hz(dr12_loop(step_ps * PS), noise.detector_gain(sigma_ps * PS))
    expected = 2.65e6 * (step_ps / 5) * (12 / sigma_ps)
    assert crossover == pytest.approx(expected, rel=0.05)
    assert crossover != pytest.approx(2.65e6, rel=0.3)


def test_detector_gain_is_that_of_a_sign_on_gaussian_noise():
    sigma = 7 * PS
    rng = np.random.default_rng(3)
    offset = 0.05 * sigma
    slope = np.mean(np.sign(offset + sigma * rng.standard_normal(400000))) / offset
    assert slope == pytest.approx(noise.detector_gain(sigma), rel=0.02)
    with pytest.raises(BenchError):
        noise.detector_gain(0.0)


def test_latency_raises_peaking():
    freqs = np.geomspace(1e3, 25e6, 3000)
    gain = noise.detector_gain(12 * PS)
    late = noise.peaking_db(noise.Loop(5 * PS, 0.5 * PS, 1, 2), gain, freqs)[0]
    early = noise.peaking_db(noise.Loop(5 * PS, 0.5 * PS, 0, 1), gain, freqs)[0]
    assert late > early > 0


def test_stability_limit_of_a_proportional_loop():
    # with one cycle of latency, z^2 - z + g has its poles on the unit circle at g = 1
    loop = noise.Loop(prop_s=1 * PS, integral_s=0.0, prop_latency=1)
    assert noise.stable(loop, 0.99 / PS)
    assert not noise.stable(loop, 1.01 / PS)


# ------------------------------------------------------------------------------
# Integration of phase noise
# ------------------------------------------------------------------------------
def test_flat_phase_noise_gives_its_closed_form_jitter():
    freqs = np.geomspace(1e3, 1e8, 57)
    jitter = noise.rms_jitter_s(freqs, np.full(freqs.shape, -100.0), 800e6)
    expected = math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * 800e6)
    assert ps(jitter) == pytest.approx(ps(expected), rel=1e-9)
    assert ps(jitter) == pytest.approx(14.07, rel=1e-3)


def test_falling_phase_noise_gives_its_closed_form_jitter():
    freqs = np.geomspace(3e3, 3e7, 41)
    l_dbc = -100 - 20 * np.log10(freqs / 1e6)
    jitter = noise.rms_jitter_s(freqs, l_dbc, 800e6)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 800e6)
    assert ps(jitter) == pytest.approx(ps(expected), rel=1e-9)
    assert ps(jitter) == pytest.approx(28.13, rel=1e-3)
    assert ps(noise.rms_jitter_s(freqs, l_dbc + 3.0103, 800e6)) == pytest.approx(ps(math.sqrt(2) * expected), rel=1e-4)


@pytest.mark.parametrize("freqs, density, low, high", [
    ([1e3, 1e6], [1.0, -1.0], 1e3, 1e6),
    ([1e3, 1e6], [1.0, float("nan")], 1e3, 1e6),
    ([1e6, 1e3], [1.0, 1.0], 1e3, 1e6),
    ([1e3, 1e6], [1.0, 1.0], 1e2, 1e6),
    ([1e3, 1e6], [1.0, 1.0], 1e6, 1e3),
    ([1e3], [1.0], 1e3, 1e3),
])
def test_integration_refuses_garbled_input(freqs, density, low, high):
    with pytest.raises(BenchError):
        noise.integrate(np.array(freqs), np.array(density), low, high)


# ------------------------------------------------------------------------------
# Detector sigma and limit cycle
# ------------------------------------------------------------------------------
GRID = np.geomspace(noise.SIGMA_LOW_HZ, noise.REFERENCE_HZ / 2, noise.GRID_POINTS)


def white_rate(increment_s):
    """Rate density whose timing increment over a reference period has the given rms."""
    return np.full(GRID.shape, 2 * increment_s ** 2 * noise.REFERENCE_HZ)


def test_solved_sigma_of_a_first_order_loop():
    # e(k+1) = (1 - g) e(k) + n(k) with g = sqrt(2/pi) step / sigma holds
    # sigma^2 = v / (g (2 - g)), so sigma = (v + (2/pi) step^2) / (2 sqrt(2/pi) step)
    step, increment = 2 * PS, 5 * PS
    loop = noise.Loop(prop_s=step, integral_s=0.0, prop_latency=0)
    sigma, random_s, _, solved = noise.solve_sigma(loop, GRID, white_rate(increment))
    a = math.sqrt(2 / math.pi)
    assert solved
    assert ps(sigma) == pytest.approx(ps((increment ** 2 + a * a * step ** 2) / (2 * a * step)), rel=0.01)
    assert ps(sigma) == pytest.approx(8.63, rel=0.01)
    assert ps(random_s) == pytest.approx(ps(sigma), rel=0.01)
    doubled, _, _, _ = noise.solve_sigma(loop, GRID, white_rate(math.sqrt(2) * increment))
    assert ps(doubled) == pytest.approx(ps((2 * increment ** 2 + a * a * step ** 2) / (2 * a * step)), rel=0.01)


def test_limit_cycle_adds_in_quadrature():
    loop = noise.Loop(prop_s=2 * PS, integral_s=0.0, prop_latency=0)
    sigma, random_s, _, _ = noise.solve_sigma(loop, GRID, white_rate(1e-4 * PS), limit_s=3 * PS)
    assert ps(sigma) == pytest.approx(3, rel=0.01)
    sigma, random_s, _, _ = noise.solve_sigma(loop, GRID, white_rate(5 * PS), limit_s=4 * PS)
    assert ps(sigma) ** 2 == pytest.approx(ps(random_s) ** 2 + 16, rel=1e-4)
    assert ps(sigma) > 8.63 * 1.05


def test_sigma_beyond_the_detector_range_is_reported_unsolved():
    loop = noise.Loop(prop_s=2 * PS, integral_s=0.0, prop_latency=0)
    sigma, _, _, solved = noise.solve_sigma(loop, GRID, white_rate(2000 * PS))
    assert not solved
    assert sigma == pytest.approx(1 / (4 * noise.REFERENCE_HZ))


def test_limit_cycle_of_the_switch_alone():
    # bb 0,1,1,1,0,0 repeating: the error walks s/2, s, s/2, 0, -s/2, 0
    switch = 4 * PS
    loop = noise.Loop(prop_s=switch / 2, integral_s=0.0, prop_latency=1, integral_latency=2)
    expected = switch * math.sqrt((2 * 0.25 ** 2 + 2 * 0.75 ** 2 + 2 * 0.25 ** 2) / 6)
    assert ps(noise.limit_cycle(loop, switch, 0.0, 1 * PS, 0, 0.0)) == pytest.approx(ps(expected), rel=1e-3)
    early = noise.Loop(prop_s=switch / 2, integral_s=0.0, prop_latency=0, integral_latency=1)
    assert ps(noise.limit_cycle(early, switch, 0.0, 1 * PS, 0, 0.0)) == pytest.approx(1.0, rel=1e-3)


def test_recurrence_keeps_a_quiet_loop_within_its_limit_cycle():
    loop = noise.Loop(prop_s=2.5 * PS, integral_s=0.25 * PS, prop_latency=1, integral_latency=2)
    quiet = noise.recurrence(loop, 5 * PS, 0.0, 1 * PS, 1, 0.3, np.zeros(4096))
    assert np.ptp(quiet[1024:]) < 30 * PS
    increments = noise.timing_noise(GRID, white_rate(1 * PS), 2 ** 16, noise.REFERENCE_HZ, 1)
    assert ps(np.std(increments)) == pytest.approx(1, rel=0.02)


# ------------------------------------------------------------------------------
# Impulse sensitivity from a synthetic kicked run
# ------------------------------------------------------------------------------
PERIOD = 1.25e-9
STEP_SLOPE = -2e-3


def known_delay(node, phase):
    """Delay per charge (s/C) of the synthetic ring, signed."""
    if node == "vring":
        return -550.0
    shift = {"ring1": 0.0, "ring2": 1 / 3, "ring_out": 2 / 3}[node]
    return 700.0 * math.sin(2 * math.pi * (phase - shift)) - 200.0


def synthetic_run(path, swap=False):
    """wrdata table of a free ring and a kicked one whose lag steps by the known delays.

    70% of each delay appears at the kick and the rest over the next cycle, so
    the reading must wait for the ring to settle. After the current step the
    lag falls at STEP_SLOPE.
    """
    schedule = noise.kick_schedule(PERIOD)
    step_at, _, stop = noise.gain_times(schedule, PERIOD)
    time_s = np.arange(0, stop + 2 * PERIOD, 2e-12)
    lag = np.zeros_like(time_s)
    for kick in schedule:
        phase = (kick.time_s / PERIOD) % 1.0
        delay = known_delay(kick.node, phase) * noise.KICK_C
        after = np.clip((time_s - kick.time_s) / PERIOD, 0, 1)
        lag += delay * np.where(time_s >= kick.time_s, 0.7 + 0.3 * after, 0.0)
    lag += np.where(time_s > step_at, STEP_SLOPE * (time_s - step_at), 0.0)
    waves = {}
    for copy, shift in (("kicked", lag), ("free", 0.0)):
        angle = 2 * math.pi * (time_s - shift) / PERIOD
        waves[f"ring_out_{copy}"] = 0.45 + 0.4 * np.sin(angle)
        waves[f"ring1_{copy}"] = 0.45 + 0.4 * np.sin(angle - 2 * math.pi / 3)
        waves[f"ring2_{copy}"] = 0.45 + 0.4 * np.sin(angle + 2 * math.pi / 3)
        waves[f"vring_{copy}"] = np.full(time_s.shape, 0.9)
    if swap:
        for port in noise.TRACE_PORTS:
            waves[f"{port}_kicked"], waves[f"{port}_free"] = waves[f"{port}_free"], waves[f"{port}_kicked"]
    names = [vector[2:-1] for vector in noise.trace_vectors()]
    table = np.column_stack([time_s] + [waves[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + noise.trace_vectors()), comments="", fmt="%.12e")
    return schedule


def test_sensitivity_of_a_synthetic_kicked_ring(tmp_path):
    schedule = synthetic_run(tmp_path / "isf.txt")
    found = noise.read_isf(tmp_path / "isf.txt", schedule, PERIOD)
    for node in noise.KICK_NODES:
        samples = found["sensitivity"][node]
        assert len(samples) == noise.KICKS[node]
        for phase, delay in samples:
            assert delay == pytest.approx(known_delay(node, phase), abs=10.0)
    assert found["gain_hz_per_a"] == pytest.approx(-STEP_SLOPE / PERIOD / noise.GAIN_CURRENT_A, rel=0.01)
    assert ps(found["period_s"]) == pytest.approx(ps(PERIOD), rel=1e-6)
    assert found["vring_v"] == pytest.approx(0.9)
    assert len(found["phases"]) == noise.PHASES


def test_sensitivity_shows_a_swapped_sign(tmp_path):
    schedule = synthetic_run(tmp_path / "isf.txt", swap=True)
    found = noise.read_isf(tmp_path / "isf.txt", schedule, PERIOD)
    samples = found["sensitivity"]["ring1"]
    phase, delay = max(samples, key=lambda sample: abs(sample[1]))
    assert delay == pytest.approx(-known_delay("ring1", phase), abs=30.0)
    assert found["gain_hz_per_a"] < 0


def test_sensitivity_refuses_a_garbled_trace():
    with pytest.raises(MeasureError):
        noise.read_isf(CASES / "isf_garbled.txt", noise.kick_schedule(PERIOD), PERIOD)
    with pytest.raises(MeasureError):
        noise.read_isf(CASES / "no_such_trace.txt", noise.kick_schedule(PERIOD), PERIOD)


def test_lost_edge_fails():
    free = PERIOD * np.arange(40)
    kicked = np.delete(free, 20) + 1e-13
    with pytest.raises(BenchError):
        noise.paired_lag(free, kicked, PERIOD)


def test_ring_sensitivity_of_each_device():
    isf = {"ring1": [(0.0, 100.0), (0.5, 300.0), (0.75, 200.0)],
           "ring2": [(0.0, 1.0), (0.5, 1.0), (0.75, 1.0)],
           "ring_out": [(0.0, 1.0), (0.5, 1.0), (0.75, 1.0)],
           "vring": [(0.0, -50.0), (0.5, -50.0), (0.75, -50.0)]}
    found = noise.ring_sensitivity(isf, np.array([0.25, 0.5]))
    assert found[("n", "ring1")] == pytest.approx([-200.0, -300.0])
    assert found[("p", "ring1")] == pytest.approx([250.0, 350.0])


# ------------------------------------------------------------------------------
# ngspice noise tables
# ------------------------------------------------------------------------------
def test_noise_table_and_device_densities():
    freqs, columns = noise.read_noise_table(CASES / "supply_ok.txt")
    assert freqs == pytest.approx([1e3, 1e5, 1e7])
    devices = noise.device_densities(columns)
    assert sorted(devices) == ["m.xbias.xmn_diode.msky130_fd_pr__nfet_01v8",
                               "m.xcdac.xmband.msky130_fd_pr__pfet_01v8", "r.xbias.xres.r1"]
    total, flicker = devices["m.xbias.xmn_diode.msky130_fd_pr__nfet_01v8"]
    assert total == pytest.approx([2.5e-19, 1e-19, 9.016e-20], rel=1e-3)
    assert flicker == pytest.approx([1.6e-19, 1.6e-21, 1.6e-23], rel=1e-6)
    assert noise.classify("m.xbias.xmn_diode.msky130_fd_pr__nfet_01v8", {}) == "bias"
    assert noise.classify("m.xcdac.xmband.msky130_fd_pr__pfet_01v8", {}) == "band_mirror"
    assert noise.classify("m.xcdac.xmu_bit8.msky130_fd_pr__nfet_01v8", {}) == "coarse_dac"
    assert noise.classify("m.xlevel.xm1.msky130_fd_pr__nfet_01v8", {}) is None


@pytest.mark.parametrize("name", ["supply_garbled.txt", "supply_short_row.txt", "no_such_table.txt",
                                  "isf_garbled.txt"])
def test_missing_or_garbled_noise_table_fails(name):
    with pytest.raises(BenchError):
        noise.read_noise_table(CASES / name)


def test_supply_needs_every_source():
    table = noise.read_noise_table(CASES / "supply_ok.txt")
    with pytest.raises(BenchError):
        noise.supply_sources({"low": table, "high": table}, {})


# ------------------------------------------------------------------------------
# Netlist and logic
# ------------------------------------------------------------------------------
CORE = (ROOT / "analog" / "baton_dco_core.sp").read_text()


def test_ring_devices_and_sources_of_the_core():
    ring = noise.ring_devices(CORE)
    assert sorted((drain, kind) for _, drain, kind in ring) == sorted(
        (node, kind) for node in noise.RING_NODES for kind in "np")
    kinds = noise.core_sources(CORE)
    assert kinds["xring_src"] == "band_mirror"
    assert kinds["xprop0"] == "prop_source" and kinds["xprop_on"] == "prop_source"
    assert kinds["xcell0"] == "fine_dac" and kinds["xcopy_in"] == "fine_dac"
    assert kinds["xring_p1"] == "ring"
    copy = noise.ring_copy(ring[0][0], ring[0][1], ring[0][2], 5)
    assert copy.split()[0].endswith("_5") and " vss " not in copy


def test_ring_missing_a_device_fails():
    text = "\n".join(line for line in CORE.splitlines() if not line.startswith("xring_n2 "))
    with pytest.raises(BenchError):
        noise.ring_devices(text)


def cells_file(tmp_path, replace=None):
    """Every analog block in one file, as the bench's netlist, with an optional edit."""
    text = "\n".join(path.read_text() for path in sorted((ROOT / "analog").glob("baton_*.sp")))
    if replace:
        text = text.replace(*replace)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_chain_holds_the_noise_copy_of_the_core(tmp_path):
    setup = SimpleNamespace(vdd=1.8, netlist=cells_file(tmp_path))
    lines = noise.chain_lines(setup, 260, 493)
    cores = [line for line in lines if line.startswith("xcore ")]
    assert len(cores) == 1 and cores[0].endswith("ring1 ring2 vring baton_dco_core_noise")
    assert "v_band8 band8 0 dc 1.8" in lines and "v_band2 band2 0 dc 1.8" in lines
    assert "v_band0 band0 0 dc 0" in lines and not any(line.startswith(".ic") for line in lines)


def test_lock_gear_from_the_logic():
    gear = noise.lock_gear((ROOT / "rtl" / "baton_ctrl.sv").read_text(),
                           (ROOT / "rtl" / "baton_loop_filter.sv").read_text())
    assert gear == {"gear": 3, "prop_units": 1, "integral_lsb": 0.25, "fraction_bits": 2}


def test_lock_gear_refuses_garbled_logic():
    text = (ROOT / "rtl" / "baton_ctrl.sv").read_text()
    loop_filter = (ROOT / "rtl" / "baton_loop_filter.sv").read_text()
    with pytest.raises(BenchError):
        noise.lock_gear(text.replace("INTEGRAL_STEP", "INTEGRAL_STEPS"), loop_filter)
    with pytest.raises(BenchError):
        noise.lock_gear(text, loop_filter.replace("accumulator[11:2]", "accumulator"))


def test_band_and_fine_code_of_a_known_curve():
    # f = 1e7 (BASE_UNITS + code)^0.75
    freq = lambda code: 1e7 * (noise.BASE_UNITS + code) ** 0.75
    band, alpha = noise.band_estimate((220, 300), (freq(220), freq(300)), freq(257.2))
    assert band == 257 and alpha == pytest.approx(0.75)
    code, lsb = noise.fine_code((0, 512, 1023), (790e6, 800e6, 810e6), 805e6)
    assert code == pytest.approx(767.5) and lsb == pytest.approx(10e6 / 511)
    assert noise.fine_code((0, 512, 1023), (790e6, 800e6, 810e6), 811e6) == (None, None)
    with pytest.raises(BenchError):
        noise.fine_code((0, 512, 1023), (790e6, 780e6, 810e6), 805e6)


def test_resistor_noise_is_counted_under_its_block():
    freqs, columns = noise.read_noise_table(CASES / "supply_resistor.txt")
    devices = noise.device_densities(columns)
    assert sorted(devices) == ["m.xbias.xmn_diode.msky130_fd_pr__nfet_01v8", "r.xbias.xres_filter.x0.rbody"]
    total, flicker = devices["r.xbias.xres_filter.x0.rbody"]
    assert total == pytest.approx([9e-20] * 3)
    assert flicker == pytest.approx([0.0] * 3)
    assert noise.classify("r.xbias.xres_filter.x0.rbody", {}) == "bias"
    assert noise.resistor_key("onoise_r.xbias.xres.x0.rhead_thermal") == "r.xbias.xres.x0.rhead.thermal"


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------
def test_band_point_takes_the_measured_band_nearest_the_target():
    # band 259 reads 799.2 MHz at code 512, band 260 800.7 MHz; 800 MHz is nearer 260
    low = [780e6, 799.2e6, 818e6]
    high = [781.5e6, 800.7e6, 819.5e6]
    for curves in ({259: low, 260: high}, {260: high, 259: low}):
        point = noise.band_point(curves, 800e6, 0.7)
        assert point["band"] == 260
        assert point["fine"] < 512
    point = noise.band_point({259: low, 260: high}, 799.5e6, 0.7)
    assert point["band"] == 259 and point["fine"] > 512


def test_band_point_fails_outside_the_fine_range():
    with pytest.raises(BenchError):
        noise.band_point({259: [780e6, 799.2e6, 818e6]}, 830e6, 0.7)


# ------------------------------------------------------------------------------
# Proportional switch (design-review finding R26)
# ------------------------------------------------------------------------------
# 200 kHz held and 140 kHz toggled at 800 MHz: 5 ps held, 3.5 ps toggled, 1.5 ps lost at each rise
STATIC_HZ, TOGGLED_HZ = 200e3, 140e3


def known_switch():
    held, loss = noise.switch_units(STATIC_HZ, TOGGLED_HZ, 800e6)
    return held, loss, noise.switch_loop(held, loss, 0.2 * PS)


def test_switch_units_of_a_known_unit():
    held, loss, _ = known_switch()
    assert ps(held) == pytest.approx(5.0, rel=1e-9)
    assert ps(loss) == pytest.approx(1.5, rel=1e-9)


def test_switch_gain_is_half_the_held_unit_low_and_half_the_toggled_unit_at_25_mhz():
    _, _, loop = known_switch()
    low, nyquist = noise.proportional_gain(loop, [1.0, noise.REFERENCE_HZ / 2])
    assert ps(low) == pytest.approx(2.5, rel=1e-6)
    assert ps(nyquist) == pytest.approx(1.75, rel=1e-9)
    opened = noise.open_loop(loop, 1 / PS, [noise.REFERENCE_HZ / 2])[0]
    drive = noise.open_loop(noise.Loop(1.75 * PS, 0.2 * PS), 1 / PS, [noise.REFERENCE_HZ / 2])[0]
    assert abs(opened) == pytest.approx(abs(drive), rel=1e-9)


@pytest.mark.parametrize("difference_ps", [-0.375, 0.75, 0.1875])
def test_switch_gain_catches_a_swapped_sign_or_a_factor_of_two(difference_ps):
    _, _, loop = known_switch()
    wrong = noise.Loop(prop_s=loop.prop_s, integral_s=loop.integral_s, difference_s=difference_ps * PS)
    assert ps(noise.proportional_gain(wrong, [noise.REFERENCE_HZ / 2])[0]) != pytest.approx(1.75, rel=0.05)
    halved = noise.Loop(prop_s=loop.prop_s / 2, integral_s=loop.integral_s, difference_s=loop.difference_s)
    assert ps(noise.proportional_gain(halved, [1.0])[0]) != pytest.approx(2.5, rel=0.05)


@pytest.mark.parametrize("static, toggled, carrier", [(0.0, 1e5, 8e8), (2e5, -1e5, 8e8), (2e5, 1e5, 0.0),
                                                      (float("nan"), 1e5, 8e8)])
def test_switch_units_refuse_non_physical_figures(static, toggled, carrier):
    with pytest.raises(BenchError):
        noise.switch_units(static, toggled, carrier)


def test_switch_timing_loses_at_a_rise_only():
    held, loss, _ = known_switch()
    assert ps(noise.switch_timing(1, 0, held, loss)) == pytest.approx(3.5)
    assert ps(noise.switch_timing(1, 1, held, loss)) == pytest.approx(5.0)
    assert noise.switch_timing(0, 1, held, loss) == 0
    toggling = [noise.switch_timing(now, 1 - now, held, loss) for now in [0, 1] * 8]
    assert ps(np.mean(toggling)) == pytest.approx(ps(noise.switch_units(STATIC_HZ, TOGGLED_HZ, 800e6)[0]
                                                     - 1.5 * PS) / 2)


def test_recurrence_toggling_switch_gives_the_toggled_unit():
    # with no integral, the toggling duty holds lock at the toggled mean (held - loss) / 2
    held, loss, loop = known_switch()
    quiet = noise.recurrence(loop, held, loss, 1 * PS, 0, 0.0, np.zeros(4096))
    decisions = (quiet[1024:] > 0).astype(int)
    duty = np.mean(decisions)
    rises = np.mean(decisions[1:] * (1 - decisions[:-1]))
    assert ps(held * duty - loss * rises) == pytest.approx(1.75, abs=0.01)


def simulated_stability(loop, gain, steps=3000):
    """Stable when the linear recurrence's impulse response dies away."""
    lag = max(loop.prop_latency + 2, loop.integral_latency + 1) + 1
    errors, integral, drive = [0.0] * lag, 0.0, []
    x = 1.0
    for _ in range(steps):
        errors = [x] + errors[:-1]
        integral += gain * loop.integral_s * errors[loop.integral_latency]
        proportional = gain * ((loop.prop_s - loop.difference_s) * errors[loop.prop_latency]
                               + loop.difference_s * errors[loop.prop_latency + 1])
        x = x - proportional - integral
        drive.append(abs(x))
    return max(drive[-200:]) < 1e-3


@pytest.mark.parametrize("gain_per_ps", [0.05, 0.2, 0.35, 0.5, 0.8])
def test_stability_with_the_difference_term_matches_the_recurrence(gain_per_ps):
    _, _, loop = known_switch()
    assert noise.stable(loop, gain_per_ps / PS) == simulated_stability(loop, gain_per_ps / PS)


# ------------------------------------------------------------------------------
# Detector's own noise
# ------------------------------------------------------------------------------
BBPD = (ROOT / "analog" / "baton_bbpd.sp").read_text()


def test_detector_copy_keeps_the_arbiter_and_its_pin_loads():
    text, channel = noise.detector_copy(BBPD)
    names = sorted(line.split()[0] for line in channel)
    assert names == sorted(f"xm_{side}_{kind}" for side in ("ar", "br") for kind in ("pi", "pf", "ni", "nf"))
    kept = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert "xm_rb_n" in kept and "xm_gr_p" in kept and "xcapture" not in kept and "xm_d1_n" not in kept
    assert text.splitlines()[0].split()[2:] == ["vdd", "vss", "ref_clk", "div_clk", *noise.DETECTOR_NODES]


def test_detector_copy_refuses_a_missing_node_or_garbled_ports():
    lines = [line for line in BBPD.splitlines() if "stk_div" not in line]
    with pytest.raises(BenchError):
        noise.detector_copy("\n".join(lines))
    with pytest.raises(BenchError):
        noise.detector_copy(BBPD.replace(".subckt baton_bbpd vdd vss ref_clk div_clk",
                                         ".subckt baton_bbpd vdd vss div_clk ref_clk"))


def known_arbiter(node, index):
    """Timing per charge (s/C) of the synthetic arbiter: a hump on won_ref, a smaller one on stk_ref."""
    instant = noise.detector_instants()[index] - 120e-12
    scale = 7000.0 if node == "won_ref" else 3000.0
    return -scale * math.exp(-(instant / 60e-12) ** 2)


def arbiter_run(path, slope=-2e9, bend=0.0, mirror=1.0, swap=False):
    """wrdata table of the arbiter's copies whose decision at the read is linear in skew and charge."""
    copies = noise.detector_copies()
    time_s = np.linspace(0, noise.DETECTOR_START_S + noise.DETECTOR_READ_S + 25e-12, 400)
    ramp = np.clip((time_s - noise.DETECTOR_START_S) / (noise.DETECTOR_READ_S - 50e-12), 0, 1)
    columns = {}
    for pin in noise.DETECTOR_PINS:
        columns[f"v({pin}_base)"] = 1.71 * np.clip((time_s - noise.DETECTOR_START_S - 50e-12) / 150e-12, 0, 1)
    for node in noise.DETECTOR_NODES:
        columns[f"v({node}_base)"] = 1.71 - 0.8 * ramp
    for copy in copies:
        if copy.name == "base":
            value = 0.0
        elif not copy.node:
            value = slope * copy.skew_s + bend * abs(copy.skew_s) * abs(slope)
            value *= -1 if swap else 1
        elif copy.node in noise.DETECTOR_KICKED:
            value = slope * known_arbiter(copy.node, copy.index) * noise.DETECTOR_KICK_C
        else:
            twin = noise.DETECTOR_MIRROR[copy.node]
            value = -mirror * slope * known_arbiter(twin, copy.index) * noise.DETECTOR_KICK_C
        if copy.name != "base":
            columns[f"v(won_ref_{copy.name})"] = 0.85 + value / 2 * ramp
            columns[f"v(won_div_{copy.name})"] = 0.85 - value / 2 * ramp
    names = noise.detector_vectors(copies)
    np.savetxt(path, np.column_stack([time_s] + [columns[name] for name in names]),
               header=" ".join(["time"] + names), comments="", fmt="%.12e")


def test_arbiter_sensitivity_of_a_synthetic_run(tmp_path):
    arbiter_run(tmp_path / "detector.txt")
    found = noise.read_detector(tmp_path / "detector.txt", 1.71)
    for node in noise.DETECTOR_KICKED:
        expected = [known_arbiter(node, index) for index in range(noise.DETECTOR_KICKS)]
        assert found["sensitivity"][node] == pytest.approx(expected, rel=1e-6, abs=1e-3)
        twin = [key for key, value in noise.DETECTOR_MIRROR.items() if value == node][0]
        assert found["sensitivity"][twin] == pytest.approx([-value for value in expected], rel=1e-6, abs=1e-3)
    assert found["slope_v_per_s"] == pytest.approx(-2e9, rel=1e-6)
    assert found["mirror"] < 1e-6


def test_arbiter_sensitivity_shows_swapped_skew_copies(tmp_path):
    arbiter_run(tmp_path / "detector.txt", swap=True)
    found = noise.read_detector(tmp_path / "detector.txt", 1.71)
    index = noise.DETECTOR_KICKS // 2
    assert found["sensitivity"]["won_ref"][index] == pytest.approx(-known_arbiter("won_ref", index), rel=1e-6)


@pytest.mark.parametrize("options", [{"bend": 0.2}, {"mirror": 1.3}, {"slope": 0.0}])
def test_arbiter_sensitivity_refuses_a_bent_unmirrored_or_dead_run(tmp_path, options):
    arbiter_run(tmp_path / "detector.txt", **options)
    with pytest.raises(BenchError):
        noise.read_detector(tmp_path / "detector.txt", 1.71)


def test_arbiter_sensitivity_refuses_a_missing_or_garbled_trace(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_detector(tmp_path / "no_such_trace.txt", 1.71)
    arbiter_run(tmp_path / "detector.txt")
    lines = (tmp_path / "detector.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        noise.read_detector(tmp_path / "garbled.txt", 1.71)


def test_arbiter_kicks_must_cover_the_decision(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "DETECTOR_FIRST_S", 60e-12)
    arbiter_run(tmp_path / "detector.txt")
    with pytest.raises(BenchError):
        noise.read_detector(tmp_path / "detector.txt", 1.71)


def test_frozen_devices_hold_their_own_drain():
    _, channel = noise.detector_copy(BBPD)
    points = {node: np.array([0.1, 0.2]) for node in noise.DETECTOR_NODES + noise.DETECTOR_PINS}
    lines = noise.frozen_detector(channel, points, 1.71)
    devices = [line for line in lines if line.startswith("xfrozen_")]
    assert len(devices) == 2 * len(channel)
    senses = [line for line in lines if line.startswith("f_det_drain_")]
    assert len(senses) == len(devices) and all(line.split()[1:3] == ["0", "det_sense"] for line in senses)
    first = devices[0].split()
    assert first[1] == "det_drain_0_0" and first[2] == "det_ref_clk_0" and first[3:5] == ["det_vdd_held"] * 2
    with pytest.raises(BenchError):
        noise.frozen_detector([channel[0].replace(" ref_clk ", " late ")], points, 1.71)


def test_channel_sensitivity_of_each_device_end():
    _, channel = noise.detector_copy(BBPD)
    sensitivity = {"won_ref": np.array([2.0]), "stk_ref": np.array([0.5]),
                   "won_div": np.array([-2.0]), "stk_div": np.array([-0.5])}
    found = dict(zip([line.split()[0] for line in channel], noise.channel_sensitivity(channel, sensitivity)))
    assert found["xm_ar_pi"] == pytest.approx([-2.0])
    assert found["xm_ar_ni"] == pytest.approx([-1.5])
    assert found["xm_ar_nf"] == pytest.approx([-0.5])
    assert found["xm_br_ni"] == pytest.approx([1.5])


def frozen_table(path, white, flicker, devices=1, count=3):
    """A noise1 table of frozen arbiter copies with flat white and 1/f flicker densities."""
    freqs = np.array([1e2, 1e4, 1e6, 1e8])
    header = ["frequency", "frequency", "onoise_spectrum"]
    columns = [freqs, freqs, np.zeros(4)]
    for number in range(devices):
        for index in range(count):
            name = f"onoise.m.xfrozen_{number}_{index}.msky130_fd_pr__nfet_01v8"
            flick = flicker * 1e4 / freqs
            header += [name, name + ".1overf"]
            columns += [np.sqrt(white + flick), np.sqrt(flick)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="", fmt="%.12e")


def test_detector_density_of_known_noise(tmp_path):
    # white 4e-24 A^2/Hz through 5000 s/C over 3 kicks of 15 ps: (4e-24 / 2) 5000^2 45e-12 s^2
    frozen_table(tmp_path / "frozen.txt", 4e-24, 1e-22)
    freqs, columns = noise.read_noise_table(tmp_path / "frozen.txt")
    frozen = noise.frozen_noise(columns, 1, 3)
    assert frozen[0][0] == pytest.approx([4e-24] * 3, rel=1e-6)
    grid = np.array([1e2, 1e4, 1e6])
    white, density, flicker = noise.detector_density(grid, freqs, frozen, [np.full(3, 5000.0)], 15e-12)
    assert white == pytest.approx(2e-24 * 5000 ** 2 * 45e-12, rel=1e-6)
    assert flicker[1] == pytest.approx((5000 * 1e-11 * 45e-12) ** 2, rel=1e-6)
    assert density[2] == pytest.approx(2 * white / noise.REFERENCE_HZ + flicker[2], rel=1e-9)
    with pytest.raises(BenchError):
        noise.frozen_noise(columns, 2, 3)
    with pytest.raises(BenchError):
        noise.detector_density(grid, freqs, frozen, [np.full(2, 5000.0)], 15e-12)


def test_detector_noise_widens_sigma_by_its_closed_form():
    # a first-order loop with white detector noise v: sigma^2 = 2 v / (2 - g), g = sqrt(2/pi) step / sigma
    step, spread = 2 * PS, 5 * PS
    loop = noise.Loop(prop_s=step, integral_s=0.0, prop_latency=0)
    detector = np.full(GRID.shape, 2 * spread ** 2 / noise.REFERENCE_HZ)
    sigma, _, _, solved = noise.solve_sigma(loop, GRID, white_rate(1e-6 * PS), detector=detector)
    a = math.sqrt(2 / math.pi)
    assert solved
    assert ps(sigma) == pytest.approx(ps((a * step + math.sqrt(a * a * step ** 2 + 16 * spread ** 2)) / 4), rel=0.01)
    assert ps(sigma) == pytest.approx(5.41, rel=0.01)


def test_budget_passes_the_detector_low_and_the_dco_high():
    loop = noise.Loop(prop_s=2 * PS, integral_s=0.1 * PS)
    detector = np.full(GRID.shape, 1e-33)
    rates = {source: white_rate(0.2 * PS) for source in noise.DCO_SOURCES}
    result = noise.budget(loop, GRID, rates, 1 * PS, detector)
    low, high = np.searchsorted(GRID, 1e3), np.searchsorted(GRID, 20e6)
    assert result["densities"]["detector"][low] == pytest.approx(1e-33, rel=0.01)
    assert result["densities"]["detector"][high] < 0.5e-33
    free = rates["bias"] / (2 * math.pi * GRID) ** 2
    assert result["densities"]["bias"][low] < 0.01 * free[low]
    assert result["densities"]["bias"][high] == pytest.approx(free[high], rel=0.5)


def test_recurrence_takes_the_detector_noise_at_the_decision():
    _, _, loop = known_switch()
    quiet = noise.recurrence(loop, 5 * PS, 1.5 * PS, 1 * PS, 1, 0.3, np.zeros(4096))
    same = noise.recurrence(loop, 5 * PS, 1.5 * PS, 1 * PS, 1, 0.3, np.zeros(4096), np.zeros(4096))
    assert np.array_equal(quiet, same)
    noisy = noise.recurrence(loop, 5 * PS, 1.5 * PS, 1 * PS, 1, 0.3, np.zeros(4096),
                             noise.sampled_sequence(GRID, np.full(GRID.shape, 2 * (5 * PS) ** 2 / 50e6), 4096,
                                                    noise.REFERENCE_HZ, 2))
    assert np.std(noisy[1024:]) > 1.5 * np.std(quiet[1024:])
    with pytest.raises(BenchError):
        noise.recurrence(loop, 5 * PS, 1.5 * PS, 1 * PS, 1, 0.3, np.zeros(4096), np.zeros(100))


def test_sampled_sequence_of_a_white_density():
    sequence = noise.sampled_sequence(GRID, np.full(GRID.shape, 2 * (3 * PS) ** 2 / noise.REFERENCE_HZ), 2 ** 16,
                                      noise.REFERENCE_HZ, 5)
    assert ps(np.std(sequence)) == pytest.approx(3, rel=0.02)


# ------------------------------------------------------------------------------
# Filter on the band line and the bias pole
# ------------------------------------------------------------------------------
CHAIN = ["v_band0 band0 0 dc 0", "v_band_hold band_hold 0 dc 0", "xcdac vdda 0 ibias_n band_hold vband_p x"]


def test_chain_reads_the_noise_with_the_band_filter_in():
    assert noise.filter_in(CHAIN) == CHAIN
    with pytest.raises(BenchError):
        noise.filter_in([CHAIN[0], "v_band_hold band_hold 0 dc 1.71", CHAIN[2]])
    with pytest.raises(BenchError):
        noise.filter_in([CHAIN[0], CHAIN[2]])
    with pytest.raises(BenchError):
        noise.filter_in(CHAIN + [CHAIN[1]])


LIMIT = 3 * PS


def pole_case():
    loop = noise.Loop(prop_s=1 * PS, integral_s=0.1 * PS)
    flat = white_rate(0.05 * PS)
    rates = {source: flat for source in noise.DCO_SOURCES}
    rates["bias"] = white_rate(2 * PS) * (1e5 / GRID) ** 0.5
    return loop, rates, np.full(GRID.shape, 1e-36)


def test_bias_pole_prints_none_when_no_filter_is_needed():
    loop, rates, detector = pole_case()
    unfiltered = noise.budget(loop, GRID, rates, LIMIT, detector)["rj"]
    assert noise.bias_pole(loop, GRID, rates, LIMIT, detector, 1.01 * unfiltered) == ("met", None, None)


def test_bias_pole_meets_its_target():
    loop, rates, detector = pole_case()
    unfiltered = noise.budget(loop, GRID, rates, LIMIT, detector)["rj"]
    state, pole, repaired = noise.bias_pole(loop, GRID, rates, LIMIT, detector, 0.5 * unfiltered)
    assert state == "found" and noise.POLE_LOW_HZ < pole < noise.BAND_HIGH_HZ
    assert ps(repaired["rj"]) == pytest.approx(ps(0.5 * unfiltered), rel=0.02)
    state, pole, _ = noise.bias_pole(loop, GRID, rates, LIMIT, detector, 1e-3 * unfiltered)
    assert state == "short" and pole is None


# ------------------------------------------------------------------------------
# Plot table
# ------------------------------------------------------------------------------
def test_plot_reads_the_run_and_refuses_a_table_without_its_crossover(tmp_path):
    import plot_phase_noise
    rows = ["# noise bench, slow corner", "# crossover_hz = 1.77e+06", "# rj_ps = 8.79", "# rj_recurrence_ps = 10.1",
            "offset_hz,bias_dbc,detector_dbc,total_dbc,free_running_dbc", "10000,-103,-130,-102,-20",
            "1e+06,-107,-136,-95,-93"]
    (tmp_path / "run.csv").write_text("\n".join(rows) + "\n")
    notes, crossover, columns = plot_phase_noise.read_run(tmp_path / "run.csv")
    assert crossover == pytest.approx(1.77e6)
    assert notes["rj_recurrence_ps"] == "10.1" and columns["detector_dbc"] == [-130.0, -136.0]
    (tmp_path / "bare.csv").write_text("\n".join(rows[:1] + rows[2:]) + "\n")
    with pytest.raises(ValueError):
        plot_phase_noise.read_run(tmp_path / "bare.csv")


def test_recurrence_keeps_the_whole_jitter_when_the_noise_moves_the_limit_cycle():
    assert ps(noise.recurrence_bound(3.17 * PS, 3.28 * PS)) == pytest.approx(3.17)
    assert ps(noise.recurrence_bound(13.8 * PS, 2.6 * PS)) == pytest.approx(13.8)
    for total, quiet in ((0.0, 1 * PS), (float("nan"), 1 * PS), (1 * PS, -1 * PS)):
        with pytest.raises(BenchError):
            noise.recurrence_bound(total, quiet)
