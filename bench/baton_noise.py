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
BASE_UNITS     = 78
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

# .noise grid
NOISE_START_HZ = 1.0
NOISE_STOP_HZ  = 1e9
NOISE_PER_DEC  = 5

# Integration band of the specification's random-jitter row
BAND_LOW_HZ    = 10e3
BAND_HIGH_HZ   = 25e6
SIGMA_LOW_HZ   = 1.0
GRID_POINTS    = 4000

SOURCES        = ("bias", "coarse_dac", "band_mirror", "fine_dac", "prop_source", "ring_flicker", "ring_thermal")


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
    for line in baton_dco.chain(setup, "low").split("\n"):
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


def ring_copy(line, drain, kind, phase):
    """A ring device with its nodes renamed to those held at one phase of the cycle."""
    words = line.split()
    names = {node: f"{node}_{phase}" for node in TRACE_PORTS}
    names["vss"] = "0"
    nodes = [names.get(word.lower()) for word in words[1:5]]
    if None in nodes:
        raise bench.BenchError(f"ring device {words[0]} reaches a node outside the ring: {' '.join(words[1:5])}")
    return " ".join([f"xring_{kind}_{drain}_{phase}", *nodes, *words[5:]])


def noise_deck(setup, probe, band, fine, vring_v, ring, points):
    """.noise of the chain into vring, held at the ring's mean supply, and of the ring's devices.

    The supply's noise is read with bb low and bb high, because the switch
    sends the proportional source's current into vring half the time. Each
    ring device is copied once for every phase, with its nodes held at that
    phase's voltages, and the drain currents are summed into one output.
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
# Linearised loop
# ------------------------------------------------------------------------------
@dataclass
class Loop:
    """The loop at the reference rate, every step as timing in s per reference period.

    prop_s: timing moved in one period by one decision through the switch,
    which is half the switch's on/off step, because the integral carries the
    mean. integral_s: the change of that per-period timing that one decision
    makes through the accumulator.
    """
    prop_s: float
    integral_s: float
    prop_latency: int = 1
    integral_latency: int = 2
    reference_hz: float = REFERENCE_HZ


def detector_gain(sigma_s):
    """Small-signal gain (1/s) of a sign detector whose input error has Gaussian spread sigma."""
    if not sigma_s > 0:
        raise bench.BenchError(f"non-physical detector sigma {sigma_s!r}")
    return math.sqrt(2 / math.pi) / sigma_s


def open_loop(loop, gain, freqs):
    inverse = np.exp(-2j * np.pi * np.asarray(freqs, dtype=float) / loop.reference_hz)
    drive = (loop.prop_s * inverse ** loop.prop_latency
             + loop.integral_s * inverse ** loop.integral_latency / (1 - inverse))
    return gain * drive * inverse / (1 - inverse)


def stable(loop, gain):
    """True when every closed-loop pole lies inside the unit circle.

    The characteristic polynomial is taken in 1/z. Without an integral path
    its factor (1 - 1/z) is left out, since it cancels against the loop.
    """
    order = max(loop.prop_latency, loop.integral_latency) + 3
    poly = np.zeros(order + 1)
    if loop.integral_s == 0:
        poly[:2] += [1, -1]
        poly[1 + loop.prop_latency] += gain * loop.prop_s
    else:
        poly[:3] += [1, -2, 1]
        poly[1 + loop.prop_latency] += gain * loop.prop_s
        poly[2 + loop.prop_latency] -= gain * loop.prop_s
        poly[1 + loop.integral_latency] += gain * loop.integral_s
    roots = np.polynomial.polynomial.polyroots(np.trim_zeros(poly, "b"))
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


def detector_spread(loop, gain, freqs, rate):
    """Rms error (s) that the DCO's noise leaves at the detector, over SIGMA_LOW_HZ to half the reference."""
    residual = np.abs(1 / (1 + open_loop(loop, gain, freqs))) ** 2
    return math.sqrt(integrate(freqs, residual * sampled_timing(freqs, rate, loop.reference_hz),
                               freqs[0], loop.reference_hz / 2))


def solve_sigma(loop, freqs, rate, limit_s=0.0, low_s=1e-15):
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
        random_s = detector_spread(loop, gain, freqs, rate)
        return sigma ** 2 - random_s ** 2 - limit_s ** 2

    if excess(low_s) >= 0:
        raise bench.BenchError(f"the loop is stable with a detector sigma of {low_s:g} s, which no noise gives")
    if excess(high_s) < 0:
        return high_s, detector_spread(loop, detector_gain(high_s), freqs, rate), 0, False
    steps = 0
    while high_s / low_s > 1 + 1e-7:
        middle = math.sqrt(low_s * high_s)
        low_s, high_s = (middle, high_s) if excess(middle) < 0 else (low_s, middle)
        steps += 1
    sigma = math.sqrt(low_s * high_s)
    return sigma, detector_spread(loop, detector_gain(sigma), freqs, rate), steps, True


def limit_cycle(loop, switch_s, lsb_s, quarter_steps, fraction, cycles=4096, settle=1024, bits=2):
    """Rms error (s) of the noiseless loop about its mean, with the lock point fraction of an LSB up.

    switch_s is the switch's whole on/off step; the accumulator moves by
    quarter_steps of 2**-bits LSB a decision and the DAC takes its integer part.
    """
    drift = switch_s / 2 + fraction * lsb_s
    scale = 2 ** bits
    accumulator = 0
    decisions = [0] * (max(loop.prop_latency, loop.integral_latency) + 1)
    codes = [0] * (loop.integral_latency + 1)
    x, errors = 0.0, []
    for _ in range(cycles):
        decision = 1 if x > 0 else 0
        errors.append(x)
        decisions = [decision] + decisions[:-1]
        accumulator += quarter_steps if decision else -quarter_steps
        codes = [accumulator // scale] + codes[:-1]
        x += drift - switch_s * decisions[loop.prop_latency] - lsb_s * codes[loop.integral_latency]
    values = np.array(errors[settle:])
    return float(values.std())


def timing_noise(freqs, rate, count, reference_hz, seed):
    """A seeded sequence of the free DCO's timing increments (s) over reference periods.

    White Gaussian samples are shaped in frequency to the density of the
    increments, reference period squared times the rate density.
    """
    generator = np.random.default_rng(seed)
    spectrum = np.fft.rfft(generator.standard_normal(count))
    bins = np.fft.rfftfreq(count, 1 / reference_hz)
    density = np.zeros_like(bins)
    density[1:] = loglog(freqs, rate, bins[1:]) / reference_hz ** 2
    return np.fft.irfft(spectrum * np.sqrt(density * reference_hz / 2), count)


def recurrence(loop, switch_s, lsb_s, quarter_steps, fraction, noise, bits=2):
    """Timing of the DCO (s) at each reference edge in the bang-bang loop with the given noise."""
    drift = switch_s / 2 + fraction * lsb_s
    scale = 2 ** bits
    accumulator = 0
    decisions = [0] * (max(loop.prop_latency, loop.integral_latency) + 1)
    codes = [0] * (loop.integral_latency + 1)
    x = 0.0
    timing = np.empty(len(noise))
    for index, step in enumerate(noise):
        timing[index] = x
        decision = 1 if x > 0 else 0
        decisions = [decision] + decisions[:-1]
        accumulator += quarter_steps if decision else -quarter_steps
        codes = [accumulator // scale] + codes[:-1]
        x += drift + step - switch_s * decisions[loop.prop_latency] - lsb_s * codes[loop.integral_latency]
    return timing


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
