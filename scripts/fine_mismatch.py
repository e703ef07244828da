#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fine_mismatch.py  Fine DAC figures under mismatch at the worst corner
# ------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS   = ("typical", "slow", "fast")
KINDS     = ("handover_up_ps", "handover_down_ps", "handover_toggle_ps")
STEP      = "step_max_pct"
OFFSET    = "dump_offset_mv"
HANDOVER  = "handover_ps"
TRIM      = "dump_trim_mv"
STEP_MAX  = 0.006
HANDOVER_MAX = 5.0
PRINTED   = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MismatchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
def figures(text, names, label):
    """The named figures of one bench log; a missing, garbled or doubled one fails."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise MismatchError(f"{label}: garbled {name}: {line.strip()}") from None
        if not math.isfinite(value):
            raise MismatchError(f"{label}: non-finite {name}")
        if name in found and found[name] != value:
            raise MismatchError(f"{label}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MismatchError(f"{label}: no value for {', '.join(missing)}")
    return found


def read(path, names):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"missing {path}")
    return figures(path.read_text(errors="replace"), names, str(path))


# ------------------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------------------
def step_estimate(nominal, typical, samples):
    """Worst corner's nominal largest step plus the samples' largest rise over typical.

    nominal: {corner: largest step}; typical: the nominal typical run's figure;
    samples: the figure of every mismatch sample at typical. A sample below the
    nominal does not lower the estimate.
    """
    if not nominal or not samples:
        raise MismatchError("no nominal corner or no sample")
    corner = max(nominal, key=nominal.get)
    rise = max(0.0, max(sample - typical for sample in samples))
    return nominal[corner] + rise, corner, rise


def handover_estimate(typical, typical_offset, offsets, ps_per_mv):
    """Nominal hand-over at typical plus the samples' offset spread times the sensitivity.

    typical: hand-over of the nominal typical run in ps; offsets: the dump node's
    offset in mV of every sample at typical; ps_per_mv: the largest sensitivity
    over the corners, which is about five times the typical one at slow.
    """
    if not offsets:
        raise MismatchError("no sample")
    if not ps_per_mv > 0:
        raise MismatchError(f"sensitivity {ps_per_mv} ps/mV is not positive")
    spread = max(abs(offset - typical_offset) for offset in offsets)
    return typical + spread * ps_per_mv, spread


def sensitivity(plus, minus):
    """Largest change of a hand-over kind per millivolt between two trimmed runs."""
    trim = plus[TRIM] - minus[TRIM]
    if trim <= 0:
        raise MismatchError("the first run must carry the higher trim")
    return max(abs(plus[kind] - minus[kind]) for kind in KINDS) / trim


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="Fine DAC step at the worst corner and hand-over under mismatch")
    sub = parser.add_subparsers(dest="mode", required=True)
    est = sub.add_parser("estimate", help="estimates from nominal corner logs and sample logs")
    for corner in CORNERS:
        est.add_argument(f"--{corner}", required=True, help=f"finedac log of the nominal {corner} run")
    est.add_argument("--samples", nargs="+", required=True, help="finedac logs of the typical mismatch samples")
    est.add_argument("--ps-per-mv", type=float, required=True, help="largest hand-over sensitivity over the corners")
    sens = sub.add_parser("sensitivity", help="ps per mV from two trimmed runs of one corner")
    sens.add_argument("plus", help="finedac log with the higher trim")
    sens.add_argument("minus", help="finedac log with the lower trim")
    options = parser.parse_args(argv)

    try:
        if options.mode == "sensitivity":
            names = KINDS + (TRIM,)
            value = sensitivity(read(options.plus, names), read(options.minus, names))
            print(f"ps_per_mv = {value:.6g}")
            return 0

        corner_logs = {corner: read(getattr(options, corner), (STEP, OFFSET, HANDOVER)) for corner in CORNERS}
        samples = [read(path, (STEP, OFFSET)) for path in options.samples]
        step, step_corner, rise = step_estimate({c: f[STEP] for c, f in corner_logs.items()},
                                                corner_logs["typical"][STEP], [s[STEP] for s in samples])
        kick, spread = handover_estimate(corner_logs["typical"][HANDOVER], corner_logs["typical"][OFFSET],
                                         [s[OFFSET] for s in samples], options.ps_per_mv)
    except MismatchError as error:
        sys.stderr.write(f"fine_mismatch: {error}\n")
        return 1
    print(f"samples = {len(samples)}")
    print(f"step_rise_pct = {rise:.6g}")
    print(f"step_worst_corner_pct = {step:.6g}")
    print(f"step_margin_pct = {STEP_MAX - step:.6g}")
    print(f"offset_spread_mv = {spread:.6g}")
    print(f"handover_mismatch_ps = {kick:.6g}")
    print(f"handover_margin_ps = {HANDOVER_MAX - kick:.6g}")
    sys.stderr.write(f"  largest nominal step at {step_corner}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
