#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py  Lock transient plot of a loop bench run
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import baton_cosim_netlist as cosim
import baton_measure as measure

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(folder, output, title):
    folder = Path(folder)
    names = ["v(ref_clk)", "v(div_clk)"] + [f"v(fc{bit})" for bit in range(10)]
    time_s, waves = measure.read_wrdata(folder / "loop_run.txt", names)
    level = waves["v(ref_clk)"].max() / 2
    ref = measure.crossings(time_s, waves["v(ref_clk)"], level, "rise")
    div = measure.crossings(time_s, waves["v(div_clk)"], level, "rise")

    # The reference moves at the first divided edge, so the samples from the step
    # on start half a period after it.
    period = float(np.median(np.diff(ref)))
    ref = ref[(ref > div[0] + period / 2) & (ref < time_s[-1] - period / 2)]
    errors = measure.phase_errors(ref, div)
    times = ref[:len(errors)]

    code = cosim.fine_codes(waves, None, level)
    sample = time_s.searchsorted(times)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot((times - times[0]) * 1e6, errors * 1e12, ".-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("sampled phase error (ps)")
    upper.set_title(title)
    lower.step((times - times[0]) * 1e6, code[np.minimum(sample, len(code) - 1)], where="post")
    lower.set_ylabel("fine code")
    lower.set_xlabel("time after the 200 ps step (us)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png TITLE")
    main(*sys.argv[1:])
