# ------------------------------------------------------------------------------
# baton_measure.py  Waveform measurements for the loop and DCO benches
# ------------------------------------------------------------------------------
import math

import numpy as np

SPUR_POINTS_PER_CYCLE = 2048
EDGES                 = ("rise", "fall")


class MeasureError(RuntimeError):
    pass


# --- ngspice wrdata reader ----------------------------------------------------

def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time array and a dict of arrays keyed by the requested names.
    Names are matched without regard to case, as ngspice lowers them.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: empty file or missing header")
    header = [name.lower() for name in lines[0].split()]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is '{header[0]}', not time "
                           "(wr_singlescale and wr_vecnames must be set)")

    columns = {}
    for name in names:
        key = name.lower()
        if key not in header[1:]:
            raise MeasureError(f"{path}: no column '{name}' in {' '.join(header)}")
        columns[name] = header.index(key)

    # Data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}: non-finite value in data row {row + 1}")

    time = data[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0))
        raise MeasureError(f"{path}: time does not increase after data row {row + 1}")

    return time, {name: data[:, index] for name, index in columns.items()}


# --- Edges and frequency ------------------------------------------------------

def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value shapes differ ({t.shape}, {v.shape})")
    if len(t) < 2:
        raise MeasureError("fewer than 2 samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _check_window(t, start, stop):
    slack = 1e-9 * (t[-1] - t[0])
    if not start < stop:
        raise MeasureError(f"empty window {start:g} .. {stop:g} s")
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"window {start:g} .. {stop:g} s lies outside the data "
                           f"({t[0]:g} .. {t[-1]:g} s)")


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the given edge, linearly interpolated."""
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _check_trace(t, v)

    below = v < level
    if edge == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start, stop):
    """Mean frequency in Hz from the rising crossings between start and stop."""
    t, v = _check_trace(t, v)
    _check_window(t, start, stop)
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges in {start:g} .. {stop:g} s, at least 3 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# --- Jitter -------------------------------------------------------------------

def _window(edges, start, stop):
    """Edges within start .. stop, at least three and rising."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges in the window, at least 3 needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    return edges


def tie_pp(edges, start=None, stop=None):
    """Peak-to-peak time-interval error against a fitted ideal clock.

    Returns (pp, period) in seconds. Period and phase are fitted by least
    squares over the window, so a static frequency offset is not counted.
    """
    edges = _window(edges, start, stop)
    count = np.arange(len(edges), dtype=float)
    period, phase = np.polyfit(count, edges, 1)
    error = edges - (phase + period * count)
    return float(error.max() - error.min()), float(period)


def tie_pp_ideal(edges, period, start=None, stop=None):
    """Peak-to-peak time-interval error against an ideal clock of the given period.

    Only the phase is fitted (the mean), so a frequency error shows as a ramp
    across the window.
    """
    if not period > 0:
        raise MeasureError(f"ideal period {period:g} s is not positive")
    edges = _window(edges, start, stop)
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.5):
        raise MeasureError(f"an edge interval lies more than half a period from {period:g} s")
    error = edges - period * np.arange(len(edges))
    return float(error.max() - error.min())


# --- Reference spur -----------------------------------------------------------

def spur_dbc(t, v, f_ref, start, cycles, offset, ratio=None):
    """Larger of the two sidebands at carrier +- offset, in dBc.

    The window is exactly `cycles` reference periods ending at the last
    sample, and it must not begin before `start`. The carrier is taken at
    ratio * f_ref, with ratio from the spectral peak when not given.
    """
    t, v = _check_trace(t, v)
    if f_ref <= 0 or cycles < 1 or offset <= 0:
        raise MeasureError("f_ref, cycles and offset must be positive")
    length = cycles / f_ref
    begin = t[-1] - length
    if begin < max(start, t[0]) - 1e-9 * length:
        raise MeasureError(f"{cycles} reference cycles need data from {begin:g} s, "
                           f"data valid from {max(start, t[0]):g} s")

    # A rectangular window is exact here. The window holds whole reference
    # cycles and the carrier is N times the reference, so every line of a
    # locked output falls on a bin and nothing leaks.
    points = cycles * SPUR_POINTS_PER_CYCLE
    grid = begin + np.arange(points) * (length / points)
    samples = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    resolution = f_ref / cycles

    offset_bins = offset / resolution
    if abs(offset_bins - round(offset_bins)) > 1e-6:
        raise MeasureError(f"offset {offset:g} Hz is not a multiple of the "
                           f"{resolution:g} Hz bin spacing")
    offset_bins = int(round(offset_bins))

    # Carrier bin
    if ratio is None:
        lowest = cycles // 2
        peak = lowest + int(np.argmax(spectrum[lowest:]))
        ratio = int(round(peak / cycles))
    if ratio < 1:
        raise MeasureError("no carrier above half the reference frequency")
    nominal = ratio * cycles
    reach = max(offset_bins // 2, 1)
    if nominal + offset_bins + reach >= len(spectrum):
        raise MeasureError("carrier and sideband lie above the resampled band")
    if nominal - offset_bins - reach < 1:
        raise MeasureError(f"offset {offset:g} Hz reaches below zero from the carrier")
    low = nominal - reach
    carrier = low + int(np.argmax(spectrum[low:nominal + reach + 1]))
    if spectrum[carrier] <= 0:
        raise MeasureError("no carrier in the spectrum")

    upper = spectrum[carrier + offset_bins]
    lower = spectrum[carrier - offset_bins]
    sideband = max(upper, lower)
    if sideband <= 0:
        return -math.inf
    return float(20 * np.log10(sideband / spectrum[carrier]))


# --- Loop phase error and settling --------------------------------------------

def phase_errors(ref_edges, div_edges):
    """Sampled phase error at each reference edge, in seconds.

    The error is the nearest divided rising edge minus the reference edge,
    so a positive value means the divided clock is late (bb high).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) < 2:
        raise MeasureError("at least 2 reference edges needed")
    if len(div_edges) < 1:
        raise MeasureError("no divided edges")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(div_edges) <= 0):
        raise MeasureError("edge times do not increase")

    half = 0.5 * float(np.median(np.diff(ref_edges)))
    after = np.minimum(np.searchsorted(div_edges, ref_edges), len(div_edges) - 1)
    before = np.maximum(after - 1, 0)
    pick_after = np.abs(div_edges[after] - ref_edges) < np.abs(div_edges[before] - ref_edges)
    nearest = np.where(pick_after, after, before)

    errors = div_edges[nearest] - ref_edges
    unpaired = np.flatnonzero(np.abs(errors) >= half)
    if len(unpaired):
        first = int(unpaired[0])
        raise MeasureError(f"{len(unpaired)} reference edges have no divided edge within half a "
                           f"period, first at {ref_edges[first]:g} s")
    return errors


def settling_time(times, errors, tol=40e-12, hold=32, tail=64):
    """Time from times[0] until the error stays within tol of its final mean.

    The final mean is taken over the last `tail` samples, so a detector
    offset does not count as error. The band is twice the limit-cycle budget,
    so that the limit cycle's swing does not decide the last exit. Returns
    None when the loop never settles.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise MeasureError("times and errors differ in shape")
    if len(errors) < tail + hold:
        raise MeasureError(f"{len(errors)} samples, at least {tail + hold} needed")

    final = errors[-tail:].mean()
    outside = np.flatnonzero(np.abs(errors - final) > tol)
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if len(errors) - first < hold:
        return None
    return float(times[first] - times[0])


def longest_run(bits):
    """Longest run of equal decisions."""
    bits = np.asarray(bits).ravel()
    if len(bits) == 0:
        raise MeasureError("no decisions")
    changes = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    bounds = np.concatenate(([0], changes, [len(bits)]))
    return int(np.diff(bounds).max())


def settle_error_pct(model_s, transistor_s):
    """Model settling time relative to the transistor loop's, in percent."""
    if transistor_s is None or model_s is None:
        raise MeasureError("a settling time is undefined (loop never settled)")
    if transistor_s <= 0:
        raise MeasureError(f"transistor settling time {transistor_s:g} s is not positive")
    return 100.0 * (model_s - transistor_s) / transistor_s
