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
    assert ps(noise.limit_cycle(loop, switch, 1 * PS, 0, 0.0)) == pytest.approx(ps(expected), rel=1e-3)
    early = noise.Loop(prop_s=switch / 2, integral_s=0.0, prop_latency=0, integral_latency=1)
    assert ps(noise.limit_cycle(early, switch, 1 * PS, 0, 0.0)) == pytest.approx(1.0, rel=1e-3)


def test_recurrence_keeps_a_quiet_loop_within_its_limit_cycle():
    loop = noise.Loop(prop_s=2.5 * PS, integral_s=0.25 * PS, prop_latency=1, integral_latency=2)
    quiet = noise.recurrence(loop, 5 * PS, 1 * PS, 1, 0.3, np.zeros(4096))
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


def test_chain_holds_the_noise_copy_of_the_core():
    setup = SimpleNamespace(vdd=1.8)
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
    # f = 1e7 (78 + code)^0.75
    freq = lambda code: 1e7 * (78 + code) ** 0.75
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
