# ------------------------------------------------------------------------------
# baton_bench.py  Shared ngspice runner for the command benches
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CELLS = ["baton_bias", "baton_coarse_dac", "baton_dco_core", "baton_level",
         "baton_prescaler", "baton_swallow", "baton_bbpd", "baton_outbuf"]

PARENTS = ["baton_divider"]

BEHAVIOURAL = ROOT / "bench" / "behavioural" / "baton_behavioural.sp"
GROUPS = {
    "dco":     ["baton_bias", "baton_coarse_dac", "baton_dco_core", "baton_level"],
    "divider": ["baton_prescaler", "baton_swallow", "baton_divider"],
    "bbpd":    ["baton_bbpd"],
    "outbuf":  ["baton_outbuf"],
}

CORNERS = {
    "typical": ("tt", 1.80, 27, "nom"),
    "slow":    ("ss", 1.71, 125, "high"),
    "fast":    ("ff", 1.89, -40, "low"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- environment
class Setup:
    """Header, netlist, corner and folder of one bench run."""

    def __init__(self, bench):
        self.corner = os.environ.get("SIGNOFF_CORNER", "typical")
        if self.corner not in CORNERS and "SIGNOFF_HEADER" not in os.environ:
            raise BenchError(f"unknown corner {self.corner!r}")
        default = CORNERS.get(self.corner, ("tt", 1.8, 27, "nom"))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", default[1]))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", default[2]))
        self.seed = os.environ.get("SIGNOFF_SEED") or None
        folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / bench / self.corner
        self.dir = Path(folder)
        self.dir.mkdir(parents=True, exist_ok=True)

        self.behavioural = []
        for group in filter(None, os.environ.get("BATON_BEHAVIOURAL", "").split(",")):
            if group not in GROUPS:
                raise BenchError(f"unknown behavioural group {group!r}")
            self.behavioural += GROUPS[group]

        header = os.environ.get("SIGNOFF_HEADER")
        netlist = None if self.behavioural else os.environ.get("SIGNOFF_NETLIST")
        self.header = Path(header) if header else self._own_header(default)
        self.netlist = Path(netlist) if netlist else self._own_netlist()
        for path in (self.header, self.netlist, STDCELLS):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.source = netlist_source(self.netlist)

    def _own_header(self, default):
        process, _, _, rescap = default
        lines = [f"* {self.corner}",
                 f".lib {COMBINED}/sky130.lib.spice {process}",
                 f".temp {self.temp:g}",
                 f".param vdd={self.vdd:g}"]
        path = self.dir / "header.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def _own_netlist(self):
        text = ["* cells of the bench\n"]
        for cell in CELLS:
            source = ROOT / "analog" / f"{cell}.sp"
            if cell not in self.behavioural and source.is_file():
                text.append(source.read_text())
        if self.behavioural:
            text.append(behavioural_cells(self.behavioural))
        path = self.dir / "cells.spice"
        path.write_text("\n".join(text))
        return path

    def preamble(self, title):
        """Title line and includes of every deck of the bench."""
        parents = [f".include {ROOT / 'analog' / (cell + '.sp')}" for cell in PARENTS
                   if cell not in self.behavioural]
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            *parents,
            f".include {STDCELLS}",
            ".options method=trap",
            ""])


def netlist_source(path):
    """'extracted core' where the cells hold the DCO core's extraction, else 'schematic'."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("* baton_dco_core, extracted by"):
            return "extracted core"
    return "schematic"


def behavioural_cells(names):
    """The model lines and the named subcircuits of the behavioural stand-ins."""
    kept, block, name = [], [], None
    for line in BEHAVIOURAL.read_text().splitlines():
        words = line.split()
        if words[:1] == [".model"] and name is None:
            kept.append(line)
        elif words[:1] == [".subckt"]:
            name, block = words[1], [line]
        elif name is not None:
            block.append(line)
            if words[:1] == [".ends"]:
                if name in names:
                    kept += block
                name = None
    return "\n".join(kept) + "\n"


# ---------------------------------------------------------------- ngspice
def run_deck(setup, name, text, minutes=40):
    """Run one deck in the bench folder; return the log, its printed figures and its CPU seconds.

    The CPU is that of the deck's own process, read when it is reaped, so that decks
    run side by side from threads of one bench each get their own figure.
    """
    deck = setup.dir / f"{name}.sp"
    log = setup.dir / f"{name}.log"
    deck.write_text(text)
    returncode, cpu = run_process(["ngspice", "-b", deck.name], setup.dir, log, minutes * 60)
    if returncode is None:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes")
    output = log.read_text(errors="replace")
    points = accepted_points(output)
    sys.stderr.write(f"  {name}: {cpu:.1f} s CPU"
                     + (f", {points:.0f} accepted time points\n" if points is not None else "\n"))
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited {returncode}; see {log}")
    # gmin and source stepping print 'failed' for a step that a later method recovers
    bad = [line for line in output.splitlines()
           if re.search(r"^\s*error|timestep too small|simulation\(s\) aborted|could not find|"
                        r"no such|unknown subckt|unknown model", line, re.IGNORECASE)
           and "measure" not in line.lower()]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()}; see {log}")
    measures = [line for line in output.splitlines() if re.search(r"meas.*failed|measure.*failed", line, re.IGNORECASE)]
    if measures:
        raise BenchError(f"{name}: {measures[0].strip()}; see {log}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return output, figures, cpu


def accepted_points(log):
    """Accepted time points of the last transient that the log reports, or None."""
    found = None
    for line in log.splitlines():
        if line.strip().lower().startswith("accepted timepoints"):
            found = float(line.split("=")[-1])
    return found


def run_process(command, cwd, log, seconds):
    """Run command with its output in log; return (exit code, CPU seconds of the process).

    The exit code is None when the process ran past seconds of wall time and was killed.
    The two streams are caught apart and written out one after the other, because
    ngspice buffers its standard output and a message on its error stream would
    otherwise land inside a printed figure.
    """
    log = Path(log)
    errors = log.with_name(log.name + ".stderr")
    with open(log, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=err)
    deadline = time.monotonic() + seconds
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            break
        if time.monotonic() > deadline:
            process.kill()
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = None
            break
        time.sleep(0.2)
    with open(log, "a") as out:
        out.write(errors.read_text(errors="replace"))
    errors.unlink()
    return process.returncode, usage.ru_utime + usage.ru_stime


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def printed(figures, name):
    """A figure that the simulation printed; a missing or non-finite one fails."""
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"the simulation printed no value for {name}")
    return value


def report(name, value, unit="", run=""):
    """Print one figure as the sign-off tool reads it, with its run beside it."""
    print(f"{name} = {value:.6g}")
    if unit or run:
        sys.stderr.write(f"  {name}: {value:.6g} {unit} ({run})\n")


def fail(message):
    sys.stderr.write(f"bench failed: {message}\n")
    sys.exit(1)


def sample_header(setup):
    """Header with the kit's mismatch models for one sample, for runs outside signoff."""
    process = CORNERS.get(setup.corner, ("tt",))[0]
    lines = [f"* {setup.corner}, mismatch sample {setup.seed}",
             f".lib {COMBINED}/sky130.lib.spice {process}_mm",
             f".option seed={int(setup.seed)}",
             f".temp {setup.temp:g}",
             f".param vdd={setup.vdd:g}"]
    path = setup.dir / "header_sample.spice"
    path.write_text("\n".join(lines) + "\n")
    return path
