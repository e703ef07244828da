# ------------------------------------------------------------------------------
# baton_dco.py  DCO characterisation runs at one corner
# ------------------------------------------------------------------------------
import math

import baton_bench as bench
import baton_netlist as net

REFERENCE_HZ = 50e6
SETTLE_S = 30e-9
CYCLES = 32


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


def frequency_deck(setup, points, bb_mode="toggle"):
    """One deck that measures the DCO frequency at each (band, fine, pgain) point."""
    vdd = setup.vdd
    stop = SETTLE_S + (CYCLES + 2) / 280e6
    control = [".control", "set num_threads=1", "save dco_clk vdda#branch"]
    for index, (band, fine, pgain) in enumerate(points):
        levels = {**net.band_levels(band), **net.fine_levels(fine), **net.pgain_levels(pgain)}
        control += [
            net.alter_lines(levels, vdd),
            f"tran 25p {stop:.4g} 0 25p",
            f"meas tran ta when v(dco_clk)={vdd / 2:g} rise=1 td={SETTLE_S:g}",
            f"meas tran tb when v(dco_clk)={vdd / 2:g} rise={CYCLES + 1} td={SETTLE_S:g}",
            f"meas tran idd avg i(vdda) from={SETTLE_S:g} to={stop:.4g}",
            f"let freq_{index} = {CYCLES}/(tb-ta)",
            f"let curr_{index} = -idd",
            f"echo \"freq_{index} = $&freq_{index}\"",
            f"echo \"curr_{index} = $&curr_{index}\"",
            "destroy all",
        ]
    control += [".endc", ".end"]
    return "\n".join([setup.preamble("* BATON DCO frequency points"), chain(setup, bb_mode), *control])


def frequencies(setup, points, name, bb_mode="toggle"):
    """Frequency and supply current at each point, from one ngspice run."""
    _, figures, _ = bench.run_deck(setup, name, frequency_deck(setup, points, bb_mode))
    result = []
    for index in range(len(points)):
        key = f"freq_{index}"
        if key not in figures or not math.isfinite(figures[key]) or figures[key] <= 0:
            raise bench.BenchError(f"{name}: no frequency for point {points[index]}")
        result.append((figures[key], figures[f"curr_{index}"]))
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
