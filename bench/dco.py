#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco.py  DCO range, steps and divider headroom
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import baton_bench as bench
import baton_dco as dco
import baton_netlist as net

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
TARGETS         = {"400": 400e6, "800": 800e6}
BAND_CODES      = 512
FINE_CODES      = 1024
FINE_MID        = 512
BASE_UNITS      = 80
COARSE_CODES    = (0, 20, 45, 76, 115, 163, 224, 300, 394, 511)
ALPHA_OFFSET    = 8
SETTLE_S        = 20e-9
CYCLES          = 24
PROP_CYCLES     = 64
STEPS_PER_CYCLE = 50
STEPS_MINIMUM   = 40
TOP_GAIN        = 31

DIVIDER_RATIOS  = tuple(range(8, 17))
DIVIDER_CEILING = 3.0
DIVIDER_FLOOR   = 1 / 3
DIVIDER_STEPS   = 40
DIVIDER_LEAD    = 16
DIVIDER_OUTPUTS = 2
DIVIDER_RESOLVE = 1.02
DIVIDER_TRIALS  = 12
DIVIDER_SLACK   = 0.2
EDGE_S          = 40e-12

RUN   = "schematic, dco bench"
SAVED = "save dco_clk xcore.vring v_band_supply#branch v_hold_vring#branch"


# ------------------------------------------------------------------------------
# Curve arithmetic
# ------------------------------------------------------------------------------
def _positive(values, label):
    values = [float(value) for value in values]
    if not values or any(not math.isfinite(value) or value <= 0 for value in values):
        raise bench.BenchError(f"{label}: missing, non-finite or non-positive values")
    return values


def interpolate(measured, currents):
    """Frequency at each current, piecewise linear in log f against log I."""
    if len(measured) < 2:
        raise bench.BenchError("coarse curve needs at least two measured points")
    points = sorted(zip(_positive([i for i, _ in measured], "measured currents"),
                        _positive([f for _, f in measured], "measured frequencies")))
    for (current_a, freq_a), (current_b, freq_b) in zip(points, points[1:]):
        if current_b <= current_a:
            raise bench.BenchError(f"two measured points share the current {current_a:g} A")
        if freq_b <= freq_a:
            raise bench.BenchError(f"frequency falls from {freq_a:g} to {freq_b:g} Hz as the band current rises")
    logs = [(math.log(i), math.log(f)) for i, f in points]
    result = []
    for current in _positive(currents, "band currents"):
        x = math.log(current)
        if not logs[0][0] - 1e-9 <= x <= logs[-1][0] + 1e-9:
            raise bench.BenchError(f"band current {current:g} A lies outside the measured points")
        for (x_a, y_a), (x_b, y_b) in zip(logs, logs[1:]):
            if x <= x_b + 1e-12:
                break
        result.append(math.exp(y_a + (y_b - y_a) * (x - x_a) / (x_b - x_a)))
    return result


def largest_step(frequencies, low, high):
    """Largest f(c+1)/f(c) - 1 in % over the codes in [low, high] and one code either side."""
    frequencies = _positive(frequencies, "coarse frequencies")
    inside = [code for code, freq in enumerate(frequencies) if low <= freq <= high]
    if not inside:
        raise bench.BenchError(f"no coarse code lies between {low / 1e6:g} and {high / 1e6:g} MHz")
    first, last = max(inside[0] - 1, 0), min(inside[-1] + 1, len(frequencies) - 1)
    if last == first:
        raise bench.BenchError("the coarse window holds a single code")
    steps = [(100 * (frequencies[code + 1] / frequencies[code] - 1), code) for code in range(first, last)]
    return max(steps)


def nearest_code(frequencies, target):
    frequencies = _positive(frequencies, "coarse frequencies")
    return min(range(len(frequencies)), key=lambda code: abs(frequencies[code] - target))


def exponent(freq_low, freq_high, current_low, current_high):
    """Alpha in f proportional to I^alpha, from two points."""
    freq_low, freq_high, current_low, current_high = _positive(
        [freq_low, freq_high, current_low, current_high], "exponent points")
    if current_high == current_low:
        raise bench.BenchError("exponent points share one current")
    return math.log(freq_high / freq_low) / math.log(current_high / current_low)


def span_pct(freq_first, freq_last):
    freq_first, freq_last = _positive([freq_first, freq_last], "fine span")
    return 100 * (freq_last / freq_first - 1)


def fine_steps(currents, freq_first, freq_last):
    """Largest fine step in % of frequency and its code, from the held-vring currents."""
    currents = _positive(currents, "fine currents")
    if len(currents) != FINE_CODES:
        raise bench.BenchError(f"fine sweep has {len(currents)} codes, not {FINE_CODES}")
    freq_first, freq_last = _positive([freq_first, freq_last], "fine span")
    if currents[-1] <= currents[0] or freq_last <= freq_first:
        raise bench.BenchError("fine DAC current or frequency does not rise over the span")
    # The exponent makes the DC current span match the transient frequency span,
    # because vring is held at one voltage while the ring runs over a small range.
    alpha = math.log(freq_last / freq_first) / math.log(currents[-1] / currents[0])
    steps = [(100 * ((b / a) ** alpha - 1), code) for code, (a, b) in enumerate(zip(currents, currents[1:]))]
    return max(steps), min(steps), alpha


# ------------------------------------------------------------------------------
# Divider verdict
# ------------------------------------------------------------------------------
def counts_correctly(period, ratio, rises, slack=DIVIDER_SLACK):
    """Output periods of exactly ratio input periods each, from the rising edges of div_clk."""
    if len(rises) != DIVIDER_OUTPUTS + 1 or any(not math.isfinite(t) or t <= 0 for t in rises):
        return False
    return all(abs((b - a) - ratio * period) <= slack * period for a, b in zip(rises, rises[1:]))


def divider_top(records, ratios=DIVIDER_RATIOS):
    """Highest trial frequency counted correctly at every ratio, and whether a faster one failed.

    records: (frequency, ratio, rises) per transient; rises holds the rising
    edge times of div_clk, or none when the divider stopped.
    """
    trials = {}
    for freq, ratio, rises in records:
        if not math.isfinite(freq) or freq <= 0 or ratio not in ratios:
            raise bench.BenchError(f"garbled divider record at {freq!r} Hz, N = {ratio!r}")
        verdicts = trials.setdefault(freq, {})
        if ratio in verdicts:
            raise bench.BenchError(f"divider record repeated at {freq:g} Hz, N = {ratio}")
        verdicts[ratio] = counts_correctly(1 / freq, ratio, rises)
    passed, failed = [], []
    for freq, verdicts in trials.items():
        if all(verdicts.get(ratio) for ratio in ratios):
            passed.append(freq)
        elif False in verdicts.values():
            failed.append(freq)
        else:
            raise bench.BenchError(f"divider trial at {freq:g} Hz is missing a ratio")
    if not passed:
        raise bench.BenchError("the divider counted correctly at no tried frequency")
    top = max(passed)
    if failed and min(failed) < top:
        raise bench.BenchError(f"divider fails at {min(failed):g} Hz but passes at {top:g} Hz")
    return top, bool(failed), sorted(trials)


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
def figure(figures, name):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise bench.BenchError(f"the simulation printed no value for {name}")
    return value


def divider_records(log):
    records = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "divider_trial":
            continue
        try:
            freq, ratio, count = float(words[1]), int(words[2]), round(float(words[3]))
            rises = [float(word) for word in words[4:]]
            verdict = int(float(words[-1]))
        except (IndexError, ValueError):
            raise bench.BenchError(f"garbled divider line: {line.strip()}") from None
        rises = rises[:-1] if count > DIVIDER_OUTPUTS else []
        records.append((freq, ratio, rises, verdict))
    return records


# ------------------------------------------------------------------------------
# DCO decks
# ------------------------------------------------------------------------------
def fixture(setup):
    """The DCO chain with the coarse DAC supplied through a 0 V source and vring hold points."""
    text = dco.chain(setup, "low")
    if "xcdac vdda 0 " not in text:
        raise bench.BenchError("the DCO chain no longer supplies the coarse DAC from vdda")
    text = text.replace("xcdac vdda 0 ", "xcdac vdda_band 0 ")
    return "\n".join([
        text,
        "* band current, read at the coarse DAC supply pin, which feeds only the band diode",
        "v_band_supply vdda vdda_band dc 0",
        "* vring and ring_out hold, open during transients",
        "v_hold_vring hold_vring 0 dc 0.8",
        "r_hold_vring xcore.vring hold_vring 1e12",
        "v_hold_ring hold_ring 0 dc 0.8",
        "r_hold_ring ring_out hold_ring 1e12",
    ])


class Pins:
    """Alter lines for the pins that change from one point to the next."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.now = {}

    def move(self, band, fine, pgain, bb):
        levels = {**net.band_levels(band), **net.fine_levels(fine), **net.pgain_levels(pgain),
                  "bb": int(bb), "bb_n": 1 - int(bb)}
        changed = {pin: level for pin, level in levels.items() if self.now.get(pin) != level}
        self.now.update(levels)
        return [net.alter_lines(changed, self.vdd)] if changed else []


def tran_lines(name, step, stop, cycles, vdd, vring=False):
    """One transient and its frequency; step and stop may be ngspice variables."""
    lines = [
        f"tran {step} {stop} 0 {step}",
        f"meas tran ta when v(dco_clk)={vdd / 2:g} rise=1 td={SETTLE_S:g}",
        f"meas tran tb when v(dco_clk)={vdd / 2:g} rise={cycles + 1} td={SETTLE_S:g}",
        f"let {name} = {cycles}/(tb-ta)",
        f"print {name}",
        f"echo \"{name}_step = {step}\"",
    ]
    if vring:
        lines += [f"meas tran vring_mean avg v(xcore.vring) from={SETTLE_S:g} to={stop}",
                  f"let {name}_vring = vring_mean",
                  f"print {name}_vring",
                  f"set {name}_vring = \"$&vring_mean\""]
    return lines + ["destroy all"]


def coarse_deck(setup):
    """Band current at every code by DC, then the frequency at the coarse codes."""
    pins = Pins(setup.vdd)
    control = [".control", "set num_threads=1", "set numdgt=12", SAVED]

    # band current sweep
    for code in range(BAND_CODES):
        control += pins.move(code, FINE_MID, 1, 0)
        control += ["op", f"let band_current_{code} = i(v_band_supply)", f"print band_current_{code}",
                    "destroy all"]

    # rough frequency at code 0
    control += pins.move(COARSE_CODES[0], FINE_MID, 1, 0)
    control += ["tran 80p 100n 0 80p",
                f"meas tran ta when v(dco_clk)={setup.vdd / 2:g} rise=1 td={SETTLE_S:g}",
                f"meas tran tb when v(dco_clk)={setup.vdd / 2:g} rise=9 td={SETTLE_S:g}",
                "let rough = 8/(tb-ta)",
                "set guess = \"$&rough\"",
                "destroy all"]

    # Codes run upwards, so the last frequency bounds the next one from below and
    # the last frequency times the nominal current ratio bounds it from above.
    previous = COARSE_CODES[0]
    for code in COARSE_CODES:
        ratio = (BASE_UNITS + code) / (BASE_UNITS + previous)
        control += pins.move(code, FINE_MID, 1, 0)
        control += [f"let tstep = 1/({STEPS_PER_CYCLE}*$guess*{ratio:.6f})",
                    f"let tstop = {SETTLE_S:g} + {CYCLES + 3}/(0.9*$guess)",
                    "set step = \"$&tstep\"",
                    "set stop = \"$&tstop\""]
        control += tran_lines(f"coarse_{code}", "$step", "$stop", CYCLES, setup.vdd)[:-1]
        control += [f"set guess = \"$&coarse_{code}\"", "destroy all"]
        previous = code
    control += [".endc", ".end"]
    return "\n".join([setup.preamble("* BATON DCO coarse curve"), fixture(setup), *control])


def band_points(curve, bands, top_guess):
    """Transient points of the band run: name, band, fine, pgain, bb, cycles, guess."""
    points = []
    for name, band in bands.items():
        low, high = max(band - ALPHA_OFFSET, 0), min(band + ALPHA_OFFSET, BAND_CODES - 1)
        prop = name == "800"
        points += [
            (f"band{name}_mid", band, FINE_MID, 1, 0, PROP_CYCLES if prop else CYCLES, curve[band]),
            (f"band{name}_low", low, FINE_MID, 1, 0, CYCLES, curve[low]),
            (f"band{name}_high", high, FINE_MID, 1, 0, CYCLES, curve[high]),
            (f"band{name}_fine0", band, 0, 1, 0, CYCLES, curve[band] * 0.95),
            (f"band{name}_fine1023", band, FINE_CODES - 1, 1, 0, CYCLES, curve[band] * 1.04),
        ]
        if prop:
            points.append((f"band{name}_prop", band, FINE_MID, 1, 1, PROP_CYCLES, curve[band]))
    points.append(("top", BAND_CODES - 1, FINE_CODES - 1, TOP_GAIN, 1, CYCLES, top_guess))
    return points


def band_deck(setup, points, bands):
    """Transients at the two bands and the top, then the fine DAC by DC with vring held."""
    pins = Pins(setup.vdd)
    control = [".control", "set num_threads=1", "set numdgt=12", SAVED]
    for name, band, fine, pgain, bb, cycles, guess in points:
        step = 1 / (STEPS_PER_CYCLE * 1.1 * guess)
        stop = SETTLE_S + (cycles + 2) / (0.93 * guess)
        control += pins.move(band, fine, pgain, bb)
        control += tran_lines(name, f"{step:.4g}", f"{stop:.4g}", cycles, setup.vdd,
                              vring=name.endswith("_mid"))

    # fine DAC sweep
    # A fine step is 5e-5 of the vring current, far below the default reltol.
    # ring_out is held at vring so that the ring draws nothing from vring.
    control += ["option reltol=1e-7 abstol=1e-15 vntol=1e-10",
                "alter r_hold_vring = 1e-3", "alter r_hold_ring = 1e-3"]
    for name, band in bands.items():
        control += [f"alter v_hold_vring dc = $band{name}_mid_vring",
                    f"alter v_hold_ring dc = $band{name}_mid_vring"]
        for code in range(FINE_CODES):
            control += pins.move(band, code, 1, 0)
            control += ["op", f"let fine{name}_{code} = i(v_hold_vring)", f"print fine{name}_{code}",
                        "destroy all"]
    control += [".endc", ".end"]
    return "\n".join([setup.preamble("* BATON DCO bands, fine DAC and top"), fixture(setup), *control])


def frequency(figures, name):
    """A measured frequency, with its time step checked against the cycle."""
    freq = figure(figures, name)
    step = figure(figures, f"{name}_step")
    if freq <= 0 or step <= 0:
        raise bench.BenchError(f"{name}: non-physical frequency {freq:g} Hz or step {step:g} s")
    if 1 / (freq * step) < STEPS_MINIMUM:
        raise bench.BenchError(f"{name}: only {1 / (freq * step):.0f} time steps per cycle")
    return freq


# ------------------------------------------------------------------------------
# Divider deck
# ------------------------------------------------------------------------------
def divider_deck(setup, top_hz):
    """Search for the highest input frequency counted correctly at every ratio."""
    vdd = setup.vdd
    half = vdd / 2
    lines = [
        setup.preamble("* BATON divider top frequency"),
        "* supplies",
        f"v_supply vdd 0 dc {vdd:g}",
        f"v_divider vdd_divider 0 dc {vdd:g}",
        "* clock, restart and ratio, each through a kit inverter",
        f"v_clock clock_source 0 pulse(0 {vdd:g} 0.2n {EDGE_S:g} {EDGE_S:g} 0.5n 1.08n)",
        f"v_restart restart_source 0 pwl(0 0 1n 0 1.05n {vdd:g})",
        "x_clock clock_source 0 0 vdd vdd dco_clk sky130_fd_sc_hd__inv_4",
        "x_restart restart_source 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1",
    ]
    for pin in net.divide_pins():
        lines += [f"v_{pin} {pin}_source 0 dc 0",
                  f"x_{pin} {pin}_source 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_1"]
    lines += [
        "* divider and its loads",
        "xdivider vdd_divider 0 rst dco_clk p0 p1 p2 p3 s div_clk baton_divider",
        "c_dco_clk dco_clk 0 10f",
        "c_div_clk div_clk 0 10f",
        "x_detector div_clk 0 0 vdd vdd detector_in sky130_fd_sc_hd__inv_1",
    ]

    order = " ".join(str(ratio) for ratio in DIVIDER_RATIOS)
    control = [".control", "set num_threads=1", "save dco_clk div_clk",
               f"set order = ( {order} )",
               f"set trial = {top_hz:.6g}", "set passed = 0", "set failed = 0",
               f"repeat {DIVIDER_TRIALS}",
               "set trial_ok = 1",
               "let frequency = $trial",
               "let period = 1/frequency",
               f"let width = period/2 - {EDGE_S:g}",
               f"let tstep = period/{DIVIDER_STEPS}",
               "let release = 0.2n + 6.9*period",
               "let release_end = release + 50p",
               "set period_text = \"$&period\"",
               "set width_text = \"$&width\"",
               "set step_text = \"$&tstep\"",
               "set release_text = \"$&release\"",
               "set release_end_text = \"$&release_end\"",
               "foreach n $order",
               "if $trial_ok = 1",
               f"alter @v_clock[pulse] = [ 0 {vdd:g} 0.2n {EDGE_S:g} {EDGE_S:g} $width_text $period_text ]",
               f"alter @v_restart[pwl] = [ 0 0 $release_text 0 $release_end_text {vdd:g} ]",

               # sources drive the complement through their inverters
               "let ratio = $n",
               "let prescale = floor(ratio/2)",
               f"let level_s = {vdd:g}*(1 - (ratio - 2*prescale))"]
    for bit in range(4):
        control += [f"let level_{bit} = {vdd:g}*(1 - (floor(prescale/{2 ** bit}) - 2*floor(prescale/{2 ** (bit + 1)})))",
                    f"alter v_p{bit} dc = $&level_{bit}"]
    control += ["alter v_s dc = $&level_s",
                f"let tstop = ({DIVIDER_LEAD} + {DIVIDER_OUTPUTS}*ratio)*$period_text",
                "set stop_text = \"$&tstop\"",
                "tran $step_text $stop_text 0 $step_text",

                # rising edges counted first, so that no measure runs past the last one
                f"let above = v(div_clk) gt {half:g}",
                "let last = length(above) - 1",
                "let last_but_one = last - 1",
                "let before = above[0,last_but_one]",
                "let after = above[1,last]",
                "let rises = mean(after*(1 - before))*last",
                f"if rises < {DIVIDER_OUTPUTS + 0.5}",
                "set trial_ok = 0",
                "set failing = $n",
                "echo \"divider_trial $trial $n $&rises 0\"",
                "else"]
    edges = range(1, DIVIDER_OUTPUTS + 2)
    control += [f"meas tran rise{k} when v(div_clk)={half:g} rise={k}" for k in edges]
    control += ["let nominal = $n*$period_text",
                f"let slack = {DIVIDER_SLACK:g}*$period_text",
                "let ok = 1"]
    for k in edges[1:]:
        control += [f"let ok = ok & (abs(rise{k} - rise{k - 1} - nominal) le slack)"]
    control += ["echo \"divider_trial $trial $n $&rises " + " ".join(f"$&rise{k}" for k in edges) + " $&ok\"",
                "if ok = 0",
                "set trial_ok = 0",
                "set failing = $n",
                "end",
                "end",
                "destroy all",
                "end",
                "end",

                # The ratio that failed goes first in later trials, so that a
                # failing trial usually costs one transient.
                "if $trial_ok = 0",
                "set reordered = ( $failing )",
                "foreach n $order",
                "if $n <> $failing",
                "set reordered = ( $reordered $n )",
                "end",
                "end",
                "set order = ( $reordered )",
                "end",
                ""]

    # next trial: up to the ceiling, down to the floor, then bisect
    control += ["if $trial_ok = 1",
                "set passed = $trial",
                "else",
                "set failed = $trial",
                "end",
                "let passed = $passed",
                "let failed = $failed",
                "if failed = 0",
                f"if passed ge {top_hz * DIVIDER_CEILING * 0.999:.6g}",
                "break",
                "end",
                f"let next = {top_hz * DIVIDER_CEILING:.6g}",
                "else",
                "if passed = 0",
                f"if failed le {top_hz * DIVIDER_FLOOR * 1.001:.6g}",
                "break",
                "end",
                f"let next = {top_hz * DIVIDER_FLOOR:.6g}",
                "else",
                f"if failed le {DIVIDER_RESOLVE:g}*passed",
                "break",
                "end",
                "let next = sqrt(passed*failed)",
                "end",
                "end",
                "set trial = \"$&next\"",
                "destroy all",
                "end",
                ".endc",
                ".end"]
    return "\n".join(lines + control)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    setup = bench.Setup("dco")

    # coarse curve
    _, figures, _ = bench.run_deck(setup, "coarse", coarse_deck(setup))
    currents = [figure(figures, f"band_current_{code}") for code in range(BAND_CODES)]
    measured = {code: frequency(figures, f"coarse_{code}") for code in COARSE_CODES}
    first_curve = interpolate([(currents[code], freq) for code, freq in measured.items()], currents)
    bands = {name: nearest_code(first_curve, target) for name, target in TARGETS.items()}

    # bands, fine DAC and top
    top_guess = measured[BAND_CODES - 1] * 1.04
    points = band_points(first_curve, bands, top_guess)
    _, figures, _ = bench.run_deck(setup, "bands", band_deck(setup, points, bands))
    found = {name: frequency(figures, name) for name, *_ in points}
    for name, band, fine, pgain, bb, cycles, guess in points:
        if fine == FINE_MID and pgain == 1 and bb == 0:
            measured[band] = found[name]

    # The coarse curve is interpolated in log f against log I between measured
    # transients, with the band current of every code from the DC sweep.
    curve = interpolate([(currents[code], freq) for code, freq in measured.items()], currents)
    step, step_code = largest_step(curve, TARGETS["400"], TARGETS["800"])
    results = {}
    for name, band in bands.items():
        nearest = nearest_code(curve, TARGETS[name])
        if nearest != band:
            sys.stderr.write(f"  band {name}: nearest code is {nearest} on the refined curve, "
                             f"the fine DAC was measured at {band}\n")
        low, high = max(band - ALPHA_OFFSET, 0), min(band + ALPHA_OFFSET, BAND_CODES - 1)
        fine_currents = [figure(figures, f"fine{name}_{code}") for code in range(FINE_CODES)]
        first, last = found[f"band{name}_fine0"], found[f"band{name}_fine1023"]
        (step_max, step_at), (step_min, _), fine_alpha = fine_steps(fine_currents, first, last)
        results[name] = {
            "band": nearest,
            "alpha": exponent(found[f"band{name}_low"], found[f"band{name}_high"], currents[low], currents[high]),
            "span": span_pct(first, last),
            "step_max": step_max, "step_at": step_at, "step_min": step_min, "fine_alpha": fine_alpha,
        }
    prop = 100 * (found["band800_prop"] / found["band800_mid"] - 1)
    top = found["top"]

    # divider
    log, _, _ = bench.run_deck(setup, "divider", divider_deck(setup, top))
    records = divider_records(log)
    for freq, ratio, rises, verdict in records:
        if counts_correctly(1 / freq, ratio, rises) != bool(verdict):
            raise bench.BenchError(f"divider verdict differs from the simulator's at {freq:g} Hz, N = {ratio}")
    divider, bracketed, trials = divider_top([(f, n, r) for f, n, r, _ in records])
    if not bracketed:
        sys.stderr.write(f"  divider passed every trial, so {divider / 1e6:.1f} MHz is a lower bound\n")

    # figures
    low_band, high_band = results["400"], results["800"]
    bench.report("f_min_mhz", measured[0] / 1e6, "MHz", RUN + ", coarse 0, fine 512, transient")
    bench.report("f_max_mhz", measured[BAND_CODES - 1] / 1e6, "MHz", RUN + ", coarse 511, fine 512, transient")
    bench.report("coarse_step_pct", step, "%", RUN + f", code {step_code} to {step_code + 1}, interpolated")
    bench.report("fine_span_pct", min(low_band["span"], high_band["span"]), "%", RUN + ", transient")
    bench.report("fine_step_pct", max(low_band["step_max"], high_band["step_max"]), "%", RUN + ", DC sweep")
    bench.report("divider_margin_pct", 100 * divider / top - 100, "%", RUN + ", transient")
    bench.report("alpha_400", low_band["alpha"], "", RUN + ", DC current and transients")
    bench.report("alpha_800", high_band["alpha"], "", RUN + ", DC current and transients")
    bench.report("band_400", low_band["band"], "", RUN + ", interpolated")
    bench.report("band_800", high_band["band"], "", RUN + ", interpolated")
    bench.report("prop_step_pct", prop, "%", RUN + ", transient")
    bench.report("f_top_mhz", top / 1e6, "MHz", RUN + ", transient")
    bench.report("divider_fmax_mhz", divider / 1e6, "MHz", RUN + f", {len(trials)} trial frequencies")
    bench.report("coarse_points", len(measured), "", RUN)
    for name, band in results.items():
        sys.stderr.write(f"  band {name}: fine steps {band['step_min']:.5f} to {band['step_max']:.5f} % "
                         f"(largest at code {band['step_at']}), span {band['span']:.3f} %, "
                         f"fine exponent {band['fine_alpha']:.3f}\n")
    usage = os.times()
    bench.report("cpu_s", usage.children_user + usage.children_system, "s", RUN)

    # tuning curve for the datasheet plot
    rows = ["code,band_current_ua,frequency_mhz,measured"]
    rows += [f"{code},{currents[code] * 1e6:.5g},{curve[code] / 1e6:.6g},{int(code in measured)}"
             for code in range(BAND_CODES)]
    (setup.dir / "coarse_curve.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, OSError, ValueError, ZeroDivisionError) as error:
        bench.fail(str(error))
