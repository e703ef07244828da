# ------------------------------------------------------------------------------
# baton_model.py  Loop model tables, build and runs
# ------------------------------------------------------------------------------
import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL_DIR = ROOT / "model"
RTL_DIR = ROOT / "rtl"
TOP = "baton_model_bench"
MODEL_FILES = ["baton_dco_model.sv", "baton_divider_model.sv", "baton_bbpd_model.sv",
               "baton_analog_model.sv", "baton_model_bench.sv"]

REFERENCE_HZ = 50e6
PERIOD_S = 1 / REFERENCE_HZ
LOCK_GEAR = 3
RUN_LIMIT_S = 600
SHIFT_TOLERANCE_S = 0.5e-12
KICK_LIMIT_S = 1e-9
STEP_LIMIT_LSB = 100.0
OPEN_LIMIT_S = 10e-3
CLOSED_LIMIT_S = 10e-6
LOG_COLUMNS = ("cycle", "error_ps", "paired", "bb", "fine_code", "pgain", "band", "locked",
               "loss_of_lock", "mean_hz")


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
@dataclass
class Tables:
    """Characterisation of one corner in the model's terms.

    coarse:  (band, Hz) at fine code 512 with the switch off
    fine:    (band, code, Hz) with the switch off, two codes or more a band
    prop:    (band, units, fraction) signed step of frequency with bb held high
    divider: (N, release cycles, delay s, high time in DCO periods)
    kick_s:  delay of the DCO phase when the split cell changes, one value
             for both ways or (up, down), up being a move to a higher cell
    switch:  (band, s) delay of the DCO phase at each rise of bb for one unit,
             linear in units, linear in band and held beyond the listed bands
    release: (band, LSB, s) step of the band line when band_hold falls, in
             fine LSB at the band (positive when the line rises and the DCO
             slows), and the open time constant with which it decays
    closed:  (band, s) time constant of the line with the bypass closed
    Both line tables are linear in band and held beyond the listed bands.
    """
    coarse: list
    fine: list
    prop: list
    divider: list
    offset_s: float = 0.0
    kick_s: object = 0.0
    switch: list = field(default_factory=lambda: [(0, 0.0)])
    release: list = field(default_factory=list)
    closed: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def kicks(self):
        """Hand-over kick (up, down) in seconds."""
        try:
            up, down = self.kick_s if isinstance(self.kick_s, (tuple, list)) else (self.kick_s, self.kick_s)
            return float(up), float(down)
        except (TypeError, ValueError):
            raise ModelError(f"hand-over kick {self.kick_s!r} is neither a number nor a pair") from None

    def check(self):
        if not all((self.coarse, self.fine, self.prop, self.divider, self.switch, self.release, self.closed)):
            raise ModelError("a table is empty")
        for row in [*self.coarse, *self.fine, *self.prop, *self.divider, *self.switch, *self.release,
                    *self.closed]:
            if not all(math.isfinite(float(value)) for value in row):
                raise ModelError(f"non-finite table row {row}")
        if any(freq <= 0 for _, freq in self.coarse) or any(freq <= 0 for *_, freq in self.fine):
            raise ModelError("a table frequency is not positive")
        for ratio, cycles, delay, high in self.divider:
            if not 8 <= ratio <= 16 or cycles < 1 or delay < 0 or not 0 < high < ratio:
                raise ModelError(f"divider row out of range: {(ratio, cycles, delay, high)}")
        for value in (self.offset_s, *self.kicks()):
            if not math.isfinite(value):
                raise ModelError("non-finite offset or hand-over kick")
        if any(abs(kick) > KICK_LIMIT_S for kick in self.kicks()):
            raise ModelError(f"hand-over kick {self.kicks()} beyond {KICK_LIMIT_S:g} s")
        bands = [band for band, _ in self.switch]
        if bands != sorted(set(bands)) or not all(0 <= band <= 511 for band in bands):
            raise ModelError(f"switch kick bands {bands} are not rising within 0 to 511")
        if any(abs(kick) > KICK_LIMIT_S for _, kick in self.switch):
            raise ModelError(f"switch kick beyond {KICK_LIMIT_S:g} s: {self.switch}")
        for name, rows, columns in (("release", self.release, 3), ("closed", self.closed, 2)):
            if any(len(row) != columns for row in rows):
                raise ModelError(f"{name} rows need {columns} values: {rows}")
            bands = [row[0] for row in rows]
            if bands != sorted(set(bands)) or not all(0 <= band <= 511 for band in bands):
                raise ModelError(f"{name} bands {bands} are not rising within 0 to 511")
        for band, step, tau in self.release:
            if abs(step) > STEP_LIMIT_LSB or not 0 <= tau <= OPEN_LIMIT_S:
                raise ModelError(f"release row out of range: {(band, step, tau)}")
        for band, tau in self.closed:
            if not 0 <= tau <= CLOSED_LIMIT_S:
                raise ModelError(f"closed time constant out of range: {(band, tau)}")


def write_tables(folder, tables):
    """Write the model's table files into folder; returns the folder."""
    tables.check()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    notes = [f"# {note}" for note in tables.notes]
    files = {
        "dco_coarse.txt": ["# band frequency_hz, fine code 512, switch off"]
        + [f"{band:d} {freq:.9g}" for band, freq in sorted(tables.coarse)],
        "dco_fine.txt": ["# band code frequency_hz, switch off"]
        + [f"{band:d} {code:d} {freq:.9g}" for band, code, freq in sorted(tables.fine)],
        "dco_prop.txt": ["# band units fraction, signed step of frequency with bb held high"]
        + [f"{band:d} {units:d} {fraction:.6e}" for band, units, fraction in sorted(tables.prop)],
        "dco_switch.txt": ["# band kick_ps, delay of the DCO phase at each rise of bb"]
        + [f"{band:d} {kick * 1e12:.4f}" for band, kick in tables.switch],
        "dco_handover.txt": ["# kick_up_ps kick_down_ps, delay of the DCO phase when the split cell moves up or down"]
        + ["{:.4f} {:.4f}".format(*(kick * 1e12 for kick in tables.kicks()))],
        "divider.txt": ["# ratio release_cycles delay_ps high_cycles"]
        + [f"{ratio:d} {cycles:d} {delay * 1e12:.3f} {high:.4f}"
           for ratio, cycles, delay, high in sorted(tables.divider)],
        "bbpd.txt": ["# offset_ps"] + [f"{tables.offset_s * 1e12:.4f}"],
        "dco_release.txt": ["# band step_lsb open_tau_us, band line at the fall of band_hold"]
        + [f"{band:d} {step:.5f} {tau * 1e6:.5g}" for band, step, tau in tables.release],
        "dco_closed.txt": ["# band closed_tau_ns, band line with the bypass closed"]
        + [f"{band:d} {tau * 1e9:.5g}" for band, tau in tables.closed],
    }
    for name, lines in files.items():
        (folder / name).write_text("\n".join(notes + lines) + "\n")
    return folder


def loop_tables(band, fine_points, prop_unit_hz, divider_delay_s, ratio=16, toggled_units=1,
                release_cycles=4, high_cycles=None, offset_s=0.0, kick_s=0.0, static_hz=None):
    """Tables for a run at one band from the loop bench's figures.

    prop_unit_hz is one unit with bb toggling at the reference rate.
    fine_points are (code, Hz) at the band, measured with the switch toggling
    at toggled_units (0 when measured with the switch off), so half of that
    proportional current is taken off. With static_hz, the unit with bb held,
    the switch adds the static unit and each rise of bb takes the kick that
    leaves the toggled unit as the mean; without it the toggled unit is held.
    The coarse table is the band's own code 512. The high time defaults to
    half of N when not given. The band line's release row is left to
    settle_errors. The coarse table has one band, so the closed line moves
    no frequency and is taken as immediate.
    """
    points = sorted((int(code), float(freq)) for code, freq in fine_points)
    if len(points) < 2 or prop_unit_hz == 0 or not math.isfinite(prop_unit_hz):
        raise ModelError("loop tables need two fine points and a non-zero proportional unit")
    if static_hz is not None and (static_hz == 0 or not math.isfinite(static_hz)):
        raise ModelError(f"static unit {static_hz!r} is zero or not a number")
    offset = toggled_units * prop_unit_hz / 2
    fine = [(band, code, freq - offset) for code, freq in points]
    centre = float(np.interp(512, [c for c, _ in points], [f for _, f in points])) - offset
    held = prop_unit_hz if static_hz is None else static_hz
    return Tables(coarse=[(band, centre)], fine=fine, prop=[(band, 1, held / centre)],
                  divider=[(ratio, release_cycles, divider_delay_s,
                            ratio / 2 if high_cycles is None else high_cycles)],
                  offset_s=offset_s, kick_s=kick_s,
                  switch=[(band, switch_kick_s(held, prop_unit_hz, centre))], closed=[(band, 0.0)])


def switch_kick_s(static_hz, toggled_hz, freq_hz):
    """Delay of the DCO phase at each rise of bb that gives a switch toggling at
    the reference rate the toggled unit as its mean, where it holds the static one."""
    if not freq_hz > 0:
        raise ModelError(f"no frequency for the switch kick: {freq_hz!r}")
    return (static_hz - toggled_hz) * PERIOD_S / freq_hz


# ------------------------------------------------------------------------------
# Table arithmetic, as the model does it
# ------------------------------------------------------------------------------
def segment(x, codes, values):
    """Piecewise-linear value at x, the end segments continued beyond the ends."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    index = int(np.clip(np.searchsorted(codes, x) - 1, 0, len(codes) - 2))
    slope = (values[index + 1] - values[index]) / (codes[index + 1] - codes[index])
    return float(values[index] + slope * (x - codes[index]))


def fine_curve(tables, band):
    """(codes, Hz) of the fine curve at the band, as the model builds it.

    Each measured curve is taken relative to its own code 512, the ratio is
    linear in band between the nearest measured bands either side (held
    beyond them), and the coarse table sets code 512.
    """
    curves = {}
    for row_band, code, freq in tables.fine:
        curves.setdefault(row_band, []).append((code, freq))
    bands = sorted(curves)
    below = [b for b in bands if b <= band]
    above = [b for b in bands if b > band]
    low = below[-1] if below else bands[0]
    high = above[0] if below and above else low
    weight = 0.0 if high == low else (band - low) / (high - low)
    codes = sorted({code for b in (low, high) for code, _ in curves[b]})

    def ratios(b):
        points = sorted(curves[b])
        xs, ys = [code for code, _ in points], [freq for _, freq in points]
        if len(points) < 2:
            raise ModelError(f"the fine curve of band {b} has fewer than two codes")
        return np.array([segment(code, xs, ys) for code in codes]) / segment(512, xs, ys)

    ratio = (1 - weight) * ratios(low) + weight * ratios(high)
    return np.array(codes, dtype=float), ratio * coarse_hz(tables, band)


def fine_hz(tables, band, code):
    """Frequency at a fine code with the switch off, as the model gives it."""
    codes, freqs = fine_curve(tables, band)
    return segment(code, codes, freqs)


def preset_scale(tables, band, fine, error_lsb):
    """Factor on the DCO that leaves it error_lsb fine codes fast at the preset.

    The DCO then runs at the table's frequency of code fine + error_lsb, so a
    preset error measured in codes of the fine curve is carried as such.
    """
    return fine_hz(tables, band, fine + error_lsb) / fine_hz(tables, band, fine)


def coarse_hz(tables, band):
    codes, freqs = zip(*sorted(tables.coarse))
    return float(np.exp(np.interp(band, codes, np.log(freqs))))


def lsb_hz(tables, band):
    """Mean fine step at the band over the whole code range."""
    codes, freqs = fine_curve(tables, band)
    return float((freqs[-1] - freqs[0]) / (codes[-1] - codes[0]))


def release_at(tables, band):
    """Release step (LSB) and open time constant (s) at a band, linear between the listed bands."""
    bands, steps, taus = zip(*tables.release)
    return float(np.interp(band, bands, steps)), float(np.interp(band, bands, taus))


def release_hz(tables, band):
    """Drop of the DCO frequency at the release, the step in mean fine LSB of the band."""
    return release_at(tables, band)[0] * lsb_hz(tables, band)


def release_row(release, band):
    """One release row at a band from the band bench's reading (step_lsb and tau_s)."""
    try:
        step, tau = float(release["step_lsb"]), float(release["tau_s"])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"release {release!r} holds no step_lsb and tau_s") from None
    if not math.isfinite(step) or not math.isfinite(tau) or not tau > 0:
        raise ModelError(f"release step {step!r} or time constant {tau!r} is not a number")
    return (band, step, tau)


def release_left_lsb(release, elapsed_s):
    """What is left of the release step elapsed_s after the release, in LSB."""
    _, step, tau = release_row(release, 0)
    return step * math.exp(-elapsed_s / tau)


def switch_kick_at(tables, band):
    """Switch kick at a band, linear between the listed bands and held beyond them."""
    bands, kicks = zip(*tables.switch)
    return float(np.interp(band, bands, kicks))


def prop_unit_lsb(tables, band):
    """One proportional unit in fine LSB at the band, from the largest measured gain, as the mean
    of a switch toggling at the reference rate: the held step less a switch kick every two periods."""
    rows = sorted((abs(row_band - band), -units, fraction) for row_band, units, fraction in tables.prop)
    _, units, fraction = rows[0]
    freq = coarse_hz(tables, band)
    return (fraction / -units - switch_kick_at(tables, band) / PERIOD_S) * freq / lsb_hz(tables, band)


def fine_for(tables, band, target_hz):
    """Fine code that puts the switch's mean on the target, or None outside the range."""
    codes, freqs = fine_curve(tables, band)
    unit = prop_unit_lsb(tables, band) * lsb_hz(tables, band)
    freqs = freqs + unit / 2
    if not freqs[0] <= target_hz <= freqs[-1]:
        return None
    return int(round(float(np.interp(target_hz, freqs, codes))))


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
def sources(rtl_dir=RTL_DIR, model_dir=MODEL_DIR):
    rtl = sorted(path for path in Path(rtl_dir).glob("*.sv") if path.name != "baton_cosim.sv")
    return [Path(model_dir) / name for name in MODEL_FILES] + rtl


def build(folder, defines=(), rtl_dir=RTL_DIR, model_dir=MODEL_DIR):
    """Compile the model and the logic with Icarus into folder/model.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)]
    command += [f"-P{TOP}.{name}={value}" for name, value in defines]
    command += [str(path) for path in sources(rtl_dir, model_dir)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:2000]}")
    return image


@dataclass
class Run:
    cycles: int
    locked_cycle: int
    log: np.ndarray
    edges_s: np.ndarray
    output: str

    def column(self, name):
        return self.log[:, LOG_COLUMNS.index(name)]


def run(image, folder, name, tables=None, **settings):
    """Run the model once; settings become plusargs (ratio, band, fine, cycles ...)."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    edges = folder / f"{name}.edges"
    for path in (log, edges):
        if path.exists():
            path.unlink()
    args = ["vvp", "-n", str(image), f"+log={log}"]
    if tables is not None:
        args.append(f"+tables={tables}")
    if settings.get("edges_cycles"):
        args.append(f"+edges={edges}")
    for key, value in settings.items():
        args.append(f"+{key}={value}")
    try:
        result = subprocess.run(args, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: the model ran past {RUN_LIMIT_S} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output.upper() or "ERROR" in output.upper():
        raise ModelError(f"{name}: the model failed: {output.strip()[-2000:]}")
    figures = {}
    for line in output.splitlines():
        words = line.split("=")
        if len(words) == 2:
            figures[words[0].strip()] = words[1].strip()
    if "cycles" not in figures or "locked_cycle" not in figures:
        raise ModelError(f"{name}: the model printed no run summary: {output.strip()[-500:]}")
    return Run(cycles=int(figures["cycles"]), locked_cycle=int(figures["locked_cycle"]),
               log=read_log(log), edges_s=read_edges(edges) if edges.exists() else np.array([]),
               output=output)


def read_log(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(LOG_COLUMNS):
            raise ModelError(f"{path}:{number}: {len(fields)} fields, {len(LOG_COLUMNS)} expected")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number") from None
    if not rows:
        raise ModelError(f"{path}: no cycles logged")
    return np.array(rows)


def read_edges(path):
    text = Path(path).read_text().split()
    try:
        return np.array([float(value) * 1e-12 for value in text])
    except ValueError:
        raise ModelError(f"{path}: not a number") from None


def errors(result, start=0):
    """Sampled phase errors in seconds from cycle start on, every cycle paired."""
    rows = result.log[result.log[:, 0] >= start]
    if not len(rows):
        raise ModelError("no cycles in the window")
    if not rows[:, LOG_COLUMNS.index("paired")].all():
        first = int(rows[rows[:, LOG_COLUMNS.index("paired")] == 0][0, 0])
        raise ModelError(f"cycle {first} has no divided edge within half a period")
    return rows[:, LOG_COLUMNS.index("error_ps")] * 1e-12


# ------------------------------------------------------------------------------
# Comparison runs for the loop bench
# ------------------------------------------------------------------------------
def first_compare_cycle(result):
    paired = result.column("paired")
    cycles = result.column("cycle")
    index = np.flatnonzero(paired > 0)
    if not len(index):
        raise ModelError("the divided clock never paired with a reference edge")
    return int(cycles[index[0]])


def reference_shift_s(natural_s, next_natural_s, target_s):
    """Delay of the reference from one edge on that gives that edge the target error.

    natural_s and next_natural_s are the errors of that edge and the next one
    without the delay. The model's delays cannot be negative, so an advance
    is made as a delay of one period less the advance, against the next
    divided edge.
    """
    shift = natural_s - target_s
    if shift >= 0:
        return shift
    shift = next_natural_s - target_s + PERIOD_S
    if not 0 <= shift < PERIOD_S:
        raise ModelError(f"no reference delay gives an error of {target_s:g} s")
    return shift


def natural_errors(probe, cycle):
    """Sampled errors of a probe run at cycle and the cycle after, in seconds."""
    rows = [probe.log[probe.log[:, 0] == cycle + k] for k in (0, 1)]
    if any(len(row) != 1 or not row[0, LOG_COLUMNS.index("paired")] for row in rows):
        raise ModelError(f"the probe run has no paired error at cycles {cycle} and {cycle + 1}")
    return [float(row[0, LOG_COLUMNS.index("error_ps")]) * 1e-12 for row in rows]


def settle_errors(folder, tables, band, fine, ratio, start_error_s, cycles, offset_lsb=0.0,
                  detector_offset_s=None, prop_lsb_q=20, image=None, *, release):
    """Sampled phase errors of the model in manual mode in the lock gear.

    The model starts at the preset band and fine code, and the reference is
    shifted so that the first compared edge after the shift has the given
    error. offset_lsb is the preset error in codes of the table's fine curve,
    positive when the DCO runs fast at the preset: the DCO is given the
    frequency of code fine + offset_lsb, so the integral settles that many
    codes below the preset. detector_offset_s replaces the detector offset of
    the tables. tables is a Tables or a folder of table files. release is
    the band line at the band as baton_band.release returns it (step_lsb and
    tau_s), which the run takes at the divider's release, or None to keep
    the release rows of the tables. Returns one error in seconds (positive
    when the divided clock is late) for each of cycles reference edges from
    the shifted one on.
    """
    result, start = settle_run(folder, tables, band, fine, ratio, start_error_s, cycles, offset_lsb,
                               detector_offset_s, prop_lsb_q, image, release=release)
    found = errors(result, start)[:cycles]
    if len(found) < cycles:
        raise ModelError(f"{len(found)} compared cycles, {cycles} asked for")
    return found


def settle_run(folder, tables, band, fine, ratio, start_error_s, cycles, offset_lsb=0.0,
               detector_offset_s=None, prop_lsb_q=20, image=None, *, release):
    """The run behind settle_errors and the cycle of its shifted edge."""
    folder = Path(folder)
    if isinstance(tables, Tables):
        if detector_offset_s is not None:
            tables = Tables(**{**tables.__dict__, "offset_s": detector_offset_s})
        if release is not None:
            tables = Tables(**{**tables.__dict__, "release": [release_row(release, band)]})
        tables_dir = write_tables(folder / "tables", tables)
        model_tables = tables
    else:
        tables_dir = Path(tables)
        model_tables = None
        if detector_offset_s is not None or release is not None:
            raise ModelError("detector_offset_s and release need Tables, not a folder")
    if not math.isfinite(offset_lsb) or not math.isfinite(start_error_s):
        raise ModelError(f"start error {start_error_s!r} or preset error {offset_lsb!r} is not a number")
    image = image or build(folder)
    fscale = 1.0
    if offset_lsb:
        if model_tables is None:
            raise ModelError("offset_lsb needs Tables, not a folder")
        fscale = preset_scale(model_tables, band, fine, offset_lsb)
    common = dict(ratio=ratio, manual=1, band=band, fine=fine, gear=LOCK_GEAR, prop_q=prop_lsb_q,
                  fscale=f"{fscale:.12g}")

    # probe for the natural error, then the shifted run
    probe = run(image, folder, "settle_probe", tables_dir, cycles=64, **common)
    start = first_compare_cycle(probe) + 1
    shift = reference_shift_s(*natural_errors(probe, start), start_error_s)

    # The delayed reference also delays the switch, which moves the first
    # error by a few ps, so the delay is corrected once from the first run.
    for _ in range(2):
        result = run(image, folder, "settle_run", tables_dir, cycles=start + cycles + 1,
                     shift_ps=f"{shift * 1e12:.4f}", shift_cycle=start, **common)
        miss = float(errors(result, start)[0]) - start_error_s
        if abs(miss) < SHIFT_TOLERANCE_S or not 0 <= shift + miss < PERIOD_S:
            break
        shift += miss
    return result, start
