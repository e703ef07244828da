#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  Loop bench: whole transistor run and model comparison
# ------------------------------------------------------------------------------
import math
import os
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import numpy as np

import baton_band
import baton_bench as bench
import baton_dco as dco
import baton_loop as loop
import baton_measure as measure
import baton_model as model

STEP_S          = loop.STEP_S
SETTLE_CYCLES   = 520
LOCK_HOLD       = 128
IN_LOCK_CYCLES  = 64
WHOLE_CYCLES    = loop.RUN_CYCLES
TAIL_CYCLES     = loop.LOCK_CYCLES
PROBE_CYCLES    = 3.6
START_CYCLES    = 80
MAX_STEP        = "33p"
CELL_CODES      = 32
LOCAL_CODES     = 32
RUN_MINUTES     = 80
EDGE_REACH      = 16
TIMESTEP_CYCLES = 10
MARGIN_OFFSETS  = (-2.0, -1.5, -1.0, -0.5, 0.5, 1.0, 1.5, 2.0)
FIRST_BAND      = 255
FIRST_FLOOR_HZ  = 480e6
ALPHA_GUESS     = 0.67
SEARCH_STEPS    = 10
FLOOR_MARGIN    = dco.FLOOR_MARGIN


Corner = namedtuple("Corner", "band fine curve unit_hz alpha static_hz kick")


# ---------------------------------------------------------------- runs
class Runner:
    """Runs decks in the bench folder and keeps each run's CPU seconds and time points."""

    def __init__(self, setup):
        self.setup = setup
        self.cpu = {}
        self.points = {}
        self.profiles = {}

    def run(self, name, text, minutes=40):
        log, figures, self.cpu[name] = bench.run_deck(self.setup, name, text, minutes=minutes)
        self.points[name] = loop.timesteps(log)
        self.profiles[name] = loop.profile(log)
        return figures

    def waves(self, name, names):
        return measure.read_wrdata(self.setup.dir / f"{name}.txt", names)


# ---------------------------------------------------------------- characterisation
def frequencies(setup, points, name, floors):
    """Frequency at each (band, fine, pgain) point with bb toggling, from one ngspice run.

    Each point's run is cut to the length that its floor, a lower bound on its
    frequency, needs. A point whose run still ends short is run again at the
    default length.
    """
    _, figures, _ = bench.run_deck(setup, name, dco.frequency_deck(setup, points, "toggle", floors))
    short = [index for index in range(len(points)) if f"short_{index}" in figures]
    if short:
        _, again, _ = bench.run_deck(setup, f"{name}_again", dco.frequency_deck(setup, [points[i] for i in short]))
        for position, index in enumerate(short):
            figures.pop(f"freq_{index}", None)
            if f"freq_{position}" in again and f"short_{position}" not in again:
                figures[f"freq_{index}"] = again[f"freq_{position}"]
    found = []
    for index, point in enumerate(points):
        freq = figures.get(f"freq_{index}")
        if freq is None or not math.isfinite(freq) or freq <= 0:
            raise bench.BenchError(f"{name}: no frequency for point {point}")
        found.append(freq)
    return found


def band_law(seen, target_hz):
    """Power law of frequency on band current through the measured codes nearest the target.

    Returns the law as a function of the code. With one code measured the
    exponent is ALPHA_GUESS; with two or more it is fitted to the two codes
    nearest the target.
    """
    nearest = sorted(seen, key=lambda code: abs(math.log(seen[code] / target_hz)))[:2]
    alpha = ALPHA_GUESS
    if len(nearest) == 2:
        code_a, code_b = nearest
        fitted = math.log(seen[code_b] / seen[code_a]) / math.log(
            (loop.BASE_UNITS + code_b) / (loop.BASE_UNITS + code_a))
        if 0.2 <= fitted <= 2:
            alpha = fitted
    code = nearest[0]
    return lambda other: seen[code] * ((loop.BASE_UNITS + other) / (loop.BASE_UNITS + code)) ** alpha, alpha


def band_guess(seen, target_hz):
    """Band code, as a real number, at which the target falls on the law through the nearest codes."""
    _, alpha = band_law(seen, target_hz)
    code = min(seen, key=lambda code: abs(math.log(seen[code] / target_hz)))
    return (loop.BASE_UNITS + code) * (target_hz / seen[code]) ** (1 / alpha) - loop.BASE_UNITS


def find_band(setup, target_hz, fine=512, pgain=1):
    """Band nearest the target, searched from a guess fitted to the codes measured so far.

    Returns the band and every measured (code, Hz). The search ends when two
    adjacent codes straddle the target, or at an end of the range.
    """
    seen = dict(zip([FIRST_BAND], frequencies(setup, [(FIRST_BAND, fine, pgain)], f"band_{FIRST_BAND}",
                                              [FIRST_FLOOR_HZ])))
    for _ in range(SEARCH_STEPS):
        low = max((code for code in seen if seen[code] < target_hz), default=-1)
        high = min((code for code in seen if seen[code] >= target_hz), default=512)
        if high - low == 1 or (low == -1 and 0 in seen) or (high == 512 and 511 in seen):
            break
        guess = min(max(band_guess(seen, target_hz), 0), 511)
        codes = [code for code in (math.floor(guess), math.floor(guess) + 1) if low < code < high and code <= 511]
        if not codes:
            codes = [(low + high) // 2]
        # A floor above the frequency only costs a longer run of that point.
        law, _ = band_law(seen, target_hz)
        found = frequencies(setup, [(code, fine, pgain) for code in codes], f"band_{codes[0]}",
                            [FLOOR_MARGIN * law(code) for code in codes])
        seen.update(zip(codes, found))
    else:
        raise bench.BenchError(f"the band search did not close in {SEARCH_STEPS} steps: {sorted(seen.items())}")
    low = max((code for code in seen if seen[code] < target_hz), default=0)
    high = min((code for code in seen if seen[code] >= target_hz), default=511)
    return min((low, high), key=lambda code: abs(seen[code] - target_hz)), seen


def fine_preset(setup, band, target_hz, centre_hz, pgain=1, codes=(0, 256, 768, 1023)):
    """Fine code for the target with bb toggling, and the band's fine curve.

    centre_hz is the band's frequency at code 512, already measured by the
    search. Returns None for the code when the target lies outside the curve.
    """
    found = frequencies(setup, [(band, code, pgain) for code in codes], f"fine_curve_{band}",
                        [FLOOR_MARGIN * centre_hz] * len(codes))
    curve = sorted([*zip(codes, found), (512, centre_hz)])
    for (code_a, freq_a), (code_b, freq_b) in zip(curve, curve[1:]):
        if freq_b <= freq_a:
            raise bench.BenchError(f"fine curve not rising between codes {code_a} and {code_b}")
    for (code_a, freq_a), (code_b, freq_b) in zip(curve, curve[1:]):
        if freq_a <= target_hz <= freq_b:
            return round(code_a + (target_hz - freq_a) * (code_b - code_a) / (freq_b - freq_a)), curve
    return None, curve


def characterise(setup):
    """Band, fine curve with bb toggling, proportional unit and alpha at the corner."""
    band, searched = find_band(setup, loop.TARGET_HZ)
    for _ in range(3):
        if band not in searched:
            searched.update(zip([band], frequencies(setup, [(band, 512, 1)], f"band_{band}",
                                                    [FLOOR_MARGIN * min(searched.values())])))
        fine, curve = fine_preset(setup, band, loop.TARGET_HZ, searched[band])
        if fine is not None:
            break
        band += 1 if loop.TARGET_HZ > curve[-1][1] else -1
    if fine is None:
        bench.fail(f"800 MHz lies outside the fine range near band {band}: {curve}")
    curve = local_curve(setup, band, fine, curve)

    static_hz, unit_hz = dco.proportional_unit(setup, band, fine)
    kick = dco.handover_kick(setup)

    neighbours = sorted(searched, key=lambda code: abs(code - band))[:2]
    if len(neighbours) < 2 or neighbours[0] == neighbours[1]:
        raise bench.BenchError("the band search left no two codes for alpha")
    code_a, code_b = sorted(neighbours)
    alpha = math.log(searched[code_b] / searched[code_a]) / math.log(
        (loop.BASE_UNITS + code_b) / (loop.BASE_UNITS + code_a))
    sys.stderr.write(f"preset band {band}, fine {fine}; fine curve {curve}; unit {unit_hz / 1e3:.1f} kHz; "
                     f"alpha {alpha:.3f}\n")
    return Corner(band, fine, curve, unit_hz, alpha, static_hz, kick)


def local_curve(setup, band, fine, curve):
    """The fine curve with the preset and a cell either side of it added.

    The probe's correction moves the preset by a few codes, so the slope it uses
    is read across one cell on each side rather than across 256 codes. A single
    frequency point carries about 1e-4 of numerical spread, so a narrower span
    would give the slope no better than the wide one.
    """
    known = dict(curve)
    codes = [code for code in (fine - LOCAL_CODES, fine, fine + LOCAL_CODES)
             if 0 <= code < loop.FINE_CODES and code not in known]
    if not codes:
        return sorted(known.items())
    floor = FLOOR_MARGIN * min(known.values())
    measured = frequencies(setup, [(band, code, 1) for code in codes], f"fine_local_{band}", [floor] * len(codes))
    known.update(zip(codes, measured))
    return sorted(known.items())


# ---------------------------------------------------------------- probe
def probe(runner, band, fine, fit=None, name="probe"):
    """Short run of the very deck that follows, up to the third divided edge."""
    setup = runner.setup
    stop = START_CYCLES * loop.PERIOD
    runner.run(name, loop.loop_deck(setup, band, fine, stop, name=name, fit=fit,
                                    max_step=MAX_STEP if fit is None else None, until=("div_clk", PROBE_CYCLES)))
    time_s, waves = runner.waves(name, loop.vectors(fit is None))
    return loop.probe_figures(time_s, waves, setup.vdd, fit is None)


# ---------------------------------------------------------------- preset
def preset(setup, runner):
    """Band and fine code from the characterisation, corrected by a probe of the very deck that runs."""
    found = characterise(setup)
    return corrected_preset(runner, found.band, found.fine, found.curve, found.unit_hz, found.alpha)


def corrected_preset(runner, band, fine, curve, unit_hz, alpha):
    """The fine code moved by the frequency that a probe of the loop deck reads."""
    first = probe(runner, band, fine)
    fit = loop.Fit(band, curve, unit_hz, alpha, first["divider_delay_s"], first["high_cycles"])
    mean_hz = first["held_hz"] - (first["bb_held"] - 0.5) * unit_hz
    fit = fit.shifted(mean_hz - fit.frequency(fine, 0.5))
    corrected = fit.code_for(loop.TARGET_HZ)
    first["fine"] = fine
    sys.stderr.write(f"probe: {first['held_hz'] / 1e6:.4f} MHz held with bb {first['bb_held']}, fine {fine} "
                     f"moved to {corrected}; natural phase {first['natural_s'] * 1e12:.1f} ps\n")
    return band, corrected, fit, first


def boundary_band(band, curve, alpha, reach=4):
    """Band within reach of the preset whose code for the target lies nearest a fine cell boundary.

    A neighbouring band scales the whole fine curve by ((BASE + b) / (BASE + band))^alpha.
    Returns (band, code) with the code as a real number; boundaries at the ends of the
    range are not counted, as the loop could not toggle across them.
    """
    codes, freqs = zip(*sorted(curve))
    found = []
    for candidate in range(band - reach, band + reach + 1):
        scale = ((loop.BASE_UNITS + candidate) / (loop.BASE_UNITS + band)) ** alpha
        wanted = loop.TARGET_HZ / scale
        if not freqs[0] <= wanted <= freqs[-1]:
            continue
        code = float(np.interp(wanted, freqs, codes))
        boundary = CELL_CODES * round(code / CELL_CODES)
        if CELL_CODES <= boundary <= loop.FINE_CODES - CELL_CODES:
            found.append((abs(code - boundary), candidate, code))
    if not found:
        raise bench.BenchError(f"no band within {reach} of {band} puts the target inside the fine range")
    _, candidate, code = min(found)
    return candidate, code


def start_phase(fit, first, fine):
    """The probe's natural phase moved to the corrected fine preset."""
    return loop.moved_phase(first["natural_s"], first["sample_s"], first["fine_set_s"],
                            fit.frequency(first["fine"], 0.5), fit.frequency(fine, 0.5))


# ---------------------------------------------------------------- in-lock run
def in_lock(runner, band, fine, fit, first, cycles=IN_LOCK_CYCLES, max_step=MAX_STEP, name="in_lock"):
    """Every block as transistors, started in lock, for 64 reference cycles."""
    setup = runner.setup
    vdd = setup.vdd
    shift_from = first["first_div_s"] + loop.PERIOD / 4
    stop = shift_from + (START_CYCLES + cycles) * loop.PERIOD
    runner.run(name, loop.loop_deck(setup, band, fine, stop, shift_from, start_phase(fit, first, fine), name,
                                    max_step=max_step, until=("div_clk", cycles + 1.5)), minutes=100)
    time_s, waves = runner.waves(name, loop.vectors())

    held = loop.probe_figures(time_s, waves, vdd)
    if abs(held["first_div_s"] - first["first_div_s"]) > loop.PERIOD / 4:
        raise bench.BenchError("the divider was released at another time than in the probe")
    mean_hz = held["held_hz"] - (held["bb_held"] - 0.5) * fit.unit_hz
    preset_error = (mean_hz - loop.TARGET_HZ) / fit.lsb_hz(fine)

    start_ref = loop.edges(time_s, waves["v(ref_clk)"], vdd / 2, shift_from + loop.PERIOD / 2)
    start_div = loop.edges(time_s, waves["v(div_clk)"], vdd / 2, shift_from)
    start_error = measure.phase_errors(start_ref[:2], start_div)[0]

    tail_start = time_s[-1] - cycles * loop.PERIOD
    ref = loop.edges(time_s, waves["v(ref_clk)"], vdd / 2, tail_start)
    div = loop.edges(time_s, waves["v(div_clk)"], vdd / 2, tail_start - loop.PERIOD / 2)
    ring = loop.edges(time_s, waves["v(dco_clk)"], vdd / 2, tail_start - loop.PERIOD)
    errors = measure.phase_errors(ref, div)
    bits = loop.decisions(time_s, waves["v(bb)"], ref[:-1], vdd)
    counts = loop.edge_counts(ring, div[div >= tail_start - loop.PERIOD / 2])
    sign = loop.correction_sign(ref, errors, ring, bits)

    out = loop.edges(time_s, waves["v(clk_out)"], vdd / 2, tail_start)
    jitter, period = measure.tie_pp(out)
    spur = measure.spur_dbc(time_s, waves["v(clk_out)"], loop.REFERENCE_HZ, tail_start, cycles,
                            loop.REFERENCE_HZ)
    window = time_s >= tail_start
    power = -vdd * loop.trapezoid(waves["i(vdda)"][window], time_s[window]) / (time_s[-1] - tail_start)
    locked = int(len(counts) > 0 and min(counts) == max(counts) == loop.RATIO and sign > 0)
    return {
        "inlock_locked": locked,
        "edge_count_min": min(counts), "edge_count_max": max(counts),
        "correction_sign": sign,
        "preset_error_lsb": preset_error,
        "start_error_ps": start_error * 1e12,
        "jitter_pp_ps": jitter * 1e12,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "output_mhz": 1e-6 / period,
        "inlock_error_pp_ps": float(errors.max() - errors.min()) * 1e12,
    }


# ---------------------------------------------------------------- settling run
def settling(runner, band, fine, fit):
    """Fitted stand-ins for the oscillator and divider, from a 200 ps step until lock is held."""
    setup = runner.setup
    vdd = setup.vdd
    start = probe(runner, band, fine, fit, "settle_probe")
    shift_from = start["first_div_s"] + loop.PERIOD / 4
    shift = start["natural_s"] - STEP_S
    stop = shift_from + SETTLE_CYCLES * loop.PERIOD
    runner.run("settling", loop.loop_deck(setup, band, fine, stop, shift_from, shift, "settling", fit=fit,
                                          max_step=None, until=("locked", LOCK_HOLD + 2)), minutes=60)
    time_s, waves = runner.waves("settling", loop.vectors(False))

    ref = loop.edges(time_s, waves["v(ref_clk)"], vdd / 2, shift_from + loop.PERIOD / 2)
    div = loop.edges(time_s, waves["v(div_clk)"], vdd / 2, shift_from)
    errors = measure.phase_errors(ref, div)
    times = ref[:len(errors)]
    settle = measure.settling_time(times - times[0], errors)
    bits = loop.decisions(time_s, waves["v(bb)"], ref[:-1], vdd)
    declared, dropped, lost = loop.logic_flags(time_s, waves, vdd)
    held_cycles = 0.0 if declared is None else (time_s[-1] - declared) / loop.PERIOD
    locked = int(declared is not None and not dropped and lost == 0 and held_cycles >= LOCK_HOLD)
    result = {
        "settle_locked": locked,
        "longest_run": measure.longest_run(bits),
        "loss_of_lock_count": lost,
        "initial_error_ps": errors[0] * 1e12,
        "lock_cycle": -1 if declared is None else (declared - times[0]) / loop.PERIOD,
        "held_cycles": held_cycles,
    }
    if settle is not None:
        result["settle_ns"] = settle * 1e9
    return result, times - times[0], errors


# ---------------------------------------------------------------- model comparison
def compare(setup, band, fine, fit, first, times, errors, settle_ns):
    """The loop model from the settling run's first measured error, settled by the same measure."""
    tables = model.loop_tables(band, fit.fine_curve, fit.unit_hz, first["divider_delay_s"], ratio=loop.RATIO,
                               toggled_units=1, high_cycles=first["high_cycles"])
    found = model.settle_errors(setup.dir / "model", tables, band, fine, loop.RATIO, float(errors[0]), len(errors),
                                release=baton_band.release(setup, band))
    settle_model = measure.settling_time(times, np.asarray(found))
    result = {}
    if settle_model is not None:
        result["model_settle_ns"] = settle_model * 1e9
    if settle_model is not None and settle_ns is not None:
        result["settle_error_pct"] = measure.settle_error_pct(settle_model, settle_ns * 1e-9)
    else:
        sys.stderr.write("  a settling time is undefined, so no settle_error_pct is printed\n")
    return result


# ---------------------------------------------------------------- main
def two_runs():
    started = time.time()
    setup = bench.Setup("loop")
    runner = Runner(setup)
    figures = {}

    band, corrected, fit, first = preset(setup, runner)
    # The settling run needs only the preset, so it runs beside the in-lock run.
    with ThreadPoolExecutor(max_workers=1) as beside:
        settled = beside.submit(settling, runner, band, corrected, fit)
        inlock = in_lock(runner, band, corrected, fit, first)
        settle, times, errors = settled.result()
    figures.update(settle)
    figures.update(compare(setup, band, corrected, fit, first, times, errors, settle.get("settle_ns")))
    figures.update(inlock)
    figures["locked"] = int(settle["settle_locked"] == 1 and inlock["inlock_locked"] == 1)

    runs = {
        "locked": "settling and in-lock runs", "settle_locked": "settling run", "settle_ns": "settling run",
        "longest_run": "settling run", "loss_of_lock_count": "settling run", "initial_error_ps": "settling run",
        "lock_cycle": "settling run", "held_cycles": "settling run",
        "model_settle_ns": "loop model from the settling run's first error",
        "settle_error_pct": "loop model against the settling run",
    }
    transistor = f"in-lock run, {setup.corner}, {setup.source}"
    fitted = f"settling run (fitted oscillator and divider), {setup.corner}, {setup.source}"
    order = ["locked", "settle_locked", "inlock_locked", "settle_ns", "model_settle_ns", "settle_error_pct", "lock_cycle", "held_cycles", "longest_run",
             "loss_of_lock_count", "initial_error_ps", "edge_count_min", "edge_count_max", "correction_sign",
             "preset_error_lsb", "start_error_ps", "jitter_pp_ps", "inlock_error_pp_ps", "spur_dbc", "power_mw", "output_mhz"]
    for name in order:
        if name in figures:
            where = runs.get(name, transistor)
            bench.report(name, figures[name], "", fitted if where == "settling run" else
                         (transistor if where == transistor else f"{where}, {setup.corner}"))
    if "settle_ns" not in figures:
        sys.stderr.write("  the settling run's phase error never settled, so no settle_ns is printed\n")
    bench.report("preset_band", band, "", "characterisation")
    bench.report("preset_fine", corrected, "", "characterisation and probe")
    for name, label in (("probe", "probe"), ("settle_probe", "settle_probe"), ("settling", "settle"),
                        ("in_lock", "inlock")):
        bench.report(f"{label}_cpu_s", runner.cpu[name], "s", name)
        bench.report(f"{label}_timesteps", runner.points[name], "", name)
    bench.report("cpu_s", bench.child_cpu(), "s", "whole bench")
    bench.report("wall_s", time.time() - started, "s", "whole bench")


def timestep():
    """Ten cycles in lock at the bench's step ceiling and tolerance, and at 200 steps a DCO cycle.

    Each setting gets its own probe, because the ring's simulated frequency
    moves by about 0.04% between the two ceilings, which would leave the finer
    run drifting 10 ps a cycle from a preset probed at the coarser one. The
    finer run keeps ngspice's own truncation tolerance for event-driven decks,
    so that it is the reference for the ceiling and the tolerance alike.
    """
    started = time.time()
    setup = bench.Setup("loop")
    runner = Runner(setup)
    characterised = characterise(setup)
    fine_step = f"{1e12 / (200 * loop.TARGET_HZ):.3g}p"
    jitter = {}
    for name, max_step, trtol in (("coarse", MAX_STEP, loop.TRTOL), ("fine", fine_step, 1)):
        found, _, edges = held_probe(runner, characterised, f"{name}_probe", max_step, trtol)
        jitter[name] = ten_cycles(runner, found, edges, max_step, trtol, f"step_{name}")
    run = f"in-lock run of {TIMESTEP_CYCLES} cycles, phase and period fitted, {setup.corner}, {setup.source}"
    bench.report("jitter_pp_coarse_ps", jitter["coarse"], "ps", f"{run}, ceiling {MAX_STEP}, trtol {loop.TRTOL}")
    bench.report("jitter_pp_fine_ps", jitter["fine"], "ps", f"{run}, ceiling {fine_step}, trtol 1")
    bench.report("jitter_difference_ps", jitter["coarse"] - jitter["fine"], "ps", run)
    report_cpu(runner, started)


def ten_cycles(runner, found, edges, max_step, trtol, name):
    """Output jitter, phase and period fitted, over the cycles that follow a release with no phase step."""
    setup = runner.setup
    vdd = setup.vdd
    figures = step_run(runner, found, name, TIMESTEP_CYCLES, edges, step_s=0.0, max_step=max_step, trtol=trtol)
    time_s, waves = runner.waves(name, loop.vectors())
    ref = loop.edges(time_s, waves["v(ref_clk)"], vdd / 2, figures["step_alter_s"], time_s[-1] - loop.PERIOD / 2)
    errors = measure.phase_errors(ref, loop.edges(time_s, waves["v(div_clk)"], vdd / 2))
    sys.stderr.write(f"{name}: sampled errors " + " ".join(f"{error * 1e12:.1f}" for error in errors) + " ps\n")
    out = loop.edges(time_s, waves["v(clk_out)"], vdd / 2, figures["step_alter_s"] + loop.PERIOD)
    return measure.tie_pp(out)[0] * 1e12


# ---------------------------------------------------------------- whole transistor run
def bridge_plan(runner, presets, name, image, edges=None, reach=0):
    """Start levels, the static lines that a bridge drives, and their kit-cell edges.

    The logic image holds its reset codes at the preset, so only the
    proportional gain may move before the release. Edges already measured are
    kept; the others are measured, together with those of every line that a
    preset within reach codes would bridge, so that a moved preset needs no
    deck of its own.
    """
    setup = runner.setup
    levels, changed = loop.cosim.logic_start(setup, presets, loop.PERIOD, loop.RESET_CYCLES * loop.PERIOD,
                                             f"{name}_levels", vvp=image)
    moved = sorted(pin for pin in changed if loop.cosim.pin_class(pin) != "pgain")
    if moved:
        raise bench.BenchError(f"{name}: the logic moves {moved[0]} before the release, so its reset codes "
                               f"are not the preset")
    # The gain lines start at their reset level, which the logic holds until its last write.
    levels = {pin: 1 - level if pin in changed else level for pin, level in levels.items()}
    bridged = loop.static_lines(changed, presets["fine"])
    wanted = set(bridged)
    for fine in range(presets["fine"] - reach, presets["fine"] + reach + 1):
        if 0 <= fine < loop.FINE_CODES:
            wanted.update(loop.static_lines(changed, fine))
    edges = dict(edges or {})
    missing = sorted(pin for pin in wanted if pin not in edges)
    if missing:
        figures = runner.run(f"{name}_edges", loop.edge_deck(setup, levels, missing, f"{name}_edges"), minutes=10)
        edges.update(loop.pin_edges(figures, missing))
    times = [time for pin in bridged for time in edges[pin]]
    sys.stderr.write(f"{len(bridged)} static lines bridged, kit-cell edges of {min(times) * 1e12:.0f} to "
                     f"{max(times) * 1e12:.0f} ps full swing\n")
    return levels, bridged, edges


def held_probe(runner, found, name="probe", max_step=MAX_STEP, trtol=None):
    """The characterisation's preset moved by the DCO frequency that the run's own deck holds.

    The probe is the run's deck up to the divider's release, with the run's
    step ceiling and tolerance. Returns the moved preset, the DCO's error at the
    characterisation's preset in LSB, and the kit-cell edges measured on the way.
    """
    setup = runner.setup
    presets = {"band": found.band, "fine": found.fine, "gear": loop.LOCK_GEAR, "divide": loop.RATIO, "manual": 1}
    image = loop.logic_image(setup, found.band, found.fine, f"{name}_logic")
    levels, bridged, edges = bridge_plan(runner, presets, name, image, reach=EDGE_REACH)
    runner.run(name, loop.loop_deck(setup, found.band, found.fine, START_CYCLES * loop.PERIOD, name=name,
                                    max_step=max_step, until=("div_clk", 0.25), bridged=bridged,
                                    edges={pin: edges[pin] for pin in bridged}, levels=levels, vvp=image,
                                    trtol=trtol))
    time_s, waves = runner.waves(name, loop.vectors())
    held = loop.held_figures(time_s, waves, setup.vdd)
    mean_hz = loop.toggling_mean(held["held_hz"], held["bb_held"], found.static_hz, found.unit_hz)
    fine, error = loop.corrected_code(found.curve, found.fine, mean_hz)
    sys.stderr.write(f"{name}: {held['held_hz'] / 1e6:.4f} MHz held with bb {held['bb_held']}, fine {found.fine} "
                     f"moved to {fine}\n")
    return found._replace(fine=fine), error, edges


def probe_terms(found):
    """The fine curve and the toggled unit, for the in-deck probe."""
    codes, freqs = zip(*sorted(found.curve))
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise bench.BenchError(f"fine curve does not rise: {found.curve}")
    if not codes[0] <= found.fine <= codes[-1]:
        raise bench.BenchError(f"the preset {found.fine} lies outside the fine curve")
    return {"codes": list(codes), "freqs": list(freqs), "toggled_hz": found.unit_hz}


def probed(found, figures):
    """The preset that the in-deck probe chose, checked against the bench's own correction.

    Returns the corrected preset and the DCO's error at the characterisation's
    preset in LSB (positive when it runs fast).
    """
    missing = [key for key in ("probe_offset_hz", "probe_exact", "probe_code") if key not in figures]
    if missing:
        raise bench.BenchError(f"the in-deck probe printed no {missing[0]}")
    held_hz = loop.TARGET_HZ + figures["probe_offset_hz"]
    _, error = loop.corrected_code(found.curve, found.fine, held_hz + found.unit_hz / 2)
    exact = found.fine - error
    code = figures["probe_code"]
    # The deck prints six digits, so its exact code is compared to 2e-3.
    if abs(exact - figures["probe_exact"]) > 2e-3 or code != math.floor(figures["probe_exact"] + 0.5):
        raise bench.BenchError(f"the in-deck probe chose {code:g} ({figures['probe_exact']:.4f}), "
                               f"the bench {exact:.4f}")
    return found._replace(fine=int(code)), error, held_hz


def step_run(runner, found, name, cycles, edges=None, bridge=True, **deck):
    """The run's deck from the preset to cycles after the phase step; returns its printed figures."""
    setup = runner.setup
    vdd = setup.vdd
    presets = {"band": found.band, "fine": found.fine, "gear": loop.LOCK_GEAR, "divide": loop.RATIO, "manual": 1}
    image = loop.logic_image(setup, found.band, found.fine, f"{name}_logic")
    if bridge:
        levels, bridged, edges = bridge_plan(runner, presets, name, image, edges)
    else:
        levels = loop.cosim.logic_start(setup, presets, loop.PERIOD, loop.RESET_CYCLES * loop.PERIOD,
                                        f"{name}_levels", vvp=image)[0]
        bridged, edges = (), None
    figures = runner.run(name, loop.step_deck(setup, found.band, found.fine, name, cycles, bridged=bridged,
                                              edges=edges and {pin: edges[pin] for pin in bridged}, levels=levels,
                                              vvp=image, **deck), minutes=RUN_MINUTES)
    if figures.get("step_set") != 1:
        raise bench.BenchError(f"{name}: the phase step was not placed (divider never released, or no "
                               f"moment to move the reference): {figures}")
    if bridged and not figures.get("static_swing_v", vdd) < 0.1 * vdd:
        raise bench.BenchError(f"{name}: a bridged line moved by {figures.get('static_swing_v')} V")
    figures["bridged_lines"] = len(bridged)
    return figures


def whole_run(runner, found, name="loop_run", cycles=WHOLE_CYCLES, edges=None, bridge=True, probe=False):
    """Every block as transistors from a 200 ps step at the release, with its figures.

    With probe the run corrects the characterisation's fine preset itself,
    before the logic writes it. Returns the figures, the sampled errors from
    the step on, the run's divider figures for the model and the preset that
    the run held. With bridge False every control line keeps its kit cell.
    """
    setup = runner.setup
    vdd = setup.vdd
    figures = step_run(runner, found, name, cycles, edges, bridge, probe=probe_terms(found) if probe else None)
    probe_error = None
    if probe:
        found, probe_error, held_hz = probed(found, figures)
        sys.stderr.write(f"{name}: {held_hz / 1e6:.4f} MHz held with the gain off, fine preset moved to "
                         f"{found.fine}\n")
    fine = found.fine
    time_s, waves = runner.waves(name, loop.vectors())
    finish = figures["div_first_s"] + (cycles + 0.25) * loop.PERIOD
    if time_s[-1] < finish - loop.PERIOD / 4:
        raise bench.BenchError(f"{name}: the run ended at {time_s[-1]:g} s, before {finish:g} s")

    # samples from the step on
    div = loop.edges(time_s, waves["v(div_clk)"], vdd / 2)
    ref = loop.edges(time_s, waves["v(ref_clk)"], vdd / 2, figures["step_alter_s"], time_s[-1] - loop.PERIOD / 2)
    errors = measure.phase_errors(ref, div)
    bits = loop.decisions(time_s, waves["v(bb)"], ref, vdd)
    codes = loop.codes_at(time_s, loop.cosim.fine_codes(waves, vdd), ref)
    ring = loop.edges(time_s, waves["v(dco_clk)"], vdd / 2)
    result = loop.lock_figures(ref, errors, ring, bits, codes, fine)

    # in lock: the last 64 reference periods
    tail_start = time_s[-1] - TAIL_CYCLES * loop.PERIOD
    out = loop.edges(time_s, waves["v(clk_out)"], vdd / 2, tail_start)
    result["jitter_pp_ps"] = measure.tie_pp_ideal(out, 1 / loop.TARGET_HZ) * 1e12
    result["output_mhz"] = (len(out) - 1) / (out[-1] - out[0]) / 1e6
    result["spur_dbc"] = measure.spur_dbc(time_s, waves["v(clk_out)"], loop.REFERENCE_HZ, tail_start,
                                          TAIL_CYCLES, loop.REFERENCE_HZ)
    window = time_s >= tail_start
    result["power_mw"] = -vdd * loop.trapezoid(waves["i(vdda)"][window], time_s[window]) / (
        time_s[-1] - tail_start) * 1e3
    result["longest_run"] = measure.longest_run(bits)
    result["loss_of_lock_count"] = loop.cosim.loss_of_lock(time_s, waves, vdd)

    # the hold before the release, as the probe read it
    held = loop.probe_figures(time_s, waves, vdd)
    fit = loop.Fit(found.band, found.curve, found.unit_hz, found.alpha, held["divider_delay_s"],
                   held["high_cycles"])
    mean_hz = loop.toggling_mean(held["held_hz"], held["bb_held"], found.static_hz, found.unit_hz)
    result["held_error_lsb"] = (mean_hz - loop.TARGET_HZ) / fit.lsb_hz(fine)
    result["bridged_lines"] = figures["bridged_lines"]
    if probe_error is not None:
        result["probe_error_lsb"] = probe_error
    return result, ref - ref[0], errors, held, found


def model_figures(setup, found, band, fine, held, times, errors, figures):
    """The loop model from the run's start error and preset error, settled by the same measure."""
    tables = model.loop_tables(band, found.curve, found.unit_hz, held["divider_delay_s"], ratio=loop.RATIO,
                               toggled_units=1, high_cycles=held["high_cycles"],
                               kick_s=(found.kick["up"], found.kick["down"]), static_hz=found.static_hz)
    # The run's preset error already holds what is left of the release step
    # in its last cycles, so that part is taken off before the model adds the step.
    line = baton_band.release(setup, band)
    left = model.release_left_lsb(line, float(times[-loop.LOCK_CYCLES // 2]))
    offset = model_offset_lsb(tables, band, fine, fine - figures["preset_error_lsb"] - left)
    found_errors = model.settle_errors(setup.dir / "model", tables, band, fine, loop.RATIO, float(errors[0]),
                                       len(errors), offset_lsb=offset, release=line)
    settle_model = measure.settling_time(times, np.asarray(found_errors))
    result = {"model_offset_lsb": offset, "release_step_lsb": line["step_lsb"]}
    if settle_model is not None:
        result["model_settle_ns"] = settle_model * 1e9
    if settle_model is not None and figures.get("settle_ns") is not None:
        result["settle_error_pct"] = measure.settle_error_pct(settle_model, figures["settle_ns"] * 1e-9)
    else:
        sys.stderr.write("  a settling time is undefined, so no settle_error_pct is printed\n")

    # The run's length must hold the settling of a preset a little off this one.
    longest = len(errors) if settle_model is None else settle_model / loop.PERIOD
    for delta in MARGIN_OFFSETS:
        moved = model.settle_errors(setup.dir / "model", tables, band, fine, loop.RATIO, float(errors[0]),
                                    len(errors), offset_lsb=offset + delta, release=line)
        settle = measure.settling_time(times, np.asarray(moved))
        longest = max(longest, len(errors) if settle is None else settle / loop.PERIOD)
    result["model_settle_longest_cycles"] = longest
    return result


def model_offset_lsb(tables, band, fine, code):
    """The model's preset error, in codes of its fine curve, that puts its lock point at the given code.

    The model runs its DCO at the table's frequency of fine + offset when preset
    at fine, and its mean frequency with the switch at half is the fine curve
    of the tables plus half a unit.
    """
    codes, freqs = model.fine_curve(tables, band)
    unit = model.prop_unit_lsb(tables, band) * model.lsb_hz(tables, band)
    scale = loop.TARGET_HZ / (model.fine_hz(tables, band, code) + unit / 2)
    return float(np.interp(scale * model.fine_hz(tables, band, fine), freqs, codes)) - fine


RUNS = {
    "settle_error_pct": "loop model against the whole transistor loop",
    "model_settle_ns": "loop model from the whole transistor loop's start and preset errors",
    "model_offset_lsb": "loop model from the whole transistor loop's start and preset errors",
    "release_step_lsb": "band bench's release deck at the preset band, carried by the loop model",
    "model_settle_longest_cycles": "loop model from the run's start error, presets within 2 LSB of the run's",
    "prop_unit_static_hz": "characterisation, bb held high and low",
    "prop_unit_toggled_hz": "characterisation, bb toggling at the reference rate",
    "kick_up_ps": "characterisation, finedac hand-over 511 to 512",
    "kick_down_ps": "characterisation, finedac hand-over 512 to 511",
    "preset_band": "characterisation",
    "preset_fine": "characterisation and probe",
    "characterised_fine": "characterisation",
    "probe_error_lsb": "probe of the run's deck to the release",
}

ORDER = ["locked", "settle_ns", "settle_cycles", "model_settle_ns", "settle_error_pct", "model_offset_lsb",
         "model_settle_longest_cycles", "release_step_lsb",
         "start_error_ps", "preset_error_lsb", "held_error_lsb", "fine_move_lsb", "edge_count_min",
         "edge_count_max", "edge_count_total", "error_spread_ps", "decisions_seen", "correction_sign",
         "longest_run", "loss_of_lock_count", "jitter_pp_ps", "spur_dbc", "power_mw", "output_mhz",
         "bridged_lines", "preset_band", "preset_fine", "characterised_fine", "probe_error_lsb",
         "prop_unit_static_hz", "prop_unit_toggled_hz", "kick_up_ps", "kick_down_ps"]

UNITS = {"settle_ns": "ns", "model_settle_ns": "ns", "settle_error_pct": "%", "start_error_ps": "ps",
         "preset_error_lsb": "LSB", "held_error_lsb": "LSB", "fine_move_lsb": "LSB", "error_spread_ps": "ps",
         "jitter_pp_ps": "ps", "spur_dbc": "dBc", "power_mw": "mW", "output_mhz": "MHz",
         "model_offset_lsb": "LSB", "release_step_lsb": "LSB", "prop_unit_static_hz": "Hz", "prop_unit_toggled_hz": "Hz",
         "kick_up_ps": "ps", "kick_down_ps": "ps", "settle_cycles": "cycles",
         "probe_error_lsb": "LSB", "model_settle_longest_cycles": "cycles"}


def report(figures, run, setup, settling=True):
    for name in ORDER:
        if figures.get(name) is not None:
            where = RUNS.get(name, run)
            bench.report(name, figures[name], UNITS.get(name, ""), f"{where}, {setup.corner}, {setup.source}")
    if settling and figures.get("settle_ns") is None:
        sys.stderr.write("  the phase error never settled, so no settle_ns is printed\n")


def report_cpu(runner, started, main=None):
    for name in runner.cpu:
        bench.report(f"{name}_cpu_s", runner.cpu[name], "s", name)
        if runner.points.get(name) is not None:
            bench.report(f"{name}_timesteps", runner.points[name], "", name)
        shown = runner.profiles.get(name)
        if shown:
            sys.stderr.write(f"  {name}: {shown['accepted']:.0f} accepted and {shown['rejected']:.0f} rejected "
                             f"points, {shown['iterations'] / (shown['accepted'] + shown['rejected']):.2f} "
                             f"iterations a point, {shown['analysis_s']:.0f} s of analysis, {shown['load_s']:.0f} s "
                             f"of device load, {1e3 * shown['analysis_s'] / shown['accepted']:.1f} ms an accepted "
                             f"point\n")
    if main is not None:
        bench.report("timesteps", runner.points[main], "", main)
    bench.report("cpu_s", bench.child_cpu(), "s", "whole bench")
    bench.report("wall_s", time.time() - started, "s", "whole bench")


def whole():
    """The loop bench's run: the whole transistor loop from a 200 ps step, and the model against it."""
    started = time.time()
    setup = bench.Setup("loop")
    runner = Runner(setup)
    characterised = characterise(setup)
    figures, times, errors, held, found = whole_run(runner, characterised, probe=True)
    figures.update({"preset_band": found.band, "preset_fine": found.fine, "characterised_fine": characterised.fine,
                    "prop_unit_static_hz": found.static_hz,
                    "prop_unit_toggled_hz": found.unit_hz, "kick_up_ps": found.kick["up"] * 1e12,
                    "kick_down_ps": found.kick["down"] * 1e12})
    report(figures, "whole transistor loop", setup)

    # model last, so that a failure there leaves the transistor figures printed
    try:
        compared = model_figures(setup, found, found.band, found.fine, held, times, errors, figures)
        report(compared, "whole transistor loop", setup, settling=False)
    finally:
        report_cpu(runner, started, "loop_run")


def handover():
    """The whole run preset within a few LSB of a fine cell boundary (finding R1)."""
    started = time.time()
    setup = bench.Setup("loop")
    runner = Runner(setup)
    found = characterise(setup)
    chosen, code = boundary_band(found.band, found.curve, found.alpha)
    fine, curve = found.fine, found.curve
    if chosen != found.band:
        centre, = frequencies(setup, [(chosen, 512, 1)], f"band_{chosen}", [FLOOR_MARGIN * loop.TARGET_HZ])
        fine, curve = fine_preset(setup, chosen, loop.TARGET_HZ, centre)
        if fine is None:
            bench.fail(f"800 MHz lies outside the fine range of band {chosen}: {curve}")
        curve = local_curve(setup, chosen, fine, curve)
    sys.stderr.write(f"band {chosen} puts the target at fine {fine} (predicted {code:.1f}) "
                     f"in place of band {found.band}\n")
    figures, _, _, _, found = whole_run(runner, found._replace(band=chosen, fine=fine, curve=curve), name="handover",
                                        probe=True)
    figures.update({"preset_band": chosen, "preset_fine": found.fine, "characterised_fine": fine})
    fine = found.fine
    bench.report("boundary_distance_lsb", fine - CELL_CODES * round(fine / CELL_CODES), "LSB",
                 f"whole transistor loop preset near a cell boundary, {setup.corner}, {setup.source}")
    report(figures, "whole transistor loop preset near a cell boundary", setup)
    report_cpu(runner, started, "handover")


def bridges():
    """The whole run with the static lines bridged and with every line on its kit cell, from one probe."""
    started = time.time()
    setup = bench.Setup("loop")
    runner = Runner(setup)
    found, _, edges = held_probe(runner, characterise(setup))
    with ThreadPoolExecutor(max_workers=1) as beside:
        kit = beside.submit(whole_run, runner, found, "kit_lines", bridge=False)
        bridged, _, bridged_errors, _, _ = whole_run(runner, found, "loop_run", edges=edges)
        kit, _, kit_errors, _, _ = kit.result()
    report(bridged, "whole transistor loop, static lines bridged", setup)
    run = f"whole transistor loop, every line on its kit cell, {setup.corner}, {setup.source}"
    for name in ORDER:
        if kit.get(name) is not None:
            bench.report(f"kit_{name}", kit[name], UNITS.get(name, ""), run)
    count = min(len(kit_errors), len(bridged_errors))
    bench.report("error_difference_ps", np.abs(bridged_errors[:count] - kit_errors[:count]).max() * 1e12, "ps",
                 f"bridged against kit cells, largest over {count} samples, {setup.corner}, {setup.source}")
    report_cpu(runner, started, "loop_run")

if __name__ == "__main__":
    try:
        form = os.environ.get("BATON_LOOP", "whole")
        forms = {"whole": whole, "two": two_runs, "timestep": timestep, "handover": handover,
                 "bridges": bridges}
        if form not in forms:
            bench.fail(f"BATON_LOOP must be one of {', '.join(forms)}, not {form!r}")
        forms[form]()
    except (bench.BenchError, measure.MeasureError, model.ModelError) as error:
        bench.fail(str(error))
