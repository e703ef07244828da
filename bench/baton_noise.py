# ------------------------------------------------------------------------------
# baton_noise.py  Random-jitter budget: sensitivities, noise and loop
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import baton_bench as bench
import baton_dco
import baton_measure as measure
import baton_netlist as net
import finedac

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
REFERENCE_HZ   = 50e6
RATIO          = 16
TARGET_HZ      = RATIO * REFERENCE_HZ
BASE_UNITS     = net.BASE_UNITS
SEARCH_CODES   = (220, 300)
FINE_POINTS    = (0, 512, 1023)
BAND_TRIES     = 3

# Ring nodes and the kicks that give their impulse sensitivity. A kick is a
# triangle of charge KICK_C and base 2 KICK_HALF_S. The ring nodes carry about
# 0.5 pF and swing about 0.85 V, so 5 fC is near 1% of their charge. Kicks of
# half that size gave the same mean and rms sensitivity within 4%.
RING_NODES     = ("ring1", "ring2", "ring_out")
SUPPLY_NODE    = "vring"
KICK_NODES     = RING_NODES + (SUPPLY_NODE,)
TRACE_PORTS    = RING_NODES + (SUPPLY_NODE,)
KICKS          = {"ring1": 24, "ring2": 24, "ring_out": 24, "vring": 8}
SPACING        = {"ring1": 3, "ring2": 3, "ring_out": 3, "vring": 6}
KICK_C         = 5e-15
KICK_HALF_S    = 10e-12
SETTLE_S       = 25e-9
GAIN_CURRENT_A = 5e-6
GAIN_SETTLE_S  = 10e-9
GAIN_WINDOW_S  = 20e-9
STEPS          = 100
TRACE          = "isf.txt"

# Phases of one reference cycle of the ring at which the ring's devices are
# biased for .noise.
PHASES         = 24

# Arbiter of the detector. One transient holds a balanced copy, two copies
# at +-DETECTOR_SKEW_S and one copy for each kick. A kick is a triangle of
# DETECTOR_KICK_C, which acts as about 0.1 ps of skew at its largest. The div
# side is taken as the mirror of the ref side and checked at a few instants.
DETECTOR_NODES   = ("won_ref", "stk_ref", "won_div", "stk_div")
DETECTOR_PINS    = ("ref_clk", "div_clk")
DETECTOR_KICKED  = ("won_ref", "stk_ref")
DETECTOR_MIRROR  = {"won_div": "won_ref", "stk_div": "stk_ref"}
DETECTOR_CHECKS  = (8, 11, 14)
DETECTOR_START_S = 200e-12
DETECTOR_EDGE_S  = 100e-12
DETECTOR_FIRST_S = -30e-12
DETECTOR_SPACING = 15e-12
DETECTOR_KICKS   = 22
DETECTOR_READ_S  = 375e-12
DETECTOR_SKEW_S  = 0.1e-12
DETECTOR_KICK_C  = 0.0125e-15
DETECTOR_HALF_S  = 5e-12
DETECTOR_STEP_S  = 1e-12
DETECTOR_PIN_C   = 4.5e-15
DETECTOR_TRACE   = "detector.txt"

# .noise grid
NOISE_START_HZ = 1.0
NOISE_STOP_HZ  = 1e9
NOISE_PER_DEC  = 5

# Integration band of the specification's random-jitter row
BAND_LOW_HZ    = 10e3
BAND_HIGH_HZ   = 25e6
SIGMA_LOW_HZ   = 1.0
GRID_POINTS    = 4000
POLE_LOW_HZ    = 10.0

SOURCES        = ("bias", "coarse_dac", "band_mirror", "fine_dac", "prop_source", "ring_flicker", "ring_thermal",
                  "detector")
DCO_SOURCES    = SOURCES[:-1]


# ------------------------------------------------------------------------------
# Lock gear from the logic
# ------------------------------------------------------------------------------
def _packed(text, name):
    """Fields of a packed localparam {a, b, ...}, listed from index 0 up."""
    match = re.search(rf"localparam\s+logic\s*\[[^\]]*\]\s*{name}\s*=\s*\{{([^}}]*)\}}\s*;", text)
    if not match:
        raise bench.BenchError(f"no packed localparam {name} in the logic")
    fields = []
    for word in match.group(1).split(","):
        value = re.fullmatch(r"\s*\d+'d(\d+)\s*", word)
        if not value:
            raise bench.BenchError(f"{name}: field {word.strip()!r} is not a sized decimal")
        fields.append(int(value.group(1)))
    return fields[::-1]


def lock_gear(control_text, filter_text):
    """Proportional units, integral step in fine LSB and the fraction bits of the lock gear."""
    match = re.search(r"localparam\s+logic\s*\[[^\]]*\]\s*LOCK_GEAR\s*=\s*\d+'d(\d+)\s*;", control_text)
    if not match:
        raise bench.BenchError("no LOCK_GEAR in the logic")
    gear = int(match.group(1))
    units, steps = _packed(control_text, "PROP_UNITS"), _packed(control_text, "INTEGRAL_STEP")
    if not gear < min(len(units), len(steps)):
        raise bench.BenchError(f"lock gear {gear} has no proportional or integral entry")
    fraction = re.search(r"assign\s+fine\s*=\s*accumulator\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*;", filter_text)
    if not fraction:
        raise bench.BenchError("the loop filter gives no fine code slice of its accumulator")
    bits = int(fraction.group(2))
    if units[gear] < 1 or steps[gear] < 1:
        raise bench.BenchError("the lock gear has a zero proportional or integral step")
    return {"gear": gear, "prop_units": units[gear], "integral_lsb": steps[gear] / 2 ** bits,
            "fraction_bits": bits}


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------
def band_estimate(codes, freqs, target):
    """Band code for the target from two points, linear in log f against log band current."""
    (code_a, code_b), (freq_a, freq_b) = codes, freqs
    if not 0 < freq_a < freq_b:
        raise bench.BenchError(f"band points {codes} give {freqs}, not a rising curve")
    alpha = math.log(freq_b / freq_a) / math.log((BASE_UNITS + code_b) / (BASE_UNITS + code_a))
    units = (BASE_UNITS + code_a) * (target / freq_a) ** (1 / alpha)
    return int(min(511, max(0, round(units - BASE_UNITS)))), alpha


def fine_code(codes, freqs, target):
    """Fine code for the target on a piecewise-linear curve, and the LSB there in Hz; None outside."""
    for (code_a, freq_a), (code_b, freq_b) in zip(zip(codes, freqs), zip(codes[1:], freqs[1:])):
        if freq_b <= freq_a:
            raise bench.BenchError(f"fine curve not rising between codes {code_a} and {code_b}")
    for (code_a, freq_a), (code_b, freq_b) in zip(zip(codes, freqs), zip(codes[1:], freqs[1:])):
        if freq_a <= target <= freq_b:
            lsb = (freq_b - freq_a) / (code_b - code_a)
            return code_a + (target - freq_a) / lsb, lsb
    return None, None


def lock_point(setup, target=TARGET_HZ):
    """Band nearest the target at fine code 512 and the fine code for it, bb toggling as in lock."""
    first = baton_dco.frequencies(setup, [(code, 512, 1) for code in SEARCH_CODES], "band_search", "toggle")
    band, alpha = band_estimate(SEARCH_CODES, [freq for freq, _ in first], target)
    curves = {}
    for _ in range(BAND_TRIES):
        measured = baton_dco.frequencies(setup, [(band, code, 1) for code in FINE_POINTS], f"fine_{band}", "toggle")
        curves[band] = [freq for freq, _ in measured]
        middle = curves[band][FINE_POINTS.index(512)]
        per_code = alpha * math.log((BASE_UNITS + band + 1) / (BASE_UNITS + band))
        nearest = min(511, max(0, band + round(math.log(target / middle) / per_code)))
        if nearest == band or nearest in curves:
            return band_point(curves, target, alpha)
        band = nearest
    raise bench.BenchError(f"the band search did not settle in {BAND_TRIES} tries")


def band_point(curves, target, alpha):
    """Of the bands measured, the one whose middle code lies nearest the target, with its fine code.

    Where the target lies near the midpoint of two bands, the estimate from
    either band points at the other, so the choice is made on measured curves.
    """
    middle = FINE_POINTS.index(512)
    band = min(curves, key=lambda code: (abs(math.log(curves[code][middle] / target)), code))
    code, lsb = fine_code(FINE_POINTS, curves[band], target)
    if code is None:
        raise bench.BenchError(f"{target / 1e6:g} MHz lies outside the fine range of band {band}")
    return {"band": band, "fine": int(round(code)), "fine_exact": code, "lsb_hz": lsb,
            "alpha": alpha, "curve": list(zip(FINE_POINTS, curves[band]))}


# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------
def core_lines(text):
    """Joined lines of the core subcircuit from the netlist that the bench runs."""
    body = finedac.subckt_body(text, "baton_dco_core")
    if [port.lower() for port in body[0].split()[2:]] != finedac.core_ports():
        raise bench.BenchError("baton_dco_core ports differ from the interface")
    return body


def probe_copy(text):
    """Copy of the core with ring1, ring2 and vring brought out as its last ports."""
    body = core_lines(text)
    for node in ("ring1", "ring2", "vring"):
        if not any(node in line.split()[1:] for line in body[1:]):
            raise bench.BenchError(f"baton_dco_core has no {node} node")
    header = ".subckt baton_dco_core_noise " + " ".join(finedac.core_ports() + ["ring1", "ring2", "vring"])
    return "\n".join(finedac.wrap(line) for line in [header] + body[1:-1] + [".ends baton_dco_core_noise"]) + "\n"


def ring_devices(text):
    """The ring's six transistors: (line, drain node, type) with type 'p' or 'n'."""
    found = []
    for line in core_lines(text)[1:-1]:
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        model = words[5].lower()
        if drain in RING_NODES and gate in RING_NODES and "fet" in model:
            kind = "p" if "pfet" in model else "n"
            expected = SUPPLY_NODE if kind == "p" else "vss"
            if source != expected:
                raise bench.BenchError(f"ring device {words[0]} has its source on {source}, not {expected}")
            found.append((line, drain, kind))
    kinds = sorted((drain, kind) for _, drain, kind in found)
    if kinds != sorted((node, kind) for node in RING_NODES for kind in "np"):
        raise bench.BenchError(f"the core's ring has devices {kinds}, not one pfet and one nfet a node")
    return found


def classify(path, core_kinds):
    """Source of one .noise contribution from its device path, or None when it feeds no source."""
    parts = path.lower().split(".")
    if len(parts) < 3:
        return None
    block, device = parts[1], parts[2]
    if block == "xbias":
        return "bias"
    if block == "xcdac":
        return "band_mirror" if device == "xmband" else "coarse_dac"
    if block == "xcore":
        return core_kinds.get(device)
    return None


def core_sources(text):
    """Source of each core device by its connections: ring, band mirror, proportional or fine DAC."""
    kinds = {}
    for line in core_lines(text)[1:-1]:
        words = line.split()
        name = words[0].lower()
        if not name.startswith("x") or len(words) < 5:
            continue
        nodes = [word.lower() for word in words[1:5]]
        if nodes[0] in RING_NODES and nodes[1] in RING_NODES:
            kinds[name] = "ring"
        elif nodes[1] == "vband_p" and SUPPLY_NODE in (nodes[0], nodes[2]):
            kinds[name] = "band_mirror"
        elif any(node == "prop" or node.startswith("prop_src") for node in nodes[:3]):
            kinds[name] = "prop_source"
        else:
            kinds[name] = "fine_dac"
    if "band_mirror" not in kinds.values() or "prop_source" not in kinds.values():
        raise bench.BenchError("the core shows no ring source or no proportional source")
    return kinds


def chain_lines(setup, band, fine):
    """The DCO characterisation's chain at a band and fine code, one unit, bb held low.

    The core is the noise copy with the ring's nodes brought out, and the
    deck's own start condition is left to the caller.
    """
    levels = {**net.band_levels(band), **net.fine_levels(fine), **net.pgain_levels(1)}
    lines, cores = [], 0
    for line in baton_dco.chain(setup, "low", band_hold=False).split("\n"):
        words = line.split()
        if not words or words[0].lower().startswith(".ic"):
            continue
        if words[0].startswith("v_") and words[0][2:] in levels:
            pin = words[0][2:]
            lines.append(f"v_{pin} {pin} 0 dc {setup.vdd if levels.pop(pin) else 0:g}")
        elif words[0] == "xcore":
            if words[-1] != "baton_dco_core":
                raise bench.BenchError("the chain's core instance is not baton_dco_core")
            lines.append(" ".join(words[:-1] + ["ring1", "ring2", "vring", "baton_dco_core_noise"]))
            cores += 1
        else:
            lines.append(line)
    if levels or cores != 1:
        raise bench.BenchError("the DCO chain no longer holds one core and a source on every control pin")
    return filter_in(lines)


def filter_in(lines):
    """The chain's lines, checked to hold band_hold low so that the noise is read through the band line's filter."""
    held = [line for line in lines if line.split()[:1] == ["v_band_hold"]]
    if len(held) != 1 or held[0].split()[1:] != ["band_hold", "0", "dc", "0"]:
        raise bench.BenchError(f"the chain must hold band_hold low by one source v_band_hold, not {held}")
    return lines


# ------------------------------------------------------------------------------
# Impulse sensitivity deck
# ------------------------------------------------------------------------------
@dataclass
class Kick:
    node: str
    time_s: float


def kick_schedule(period_s, kicks=KICKS, start_s=SETTLE_S, spacing=SPACING):
    """Kicks node by node, a few cycles apart, each a further 1/count of a cycle on.

    A kick into vring settles over about two cycles, against one on the ring's
    own nodes, so vring's kicks are spaced wider.
    """
    schedule, time_s = [], start_s
    for node in KICK_NODES:
        count = kicks[node]
        for index in range(count):
            schedule.append(Kick(node, time_s))
            time_s += (spacing[node] + 1 / count) * period_s
    return schedule


def gain_times(schedule, period_s):
    """Start of the current step into vring and the window that reads its frequency."""
    start = schedule[-1].time_s + (SPACING[schedule[-1].node] + 2) * period_s
    return start, start + GAIN_SETTLE_S, start + GAIN_SETTLE_S + GAIN_WINDOW_S


def kick_source(node, times, charge=KICK_C, half=KICK_HALF_S):
    peak = charge / half
    points = ["0 0"]
    for time_s in times:
        points += [f"{time_s - half:.6e} 0", f"{time_s:.6e} {peak:.6g}", f"{time_s + half:.6e} 0"]
    return f"i_kick_{node} 0 {node}_kicked pwl({' '.join(points)})"


def isf_deck(setup, probe, band, fine, period_s, schedule):
    """Two equal chains in one transient: one takes the kicks and the current step, one runs free."""
    step_at, _, stop = gain_times(schedule, period_s)
    step = period_s / STEPS
    ports = list(TRACE_PORTS)
    lines = [setup.preamble("* BATON impulse sensitivity of the ring"), f".include {Path(probe).resolve()}",
             ".subckt noise_chain " + " ".join(ports),
             *chain_lines(setup, band, fine),
             ".ends noise_chain",
             "xkicked " + " ".join(f"{port}_kicked" for port in ports) + " noise_chain",
             "xfree " + " ".join(f"{port}_free" for port in ports) + " noise_chain"]
    for node in KICK_NODES:
        lines.append(kick_source(node, [kick.time_s for kick in schedule if kick.node == node]))
    lines += [f"i_gain 0 vring_kicked pwl(0 0 {step_at:.6e} 0 {step_at + 100e-12:.6e} {GAIN_CURRENT_A:g})",
              ".ic v(ring_out_kicked)=0 v(ring_out_free)=0"]
    saved = [f"{port}_{copy}" for copy in ("kicked", "free") for port in ports]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               "save " + " ".join(saved),
               f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
               f"wrdata {TRACE} " + " ".join(f"v({name})" for name in saved),
               "rusage all", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
# Impulse sensitivity from the trace
# ------------------------------------------------------------------------------
def trace_vectors():
    return [f"v({port}_{copy})" for copy in ("kicked", "free") for port in TRACE_PORTS]


def ring_edges(time_s, ring_out, vring):
    """Rising edges of ring_out through half of vring, where its swing is centred."""
    return measure.crossings(time_s, np.asarray(ring_out) - np.asarray(vring) / 2, 0.0, "rise")


def paired_lag(free, kicked, period_s):
    """Lag of each kicked edge behind the free one; the two runs must keep the same edges."""
    count = min(len(free), len(kicked))
    if count < 8:
        raise bench.BenchError(f"only {count} ring edges in the sensitivity run")
    lag = np.asarray(kicked[:count]) - np.asarray(free[:count])
    if np.any(np.abs(lag) > period_s / 4):
        raise bench.BenchError("the kicked ring lost or gained an edge against the free one")
    return np.asarray(free[:count]), lag


def last_before(edges, time_s):
    index = np.searchsorted(edges, time_s) - 1
    if index < 1:
        raise bench.BenchError(f"no ring edge before {time_s:g} s")
    return int(index)


def kick_shifts(free, lag, schedule, end_s, charge=KICK_C, half=KICK_HALF_S):
    """Phase of each kick in the free ring's cycle, its delay per charge (s/C) and the ring's residue.

    A kick's delay is the lag at the last edge before the next kick (or the
    end) less the lag at the last edge before the kick. The residue is the
    largest change of the lag between the last two of those edges, which
    stays small when the ring has settled before the next kick.
    """
    times = [kick.time_s for kick in schedule] + [end_s]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise bench.BenchError("kicks out of time order")
    result, residue = {}, 0.0
    for kick, next_s in zip(schedule, times[1:]):
        before = last_before(free, kick.time_s - half)
        after = last_before(free, next_s - half)
        if after <= before + 1:
            raise bench.BenchError(f"no settled edge between the kick at {kick.time_s:g} s and the next")
        phase = (kick.time_s - free[before]) / (free[before + 1] - free[before])
        result.setdefault(kick.node, []).append((phase % 1.0, (lag[after] - lag[before]) / charge))
        residue = max(residue, abs(lag[after] - lag[after - 1]))
    for node, samples in result.items():
        samples.sort()
        phases = np.array([phase for phase, _ in samples])
        gap = np.max(np.diff(np.concatenate([phases, [phases[0] + 1]])))
        if gap > 2 / len(samples):
            raise bench.BenchError(f"the kicks on {node} leave {gap:.3f} of a cycle unsampled")
    return result, residue


def current_gain(free, lag, period_s, step_a, window):
    """Hz per A of the ring supply current: the frequency change after a current step into vring."""
    start, stop = window
    inside = (free >= start) & (free <= stop)
    if np.count_nonzero(inside) < 8:
        raise bench.BenchError("too few edges in the current-gain window")
    slope = np.polyfit(free[inside], lag[inside], 1)[0]
    return -slope / period_s / step_a


def periodic(samples, phases):
    """A function of phase from (phase, value) samples, linear between them around the cycle."""
    points = sorted(samples)
    if len(points) < 3:
        raise bench.BenchError("fewer than three kicks on a node")
    x = np.array([p for p, _ in points])
    y = np.array([v for _, v in points])
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(np.asarray(phases) % 1.0, x, y)


def operating_points(time_s, waves, free, before_s, phases=PHASES):
    """Voltages of the free ring's nodes at phases of its last cycle before the first kick."""
    index = last_before(free, before_s) - 1
    start, stop = free[index], free[index + 1]
    fractions = np.arange(phases) / phases
    times = start + fractions * (stop - start)
    points = {port: np.interp(times, time_s, waves[f"v({port}_free)"]) for port in TRACE_PORTS}
    window = (time_s >= free[index - 3]) & (time_s <= stop)
    vring_mean = float(np.trapezoid(waves["v(vring_free)"][window], time_s[window])
                       / (time_s[window][-1] - time_s[window][0]))
    return fractions, points, vring_mean


def read_isf(path, schedule, period_s):
    """Everything that the sensitivity run gives: sensitivities, current gain and bias points."""
    time_s, waves = measure.read_wrdata(path, trace_vectors())
    free = ring_edges(time_s, waves["v(ring_out_free)"], waves["v(vring_free)"])
    kicked = ring_edges(time_s, waves["v(ring_out_kicked)"], waves["v(vring_kicked)"])
    free, lag = paired_lag(free, kicked, period_s)
    period = float(np.median(np.diff(free[free < schedule[0].time_s])))
    step_at, gain_start, gain_stop = gain_times(schedule, period_s)
    sensitivity, residue = kick_shifts(free, lag, schedule, step_at)
    gain = current_gain(free, lag, period, GAIN_CURRENT_A, (gain_start, gain_stop))
    phases, points, vring_mean = operating_points(time_s, waves, free, schedule[0].time_s)
    return {"sensitivity": sensitivity, "residue_s": residue, "gain_hz_per_a": gain, "period_s": period,
            "phases": phases, "points": points, "vring_v": vring_mean}


# ------------------------------------------------------------------------------
# Device noise deck
# ------------------------------------------------------------------------------
SUPPLY_TABLES = {"low": "noise_supply_low.txt", "high": "noise_supply_high.txt"}
RING_TABLE = "noise_ring.txt"
DETECTOR_TABLE = "noise_detector.txt"


def ring_copy(line, drain, kind, phase):
    """A ring device with its nodes renamed to those held at one phase of the cycle."""
    words = line.split()
    names = {node: f"{node}_{phase}" for node in TRACE_PORTS}
    names["vss"] = "0"
    nodes = [names.get(word.lower()) for word in words[1:5]]
    if None in nodes:
        raise bench.BenchError(f"ring device {words[0]} reaches a node outside the ring: {' '.join(words[1:5])}")
    return " ".join([f"xring_{kind}_{drain}_{phase}", *nodes, *words[5:]])


def noise_deck(setup, probe, band, fine, vring_v, ring, points, detector):
    """.noise of the chain into vring, held at the ring's mean supply, of the ring's devices and the arbiter's.

    The supply's noise is read with bb low and bb high, because the switch
    sends the proportional source's current into vring half the time. Each
    ring device is copied once for every phase, with its nodes held at that
    phase's voltages, and the drain currents are summed into one output.
    detector: the lines of frozen_detector().
    """
    vdd = setup.vdd
    phases = len(next(iter(points.values())))
    lines = [setup.preamble("* BATON device noise at the cycle's bias points"),
             f".include {Path(probe).resolve()}",
             "* chain with vring and ring_out held at the ring's mean supply",
             *chain_lines(setup, band, fine),
             f"vhold_vring vring 0 dc {vring_v:.6g}",
             f"vhold_ring ring_out 0 dc {vring_v:.6g}",
             "h_supply supply_sense 0 vhold_vring 1",
             "* ring devices at each phase"]
    for phase in range(phases):
        for node in TRACE_PORTS:
            lines.append(f"vop_{node}_{phase} {node}_{phase} 0 dc {points[node][phase]:.6g}")
        lines += [ring_copy(line, drain, kind, phase) for line, drain, kind in ring]
        lines += [f"f_{node}_{phase} 0 ring_sense vop_{node}_{phase} 1" for node in RING_NODES]
    lines += ["r_ring_sense ring_sense 0 1 noisy=0",
              "* arbiter devices at each kick",
              *detector,
              "v_noise_in noise_in 0 dc 0 ac 1",
              "r_noise_in noise_in 0 1k noisy=0"]
    grid = f"dec {NOISE_PER_DEC} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1"
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               "op", "let supply_current = abs(i(vhold_vring))", "print supply_current", "destroy all"]
    for state, level in (("low", 0), ("high", 1)):
        control += [f"alter v_bb dc={vdd * level:g}", f"alter v_bb_n dc={vdd * (1 - level):g}",
                    f"noise v(supply_sense) v_noise_in {grid}",
                    "setplot noise1", f"wrdata {SUPPLY_TABLES[state]} all", "destroy all"]
    control += [f"noise v(ring_sense) v_noise_in {grid}",
                "setplot noise1", f"wrdata {RING_TABLE} all", "destroy all",
                f"noise v(det_sense) v_noise_in {grid}",
                "setplot noise1", f"wrdata {DETECTOR_TABLE} all", "destroy all",
                "rusage all", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_noise_table(path):
    """Frequencies and every noise density column of a wrdata table of a noise1 plot."""
    path = Path(path)
    if not path.is_file():
        raise bench.BenchError(f"missing noise table {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise bench.BenchError(f"{path}: fewer than two rows of noise")
    header = lines[0].split()
    if header[:2] != ["frequency", "frequency"] or "onoise_spectrum" not in header:
        raise bench.BenchError(f"{path}: not a noise1 table (header starts {' '.join(header[:3])})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise bench.BenchError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise bench.BenchError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    freqs = data[:, 0]
    if np.any(~np.isfinite(freqs)) or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise bench.BenchError(f"{path}: frequencies are not positive and rising")
    columns = {}
    for index, name in enumerate(header):
        key = resistor_key(name) if name.startswith("onoise_r.") else None
        if name.startswith("onoise."):
            key = name[len("onoise."):]
        if key is not None:
            columns[key] = data[:, index]
    if not columns:
        raise bench.BenchError(f"{path}: no device contributions")
    return freqs, columns


def resistor_key(name):
    """A resistor's column (onoise_r.PATH, its parts _1overf and _thermal) in the devices' form.

    ngspice names a resistor's contributions apart from the devices', so they
    take the prefix r. and their parts the devices' dotted form.
    """
    key = "r." + name[len("onoise_r."):]
    for part in ("_1overf", "_thermal"):
        if key.endswith(part):
            return key[:-len(part)] + "." + part[1:]
    return key


def device_densities(columns):
    """Total and flicker power density (A^2/Hz) of each device from its contributions.

    A column whose name extends another column's name is a part of that
    device (.id, .1overf, ...). A device's flicker is its .1overf part.
    """
    names = set(columns)
    totals = [name for name in names if name.rsplit(".", 1)[0] not in names]
    result = {}
    for name in totals:
        total = np.asarray(columns[name]) ** 2
        flicker = np.asarray(columns.get(name + ".1overf", np.zeros_like(total))) ** 2
        if np.any(~np.isfinite(total)) or np.any(total < 0) or np.any(~np.isfinite(flicker)):
            raise bench.BenchError(f"device {name} has a non-finite noise density")
        result[name] = (total, np.minimum(flicker, total))
    return result


def supply_sources(tables, core_kinds):
    """Current noise into vring (A^2/Hz) of each source, mean of the two switch states."""
    freqs, summed = None, {}
    for state in ("low", "high"):
        state_freqs, columns = tables[state]
        if freqs is not None and not np.allclose(freqs, state_freqs):
            raise bench.BenchError("the two supply tables have different frequencies")
        freqs = state_freqs
        for name, (total, _) in device_densities(columns).items():
            source = classify(name, core_kinds)
            if source in (None, "ring"):
                continue
            summed[source] = summed.get(source, 0.0) + total / 2
    for source in SOURCES[:5]:
        if source not in summed:
            raise bench.BenchError(f"the supply noise has no {source} device")
    return freqs, summed


RING_COPY = re.compile(r"^m\.xring_([pn])_(ring1|ring2|ring_out)_(\d+)\.[^.]+$")


def ring_noise(freqs, columns, phases):
    """White density (A^2/Hz) and flicker density on the grid of each ring device at each phase.

    Returns {(kind, node): (white[phase], flicker[phase, frequency])}.
    """
    found = {}
    for name, (total, flicker) in device_densities(columns).items():
        match = RING_COPY.match(name)
        if not match:
            continue
        kind, node, phase = match.group(1), match.group(2), int(match.group(3))
        white = float(np.median(total - flicker))
        found.setdefault((kind, node), {})[phase] = (white, flicker)
    result = {}
    for key in [(kind, node) for node in RING_NODES for kind in "pn"]:
        per_phase = found.get(key, {})
        if sorted(per_phase) != list(range(phases)):
            raise bench.BenchError(f"ring device {key} lacks noise at some phases")
        result[key] = (np.array([per_phase[p][0] for p in range(phases)]),
                       np.array([per_phase[p][1] for p in range(phases)]))
    return result


# ------------------------------------------------------------------------------
# DCO noise by source
# ------------------------------------------------------------------------------
def loglog(freqs, values, grid):
    """Values on the grid, linear in log-log between the table's points and held past its ends."""
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(freqs), np.log(values)))


def ring_sensitivity(isf, phases):
    """Delay per charge (s/C) of each ring device at each phase.

    A pfet's channel current leaves vring and enters its drain node, and an
    nfet's leaves its drain node for vss.
    """
    supply = periodic(isf[SUPPLY_NODE], phases)
    result = {}
    for node in RING_NODES:
        own = periodic(isf[node], phases)
        result[("p", node)] = own - supply
        result[("n", node)] = -own
    return result


def rate_densities(grid, supply, gain_hz_per_a, carrier_hz, ring, sensitivity):
    """One-sided density (1/Hz) of the DCO's timing rate, dx/dt, for each source on the grid.

    supply: (freqs, {source: A^2/Hz into vring}); ring: ring_noise(); the
    flicker of a ring device acts through the cycle's mean of its
    sensitivity weighted by the noise's amplitude at each phase, its white
    noise through the mean square.
    """
    freqs, sources = supply
    result = {}
    for source, density in sources.items():
        result[source] = (gain_hz_per_a / carrier_hz) ** 2 * loglog(freqs, density, grid)
    thermal = np.zeros_like(grid)
    flicker = np.zeros_like(grid)
    for key, (white, flick) in ring.items():
        h = sensitivity[key]
        thermal += np.mean(h ** 2 * white)
        amplitude = np.sqrt(np.array([loglog(freqs, row, grid) for row in flick]))
        flicker += np.mean(h[:, None] * amplitude, axis=0) ** 2
    result["ring_thermal"] = thermal
    result["ring_flicker"] = flicker
    return result


# ------------------------------------------------------------------------------
# Detector's own noise
# ------------------------------------------------------------------------------
def _device(words):
    """Drain, gate, source, bulk and model of a kit transistor line, or None."""
    if len(words) < 6 or not words[0].lower().startswith("x") or not words[5].lower().startswith("sky130_fd_pr__"):
        return None
    return [word.lower() for word in words[1:5]], words[5].lower()


def detector_copy(text):
    """The arbiter of baton_bbpd with its loads on the pins, and its devices on the decision nodes.

    Kit transistors with a drain, gate or source on a pin or a decision node
    are kept, with the capacitors among their nodes. The flops and the
    capture delay come after the decision and are left out. Returns the
    subcircuit text and the lines of the devices whose channel ends on a
    decision node.
    """
    body = finedac.subckt_body(text, "baton_bbpd")
    ports = [port.lower() for port in body[0].split()[2:]]
    if ports[:4] != ["vdd", "vss", "ref_clk", "div_clk"]:
        raise bench.BenchError(f"baton_bbpd ports {ports} do not start vdd vss ref_clk div_clk")
    watched = set(DETECTOR_NODES + DETECTOR_PINS)
    kept, channel, used = [], [], {"vdd", "vss"}
    for line in body[1:-1]:
        words = line.split("$")[0].split()
        device = _device(words)
        if device and set(device[0][:3]) & watched:
            kept.append(" ".join(words))
            used.update(device[0])
            if {device[0][0], device[0][2]} & set(DETECTOR_NODES):
                channel.append(" ".join(words))
    for line in body[1:-1]:
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("c") and len(words) >= 4 and {w.lower() for w in words[1:3]} <= used:
            kept.append(" ".join(words))
    missing = [node for node in DETECTOR_NODES if node not in used]
    if missing:
        raise bench.BenchError(f"baton_bbpd has no decision node {', '.join(missing)}")
    header = ".subckt baton_bbpd_noise vdd vss ref_clk div_clk " + " ".join(DETECTOR_NODES)
    text = "\n".join(finedac.wrap(line) for line in [header] + kept + [".ends baton_bbpd_noise"]) + "\n"
    return text, channel


@dataclass
class Copy:
    name: str
    skew_s: float = 0.0
    node: str = ""
    index: int = -1


def detector_copies(kicks=DETECTOR_KICKS, checks=DETECTOR_CHECKS):
    """The balanced copy, the two skewed ones, a copy for each kick and the mirror checks."""
    copies = [Copy("base"), Copy("plus", DETECTOR_SKEW_S), Copy("minus", -DETECTOR_SKEW_S)]
    copies += [Copy(f"k_{node}_{index}", 0.0, node, index) for node in DETECTOR_KICKED for index in range(kicks)]
    copies += [Copy(f"m_{node}_{index}", 0.0, node, index) for node in DETECTOR_MIRROR for index in checks]
    return copies


def detector_instants(kicks=DETECTOR_KICKS):
    """Kick times (s) after the start of the sources' edge."""
    return DETECTOR_FIRST_S + DETECTOR_SPACING * np.arange(kicks)


def detector_vectors(copies):
    base = [f"v({pin}_base)" for pin in DETECTOR_PINS] + [f"v({node}_base)" for node in DETECTOR_NODES]
    return base + [f"v({node}_{copy.name})" for copy in copies if copy.name != "base"
                   for node in ("won_ref", "won_div")]


def detector_deck(setup, copy_path, copies=None):
    """One transient of the arbiter's copies, each driven as the detector bench drives it.

    Each pin is driven by its own kit inverter from a source with the
    detector bench's 100 ps edges, so the balanced copy's pins cross together.
    """
    copies = copies or detector_copies()
    vdd = setup.vdd
    start, edge = DETECTOR_START_S, DETECTOR_EDGE_S
    instants = DETECTOR_START_S + detector_instants()
    falling = lambda at: f"pwl(0 {vdd:g} {at:.9e} {vdd:g} {at + edge:.9e} 0)"
    lines = [setup.preamble("* BATON arbiter sensitivity to charge at its decision"), ".options klu",
             f".include {Path(copy_path).resolve()}",
             f"v_det_vdd det_vdd 0 dc {vdd:g}",
             f"v_ref_source ref_source 0 {falling(start)}"]
    skews = sorted({copy.skew_s for copy in copies})
    sources = {skew: f"div_source_{index}" for index, skew in enumerate(skews)}
    lines += [f"v_{name} {name} 0 {falling(start + skew)}" for skew, name in sources.items()]
    for copy in copies:
        name = copy.name
        lines += [f"xref_drive_{name} ref_source 0 0 det_vdd det_vdd ref_clk_{name} sky130_fd_sc_hd__inv_2",
                  f"xdiv_drive_{name} {sources[copy.skew_s]} 0 0 det_vdd det_vdd div_clk_{name} sky130_fd_sc_hd__inv_2",
                  f"c_ref_{name} ref_clk_{name} 0 {DETECTOR_PIN_C:g}",
                  f"c_div_{name} div_clk_{name} 0 {DETECTOR_PIN_C:g}",
                  f"xarb_{name} det_vdd 0 ref_clk_{name} div_clk_{name} "
                  + " ".join(f"{node}_{name}" for node in DETECTOR_NODES) + " baton_bbpd_noise"]
        if copy.node:
            at, peak = instants[copy.index], DETECTOR_KICK_C / DETECTOR_HALF_S
            lines.append(f"i_kick_{name} 0 {copy.node}_{name} pwl(0 0 {at - DETECTOR_HALF_S:.9e} 0 {at:.9e} "
                         f"{peak:.6g} {at + DETECTOR_HALF_S:.9e} 0)")
    vectors = detector_vectors(copies)
    stop = start + DETECTOR_READ_S + 25e-12
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               "save " + " ".join(vector[2:-1] for vector in vectors),
               f"tran {DETECTOR_STEP_S:.4g} {stop:.6e} 0 {DETECTOR_STEP_S:.4g}",
               f"wrdata {DETECTOR_TRACE} " + " ".join(vectors),
               "rusage all", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_detector(path, vdd, copies=None):
    """Timing per charge (s/C) of each decision node at each kick, and the bias points there.

    The decision is read as won_ref less won_div at DETECTOR_READ_S, while the
    latch still regenerates linearly. A kick's timing is its change of that
    difference over the change that one second of skew makes. A positive
    figure acts as the divided clock arriving later.
    """
    copies = copies or detector_copies()
    time_s, waves = measure.read_wrdata(path, detector_vectors(copies))
    start = DETECTOR_START_S
    read_at = start + DETECTOR_READ_S
    if time_s[-1] < read_at:
        raise bench.BenchError(f"the arbiter run ends at {time_s[-1]:g} s, before its read at {read_at:g} s")
    decision = {copy.name: float(np.interp(read_at, time_s, waves[f"v(won_ref_{copy.name})"]
                                           - waves[f"v(won_div_{copy.name})"])) for copy in copies}
    spread = decision["plus"] - decision["minus"]
    if not abs(spread) > 1e-6:
        raise bench.BenchError("the arbiter's decision does not follow the skew at its read")
    bend = decision["plus"] + decision["minus"] - 2 * decision["base"]
    if abs(bend) > 0.05 * abs(spread) or abs(decision["base"]) > abs(spread):
        raise bench.BenchError(f"the arbiter is not balanced and linear at its read (base {decision['base']:.4g} V, "
                               f"+-{DETECTOR_SKEW_S * 1e12:g} ps give {decision['plus']:.4g} and "
                               f"{decision['minus']:.4g} V)")
    slope = spread / (2 * DETECTOR_SKEW_S)
    count = max(copy.index for copy in copies) + 1
    timing = {node: np.full(count, np.nan) for node in DETECTOR_KICKED}
    checks = []
    for copy in copies:
        if not copy.node:
            continue
        value = (decision[copy.name] - decision["base"]) / (slope * DETECTOR_KICK_C)
        if copy.node in timing:
            timing[copy.node][copy.index] = value
        else:
            checks.append((copy.node, copy.index, value))
    if any(np.isnan(values).any() for values in timing.values()):
        raise bench.BenchError("a kick of the arbiter's ref side is missing")
    peak = max(float(np.max(np.abs(values))) for values in timing.values())
    if not peak > 0:
        raise bench.BenchError("no kick moved the arbiter's decision")
    ends = max(max(abs(values[0]), abs(values[-1])) for values in timing.values())
    if ends > 0.15 * peak:
        raise bench.BenchError(f"the kicks do not cover the decision: {ends / peak:.0%} of the peak at an end")
    mirror = 0.0
    for node, index, value in checks:
        mirror = max(mirror, abs(value + timing[DETECTOR_MIRROR[node]][index]) / peak)
    if mirror > 0.05:
        raise bench.BenchError(f"the arbiter's div side is no mirror of its ref side ({mirror:.1%} of the peak)")
    sensitivity = dict(timing)
    for node, twin in DETECTOR_MIRROR.items():
        sensitivity[node] = -timing[twin]
    instants = start + detector_instants(count)
    crossing = measure.crossings(time_s, waves["v(ref_clk_base)"], vdd / 2, "rise")
    if len(crossing) != 1:
        raise bench.BenchError(f"the reference pin crosses half the supply {len(crossing)} times, not once")
    points = {node: np.interp(instants, time_s, waves[f"v({node}_base)"]) for node in DETECTOR_NODES + DETECTOR_PINS}
    return {"sensitivity": sensitivity, "points": points, "instants_s": instants - crossing[0],
            "slope_v_per_s": slope, "mirror": mirror, "peak_s_per_c": peak}


def frozen_detector(channel, points, vdd):
    """Lines that hold a copy of each channel device at every kick's bias point, its drain current summed.

    Each copy's drain has its own source, so a device between two decision
    nodes gives its whole channel noise to the output.
    """
    count = len(next(iter(points.values())))
    lines = [f"v_det_vdd_held det_vdd_held 0 dc {vdd:g}"]
    for index in range(count):
        lines += [f"v_det_{node}_{index} det_{node}_{index} 0 dc {points[node][index]:.6g}"
                  for node in DETECTOR_NODES + DETECTOR_PINS]
        for number, line in enumerate(channel):
            words = line.split()
            terminals, _ = _device(words)
            held = []
            for terminal in terminals[1:]:
                if terminal in points:
                    held.append(f"det_{terminal}_{index}")
                elif terminal in ("vdd", "vss"):
                    held.append("det_vdd_held" if terminal == "vdd" else "0")
                else:
                    raise bench.BenchError(f"arbiter device {words[0]} reaches {terminal}, which is not held")
            drain = f"det_drain_{number}_{index}"
            lines += [f"v_{drain} {drain} 0 dc {points[terminals[0]][index]:.6g}",
                      " ".join([f"xfrozen_{number}_{index}", drain, *held, *words[5:]]),
                      f"f_{drain} 0 det_sense v_{drain} 1"]
    lines.append("r_det_sense det_sense 0 1 noisy=0")
    return lines


FROZEN_COPY = re.compile(r"^m\.xfrozen_(\d+)_(\d+)\.[^.]+$")


def frozen_noise(columns, devices, count):
    """White density (A^2/Hz) and flicker density of each channel device at each kick.

    Returns [(white[kick], flicker[kick, frequency])], one a device.
    """
    found = {}
    for name, (total, flicker) in device_densities(columns).items():
        match = FROZEN_COPY.match(name)
        if match:
            found[(int(match.group(1)), int(match.group(2)))] = (float(np.median(total - flicker)), flicker)
    result = []
    for number in range(devices):
        if any((number, index) not in found for index in range(count)):
            raise bench.BenchError(f"arbiter device {number} lacks noise at some kicks")
        result.append((np.array([found[(number, index)][0] for index in range(count)]),
                       np.array([found[(number, index)][1] for index in range(count)])))
    return result


def channel_sensitivity(channel, sensitivity):
    """Timing per charge (s/C) of each channel device's current, drain to source, at each kick."""
    result = []
    for line in channel:
        (drain, _, source, _), _ = _device(line.split())
        ends = []
        for node in (drain, source):
            if node in sensitivity:
                ends.append(np.asarray(sensitivity[node], dtype=float))
            elif node in ("vdd", "vss"):
                ends.append(0.0)
            else:
                raise bench.BenchError(f"no sensitivity on {node}, an end of {line.split()[0]}")
        result.append(ends[1] - ends[0])
    return result


def detector_density(grid, freqs, noise, sensitivity, spacing_s, reference_hz=REFERENCE_HZ):
    """The detector's timing error a decision: its white variance (s^2) and its density (s^2/Hz) on the grid.

    The current of each device is taken as white noise of its density at each
    kick, acting through the decision's timing per charge there, and its
    flicker as noise slow against the decision, acting through the sum of
    the timing per charge weighted by the flicker's amplitude at each kick.
    The decisions' white error has the density of a sampled white sequence.
    """
    if len(noise) != len(sensitivity) or not noise:
        raise bench.BenchError("the arbiter's device noise and sensitivities differ in number")
    white = 0.0
    flicker = np.zeros_like(np.asarray(grid, dtype=float))
    for (densities, flickers), timing in zip(noise, sensitivity):
        timing = np.asarray(timing, dtype=float)
        if densities.shape != timing.shape or np.any(~np.isfinite(timing)) or np.any(densities < 0):
            raise bench.BenchError("an arbiter device's noise or sensitivity is garbled")
        white += float(np.sum(densities / 2 * timing ** 2) * spacing_s)
        amplitude = np.sqrt(np.array([loglog(freqs, row, grid) for row in flickers]))
        flicker += (np.sum(timing[:, None] * amplitude, axis=0) * spacing_s) ** 2
    return white, 2 * white / reference_hz + flicker, flicker


# ------------------------------------------------------------------------------
# Linearised loop
# ------------------------------------------------------------------------------
@dataclass
class Loop:
    """The loop at the reference rate, every step as timing in s per reference period.

    prop_s: timing moved in one period by one decision through the switch,
    half the held unit, because the integral carries the mean.
    difference_s: size of the difference term that the charge lost at each
    rise of bb adds, a quarter of that loss per decision. integral_s: the
    change of the per-period timing that one decision makes through the
    accumulator.
    """
    prop_s: float
    integral_s: float
    prop_latency: int = 1
    integral_latency: int = 2
    reference_hz: float = REFERENCE_HZ
    difference_s: float = 0.0


def switch_units(static_hz, toggled_hz, carrier_hz, reference_hz=REFERENCE_HZ):
    """Held unit and the timing lost at each rise of bb (s per reference period) from the two units.

    A toggling switch is on one period in two and rises once in two, so its
    mean is (held - loss) / 2, which the toggled unit doubles.
    """
    for name, value in (("static", static_hz), ("toggled", toggled_hz), ("carrier", carrier_hz)):
        if not (math.isfinite(value) and value > 0):
            raise bench.BenchError(f"non-physical {name} frequency {value!r} Hz for the switch")
    scale = 1 / (carrier_hz * reference_hz)
    return static_hz * scale, (static_hz - toggled_hz) * scale


def switch_loop(held_s, rise_loss_s, integral_s, reference_hz=REFERENCE_HZ):
    """The linearised loop of a switch with a held unit and a loss at each rise of bb.

    With b = (1 + d) / 2 for the decision d = +-1, the switch moves the timing
    by held b(k) - loss b(k) (1 - b(k-1)) in a period. The product of two
    decisions has no part linear in the error, which leaves held d(k) / 2 and
    the difference term -loss (d(k) - d(k-1)) / 4.
    """
    return Loop(prop_s=held_s / 2, integral_s=integral_s, reference_hz=reference_hz,
                difference_s=rise_loss_s / 4)


def switch_timing(now, before, held_s, rise_loss_s):
    """Timing that the switch moves in one period with bb at now, after a period at before."""
    return held_s * now - rise_loss_s * now * (1 - before)


def proportional_gain(loop, freqs):
    """Magnitude of the proportional path's step a decision (s) at each frequency."""
    inverse = np.exp(-2j * np.pi * np.asarray(freqs, dtype=float) / loop.reference_hz)
    return np.abs(loop.prop_s - loop.difference_s * (1 - inverse))


def detector_gain(sigma_s):
    """Small-signal gain (1/s) of a sign detector whose input error has Gaussian spread sigma."""
    if not sigma_s > 0:
        raise bench.BenchError(f"non-physical detector sigma {sigma_s!r}")
    return math.sqrt(2 / math.pi) / sigma_s


def open_loop(loop, gain, freqs):
    inverse = np.exp(-2j * np.pi * np.asarray(freqs, dtype=float) / loop.reference_hz)
    drive = ((loop.prop_s - loop.difference_s * (1 - inverse)) * inverse ** loop.prop_latency
             + loop.integral_s * inverse ** loop.integral_latency / (1 - inverse))
    return gain * drive * inverse / (1 - inverse)


def stable(loop, gain):
    """True when every closed-loop pole lies inside the unit circle.

    The characteristic polynomial is taken in w = 1/z, from 1 + L = 0 times
    (1 - w)^2. Without an integral path one factor (1 - w) is left out, since
    it cancels against the loop.
    """
    poly = np.polynomial.polynomial
    proportional = poly.polymul([gain * (loop.prop_s - loop.difference_s), gain * loop.difference_s],
                                [0.0] * (loop.prop_latency + 1) + [1.0])
    if loop.integral_s == 0:
        total = poly.polyadd([1.0, -1.0], proportional)
    else:
        integral = [0.0] * (loop.integral_latency + 1) + [gain * loop.integral_s]
        total = poly.polyadd(poly.polyadd([1.0, -2.0, 1.0], poly.polymul(proportional, [1.0, -1.0])), integral)
    roots = poly.polyroots(np.trim_zeros(np.asarray(total, dtype=float), "b"))
    return bool(np.all(np.abs(roots) > 1))


def crossover_hz(loop, gain):
    """Frequency at which the open-loop gain falls through 1."""
    low, high = 1.0, loop.reference_hz / 2
    magnitude = lambda freq: abs(open_loop(loop, gain, [freq])[0])
    if magnitude(low) < 1 or magnitude(high) > 1:
        raise bench.BenchError("the open-loop gain does not cross 1 below half the reference")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return math.sqrt(low * high)


def peaking_db(loop, gain, freqs):
    """Largest gain of the closed loop's low-pass (reference to output) and high-pass (DCO to output)."""
    opened = open_loop(loop, gain, freqs)
    low = np.abs(opened / (1 + opened))
    high = np.abs(1 / (1 + opened))
    return 20 * math.log10(max(1.0, low.max())), 20 * math.log10(max(1.0, high.max()))


def integrate(freqs, density, low, high):
    """Integral of a positive density from low to high, each interval taken as a power law."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.ndim != 1 or freqs.shape != density.shape or len(freqs) < 2:
        raise bench.BenchError("a density and its frequencies differ in shape")
    if np.any(np.diff(freqs) <= 0) or np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise bench.BenchError("a density is not positive on rising frequencies")
    if low < freqs[0] * (1 - 1e-9) or high > freqs[-1] * (1 + 1e-9) or not low < high:
        raise bench.BenchError(f"band {low:g} to {high:g} Hz lies outside {freqs[0]:g} to {freqs[-1]:g} Hz")
    inside = (freqs > low) & (freqs < high)
    edges = np.concatenate([[low], freqs[inside], [high]])
    values = loglog(freqs, density, edges)
    fa, fb, sa, sb = edges[:-1], edges[1:], values[:-1], values[1:]
    slope = np.log(sb / sa) / np.log(fb / fa)
    power = slope + 1
    near = np.abs(power) < 1e-9
    safe = np.where(near, 1.0, power)
    pieces = np.where(near, sa * fa * np.log(fb / fa), sa * fa / safe * ((fb / fa) ** safe - 1))
    return float(np.sum(pieces))


def rms_jitter_s(freqs, l_dbc, carrier_hz, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Rms timing jitter of a carrier from its single-sideband phase noise L(f) in dBc/Hz."""
    power = 10 ** (np.asarray(l_dbc, dtype=float) / 10)
    return math.sqrt(2 * integrate(freqs, power, low, high)) / (2 * math.pi * carrier_hz)


def sampled_timing(freqs, rate, reference_hz):
    """Density (s^2/Hz) of the free DCO's timing as the reference samples it, aliases folded in."""
    period = 1 / reference_hz
    return period ** 2 * np.asarray(rate) / (4 * np.sin(np.pi * np.asarray(freqs) * period) ** 2)


def detector_spread(loop, gain, freqs, rate, detector=None):
    """Rms error (s) that the noise leaves at the detector, over SIGMA_LOW_HZ to half the reference.

    rate: the DCO's rate density; detector: the detector's own timing density
    (s^2/Hz) at its input, or None. Both reach the decision through 1/(1 + L).
    """
    residual = np.abs(1 / (1 + open_loop(loop, gain, freqs))) ** 2
    density = sampled_timing(freqs, rate, loop.reference_hz)
    if detector is not None:
        density = density + np.asarray(detector, dtype=float)
    return math.sqrt(integrate(freqs, residual * density, freqs[0], loop.reference_hz / 2))


def solve_sigma(loop, freqs, rate, limit_s=0.0, detector=None, low_s=1e-15):
    """Detector sigma that equals the spread it leaves, with the limit cycle in quadrature.

    sigma is found by bisection in log sigma, up to a quarter of the reference
    period, where the detector's error would wrap. A sigma at which the loop
    would be unstable counts as too small. Returns sigma, the random part at
    that sigma, the steps and whether a solution was found; with none, sigma
    is the quarter period and every figure from it is a bound.
    """
    high_s = 1 / (4 * loop.reference_hz)

    def excess(sigma):
        gain = detector_gain(sigma)
        if not stable(loop, gain):
            return -1.0
        random_s = detector_spread(loop, gain, freqs, rate, detector)
        return sigma ** 2 - random_s ** 2 - limit_s ** 2

    if excess(low_s) >= 0:
        raise bench.BenchError(f"the loop is stable with a detector sigma of {low_s:g} s, which no noise gives")
    if excess(high_s) < 0:
        return high_s, detector_spread(loop, detector_gain(high_s), freqs, rate, detector), 0, False
    steps = 0
    while high_s / low_s > 1 + 1e-7:
        middle = math.sqrt(low_s * high_s)
        low_s, high_s = (middle, high_s) if excess(middle) < 0 else (low_s, middle)
        steps += 1
    sigma = math.sqrt(low_s * high_s)
    return sigma, detector_spread(loop, detector_gain(sigma), freqs, rate, detector), steps, True


def limit_cycle(loop, held_s, rise_loss_s, lsb_s, quarter_steps, fraction, cycles=4096, settle=1024, bits=2):
    """Rms error (s) of the noiseless loop about its mean, with the lock point fraction of an LSB up."""
    quiet = recurrence(loop, held_s, rise_loss_s, lsb_s, quarter_steps, fraction, np.zeros(cycles), bits=bits)
    return float(quiet[settle:].std())


def sampled_sequence(freqs, density, count, reference_hz, seed):
    """A seeded sequence at the reference rate whose one-sided density (s^2/Hz) is the given one.

    White Gaussian samples are shaped in frequency; a white density D gives
    samples of variance D times half the reference rate.
    """
    generator = np.random.default_rng(seed)
    spectrum = np.fft.rfft(generator.standard_normal(count))
    bins = np.fft.rfftfreq(count, 1 / reference_hz)
    shaped = np.zeros_like(bins)
    shaped[1:] = loglog(freqs, density, bins[1:])
    return np.fft.irfft(spectrum * np.sqrt(shaped * reference_hz / 2), count)


def timing_noise(freqs, rate, count, reference_hz, seed):
    """A seeded sequence of the free DCO's timing increments (s) over reference periods.

    The increments' density is the reference period squared times the rate
    density.
    """
    return sampled_sequence(freqs, np.asarray(rate) / reference_hz ** 2, count, reference_hz, seed)


def recurrence(loop, held_s, rise_loss_s, lsb_s, quarter_steps, fraction, noise, detector=None, bits=2):
    """Timing of the DCO (s) at each reference edge in the bang-bang loop with the given noise.

    noise: the DCO's timing increments a period; detector: the detector's own
    timing error at each decision, or None. The switch moves the held unit in
    each period that bb is high, less the rise loss in a period that follows
    one with bb low. The drift is the toggling switch's mean, as at the
    lock point.
    """
    drift = (held_s - rise_loss_s) / 2 + fraction * lsb_s
    detector = np.zeros(len(noise)) if detector is None else np.asarray(detector, dtype=float)
    if len(detector) != len(noise):
        raise bench.BenchError("the detector's noise and the DCO's differ in length")
    scale = 2 ** bits
    accumulator = 0
    decisions = [0] * (max(loop.prop_latency + 1, loop.integral_latency) + 1)
    codes = [0] * (loop.integral_latency + 1)
    x = 0.0
    timing = np.empty(len(noise))
    for index, step in enumerate(noise):
        timing[index] = x
        decision = 1 if x + detector[index] > 0 else 0
        decisions = [decision] + decisions[:-1]
        accumulator += quarter_steps if decision else -quarter_steps
        codes = [accumulator // scale] + codes[:-1]
        switch = switch_timing(decisions[loop.prop_latency], decisions[loop.prop_latency + 1], held_s, rise_loss_s)
        x += drift + step - switch - lsb_s * codes[loop.integral_latency]
    return timing


def recurrence_bound(total_s, quiet_s):
    """The recurrence's in-band jitter with noise, a bound on its random part.

    Once the noise is comparable with the limit cycle it moves the cycle's
    pattern, and the noisy run can hold less jitter than the noiseless one, so
    the noiseless jitter cannot be taken out in quadrature. The whole figure is
    kept, limit cycle included.
    """
    if not (math.isfinite(total_s) and math.isfinite(quiet_s)) or total_s <= 0 or quiet_s < 0:
        raise bench.BenchError(f"recurrence jitter {total_s!r} s with noise and {quiet_s!r} s without")
    return total_s


def band_rms(timing, reference_hz, segment, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Rms of a sampled timing sequence between low and high, by averaged Hann periodograms."""
    timing = np.asarray(timing, dtype=float)
    if len(timing) < 2 * segment:
        raise bench.BenchError(f"{len(timing)} samples, two segments of {segment} needed")
    window = np.hanning(segment)
    starts = range(0, len(timing) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = timing[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    density = 2 * power / len(starts) / (reference_hz * np.sum(window ** 2))
    bins = np.fft.rfftfreq(segment, 1 / reference_hz)
    inside = (bins >= low) & (bins <= high)
    return math.sqrt(np.sum(density[inside]) * reference_hz / segment)


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------
def output_density(grid, rates, residual):
    """Timing density (s^2/Hz) of the output from each source, after the loop's high-pass."""
    return {source: rate / (2 * math.pi * grid) ** 2 * residual for source, rate in rates.items()}


def jitter(grid, densities):
    """Rms jitter (s) in the band, of the sum and of each source."""
    total = sum(densities.values())
    return (math.sqrt(integrate(grid, total, BAND_LOW_HZ, BAND_HIGH_HZ)),
            {source: math.sqrt(integrate(grid, np.maximum(density, 1e-300), BAND_LOW_HZ, BAND_HIGH_HZ))
             for source, density in densities.items()})


def budget(loop, grid, rates, limit_s, detector):
    """Detector sigma, loop figures and the output's jitter of each source.

    rates: the DCO's rate density of each source, which reaches the output
    through 1/(1 + L); detector: the detector's own timing density at its
    input, which reaches it through L/(1 + L).
    """
    total = sum(rates.values())
    sigma, random_s, steps, solved = solve_sigma(loop, grid, total, limit_s, detector)
    gain = detector_gain(sigma)
    opened = open_loop(loop, gain, grid)
    densities = output_density(grid, rates, np.abs(1 / (1 + opened)) ** 2)
    densities["detector"] = np.asarray(detector) * np.abs(opened / (1 + opened)) ** 2
    rj, parts = jitter(grid, densities)
    return {"sigma": sigma, "random": random_s, "steps": steps, "solved": solved, "gain": gain, "rj": rj,
            "parts": parts, "densities": densities}


def bias_pole(loop, grid, rates, limit_s, detector, target_s):
    """Corner (Hz) of a first-order low-pass on the bias source that brings rj to target.

    Returns (state, corner, budget there): "met" with no corner when the
    budget meets the target without a filter, "found", or "short" with no
    corner when none above POLE_LOW_HZ does.
    """
    def filtered(pole):
        return budget(loop, grid, dict(rates, bias=rates["bias"] / (1 + (grid / pole) ** 2)), limit_s, detector)

    if budget(loop, grid, rates, limit_s, detector)["rj"] <= target_s:
        return "met", None, None
    low, high = POLE_LOW_HZ, BAND_HIGH_HZ
    if filtered(low)["rj"] > target_s:
        return "short", None, None
    while high / low > 1.01:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if filtered(middle)["rj"] <= target_s else (low, middle)
    return "found", low, filtered(low)
