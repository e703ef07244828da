# ------------------------------------------------------------------------------
# baton_dco.py  DCO characterisation runs at one corner
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
if str(SCRIPTS) not in sys.path:
    sys.path.append(str(SCRIPTS))

import baton_bench as bench                                          # noqa: E402
import baton_measure as measure                                      # noqa: E402
import baton_netlist as net                                          # noqa: E402
import finedac                                                       # noqa: E402

REFERENCE_HZ = 50e6
SETTLE_S = 30e-9
CYCLES = 32

# A run lasts CYCLES + 2 cycles of a lower bound on the frequency after the
# settling time. With no bound known it is FLOOR_HZ, the length that every run
# had before. A bound is FLOOR_MARGIN of the highest frequency already measured
# at a band code no higher; a run that still ends short is run again at the
# default length. A transient's points up to a time do not depend on where it
# stops, so the frequencies are those of the default length.
FLOOR_HZ = 280e6
FLOOR_MARGIN = 0.85

# KLU solves the same equations as the default solver in about 0.6 of its CPU;
# a frequency moves by at most about 1e-4, as it does for a change of 2e-10 in
# one load capacitor (dco.py). The behavioural stand-ins keep the default
# solver, since KLU cannot place an .ic on a node that a behavioural source drives.
KLU = ".options klu"

_measured = {}


# ---------------------------------------------------------------- deck
def chain(setup, bb_mode, sequence=None, band_hold=True):
    """Bias, coarse DAC, core, level restorer and output buffer with bench-held pins.

    bb_mode "detector" drives bb from the detector through the sequence of
    bb levels, one a reference period (proportional unit). band_hold high
    closes the band-line filter's bypass, so that a band moved by alter
    settles in tens of nanoseconds; low leaves the filter in, as in lock.
    """
    vdd = setup.vdd
    levels = {**net.band_levels(256), **net.fine_levels(512), **net.pgain_levels(1), "band_hold": int(band_hold)}
    lines = [
        f"vdda vdda 0 dc {vdd:g}",
        f"v_en en 0 dc {vdd:g}",
        net.pin_sources(levels, vdd),
        *net.dco_instances(),
        *net.output_instances(),
        "* prescaler input stands in as a gate load",
        "cpre dco_clk 0 5f",
    ]
    if bb_mode == "detector":
        lines += detector_drive(vdd, sequence)
    elif bb_mode == "toggle":
        period = 1 / REFERENCE_HZ
        lines += [f"v_bb bb 0 pulse(0 {vdd:g} 0 100p 100p {period / 2 - 100e-12:.4g} {period:.4g})",
                  f"v_bb_n bb_n 0 pulse({vdd:g} 0 0 100p 100p {period / 2 - 100e-12:.4g} {period:.4g})"]
    else:
        high = vdd if bb_mode == "high" else 0
        lines += [f"v_bb bb 0 dc {high:g}", f"v_bb_n bb_n 0 dc {vdd - high:g}"]
    lines.append(".ic v(ring_out)=0")
    return "\n".join(lines)


def frequency_deck(setup, points, bb_mode="toggle", floors=None):
    """One deck that measures the DCO frequency at each (band, fine, pgain) point.

    floors: a lower bound on each point's frequency, which sets the length of
    its run; FLOOR_HZ for none. A run with too few rising edges after the
    settling time prints short_INDEX = 1 in place of its figures.
    """
    vdd = setup.vdd
    floors = floors or [FLOOR_HZ] * len(points)
    control = [".control", "set num_threads=1", "save dco_clk vdda#branch"]
    for index, ((band, fine, pgain), floor) in enumerate(zip(points, floors)):
        stop = SETTLE_S + (CYCLES + 2) / floor
        levels = {**net.band_levels(band), **net.fine_levels(fine), **net.pgain_levels(pgain)}
        control += [
            net.alter_lines(levels, vdd),
            f"tran 25p {stop:.4g} 0 25p",
            # rising edges after the settling time counted first, so that no measure runs past the run
            f"let above = v(dco_clk) gt {vdd / 2:g}",
            f"let late = time gt {SETTLE_S:g}",
            "let last = length(above) - 1",
            "let last_but_one = last - 1",
            "let rises = mean(above[1,last]*(1 - above[0,last_but_one])*late[1,last])*last",
            f"if rises > {CYCLES + 1.5}",
            f"meas tran ta when v(dco_clk)={vdd / 2:g} rise=1 td={SETTLE_S:g}",
            f"meas tran tb when v(dco_clk)={vdd / 2:g} rise={CYCLES + 1} td={SETTLE_S:g}",
            f"meas tran idd avg i(vdda) from={SETTLE_S:g} to={stop:.4g}",
            f"let freq_{index} = {CYCLES}/(tb-ta)",
            f"let curr_{index} = -idd",
            f"echo \"freq_{index} = $&freq_{index}\"",
            f"echo \"curr_{index} = $&curr_{index}\"",
            "else",
            f"echo \"short_{index} = 1\"",
            "end",
            "destroy all",
        ]
    control += ["rusage all", ".endc", ".end"]
    solver = [] if setup.behavioural else [KLU]
    return "\n".join([setup.preamble("* BATON DCO frequency points"), *solver, chain(setup, bb_mode), *control])


def _circuit(setup):
    """What the measured frequencies belong to: folder, netlist and header as they are now."""
    files = tuple((str(path), path.stat().st_mtime_ns, path.stat().st_size) for path in (setup.netlist, setup.header))
    return str(setup.dir), setup.corner, setup.vdd, setup.temp, files


def floor_hz(measured, band):
    """A lower bound on the frequency at a band code from the frequencies measured so far."""
    below = [freq for (code, _, _, _), freq in measured.items() if code <= band]
    return max([FLOOR_HZ] + [FLOOR_MARGIN * freq for freq in below])


def frequencies(setup, points, name, bb_mode="toggle"):
    """Frequency and supply current at each point, from one ngspice run.

    The supply current is the mean from the settling time to the end of the run.
    """
    measured = _measured.setdefault(_circuit(setup), {})
    floors = [floor_hz(measured, band) for band, _, _ in points]
    _, figures, _ = bench.run_deck(setup, name, frequency_deck(setup, points, bb_mode, floors))
    short = [index for index in range(len(points)) if f"short_{index}" in figures]
    if short:
        again = [points[index] for index in short]
        _, more, _ = bench.run_deck(setup, f"{name}_again", frequency_deck(setup, again, bb_mode))
        for position, index in enumerate(short):
            for key in (f"freq_{position}", f"curr_{position}"):
                if key in more:
                    figures[f"{key[:4]}_{index}"] = more[key]
            if f"short_{position}" in more or f"freq_{position}" not in more:
                figures.pop(f"freq_{index}", None)
    result = []
    for index in range(len(points)):
        key = f"freq_{index}"
        if key not in figures or not math.isfinite(figures[key]) or figures[key] <= 0:
            raise bench.BenchError(f"{name}: no frequency for point {points[index]}")
        result.append((figures[key], figures[f"curr_{index}"]))
    for (band, fine, pgain), (freq, _) in zip(points, result):
        measured[(band, fine, pgain, bb_mode)] = freq
    return result


# ---------------------------------------------------------------- presets
def find_band(setup, target_hz, fine=512, pgain=1):
    """Binary search on the coarse code for the band nearest the target."""
    low, high = 0, 511
    seen = {}
    while high - low > 1:
        middle = (low + high) // 2
        (freq, _), = frequencies(setup, [(middle, fine, pgain)], f"band_{middle}")
        seen[middle] = freq
        if freq < target_hz:
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in seen:
            (seen[code], _), = frequencies(setup, [(code, fine, pgain)], f"band_{code}")
    return min((low, high), key=lambda code: abs(seen[code] - target_hz)), seen


def fine_preset(setup, band, target_hz, pgain=1, codes=(0, 256, 512, 768, 1023)):
    """Fine code for the target with the proportional switch toggling (half current on average)."""
    measured = frequencies(setup, [(band, code, pgain) for code in codes], f"fine_curve_{band}")
    curve = [(code, freq) for code, (freq, _) in zip(codes, measured)]
    for (code_a, freq_a), (code_b, freq_b) in zip(curve, curve[1:]):
        if freq_b <= freq_a:
            raise bench.BenchError(f"fine curve not rising between codes {code_a} and {code_b}")
        if freq_a <= target_hz <= freq_b:
            return round(code_a + (target_hz - freq_a) * (code_b - code_a) / (freq_b - freq_a)), curve
    return None, curve


# ---------------------------------------------------------------- proportional unit
# In lock one unit is switched at every reference edge, and each change moves the
# charge of the unit's own nodes as well as its current. bb is therefore driven as
# in the loop, by the detector's retiming flop with the logic's kit buffer on it,
# from the reference through the loop's kit inverters and a divided clock whose
# level at each reference edge sets the next period's bb.
#
# One transient a point holds bb low, toggles it, holds it high, toggles it and
# holds it low again, so that each state's windows are centred on the same time
# and a drift of the ring cancels. A window is one bb period (two reference
# periods) after a guard of 15 ns. The edges are read where ring_out crosses
# half of vring, because the level restorer's output edges, a few time steps
# long, carry 0.1 to 0.4 ps of numerical spread, several kHz over a window. A
# whole number of steps a cycle beats slowly with the ring, so the runs take
# 60.5.
#
# The ring runs up to 50 kHz fast for its first 300 ns while it settles from
# the deck's operating point, so bb is held low for 16 periods before the
# first window. Read during that settling, the units at the loop bench's
# points were up to 9% off.
UNIT_FIRST_S   = 2e-9
UNIT_SETTLE    = 16
UNIT_SEGMENT   = 3
UNIT_WINDOW    = 2
UNIT_STARTS    = 8
UNIT_SPREAD_S  = 5e-9
UNIT_STEPS     = 60.5
UNIT_GUESS_HZ  = 800e6
UNIT_EDGE_S    = 150e-12
UNIT_STATES    = "LTHTL"
SOURCE_OHMS    = 50
PERIOD_S       = 1 / REFERENCE_HZ
UNIT_VECTORS   = ("v(ring_out)", "v(xcore.vring)", "v(bb)")


def unit_sequence(states=UNIT_STATES):
    """bb of each reference period from the first decision on, and each window as (state, period).

    Period j runs from reference edge j, and its window starts UNIT_SPREAD_S
    before edge j. A toggling segment starts with the level that the one
    before it does not end with.
    """
    if not states or any(state not in "LHT" for state in states) or "L" not in states or "T" not in states:
        raise bench.BenchError(f"unit states {states!r} need L and T, and only L, H and T")
    levels = [0] * UNIT_SETTLE
    windows = []
    for state in states:
        last = levels[-1]
        segment = {"L": [0] * UNIT_SEGMENT, "H": [1] * UNIT_SEGMENT,
                   "T": [(1 - last) if k % 2 == 0 else last for k in range(UNIT_SEGMENT)]}[state]
        windows.append((state, len(levels) + 2))
        levels += segment
    return levels, windows


def edge_time(period):
    """Reference edge that starts a period of bb (period 1 follows the first decision)."""
    return UNIT_FIRST_S + period * PERIOD_S


def unit_stop(states=UNIT_STATES):
    """End of a run: the last period, and room for the DCO edge after the last window at 200 MHz."""
    levels, _ = unit_sequence(states)
    return edge_time(len(levels) + 1) + 5e-9


def divided_pwl(vdd, levels):
    """Source of the divided clock's inverter: high (divided clock low, late) for each bb of 1.

    The level for period j is held over the half periods either side of the
    reference edge before it, where the detector decides.
    """
    points = [f"0 {vdd * levels[0]:g}"]
    for period, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        if after != before:
            change = edge_time(period) - PERIOD_S / 2
            points += [f"{change:.6g} {vdd * before:g}", f"{change + UNIT_EDGE_S:.6g} {vdd * after:g}"]
    return "pwl(" + " ".join(points) + ")"


def detector_drive(vdd, levels):
    """Reference and divided clock into the detector, which drives bb and bb_n."""
    width = PERIOD_S / 2 - UNIT_EDGE_S
    return [
        f"vddd vddd 0 dc {vdd:g}",
        "* reference through its source impedance and the loop's kit inverters",
        f"v_refsrc refsrc 0 pulse(0 {vdd:g} {UNIT_FIRST_S:.6g} {UNIT_EDGE_S:g} {UNIT_EDGE_S:g} {width:.6g} "
        f"{PERIOD_S:.6g})",
        f"r_ref refsrc refin {SOURCE_OHMS}",
        "xref1 refin 0 0 vddd vddd ref_b sky130_fd_sc_hd__inv_2",
        "xref2 ref_b 0 0 vddd vddd ref_clk sky130_fd_sc_hd__inv_4",
        "* divided clock, the complement of its source",
        f"v_divsrc divsrc 0 {divided_pwl(vdd, levels)}",
        f"r_div divsrc divin {SOURCE_OHMS}",
        "xdivdrive divin 0 0 vddd vddd div_clk sky130_fd_sc_hd__inv_2",
        "* detector, and the logic's buffer as the load on bb",
        "xpd vdda 0 ref_clk div_clk bb bb_n baton_bbpd",
        "xbbbuf bb 0 0 vddd vddd bb_logic sky130_fd_sc_hd__buf_1",
    ]


def unit_deck(setup, points, name, guesses=None, states=UNIT_STATES):
    """One transient at each (band, fine) point with one unit on and bb through the states.

    guesses: a frequency near each point's, which sets its time step.
    """
    vdd = setup.vdd
    guesses = guesses or [UNIT_GUESS_HZ] * len(points)
    levels, _ = unit_sequence(states)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               "save ring_out xcore.vring bb"]
    for index, ((band, fine), guess) in enumerate(zip(points, guesses)):
        step = f"{1 / (UNIT_STEPS * guess):.5g}"
        control += [net.alter_lines({**net.band_levels(band), **net.fine_levels(fine)}, vdd),
                    f"tran {step} {unit_stop(states):.6g} 0 {step}",
                    f"wrdata {name}_{index}.txt {' '.join(UNIT_VECTORS)}",
                    "destroy all"]
    control += ["rusage all", ".endc", ".end"]
    solver = [] if setup.behavioural else [KLU]
    return "\n".join([setup.preamble("* BATON proportional unit, bb held and toggling"), *solver,
                      chain(setup, "detector", levels), *control])


def phase_at(edges, times):
    """DCO cycles run by each time, interpolated linearly between rising edges."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise bench.BenchError("DCO edges are too few or out of order")
    if times.min() < edges[0] or times.max() > edges[-1]:
        raise bench.BenchError(f"a window reaches beyond the DCO edges ({edges[0]:g} to {edges[-1]:g} s)")
    return np.interp(times, edges, np.arange(len(edges), dtype=float))


def mean_frequency(edges, start, length=UNIT_WINDOW * PERIOD_S, starts=UNIT_STARTS, spread=UNIT_SPREAD_S):
    """Mean frequency over windows of whole bb periods, averaged over starts spread a few DCO cycles.

    A window of whole bb periods reads the mean of a toggling switch whatever
    its phase, and the spread of starts averages the edges' numerical error.
    """
    begins = start + spread * np.arange(starts) / starts
    return float(np.mean((phase_at(edges, begins + length) - phase_at(edges, begins)) / length))


def check_switch(time_s, bb, vdd, levels):
    """bb at mid-period equal to the sequence in every period."""
    middles = np.array([edge_time(period) + PERIOD_S / 2 for period in range(1, len(levels) + 1)])
    if middles[-1] > time_s[-1]:
        raise bench.BenchError("the run ends before the last period of bb")
    found = (np.interp(middles, time_s, bb) > vdd / 2).astype(int)
    wrong = np.flatnonzero(found != np.asarray(levels))
    if len(wrong):
        raise bench.BenchError(f"bb is {found[wrong[0]]} in period {wrong[0] + 1}, {levels[wrong[0]]} expected")


def unit_from_run(time_s, ring, vring, bb, vdd, states=UNIT_STATES):
    """Mean frequency of each state and the unit, static and toggled, in Hz.

    The static unit is the frequency with bb held high less that with bb held
    low. The toggled unit is twice the mean frequency with bb toggling less
    that with bb held low, the step that an on/off switch needs to give the
    toggling mean, so every charge that a change of bb moves counts as the
    loop sees it.
    """
    time_s, ring, vring, bb = (np.asarray(wave, dtype=float) for wave in (time_s, ring, vring, bb))
    levels, windows = unit_sequence(states)
    check_switch(time_s, bb, vdd, levels)
    edges = measure.crossings(time_s, ring - vring / 2, 0.0, "rise")
    means = {}
    for state, period in windows:
        means.setdefault(state, []).append(mean_frequency(edges, edge_time(period) - UNIT_SPREAD_S))
    found = {f"{name}_hz": float(np.mean(means[state])) for state, name in
             (("L", "low"), ("H", "high"), ("T", "toggle")) if state in means}
    found["low_drift_hz"] = float(means["L"][-1] - means["L"][0])
    if "high_hz" in found:
        found["static_hz"] = found["high_hz"] - found["low_hz"]
    found["toggled_hz"] = 2 * (found["toggle_hz"] - found["low_hz"])
    return found


def unit_figures(setup, points, name="prop_unit", guesses=None, states=UNIT_STATES):
    """The proportional unit at each (band, fine) point, from one ngspice run."""
    for index in range(len(points)):
        (setup.dir / f"{name}_{index}.txt").unlink(missing_ok=True)
    bench.run_deck(setup, name, unit_deck(setup, points, name, guesses, states))
    result = []
    for index in range(len(points)):
        try:
            time_s, waves = measure.read_wrdata(setup.dir / f"{name}_{index}.txt", list(UNIT_VECTORS))
        except measure.MeasureError as error:
            raise bench.BenchError(str(error)) from None
        result.append(unit_from_run(time_s, *(waves[vector] for vector in UNIT_VECTORS), setup.vdd, states))
    return result


def proportional_unit(setup, band, fine):
    """One proportional unit at a band and fine code near 800 MHz: (static_hz, toggled_hz)."""
    figures, = unit_figures(setup, [(band, fine)], f"prop_unit_{band}_{fine}")
    return figures["static_hz"], figures["toggled_hz"]


# ---------------------------------------------------------------- hand-over kick
def handover_kick(setup):
    """Hand-over kick of the fine DAC at the 800 MHz band, by the finedac bench's runs.

    The finedac bench's static curve (its search, mid point, span and DC sweep)
    gives the band current, vring and the code ratios, and its hand-over
    transient gives the excess phase of each kind, counted positive as a lead.
    Returns each kind's kick as a delay of the DCO phase in seconds, the
    model's sign: {"up": 511 to 512, "down": 512 to 511, "toggle": 510 and
    514 alternating}.
    """
    name = finedac.PROP_BAND
    unit = finedac.unit_current(setup)
    probe = setup.dir / "baton_dco_core_probe.sp"
    probe.write_text(finedac.probe_copy(setup.netlist.read_text()))
    (setup.dir / finedac.MODE_SCRIPT).write_text("*ng_script\n* sourced by the static deck so that ngspice "
                                                 "reads ngbehavior again\n")
    files = {f"{kind}_{name}": setup.dir / f"{kind}_{name}.txt" for kind in ("dc", "prop")}
    for path in files.values():
        path.unlink(missing_ok=True)
    control = (finedac.band_control(name, setup.vdd, unit, full=False)
               + finedac.sweep_control(name, setup.vdd, setup.dir))
    _, printed, _ = bench.run_deck(setup, "handover_static", finedac.static_deck(setup, unit, probe, control))
    tables = {key: path.read_text() if path.exists() else "" for key, path in files.items()}
    band = finedac.parse_static(printed, (name,), tables, full=False)[name]

    codes = [finedac.HANDOVER_START] + sorted({code for _, code in finedac.schedule()} - {finedac.HANDOVER_START})
    ratios = finedac.code_ratios(band, codes)
    trace = setup.dir / "handover.txt"
    trace.unlink(missing_ok=True)
    bench.run_deck(setup, "handover", finedac.handover_deck(setup, probe, band["band_current"], band["v_mid"], trace))
    try:
        time_s, data = measure.read_wrdata(trace, ["v(half)"])
        edges = measure.crossings(time_s, data["v(half)"], 0.0, "rise")
    except measure.MeasureError as error:
        raise bench.BenchError(str(error)) from None
    return kick_delays(finedac.handover(list(edges), ratios))


def kick_delays(kinds):
    """The finedac bench's excess phase of each kind (ps, a lead positive) as delays in seconds."""
    delays = {}
    for kind in finedac.HANDOVER_KINDS:
        value = kinds.get(kind)
        if value is None or not math.isfinite(value):
            raise bench.BenchError(f"the hand-over run gave no {kind} kick")
        delays[kind] = -value * 1e-12
    return delays
