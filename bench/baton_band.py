# ------------------------------------------------------------------------------
# baton_band.py  Band-line filter: search settling, release step, leakage
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
if str(SCRIPTS) not in sys.path:
    sys.path.append(str(SCRIPTS))

import baton_bench as bench                                          # noqa: E402
import baton_dco                                                     # noqa: E402
import baton_measure as measure                                      # noqa: E402
import baton_netlist as net                                          # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
REFERENCE_S  = 20e-9
STEP_S       = 136 * REFERENCE_S
WAIT_S       = 4 * REFERENCE_S
COUNT_CYCLES = 128
COUNT_S      = COUNT_CYCLES * REFERENCE_S
ENTRY_S      = 32 * REFERENCE_S
FINAL_S      = 20e-9
GUARD_S      = 2e-9
FINE_CODES   = 1024

# The search's downward path passes every band that it can visit below 256 and
# holds its two largest steps. It is entered as a relock is, from code 0 with
# the filter in: band_hold rises and the band goes to 256 at the start of the
# 32-cycle wait before the search.
SEARCH_PATH  = (256, 128, 64, 32, 16, 8, 4, 2, 1, 0)
ENTRY_CODE   = 0
START_S      = 100e-9

# f rises as I^alpha, with alpha 0.64 to 0.78 in the dco bench over the corners
# and crossings, so 0.8 bounds the frequency error that a current error makes.
ALPHA_BOUND  = 0.8

# Band codes of the release, leakage and LSB readings, over the line's range
POINT_CODES  = (0, 64, 256, 511)

PROBE_V      = 1e-3
EDGE_S       = 100e-12
RELEASE_S    = 50e-9
READ_S       = 100e-9
RELEASE_STOP = RELEASE_S + READ_S + 50e-9

# The kit's junctions leak a few pA at 125 C, and ngspice's default gmin of
# 1e-12 S across each junction would add about as much again, so the leakage
# operating point is solved with a gmin a thousand times smaller.
LEAK_GMIN    = 1e-15

RUN_STEP_S   = 20e-12
RUN_FROM_S   = 30e-9
RUN_STOP_S   = 60e-9
RUN_EDGES    = 5

PATH_VECTORS = ("i(v_hold_vring)", "v(vband_p)", "v(xcdac.band_diode)")


# ------------------------------------------------------------------------------
# Search schedule
# ------------------------------------------------------------------------------
def schedule(path=SEARCH_PATH, start=START_S):
    """Each step of the path as (code, band change time, count window opening)."""
    if not path:
        raise bench.BenchError("the search path is empty")
    steps, change = [], start
    for index, code in enumerate(path):
        if not 0 <= code <= 511:
            raise bench.BenchError(f"band code {code} out of range")
        wait = ENTRY_S + WAIT_S if index == 0 else WAIT_S
        steps.append((code, change, change + wait))
        change += (ENTRY_S if index == 0 else 0) + STEP_S
    return steps


def path_stop(steps):
    return steps[-1][1] + STEP_S


def step_end(steps, index):
    """End of a step: the next band change, or the end of the run."""
    return steps[index + 1][1] if index + 1 < len(steps) else path_stop(steps)


def band_pwl(vdd, steps, bit, first=ENTRY_CODE):
    """Source of a band bit's kit inverter, the complement of the bit at each change."""
    level = lambda code: vdd * (1 - ((code >> bit) & 1))
    points, now = [f"0 {level(first):g}"], first
    for code, change, _ in steps:
        if level(code) != level(now):
            points += [f"{change:.6g} {level(now):g}", f"{change + EDGE_S:.6g} {level(code):g}"]
        now = code
    return "pwl(" + " ".join(points) + ")"


def vring_pwl(steps, vring_at, first=ENTRY_CODE):
    """Hold level of vring, moved to the running level of each band as it changes."""
    points, now = [f"0 {vring_at(first):.5g}"], vring_at(first)
    for code, change, _ in steps:
        level = vring_at(code)
        points += [f"{change:.6g} {now:.5g}", f"{change + EDGE_S:.6g} {level:.5g}"]
        now = level
    return "pwl(" + " ".join(points) + ")"


def vring_between(codes, levels):
    """vring at any band code, linear in the band's units between the codes measured."""
    if len(codes) != len(levels) or len(codes) < 2:
        raise bench.BenchError("vring needs its running level at two band codes or more")
    if any(not math.isfinite(level) or level <= 0 for level in levels):
        raise bench.BenchError("a running level of vring is missing or not positive")
    order = np.argsort(codes)
    units = np.asarray(codes, dtype=float)[order] + net.BASE_UNITS
    values = np.asarray(levels, dtype=float)[order]
    return lambda code: float(np.interp(net.BASE_UNITS + code, units, values))


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def _trace(time_s, values, label):
    time_s, values = np.asarray(time_s, dtype=float), np.asarray(values, dtype=float)
    if time_s.ndim != 1 or time_s.shape != values.shape or len(time_s) < 2:
        raise bench.BenchError(f"{label}: trace missing or of unequal length")
    if not np.all(np.isfinite(time_s)) or not np.all(np.isfinite(values)) or np.any(np.diff(time_s) <= 0):
        raise bench.BenchError(f"{label}: trace not finite or time not rising")
    return time_s, values


def _mean(time_s, values, start, stop, label, points=4001):
    if start < time_s[0] or stop > time_s[-1]:
        raise bench.BenchError(f"{label}: window {start:g} to {stop:g} s lies outside the run")
    return float(np.mean(np.interp(np.linspace(start, stop, points), time_s, values)))


def count_error(time_s, current, opens, settled_by, alpha=ALPHA_BOUND):
    """Counts gained or lost in one 128-cycle count by the line's tail.

    The ring current is taken against its settled value over the last 20 ns
    of the step, which ends at settled_by, and the frequency follows it as
    I^alpha.
    """
    time_s, current = _trace(time_s, current, "ring current")
    final = _mean(time_s, current, settled_by - GUARD_S - FINAL_S, settled_by - GUARD_S, "settled current")
    inside = (time_s >= opens) & (time_s <= opens + COUNT_S)
    if final <= 0 or np.any(current[inside] <= 0):
        raise bench.BenchError("the ring current is not positive in the count window")
    window = _mean(time_s, (np.abs(current) / final) ** alpha, opens, opens + COUNT_S, "count window", 20001)
    return COUNT_CYCLES * (window - 1)


def path_errors(time_s, current, steps, alpha=ALPHA_BOUND):
    """Count error of each step of the path, as (code, counts)."""
    return [(code, count_error(time_s, current, opens, step_end(steps, index), alpha))
            for index, (code, _, opens) in enumerate(steps)]


def closed_tau(time_s, line, change, settled_by):
    """Time constant of the line's tail with the bypass closed, from 80 to 160 ns after a change."""
    time_s, line = _trace(time_s, line, "band line")
    final = _mean(time_s, line, settled_by - GUARD_S - FINAL_S, settled_by - GUARD_S, "settled line")
    early, late = (float(np.interp(change + delay, time_s, line)) - final for delay in (WAIT_S, 2 * WAIT_S))
    if early * late <= 0 or abs(late) >= abs(early):
        raise bench.BenchError(f"the line does not decay after the change at {change:g} s")
    return WAIT_S / math.log(early / late)


def lsb_volts(fine_low, fine_high, probe_plus, probe_minus, probe=PROBE_V):
    """One fine LSB as a voltage on vband_p.

    fine_low and fine_high are the ring currents at fine codes 0 and 1023,
    probe_plus and probe_minus those with the core's vband_p probe raised
    and lowered by probe (a raise lowers the core's gate, so more current).
    """
    values = [fine_low, fine_high, probe_plus, probe_minus, probe]
    if any(value is None or not math.isfinite(value) for value in values):
        raise bench.BenchError("an LSB reading is missing or not finite")
    lsb = (fine_high - fine_low) / (FINE_CODES - 1)
    slope = (probe_plus - probe_minus) / (2 * probe)
    if lsb <= 0 or slope <= 0:
        raise bench.BenchError("the ring current does not rise with the fine code or the gate drive")
    return lsb / slope


def in_lsb(volts, lsb):
    if not math.isfinite(volts) or not math.isfinite(lsb) or lsb <= 0:
        raise bench.BenchError("a line reading or its LSB is missing or not positive")
    return volts / lsb


def largest(values):
    """The (value, key) pair of largest magnitude, from (key, value) pairs."""
    values = list(values)
    if not values:
        raise bench.BenchError("nothing to judge")
    for key, value in values:
        if value is None or not math.isfinite(value):
            raise bench.BenchError(f"no finite value at {key}")
    key, value = max(values, key=lambda item: abs(item[1]))
    return value, key


def time_constant(corner_hz):
    if not math.isfinite(corner_hz) or corner_hz <= 0:
        raise bench.BenchError("the filter's corner is missing or not positive")
    return 1 / (2 * math.pi * corner_hz)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def solver(setup):
    """KLU for the transients; the held deck keeps the default solver for its ac."""
    return [] if setup.behavioural else [baton_dco.KLU]


def running_deck(setup, codes):
    """The DCO chain running free at each band code, for vring's mean level."""
    vdd = setup.vdd
    control = [".control", "set num_threads=1", "save dco_clk xcore.vring"]
    for index, code in enumerate(codes):
        control += [net.alter_lines(net.band_levels(code), vdd),
                    f"tran {RUN_STEP_S:g} {RUN_STOP_S:g} 0 {RUN_STEP_S:g}",
                    f"meas tran ta when v(dco_clk)={vdd / 2:g} rise=1 td={RUN_FROM_S:g}",
                    f"meas tran tb when v(dco_clk)={vdd / 2:g} rise={RUN_EDGES} td={RUN_FROM_S:g}",
                    f"meas tran vring_mean avg v(xcore.vring) from={RUN_FROM_S:g} to={RUN_STOP_S:g}",
                    f"let vring_{index} = vring_mean",
                    f"let freq_{index} = {RUN_EDGES - 1}/(tb - ta)",
                    f"print vring_{index} freq_{index}",
                    "destroy all"]
    control += ["rusage all", ".endc", ".end"]
    return "\n".join([setup.preamble("* BATON band line, running vring"), *solver(setup),
                      baton_dco.chain(setup, "low"), *control])


def held_lines(setup, code, vring, hold):
    """Bias, coarse DAC, core and level restorer with vring held; the core's vband_p through a probe."""
    vdd = setup.vdd
    instances = net.dco_instances()
    core = [line for line in instances if line.startswith("xcore vdda 0 vband_p ")]
    if len(core) != 1:
        raise bench.BenchError("the DCO chain no longer feeds the core's vband_p pin")
    levels = {**net.band_levels(code), **net.fine_levels(512), **net.pgain_levels(1), "bb": 0, "bb_n": 1}
    return [
        f"vdda vdda 0 dc {vdd:g}",
        f"v_en en 0 dc {vdd:g}",
        net.pin_sources(levels, vdd),
        "* band_hold from a kit buffer, as the logic drives it",
        f"v_in_hold in_hold 0 {hold}",
        "xbuf_hold in_hold 0 0 vdda vdda band_hold sky130_fd_sc_hd__buf_1",
        *[line.replace("xcore vdda 0 vband_p ", "xcore vdda 0 vband_core ") for line in instances],
        "* probe between the filter and the core's gates",
        "v_probe vband_p vband_core dc 0",
        "* small-signal current into the line, none at DC",
        "i_line 0 vband_p dc 0 ac 1",
        "* vring and ring_out held at the running level",
        f"v_hold_vring hold_vring 0 dc {vring:.5g}",
        "r_hold_vring xcore.vring hold_vring 1e-3",
        f"v_hold_ring hold_ring 0 dc {vring:.5g}",
        "r_hold_ring ring_out hold_ring 1e-3",
    ]


def release_pwl(vdd):
    return f"[ 0 {vdd:g} {RELEASE_S:.6g} {vdd:g} {RELEASE_S + EDGE_S:.6g} 0 ]"


def held_deck(setup, points):
    """LSB, release step, open filter and leakage at each (band code, running vring)."""
    vdd = setup.vdd
    first_code, first_vring = points[0]
    high, low = release_pwl(vdd), "[ 0 0 1 0 ]"
    control = [".control", "set num_threads=1", "option numdgt=12",
               "option reltol=1e-6 abstol=1e-15 vntol=1e-10"]
    for index, (code, vring) in enumerate(points):
        control += [net.alter_lines(net.band_levels(code), vdd),
                    f"alter v_hold_vring dc = {vring:.5g}", f"alter v_hold_ring dc = {vring:.5g}",
                    f"alter @v_in_hold[pwl] = {high}",

                    # LSB on vband_p
                    "op", f"let line_{index} = v(vband_p)", f"let ring_{index} = i(v_hold_vring)",
                    f"print line_{index} ring_{index}",
                    f"alter v_probe dc = {PROBE_V:g}", "op", f"let plus_{index} = i(v_hold_vring)", f"print plus_{index}",
                    f"alter v_probe dc = {-PROBE_V:g}", "op", f"let minus_{index} = i(v_hold_vring)",
                    f"print minus_{index}", "alter v_probe dc = 0",
                    net.alter_lines(net.fine_levels(0), vdd),
                    "op", f"let low_{index} = i(v_hold_vring)", f"print low_{index}",
                    net.alter_lines(net.fine_levels(FINE_CODES - 1), vdd),
                    "op", f"let high_{index} = i(v_hold_vring)", f"print high_{index}",
                    net.alter_lines(net.fine_levels(512), vdd),

                    # release of the bypass
                    f"tran 50p {RELEASE_STOP:.6g} 0 0.5n",
                    "let gap = v(vband_p) - v(xcdac.band_diode)",
                    f"meas tran gap_before find gap at={RELEASE_S - 1e-9:.6g}",
                    f"meas tran gap_after find gap at={RELEASE_S + READ_S:.6g}",
                    f"meas tran hold_before find v(band_hold) at={RELEASE_S - 1e-9:.6g}",
                    f"meas tran hold_after find v(band_hold) at={RELEASE_S + READ_S:.6g}",
                    f"let step_{index} = gap_after - gap_before",
                    f"let held_{index} = (hold_before gt {0.9 * vdd:g}) and (hold_after lt {0.1 * vdd:g})",
                    f"print step_{index} held_{index}",
                    "destroy all",

                    # open filter
                    f"alter @v_in_hold[pwl] = {low}",
                    "ac dec 20 100 10meg",
                    "meas ac z_low find vdb(vband_p) at=100",
                    "let z_corner = z_low - 3.0103",
                    f"meas ac corner_{index} when vdb(vband_p)=z_corner fall=1",
                    f"print corner_{index}",
                    "destroy all",

                    # leakage with the bypass open
                    f"option gmin={LEAK_GMIN:g}", "op",
                    f"let leak_{index} = v(vband_p) - v(xcdac.band_diode)", f"print leak_{index}",
                    "option gmin=1e-12", "destroy all"]
    control += ["rusage all", ".endc", ".end"]
    return "\n".join([setup.preamble("* BATON band line, release, filter and leakage"),
                      *held_lines(setup, first_code, first_vring, f"pwl{high.replace('[', '(').replace(']', ')')}"),
                      *control])


def path_deck(setup, steps, vring_at, trace):
    """The search's downward path with the bypass closed, band pins through kit inverters."""
    vdd = setup.vdd
    lines = held_lines(setup, ENTRY_CODE, vring_at(ENTRY_CODE), f"pwl(0 0 {steps[0][1]:.6g} 0 "
                       f"{steps[0][1] + EDGE_S:.6g} {vdd:g})")
    bands = set(net.band_pins())
    kept = []
    for line in "\n".join(lines).split("\n"):
        words = line.split()
        if words and words[0].startswith("v_band") and words[0][2:] in bands:
            continue
        if words and words[0] == "v_hold_vring":
            line = f"v_hold_vring hold_vring 0 {vring_pwl(steps, vring_at)}"
        kept.append(line)
    for bit, pin in enumerate(net.band_pins()):
        kept += [f"v_in_{pin} in_{pin} 0 {band_pwl(vdd, steps, bit)}"]
    kept.append(net.inverter_drivers(((f"in_{pin}", pin) for pin in net.band_pins()), "vdda"))
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
               "save " + " ".join(PATH_VECTORS),
               f"tran 1n {path_stop(steps) + 10e-9:.6g} 0 2n",
               f"wrdata {trace} {' '.join(PATH_VECTORS)}",
               "rusage all", ".endc", ".end"]
    return "\n".join([setup.preamble("* BATON band line, search path"), *solver(setup), *kept, *control])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def running_vring(setup, codes, name="band_running"):
    """vring's mean level with the ring running at each band code, and the ring's frequency."""
    _, figures, _ = bench.run_deck(setup, name, running_deck(setup, codes))
    return [(bench.printed(figures, f"vring_{index}"), bench.printed(figures, f"freq_{index}"))
            for index in range(len(codes))]


def held_points(setup, points, name="band_held"):
    """LSB, release step, filter corner and leakage at each (band code, vring)."""
    _, figures, _ = bench.run_deck(setup, name, held_deck(setup, points))
    found = []
    for index, (code, vring) in enumerate(points):
        get = lambda key: bench.printed(figures, f"{key}_{index}")
        if get("held") != 1:
            raise bench.BenchError(f"band_hold did not fall at the release at code {code}")
        lsb = lsb_volts(get("low"), get("high"), get("plus"), get("minus"))
        corner = get("corner")
        found.append({"code": code, "vring": vring, "line_v": get("line"), "lsb_v": lsb,
                      "step_v": get("step"), "step_lsb": in_lsb(get("step"), lsb),
                      "leak_v": get("leak"), "leak_lsb": in_lsb(get("leak"), lsb),
                      "corner_hz": corner, "tau_s": time_constant(corner)})
    return found


def search_path(setup, vring_at, name="band_path"):
    """Count error and closed time constant of each step of the search's path."""
    steps = schedule()
    trace = setup.dir / f"{name}.txt"
    trace.unlink(missing_ok=True)
    bench.run_deck(setup, name, path_deck(setup, steps, vring_at, trace.name))
    try:
        time_s, waves = measure.read_wrdata(trace, list(PATH_VECTORS))
    except measure.MeasureError as error:
        raise bench.BenchError(str(error)) from None
    errors = path_errors(time_s, waves["i(v_hold_vring)"], steps)
    taus = [(code, closed_tau(time_s, waves["v(vband_p)"], change, step_end(steps, index)))
            for index, (code, change, _) in enumerate(steps) if index > 0]
    return errors, taus


def release(setup, band, vring=None):
    """Step at the bypass's release and the open filter's time constant at one band code.

    Returns step_lsb (signed, in fine LSB), tau_s (the decay of the step with
    the filter in), and the readings they come from. vring is the ring's
    running level at that band, measured here when not given.
    """
    if vring is None:
        (vring, _), = running_vring(setup, [band], f"release_running_{band}")
    point, = held_points(setup, [(band, vring)], f"release_{band}")
    return point
