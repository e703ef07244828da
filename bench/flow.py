#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py  OpenROAD flow of the logic and its routed figures
# ------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from baton_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "results/sky130hd/baton_ctrl/base"
REPORTS = "reports/sky130hd/baton_ctrl/base"
LOGS = "logs/sky130hd/baton_ctrl/base"

# Each corner alone: the flow's Liberty variable and the kit's extraction rules
CORNERS = {
    "slow": ("SLOW_LIB_FILES", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("FAST_LIB_FILES", "rules.openrcx.sky130A.min.calibre"),
}

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
DRC_ENTRY = re.compile(r"^violation type: ")
ANTENNA = re.compile(r"^\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\d+\.\d+)\s*$")
CORE = re.compile(r"^core_area_um2 (\d+(?:\.\d+)?)\s*$")

# Outputs that drive nothing and so carry no parasitics: the tree's dummy
# loads and the unused half of a tie cell
DANGLING = re.compile(r"^(clkload\d+/[XY]|\S+/(HI|LO))$")


def log(text):
    sys.stderr.write(text.rstrip("\n") + "\n")


def read(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- parsers
def worst_slacks(text):
    """Worst setup (max) and hold (min) slack of a corner's timing log, in ns."""
    found = {"max": [], "min": []}
    worst = {}
    side = None
    for line in text.splitlines():
        match = PATH_TYPE.match(line)
        if match:
            side = match.group(1)
            continue
        match = SLACK.match(line)
        if "slack (" in line and not match:
            raise BenchError(f"unparsed slack line: {line.strip()}")
        if match:
            value = float(match.group(1))
            if side is None or (value < 0) != (match.group(2) == "VIOLATED"):
                raise BenchError(f"slack line out of place or of the wrong sign: {line.strip()}")
            found[side].append(value)
            side = None
            continue
        match = WORST.match(line)
        if line.startswith("worst slack") and not match:
            raise BenchError(f"unparsed worst slack: {line.strip()}")
        if match:
            try:
                worst[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed worst slack: {line.strip()}") from None
    result = {}
    for side in ("max", "min"):
        if not found[side] or side not in worst:
            raise BenchError(f"no {side} paths or no worst {side} slack in the timing log")
        least = min(found[side])
        # The path reports and the timer's own worst slack must agree
        if abs(least - worst[side]) > 2e-4:
            raise BenchError(f"worst {side} path {least} differs from the worst slack {worst[side]}")
        result[side] = least
    return result["max"], result["min"]


def route_violations(report, route_log):
    """Detailed routing's DRC count: its report's entries, checked against its log."""
    entries = sum(1 for line in report.splitlines() if DRC_ENTRY.match(line))
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.search, route_log.splitlines()) if match]
    if not counts:
        raise BenchError("the routing log gives no violation count")
    if counts[-1] != entries:
        raise BenchError(f"the routing log ends with {counts[-1]} violations, its report lists {entries}")
    return entries


def antenna_violations(text):
    """Nets that break the antenna rule, from one check_antennas."""
    found = {}
    for line in text.splitlines():
        match = ANTENNA.match(line)
        if match:
            found.setdefault(match.group(3), []).append(int(match.group(2)))
    if len(found.get("net", [])) != 1 or len(found.get("pin", [])) != 1:
        raise BenchError("the timing log has no single antenna check")
    nets, pins = found["net"][0], found["pin"][0]
    if (nets == 0) != (pins == 0):
        raise BenchError(f"antenna check gives {nets} nets and {pins} pins")
    return nets


def parasitics_complete(text):
    """True when every driver without parasitics drives nothing."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = UNANNOTATED.match(line)
        if match and not match.group(2):
            count = int(match.group(1))
            pins = [entry.strip() for entry in lines[index + 1:index + 1 + count]]
            if len(pins) != count:
                return False
            return all(DANGLING.match(pin.replace("\\", "")) for pin in pins)
    return False


def cell_usage(text):
    """Cells of the routed block without fill and taps, and their area in um^2."""
    rows = {}
    inside = False
    for line in text.splitlines():
        if line.startswith("Cell type report:"):
            inside = True
            continue
        if inside:
            match = CELL_ROW.match(line)
            if not match:
                break
            rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise BenchError("the timing log has no cell usage")
    count, area = rows["Total"]
    for name in ("Fill cell", "Tap cell"):
        count -= rows.get(name, (0, 0.0))[0]
        area -= rows.get(name, (0, 0.0))[1]
    return count, area


def core_area(text):
    found = [CORE.match(line) for line in text.splitlines() if CORE.match(line)]
    if len(found) != 1:
        raise BenchError("the timing log gives no core area")
    return float(found[0].group(1))


# ---------------------------------------------------------------- runs
def flow_variable(name):
    result = subprocess.run(["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"],
                             f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", "WORK_HOME=/nonexistent",
                             f"print-{name}"], capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise BenchError(f"the flow's {name} could not be read")
    return match.group(1).split()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(work, folder):
    with open(folder / "flow.log", "w") as output:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)],
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the flow stopped (exit {result.returncode}), see {folder / 'flow.log'}")


def time_corner(work, folder, corner):
    variable, rules = CORNERS[corner]
    libraries = flow_variable(variable)
    if len(libraries) != 1:
        raise BenchError(f"{variable} names {len(libraries)} files, not one")
    environment = dict(os.environ,
                       BATON_ODB=str(work / DESIGN / "6_final.odb"),
                       BATON_LIB=libraries[0],
                       BATON_RULES=str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/openlane" / rules),
                       BATON_SPEF=str(folder / f"{corner}.spef"),
                       BATON_SDC=str(ROOT / "flow" / "baton_ctrl.sdc"),
                       BATON_CORNER=corner)
    result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "corner_timing.tcl")],
                            cwd=folder, env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"timing_{corner}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"timing at {corner} stopped (exit {result.returncode})")
    if not parasitics_complete(text):
        raise BenchError(f"timing at {corner} ran without parasitics on some loaded net")
    return text


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"

    run_flow(work, folder)
    flow_cpu = cpu_seconds()

    drc = route_violations(read(work / REPORTS / "5_route_drc.rpt"), read(work / LOGS / "5_2_route.log"))
    timing = {corner: time_corner(work, folder, corner) for corner in CORNERS}
    slacks = {corner: worst_slacks(text) for corner, text in timing.items()}
    antennas = max(antenna_violations(text) for text in timing.values())
    cells, cell_area = cell_usage(timing["slow"])
    core = core_area(timing["slow"])

    log(f"flow bench: {cells} cells, {cell_area:.0f} um^2 of cells in a core of {core:.0f} um^2; "
        f"{drc} routing DRC, {antennas} antenna; flow CPU {flow_cpu:.1f} s, with timing {cpu_seconds():.1f} s")
    print(f"violations = {drc + antennas}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        log(f"bench failed: {error}")
        sys.exit(1)
