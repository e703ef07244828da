#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  Fine span of the drawn DCO core at 800 MHz
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import baton_bench as bench                                          # noqa: E402
import baton_measure as measure                                      # noqa: E402
import baton_netlist as net                                          # noqa: E402
import finedac                                                       # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
TARGET_HZ      = 800e6
FINE_MID       = 512
FINE_LOW       = 0
FINE_HIGH      = finedac.FINE_CODES - 1
FIRST_CODE     = 0
LAST_CODE      = finedac.BAND_CODES - 1
START_CODE     = 200
START_ALPHA    = 0.7
SEARCH_STEPS   = 6
SETTLE_S       = 15e-9
PERIODS        = 8
FLOOR_MARGIN   = 0.85
FIRST_FLOOR_HZ = 400e6
VRING_GUESS    = 0.8
RUN            = "core bench"

# A 25 ps step read the span 0.005 points low at the slow corner against 10 ps
# and 5 ps, which agree within 0.001.
STEP_S         = 10e-12

# The band current reaches vband_p through an nfet copy of the coarse DAC's
# unit device, so the fixture diode sees a transistor's output impedance and
# drain capacitance, as it does in the DAC.
SET_UNITS      = 64
LEVEL          = bench.ROOT / "analog" / "baton_level.sp"
VECTORS        = ("v(ring_out)", "v(xcore.vring)", "i(vdd_fixture)")


class ShortRun(bench.BenchError):
    """Too few ring edges after the settling time; estimate_hz is the rate seen, or None."""

    def __init__(self, message, estimate_hz=None):
        super().__init__(message)
        self.estimate_hz = estimate_hz


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def core_netlist(environment=os.environ):
    """The core's netlist as the sign-off tool hands it; the bench reads no other copy."""
    if environment.get("BATON_BEHAVIOURAL"):
        raise bench.BenchError("the core bench runs no behavioural stand-ins")
    path = environment.get("SIGNOFF_NETLIST")
    if not path:
        raise bench.BenchError("SIGNOFF_NETLIST is not set; the core bench takes the core from it alone")
    path = Path(path)
    if not path.is_file():
        raise bench.BenchError(f"missing {path}")
    ports = finedac.subckt_body(path.read_text(), "baton_dco_core")[0].split()[2:]
    if [port.lower() for port in ports] != finedac.core_ports():
        raise bench.BenchError(f"baton_dco_core in {path} has other ports than the interface")
    return path


def pin_levels(fine):
    """Level (0 or 1) of every control pin at a fine code, proportional path off."""
    return {**net.fine_levels(fine), **net.pgain_levels(0), "bb": 0, "bb_n": 1}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(setup, netlist, band_amps, points, vring_volts):
    """One transient for each (fine code, stop time, trace file) at one band current."""
    vdd = setup.vdd
    first = pin_levels(points[0][0])
    lines = [
        "* BATON drawn DCO core, fine span at the 800 MHz band",
        f".include {setup.header}",
        f".include {netlist}",
        f".include {LEVEL}",
        f".include {bench.STDCELLS}",
        ".options method=trap",
        ".options klu",
        "",
        "* supplies",
        f"vdd_core vdd 0 {vdd:g}",
        f"vdd_logic vdd_logic 0 {vdd:g}",
        f"vdd_fixture vdd_fixture 0 {vdd:g}",
        "",
        "* band fixture",
        f"iset 0 band_set dc {band_amps:.6g}",
        "xset band_set band_set 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
        f"m={SET_UNITS}",
        "xsink vband_p band_set 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
        f"m={SET_UNITS}",
        "xdiode vband_p vband_p vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8 w=4 l=0.5 "
        f"ad=1.16 as=1.16 pd=8.58 ps=8.58 m={finedac.BAND_DIODE} mult={finedac.BAND_DIODE}",
        "xlink vband_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=1  $ 30 fF, the wire from the coarse DAC",
        "",
        "* control pins through kit inverters",
    ]
    for pin, level in first.items():
        lines.append(f"vin_{pin} {pin}_in 0 dc {vdd * (1 - level):g}")
        lines.append(f"xdrive_{pin} {pin}_in 0 0 vdd_logic vdd_logic {pin} sky130_fd_sc_hd__inv_1")
    lines += [
        "",
        "* core and its next stage",
        finedac.wrap("xcore vdd 0 " + net.core_ports() + " baton_dco_core"),
        "xlevel vdd 0 ring_out dco_clk baton_level",
        "xclock dco_clk 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=1  $ 40 fF, prescaler and buffer gates",
        "",
        "* ring started from one state with vring near its running level",
        f".ic v(ring_out)=0 v(xcore.vring)={vring_volts:.4g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save ring_out xcore.vring vdd_fixture#branch",
    ]
    now = first
    for fine, stop, trace in points:
        levels = pin_levels(fine)
        lines += [f"alter vin_{pin} dc={vdd * (1 - level):g}" for pin, level in levels.items() if now[pin] != level]
        now = levels
        lines += [f"tran {STEP_S:g} {stop:.4g} 0 {STEP_S:g}",
                  f"wrdata {trace} {' '.join(VECTORS)}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stop_time(floor_hz):
    """Room for the measured periods and two more at the floor frequency, after the settling time."""
    return SETTLE_S + (PERIODS + 2) / floor_hz


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def mean_over(time, wave, start, stop):
    """Time average of a sampled wave between two instants, by trapezoids."""
    inside = (time > start) & (time < stop)
    times = [start, *time[inside], stop]
    values = [float(np.interp(start, time, wave)), *wave[inside], float(np.interp(stop, time, wave))]
    area = sum((b - a) * (u + v) / 2 for a, b, u, v in zip(times, times[1:], values, values[1:]))
    return area / (stop - start)


def ring_point(time, ring, vring, fixture, settle=SETTLE_S, periods=PERIODS):
    """Frequency, mean vring and fixture current over whole periods after the settling time.

    Edges are read where ring_out rises through half of vring.
    """
    time, ring, vring, fixture = (np.asarray(wave, dtype=float) for wave in (time, ring, vring, fixture))
    try:
        edges = measure.crossings(time, ring - vring / 2, 0.0, "rise")
    except measure.MeasureError as error:
        raise bench.BenchError(str(error)) from None
    late = edges[edges > settle]
    if len(late) < periods + 1:
        estimate = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 3 else None
        raise ShortRun(f"{len(late)} ring edges after {settle:g} s, {periods + 1} needed", estimate)
    start, stop = float(late[0]), float(late[periods])
    return {
        "freq_hz": periods / (stop - start),
        "vring_v": mean_over(time, vring, start, stop),
        "fixture_a": -mean_over(time, fixture, start, stop),
    }


def read_point(path):
    """One transient's record from its wrdata file; a missing or garbled file fails."""
    try:
        time, waves = measure.read_wrdata(path, list(VECTORS))
    except measure.MeasureError as error:
        raise bench.BenchError(str(error)) from None
    return ring_point(time, *(waves[vector] for vector in VECTORS))


def fine_span_pct(f_low, f_mid, f_high):
    """Span of the fine DAC in % of the band's middle frequency; negative if the DAC runs backwards."""
    values = (f_low, f_mid, f_high)
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise bench.BenchError(f"non-physical frequencies {values}")
    return 100.0 * (f_high - f_low) / f_mid


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------
def check_rising(seen):
    pairs = sorted(seen.items())
    for (code_a, freq_a), (code_b, freq_b) in zip(pairs, pairs[1:]):
        if not freq_b > freq_a:
            raise bench.BenchError(f"frequency falls from band code {code_a} ({freq_a / 1e6:.2f} MHz) "
                                   f"to {code_b} ({freq_b / 1e6:.2f} MHz)")


def next_code(seen, target, low, high, first, last, offset, alpha):
    """Next band code by a secant of log frequency against log band current.

    low and high are the nearest codes below and above the target, or None.
    The guess is kept inside the open bracket or beyond the codes already seen.
    """
    if low is not None and high is not None:
        pair, bounds = (low, high), (low + 1, high - 1)
    elif low is not None:
        below = sorted(seen)[-2:]
        pair, bounds = below, (low + 1, last)
    else:
        above = sorted(seen)[:2]
        pair, bounds = above, (first, high - 1)

    code_a = pair[0]
    log_current = math.log(offset + code_a)
    log_freq = math.log(seen[code_a])
    if len(pair) == 2:
        code_b = pair[1]
        slope = (math.log(offset + code_b) - log_current) / (math.log(seen[code_b]) - log_freq)
    else:
        slope = 1 / alpha
    guess = math.exp(log_current + (math.log(target) - log_freq) * slope) - offset
    if not math.isfinite(guess):
        guess = bounds[1] if low is not None else bounds[0]
    return min(max(int(round(guess)), bounds[0]), bounds[1])


def find_band(frequency, target=TARGET_HZ, first=FIRST_CODE, last=LAST_CODE, start=START_CODE,
              offset=finedac.BAND_OFFSET, alpha=START_ALPHA, steps=SEARCH_STEPS):
    """Band code whose frequency at the middle fine code is nearest the target.

    frequency(code) runs one point. Returns the code and every point seen, in
    the order run. The search fails after the given number of points, or when
    the target lies outside the frequencies of the first and last codes.
    """
    seen = {}
    code = min(max(start, first), last)
    while True:
        if len(seen) >= steps:
            raise bench.BenchError(f"no band found in {steps} search steps")
        seen[code] = frequency(code)
        check_rising(seen)
        below = [c for c, f in seen.items() if f <= target]
        above = [c for c, f in seen.items() if f >= target]
        low = max(below) if below else None
        high = min(above) if above else None
        if low is not None and high is not None and high - low <= 1:
            return min((low, high), key=lambda c: (abs(seen[c] - target), c)), seen
        if high is None and low == last:
            raise bench.BenchError(f"{target / 1e6:g} MHz lies above the fixture's range "
                                   f"(band code {last} gives {seen[last] / 1e6:.2f} MHz)")
        if low is None and high == first:
            raise bench.BenchError(f"{target / 1e6:g} MHz lies below the fixture's range "
                                   f"(band code {first} gives {seen[first] / 1e6:.2f} MHz)")
        code = next_code(seen, target, low, high, first, last, offset, alpha)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
class Runner:
    """Decks of one bench run, with every point and each deck's CPU kept."""

    def __init__(self, setup, netlist, unit):
        self.setup = setup
        self.netlist = netlist
        self.unit = unit
        self.points = {}
        self.cpu = {}
        self.steps = 0

    def current(self, code):
        return finedac.band_current(code, self.unit)

    def floor_hz(self, code):
        """A lower bound on a band's frequency from the bands already measured below it."""
        below = [point["freq_hz"] for (band, fine), point in self.points.items() if band <= code and fine == FINE_MID]
        return FLOOR_MARGIN * max(below) if below else FIRST_FLOOR_HZ

    def vring_guess(self, code):
        measured = sorted((band, point["vring_v"]) for (band, fine), point in self.points.items() if fine == FINE_MID)
        if not measured:
            return VRING_GUESS
        return min(measured, key=lambda item: abs(item[0] - code))[1]

    def run(self, name, code, fines, floor_hz, vring_volts):
        """One deck at a band code, one transient for each fine code; a short run is repeated once, longer."""
        for attempt in (0, 1):
            traces = [self.setup.dir / f"{name}_{fine}.txt" for fine in fines]
            for trace in traces:
                trace.unlink(missing_ok=True)
            stop = stop_time(floor_hz)
            text = deck(self.setup, self.netlist, self.current(code),
                        [(fine, stop, trace) for fine, trace in zip(fines, traces)], vring_volts)
            deck_name = name if attempt == 0 else f"{name}_again"
            _, _, cpu = bench.run_deck(self.setup, deck_name, text)
            self.cpu[deck_name] = cpu
            try:
                found = [read_point(trace) for trace in traces]
            except ShortRun as error:
                if attempt or not error.estimate_hz:
                    raise
                floor_hz = FLOOR_MARGIN * error.estimate_hz
                continue
            for fine, point in zip(fines, found):
                self.points[(code, fine)] = point
                sys.stderr.write(f"  {name}: band {code}, fine {fine}: {point['freq_hz'] / 1e6:.3f} MHz, "
                                 f"vring {point['vring_v']:.4f} V\n")
            return found

    def search_point(self, code):
        self.steps += 1
        name = f"search_{self.steps}"
        point, = self.run(name, code, [FINE_MID], self.floor_hz(code), self.vring_guess(code))
        return point["freq_hz"]


def main():
    netlist = core_netlist()
    setup = bench.Setup("core")
    runner = Runner(setup, netlist, finedac.unit_current(setup))
    sys.stderr.write(f"  core netlist: {netlist}\n")

    # band search at the middle code
    code, seen = find_band(runner.search_point)
    middle = runner.points[(code, FINE_MID)]
    searched = len(seen)

    # fine code ends at that band
    low, high = runner.run("span", code, [FINE_LOW, FINE_HIGH], FLOOR_MARGIN * middle["freq_hz"], middle["vring_v"])
    span = fine_span_pct(low["freq_hz"], middle["freq_hz"], high["freq_hz"])

    bench.report("fine_span_pct", span, "%", RUN + ", transient")
    bench.report("f_band_mhz", middle["freq_hz"] / 1e6, "MHz", RUN + f", fine code {FINE_MID}")
    bench.report("f_fine_low_mhz", low["freq_hz"] / 1e6, "MHz", RUN + f", fine code {FINE_LOW}")
    bench.report("f_fine_high_mhz", high["freq_hz"] / 1e6, "MHz", RUN + f", fine code {FINE_HIGH}")
    bench.report("band_code", code)
    bench.report("band_current_ua", runner.current(code) * 1e6, "uA", "current set in the fixture")
    bench.report("fixture_current_ua", middle["fixture_a"] * 1e6, "uA", RUN + ", fixture diode current")
    bench.report("vring_v", middle["vring_v"], "V", RUN + f", fine code {FINE_MID}")
    bench.report("search_steps", searched)
    for name, cpu in runner.cpu.items():
        bench.report(f"cpu_{name}_s", cpu)
    bench.report("cpu_s", sum(runner.cpu.values()), "s", RUN)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, OSError, ValueError, ZeroDivisionError) as error:
        bench.fail(str(error))
