#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco.py  DCO range, steps and divider headroom
# ------------------------------------------------------------------------------
import math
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
BASE_UNITS      = net.BASE_UNITS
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

DIVIDER_DECKS   = 60

# KLU solves the same equations as the default solver in about 0.6 of its CPU.
# DC currents agree to 3e-11. About two thirds of the transients give the same
# frequency to 13 digits and the rest move by up to 1e-4, as much as a change of
# 2e-10 in one load capacitor moves them: that is the resolution of a single
# transient frequency here. The behavioural stand-ins keep the default solver,
# since KLU cannot place an .ic on a node that a behavioural source drives.
KLU   = ".options klu"

RUN   = "dco bench"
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


def prop_lsb(prop, span):
    """The proportional unit in fine LSBs of a band whose span is given, both in %."""
    prop, span = _positive([prop, span], "proportional unit and span")
    return prop * (FINE_CODES - 1) / span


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
    edge times of div_clk, or none when the divider stopped. A trial whose
    ratios all passed but that did not run every ratio passes only by a faster
    trial that ran them all, and counts neither way.
    """
    trials = {}
    for freq, ratio, rises in records:
        if not math.isfinite(freq) or freq <= 0 or ratio not in ratios:
            raise bench.BenchError(f"garbled divider record at {freq!r} Hz, N = {ratio!r}")
        verdicts = trials.setdefault(freq, {})
        if ratio in verdicts:
            raise bench.BenchError(f"divider record repeated at {freq:g} Hz, N = {ratio}")
        verdicts[ratio] = counts_correctly(1 / freq, ratio, rises)
    passed = [freq for freq, verdicts in trials.items() if all(verdicts.get(ratio) for ratio in ratios)]
    failed = [freq for freq, verdicts in trials.items() if False in verdicts.values()]
    if not passed:
        raise bench.BenchError("the divider counted correctly at no tried frequency")
    top = max(passed)
    if failed and min(failed) < top:
        raise bench.BenchError(f"divider fails at {min(failed):g} Hz but passes at {top:g} Hz")
    return top, bool(failed), sorted(trials)


# ------------------------------------------------------------------------------
# Divider search
# ------------------------------------------------------------------------------
def trial_text(freq):
    """A trial frequency as ngspice's $& writes it, six digits."""
    return f"{freq:.6G}"


def first_trial(top_hz):
    return float(f"{top_hz:.6g}")


def next_trial(top_hz, passed, failed):
    """The trial after the last verdict, or None when the search ends.

    Up to the ceiling while every trial passes, down to the floor while every
    trial fails, then halving the bracket in log frequency to DIVIDER_RESOLVE.
    passed and failed are the last passing and failing trials, 0 for none.
    """
    if failed == 0:
        if passed >= float(f"{top_hz * DIVIDER_CEILING * 0.999:.6g}"):
            return None
        return float(f"{top_hz * DIVIDER_CEILING:.6g}")
    if passed == 0:
        if failed <= float(f"{top_hz * DIVIDER_FLOOR * 1.001:.6g}"):
            return None
        return float(f"{top_hz * DIVIDER_FLOOR:.6g}")
    if failed <= DIVIDER_RESOLVE * passed:
        return None
    return float(trial_text(math.sqrt(passed * failed)))


def search_path(top_hz, verdict):
    """The trials of the search and the last that passed, with verdict(freq) for each trial."""
    trial, passed, failed, path = first_trial(top_hz), 0.0, 0.0, []
    for _ in range(DIVIDER_TRIALS):
        path.append(trial)
        if verdict(trial):
            passed = trial
        else:
            failed = trial
        trial = next_trial(top_hz, passed, failed)
        if trial is None:
            break
    return path, passed


def search_divider(top_hz, run, ratios=DIVIDER_RATIOS, decks=DIVIDER_DECKS):
    """The search of the divider's top frequency, with each trial's verdict read lazily.

    A trial passes when every ratio counts correctly. The search's path follows
    from its verdicts alone, and a trial that passes also passes every slower
    trial (divider_top refuses records that say otherwise). So a trial is first
    run at one ratio only, the one that failed last, and taken to pass if that
    ratio passes (a trial met again after another ratio failed is also run at
    that ratio). Only the search's last passing trial is run at every ratio;
    if one miscounts there, that trial has failed, and the path is followed
    again from the start with the verdicts known so far. The path and its last
    passing trial are those of the search that runs every ratio of each
    passing trial.

    run(freq, ratios) runs the ratios in order at freq up to the first that
    miscounts and returns (ratio, verdict) for each ratio it ran.
    Returns the verdicts, {freq: {ratio: verdict}}.
    """
    tested, order, runs = {}, list(ratios), []

    def probe(freq, wanted):
        nonlocal order
        runs.append(freq)
        if len(runs) > decks:
            raise bench.BenchError(f"the divider search ran past {decks} decks")
        found = run(freq, wanted)
        if not found:
            raise bench.BenchError(f"the divider deck at {freq:g} Hz ran no ratio")
        for ratio, verdict in found:
            if ratio not in wanted or ratio in tested.setdefault(freq, {}):
                raise bench.BenchError(f"the divider deck at {freq:g} Hz ran N = {ratio} out of turn")
            tested[freq][ratio] = bool(verdict)
            if not verdict:
                order = [ratio] + [n for n in order if n != ratio]

    def verdict(freq):
        known = tested.get(freq, {})
        if False not in known.values() and order[0] not in known:
            probe(freq, order[:1])
        return False not in tested[freq].values()

    while True:
        _, passed = search_path(top_hz, verdict)
        if not passed:
            return tested
        missing = [ratio for ratio in order if ratio not in tested[passed]]
        if not missing:
            return tested
        probe(passed, missing)


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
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
        "* band current, read at the coarse DAC supply pin, whose only DC path is the band diode",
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
    """The frequency at the coarse codes."""
    pins = Pins(setup.vdd)
    control = [".control", "set num_threads=1", "set numdgt=12", SAVED]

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
    # The run stops a cycle of the lower bound after the last edge measured; a
    # transient's points up to a time do not depend on where it stops.
    previous = COARSE_CODES[0]
    for code in COARSE_CODES:
        ratio = (BASE_UNITS + code) / (BASE_UNITS + previous)
        control += pins.move(code, FINE_MID, 1, 0)
        control += [f"let tstep = 1/({STEPS_PER_CYCLE}*$guess*{ratio:.6f})",
                    f"let tstop = {SETTLE_S:g} + {CYCLES + 2}/(0.97*$guess)",
                    "set step = \"$&tstep\"",
                    "set stop = \"$&tstop\""]
        control += tran_lines(f"coarse_{code}", "$step", "$stop", CYCLES, setup.vdd)[:-1]
        control += [f"set guess = \"$&coarse_{code}\"", "destroy all"]
        previous = code
    control += ["rusage all", ".endc", ".end"]
    return "\n".join([setup.preamble("* BATON DCO coarse curve"), *solver(setup), fixture(setup), *control])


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
    # One op a code: a DC sweep, as for the band current, gives the same
    # currents, but at the typical and fast corners it takes 1.7 times the
    # ops' Newton iterations, which costs more than the ops' setup.
    control += ["option reltol=1e-7 abstol=1e-15 vntol=1e-10",
                "alter r_hold_vring = 1e-3", "alter r_hold_ring = 1e-3"]
    for name, band in bands.items():
        control += [f"alter v_hold_vring dc = $band{name}_mid_vring",
                    f"alter v_hold_ring dc = $band{name}_mid_vring"]
        for code in range(FINE_CODES):
            control += pins.move(band, code, 1, 0)
            control += ["op", f"let fine{name}_{code} = i(v_hold_vring)", f"print fine{name}_{code}",
                        "destroy all"]
    control += ["rusage all", ".endc", ".end"]
    return "\n".join([setup.preamble("* BATON DCO bands, fine DAC and top"), *solver(setup), fixture(setup),
                      *control])


def band_expression(pin, node):
    """Level (0 or 1) of a band pin as a function of the code on node, in floor only.

    ngspice's floor can return an integer less a few 1e-15, so no floor here
    takes an argument within a quarter of an integer: the code gets a quarter
    added, and 2**bit divides it exactly.
    """
    bit = pin[len("band"):]
    if not pin.startswith("band") or not bit.isdigit():
        raise ValueError(f"not a band pin: {pin}")
    code, bit = f"(v({node}) + 0.25)", int(bit)
    return f"(floor({code}/{2 ** bit}) - 2*floor({code}/{2 ** (bit + 1)}))"


def swept_fixture(setup, node):
    """The fixture with each band pin set by a behavioural source from the code on node.

    The code is a DC source that a DC sweep steps through the band codes.
    """
    pins, lines = set(net.band_pins()), []
    for line in fixture(setup).split("\n"):
        words = line.split()
        if len(words) > 1 and words[1] in pins and words[0] == f"v_{words[1]}":
            pin = words[1]
            lines.append(f"b_{pin} {pin} 0 v = {setup.vdd:g}*{band_expression(pin, node)}")
            pins.discard(pin)
        else:
            lines.append(line)
    if pins:
        raise bench.BenchError(f"the fixture has no source for {sorted(pins)[0]}")
    return "\n".join(lines + [f"v_{node} {node} 0 dc 0"])


# The ngspice settings of the bench (HSPICE compatibility) solve each point of a
# DC sweep from its own start, as an op does, so a sweep gives what one op a
# code gives (to 3e-11 here), without the setup of an analysis a code.
def current_deck(setup):
    """The band current at every coarse code by a DC sweep, fine code at mid-scale.

    The coarse DAC's supply pin carries DC only through the band diode (its
    filter capacitor and bypass inverter draw none), and the core takes
    only gate voltage from vband_p, so the ring's state does not enter the
    band current. vring and ring_out are held all the same: free, the ring's
    DC point takes about 200 Newton iterations a code at the fast corner, and
    about 30 held, with the same currents to 3e-11.
    """
    control = [".control", "set num_threads=1", "set numdgt=12", "save v_band_supply#branch",
               "alter r_hold_vring = 1e-3", "alter r_hold_ring = 1e-3",
               f"dc v_band_code 0 {BAND_CODES - 1} 1",
               "wrdata band_current.txt i(v_band_supply)",
               "rusage all", ".endc", ".end"]
    return "\n".join([setup.preamble("* BATON DCO band current by DC"), *solver(setup),
                      swept_fixture(setup, "band_code"), *control])


def swept(setup, file, count):
    """The values of a DC sweep over codes 0 to count - 1 from the file that wrdata wrote."""
    path = setup.dir / file
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        codes, values = [round(float(row[0])) for row in rows], [float(row[1]) for row in rows]
    except (IndexError, ValueError):
        raise bench.BenchError(f"garbled DC sweep in {path}") from None
    if codes != list(range(count)):
        raise bench.BenchError(f"{path}: the DC sweep does not run over codes 0 to {count - 1}")
    return values


def solver(setup):
    """Solver option lines of the bench's decks."""
    return [] if setup.behavioural else [KLU]


def frequency(figures, name):
    """A measured frequency, with its time step checked against the cycle."""
    freq = bench.printed(figures, name)
    step = bench.printed(figures, f"{name}_step")
    if freq <= 0 or step <= 0:
        raise bench.BenchError(f"{name}: non-physical frequency {freq:g} Hz or step {step:g} s")
    if 1 / (freq * step) < STEPS_MINIMUM:
        raise bench.BenchError(f"{name}: only {1 / (freq * step):.0f} time steps per cycle")
    return freq


# ------------------------------------------------------------------------------
# Divider deck
# ------------------------------------------------------------------------------
def divider_deck(setup, freq, ratios):
    """The divider at one trial frequency, one transient a ratio in the given order, up to the
    first ratio that it miscounts."""
    vdd = setup.vdd
    half = vdd / 2
    lines = [
        setup.preamble("* BATON divider top frequency"),
        *solver(setup),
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

    order = " ".join(str(ratio) for ratio in ratios)
    control = [".control", "set num_threads=1", "save dco_clk div_clk",
               f"set order = ( {order} )",
               f"set trial = \"{trial_text(freq)}\"",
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
                "rusage all",
                ".endc",
                ".end"]
    return "\n".join(lines + control)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    setup = bench.Setup("dco")
    run = f"{setup.source}, {RUN}"

    # coarse curve, with the band current at every code
    (setup.dir / "band_current.txt").unlink(missing_ok=True)
    bench.run_deck(setup, "current", current_deck(setup))
    currents = swept(setup, "band_current.txt", BAND_CODES)
    _, figures, _ = bench.run_deck(setup, "coarse", coarse_deck(setup))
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
        fine_currents = [bench.printed(figures, f"fine{name}_{code}") for code in range(FINE_CODES)]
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
    records = []

    def run_divider(freq, ratios):
        runs.append(freq)
        name = f"divider_{len(runs)}"
        log, _, _ = bench.run_deck(setup, name, divider_deck(setup, freq, ratios))
        read = divider_records(log)
        for trial, ratio, rises, verdict in read:
            if trial != freq:
                raise bench.BenchError(f"{name}: a record at {trial:g} Hz from a deck at {freq:g} Hz")
            if counts_correctly(1 / trial, ratio, rises) != bool(verdict):
                raise bench.BenchError(f"divider verdict differs from the simulator's at {trial:g} Hz, N = {ratio}")
        records.extend(read)
        return [(ratio, verdict) for _, ratio, _, verdict in read]

    runs = []
    search_divider(top, run_divider)
    divider, bracketed, trials = divider_top([(f, n, r) for f, n, r, _ in records])
    if not bracketed:
        sys.stderr.write(f"  divider passed every trial, so {divider / 1e6:.1f} MHz is a lower bound\n")

    # figures
    low_band, high_band = results["400"], results["800"]
    bench.report("f_min_mhz", measured[0] / 1e6, "MHz", run + ", coarse 0, fine 512, transient")
    bench.report("f_max_mhz", measured[BAND_CODES - 1] / 1e6, "MHz", run + ", coarse 511, fine 512, transient")
    bench.report("coarse_step_pct", step, "%", run + f", code {step_code} to {step_code + 1}, interpolated")
    bench.report("fine_span_pct", min(low_band["span"], high_band["span"]), "%", run + ", transient")
    bench.report("fine_step_pct", max(low_band["step_max"], high_band["step_max"]), "%", run + ", DC sweep")
    bench.report("divider_margin_pct", 100 * divider / top - 100, "%", run + ", transient")
    bench.report("alpha_400", low_band["alpha"], "", run + ", DC current and transients")
    bench.report("alpha_800", high_band["alpha"], "", run + ", DC current and transients")
    bench.report("band_400", low_band["band"], "", run + ", interpolated")
    bench.report("band_800", high_band["band"], "", run + ", interpolated")
    bench.report("prop_step_pct", prop, "%", run + ", transient")
    bench.report("prop_lsb", prop_lsb(prop, high_band["span"]), "LSB", run + ", over the 800 MHz band's span")
    bench.report("f_top_mhz", top / 1e6, "MHz", run + ", transient")
    bench.report("divider_fmax_mhz", divider / 1e6, "MHz", run + f", {len(trials)} trial frequencies")
    bench.report("coarse_points", len(measured), "", run)
    for name, band in results.items():
        sys.stderr.write(f"  band {name}: fine steps {band['step_min']:.5f} to {band['step_max']:.5f} % "
                         f"(largest at code {band['step_at']}), span {band['span']:.3f} %, "
                         f"fine exponent {band['fine_alpha']:.3f}\n")
    bench.report("cpu_s", bench.child_cpu(), "s", run)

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
