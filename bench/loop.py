#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  Loop bench: settling run, in-lock run, figures
# ------------------------------------------------------------------------------
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import numpy as np

import baton_bench as bench
import baton_dco as dco
import baton_loop as loop
import baton_measure as measure
import baton_model as model

STEP_S          = 200e-12
SETTLE_CYCLES   = 520
LOCK_HOLD       = 128
IN_LOCK_CYCLES  = 64
WHOLE_CYCLES    = 200
TAIL_CYCLES     = 64
PROBE_CYCLES    = 3.6
START_CYCLES    = 80
MAX_STEP        = "33p"
CELL_CODES      = 32
LOCAL_CODES     = 32


# ---------------------------------------------------------------- runs
class Runner:
    """Runs decks in the bench folder and keeps each run's CPU seconds and time points."""

    def __init__(self, setup):
        self.setup = setup
        self.cpu = {}
        self.points = {}

    def run(self, name, text, minutes=40):
        log, figures, self.cpu[name] = bench.run_deck(self.setup, name, text, minutes=minutes)
        self.points[name] = loop.timesteps(log)
        return figures

    def waves(self, name, names):
        return measure.read_wrdata(self.setup.dir / f"{name}.txt", names)


# ---------------------------------------------------------------- characterisation
def characterise(setup):
    """Band, fine curve with bb toggling, proportional unit and alpha at the corner."""
    band, searched = dco.find_band(setup, loop.TARGET_HZ)
    fine, curve = dco.fine_preset(setup, band, loop.TARGET_HZ)
    for _ in range(3):
        if fine is not None:
            break
        band += 1 if loop.TARGET_HZ > curve[-1][1] else -1
        fine, curve = dco.fine_preset(setup, band, loop.TARGET_HZ)
    if fine is None:
        bench.fail(f"800 MHz lies outside the fine range near band {band}: {curve}")
    curve = local_curve(setup, band, fine, curve)
    (high, _), = dco.frequencies(setup, [(band, fine, 1)], "prop_high", "high")
    (low, _), = dco.frequencies(setup, [(band, fine, 1)], "prop_low", "low")
    neighbours = sorted(searched, key=lambda code: abs(code - band))[:2]
    if len(neighbours) < 2 or neighbours[0] == neighbours[1]:
        raise bench.BenchError("the band search left no two codes for alpha")
    code_a, code_b = sorted(neighbours)
    alpha = math.log(searched[code_b] / searched[code_a]) / math.log(
        (loop.BASE_UNITS + code_b) / (loop.BASE_UNITS + code_a))
    sys.stderr.write(f"preset band {band}, fine {fine}; fine curve {curve}; unit {(high - low) / 1e3:.1f} kHz; "
                     f"alpha {alpha:.3f}\n")
    return band, fine, curve, high - low, alpha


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
    measured = dco.frequencies(setup, [(band, code, 1) for code in codes], f"fine_local_{band}")
    known.update((code, freq) for code, (freq, _) in zip(codes, measured))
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
    band, fine, curve, unit_hz, alpha = characterise(setup)
    return corrected_preset(runner, band, fine, curve, unit_hz, alpha)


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
    found = model.settle_errors(setup.dir / "model", tables, band, fine, loop.RATIO, float(errors[0]), len(errors))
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
    transistor = f"in-lock run, {setup.corner}, schematic"
    fitted = f"settling run (fitted oscillator and divider), {setup.corner}, schematic"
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
    """The same ten cycles in lock at the bench's step ceiling and at 200 steps a DCO cycle."""
    setup = bench.Setup("loop")
    runner = Runner(setup)
    band, fine, fit, first = preset(setup, runner)
    fine_step = f"{1e12 / (200 * loop.TARGET_HZ):.3g}p"
    coarse = in_lock(runner, band, fine, fit, first, 10, MAX_STEP, "step_coarse")
    finer = in_lock(runner, band, fine, fit, first, 10, fine_step, "step_fine")
    run = f"in-lock run of 10 cycles, {setup.corner}, schematic"
    bench.report("jitter_pp_coarse_ps", coarse["jitter_pp_ps"], "ps", f"{run}, ceiling {MAX_STEP}")
    bench.report("jitter_pp_fine_ps", finer["jitter_pp_ps"], "ps", f"{run}, ceiling {fine_step}")
    bench.report("jitter_difference_ps", coarse["jitter_pp_ps"] - finer["jitter_pp_ps"], "ps", run)
    for name in ("step_coarse", "step_fine"):
        bench.report(f"{name}_cpu_s", runner.cpu[name], "s", name)
        bench.report(f"{name}_timesteps", runner.points[name], "", name)


def whole():
    """Every block as transistors from a 200 ps step, for the main lock run."""
    started = time.time()
    setup = bench.Setup("loop")
    runner = Runner(setup)
    vdd = setup.vdd
    band, fine, fit, first = preset(setup, runner)

    shift_from = first["first_div_s"] + loop.PERIOD / 4
    stop = shift_from + WHOLE_CYCLES * loop.PERIOD
    runner.run("loop_run", loop.loop_deck(setup, band, fine, stop, shift_from, start_phase(fit, first, fine) - STEP_S,
                                          "loop_run", max_step=MAX_STEP),
               minutes=float(os.environ.get("BATON_LOOP_MINUTES", 190)))
    time_s, waves = runner.waves("loop_run", loop.vectors())
    ref = loop.edges(time_s, waves["v(ref_clk)"], vdd / 2, shift_from + loop.PERIOD / 2)
    div = loop.edges(time_s, waves["v(div_clk)"], vdd / 2, shift_from)
    errors = measure.phase_errors(ref, div)
    times = ref[:len(errors)]
    settle = measure.settling_time(times - times[0], errors)
    bits = loop.decisions(time_s, waves["v(bb)"], ref[:-1], vdd)
    tail_start = time_s[-1] - TAIL_CYCLES * loop.PERIOD
    out = loop.edges(time_s, waves["v(clk_out)"], vdd / 2, tail_start)
    jitter, period = measure.tie_pp(out)
    spur = measure.spur_dbc(time_s, waves["v(clk_out)"], loop.REFERENCE_HZ, tail_start, TAIL_CYCLES,
                            loop.REFERENCE_HZ)
    window = time_s >= tail_start
    power = -vdd * loop.trapezoid(waves["i(vdda)"][window], time_s[window]) / (time_s[-1] - tail_start)
    lost = loop.cosim.loss_of_lock(time_s, waves, vdd)
    on_frequency = abs(1 / period - loop.TARGET_HZ) <= loop.TARGET_HZ / (TAIL_CYCLES * loop.RATIO)
    run = f"whole transistor loop, {setup.corner}, schematic"
    bench.report("locked", int(settle is not None and lost == 0 and on_frequency), "", run)
    if settle is not None:
        bench.report("settle_ns", settle * 1e9, "ns", run)
    bench.report("initial_error_ps", errors[0] * 1e12, "ps", run)
    bench.report("jitter_pp_ps", jitter * 1e12, "ps", run)
    bench.report("spur_dbc", spur, "dBc", run)
    bench.report("power_mw", power * 1e3, "mW", run)
    bench.report("output_mhz", 1e-6 / period, "MHz", run)
    bench.report("longest_run", measure.longest_run(bits), "", run)
    bench.report("loss_of_lock_count", lost, "", run)
    bench.report("preset_band", band, "", run)
    bench.report("preset_fine", fine, "", run)
    bench.report("cpu_s", bench.child_cpu(), "s", run)
    bench.report("timesteps", runner.points["loop_run"], "", run)
    bench.report("wall_s", time.time() - started, "s", run)

    # model last, so that a failure there leaves the transistor figures printed
    model_figures = compare(setup, band, fine, fit, first, times - times[0], errors,
                            None if settle is None else settle * 1e9)
    for name, value in model_figures.items():
        bench.report(name, value, "", f"loop model against the whole transistor loop, {setup.corner}")


def handover():
    """The in-lock run preset within a few LSB of a fine cell boundary (finding R1)."""
    setup = bench.Setup("loop")
    runner = Runner(setup)
    band, fine, curve, unit_hz, alpha = characterise(setup)
    chosen, code = boundary_band(band, curve, alpha)
    if chosen != band:
        fine, curve = dco.fine_preset(setup, chosen, loop.TARGET_HZ)
    if fine is None:
        bench.fail(f"800 MHz lies outside the fine range of band {chosen}: {curve}")
    curve = local_curve(setup, chosen, fine, curve)
    sys.stderr.write(f"band {chosen} puts the target at fine {fine} (predicted {code:.1f}) "
                     f"in place of band {band}\n")
    band, fine, fit, first = corrected_preset(runner, chosen, fine, curve, unit_hz, alpha)
    figures = in_lock(runner, band, fine, fit, first, name="handover")
    run = f"in-lock run preset near a cell boundary, {setup.corner}, schematic"
    bench.report("boundary_distance_lsb", fine - CELL_CODES * round(fine / CELL_CODES), "LSB", run)
    for name, value in figures.items():
        bench.report(name, value, "", run)
    bench.report("preset_band", band, "", run)
    bench.report("preset_fine", fine, "", run)
    bench.report("handover_cpu_s", runner.cpu["handover"], "s", "handover")
    bench.report("handover_timesteps", runner.points["handover"], "", "handover")


if __name__ == "__main__":
    try:
        form = os.environ.get("BATON_LOOP", "whole" if "--whole" in sys.argv[1:] else "two")
        forms = {"two": two_runs, "whole": whole, "timestep": timestep, "handover": handover}
        if form not in forms:
            bench.fail(f"BATON_LOOP must be one of {', '.join(forms)}, not {form!r}")
        forms[form]()
    except (bench.BenchError, measure.MeasureError) as error:
        bench.fail(str(error))
