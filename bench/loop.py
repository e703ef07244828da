#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  Transistor loop bench: preset, lock run, figures
# ------------------------------------------------------------------------------
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import baton_bench as bench
import baton_dco as dco
import baton_measure as measure
import baton_netlist as net
import baton_cosim_netlist as cosim

RATIO = 16
TARGET_HZ = 800e6
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
LOCK_GEAR = 3
RESET_CYCLES = 2
RESTART_CYCLES = 16
RUN_CYCLES = 200
TAIL_CYCLES = 64
STEP_S = 200e-12
EDGE_S = 150e-12
SOURCE_OHMS = 50
MAX_STEP = "33p"


# ---------------------------------------------------------------- reference
def reference_pwl(vdd, stop, shift_from=None, shift=0.0):
    """Reference source, with every edge after shift_from moved by shift."""
    points = ["0 0"]
    cycle = 0
    while True:
        start = (cycle + 0.5) * PERIOD
        if shift_from is not None and start > shift_from:
            start += shift
        if start + PERIOD / 2 > stop:
            break
        points += [f"{start:.6e} 0", f"{start + EDGE_S:.6e} {vdd:g}",
                   f"{start + PERIOD / 2:.6e} {vdd:g}", f"{start + PERIOD / 2 + EDGE_S:.6e} 0"]
        cycle += 1
    return "v_refsrc refsrc 0 pwl(" + " ".join(points) + ")"


# ---------------------------------------------------------------- deck
def loop_deck(setup, band, fine, stop, shift_from=None, shift=0.0, name="loop"):
    vdd = setup.vdd
    reset_release = RESET_CYCLES * PERIOD
    presets = {"band": band, "fine": fine, "gear": LOCK_GEAR, "divide": RATIO, "manual": 1}
    analog = [
        "* supplies",
        f"vdda vdda 0 dc {vdd:g}",
        f"vddd vddd 0 dc {vdd:g}",
        "",
        "* reference through its source impedance",
        reference_pwl(vdd, stop, shift_from, shift),
        f"r_ref refsrc refin {SOURCE_OHMS}",
        "xref1 refin 0 0 vddd vddd ref_b sky130_fd_sc_hd__inv_2",
        "xref2 ref_b 0 0 vddd vddd ref_clk sky130_fd_sc_hd__inv_4",
        "",
        "* analog blocks",
        *net.dco_instances(),
        "xdiv vdda 0 div_rst dco_clk p0 p1 p2 p3 s div_clk baton_divider",
        "xpd vdda 0 ref_clk div_clk bb bb_n baton_bbpd",
        *net.output_instances(),
        "",
        "* logic",
        f"v_rst rst_src 0 pwl(0 {vdd:g} {reset_release:.4e} {vdd:g} {reset_release + 100e-12:.4e} 0)",
        "xbbbuf bb 0 0 vddd vddd bb_logic sky130_fd_sc_hd__buf_1",
        cosim.instance(setup, presets),
        ".ic v(ring_out)=0",
    ]
    saved = "save ref_clk div_clk clk_out dco_clk bb vdda#branch " + " ".join(cosim.monitor_nodes())
    control = [
        ".control",
        "set num_threads=1",
        saved,
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {name}.txt v(ref_clk) v(div_clk) v(clk_out) v(bb) i(vdda) "
        + " ".join(f"v({node})" for node in cosim.monitor_nodes()),
        "rusage all",
        ".endc",
        ".end",
    ]
    # Relaxed tolerance and a 33 ps step ceiling cut the run time by 2.3 times. Over a
    # 120 ns window the DCO frequency stayed within 0.01% of a 10 ps, reltol 1e-3 run.
    options = ".options reltol=3e-3"
    return "\n".join([setup.preamble("* BATON transistor loop"), options, *cosim.header(setup), *analog, *control])


# ---------------------------------------------------------------- helpers
def edges(time_s, wave, level, start=None):
    found = measure.crossings(time_s, wave, level, "rise")
    return found if start is None else found[found >= start]


def timesteps(log):
    for line in log.splitlines():
        if line.strip().lower().startswith("accepted timepoints"):
            return float(line.split("=")[-1])
    raise bench.BenchError("ngspice printed no count of accepted time points")


# ---------------------------------------------------------------- main
def main():
    started = time.time()
    setup = bench.Setup("loop")
    vdd = setup.vdd

    # preset from the fine curve
    band, searched = dco.find_band(setup, TARGET_HZ)
    fine, curve = dco.fine_preset(setup, band, TARGET_HZ)
    for _ in range(3):
        if fine is not None:
            break
        band += 1 if TARGET_HZ > curve[-1][1] else -1
        fine, curve = dco.fine_preset(setup, band, TARGET_HZ)
    if fine is None:
        bench.fail(f"800 MHz lies outside the fine range near band {band}: {curve}")
    sys.stderr.write(f"preset band {band}, fine {fine}; fine curve {curve}\n")

    # first comparisons without the step
    release_guess = (RESET_CYCLES + RESTART_CYCLES + 4) * PERIOD
    probe_stop = release_guess + 6 * PERIOD
    bench.run_deck(setup, "loop_probe", loop_deck(setup, band, fine, probe_stop, name="loop_probe"))
    time_s, waves = measure.read_wrdata(setup.dir / "loop_probe.txt", ["v(ref_clk)", "v(div_clk)"])
    ref = edges(time_s, waves["v(ref_clk)"], vdd / 2)
    div = edges(time_s, waves["v(div_clk)"], vdd / 2)
    if len(div) < 2:
        bench.fail("the divider gave fewer than two edges in the probe run")
    first = div[1]
    nearest = ref[abs(ref - first).argmin()]
    natural = first - nearest
    shift = natural - STEP_S
    shift_from = div[0] + PERIOD / 4
    sys.stderr.write(f"probe: natural phase error {natural * 1e12:.1f} ps, reference delayed by {shift * 1e12:.1f} ps\n")

    # lock run
    stop = shift_from + RUN_CYCLES * PERIOD
    log, _, cpu = bench.run_deck(setup, "loop_run", loop_deck(setup, band, fine, stop, shift_from, shift, "loop_run"),
                                 minutes=float(os.environ.get("BATON_LOOP_MINUTES", 105)))
    names = ["v(ref_clk)", "v(div_clk)", "v(clk_out)", "v(bb)", "i(vdda)"] + [f"v({node})" for node in cosim.monitor_nodes()]
    time_s, waves = measure.read_wrdata(setup.dir / "loop_run.txt", names)

    ref = edges(time_s, waves["v(ref_clk)"], vdd / 2, shift_from)
    div = edges(time_s, waves["v(div_clk)"], vdd / 2, shift_from)
    errors = measure.phase_errors(ref, div)
    times = ref[:len(errors)]
    settle = measure.settling_time(times - times[0], errors)
    tail_start = time_s[-1] - TAIL_CYCLES * PERIOD

    decisions = [1 if value > vdd / 2 else 0 for value in
                 (waves["v(bb)"][time_s.searchsorted(edge + PERIOD / 2)] for edge in ref[:-1])]
    longest = measure.longest_run(decisions)
    lost = cosim.loss_of_lock(time_s, waves, vdd)

    out_edges = edges(time_s, waves["v(clk_out)"], vdd / 2, tail_start)
    jitter, period = measure.tie_pp(out_edges)
    out_hz = 1 / period
    spur = measure.spur_dbc(time_s, waves["v(clk_out)"], REFERENCE_HZ, tail_start, TAIL_CYCLES, REFERENCE_HZ)
    window = time_s >= tail_start
    power = -vdd * float(trapezoid(waves["i(vdda)"][window], time_s[window])) / (time_s[-1] - tail_start)

    on_frequency = abs(out_hz - TARGET_HZ) <= TARGET_HZ / (TAIL_CYCLES * RATIO)
    locked = int(settle is not None and lost == 0 and on_frequency)
    kind = "behavioural " + "+".join(setup.behavioural) if setup.behavioural else "transistor"
    run = f"{kind} loop, {setup.corner}, schematic"
    bench.report("locked", locked, "", run)
    if settle is None:
        sys.stderr.write("  the sampled phase error never settled, so no settle_ns is printed\n")
    else:
        bench.report("settle_ns", settle * 1e9, "ns", run)
    bench.report("initial_error_ps", errors[0] * 1e12, "ps", run)
    bench.report("jitter_pp_ps", jitter * 1e12, "ps", run)
    bench.report("spur_dbc", spur, "dBc", run)
    bench.report("power_mw", power * 1e3, "mW", run)
    bench.report("output_mhz", out_hz / 1e6, "MHz", run)
    bench.report("longest_run", longest, "", run)
    bench.report("loss_of_lock_count", lost, "", run)
    bench.report("preset_band", band, "", run)
    bench.report("preset_fine", fine, "", run)
    bench.report("cpu_s", cpu, "s", run)
    bench.report("timesteps", timesteps(log), "", run)
    bench.report("wall_s", time.time() - started, "s", run)


def trapezoid(values, times):
    return ((values[1:] + values[:-1]) * (times[1:] - times[:-1])).sum() / 2


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError) as error:
        bench.fail(str(error))
