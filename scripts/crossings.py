#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py  Shortest block benches at the corner crossings
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
LIMITS   = ROOT / "signoff" / "baton.limits.toml"
PROJECT  = ROOT / "signoff" / "baton.toml"
OUTPUT   = ROOT / "build" / "crossings"
CORE     = ROOT / "build" / "layout" / "baton_dco_core" / "baton_dco_core.spice"
CELLS    = ["baton_bias", "baton_coarse_dac", "baton_level", "baton_prescaler", "baton_swallow",
            "baton_bbpd", "baton_outbuf"]
JOBS     = 2


class CrossingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temp: float
    rescap: str
    about: str


# The first two keep the passives of the sign-off corner on their side. The last
# two put the kit's resistors and capacitors against its transistors at the
# supply and temperature of the sign-off slow and fast corners.
CROSSINGS = {
    "slow_cold":    Crossing("ss", 1.71, -40, "high", "ss, 1.71 V, -40 °C, R and C high"),
    "fast_hot":     Crossing("ff", 1.71, 125, "low",  "ff, 1.71 V, 125 °C, R and C low"),
    "slow_low_rc":  Crossing("ss", 1.71, 125, "low",  "ss, 1.71 V, 125 °C, R and C low"),
    "fast_high_rc": Crossing("ff", 1.89, -40, "high", "ff, 1.89 V, -40 °C, R and C high"),
}


def kit_section(process, library=None):
    """Lines of one process section of the combined kit library."""
    library = Path(library or COMBINED / "sky130.lib.spice")
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif words[:2] == [".endl", process]:
            if not inside:
                break
            return lines
        elif inside:
            lines.append(line)
    raise CrossingError(f"no section {process!r} in {library}")


def header_text(name, crossing, library=None):
    """The kit section of the crossing's process with its resistor and capacitor corner swapped in."""
    library = Path(library or COMBINED / "sky130.lib.spice")
    rescap = crossing.rescap
    swaps = {"parameters_res_nom": (f"parameters_res_{rescap}", 1),
             "parameters_cap_nom": (f"parameters_cap_{rescap}", 1),
             "res_typical__cap_typical": (f"res_{rescap}__cap_{rescap}", 2)}
    counts = dict.fromkeys(swaps, 0)
    lines = [f"* crossing {name}: {crossing.about}"]
    for line in kit_section(crossing.process, library):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include":
            target = words[1]
            for old, (new, _) in swaps.items():
                if old in target:
                    target = target.replace(old, new)
                    counts[old] += 1
            path = library.parent / target
            if not path.is_file():
                raise CrossingError(f"kit file {path} is missing")
            lines.append(f".include {path}")
        else:
            lines.append(line)
    wrong = [old for old, (_, count) in swaps.items() if counts[old] != count]
    if wrong:
        raise CrossingError(f"section {crossing.process} does not hold the expected {', '.join(wrong)}")
    lines += [f".temp {crossing.temp:g}", f".param vdd={crossing.vdd:g}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Bench:
    name: str
    block: str
    source: str
    figures: tuple
    command: bool = False
    optional: tuple = ()


BENCHES = [
    Bench("bias", "bias", "bench/bias.sp",
          ("ibias_ua", "iunit_ua", "power_uw", "off_ua", "settle_ns", "startup_ok", "disable_ok")),
    Bench("coarse_dac", "coarse DAC", "bench/coarse_dac.sp",
          ("iband_min_ua", "iband_max_ua", "iunit_ua", "vband_min_v", "step_max_units",
           "step_min_units", "dac_ok")),
    Bench("divider", "divider", "bench/divider.sp",
          ("power_uw", "delay_ps_n16", "restart_cycles", "divide_ok")),
    Bench("divider_fmax", "divider", "bench/divider_fmax.sp", ("fmax_mhz",)),
    Bench("detector", "detector", "bench/detector.sp",
          ("offset_ps", "resolution_ps", "clock_to_bb_ps", "clock_to_bb_n_ps")),
    Bench("outbuf", "output buffer", "bench/outbuf.sp",
          ("power_mw", "rise_ps", "fall_ps", "duty_pct", "freq_mhz", "outbuf_ok")),
    Bench("dco", "DCO", "bench/dco.py",
          ("f_min_mhz", "f_max_mhz", "coarse_step_pct", "fine_span_pct", "fine_step_pct",
           "divider_margin_pct", "alpha_400", "alpha_800", "band_400", "band_800",
           "prop_step_pct", "prop_lsb", "f_top_mhz", "divider_fmax_mhz"), command=True),
    Bench("finedac", "fine DAC", "bench/finedac.py",
          ("step_min_pct", "step_max_pct", "span_pct", "lsb_pct", "alpha", "prop_step_pct", "prop_lsb",
           "dump_offset_mv", "dump_offset_range_mv"),
          command=True, optional=("handover_ps",)),
    Bench("band", "coarse DAC", "bench/band.py",
          ("count_error", "release_step_lsb", "leakage_shift_lsb", "corner_khz", "lsb_uv", "closed_tau_ns",
           "open_tau_us"), command=True),
]
BENCH_NAMES = [bench.name for bench in BENCHES]


@dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None
    source: str


# Pass flags of the benches themselves, and the lowest frequency that the
# divider search tries (it prints 0 when even that one miscounts).
BENCH_CHECKS = {
    ("bias", "startup_ok"):        Limit(1, None, "bench check"),
    ("bias", "disable_ok"):        Limit(1, None, "bench check"),
    ("bias", "settle_ns"):         Limit(None, 640, "bench check"),
    ("coarse_dac", "dac_ok"):      Limit(1, None, "bench check"),
    ("divider", "divide_ok"):      Limit(1, None, "bench check"),
    ("divider_fmax", "fmax_mhz"):  Limit(500, None, "bench check"),
    ("outbuf", "outbuf_ok"):       Limit(1, None, "bench check"),
}

# Targets of the architecture, the range ones each at its own crossing
TARGETS = {
    ("dco", "f_max_mhz", "slow_cold"): Limit(880, None, "architecture range target"),
    ("dco", "f_min_mhz", "fast_hot"):  Limit(None, 375, "architecture range target"),
}
def spec_limits(*paths):
    """Limits of the specification's rows and the project's own, by bench and figure."""
    rows = []
    for path in paths or (LIMITS, PROJECT):
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    limits, sampled = {}, {}
    for row in rows:
        if row.get("stretch") or row.get("corners") or "." not in row.get("figure", ""):
            continue
        if "min" not in row and "max" not in row:
            raise CrossingError(f"row {row.get('name')} has no limit")
        key = tuple(row["figure"].split(".", 1))
        store = sampled if row.get("samples") else limits
        store.setdefault(key, []).append(Limit(row.get("min"), row.get("max"), f"specification {row['name']}"))

    # A crossing run is the nominal sample, so a mismatch row judges it only
    # where no row of the nominal circuit holds the same figure.
    for key, found in sampled.items():
        limits.setdefault(key, found)
    return limits


def limits_for(bench, figure, crossing, spec):
    found = list(spec.get((bench, figure), []))
    if (bench, figure) in BENCH_CHECKS:
        found.append(BENCH_CHECKS[(bench, figure)])
    if (bench, figure, crossing) in TARGETS:
        found.append(TARGETS[(bench, figure, crossing)])
    return found


# ------------------------------------------------------------------------------
# Log reading and verdicts
# ------------------------------------------------------------------------------
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")

# Lines that void an ngspice run even when it exits with 0
VOIDING = re.compile(r"timestep too small|simulation\(s\) aborted|unknown subckt|unknown model|"
                     r"could not find|no such file|can't open|cannot open", re.IGNORECASE)


def read_figures(log, names, optional=()):
    """The named figures of a log; a missing, garbled or contradicting one fails."""
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1).lower() not in (*names, *optional):
            continue
        name, text = match.group(1).lower(), match.group(2)

        # a measure echoes its window after the value (kick_on = 1e-05 from= 1.3e-05 to= ...)
        if "=" in text:
            continue
        if not NUMBER.match(text):
            raise CrossingError(f"garbled value of {name}: {line.strip()}")
        value = float(text)
        if not math.isfinite(value):
            raise CrossingError(f"non-finite value of {name}: {line.strip()}")
        if name in values and values[name] != value:
            raise CrossingError(f"{name} printed twice, as {values[name]:g} and {value:g}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CrossingError(f"no value printed for {', '.join(missing)}")
    return values


def check_log(log):
    for line in log.splitlines():
        if VOIDING.search(line):
            raise CrossingError(f"simulator reported: {line.strip()}")


def verdict(value, limit):
    if limit.low is None and limit.high is None:
        raise CrossingError(f"{limit.source} has no limit")
    if limit.low is not None and value < limit.low:
        return "missed"
    if limit.high is not None and value > limit.high:
        return "missed"
    return "met"


def limit_text(limit):
    parts = []
    if limit.low is not None:
        parts.append(f"≥ {limit.low:g}")
    if limit.high is not None:
        parts.append(f"≤ {limit.high:g}")
    return " and ".join(parts)


def margin(value, limit):
    """Distance inside the limit, negative when missed."""
    sides = []
    if limit.low is not None:
        sides.append(value - limit.low)
    if limit.high is not None:
        sides.append(limit.high - value)
    if not sides:
        raise CrossingError(f"{limit.source} has no limit")
    return min(sides)


def worst(values, limit):
    """The (value, crossing) pair nearest to or furthest past its limit."""
    if not values:
        raise CrossingError("no values to judge")
    return min(values, key=lambda item: margin(item[0], limit))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def prepare_deck(text, deck_path, header_path):
    """The deck with its own model line, temperature and supply replaced by the crossing header."""
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise CrossingError(f"{deck_path} has no title line")
    kept, dropped = [lines[0], f".include {header_path}"], 0
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".lib", ".temp") or re.match(r"^\.param\s+vdd\s*=", line, re.IGNORECASE):
            dropped += keyword == ".lib"
            continue
        if keyword == ".include":
            line = f".include {resolve(words[1], deck_path)}"
        kept.append(line)
    if dropped != 1:
        raise CrossingError(f"{deck_path} has {dropped} model lines, not one")
    return "\n".join(kept) + "\n"


def resolve(name, deck_path):
    path = Path(name)
    candidates = [path] if path.is_absolute() else [Path(deck_path).parent / path, ROOT / path]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise CrossingError(f"{deck_path} includes {name}, which is missing")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_folder(bench, crossing):
    return OUTPUT / bench.name / crossing


def cells_text(core=None):
    """The drawn core's extraction with the other cells' schematics, as the sign-off tool hands them."""
    core = Path(core or CORE)
    if not core.is_file():
        raise CrossingError(f"{core} is missing; make extracted writes it")
    text = core.read_text()
    if "* baton_dco_core, extracted by" not in text:
        raise CrossingError(f"{core} is not the core's extraction")
    parts = ["* cells of the crossing runs", text]
    for cell in CELLS:
        path = ROOT / "analog" / f"{cell}.sp"
        if not path.is_file():
            raise CrossingError(f"{path} is missing")
        parts.append(path.read_text())
    return "\n".join(parts)


def launch(bench, crossing, schematic=False):
    """One bench at one crossing in its own folder; returns its exit code and CPU seconds."""
    folder = run_folder(bench, crossing)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("bench.log", "exit.txt"):
        (folder / stale).unlink(missing_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(crossing, CROSSINGS[crossing]))
    source = ROOT / bench.source
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "BATON_BEHAVIOURAL"}

    if bench.command:
        settings = CROSSINGS[crossing]
        environment.update({
            "SIGNOFF_CORNER": crossing, "SIGNOFF_PROCESS": settings.process,
            "SIGNOFF_VDD": f"{settings.vdd:g}", "SIGNOFF_TEMP": f"{settings.temp:g}",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder)})
        if not schematic:
            cells = folder / "cells.spice"
            cells.write_text(cells_text())
            environment["SIGNOFF_NETLIST"] = str(cells)
        arguments, cwd = [sys.executable, str(source)], ROOT
    else:
        deck = folder / "deck.sp"
        deck.write_text(prepare_deck(source.read_text(), source, header))
        arguments, cwd = ["ngspice", "-b", deck.name], folder

    with open(folder / "bench.log", "w") as log:
        process = subprocess.Popen(arguments, cwd=cwd, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "exit.txt").write_text(f"exit = {code}\ncpu_s = {cpu:.1f}\n")
    return code, cpu


def collect(bench, crossing, spec):
    """Table rows of one run, or the reason that it gives none."""
    folder = run_folder(bench, crossing)
    log_path, exit_path = folder / "bench.log", folder / "exit.txt"
    if not log_path.is_file() or not exit_path.is_file():
        raise CrossingError("not run")
    status = read_figures(exit_path.read_text(), ("exit", "cpu_s"))
    log = log_path.read_text()
    if status["exit"] != 0:
        raise CrossingError(f"exited {status['exit']:g}; see {log_path.relative_to(ROOT)}")
    if not bench.command:
        check_log(log)
    values = read_figures(log, bench.figures, bench.optional)
    rows = []
    for figure in (*bench.figures, *[name for name in bench.optional if name in values]):
        limits = limits_for(bench.name, figure, crossing, spec)
        for limit in limits or [None]:
            rows.append({"block": bench.block, "bench": bench.name, "crossing": crossing,
                         "figure": figure, "value": values[figure], "limit": limit,
                         "verdict": verdict(values[figure], limit) if limit else ""})
    return rows, status["cpu_s"]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def table_lines(rows, failures, cpu):
    lines = ["| Block | Bench | Crossing | Figure | Value | Limit | Row | Verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        limit = row["limit"]
        lines.append(f"| {row['block']} | {row['bench']} | {row['crossing']} | {row['figure']} | "
                     f"{row['value']:.4g} | {limit_text(limit) if limit else ''} | "
                     f"{limit.source if limit else ''} | {row['verdict']} |")
    for (bench, crossing), reason in failures.items():
        lines.append(f"| {bench.block} | {bench.name} | {crossing} | | | | | failed: {reason} |")

    judged = {}
    for row in rows:
        if row["limit"]:
            key = (row["bench"], row["figure"], row["limit"])
            judged.setdefault(key, []).append((row["value"], row["crossing"]))
    lines += ["", "Worst crossing of every judged figure:", "",
              "| Bench | Figure | Limit | Row | Worst | Crossing | Verdict |",
              "|---|---|---|---|---|---|---|"]
    for (bench, figure, limit), values in judged.items():
        value, crossing = worst(values, limit)
        lines.append(f"| {bench} | {figure} | {limit_text(limit)} | {limit.source} | {value:.4g} | "
                     f"{crossing} | {verdict(value, limit)} |")

    lines += ["", "CPU time of every run:", "", "| Bench | Crossing | CPU (s) |", "|---|---|---|"]
    for (bench, crossing), seconds in cpu.items():
        lines.append(f"| {bench} | {crossing} | {seconds:.0f} |")
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="Shortest block benches at the corner crossings")
    parser.add_argument("--bench", action="append", choices=BENCH_NAMES)
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    parser.add_argument("--collect", action="store_true", help="read the runs already made")
    parser.add_argument("--schematic", action="store_true", help="the core's schematic in place of its extraction")
    options = parser.parse_args(argv)
    benches = [bench for bench in BENCHES if not options.bench or bench.name in options.bench]
    crossings = [name for name in CROSSINGS if not options.crossing or name in options.crossing]
    jobs = [(bench, crossing) for bench in benches for crossing in crossings]

    if not options.collect:
        if not options.schematic and any(bench.command for bench, _ in jobs):
            try:
                cells_text()
            except CrossingError as error:
                print(f"crossings: {error}", file=sys.stderr)
                return 1

        # Most expensive first, so that the two slots stay busy
        order = sorted(jobs, key=lambda job: not job[0].command)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            runs = pool.map(lambda job: launch(*job, schematic=options.schematic), order)
            for (bench, crossing), (code, cpu) in zip(order, runs):
                print(f"{bench.name:13s} {crossing:13s} exit {code}  {cpu:7.1f} s CPU", flush=True)

    spec = spec_limits()
    rows, failures, cpu = [], {}, {}
    for bench, crossing in jobs:
        try:
            found, seconds = collect(bench, crossing, spec)
        except CrossingError as error:
            failures[(bench, crossing)] = str(error)
            continue
        rows += found
        cpu[(bench.name, crossing)] = seconds

    lines = table_lines(rows, failures, cpu)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    missed = sum(row["verdict"] == "missed" for row in rows)
    print(f"\n{len(jobs)} runs, {len(failures)} failed, {missed} rows missed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
