#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# band.py  Band-line filter of the coarse DAC at one corner
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import baton_band as band                                            # noqa: E402
import baton_bench as bench                                          # noqa: E402

RUN = "band bench"


def main():
    setup = bench.Setup("band")
    if setup.behavioural:
        raise bench.BenchError("the band bench runs no behavioural stand-ins")
    run = f"{setup.source}, {RUN}"

    # running level of vring at each reading's band
    running = band.running_vring(setup, band.POINT_CODES)
    vring_at = band.vring_between(band.POINT_CODES, [vring for vring, _ in running])

    # LSB, release step, open filter and leakage
    points = band.held_points(setup, list(zip(band.POINT_CODES, [vring for vring, _ in running])))

    # count error along the search's path, bypass closed
    errors, taus = band.search_path(setup, vring_at)

    error, error_code = band.largest(errors)
    step, step_code = band.largest((point["code"], point["step_lsb"]) for point in points)
    leak, leak_code = band.largest((point["code"], point["leak_lsb"]) for point in points)
    corner, corner_code = band.largest((point["code"], point["corner_hz"] / 1e3) for point in points)
    lsb, lsb_code = min((point["lsb_v"], point["code"]) for point in points)
    closed, closed_code = band.largest(taus)
    lowest = points[0]

    bench.report("count_error", abs(error), "counts", run + f", step to code {error_code}, alpha {band.ALPHA_BOUND}")
    bench.report("release_step_lsb", abs(step), "LSB", run + f", code {step_code}, {step:+.3f} LSB")
    bench.report("leakage_shift_lsb", abs(leak), "LSB", run + f", code {leak_code}, {leak:+.4f} LSB")
    bench.report("corner_khz", corner, "kHz", run + f", code {corner_code}, ac")
    bench.report("lsb_uv", lsb * 1e6, "uV", run + f", code {lsb_code}, DC with vring held")
    bench.report("closed_tau_ns", closed * 1e9, "ns", run + f", step to code {closed_code}")
    bench.report("open_tau_us", lowest["tau_s"] * 1e6, "us", run + f", code {lowest['code']}, ac")
    for code, counts in errors:
        sys.stderr.write(f"  step to code {code:3d}: count error {counts:+.4f}\n")
    for code, tau in taus:
        sys.stderr.write(f"  step to code {code:3d}: closed time constant {tau * 1e9:.1f} ns\n")
    for point, (vring, freq) in zip(points, running):
        sys.stderr.write(f"  code {point['code']:3d}: line {point['line_v']:.4f} V, vring {vring:.4f} V, "
                         f"{freq / 1e6:.1f} MHz, LSB {point['lsb_v'] * 1e6:.3f} uV, "
                         f"release {point['step_v'] * 1e6:+.3f} uV ({point['step_lsb']:+.3f} LSB), "
                         f"leakage {point['leak_v'] * 1e6:+.4f} uV, corner {point['corner_hz'] / 1e3:.2f} kHz, "
                         f"open tau {point['tau_s'] * 1e6:.2f} us\n")
    bench.report("cpu_s", bench.child_cpu(), "s", run)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, OSError, ValueError, ZeroDivisionError) as error:
        bench.fail(str(error))
