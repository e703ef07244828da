# ------------------------------------------------------------------------------
# test_model.py  Known-answer tests of the loop model and its tables
# ------------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "scripts"))

import baton_model as model                                         # noqa: E402

CASE_BENCH = ROOT / "tests" / "cases" / "model_dco_tb.sv"
MODEL_FILES = [ROOT / "model" / name for name in model.MODEL_FILES if name != "baton_model_bench.sv"]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")

BAND = 376
F512 = 800e6
FRACTION = 7.75e-3


def known_tables(prop=FRACTION, kick_s=0.0, offset_s=0.0, fine=None, switch=None, release=None, closed=None):
    """A DCO with 800 MHz at band 376, fine 512, and a fine curve of +-2.4%."""
    return model.Tables(
        coarse=[(0, 330e6), (BAND, F512), (511, 1100e6)],
        fine=fine or [(BAND, 0, F512 * 0.976), (BAND, 512, F512), (BAND, 1023, F512 * 1.024)],
        prop=[(BAND, 1, prop / 31), (BAND, 31, prop)],
        divider=[(ratio, 4, 150e-12, ratio // 2) for ratio in range(8, 17)],
        offset_s=offset_s, kick_s=kick_s, switch=switch or [(0, 0.0)],
        release=release or [(BAND, 0.0, 20e-6)], closed=closed or [(BAND, 0.0)])


# one fine LSB of the known tables
KNOWN_LSB = F512 * 0.048 / 1023


def still_line(band):
    """Band-line rows with no release step and an immediate closed line."""
    return dict(release=[(band, 0.0, 20e-6)], closed=[(band, 0.0)])


# From code 480 to 560 the slope is a third of the curve's mean, so a preset
# error read in mean LSB would land a factor of three off.
LOCAL_LSB = 12.5e3
KINKED = [(BAND, 0, F512 * 0.976), (BAND, 480, F512 - 32 * LOCAL_LSB), (BAND, 512, F512),
          (BAND, 560, F512 + 48 * LOCAL_LSB), (BAND, 1023, F512 * 1.024)]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def case_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("case")
    image = folder / "case.vvp"
    command = ["iverilog", "-g2012", "-s", "model_dco_tb", "-o", str(image),
               *map(str, MODEL_FILES), str(CASE_BENCH)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return image


@pytest.fixture(scope="module")
def loop_image(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("loop"))


def run_case(image, tables_dir, **settings):
    args = ["vvp", "-n", str(image)]
    if tables_dir is not None:
        args.append(f"+tables={tables_dir}")
    args += [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(args, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def frequency(image, tables_dir, **settings):
    code, output = run_case(image, tables_dir, **settings)
    assert code == 0, output
    found = [line for line in output.splitlines() if line.startswith("frequency_hz")]
    assert found, output
    return float(found[0].split("=")[1])


# ------------------------------------------------------------------------------
# DCO known answers
# ------------------------------------------------------------------------------
def test_free_running_dco_counts_the_table_frequency(case_image, tmp_path):
    tables = model.write_tables(tmp_path / "tables", known_tables())
    code, output = run_case(case_image, tables, band=BAND, fine=512)
    assert code == 0, output
    rises = int([line for line in output.splitlines() if line.startswith("rises")][0].split("=")[1])
    assert rises in (800, 801)
    assert frequency(case_image, tables, band=BAND, fine=512) == pytest.approx(F512, rel=2e-5)


def test_fine_codes_follow_the_curve_and_the_lines(case_image, tmp_path):
    tables = model.write_tables(tmp_path / "tables", known_tables())
    assert frequency(case_image, tables, band=BAND, fine=1023) == pytest.approx(F512 * 1.024, rel=2e-5)
    assert frequency(case_image, tables, band=BAND, fine=256) == pytest.approx(F512 * 0.988, rel=2e-5)

    # one more cell fully on than the code says: 32 LSB more
    lsb = F512 * 0.024 / 511
    extra = frequency(case_image, tables, band=BAND, fine=600, extra_cell=30)
    assert extra - frequency(case_image, tables, band=BAND, fine=600) == pytest.approx(32 * lsb, rel=0.02)


def test_switch_adds_the_signed_proportional_step(case_image, tmp_path):
    tables = model.write_tables(tmp_path / "tables", known_tables())
    on = frequency(case_image, tables, band=BAND, fine=512, pgain=31, bb=1)
    off = frequency(case_image, tables, band=BAND, fine=512, pgain=31, bb=0)
    assert on / off - 1 == pytest.approx(FRACTION, rel=1e-3)
    one = frequency(case_image, tables, band=BAND, fine=512, pgain=1, bb=1)
    assert one / off - 1 == pytest.approx(FRACTION / 31, rel=0.02)

    swapped = model.write_tables(tmp_path / "swapped", known_tables(prop=-FRACTION))
    on = frequency(case_image, swapped, band=BAND, fine=512, pgain=31, bb=1)
    assert on / off - 1 == pytest.approx(-FRACTION, rel=1e-3)


def test_scale_plusarg_multiplies_every_frequency(case_image, tmp_path):
    tables = model.write_tables(tmp_path / "tables", known_tables())
    assert frequency(case_image, tables, band=BAND, fine=512, fscale=0.4) == pytest.approx(0.4 * F512, rel=2e-5)


@pytest.mark.parametrize("error_lsb", [2.0, -2.0])
def test_preset_error_is_read_on_the_fine_curve(case_image, tmp_path, error_lsb):
    tables = known_tables(fine=KINKED)
    folder = model.write_tables(tmp_path / "tables", tables)
    scale = model.preset_scale(tables, BAND, 530, error_lsb)
    assert model.fine_hz(tables, BAND, 530) == pytest.approx(F512 + 18 * LOCAL_LSB, rel=1e-9)
    moved = frequency(case_image, folder, band=BAND, fine=530, fscale=f"{scale:.12g}", window_ns=4000)
    still = frequency(case_image, folder, band=BAND, fine=530, window_ns=4000)
    assert moved - still == pytest.approx(error_lsb * LOCAL_LSB, rel=0.03)


@pytest.mark.parametrize("kick_up, kick_down", [(40e-12, -25e-12), (-30e-12, 10e-12)])
def test_handover_kick_follows_the_way_the_split_cell_moves(case_image, tmp_path, kick_up, kick_down):
    still = model.write_tables(tmp_path / "still", known_tables())
    kicked = model.write_tables(tmp_path / "kicked", known_tables(kick_s=(kick_up, kick_down)))
    for start, moved, kick in [(511, 512, kick_up), (512, 511, kick_down), (512, 513, 0.0), (560, 520, kick_down)]:
        edges = []
        for folder in (still, kicked):
            code, output = run_case(case_image, folder, band=BAND, fine=start, moved_fine=moved, move_ns=300,
                                    probe_ns=600, window_ns=1000)
            assert code == 0, output
            edges.append(float([line for line in output.splitlines() if line.startswith("edge_ps")][0].split("=")[1]))
        assert edges[1] - edges[0] == pytest.approx(kick * 1e12, abs=1.5), (start, moved)


def edge_after(image, folder, **settings):
    code, output = run_case(image, folder, **settings)
    assert code == 0, output
    return float([line for line in output.splitlines() if line.startswith("edge_ps")][0].split("=")[1])


@pytest.mark.parametrize("kick", [2.5e-12, -1.8e-12])
def test_switch_kick_delays_the_phase_at_a_rise_of_bb_only(case_image, tmp_path, kick):
    still = model.write_tables(tmp_path / "still", known_tables())
    kicked = model.write_tables(tmp_path / "kicked", known_tables(switch=[(BAND - 100, 3 * kick), (BAND, kick)]))
    # bb set high by the plusarg rises at time 0, so the run that falls later holds that one kick
    for start, moved, units, expected in [(0, 1, 1, kick), (1, 0, 1, kick), (0, 1, 4, 4 * kick), (0, 1, 0, 0.0)]:
        edges = [edge_after(case_image, folder, band=BAND, fine=512, pgain=units, bb=start, moved_bb=moved,
                            move_ns=300, probe_ns=600, window_ns=1000) for folder in (still, kicked)]
        assert edges[1] - edges[0] == pytest.approx(expected * 1e12, abs=1.0), (start, moved, units)


def test_switch_kick_is_linear_in_band_and_held_beyond(case_image, tmp_path):
    kicked = model.write_tables(tmp_path / "kicked", known_tables(switch=[(300, 6e-12), (400, 18e-12)]))
    still = model.write_tables(tmp_path / "still", known_tables())
    for band, expected in [(350, 12.0), (BAND, 15.12), (200, 6.0), (480, 18.0)]:
        edges = [edge_after(case_image, folder, band=band, fine=512, pgain=1, bb=0, moved_bb=1,
                            move_ns=300, probe_ns=600, window_ns=1000) for folder in (still, kicked)]
        assert edges[1] - edges[0] == pytest.approx(expected, abs=1.0), band


@pytest.mark.parametrize("kick", [1e-12, -1e-12])
def test_toggling_switch_gives_the_toggled_unit(case_image, tmp_path, kick):
    # bb changes every 20 ns, so one kick falls in every 40 ns and the mean is
    # the held unit less the kick's share, as prop_unit_lsb gives it.
    tables = model.Tables(**{**known_tables(switch=[(BAND, kick)]).__dict__, "prop": [(BAND, 1, FRACTION / 31)]})
    folder = model.write_tables(tmp_path / "tables", tables)
    off = frequency(case_image, folder, band=BAND, fine=512, pgain=1, bb=0, window_ns=4000)
    held = frequency(case_image, folder, band=BAND, fine=512, pgain=1, bb=1, window_ns=4000)
    toggled = frequency(case_image, folder, band=BAND, fine=512, pgain=1, toggle_ns=20, window_ns=4000)
    assert held - off == pytest.approx(F512 * FRACTION / 31, rel=0.01)
    unit = held - off - kick * F512 / 20e-9
    assert 2 * (toggled - off) == pytest.approx(unit, abs=2e3)
    assert model.prop_unit_lsb(tables, BAND) * model.lsb_hz(tables, BAND) == pytest.approx(unit, rel=1e-3)


def test_kick_tables_hold_both_ways(tmp_path):
    folder = model.write_tables(tmp_path / "pair", known_tables(kick_s=(3.5e-12, -1.9e-12)))
    assert (folder / "dco_handover.txt").read_text().splitlines()[-1] == "3.5000 -1.9000"
    folder = model.write_tables(tmp_path / "one", known_tables(kick_s=2e-12))
    assert (folder / "dco_handover.txt").read_text().splitlines()[-1] == "2.0000 2.0000"


def test_built_in_tables_run_without_the_plusarg(case_image):
    assert 300e6 < frequency(case_image, None, band=BAND, fine=512) < 1500e6
    assert frequency(case_image, None, band=BAND, fine=512, hold_fall_ns=50) > 300e6


# ------------------------------------------------------------------------------
# Band line
# ------------------------------------------------------------------------------
def decayed(tau_s, start_s, width_s):
    """Mean of exp(-t / tau) over a window from start_s."""
    return tau_s / width_s * (math.exp(-start_s / tau_s) - math.exp(-(start_s + width_s) / tau_s))


@pytest.mark.parametrize("step_lsb", [20.0, -12.0])
def test_release_step_slows_the_dco_and_decays_through_the_open_line(case_image, tmp_path, step_lsb):
    tau = 2e-6
    folder = model.write_tables(tmp_path / "tables", known_tables(release=[(BAND, step_lsb, tau)]))
    held = frequency(case_image, folder, band=BAND, fine=512, start_ns=100, window_ns=1000)
    for start_ns in (100, 2100):
        released = frequency(case_image, folder, band=BAND, fine=512, hold_fall_ns=50, start_ns=start_ns,
                             window_ns=1000)
        expected = -step_lsb * KNOWN_LSB * decayed(tau, (start_ns - 50) * 1e-9, 1e-6)
        assert released - held == pytest.approx(expected, rel=0.03), start_ns


def test_release_rows_are_linear_in_band(case_image, tmp_path):
    between = model.write_tables(tmp_path / "between", known_tables(release=[(300, 10.0, 2e-6), (500, 30.0, 4e-6)]))
    at_band = model.write_tables(tmp_path / "at_band", known_tables(release=[(BAND, 17.6, 2.76e-6)]))
    found = [frequency(case_image, folder, band=BAND, fine=512, hold_fall_ns=50, window_ns=1000)
             for folder in (between, at_band)]
    assert found[0] == pytest.approx(found[1], abs=1e3)
    tables = known_tables(release=[(300, 10.0, 2e-6), (500, 30.0, 4e-6)])
    assert model.release_at(tables, BAND) == pytest.approx((17.6, 2.76e-6))
    assert model.release_at(tables, 100) == pytest.approx((10.0, 2e-6))
    assert model.release_at(tables, 511) == pytest.approx((30.0, 4e-6))
    assert model.release_hz(tables, BAND) == pytest.approx(17.6 * KNOWN_LSB)


def test_line_returns_through_the_closed_line_when_band_hold_rises(case_image, tmp_path):
    tau = 200e-9
    folder = model.write_tables(tmp_path / "tables", known_tables(release=[(BAND, 40.0, 1e-3)],
                                                                  closed=[(BAND, tau)]))
    held = frequency(case_image, folder, band=BAND, fine=512, start_ns=1000, window_ns=400)
    released = frequency(case_image, folder, band=BAND, fine=512, hold_fall_ns=50, start_ns=1000, window_ns=400)
    early = frequency(case_image, folder, band=BAND, fine=512, hold_fall_ns=50, hold_rise_ns=900, start_ns=1000,
                      window_ns=400)
    late = frequency(case_image, folder, band=BAND, fine=512, hold_fall_ns=50, hold_rise_ns=900, start_ns=3000,
                     window_ns=400)
    assert released - held == pytest.approx(-40 * KNOWN_LSB, rel=0.01)
    assert early - held == pytest.approx(-40 * KNOWN_LSB * decayed(tau, 100e-9, 400e-9), rel=0.03)
    assert late - held == pytest.approx(0, abs=2e3)


def line_mean(f_from, f_to, tau_s, start_s, width_s, points=20001):
    """Mean frequency of a line moving in log frequency from f_from to f_to."""
    time_s = np.linspace(start_s, start_s + width_s, points)
    return float(np.mean(f_to * np.exp(np.log(f_from / f_to) * np.exp(-time_s / tau_s))))


def test_band_change_reaches_the_dco_through_the_closed_line(case_image, tmp_path):
    settings = dict(band=BAND, fine=512, moved_band=511, move_ns=50, start_ns=150, window_ns=400)
    instant = model.write_tables(tmp_path / "instant", known_tables())
    assert frequency(case_image, instant, **settings) == pytest.approx(1100e6, rel=1e-5)
    for closed, tau in [([(BAND, 200e-9)], 200e-9), ([(300, 100e-9), (450, 300e-9)], 300e-9)]:
        folder = model.write_tables(tmp_path / f"c{tau:g}", known_tables(closed=closed))
        expected = line_mean(F512, 1100e6, tau, 100e-9, 400e-9)
        assert frequency(case_image, folder, **settings) == pytest.approx(expected, rel=2e-3), closed

    # linear in band between listed bands: 200 ns at band 400
    between = model.write_tables(tmp_path / "between", known_tables(closed=[(300, 100e-9), (500, 300e-9)]))
    listed = model.write_tables(tmp_path / "listed", known_tables(closed=[(BAND, 200e-9)]))
    found = [frequency(case_image, folder, **{**settings, "moved_band": 400}) for folder in (between, listed)]
    assert found[0] == pytest.approx(found[1], rel=1e-5)


def test_release_left_decays_with_the_open_line():
    release = {"step_lsb": -0.4, "tau_s": 20e-6}
    assert model.release_left_lsb(release, 0.0) == pytest.approx(-0.4)
    assert model.release_left_lsb(release, 20e-6) == pytest.approx(-0.4 / math.e)
    for bad in ({"step_lsb": 0.2}, {"step_lsb": float("nan"), "tau_s": 20e-6}, {"step_lsb": 0.2, "tau_s": 0.0},
                {"step_lsb": "x", "tau_s": 20e-6}, None):
        with pytest.raises(model.ModelError):
            model.release_left_lsb(bad, 1e-6)


# ------------------------------------------------------------------------------
# Proportional path alone
# ------------------------------------------------------------------------------
def test_phase_returns_at_the_proportional_rate(case_image, tmp_path):
    # The DCO sits half a step below 400 MHz, so each cycle moves the divided
    # edge by half the step of a 20 ns period, towards the reference.
    base = 400e6 / (1 + FRACTION / 2)
    band = 100
    tables = model.Tables(coarse=[(band, base)], fine=[(band, 0, base * 0.976), (band, 512, base),
                                                       (band, 1023, base * 1.024)],
                          prop=[(band, 31, FRACTION)],
                          divider=[(8, 4, 150e-12, 4)], **still_line(band))
    folder = model.write_tables(tmp_path / "tables", tables)
    code, output = run_case(case_image, folder, band=band, fine=512, pgain=31, loop=1, window_ns=0,
                            cycles=160)
    assert code == 0, output
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("error")]
    errors = np.array([float(error) for _, error, _ in rows])
    expected = 20e3 * FRACTION / 2 / (1 + FRACTION / 2)
    assert errors[0] > 4000
    descent = -np.diff(errors[:20])
    assert descent.mean() == pytest.approx(expected, rel=0.03)
    assert np.abs(errors[-20:]).max() < 2 * expected


def test_detector_offset_moves_the_lock_point(case_image, tmp_path):
    base = 400e6 / (1 + FRACTION / 2)
    band = 100
    means = []
    for offset in (-40e-12, 40e-12):
        tables = model.Tables(coarse=[(band, base)], fine=[(band, 0, base * 0.976), (band, 1023, base * 1.024)],
                              prop=[(band, 31, FRACTION)], divider=[(8, 4, 150e-12, 4)], offset_s=offset,
                              **still_line(band))
        folder = model.write_tables(tmp_path / f"tables{offset:g}", tables)
        code, output = run_case(case_image, folder, band=band, fine=512, pgain=31, loop=1, window_ns=0,
                                cycles=220)
        assert code == 0, output
        errors = [float(line.split()[2]) for line in output.splitlines() if line.startswith("error")]
        means.append(np.mean(errors[-40:]))
    assert means[1] - means[0] == pytest.approx(80, abs=25)


# ------------------------------------------------------------------------------
# Loop around the logic
# ------------------------------------------------------------------------------
def test_settle_errors_start_from_the_given_error(loop_image, tmp_path):
    tables = known_tables()
    fine = model.fine_for(tables, BAND, 800e6)
    for start in (200e-12, -150e-12, 7e-9):
        errors = model.settle_errors(tmp_path, tables, BAND, fine, 16, start, 200, image=loop_image, release=None)
        assert len(errors) == 200
        assert errors[0] == pytest.approx(start, abs=2e-12)
        if abs(start) > 1e-9:
            continue
        assert abs(errors[-64:].mean()) < 15e-12
        assert np.ptp(errors[-64:]) < 40e-12


def mean_code(result, start, cycles=64):
    codes = result.column("fine_code")[result.column("cycle") >= start]
    return float(codes[-cycles:].mean())


def test_settle_run_takes_a_preset_error_off_the_integral(loop_image, tmp_path):
    # The loop must settle the preset error's codes below the preset, on the
    # curve's local slope, with the sign of the error.
    tables = known_tables(fine=KINKED)
    fine = model.fine_for(tables, BAND, 800e6)
    assert 490 < fine < 550
    codes = {}
    for error in (0.0, 2.0, -2.0):
        result, start = model.settle_run(tmp_path / f"e{error:+g}", tables, BAND, fine, 16, 0.0, 400,
                                         offset_lsb=error, image=loop_image, release=None)
        codes[error] = mean_code(result, start)
    assert codes[2.0] - codes[0.0] == pytest.approx(-2.0, abs=0.4)
    assert codes[-2.0] - codes[0.0] == pytest.approx(2.0, abs=0.4)


def test_settle_run_refuses_a_missing_start(loop_image, tmp_path):
    with pytest.raises(model.ModelError):
        model.settle_run(tmp_path, known_tables(), BAND, 512, 16, float("nan"), 100, image=loop_image,
                         release=None)
    with pytest.raises(model.ModelError):
        model.settle_run(tmp_path, known_tables(), BAND, 512, 16, 0.0, 100, offset_lsb=float("nan"),
                         image=loop_image, release=None)


@pytest.mark.parametrize("step", [3.0, -3.0])
def test_settle_run_carries_the_release_step(loop_image, tmp_path, step):
    # A line that rises at the release slows the DCO, so the integral settles
    # that many codes above the run without a step.
    tables = model.loop_tables(BAND, [(0, F512 * 0.976), (1023, F512 * 1.024)], 200e3, 150e-12)
    fine = model.fine_for(tables, BAND, 800e6)
    codes = {}
    for value in (0.0, step):
        result, start = model.settle_run(tmp_path / f"s{value:+g}", tables, BAND, fine, 16, 0.0, 400,
                                         image=loop_image, release={"step_lsb": value, "tau_s": 1e-3})
        codes[value] = mean_code(result, start)
    assert codes[step] - codes[0.0] == pytest.approx(step, abs=0.4)


def test_settle_run_needs_the_release(loop_image, tmp_path):
    tables = model.loop_tables(BAND, [(0, F512 * 0.976), (1023, F512 * 1.024)], 200e3, 150e-12)
    with pytest.raises(TypeError):
        model.settle_errors(tmp_path, tables, BAND, 512, 16, 0.0, 100, image=loop_image)
    with pytest.raises(model.ModelError):
        model.settle_errors(tmp_path, tables, BAND, 512, 16, 0.0, 100, image=loop_image, release=None)
    with pytest.raises(model.ModelError):
        model.settle_errors(tmp_path, tables, BAND, 512, 16, 0.0, 100, image=loop_image,
                            release={"step_lsb": 0.2, "tau_s": -1.0})
    folder = model.write_tables(tmp_path / "tables", known_tables())
    with pytest.raises(model.ModelError):
        model.settle_errors(tmp_path, folder, BAND, 512, 16, 0.0, 100, image=loop_image,
                            release={"step_lsb": 0.2, "tau_s": 20e-6})


def test_automatic_mode_locks_and_a_swapped_switch_does_not(loop_image, tmp_path):
    good = model.write_tables(tmp_path / "good", known_tables())
    result = model.run(loop_image, tmp_path, "good", good, ratio=16, manual=0, prop_q=21,
                       cycles=3000, lock_tail=16)
    assert 0 < result.locked_cycle < 2500

    swapped = model.write_tables(tmp_path / "swapped", known_tables(prop=-FRACTION))
    result = model.run(loop_image, tmp_path, "swapped", swapped, ratio=16, manual=0, prop_q=21,
                       cycles=3000, lock_tail=16)
    assert result.locked_cycle < 0


def test_automatic_mode_takes_the_release_step_at_the_first_cycle_of_gear_0(loop_image, tmp_path):
    # The proportional path comes on at RESTART, 16 cycles before gear 0.
    runs = []
    for step in (0.0, 40.0):
        folder = model.write_tables(tmp_path / f"r{step:g}", known_tables(release=[(BAND, step, 1e-3)]))
        runs.append(model.run(loop_image, tmp_path, f"release{step:g}", folder, ratio=16, manual=0, prop_q=21,
                              cycles=1400))
    still, released = runs
    moved = np.flatnonzero(still.column("mean_hz") != released.column("mean_hz"))
    assert len(moved)
    first = moved[0]
    restart = np.flatnonzero(still.column("pgain") == 31)[0]
    assert first - restart == 16
    drop = released.column("mean_hz")[first] - still.column("mean_hz")[first]
    assert drop == pytest.approx(-40 * KNOWN_LSB, rel=0.01)


# ------------------------------------------------------------------------------
# Tables that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, text", [
    ("dco_coarse.txt", None),
    ("dco_fine.txt", None),
    ("dco_prop.txt", None),
    ("divider.txt", None),
    ("bbpd.txt", None),
    ("dco_handover.txt", None),
    ("dco_switch.txt", None),
    ("dco_coarse.txt", "0 330e6\n511 abc\n"),
    ("dco_coarse.txt", "0 330e6\n511\n"),
    ("dco_coarse.txt", "511 1100e6\n0 330e6\n"),
    ("dco_coarse.txt", "0 -330e6\n511 1100e6\n"),
    ("dco_coarse.txt", "# empty\n"),
    ("dco_fine.txt", "376 0 780e6\n"),
    ("dco_fine.txt", "376 0 780e6 1\n376 1023 820e6\n"),
    ("dco_prop.txt", "376 40 0.01\n"),
    ("dco_handover.txt", "1 1\n2 2\n"),
    ("dco_handover.txt", "3\n"),
    ("dco_handover.txt", "3 2000\n"),
    ("dco_switch.txt", "300 1\n200 1\n"),
    ("dco_switch.txt", "300 5000\n"),
    ("dco_switch.txt", "300\n"),
    ("dco_switch.txt", "# empty\n"),
    ("dco_release.txt", None),
    ("dco_closed.txt", None),
    ("dco_release.txt", "376 0.2\n"),
    ("dco_release.txt", "376 0.2 -20\n"),
    ("dco_release.txt", "376 0.2 20000\n"),
    ("dco_release.txt", "376 500 20\n"),
    ("dco_release.txt", "376 0.2 nan\n"),
    ("dco_release.txt", "300 0.2 20\n200 0.1 20\n"),
    ("dco_release.txt", "376 0.2 20 4\n"),
    ("dco_release.txt", "# empty\n"),
    ("dco_closed.txt", "376\n"),
    ("dco_closed.txt", "376 -5\n"),
    ("dco_closed.txt", "376 abc\n"),
    ("dco_closed.txt", "300 40\n200 50\n"),
    ("dco_closed.txt", "600 40\n"),
    ("dco_closed.txt", "# empty\n"),
    ("divider.txt", "16 4 150 8\n16 4 150 8\n"),
    ("divider.txt", "8 4 150 4\n"),
    ("divider.txt", "16 four 150 8\n"),
    ("bbpd.txt", "5 6\n"),
])
def test_missing_or_garbled_table_fails(loop_image, tmp_path, name, text):
    folder = model.write_tables(tmp_path / "tables", known_tables())
    if text is None:
        (folder / name).unlink()
    else:
        (folder / name).write_text(text)
    with pytest.raises(model.ModelError):
        model.run(loop_image, tmp_path, "bad", folder, ratio=16, manual=1, band=BAND, fine=512, cycles=80)


@pytest.mark.parametrize("change", [
    dict(coarse=[]),
    dict(fine=[(BAND, 0, float("nan")), (BAND, 1023, 8e8)]),
    dict(coarse=[(0, -1.0)]),
    dict(divider=[(17, 4, 150e-12, 8)]),
    dict(divider=[(16, 4, 150e-12, 16)]),
    dict(offset_s=float("inf")),
    dict(kick_s=(1e-12, float("nan"))),
    dict(kick_s=("up", 1e-12)),
    dict(kick_s=2e-9),
    dict(switch=[]),
    dict(switch=[(0, float("nan"))]),
    dict(switch=[(300, 1e-12), (200, 1e-12)]),
    dict(switch=[(600, 1e-12)]),
    dict(switch=[(300, 2e-9)]),
    dict(release=[]),
    dict(closed=[]),
    dict(release=[(BAND, float("nan"), 20e-6)]),
    dict(release=[(BAND, 0.2)]),
    dict(release=[(BAND, 500.0, 20e-6)]),
    dict(release=[(BAND, 0.2, -1e-6)]),
    dict(release=[(300, 0.2, 20e-6), (200, 0.2, 20e-6)]),
    dict(closed=[(BAND, -1e-9)]),
    dict(closed=[(BAND, 1e-3)]),
    dict(closed=[(600, 40e-9)]),
])
def test_garbled_tables_are_refused_before_writing(tmp_path, change):
    tables = model.Tables(**{**known_tables().__dict__, **change})
    with pytest.raises(model.ModelError):
        model.write_tables(tmp_path, tables)


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("# header\n0 1.0 1 0 512 1 376 0 0\n")
    with pytest.raises(model.ModelError):
        model.read_log(path)
    path.write_text("# header\n")
    with pytest.raises(model.ModelError):
        model.read_log(path)


def test_loop_tables_take_off_half_the_toggled_step():
    tables = model.loop_tables(300, [(0, 781e6), (1023, 819e6)], 200e3, 150e-12)
    assert tables.fine[0][2] == pytest.approx(781e6 - 100e3)
    centre = 781e6 + 38e6 * 512 / 1023 - 100e3
    assert tables.coarse == [(300, pytest.approx(centre))]
    assert tables.prop[0][2] == pytest.approx(200e3 / centre)
    assert tables.divider == [(16, 4, 150e-12, 8.0)]
    assert tables.switch == [(300, 0.0)]
    assert tables.closed == [(300, 0.0)] and tables.release == []
    with pytest.raises(model.ModelError):
        model.write_tables(Path("/nonexistent"), tables)
    with pytest.raises(model.ModelError):
        model.loop_tables(300, [(0, 781e6)], 200e3, 150e-12)


@pytest.mark.parametrize("static, toggled", [(220e3, 180e3), (180e3, 220e3)])
def test_loop_tables_hold_the_static_unit_and_kick_to_the_toggled_one(static, toggled):
    tables = model.loop_tables(300, [(0, 781e6), (1023, 819e6)], toggled, 150e-12, static_hz=static)
    centre = 781e6 + 38e6 * 512 / 1023 - toggled / 2
    assert tables.fine[0][2] == pytest.approx(781e6 - toggled / 2)
    assert tables.prop[0][2] == pytest.approx(static / centre)
    assert tables.switch == [(300, pytest.approx((static - toggled) * 20e-9 / centre))]
    unit = model.prop_unit_lsb(tables, 300) * model.lsb_hz(tables, 300)
    assert unit == pytest.approx(toggled, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.loop_tables(300, [(0, 781e6), (1023, 819e6)], toggled, 150e-12, static_hz=float("nan"))


def test_toggled_unit_is_read_per_unit_from_the_largest_gain():
    # the kick is one unit's, linear in units as the step is
    tables = known_tables(switch=[(BAND, 1e-12)])
    unit = model.prop_unit_lsb(tables, BAND) * model.lsb_hz(tables, BAND)
    assert unit == pytest.approx(F512 * FRACTION / 31 - 1e-12 * F512 / 20e-9, rel=1e-6)


def test_switch_kick_known_answer():
    assert model.switch_kick_s(200e3, 180e3, 800e6) == pytest.approx(0.5e-12)
    assert model.switch_kick_s(180e3, 200e3, 800e6) == pytest.approx(-0.5e-12)
    with pytest.raises(model.ModelError):
        model.switch_kick_s(200e3, 180e3, 0.0)


def test_logged_mean_takes_the_switch_kick(loop_image, tmp_path):
    # The preset holds the fine code for the first cycles of the lock gear, so
    # the two runs differ there by the kick's share of a switch toggling at 50 MHz.
    means = []
    for kick in (0.0, 2e-12):
        folder = model.write_tables(tmp_path / f"t{kick:g}", known_tables(switch=[(BAND, kick)]))
        result = model.run(loop_image, tmp_path, f"mean{kick:g}", folder, ratio=16, manual=1, band=BAND,
                           fine=512, cycles=24)
        assert result.column("pgain")[20] == 1 and result.column("fine_code")[20] == 512
        means.append(result.column("mean_hz")[20])
    assert means[0] - means[1] == pytest.approx(2e-12 * F512 / 40e-9, rel=0.01)
