# ------------------------------------------------------------------------------
# test_bias_bench.py  Start-up and settling checks of the bias bench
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
# exp(-t / tau) after en rises, which falls through 0.2% after tau ln(3000).
GM_ID      = 10.0
LINE_FINAL = 0.6

# The probe's twelve square-law units at 0.2 V overdrive carry 6 uA, a tenth of the output
OUTPUT_UA  = 10 * 12 * 25e-6 / 2 * 0.2 ** 2 * 1e6

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(tmp_path, line_tau=50e-9, park=0.0, off_current=0.0, bumps=((0.0, 25e-6), (0.0, 26e-6)),
        standin=None, stop=None):
    """The bench with the kit and the blocks replaced by stand-ins; returns its printed figures."""
    (bump, bump_at), (bump2, bump2_at) = bumps
    (tmp_path / "standin.sp").write_text(STANDIN.read_text() if standin is None else standin)
    lines = BENCH.read_text().splitlines()
    deck = [lines[0],
            f".param line_tau={line_tau:g} park={park:g} off_current={off_current:g} "
            f"bump={bump:g} bump_at={bump_at:g} bump2={bump2:g} bump2_at={bump2_at:g}",
            ".include standin.sp"]
    for line in lines[1:]:
        if line.startswith((".lib", ".include")):
            continue
        if stop and line.startswith("tran "):
            line = f"tran 1n {stop}"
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


def settling_ns(tau, park=0.0):
    return tau * 1e9 * math.log(GM_ID * (LINE_FINAL - park) / 0.002)


def test_settling_time_of_a_known_rc(tmp_path):
    figures = run(tmp_path, line_tau=50e-9)
    assert figures["gm_id"] == pytest.approx(GM_ID, rel=1e-3)
    assert figures["settle_ns"] == pytest.approx(settling_ns(50e-9), rel=0.02)
    assert figures["ibias_ua"] == pytest.approx(OUTPUT_UA, rel=0.01)
    assert figures["line_off_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["settle_ok"] == 1 and figures["startup_ok"] == 1 and figures["disable_ok"] == 1


# The sequencer's SETTLE wait is 32 reference cycles, 640 ns
@pytest.mark.parametrize("tau, ok", [(76e-9, 1), (84e-9, 0), (160e-9, 0)])
def test_settling_deadline_is_640_ns(tmp_path, tau, ok):
    figures = run(tmp_path, line_tau=tau)
    assert figures["settle_ns"] == pytest.approx(settling_ns(tau), rel=0.02)
    assert figures["settle_ok"] == ok and figures["startup_ok"] == ok


def test_line_not_parked_at_zero_fails(tmp_path):
    # The restart must start from 0 V; a line held at 50 mV starts nearer and settles sooner
    figures = run(tmp_path, park=0.05)
    assert figures["line_off_mv"] == pytest.approx(50.0, rel=0.01)
    assert figures["settle_ns"] == pytest.approx(settling_ns(50e-9, 0.05), rel=0.02)
    assert figures["settle_ok"] == 1 and figures["startup_ok"] == 0


def test_current_while_disabled_fails(tmp_path):
    figures = run(tmp_path, off_current=0.2e-6)
    assert figures["off_ua"] == pytest.approx(0.2, rel=0.01)
    assert figures["disable_ok"] == 0 and figures["startup_ok"] == 1


def test_small_late_step_passes(tmp_path):
    figures = run(tmp_path, bumps=((error_volts(0.0015), 24e-6), (0.0, 26e-6)))
    assert figures["line_error_pct"] == pytest.approx(0.15, rel=0.02)
    assert figures["settle_ok"] == 1 and figures["startup_ok"] == 1


@pytest.mark.parametrize("bumps", [
    ((error_volts(0.001), 22e-6), (-error_volts(0.0025), 25e-6)),
    ((-error_volts(0.0025), 22e-6), (error_volts(0.001), 25e-6)),
])
def test_late_step_over_the_limit_fails_in_either_order(tmp_path, bumps):
    figures = run(tmp_path, bumps=bumps)
    assert figures["line_error_pct"] == pytest.approx(0.25, rel=0.02)
    assert figures["settle_ok"] == 0 and figures["startup_ok"] == 0


def test_step_held_to_the_end_fails(tmp_path):
    # The line never comes back inside the run, so only the largest later error catches it
    figures = run(tmp_path, bumps=((-error_volts(0.0025), 28.5e-6), (0.0, 26e-6)))
    assert figures["line_error_pct"] == pytest.approx(0.25, rel=0.02)
    assert figures["settle_ok"] == 0 and figures["startup_ok"] == 0


def test_short_run_fails(tmp_path):
    figures = run(tmp_path, stop="29u")
    assert figures["startup_ok"] == 0 and figures["settle_ok"] == 0 and figures["disable_ok"] == 0


def test_missing_start_up_node_fails(tmp_path):
    standin = "\n".join(line for line in STANDIN.read_text().splitlines() if not line.startswith("vkick"))
    figures = run(tmp_path, standin=standin)
    assert figures["startup_ok"] == 0 and figures["disable_ok"] == 0
