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

import baton_bench as bench
import baton_measure as measure
import baton_model as model
import baton_netlist as net
import dco

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
TARGETS         = {"400": 400e6, "800": 800e6}
COARSE_CODES    = (0, 115, 300, 511)
FINE_CODES      = (0, 512, 1023)
CURVE_CYCLES    = 16
CURVE_STEPS     = 50
STOP_MARGIN     = 0.7
PROP_UNITS      = (31,)
PROP_SETTLE_S   = 20e-9
PROP_TOGGLES    = 3
PROP_MARGIN_S   = 2e-9
PROP_STEPS      = 50
GUESS_TOP_HZ    = 1.3e9
GUESS_ALPHA     = 0.7
HANDOVER_KICK_S = 0.0
DIVIDER_RATIOS  = (8, 11, 16)
DIVIDER_STEPS   = 40
DIVIDER_LEAD    = 7
DIVIDER_EDGES   = 3
DETECTOR_DECK   = Path(__file__).resolve().parent / "detector.sp"

GEAR_UNITS      = (31, 8, 2, 1)
GEAR_STEP_LSB   = (8, 2, 1)
GEAR_LENGTH     = 300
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
JITTER_SHORT    = 64
FLAG_AFTER      = 800
FLAG_PCT        = 3.0
FLAG_LIMIT      = 1024
FLAG_WINDOW     = 512
RESET_CYCLES    = 2

RUN = "schematic, model bench"


# ------------------------------------------------------------------------------
# DCO curves and proportional step
# ------------------------------------------------------------------------------
def dco_fixture(setup):
    """The dco bench's fixture with bb toggling at the reference rate."""
    text = dco.fixture(setup)
    vdd, period = setup.vdd, 1 / model.REFERENCE_HZ
    width = period / 2 - 100e-12
    static = ["v_bb bb 0 dc 0", f"v_bb_n bb_n 0 dc {vdd:g}"]
    if any(line not in text for line in static):
        raise bench.BenchError("the dco fixture no longer holds bb with dc sources")
    return (text.replace(static[0], f"v_bb bb 0 pulse(0 {vdd:g} 0 100p 100p {width:.4g} {period:.4g})")
                .replace(static[1], f"v_bb_n bb_n 0 pulse({vdd:g} 0 0 100p 100p {width:.4g} {period:.4g})"))


def curve_deck(setup, coarse_codes, fine_points, prop_points):
    """Band current by DC, then frequency transients and the switch toggling.

    The frequency points run with no proportional units, so bb toggling moves
    nothing and the figures are those of the switch off.
    """
    pins = dco.Pins(setup.vdd)
    vdd = setup.vdd
    control = [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale",
               "set wr_vecnames", "option numdgt=12", dco.SAVED + " bb"]

    # band current sweep
    for code in range(dco.BAND_CODES):
        control += pins.move(code, dco.FINE_MID, 0, 0)
        control += ["op", f"let band_current_{code} = i(v_band_supply)", f"print band_current_{code}",
                    "destroy all"]

    # frequency points
    for name, band, fine, guess in [(f"coarse_{code}", code, dco.FINE_MID, guess)
                                    for code, guess in coarse_codes] + fine_points:
        step = 1 / (CURVE_STEPS * 1.1 * guess)
        stop = dco.SETTLE_S + (CURVE_CYCLES + 2) / (STOP_MARGIN * guess)
        control += pins.move(band, fine, 0, 0)
        control += dco.tran_lines(name, f"{step:.4g}", f"{stop:.4g}", CURVE_CYCLES, vdd)

    # switch toggling
    stop = PROP_SETTLE_S + PROP_TOGGLES / model.REFERENCE_HZ
    for index, (band, units, guess) in enumerate(prop_points):
        step = 1 / (PROP_STEPS * guess)
        control += pins.move(band, dco.FINE_MID, units, 0)
        control += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                    f"wrdata prop_{index}.txt v(dco_clk) v(bb)",
                    "destroy all"]
    control += [".endc", ".end"]
    return "\n".join([setup.preamble("* BATON model curves and proportional step"), dco_fixture(setup),
                      *control])


def prop_fraction(time_s, clock, switch, level, start, margin=PROP_MARGIN_S):
    """Signed step of frequency with bb high against bb low, as a fraction.

    Each half period of bb gives one mean period from the DCO edges that lie
    wholly inside it, margin after its edge, so the switch's own settling is
    left out. Positive means bb high raises the frequency.
    """
    edges = measure.crossings(time_s, clock, level, "rise")
    turns = measure.crossings(time_s, switch, level, "rise")
    falls = measure.crossings(time_s, switch, level, "fall")
    bounds = sorted([(t, 1) for t in turns if t >= start] + [(t, 0) for t in falls if t >= start])
    periods = {0: [], 1: []}
    for (begin, state), (end, _) in zip(bounds, bounds[1:]):
        inside = edges[(edges >= begin + margin) & (edges <= end)]
        if len(inside) < 2:
            raise bench.BenchError(f"only {len(inside)} DCO edges in a bb half period at {begin:g} s")
        periods[state].append((inside[-1] - inside[0]) / (len(inside) - 1))
    if len(periods[0]) < 2 or len(periods[1]) < 2:
        raise bench.BenchError("too few bb half periods to measure the proportional step")
    high = sum(periods[1]) / len(periods[1])
    low = sum(periods[0]) / len(periods[0])
    return low / high - 1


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
# Characterisation
# ------------------------------------------------------------------------------
def characterise(setup):
    """Every table of the model at the setup's corner, on transistors."""

    # The bands and time steps come from a guess of the curve, set high so that
    # the fast corner still gets the dco bench's steps a cycle.
    guess = {code: GUESS_TOP_HZ * ((dco.BASE_UNITS + code) / (dco.BASE_UNITS + 511)) ** GUESS_ALPHA
             for code in range(512)}
    coarse_codes = [(code, guess[code]) for code in COARSE_CODES]
    bands = {name: min(range(512), key=lambda code: abs(guess[code] - target)) for name, target in TARGETS.items()}
    fine_points = [(f"fine_{band}_{code}", band, code, guess[band]) for band in bands.values() for code in FINE_CODES]
    prop_points = [(band, units, guess[band]) for band in bands.values() for units in PROP_UNITS]
    _, figures, _ = bench.run_deck(setup, "curves", curve_deck(setup, coarse_codes, fine_points, prop_points))

    # coarse curve, log f against log I between measured transients
    currents = [dco.figure(figures, f"band_current_{code}") for code in range(dco.BAND_CODES)]
    measured = {code: dco.frequency(figures, f"coarse_{code}") for code in COARSE_CODES}
    for name, band, code, _ in fine_points:
        if code == dco.FINE_MID:
            measured[band] = dco.frequency(figures, name)
    curve = dco.interpolate([(currents[code], freq) for code, freq in measured.items()], currents)
    fine = [(band, code, dco.frequency(figures, name)) for name, band, code, _ in fine_points]

    prop = []
    for index, (band, units, _) in enumerate(prop_points):
        time_s, waves = measure.read_wrdata(setup.dir / f"prop_{index}.txt", ["v(dco_clk)", "v(bb)"])
        prop.append((band, units, prop_fraction(time_s, waves["v(dco_clk)"], waves["v(bb)"],
                                                setup.vdd / 2, PROP_SETTLE_S)))
    divider = divider_table(setup)
    offset = detector_offset(setup)
    return model.Tables(coarse=list(enumerate(curve)), fine=fine, prop=prop, divider=divider,
                        offset_s=offset, kick_s=HANDOVER_KICK_S)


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


def manual_start(image, folder, tables_dir, name, band, fine, prop_q, start_error_ps, **extra):
    """Manual lock-gear run whose first compared edge after the shift has the given error."""
    common = dict(ratio=16, manual=1, band=band, fine=fine, gear=3, prop_q=prop_q)
    probe = model.run(image, folder, f"{name}_probe", tables_dir, cycles=64, **common)
    start = model.first_compare_cycle(probe) + 1
    shift = model.reference_shift_s(*model.natural_errors(probe, start), start_error_ps * 1e-12)
    return start, dict(common, shift_ps=f"{shift * 1e12:.4f}", shift_cycle=start, **extra)


def main():
    setup = bench.Setup("model")
    tables = characterise(setup)
    decks_s = bench.child_cpu()
    tables.notes = [f"{setup.corner} corner, {RUN}"]
    tables_dir = model.write_tables(setup.dir / "tables", tables)
    for band, units, fraction in tables.prop:
        if fraction <= 0:
            sys.stderr.write(f"  the proportional step at band {band}, {units} units is {100 * fraction:+.4f}%: "
                             "bb high slows the DCO\n")
    image = model.build(setup.dir, defines=[("GEAR_LENGTH", GEAR_LENGTH)])
    run = f"model, tables from the {RUN} at {setup.corner}"

    # lock from reset
    cases = lock_sweep(image, setup.dir, tables, tables_dir)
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
    pps, steps = pps[read_locked], steps[read_locked]
    worst = int(np.argmax(lock_times))
    residuals = [case[5] for case in cases]
    sys.stderr.write(f"  worst lock {lock_times[worst] * 1e6:.2f} us in {cases[worst][0]}; residuals "
                     f"{100 * min(residuals):+.2f} to {100 * max(residuals):+.2f} %; "
                     f"gear length {GEAR_LENGTH}; {unlocked} of {len(cases)} cases never locked\n")
    locked_times = [time_s for time_s, case in zip(lock_times, cases) if case[6].locked_cycle >= 0]
    if unlocked and locked_times:
        sys.stderr.write(f"  worst lock of the cases that locked {max(locked_times) * 1e6:.2f} us\n")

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

    # jitter in lock
    start, settings = manual_start(image, setup.dir, tables_dir, "jitter", band, fine, prop_q, 0.0)
    settings.update(cycles=start + JITTER_SETTLE + JITTER_CYCLES + 1, edges_from=start + JITTER_SETTLE,
                    edges_cycles=JITTER_CYCLES)
    result = model.run(image, setup.dir, "jitter", tables_dir, **settings)
    jitter, _ = measure.tie_pp(result.edges_s)
    short_stop = result.edges_s[0] + JITTER_SHORT * model.PERIOD_S
    jitter_short, _ = measure.tie_pp(result.edges_s, stop=short_stop)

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
    bench.report("jitter_pp_ps", jitter * 1e12, "ps", run + f", {JITTER_CYCLES} cycles in lock")
    bench.report("jitter_pp_64_ps", jitter_short * 1e12, "ps", run + f", first {JITTER_SHORT} cycles")
    for change, label in enumerate(("01", "12", "23")):
        values = steps.get(change)
        if values:
            bench.report(f"gear_step_lsb_{label}", float(max(values, key=abs)), "LSB",
                         run + f", largest of {len(values)} changes off the rails, mean {np.mean(values):+.2f}")
        else:
            missing.append(f"no gear change {label} off the rails in the sweep")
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
