# ------------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the waveform measurements
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import baton_measure as measure                                     # noqa: E402
from baton_measure import MeasureError                              # noqa: E402

CASES     = ROOT / "tests" / "cases"
F_REF     = 50e6
T_REF     = 1 / F_REF
F_DCO     = 800e6
T_DCO     = 1 / F_DCO
PS        = 1e-12


def bessel_j(order, x, terms=20):
    return sum((-1) ** m / (math.factorial(m) * math.factorial(m + order)) * (x / 2) ** (2 * m + order)
               for m in range(terms))


def write_wrdata(path, header, rows):
    lines = [" " + "".join(f"{name:<16}" for name in header)]
    lines += [" " + "".join(f"{value: .8e}  " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# --- wrdata reader ------------------------------------------------------------

def test_read_wrdata_well_formed(tmp_path):
    time = np.linspace(0, 4e-9, 9)
    path = tmp_path / "out.txt"
    write_wrdata(path, ["time", "v(ring_out)", "v(dco_clk)"],
                 np.column_stack([time, 0.1 * np.arange(9), -0.2 * np.arange(9)]))

    t, data = measure.read_wrdata(path, ["v(dco_clk)", "V(RING_OUT)"])
    assert np.allclose(t, time, rtol=0, atol=1e-20)
    assert np.allclose(data["v(dco_clk)"], -0.2 * np.arange(9))
    assert np.allclose(data["V(RING_OUT)"], 0.1 * np.arange(9))


def test_read_wrdata_ngspice_output():
    t, data = measure.read_wrdata(CASES / "wrdata_rc.txt", ["v(a)", "v(b)"])
    assert t[0] == 0 and t[-1] == pytest.approx(8e-9)
    assert measure.crossings(t, data["v(a)"], 0.5) == pytest.approx([1.05e-9], abs=1 * PS)
    assert measure.crossings(t, data["v(a)"], 0.5, "fall") == pytest.approx([6.15e-9], abs=1 * PS)
    assert data["v(b)"].max() == pytest.approx(0.9937, abs=1e-3)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "out.txt"
    write_wrdata(path, ["time", "v(a)"], [[0, 0], [1e-9, 1]])
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("bad_line", [
    " 2.0e-09  abc  0.5",
    " 2.0e-09  0.5",
    " 2.0e-09  nan  0.5",
    " 0.5e-09  0.5  0.5",
])
def test_read_wrdata_garbled_line(tmp_path, bad_line):
    path = tmp_path / "out.txt"
    write_wrdata(path, ["time", "v(a)", "v(b)"], [[0, 0, 0], [1e-9, 1, 1]])
    path.write_text(path.read_text() + bad_line + "\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_needs_header_and_rows(tmp_path):
    path = tmp_path / "out.txt"
    write_wrdata(path, ["time", "v(a)"], [[0, 0]])
    with pytest.raises(MeasureError, match="rows"):
        measure.read_wrdata(path, ["v(a)"])

    path.write_text(" 0.0e+00  0.0e+00\n 1.0e-09  1.0e+00\n")
    with pytest.raises(MeasureError, match="time"):
        measure.read_wrdata(path, ["v(a)"])


# --- Edges and frequency ------------------------------------------------------

def test_crossings_sine_rise_and_fall():
    frequency, phase = 100e6, 0.3
    t = np.arange(0, 50e-9, 5 * PS)
    v = np.sin(2 * np.pi * frequency * t + phase)

    def expected(angle):
        times = (angle - phase + 2 * np.pi * np.arange(-1, 7)) / (2 * np.pi * frequency)
        return times[(times > t[0]) & (times < t[-1])]

    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx(expected(np.pi / 6), abs=0.1 * PS)
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx(expected(5 * np.pi / 6), abs=0.1 * PS)
    assert measure.crossings(t, v, 0.5) == pytest.approx(expected(np.pi / 6), abs=0.1 * PS)


def test_crossings_rejects_unknown_edge():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.crossings(t, t, 0.5e-9, "rising")


def test_frequency_square_wave():
    t = np.arange(0, 200e-9, 17 * PS)
    v = 0.9 + 0.9 * np.clip(5 * np.sin(2 * np.pi * F_DCO * t), -1, 1)

    assert measure.frequency(t, v, 0.9, 10e-9, 190e-9) == pytest.approx(F_DCO, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.9, 10e-9, 250e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.9, 10e-9, 11e-9)


# --- Jitter -------------------------------------------------------------------

def test_tie_ideal_clock():
    edges = 3e-9 + T_DCO * np.arange(257)
    pp, period = measure.tie_pp(edges)
    assert pp < 1e-3 * PS
    assert period == pytest.approx(T_DCO, rel=1e-12)


def test_tie_alternating_error():
    count = np.arange(257)
    edges = 3e-9 + T_DCO * count + 10 * PS * (-1.0) ** count
    pp, period = measure.tie_pp(edges)
    assert pp == pytest.approx(20 * PS, abs=0.01 * PS)
    assert period == pytest.approx(T_DCO, rel=1e-9)


def test_tie_removes_frequency_offset():
    count = np.arange(257)
    edges = 3e-9 + (T_DCO + 1 * PS) * count
    pp, period = measure.tie_pp(edges)
    assert pp < 1e-3 * PS
    assert period == pytest.approx(T_DCO + 1 * PS, rel=1e-9)

    pp, _ = measure.tie_pp(edges + 10 * PS * (-1.0) ** count)
    assert pp == pytest.approx(20 * PS, abs=0.01 * PS)


def test_tie_window():
    count = np.arange(257)
    edges = 3e-9 + T_DCO * count
    edges[:4] += 50 * PS
    pp, _ = measure.tie_pp(edges, start=edges[4], stop=edges[-1])
    assert pp < 1e-3 * PS
    with pytest.raises(MeasureError):
        measure.tie_pp(edges, start=edges[-2])


def test_tie_ideal_period_keeps_a_frequency_error():
    count = np.arange(257)
    edges = 3e-9 + (T_DCO + 0.1 * PS) * count
    assert measure.tie_pp_ideal(edges, T_DCO) == pytest.approx(25.6 * PS, rel=1e-6)
    assert measure.tie_pp_ideal(edges, T_DCO + 0.1 * PS) < 1e-3 * PS
    assert measure.tie_pp(edges)[0] < 1e-3 * PS


def test_tie_ideal_period_of_an_alternating_error():
    count = np.arange(257)
    edges = 3e-9 + T_DCO * count + 10 * PS * (-1.0) ** count
    assert measure.tie_pp_ideal(edges, T_DCO) == pytest.approx(20 * PS, abs=0.01 * PS)
    assert measure.tie_pp_ideal(edges, T_DCO, start=edges[10], stop=edges[12]) == pytest.approx(20 * PS, abs=0.01 * PS)


def test_tie_ideal_period_refuses_bad_input():
    edges = 3e-9 + T_DCO * np.arange(20)
    with pytest.raises(MeasureError):
        measure.tie_pp_ideal(edges[:2], T_DCO)
    with pytest.raises(MeasureError):
        measure.tie_pp_ideal(edges, 0.0)
    with pytest.raises(MeasureError):
        measure.tie_pp_ideal(edges[::-1], T_DCO)
    with pytest.raises(MeasureError):
        measure.tie_pp_ideal(np.delete(edges, 5), T_DCO)
    with pytest.raises(MeasureError):
        measure.tie_pp_ideal(edges, 2 * T_DCO)


# --- Reference spur -----------------------------------------------------------

def modulated_carrier(beta, f_mod=F_REF, shape=np.sin, cycles=70):
    t = np.arange(0, cycles * T_REF, 5 * PS)
    angle = 2 * np.pi * F_DCO * t + beta * np.sin(2 * np.pi * f_mod * t)
    return t, shape(angle)


@pytest.mark.parametrize("beta", [0.02, 0.0632])
def test_spur_phase_modulation(beta):
    expected = 20 * math.log10(bessel_j(1, beta) / bessel_j(0, beta))
    t, v = modulated_carrier(beta)
    assert measure.spur_dbc(t, v, F_REF, 0.0, 64, F_REF) == pytest.approx(expected, abs=0.5)
    assert measure.spur_dbc(t, v, F_REF, 0.0, 64, F_REF, ratio=16) == pytest.approx(expected, abs=0.5)


def test_spur_square_carrier():
    beta = 0.0632
    expected = 20 * math.log10(bessel_j(1, beta) / bessel_j(0, beta))
    t, v = modulated_carrier(beta, shape=lambda angle: 0.9 + 0.9 * np.tanh(4 * np.sin(angle)))
    assert measure.spur_dbc(t, v, F_REF, 0.0, 64, F_REF) == pytest.approx(expected, abs=0.5)


def test_spur_ignores_other_offsets():
    t, v = modulated_carrier(0.0632, f_mod=F_REF / 2)
    assert measure.spur_dbc(t, v, F_REF, 0.0, 64, F_REF) < -60


@pytest.mark.parametrize("upper_db, lower_db", [(-30, None), (None, -30), (-30, -40), (-40, -30)])
def test_spur_single_and_unequal_sidebands(upper_db, lower_db):
    t = np.arange(0, 70 * T_REF, 5 * PS)
    v = np.cos(2 * np.pi * F_DCO * t)
    if upper_db is not None:
        v += 10 ** (upper_db / 20) * np.cos(2 * np.pi * (F_DCO + F_REF) * t + 0.4)
    if lower_db is not None:
        v += 10 ** (lower_db / 20) * np.cos(2 * np.pi * (F_DCO - F_REF) * t + 1.1)
    assert measure.spur_dbc(t, v, F_REF, 0.0, 64, F_REF) == pytest.approx(-30, abs=0.5)


def test_spur_window_not_covered():
    t, v = modulated_carrier(0.02, cycles=70)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, F_REF, 10 * T_REF, 64, F_REF)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, F_REF, 0.0, 71, F_REF)


# --- Loop phase error and settling --------------------------------------------

@pytest.mark.parametrize("lag", [20 * PS, -20 * PS])
def test_phase_errors_sign(lag):
    ref_edges = 1e-9 + T_REF * np.arange(100)
    errors = measure.phase_errors(ref_edges, ref_edges + lag)
    assert errors == pytest.approx(np.full(100, lag), abs=1e-3 * PS)


def test_phase_errors_pairing_fails():
    ref_edges = 1e-9 + T_REF * np.arange(100)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref_edges, np.delete(ref_edges + 20 * PS, 40))
    with pytest.raises(MeasureError):
        measure.phase_errors(ref_edges, ref_edges + 0.6 * T_REF)


def decaying_error(offset, step, count=270):
    k = np.arange(count)
    errors = offset + step * np.exp(-k / 20) + 5 * PS * (-1.0) ** k
    return T_REF * k, errors


@pytest.mark.parametrize("offset", [12 * PS, -12 * PS, 0.0])
@pytest.mark.parametrize("step, last_out", [(200 * PS, 34), (-200 * PS, 33)])
def test_settling_about_own_mean(offset, step, last_out):
    # The decay crosses 40 ps near index 34.9, and the 5 ps alternation decides
    # which of the samples around it is the last outside.
    times, errors = decaying_error(offset, step)
    settle = measure.settling_time(times, errors)
    assert settle == pytest.approx((last_out + 1) * T_REF)


def test_settling_band_is_a_parameter():
    times, errors = decaying_error(12 * PS, 200 * PS)
    assert measure.settling_time(times, errors, tol=15 * PS) == pytest.approx(59 * T_REF)
    assert measure.settling_time(times, errors, tol=80 * PS) == pytest.approx(19 * T_REF)


def test_settling_needs_final_run():
    k = np.arange(200)
    times = T_REF * k
    errors = np.where((k >= 20) & (k < 50), 100 * PS, 0.0)
    assert measure.settling_time(times, errors) == pytest.approx(50 * T_REF)

    errors = np.where(k == 160, 100 * PS, 0.0)
    assert measure.settling_time(times, errors) == pytest.approx(161 * T_REF)
    errors = np.where(k == 170, 100 * PS, 0.0)
    assert measure.settling_time(times, errors) is None


def test_settling_never_settles():
    times = T_REF * np.arange(270)
    assert measure.settling_time(times, np.linspace(0, 1e-9, 270)) is None


def test_settling_too_few_samples():
    k = np.arange(96)
    times, errors = T_REF * k, np.where(k < 10, 100 * PS, 0.0)
    with pytest.raises(MeasureError):
        measure.settling_time(times[:95], errors[:95])
    assert measure.settling_time(times, errors) == pytest.approx(10 * T_REF)


def test_settle_error_pct():
    assert measure.settle_error_pct(1.2e-6, 1.0e-6) == pytest.approx(20.0)
    assert measure.settle_error_pct(0.8e-6, 1.0e-6) == pytest.approx(-20.0)
    for transistor in (None, 0.0, -1e-6):
        with pytest.raises(MeasureError):
            measure.settle_error_pct(1e-6, transistor)
    with pytest.raises(MeasureError):
        measure.settle_error_pct(None, 1e-6)


# --- Decision runs ------------------------------------------------------------

@pytest.mark.parametrize("bits, longest", [
    ([0] * 3 + [1] * 7, 7),
    ([1] * 7 + [0] * 3, 7),
    ([1, 0, 1, 1, 0, 0, 0, 1], 3),
    ([1] * 5, 5),
])
def test_longest_run(bits, longest):
    assert measure.longest_run(bits) == longest


def test_longest_run_empty():
    with pytest.raises(MeasureError):
        measure.longest_run([])
