# ------------------------------------------------------------------------------
# baton_dco.py  DCO characterisation runs at one corner
# ------------------------------------------------------------------------------
import math

import baton_bench as bench
import baton_netlist as net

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
def chain(setup, bb_mode):
    """Bias, coarse DAC, core, level restorer and output buffer with bench-held pins."""
    vdd = setup.vdd
    levels = {**net.band_levels(256), **net.fine_levels(512), **net.pgain_levels(1)}
    lines = [
        f"vdda vdda 0 dc {vdd:g}",
        f"v_en en 0 dc {vdd:g}",
        net.pin_sources(levels, vdd),
        *net.dco_instances(),
        *net.output_instances(),
        "* prescaler input stands in as a gate load",
        "cpre dco_clk 0 5f",
    ]
    if bb_mode == "toggle":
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
