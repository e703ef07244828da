#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Loop model bench: characterise, tabulate, sweep
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import baton_band
import baton_bench as bench
import baton_dco
import baton_measure as measure
import baton_model as model
import baton_netlist as net
import dco
import finedac

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
TARGETS         = {"400": 400e6, "800": 800e6}
COARSE_CODES    = (0, 115, 300, 511)
FINE_CODES      = (0, 512, 1023)
CURVE_CYCLES    = 16
CURVE_STEPS     = 50
STOP_MARGIN     = 0.7
GUESS_TOP_HZ    = 1.3e9
GUESS_ALPHA     = 0.7
DIVIDER_RATIOS  = (8, 11, 16)
DIVIDER_STEPS   = 30
DIVIDER_LEAD    = 7
DIVIDER_EDGES   = 3
DETECTOR_DECK   = Path(__file__).resolve().parent / "detector.sp"

# The closed line is read after each step of a path that spans the band
# codes, from the top down to code 0.
LINE_PATH       = (256, 511, 384, 128, 64, 16, 0)

GEAR_UNITS      = (31, 8, 2, 1)
GEAR_STEP_LSB   = (8, 2, 0.5)
# The lock detector checks every 32 cycles from reset. Gears of 214 cycles
# enter the lock gear at cycle 1919 of the testbench, 4 cycles before the
# check at 1923. rtl/baton_ctrl.sv holds the same default.
GEAR_LENGTH     = 214
SWEEP_RATIOS    = tuple(range(8, 17))
SWEEP_RESIDUALS = (None, -0.015, 0.015)
SWEEP_PHASES_PS = (0.0, 7000.0)
SWEEP_CYCLES    = 3000
LOCK_TAIL       = 128
STEP_PS         = 200.0
PRESET_LSB      = 5
STEP_CYCLES     = 300
JITTER_SETTLE   = 100
JITTER_CYCLES   = 1000
JITTER_WINDOW   = 64
BOUNDARY_CODE   = 511.5
FLAG_AFTER      = 800
FLAG_PCT        = 3.0
FLAG_LIMIT      = 1024
FLAG_WINDOW     = 512
RESET_CYCLES    = 2

RUN = "model bench"


# ------------------------------------------------------------------------------
# DCO curves
# ------------------------------------------------------------------------------
def curve_deck(setup, coarse_codes, fine_points):
    """Frequency transients with the switch off, at coarse codes and at fine codes of two bands."""
    pins = dco.Pins(setup.vdd)
    vdd = setup.vdd
    control = [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale",
               "set wr_vecnames", "option numdgt=12", dco.SAVED]
    for name, band, fine, guess in [(f"coarse_{code}", code, dco.FINE_MID, guess)
                                    for code, guess in coarse_codes] + fine_points:
        step = 1 / (CURVE_STEPS * 1.1 * guess)
        stop = dco.SETTLE_S + (CURVE_CYCLES + 2) / (STOP_MARGIN * guess)
        control += pins.move(band, fine, 0, 0)
        control += dco.tran_lines(name, f"{step:.4g}", f"{stop:.4g}", CURVE_CYCLES, vdd)
    control += [".endc", ".end"]
    return "\n".join([setup.preamble("* BATON model curves"), *dco.solver(setup), dco.fixture(setup),
                      *control])


def current_deck(setup):
    """Band current at every coarse code by one DC sweep, as the dco bench takes it.

    The sweep leaves ngspice's HSPICE mode, as the finedac bench's sweeps do,
    so that each code starts from the last one's solution.
    """
    control = [".control", "set num_threads=1", "set numdgt=12", "save v_band_supply#branch",
               *finedac.plain_mode(setup.dir / finedac.MODE_SCRIPT),
               "alter r_hold_vring = 1e-3", "alter r_hold_ring = 1e-3",
               f"dc v_band_code 0 {dco.BAND_CODES - 1} 1",
               "wrdata band_current.txt i(v_band_supply)",
               *finedac.former_mode(setup.dir / finedac.MODE_SCRIPT),
               "rusage all", ".endc", ".end"]
    (setup.dir / finedac.MODE_SCRIPT).write_text("*ng_script\n* sourced so that ngspice reads ngbehavior again\n")
    return "\n".join([setup.preamble("* BATON band current by DC"), *dco.solver(setup),
                      dco.swept_fixture(setup, "band_code"), *control])


# ------------------------------------------------------------------------------
# Divider release, delay and high time
# ------------------------------------------------------------------------------
def divider_deck(setup):
    """baton_divider driven by kit inverters, one transient per ratio at N times 50 MHz."""
    vdd = setup.vdd
    lines = [setup.preamble("* BATON divider release, delay and high time"),
             f"v_supply vdd 0 dc {vdd:g}",
             f"v_divider vdd_divider 0 dc {vdd:g}",
             "v_clock clock_source 0 pulse(0 1 0 40p 40p 1n 2n)",
             "v_restart restart_source 0 pwl(0 0 1n 0)",
             "x_clock clock_source 0 0 vdd vdd dco_clk sky130_fd_sc_hd__inv_4",
             "x_restart restart_source 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1"]
    for pin in net.divide_pins():
        lines += [f"v_{pin} {pin}_source 0 dc 0",
                  f"x_{pin} {pin}_source 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_1"]
    lines += ["xdivider vdd_divider 0 rst dco_clk p0 p1 p2 p3 s div_clk baton_divider",
              "c_div_clk div_clk 0 10f",
              "x_detector div_clk 0 0 vdd vdd detector_in sky130_fd_sc_hd__inv_1"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=12", "save dco_clk div_clk rst"]
    for ratio in DIVIDER_RATIOS:
        period = 1 / (ratio * model.REFERENCE_HZ)
        width = period / 2 - 40e-12
        release = 0.2e-9 + (DIVIDER_LEAD - 0.1) * period
        stop = release + (DIVIDER_EDGES * ratio + 8) * period
        step = period / DIVIDER_STEPS

        # sources drive the complement of each pin through its inverter
        levels = net.divide_levels(ratio)
        control += [f"alter v_{pin} dc={0 if level else vdd:g}" for pin, level in levels.items()]
        control += [f"alter @v_clock[pulse] = [ 0 {vdd:g} 0.2n 40p 40p {width:.6g} {period:.6g} ]",
                    f"alter @v_restart[pwl] = [ 0 0 {release:.6g} 0 {release + 50e-12:.6g} {vdd:g} ]",
                    f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                    f"wrdata divider_{ratio}.txt v(dco_clk) v(div_clk) v(rst)",
                    "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control)


def divider_figures(time_s, clock, divided, restart, level, ratio):
    """Release cycles, delay and high time of one ratio.

    The release cycles count DCO rising edges from the first one after release
    (counted as 1) to the one that gives the first divided rising edge. The
    delay runs from that DCO edge to the divided edge, and the high time is in
    DCO periods.
    """
    released = measure.crossings(time_s, restart, level, "fall")
    if len(released) != 1:
        raise bench.BenchError(f"N = {ratio}: {len(released)} releases of the divider")
    release = released[0]
    edges = measure.crossings(time_s, clock, level, "rise")
    edges = edges[edges > release]
    rises = measure.crossings(time_s, divided, level, "rise")
    falls = measure.crossings(time_s, divided, level, "fall")
    rises = rises[rises > release]
    if len(edges) < 4 or len(rises) < 3:
        raise bench.BenchError(f"N = {ratio}: too few edges after release")
    if (divided[time_s < release] > level).any() and len(measure.crossings(time_s, divided, level, "rise")) != len(rises):
        raise bench.BenchError(f"N = {ratio}: the divided clock rose while held in restart")
    period = float((edges[-1] - edges[0]) / (len(edges) - 1))
    count = 1 + int(math.floor((rises[0] - edges[0]) / period + 1e-6))
    source = edges[count - 1] if count - 1 < len(edges) else None
    if source is None or rises[0] < source:
        raise bench.BenchError(f"N = {ratio}: no DCO edge before the first divided edge")
    delay = float(rises[0] - source)
    for first, second in zip(rises, rises[1:]):
        if abs(second - first - ratio * period) > 0.05 * period:
            raise bench.BenchError(f"N = {ratio}: divided period of {(second - first) / period:.3f} DCO periods")
    after = falls[falls > rises[1]]
    if not len(after):
        raise bench.BenchError(f"N = {ratio}: no falling edge after the second rise")
    high = float((after[0] - rises[1]) / period)
    return count, delay, high


def divider_table(setup):
    """Rows for N = 8 to 16 from transients at DIVIDER_RATIOS.

    The high time is N - 6 DCO periods by the counter's design and the delay
    hardly moves with N, so both are interpolated linearly in N between the
    simulated ratios. Every simulated ratio must release after the same count.
    """
    bench.run_deck(setup, "divider", divider_deck(setup))
    rows = []
    for ratio in DIVIDER_RATIOS:
        time_s, waves = measure.read_wrdata(setup.dir / f"divider_{ratio}.txt",
                                            ["v(dco_clk)", "v(div_clk)", "v(rst)"])
        rows.append((ratio, *divider_figures(time_s, waves["v(dco_clk)"], waves["v(div_clk)"],
                                             waves["v(rst)"], setup.vdd / 2, ratio)))
    return interpolate_divider(rows)


def interpolate_divider(rows, ratios=range(8, 17)):
    rows = sorted(rows)
    counts = {count for _, count, _, _ in rows}
    if len(counts) != 1:
        raise bench.BenchError(f"the divider releases after {sorted(counts)} DCO edges at different ratios")
    simulated = [ratio for ratio, *_ in rows]
    if simulated[0] > min(ratios) or simulated[-1] < max(ratios):
        raise bench.BenchError(f"divider ratios {simulated} do not span {min(ratios)} to {max(ratios)}")
    count = counts.pop()
    delays = np.interp(list(ratios), simulated, [delay for _, _, delay, _ in rows])
    highs = np.interp(list(ratios), simulated, [high for *_, high in rows])
    return [(ratio, count, float(delay), float(high)) for ratio, delay, high in zip(ratios, delays, highs)]


# ------------------------------------------------------------------------------
# Detector offset
# ------------------------------------------------------------------------------
def detector_deck(setup):
    """The detector bench's threshold search with this bench's header and cells."""
    kept = []
    for line in DETECTOR_DECK.read_text().splitlines()[1:]:
        words = line.split()
        if words[:1] in ([".lib"], [".include"]) or words[:2] == [".param", "vdd"]:
            continue
        kept.append(line)
    return "\n".join([setup.preamble("* BATON detector offset, threshold search"), *kept])


def detector_offset(setup):
    _, figures, _ = bench.run_deck(setup, "detector", detector_deck(setup))
    if "offset_ps" not in figures:
        raise bench.BenchError("the detector search printed no offset")
    return figures["offset_ps"] * 1e-12


# ------------------------------------------------------------------------------
# Band line
# ------------------------------------------------------------------------------
def band_line(setup, bands):
    """Release rows at the given bands and closed rows along LINE_PATH, by the band bench's functions.

    vring is held on the path at its running level, read at both ends of
    the band range and at the given bands. Returns the release rows (band,
    step LSB, open time constant s) and the closed rows (band, s).
    """
    codes = sorted({0, 511} | set(bands))
    running = baton_band.running_vring(setup, codes, "line_running")
    levels = {code: vring for code, (vring, _) in zip(codes, running)}
    vring_at = baton_band.vring_between(codes, [levels[code] for code in codes])
    points = baton_band.held_points(setup, [(code, levels[code]) for code in sorted(set(bands))], "line_release")
    release = [(point["code"], point["step_lsb"], point["tau_s"]) for point in points]

    steps = baton_band.schedule(LINE_PATH)
    trace = setup.dir / "line_path.txt"
    trace.unlink(missing_ok=True)
    bench.run_deck(setup, "line_path", baton_band.path_deck(setup, steps, vring_at, trace.name))
    time_s, waves = measure.read_wrdata(trace, list(baton_band.PATH_VECTORS))
    closed = sorted((code, baton_band.closed_tau(time_s, waves["v(vband_p)"], change,
                                                 baton_band.step_end(steps, index)))
                    for index, (code, change, _) in enumerate(steps) if index > 0)
    return release, closed


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
def characterise(setup):
    """Every table of the model at the setup's corner, on transistors, and the unit and kick figures."""

    # The bands and time steps come from a guess of the curve, set high so that
    # the fast corner still gets the dco bench's steps a cycle.
    guess = {code: GUESS_TOP_HZ * ((dco.BASE_UNITS + code) / (dco.BASE_UNITS + 511)) ** GUESS_ALPHA
             for code in range(512)}
    coarse_codes = [(code, guess[code]) for code in COARSE_CODES]
    bands = {name: min(range(512), key=lambda code: abs(guess[code] - target)) for name, target in TARGETS.items()}
    fine_points = [(f"fine_{band}_{code}", band, code, guess[band]) for band in bands.values() for code in FINE_CODES]
    _, figures, _ = bench.run_deck(setup, "curves", curve_deck(setup, coarse_codes, fine_points))
    bench.run_deck(setup, "current", current_deck(setup))
    currents = dco.swept(setup, "band_current.txt", dco.BAND_CODES)

    # coarse curve, log f against log I between measured transients
    measured = {code: dco.frequency(figures, f"coarse_{code}") for code in COARSE_CODES}
    for name, band, code, _ in fine_points:
        if code == dco.FINE_MID:
            measured[band] = dco.frequency(figures, name)
    curve = dco.interpolate([(currents[code], freq) for code, freq in measured.items()], currents)
    fine = [(band, code, dco.frequency(figures, name)) for name, band, code, _ in fine_points]

    # one proportional unit at mid-scale of each band: the held step, and the
    # kick at each rise of bb that leaves the toggled unit as the mean
    points = [(band, dco.FINE_MID) for band in bands.values()]
    measured_units = baton_dco.unit_figures(setup, points, "prop_unit", [measured[band] for band, _ in points])
    units = dict(zip(bands, measured_units))
    prop = [(band, 1, unit["static_hz"] / unit["low_hz"]) for (band, _), unit in zip(points, measured_units)]
    switch = sorted((band, model.switch_kick_s(unit["static_hz"], unit["toggled_hz"], unit["low_hz"]))
                    for (band, _), unit in zip(points, measured_units))

    divider = divider_table(setup)
    offset = detector_offset(setup)
    kicks = baton_dco.handover_kick(setup)
    release, closed = band_line(setup, bands.values())
    tables = model.Tables(coarse=list(enumerate(curve)), fine=fine, prop=prop, divider=divider,
                          offset_s=offset, kick_s=(kicks["up"], kicks["down"]), switch=switch,
                          release=release, closed=closed)
    found = {"units": units, "bands": bands, "kicks": kicks}
    return tables, found


# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------
def gear2_pp(result, cycles=64):
    """Sampled p-p over the last cycles of gear 2, or None when gear 2 never ran."""
    pgain = result.column("pgain")
    index = np.flatnonzero(pgain == GEAR_UNITS[2])
    if len(index) < cycles:
        return None
    window = index[-cycles:]
    if np.any(np.diff(window) != 1):
        raise bench.BenchError("gear 2 ran in pieces")
    values = result.log[window, model.LOG_COLUMNS.index("error_ps")]
    return float(values.max() - values.min()) * 1e-12


def rail_events(result):
    """Entries of the fine code into either rail."""
    code = result.column("fine_code")
    on_rail = (code <= 0) | (code >= 1023)
    return int(on_rail[0]) + int(np.count_nonzero(on_rail[1:] & ~on_rail[:-1]))


def gear_steps(result, tables):
    """Mean frequency step at each gear change in fine LSB, less that cycle's integral step.

    Changes with the fine code at a rail are left out.
    """
    pgain = result.column("pgain")
    mean = result.column("mean_hz")
    bb = result.column("bb")
    band = result.column("band")
    steps = {}
    code = result.column("fine_code")
    for change, (old, new) in enumerate(zip(GEAR_UNITS, GEAR_UNITS[1:])):
        index = np.flatnonzero((pgain[1:] == new) & (pgain[:-1] == old)) + 1
        for cycle in index:
            # a saturated accumulator cannot take the compensation
            if min(code[cycle - 1], code[cycle]) <= 0 or max(code[cycle - 1], code[cycle]) >= 1023:
                continue
            lsb = model.lsb_hz(tables, int(band[cycle]))
            integral = GEAR_STEP_LSB[change] * (1 if bb[cycle - 1] else -1)
            steps.setdefault(change, []).append((mean[cycle] - mean[cycle - 1]) / lsb - integral)
    return steps


def ideal_tie(edges, period):
    """Time-interval error of each edge against an ideal clock of the given period, mean removed."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3 or np.any(np.diff(edges) <= 0) or not period > 0:
        raise bench.BenchError("too few edges, edges out of order or no period for the jitter")
    error = edges - period * np.arange(len(edges))
    return error - error.mean()


def running_pp(edges, period, edges_per_window, stride):
    """p-p time-interval error over every window of edges_per_window edges, stepped by stride edges."""
    error = ideal_tie(edges, period)
    if len(error) < edges_per_window:
        raise bench.BenchError(f"{len(error)} edges, a window needs {edges_per_window}")
    windows = np.lib.stride_tricks.sliding_window_view(error, edges_per_window)[::stride]
    return np.ptp(windows, axis=1)


def limit_cycle_period(errors, longest=None):
    """Period of the limit cycle in reference cycles, from the largest line of its spectrum.

    The sampled phase error, its mean removed, is windowed and padded, and the
    period is the reciprocal of the frequency of the largest line, up to half
    the record (or longest). None when the error never moves.
    """
    values = np.asarray(errors, dtype=float)
    if len(values) < 8 or not np.all(np.isfinite(values)):
        raise bench.BenchError("too few or non-finite phase errors for the limit cycle")
    values = values - values.mean()
    if not np.ptp(values) > 0:
        return None
    longest = longest or len(values) / 2
    points = 16 * len(values)
    spectrum = np.abs(np.fft.rfft(values * np.hanning(len(values)), points))
    freqs = np.fft.rfftfreq(points)
    allowed = np.flatnonzero(freqs >= 1 / longest)
    peak = allowed[np.argmax(spectrum[allowed])]
    return float(1 / freqs[peak])


def repeat_fraction(bits, period):
    """Fraction of the decisions equal to the one a whole period earlier."""
    bits = np.asarray(bits)
    lag = int(round(period))
    if not 1 <= lag < len(bits):
        raise bench.BenchError(f"no lag of {lag} cycles in {len(bits)} decisions")
    return float(np.mean(bits[lag:] == bits[:-lag]))


def longest_after(result, start):
    bits = result.column("bb")[result.column("cycle") >= start]
    return measure.longest_run(bits)


def flag_cycles_of(result, start):
    flagged = np.flatnonzero((result.column("loss_of_lock") > 0) & (result.column("cycle") >= start))
    if not len(flagged):
        return None
    return int(result.column("cycle")[flagged[0]]) - start


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def band_for(tables, ratio):
    target = ratio * model.REFERENCE_HZ
    return min(range(512), key=lambda code: abs(model.coarse_hz(tables, code) - target))


def gains_for(tables, band):
    return max(1, min(63, round(4 * model.prop_unit_lsb(tables, band))))


def lock_sweep(image, folder, tables, tables_dir):
    """Automatic mode from reset over every ratio, residual error and initial phase.

    The first case of each ratio gives the search's own residual. The others
    step the DCO while the divider is held after the search, so that the
    gears start from the residuals of SWEEP_RESIDUALS.
    """
    cases = []
    for ratio in SWEEP_RATIOS:
        prop_q = gains_for(tables, band_for(tables, ratio))
        target = ratio * model.REFERENCE_HZ
        natural = None
        for phase in SWEEP_PHASES_PS:
            for residual in SWEEP_RESIDUALS:
                label = "search" if residual is None else f"{100 * residual:+g}"
                name = f"sweep_n{ratio}_r{label}_p{phase:g}"
                settings = dict(ratio=ratio, manual=0, prop_q=prop_q, phase_ps=f"{phase:g}",
                                cycles=SWEEP_CYCLES, lock_tail=LOCK_TAIL)
                if residual is not None:
                    if natural is None:
                        raise bench.BenchError("the sweep needs the search's own case first")
                    base, start = natural
                    step = ((1 + residual) / (1 + base) - 1) * 100
                    at_us = ((start + 1.75) * model.PERIOD_S + phase * 1e-12) * 1e6
                    settings["fstep_pct"] = f"{step:.6f}@{at_us:.6f}"
                result = model.run(image, folder, name, tables_dir, **settings)
                gear0 = np.flatnonzero(result.column("pgain") == GEAR_UNITS[0])
                if not len(gear0):
                    raise bench.BenchError(f"{name}: gear 0 never started")
                band = int(result.column("band")[gear0[0]])
                found = model.coarse_hz(tables, band) / target - 1
                if residual is None and natural is None:
                    natural = (found, int(gear0[0]))
                if residual is not None:
                    found = (1 + found) * (1 + step / 100) - 1
                cases.append((name, ratio, residual, phase, prop_q, found, result))
    return cases


def sweep_figures(cases, tables, gear_length):
    """Lock times, rail events, gear 2's p-p and the gear steps of a lock sweep, with its notes on stderr."""
    lock_times, rails, unlocked = [], 0, 0
    pps = {True: [], False: []}
    steps = {True: {}, False: {}}
    for name, ratio, residual, phase, prop_q, found, result in cases:
        rails += rail_events(result)
        locked = result.locked_cycle >= 0
        if locked:
            lock_times.append((result.locked_cycle + 0.5 - RESET_CYCLES) * model.PERIOD_S)
        else:
            sys.stderr.write(f"  {name}: never locked in {result.cycles} cycles, residual {100 * found:+.2f}%\n")
            lock_times.append(result.cycles * model.PERIOD_S)
            unlocked += 1
        pp = gear2_pp(result)
        if pp is None:
            sys.stderr.write(f"  {name}: gear 2 never ran 64 cycles\n")
        else:
            pps[locked].append(pp)
        for change, values in gear_steps(result, tables).items():
            steps[locked].setdefault(change, []).extend(values)

    # Cases that never locked are judged by the lock time, so gear 2 and the
    # gear steps are read from the others while any case locked.
    read_locked = unlocked < len(cases)
    worst = int(np.argmax(lock_times))
    residuals = [case[5] for case in cases]
    sys.stderr.write(f"  worst lock {lock_times[worst] * 1e6:.2f} us in {cases[worst][0]}; residuals "
                     f"{100 * min(residuals):+.2f} to {100 * max(residuals):+.2f} %; "
                     f"gear length {gear_length}; {unlocked} of {len(cases)} cases never locked\n")
    locked_times = [time_s for time_s, case in zip(lock_times, cases) if case[6].locked_cycle >= 0]
    if unlocked and locked_times:
        sys.stderr.write(f"  worst lock of the cases that locked {max(locked_times) * 1e6:.2f} us\n")
    return {"lock_times": lock_times, "worst": worst, "unlocked": unlocked, "rails": rails,
            "pps": pps[read_locked], "steps": steps[read_locked], "read_locked": read_locked}


def lock_jitter(image, folder, tables_dir, name, band, fine, prop_q, **extra):
    """Limit cycle of the lock gear over JITTER_CYCLES cycles after JITTER_SETTLE."""
    start, settings = manual_start(image, folder, tables_dir, name, band, fine, prop_q, 0.0, **extra)
    first = start + JITTER_SETTLE
    settings.update(cycles=first + JITTER_CYCLES + 1, edges_from=first, edges_cycles=JITTER_CYCLES)
    result = model.run(image, folder, name, tables_dir, **settings)
    period = model.PERIOD_S / 16
    edges = result.edges_s
    window = result.column("cycle") >= first
    paired = bool(result.column("paired")[window].all())
    bits = result.column("bb")[window][:JITTER_CYCLES]
    codes = result.column("fine_code")[window][:JITTER_CYCLES]

    # A loop that slips (a planted fault) still gives its jitter against the
    # ideal period, but its sampled error has no limit cycle to read.
    cycle = limit_cycle_period(model.errors(result, first)[:JITTER_CYCLES]) if paired else None
    if not paired:
        sys.stderr.write(f"  {name}: the divided clock slipped against the reference, so no limit cycle is read\n")
    return {
        "pp": float(np.ptp(ideal_tie(edges, period))),
        "running": running_pp(edges, period, 16 * JITTER_WINDOW, 16),
        "paired": paired,
        "period": cycle,
        "repeat": None if cycle is None else repeat_fraction(bits, cycle),
        "handovers": handovers(codes),
    }


def handovers(codes):
    """Changes of the split cell in a run of fine codes."""
    cells = np.asarray(codes, dtype=int) // 32
    return int(np.count_nonzero(np.diff(cells)))


def manual_start(image, folder, tables_dir, name, band, fine, prop_q, start_error_ps, fscale=1.0, **extra):
    """Manual lock-gear run whose first compared edge after the shift has the given error."""
    common = dict(ratio=16, manual=1, band=band, fine=fine, gear=3, prop_q=prop_q, fscale=f"{fscale:.12g}")
    probe = model.run(image, folder, f"{name}_probe", tables_dir, cycles=64, **common)
    start = model.first_compare_cycle(probe) + 1
    shift = model.reference_shift_s(*model.natural_errors(probe, start), start_error_ps * 1e-12)
    return start, dict(common, shift_ps=f"{shift * 1e12:.4f}", shift_cycle=start, **extra)


def main():
    setup = bench.Setup("model")
    tables, characterised = characterise(setup)
    decks_s = bench.child_cpu()
    tables.notes = [f"{setup.corner} corner, {setup.source}, {RUN}"]
    tables_dir = model.write_tables(setup.dir / "tables", tables)
    for band, units, fraction in tables.prop:
        if fraction <= 0:
            sys.stderr.write(f"  the proportional step at band {band}, {units} units is {100 * fraction:+.4f}%: "
                             "bb high slows the DCO\n")
    image = model.build(setup.dir, defines=[("GEAR_LENGTH", GEAR_LENGTH)])
    run = f"model, tables from the {setup.source}, {RUN} at {setup.corner}"

    # lock from reset
    cases = lock_sweep(image, setup.dir, tables, tables_dir)
    sweep = sweep_figures(cases, tables, GEAR_LENGTH)
    lock_times, worst, unlocked = sweep["lock_times"], sweep["worst"], sweep["unlocked"]
    pps, steps, read_locked, rails = sweep["pps"], sweep["steps"], sweep["read_locked"], sweep["rails"]

    # preset for the manual runs at 800 MHz
    band = band_for(tables, 16)
    prop_q = gains_for(tables, band)
    fine = model.fine_for(tables, band, 16 * model.REFERENCE_HZ)
    if fine is None:
        raise bench.BenchError(f"800 MHz lies outside the fine range of band {band}")

    # longest run after 200 ps steps with preset errors
    longest = 0
    for preset in (-PRESET_LSB, PRESET_LSB):
        for step in (-STEP_PS, STEP_PS):
            name = f"step_{preset:+d}_{step:+g}"
            start, settings = manual_start(image, setup.dir, tables_dir, name, band, fine + preset,
                                           prop_q, step, cycles=0)
            settings["cycles"] = start + STEP_CYCLES
            result = model.run(image, setup.dir, name, tables_dir, **settings)
            longest = max(longest, longest_after(result, start))

    # jitter in lock, at the preset and with the lock point on a cell boundary
    jitter = lock_jitter(image, setup.dir, tables_dir, "jitter", band, fine, prop_q)
    boundary_scale = 16 * model.REFERENCE_HZ / (model.fine_hz(tables, band, BOUNDARY_CODE)
                                                 + model.prop_unit_lsb(tables, band) * model.lsb_hz(tables, band) / 2)
    boundary = lock_jitter(image, setup.dir, tables_dir, "jitter_boundary", band, int(BOUNDARY_CODE + 0.5),
                           prop_q, fscale=boundary_scale)

    # 3% step in lock
    start, settings = manual_start(image, setup.dir, tables_dir, "flag", band, fine, prop_q, 0.0)
    step_at = start + FLAG_AFTER
    settings.update(cycles=step_at + FLAG_LIMIT,
                    fstep_pct=f"{FLAG_PCT:g}@{((step_at + 0.75) * model.PERIOD_S + float(settings['shift_ps']) * 1e-12) * 1e6:.6f}")
    result = model.run(image, setup.dir, "flag", tables_dir, **settings)
    flagged = flag_cycles_of(result, step_at)
    if not 0 <= result.locked_cycle <= step_at - FLAG_WINDOW:
        sys.stderr.write(f"  lock was not declared {FLAG_WINDOW} cycles before the 3% step "
                         f"(declared at cycle {result.locked_cycle}, step at {step_at})\n")
        flagged = FLAG_LIMIT
    elif flagged is None:
        sys.stderr.write(f"  the 3% step was not flagged within {FLAG_LIMIT} cycles\n")
        flagged = FLAG_LIMIT

    # figures
    # Every figure that was measured is printed before a missing one fails the bench.
    missing = []
    bench.report("lock_time_us", lock_times[worst] * 1e6, "us", run + f", {len(cases)} cases")
    if pps:
        bench.report("gear2_pp_ps", max(pps) * 1e12, "ps",
                     run + (", cases that locked" if read_locked else ", every case"))
    else:
        missing.append("gear 2 ran 64 cycles in no case of the sweep")
    bench.report("rail_events", rails, "", run)
    bench.report("longest_run", longest, "", run + ", +-200 ps steps, +-5 LSB presets")
    bench.report("flag_cycles", flagged, "", run + ", 3% step in lock")
    cycles = f", {JITTER_CYCLES} cycles in lock, ideal period"
    windows = f", every {JITTER_WINDOW} cycles of the {JITTER_CYCLES}"
    bench.report("jitter_pp_ps", jitter["pp"] * 1e12, "ps", run + cycles)
    bench.report("jitter_pp_64_min_ps", jitter["running"].min() * 1e12, "ps", run + windows)
    bench.report("jitter_pp_64_mean_ps", jitter["running"].mean() * 1e12, "ps", run + windows)
    bench.report("jitter_pp_64_max_ps", jitter["running"].max() * 1e12, "ps", run + windows)
    if jitter["paired"] and jitter["period"] is None:
        missing.append("the sampled error in lock never moved, so the limit cycle has no period")
    elif jitter["period"] is not None:
        bench.report("limit_cycle_period", jitter["period"], "cycles", run + ", largest line of the sampled error")
        bench.report("limit_cycle_repeat", jitter["repeat"], "", run + ", decisions equal to those a period earlier")
    bench.report("jitter_pp_boundary_ps", boundary["pp"] * 1e12, "ps",
                 run + cycles + f", lock point at fine code {BOUNDARY_CODE:g}")
    bench.report("boundary_handovers", boundary["handovers"], "", run + ", split-cell changes in those cycles")
    for change, label in enumerate(("01", "12", "23")):
        values = steps.get(change)
        if values:
            bench.report(f"gear_step_lsb_{label}", float(max(values, key=abs)), "LSB",
                         run + f", largest of {len(values)} changes off the rails, mean {np.mean(values):+.2f}")
        else:
            missing.append(f"no gear change {label} off the rails in the sweep")
    for name, unit in characterised["units"].items():
        suffix = "" if name == "800" else f"_{name}"
        where = f"{setup.source}, model bench at {setup.corner}, band {characterised['bands'][name]}, fine 512, one unit"
        bench.report(f"prop_unit_static_hz{suffix}", unit["static_hz"], "Hz", where + ", bb held high and low")
        bench.report(f"prop_unit_toggled_hz{suffix}", unit["toggled_hz"], "Hz",
                     where + ", bb changing every reference period")
        bench.report(f"prop_unit_ratio{suffix}", unit["toggled_hz"] / unit["static_hz"], "", where)
        bench.report(f"switch_kick_ps{suffix}",
                     model.switch_kick_s(unit["static_hz"], unit["toggled_hz"], unit["low_hz"]) * 1e12, "ps",
                     where + ", delay of the DCO phase at each rise of bb")
        sys.stderr.write(f"  band {characterised['bands'][name]}: the first and last held-low readings differ by "
                         f"{unit['low_drift_hz'] / 1e3:+.1f} kHz\n")
    for name, code in characterised["bands"].items():
        suffix = "" if name == "800" else f"_{name}"
        step, tau = model.release_at(tables, code)
        where = f"{setup.source}, band bench's release run at {setup.corner}, band {code}"
        bench.report(f"release_step_lsb{suffix}", step, "LSB", where + ", positive when the DCO slows")
        bench.report(f"open_tau_us{suffix}", tau * 1e6, "us", where + ", ac with the bypass open")
    slowest = max(tables.closed, key=lambda row: row[1])
    bench.report("closed_tau_ns", slowest[1] * 1e9, "ns",
                 f"{setup.source}, band bench's path deck at {setup.corner}, longest, step to code {slowest[0]}")
    sys.stderr.write("  closed line: " + ", ".join(f"{tau * 1e9:.1f} ns at {code}" for code, tau in tables.closed)
                     + "\n")
    for kind, kick in characterised["kicks"].items():
        bench.report(f"kick_{kind}_ps", kick * 1e12, "ps",
                     f"{setup.source}, finedac bench's hand-over run at {setup.corner}, delay of the DCO phase")
    bench.report("prop_lsb_q", prop_q, "quarter LSB", run + f", band {band}")
    bench.report("band_800", band, "", run)
    bench.report("fine_800", fine, "", run)
    cpu_s = bench.child_cpu()
    sys.stderr.write(f"  CPU: {decks_s:.1f} s in the transistor decks, {cpu_s - decks_s:.1f} s in the "
                     "model's build and runs in Icarus\n")
    bench.report("cpu_s", cpu_s, "s", run)
    if missing:
        raise bench.BenchError("; ".join(missing))

if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, model.ModelError, measure.MeasureError, OSError, ValueError) as error:
        bench.fail(str(error))
