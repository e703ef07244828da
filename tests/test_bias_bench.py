# ------------------------------------------------------------------------------
# test_bias_bench.py  Settling and bypass checks of the bias bench
# ------------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "bench" / "bias.sp"
STANDIN = ROOT / "tests" / "cases" / "bias_standin.sp"

# Known answer of the stand-in: a unit's error is gm/Id (10) times 0.6 V
# exp(-t / tau), which falls through 0.2% after tau ln(3000). After the 80 ns off
# time the line starts from 0.6 V exp(-80 ns / tau) instead of zero.
GM_ID      = 10.0
LINE_FINAL = 0.6
EN_RISE    = 55.025e-6
EN_FALL    = 110.00005e-6
EN_AGAIN   = 110.08005e-6
OFF_TIME   = EN_AGAIN - EN_FALL

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(tmp_path, line_tau=50e-9, open_after=30e-6, close_after=10e-9, open_again_after=30e-6,
        reset_time=40e-9, bumps=((0.0, 100e-6), (0.0, 101e-6)), standin=None, stop=None):
    """The bench with the kit and the blocks replaced by stand-ins; returns its printed figures."""
    (bump, bump_at), (bump2, bump2_at) = bumps
    case = (STANDIN.read_text() if standin is None else standin)
    (tmp_path / "standin.sp").write_text(case)
    lines = BENCH.read_text().splitlines()
    deck = [lines[0],
            f".param line_tau={line_tau:g} open_time={EN_RISE + open_after:.9g} "
            f"close_time={EN_FALL + close_after:.9g} open_again_time={EN_AGAIN + open_again_after:.9g} "
            f"reset_from={EN_FALL:.9g} reset_time={reset_time:g} "
            f"bump={bump:g} bump_at={bump_at:g} bump2={bump2:g} bump2_at={bump2_at:g}",
            ".include standin.sp"]
    for line in lines[1:]:
        if line.startswith((".lib", ".include")):
            continue
        if stop and line.startswith("tran "):
            line = f"tran 5n {stop}"
        deck.append(line)
    (tmp_path / "bias.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def error_volts(fraction):
    return fraction / GM_ID


def settling_ns(tau):
    return tau * 1e9 * math.log(GM_ID * LINE_FINAL / 0.002)


def settling_again_ns(tau):
    return tau * 1e9 * math.log(GM_ID * LINE_FINAL * (1 - math.exp(-OFF_TIME / tau)) / 0.002)


def test_settling_time_of_a_known_rc(tmp_path):
    figures = run(tmp_path, line_tau=50e-9)
    assert figures["gm_id"] == pytest.approx(GM_ID, rel=1e-3)
    assert figures["settle_ns"] == pytest.approx(settling_ns(50e-9), rel=0.02)
    assert figures["open_us"] == pytest.approx(30.0, abs=0.05)
    assert figures["settle_again_ns"] == pytest.approx(settling_again_ns(50e-9), rel=0.02)
    assert figures["open_again_us"] == pytest.approx(30.0, abs=0.05)
    assert figures["close_ns"] == pytest.approx(15.0, abs=1.0)
    assert figures["reset_ns"] == pytest.approx(0.99 * 40, abs=1.0)
    assert figures["timer_v"] == pytest.approx(1.8, abs=0.01)
    assert figures["settle_ok"] == 1 and figures["restart_ok"] == 1
    assert figures["startup_ok"] == 1 and figures["disable_ok"] == 1


def test_slow_line_misses_the_first_count(tmp_path):
    figures = run(tmp_path, line_tau=120e-9)
    assert figures["settle_ns"] == pytest.approx(settling_ns(120e-9), rel=0.02)
    assert figures["settle_again_ns"] == pytest.approx(settling_again_ns(120e-9), rel=0.02)
    assert figures["settle_ok"] == 0 and figures["restart_ok"] == 0 and figures["startup_ok"] == 0


# The first count opens 35 reference cycles (700 ns) after en rises
@pytest.mark.parametrize("tau, first_ok, again_ok", [(85e-9, 1, 1), (90e-9, 0, 1), (96e-9, 0, 0)])
def test_settling_deadline_is_700_ns(tmp_path, tau, first_ok, again_ok):
    figures = run(tmp_path, line_tau=tau)
    assert figures["settle_ns"] == pytest.approx(settling_ns(tau), rel=0.02)
    assert figures["settle_again_ns"] == pytest.approx(settling_again_ns(tau), rel=0.02)
    assert figures["settle_ok"] == first_ok and figures["restart_ok"] == again_ok
    assert figures["startup_ok"] == (first_ok and again_ok)


# The lock gear starts 43.36 us after en rises, so 43.38 us is late
@pytest.mark.parametrize("open_after", [20e-6, 43.38e-6, 44e-6])
def test_bypass_outside_its_window_fails(tmp_path, open_after):
    figures = run(tmp_path, open_after=open_after)
    assert figures["open_us"] == pytest.approx(open_after * 1e6, abs=0.01)
    assert figures["settle_ok"] == 0 and figures["startup_ok"] == 0


@pytest.mark.parametrize("open_again_after", [20e-6, 43.38e-6, 44e-6])
def test_bypass_outside_its_window_after_the_short_off_time_fails(tmp_path, open_again_after):
    figures = run(tmp_path, open_again_after=open_again_after)
    assert figures["open_again_us"] == pytest.approx(open_again_after * 1e6, abs=0.01)
    assert figures["settle_ok"] == 1
    assert figures["restart_ok"] == 0 and figures["startup_ok"] == 0


def test_bypass_closing_after_en_rises_fails(tmp_path):
    figures = run(tmp_path, close_after=100e-9)
    assert figures["close_ns"] == pytest.approx(105.0, abs=1.0)
    assert figures["restart_ok"] == 0 and figures["startup_ok"] == 0


def test_bypass_closed_before_the_short_off_time_fails(tmp_path):
    # The filter is not in when en falls, and the bypass has no closing edge to read
    figures = run(tmp_path, close_after=-3e-6)
    assert figures["restart_ok"] == 0 and figures["startup_ok"] == 0


def test_slow_timer_reset_is_reported(tmp_path):
    # The stand-in's bypass does not follow its timer, so only the figures move
    figures = run(tmp_path, reset_time=120e-9)
    assert figures["reset_ns"] == pytest.approx(0.99 * 120, abs=1.0)
    assert figures["timer_v"] == pytest.approx(1.8 * OFF_TIME / 120e-9, abs=0.02)


def test_small_late_step_passes(tmp_path):
    figures = run(tmp_path, bumps=((error_volts(0.0015), 90e-6), (0.0, 101e-6)))
    assert figures["line_error_pct"] == pytest.approx(0.15, rel=0.02)
    assert figures["settle_ok"] == 1


@pytest.mark.parametrize("bumps", [
    ((error_volts(0.001), 70e-6), (-error_volts(0.0025), 90e-6)),
    ((-error_volts(0.0025), 70e-6), (error_volts(0.001), 90e-6)),
])
def test_late_step_over_the_limit_fails_in_either_order(tmp_path, bumps):
    figures = run(tmp_path, bumps=bumps)
    assert figures["line_error_pct"] == pytest.approx(0.25, rel=0.02)
    assert figures["settle_ok"] == 0 and figures["startup_ok"] == 0


def test_short_run_fails(tmp_path):
    figures = run(tmp_path, stop="160u")
    assert figures["startup_ok"] == 0 and figures["settle_ok"] == 0 and figures["disable_ok"] == 0


def test_missing_bypass_node_fails(tmp_path):
    standin = "\n".join(line for line in STANDIN.read_text().splitlines() if not line.startswith("vhold"))
    figures = run(tmp_path, standin=standin)
    assert figures["startup_ok"] == 0 and figures["settle_ok"] == 0


def test_step_into_the_short_off_time_fails(tmp_path):
    figures = run(tmp_path, bumps=((-error_volts(0.0025), 107e-6), (0.0, 101e-6)))
    assert figures["line_error_pct"] == pytest.approx(0.25, rel=0.02)
    assert figures["settle_ok"] == 0 and figures["startup_ok"] == 0


def test_small_late_step_after_the_short_off_time_passes(tmp_path):
    figures = run(tmp_path, bumps=((error_volts(0.0015), 130e-6), (0.0, 101e-6)))
    assert figures["line_error_again_pct"] == pytest.approx(0.15, rel=0.02)
    assert figures["restart_ok"] == 1 and figures["startup_ok"] == 1


@pytest.mark.parametrize("bumps", [
    ((error_volts(0.001), 120e-6), (-error_volts(0.0025), 140e-6)),
    ((-error_volts(0.0025), 120e-6), (error_volts(0.001), 140e-6)),
])
def test_late_step_after_the_short_off_time_fails_in_either_order(tmp_path, bumps):
    figures = run(tmp_path, bumps=bumps)
    assert figures["line_error_again_pct"] == pytest.approx(0.25, rel=0.02)
    assert figures["settle_ok"] == 1
    assert figures["restart_ok"] == 0 and figures["startup_ok"] == 0


def test_step_held_to_the_end_fails(tmp_path):
    # The line never comes back inside the run, so only the worst error after the first count can catch it
    figures = run(tmp_path, bumps=((-error_volts(0.0025), 162e-6), (0.0, 101e-6)))
    assert figures["settle_again_ns"] < 700
    assert figures["line_error_again_pct"] == pytest.approx(0.25, rel=0.02)
    assert figures["restart_ok"] == 0 and figures["startup_ok"] == 0


def test_missing_timer_node_fails(tmp_path):
    standin = "\n".join(line for line in STANDIN.read_text().splitlines() if not line.startswith("vtimer"))
    figures = run(tmp_path, standin=standin)
    assert figures["startup_ok"] == 0 and figures["settle_ok"] == 0 and figures["restart_ok"] == 0
