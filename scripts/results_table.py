#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py  README results table from a sign-off run
# ------------------------------------------------------------------------------
import csv
import sys
import tomllib
from pathlib import Path

# The DCO core is simulated as its extracted layout, every other block as its schematic
SOURCES = {"loop": "extracted core, schematic", "dco": "extracted core, schematic",
           "finedac": "extracted core", "core": "extracted core", "detector": "schematic",
           "model": "model of the extracted core",
           "noise": "estimate from device noise, extracted core, schematic", "logic": "RTL",
           "flow": "routed logic", "bb_arrival": "extracted core, schematic"}

# The loop figures come from one whole transistor run a corner
RUNS = {"loop.locked":            "whole transistor run",
        "loop.jitter_pp_ps":      "whole transistor run, last 64 cycles",
        "loop.spur_dbc":          "whole transistor run, last 64 cycles",
        "loop.power_mw":          "whole transistor run, last 64 cycles",
        "loop.settle_error_pct":  "model against the whole transistor run"}


def worst(row, values):
    """The value nearest its limit, with where it was measured."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        key = lambda item: min(item[0] - low, high - item[0])
    elif low is not None:
        key = lambda item: item[0] - low
    elif high is not None:
        key = lambda item: high - item[0]
    else:
        raise ValueError(f"row {row['name']} has no limit")
    return min(values, key=key)


def within(row, value):
    return ((row.get("min") is None or value >= row["min"])
            and (row.get("max") is None or value <= row["max"]))


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"≥ {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def table(limits_path, values_path):
    rows = []
    for path in str(limits_path).split(","):
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    measured = {}
    for path in str(values_path).split(","):
        with open(path, newline="") as stream:
            for record in csv.DictReader(stream):
                try:
                    value = float(record["value"])
                except ValueError:
                    raise ValueError(f"unreadable value {record['value']!r} for row {record['row']}") from None
                measured.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))

    lines = ["| Row | Limit | Value | Unit | Where | From | Status | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if row["name"] not in measured:
            lines.append(f"| {label} | {limit_text(row)} | not measured | {unit} | | | pending | |")
            continue
        value, where, netlist = worst(row, measured[row["name"]])
        source = SOURCES.get(bench, netlist)
        status = "met" if within(row, value) else "unmet"
        run = f"`{bench}` bench" + (f", {RUNS[row['figure']]}" if row["figure"] in RUNS else "") + ", signoff run"
        lines.append(f"| {label} | {limit_text(row)} | {value:.4g} | {unit} | {where} | {source} | "
                     f"{status} | {run} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py LIMITS.toml[,MORE.toml] VALUES.csv[,MORE.csv]")
    print(table(*sys.argv[1:]))
