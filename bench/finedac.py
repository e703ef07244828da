#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# finedac.py  Fine DAC steps, span and cell hand-over
# ------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import baton_bench as bench                                          # noqa: E402
import baton_measure as measure                                      # noqa: E402
import baton_netlist as net                                          # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# The fixture's band diode and always-on units follow baton_coarse_dac.
BAND_OFFSET    = net.BASE_UNITS
BAND_DIODE     = 7
BAND_CODES     = 512
FINE_CODES     = 1024
STEP_LIMIT_PCT = 0.006
SPAN_LIMIT_PCT = 4.6
ALPHA_SPREAD   = 0.03
PERIODS        = 8
SEARCH_PERIODS = 3
SEARCH_SETTLE  = 5e-9
PROP_PERIODS   = 32
CHECK_CODE     = 33
CHECK_PINS     = ("fine_th_n0", "fine_th_n1", "fine_next_n0", "fine_next_n1",
                  "fine_lsb0", "fine_lsb_n0", "fine_lsb1", "fine_lsb_n1")
RUN            = "finedac bench"

# The fixture takes the coarse DAC's unit current at each corner, so that band
# codes land where the loop will find them.
UNIT_CURRENT = {"typical": 0.504e-6, "slow": 0.667e-6, "fast": 0.380e-6}
PROCESS_UNIT = {"tt": 0.504e-6, "ss": 0.667e-6, "ff": 0.380e-6}

# target, search codes, search stop, step, settle
# The settle time covers vband_p, whose gates take about 5 ns to recover from
# the start-up kick at the slow corner.
BANDS = {
    "800": (800e6, (150, 350), "15n", "25p", 15e-9),
    "400": (400e6, (20, 120),  "24n", "50p", 20e-9),
}
PROP_BAND = "800"

# Hand-over run at the 800 MHz band, nominal circuit only: code and start time
# of each hold. The first change follows the fit window of the reference period.
REFERENCE_S     = 20e-9
HANDOVER_STEP   = 20e-12
HANDOVER_EDGE   = 100e-12
HANDOVER_FIT    = (30e-9, 60e-9)
HANDOVER_STOP   = 410e-9
HANDOVER_CYCLES = 4
HANDOVER_KINDS  = {
    "up":     (60e-9,  [(60e-9, 512)]),
    "down":   (160e-9, [(160e-9, 511)]),
    "toggle": (260e-9, [(260e-9 + k * REFERENCE_S, 514 if k % 2 == 0 else 510) for k in range(4)]),
}
HANDOVER_START  = 511

# The static deck keeps only the vectors that it reads.
SAVED = ("half", "vring", "dump", "vfix#branch", "vdd_core#branch") + CHECK_PINS

# The dump node's offset from vring is read at code 512, where every divider
# branch is dumped, as at the hand-overs of the transient run.
OFFSET_CODE    = 512
TRIM_DEVICE    = "xamp_ref"
TRIM_NODE      = "amp_trim"

# In its HSPICE mode (ngbehavior=hsa, as the sign-off tool starts it) ngspice
# solves every point of a dc sweep from scratch, about 27 Newton iterations a
# point, where otherwise each point starts from the last, which gives the same
# curve (within 1e-4 LSB) in a quarter of the CPU. The sweeps leave the mode and
# return to it. ngspice reads ngbehavior again whenever it reads a file, so the
# deck sources this empty command script after setting it.
MODE_SCRIPT = "ngbehavior.cmd"


# ------------------------------------------------------------------------------
# Netlist handling
# ------------------------------------------------------------------------------
def core_ports():
    return ["vdd", "vss"] + net.core_ports().split()


def control_pins():
    return [pin for pin in core_ports() if pin not in ("vdd", "vss", "vband_p", "ring_out")]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_body(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            body.append(line)
        elif inside:
            body.append(line)
            if head == ".ends":
                return body
    raise bench.BenchError(f"subcircuit {name} not found")


def count_devices(text, name="baton_dco_core"):
    """Kit device instances of a subcircuit; cw_ wire loads are not devices."""
    count = 0
    for line in subckt_body(text, name)[1:-1]:
        words = line.split()
        if words[0][0] in "*$" or words[0].lower().startswith("cw_"):
            continue
        if words[0][0].lower() in "xmrcd":
            count += 1
    return count


def probe_copy(text, trim_mv=None):
    """Copy of baton_dco_core with vring and dump brought out as last ports.

    With trim_mv, the dump amplifier's reference input sits that far above
    vring, which moves the dump node by the same amount.
    """
    body = subckt_body(text, "baton_dco_core")
    if body[0].split()[2:] != core_ports():
        raise bench.BenchError("baton_dco_core ports differ from the interface")
    for node in ("vring", "dump"):
        if not any(re.search(rf"\b{node}\b", line) for line in body[1:]):
            raise bench.BenchError(f"baton_dco_core has no {node} node")
    if trim_mv is not None:
        body = trimmed(body, trim_mv)
    header = ".subckt baton_dco_core_probe " + " ".join(core_ports() + ["vring", "dump"])
    return "\n".join(wrap(line) for line in [header] + body[1:]) + "\n"


def trimmed(body, trim_mv):
    """Subcircuit lines with a source in series with the amplifier's vring input."""
    found = [n for n, line in enumerate(body) if line.split()[0].lower() == TRIM_DEVICE]
    if len(found) != 1:
        raise bench.BenchError(f"baton_dco_core has {len(found)} instances {TRIM_DEVICE}, not one")
    words = body[found[0]].split()
    if words[2] != "vring":
        raise bench.BenchError(f"{TRIM_DEVICE} has its gate on {words[2]}, not on vring")
    words[2] = TRIM_NODE
    source = f"vdump_trim {TRIM_NODE} vring dc {trim_mv / 1e3:.6g}"
    return body[:found[0]] + [" ".join(words), source] + body[found[0] + 1:]


def wrap(line, width=100):
    if len(line) <= width or line.lstrip().startswith("*"):
        return line
    rows, row = [], ""
    for word in line.split():
        if row and len(row) + len(word) + 1 > width:
            rows.append(row)
            row = "+"
        row = (row + " " + word) if row else word
    rows.append(row)
    return "\n".join(rows)


def band_current(code, unit):
    return (BAND_OFFSET + code) * unit


# ------------------------------------------------------------------------------
# Fine pin decoder
# ------------------------------------------------------------------------------
def pin_rule(pin):
    """Decoding of one fine pin from the code, shared by the deck and its tests."""
    index = int(re.sub(r"\D", "", pin))
    if pin.startswith("fine_th_n"):
        return ("below", 32 * (index + 1))
    if pin.startswith("fine_next_n"):
        return ("outside", 32 * index, 32 * (index + 1))
    if pin.startswith("fine_lsb_n"):
        return ("bit", index, 0)
    if pin.startswith("fine_lsb"):
        return ("bit", index, 1)
    raise bench.BenchError(f"no rule for pin {pin}")


def rule_level(rule, code):
    """The rule evaluated as ngspice evaluates its expression."""
    x = code + 0.25
    if rule[0] == "below":
        return 1 if x < rule[1] else 0
    if rule[0] == "outside":
        return 0 if rule[1] <= x < rule[2] else 1
    bit = math.floor(x / 2 ** rule[1]) - 2 * math.floor(x / 2 ** (rule[1] + 1))
    return bit if rule[2] else 1 - bit


def rule_expression(rule, vdd):
    x = "(v(code)+0.25)"
    if rule[0] == "below":
        return f"{x} < {rule[1]} ? {vdd:g} : 0"
    if rule[0] == "outside":
        return f"({x} >= {rule[1]} && {x} < {rule[2]}) ? 0 : {vdd:g}"
    bit = f"(floor({x}/{2 ** rule[1]}) - 2*floor({x}/{2 ** (rule[1] + 1)}))"
    return f"{vdd:g}*{bit}" if rule[2] else f"{vdd:g}*(1 - {bit})"


# ------------------------------------------------------------------------------
# Static deck
# ------------------------------------------------------------------------------
def fixture(vdd, band_amps):
    """Supplies, band diode and ring start shared by both decks."""
    return [
        f"vdd_core vdd 0 {vdd:g}",
        f"vdd_fixture vdd_fixture 0 {vdd:g}",
        f"iband vband_p 0 dc {band_amps:.6g}",
        "xdiode vband_p vband_p vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8 w=4 l=0.5 "
        f"ad=1.16 as=1.16 pd=8.58 ps=8.58 m={BAND_DIODE} mult={BAND_DIODE}",
        "cw_fixture vband_p 0 30f",
        "ikick 0 ring_out pulse(0 50u 0.3n 50p 50p 0.2n 1)",
        "bhalf half 0 v=v(ring_out)-0.5*v(vring)",
    ]


def static_deck(setup, unit, probe, control):
    vdd = setup.vdd
    lines = [setup.preamble("* BATON fine DAC static curve"), f".include {probe}",
             *fixture(vdd, band_current(256, unit)),
             "rfix vring vring_fixture 1e12",
             "vfix vring_fixture 0 dc 0.8",
             "* vring held for each operating point, released before the ring starts",
             "vfix_gate fix_gate 0 pwl(0 1 0.2n 1 0.25n 0)",
             "sfix vring vring_fixture fix_gate 0 hold_switch",
             ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e13",
             "rhold ring_out ring_hold 1e12",
             "vhold ring_hold 0 dc 0.8",
             "vcode code 0 dc 512",
             f"bp_bb_n bb_n 0 v={vdd:g}-v(bb)",
             "vp_bb bb 0 dc 0"]

    # fine pins decode the swept code, so one dc sweep walks every code
    for pin in net.fine_pins():
        lines.append(f"bp_{pin} {pin} 0 v={rule_expression(pin_rule(pin), vdd)}")
    for pin in net.pgain_pins():
        lines.append(f"vp_{pin} {pin} 0 dc {vdd:g}")
    lines.append(wrap("xdut vdd 0 vband_p " + " ".join(control_pins()) + " ring_out vring dump baton_dco_core_probe"))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set numdgt=12",
              "save " + " ".join(SAVED), *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def plain_mode(script):
    """Control lines that leave ngspice's HSPICE mode, if it is on, for the dc sweeps."""
    return ["if $?ngbehavior", "set finedac_ngbehavior = \"$ngbehavior\"", "unset ngbehavior",
            f"source {script}", "end"]


def former_mode(script):
    """Control lines that return to the mode that plain_mode left."""
    return ["if $?finedac_ngbehavior", "set ngbehavior = \"$finedac_ngbehavior\"", "unset finedac_ngbehavior",
            f"source {script}", "end"]


def set_prop(vdd, pgain, bb):
    out = [f"alter vp_pgain_n{k} dc={0 if (pgain >> k) & 1 else vdd:g}" for k in range(net.PGAIN_BITS)]
    return out + [f"alter vp_bb dc={vdd * bb:g}"]


def tran_block(tag, stop, step, settle, periods=PERIODS):
    """One transient: period over some cycles after the settle time, mean vring."""
    # Results go to shell variables because vectors die with their plot.
    return [
        f"tran {step} {stop}",
        f"meas tran t_a when v(half)=0 rise=1 td={settle:g}",
        f"meas tran t_b when v(half)=0 rise={periods + 1} td={settle:g}",
        f"meas tran v_mean avg v(vring) from={settle:g} to={stop}",
        f"let f_now = {periods}/(t_b-t_a)",
        f"set f_{tag} = \"$&f_now\"",
        f"set v_{tag} = \"$&v_mean\"",
        f"echo \"ta_{tag} = $&t_a\"",
        f"echo \"tb_{tag} = $&t_b\"",
        f"echo \"vmean_{tag} = $&v_mean\"",
        "destroy all",
    ]


def stop_time(settle, periods, target):
    """Room for the periods at 12% below the target, after the first crossing."""
    return f"{math.ceil(1e9 * (settle + (periods + 1) * 1.12 / target)):g}n"


def band_control(name, vdd, unit, full=True):
    """Search the band code nearest the target, then alpha, span and the proportional unit.

    Without full (a mismatch sample), only what the sample rows read: the search,
    the mid point and the span, each run as in the full deck.
    """
    target, search, search_stop, step, settle = BANDS[name]
    stop = stop_time(settle, PERIODS, target)
    c = [f"* band {name}", "alter vcode dc=512"]
    for tag, code in zip(("a", "b"), search):
        c.append(f"alter iband dc={band_current(code, unit):g}")
        c += tran_block(f"{name}_{tag}", search_stop, step, SEARCH_SETTLE, SEARCH_PERIODS)
    ia, ib = band_current(search[0], unit), band_current(search[1], unit)
    c += [
        f"let slope = (ln({ib:g})-ln({ia:g}))/(ln($f_{name}_b)-ln($f_{name}_a))",
        f"let guess = exp(ln({ia:g})+(ln({target:g})-ln($f_{name}_a))*slope)/{unit:g}-{BAND_OFFSET}",
        "let code = floor(guess+0.5)",
        "if code < 0", "let code = 0", "end",
        f"if code > {BAND_CODES - 1}", f"let code = {BAND_CODES - 1}", "end",
        f"let ib_now = (code+{BAND_OFFSET})*{unit:g}",
        f"set ib_{name} = \"$&ib_now\"",
        f"echo \"code_{name} = $&code\"",
        f"echo \"iband_{name} = $&ib_now\"",
        "alter iband dc=$&ib_now",
        f"let v_guess = $v_{name}_a + ($v_{name}_b - $v_{name}_a)*(code - {search[0]})/{search[1] - search[0]}",
        "alter vfix dc=$&v_guess",
    ]

    # mid point, long at the proportional band where it is also bb low
    if name == PROP_BAND:
        prop_stop = stop_time(settle, PROP_PERIODS, target)
        c += set_prop(vdd, 1, 0)
        c += tran_block(f"{name}_mid", prop_stop, step, settle, PROP_PERIODS)
        if full:
            c += set_prop(vdd, 1, 1)
            c += tran_block(f"{name}_p1", prop_stop, step, settle, PROP_PERIODS)
        c += set_prop(vdd, 0, 0)
    else:
        c += tran_block(f"{name}_mid", stop, step, settle)

    # exponent from a current step either side
    if full:
        c += [f"let ib_dn = $ib_{name} * {1 - ALPHA_SPREAD:g}", "alter iband dc=$&ib_dn"]
        c += tran_block(f"{name}_dn", stop, step, settle)
        c += [f"let ib_up = $ib_{name} * {1 + ALPHA_SPREAD:g}", "alter iband dc=$&ib_up"]
        c += tran_block(f"{name}_up", stop, step, settle)

    # span
    c += [f"alter iband dc=$ib_{name}", "alter vcode dc=0"]
    c += tran_block(f"{name}_f0", stop, step, settle)
    c += [f"alter vcode dc={FINE_CODES - 1}"]
    c += tran_block(f"{name}_f1023", stop, step, settle)
    c += ["alter vcode dc=512"]
    return c


def sweep_control(name, vdd, folder):
    """Every fine code by one dc sweep with vring held, then the proportional unit."""
    # A fine step is 5e-5 of the vring current, far below the default reltol.
    # ring_out is held at vring so that the ring rests in one state, because a
    # ring left at its metastable point adds operating-point noise to i(vfix).
    c = [f"* sweep {name}", *plain_mode(folder / MODE_SCRIPT), "option reltol=1e-7 abstol=1e-15 vntol=1e-10",
         f"alter iband dc=$ib_{name}", "alter rfix=1e-3", "alter rhold=1e-3",
         f"alter vfix dc=$v_{name}_mid", f"alter vhold dc=$v_{name}_mid",
         f"dc vcode 0 {FINE_CODES - 1} 1",
         "let i_fix = i(vfix) - i(vfix)[0]",
         "let i_core = -i(vdd_core)",
         "let offset = v(dump) - v(vring)",
         f"wrdata {folder / ('dc_' + name + '.txt')} i_fix i_core offset",
         "destroy all"]
    c += ["alter vcode dc=512"] + set_prop(vdd, 1, 0)
    c += [f"dc vp_bb 0 {vdd:g} {vdd:g}",
          "let i_fix = i(vfix) - i(vfix)[0]",
          f"wrdata {folder / ('prop_' + name + '.txt')} i_fix",
          "destroy all"]
    c += set_prop(vdd, 0, 0)

    # decoder check at one code
    if name == PROP_BAND:
        c += [f"alter vcode dc={CHECK_CODE}", "op"]
        c += [f"echo \"pin_{pin} = $&v({pin})\"" for pin in CHECK_PINS]
        c += ["destroy all", "alter vcode dc=512"]
    c += ["alter rfix=1e12", "alter rhold=1e12", "option reltol=1e-3 abstol=1e-12 vntol=1e-6",
          *former_mode(folder / MODE_SCRIPT)]
    return c


# ------------------------------------------------------------------------------
# Static results
# ------------------------------------------------------------------------------
def transient_tags(name, full=True):
    tags = [("a", SEARCH_PERIODS), ("b", SEARCH_PERIODS)]
    if name == PROP_BAND:
        tags += [("mid", PROP_PERIODS)] + [("p1", PROP_PERIODS)] * full
    else:
        tags += [("mid", PERIODS)]
    return tags + [(tag, PERIODS) for tag in ("dn", "up") * full + ("f0", "f1023")]


def read_table(text, columns, rows, label):
    """Rows of a wrdata table with a single scale column; a wrong shape fails."""
    table = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise bench.BenchError(f"garbled {label} row: {line.strip()}") from None
        if len(values) != columns + 1 or any(math.isnan(value) for value in values):
            raise bench.BenchError(f"{label} row has the wrong shape: {line.strip()}")
        table.append(values)
    if len(table) != rows:
        raise bench.BenchError(f"{label} has {len(table)} rows, expected {rows}")
    return table


def parse_static(figures, bands, tables, full=True):
    """Band records from the printed figures and the sweep tables; anything missing fails."""
    results = {}
    for name in bands:
        band = {}
        for tag, periods in transient_tags(name, full):
            key = f"{name}_{tag}"
            start, end = figures.get(f"ta_{key}"), figures.get(f"tb_{key}")
            if start is None or end is None or not start > 0 or not end > start:
                raise bench.BenchError(f"transient {key} gave no frequency")
            band["f_" + tag] = periods / (end - start)
            band["v_" + tag] = bench.printed(figures, f"vmean_{key}")
        band["code"] = int(round(bench.printed(figures, f"code_{name}")))
        band["band_current"] = bench.printed(figures, f"iband_{name}")
        sweep = read_table(tables.get("dc_" + name, ""), 3, FINE_CODES, f"sweep {name}")
        if [int(round(row[0])) for row in sweep] != list(range(FINE_CODES)):
            raise bench.BenchError(f"sweep {name} does not walk every code")
        band["fixture_current"] = [row[1] for row in sweep]
        band["supply_current"] = sweep[FINE_CODES // 2][2]
        band["dump_offset"] = [row[3] for row in sweep]
        prop = read_table(tables.get("prop_" + name, ""), 1, 2, f"proportional {name}")
        band["prop"] = [0.0, prop[0][1], prop[1][1]]
        results[name] = band
    if PROP_BAND in bands:
        check_pins([figures.get(f"pin_{pin}") for pin in CHECK_PINS])
    return results


def check_pins(values):
    levels = net.fine_levels(CHECK_CODE)
    if any(value is None or not math.isfinite(value) for value in values):
        raise bench.BenchError("decoder check gave no pin levels")
    top = max(values)
    for pin, value in zip(CHECK_PINS, values):
        if abs(value - top * levels[pin]) > 1e-3:
            raise bench.BenchError(f"decoder gives {pin} = {value:g} at code {CHECK_CODE}")


def band_figures(band):
    """Fine steps as % of frequency, shaped by the dc sweep and scaled to the span.

    alpha and span_dc_pct need the current steps either side, which a mismatch
    sample does not run.
    """
    total = band["supply_current"]
    if total <= 0:
        raise bench.BenchError(f"non-physical total current {total:g}")

    # The sweep holds vring, and the ring source loses current as vring rises,
    # so the frequency span and not alpha converts current steps to frequency.
    current = list(band["fixture_current"])
    span = 100.0 * (band["f_f1023"] - band["f_f0"]) / band["f_mid"]
    if current[-1] <= current[0] or span <= 0:
        raise bench.BenchError("fine DAC span has the wrong sign")
    steps = [b - a for a, b in zip(current, current[1:])]
    scale = span / (current[-1] - current[0])
    lsb = (current[-1] - current[0]) / (FINE_CODES - 1)
    prop_dc = band["prop"][2] - band["prop"][1]
    figures = {
        "step_min_pct": min(steps) * scale,
        "step_max_pct": max(steps) * scale,
        "lsb_pct": lsb * scale,
        "span_pct": span,
        "prop_dc_pct": prop_dc * scale,
        "prop_dc_lsb": prop_dc / lsb,
        "f_mid_mhz": band["f_mid"] / 1e6,
        "vring_v": band["v_mid"],
        "code": band["code"],
        "total_ma": total * 1e3,
        "dump_offset_mv": 1e3 * band["dump_offset"][OFFSET_CODE],
        "dump_offset_range_mv": 1e3 * max(band["dump_offset"], key=abs),
    }

    if "f_up" in band:
        alpha = math.log(band["f_up"] / band["f_dn"]) / math.log((1 + ALPHA_SPREAD) / (1 - ALPHA_SPREAD))
        if alpha <= 0:
            raise bench.BenchError(f"non-physical alpha {alpha:g}")
        figures["alpha"] = alpha
        figures["span_dc_pct"] = 100.0 * alpha * (current[-1] - current[0]) / total

    # proportional unit from the frequency with bb toggled, in LSBs of the span
    if "f_p1" in band:
        step = 100.0 * (band["f_p1"] - band["f_mid"]) / band["f_mid"]
        figures["prop_step_pct"] = step
        figures["prop_lsb"] = step * (FINE_CODES - 1) / span
    return figures


def worst(figures):
    """Fine rows as the worst over the bands."""
    return {
        "step_min_pct": min(f["step_min_pct"] for f in figures),
        "step_max_pct": max(f["step_max_pct"] for f in figures),
        "span_pct": min(f["span_pct"] for f in figures),
        "dump_offset_range_mv": max((f["dump_offset_range_mv"] for f in figures), key=abs),
    }


def code_ratios(band, codes):
    """Frequency at each code over the frequency at the first, from the scaled static curve."""
    current = band["fixture_current"]
    scale = (band["f_f1023"] - band["f_f0"]) / band["f_mid"] / (current[-1] - current[0])
    base = 1 + (current[codes[0]] - current[512]) * scale
    return {code: (1 + (current[code] - current[512]) * scale) / base for code in codes}


# ------------------------------------------------------------------------------
# Hand-over deck
# ------------------------------------------------------------------------------
def schedule():
    """Every hold of the hand-over run as (start time, code), in time order."""
    holds = [(0.0, HANDOVER_START)]
    for _, changes in HANDOVER_KINDS.values():
        holds += changes
    times = [time for time, _ in holds]
    if times != sorted(times) or len(set(times)) != len(times):
        raise bench.BenchError("hand-over holds overlap")
    return holds


def driver_expression(levels, holds, vdd, edge=HANDOVER_EDGE):
    """Smooth input of the kit inverter that drives one pin through the holds."""
    # The inverter input is the complement of the pin. Steps are tanh edges with
    # no corners, because a pwl corner at a switching time stalled the time step.
    terms = [f"{vdd * (1 - levels[0]):g}"]
    for (time, _), before, after in zip(holds[1:], levels, levels[1:]):
        if after != before:
            terms.append(f"{vdd * (before - after) / 2:g}*(1+tanh((time-{time:.6g})/{edge / 4:g}))")
    return " + ".join(terms)


def handover_deck(setup, probe, band_amps, vring_volts, trace):
    vdd = setup.vdd
    holds = schedule()
    levels = [net.fine_levels(code) for _, code in holds]
    lines = [setup.preamble("* BATON fine DAC hand-over"), f".include {probe}", *fixture(vdd, band_amps),
             f"vdd_logic vdd_logic 0 {vdd:g}",
             "* vring held at its running level for the operating point, released before the ring starts",
             f"vhold_set hold_set 0 dc {vring_volts:.6g}",
             "vhold_gate hold_gate 0 pwl(0 1 0.2n 1 0.25n 0)",
             "shold vring hold_set hold_gate 0 hold_switch",
             ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e13"]
    for pin in net.fine_pins():
        pin_levels = [level[pin] for level in levels]
        if len(set(pin_levels)) == 1:
            lines.append(f"vp_{pin} {pin} 0 dc {vdd * pin_levels[0]:g}")
        else:
            lines.append(f"bp_{pin} {pin}_in 0 v={driver_expression(pin_levels, holds, vdd)}")
            lines.append(f"xdrive_{pin} {pin}_in 0 0 vdd_logic vdd_logic {pin} sky130_fd_sc_hd__inv_1")
    for pin in net.pgain_pins():
        lines.append(f"vp_{pin} {pin} 0 dc {vdd:g}")
    lines += ["vp_bb bb 0 dc 0", f"vp_bb_n bb_n 0 dc {vdd:g}",
              wrap("xdut vdd 0 vband_p " + " ".join(control_pins()) + " ring_out vring dump baton_dco_core_probe")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save half",
              f"tran {HANDOVER_STEP:g} {HANDOVER_STOP:g} 0 {HANDOVER_STEP:g}",
              f"wrdata {trace} v(half)",
              "destroy all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Hand-over measurement
# ------------------------------------------------------------------------------
def excess_phase(edges, holds, ratios, fit=HANDOVER_FIT):
    """Time by which each rising edge leads the ideal DCO, in seconds.

    The ideal DCO keeps the period fitted over the fit window and then steps its
    frequency by the static ratio of each new code at the start of its hold.
    """
    edges = [float(edge) for edge in edges]
    if len(edges) < 4 or any(not math.isfinite(edge) for edge in edges):
        raise bench.BenchError("hand-over trace has too few or non-finite edges")
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise bench.BenchError("hand-over edges are not in time order")
    index = [n for n, edge in enumerate(edges) if fit[0] <= edge <= fit[1]]
    if len(index) < 8:
        raise bench.BenchError(f"{len(index)} edges in the fit window, at least 8 needed")
    if holds[0][0] != 0 or any(fit[1] > time for time, _ in holds[1:]):
        raise bench.BenchError("the fit window must end before the first change")
    missing = [code for _, code in holds if code not in ratios]
    if missing:
        raise bench.BenchError(f"no static ratio for code {missing[0]}")

    # least-squares line of edge time against index over the fit window
    count = len(index)
    mean_n = sum(index) / count
    mean_t = sum(edges[n] for n in index) / count
    period = (sum((n - mean_n) * (edges[n] - mean_t) for n in index)
              / sum((n - mean_n) ** 2 for n in index))
    if not period > 0:
        raise bench.BenchError("hand-over fit gave no period")
    start = mean_t - mean_n * period

    def ideal_cycles(time):
        cycles, last, scale = (0.0 - start) / period, 0.0, ratios[holds[0][1]]
        for hold_time, code in holds[1:]:
            if time <= hold_time:
                break
            cycles += (hold_time - last) * scale / period
            last, scale = hold_time, ratios[code]
        return cycles + (time - last) * scale / period

    return [(n - ideal_cycles(edge)) * period for n, edge in enumerate(edges)]


def kind_excess(edges, excess, change, last_change, cycles=HANDOVER_CYCLES, reference=REFERENCE_S):
    """Largest excess after a change, relative to the excess just before it, in seconds.

    It is sampled at the last edge before each reference edge, from the change
    until the given number of reference cycles after the last change of the kind.
    """
    before = [value for edge, value in zip(edges, excess) if change - reference / 2 <= edge < change]
    if not before:
        raise bench.BenchError(f"no edge in the reference cycle before the change at {change:g} s")
    base = sum(before) / len(before)
    samples = []
    k = 1
    while change + k * reference <= last_change + cycles * reference + 1e-15:
        when = change + k * reference
        if edges[-1] < when:
            raise bench.BenchError(f"hand-over trace ends before {when:g} s")
        last = max(n for n, edge in enumerate(edges) if edge < when)
        samples.append(excess[last] - base)
        k += 1
    if not samples:
        raise bench.BenchError("no reference cycle sampled after the change")
    return max(samples, key=abs)


def handover(edges, ratios):
    """Signed excess of each kind and the worst absolute value, in ps."""
    holds = schedule()
    excess = excess_phase(edges, holds, ratios)
    result = {}
    for kind, (change, changes) in HANDOVER_KINDS.items():
        result[kind] = 1e12 * kind_excess(edges, excess, change, changes[-1][0])
    result["worst"] = worst_handover(result)
    return result


def worst_handover(kinds):
    values = [value for kind, value in kinds.items() if kind != "worst"]
    if not values or any(not math.isfinite(value) for value in values):
        raise bench.BenchError("hand-over gave no excess")
    return max(abs(value) for value in values)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def unit_current(setup):
    if setup.corner in UNIT_CURRENT:
        return UNIT_CURRENT[setup.corner]
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in PROCESS_UNIT:
        raise bench.BenchError(f"no unit current for process {process!r}")
    return PROCESS_UNIT[process]


def nominal(setup):
    return setup.seed in (None, "", "0")


def trim_option(argv):
    """The --dump-trim-mv value, or None; a characterisation option, never used in sign-off."""
    if "--dump-trim-mv" not in argv:
        return None
    at = argv.index("--dump-trim-mv")
    try:
        return float(argv[at + 1])
    except (IndexError, ValueError):
        raise bench.BenchError("--dump-trim-mv needs a value in mV") from None


def main(argv):
    setup = bench.Setup("finedac")
    run = f"{setup.source}, {RUN}"
    trim_mv = trim_option(argv)
    if not nominal(setup) and "SIGNOFF_HEADER" not in os.environ:
        setup.header = bench.sample_header(setup)
    unit = unit_current(setup)
    text = setup.netlist.read_text()
    devices = count_devices(text)
    probe = setup.dir / "baton_dco_core_probe.sp"
    probe.write_text(probe_copy(text, trim_mv))
    bands = ("800",) if "--800-only" in argv else ("800", "400")
    (setup.dir / MODE_SCRIPT).write_text("*ng_script\n* sourced by finedac.sp so that ngspice reads ngbehavior again\n")

    # Static curve. A mismatch sample runs what its rows read (steps and span);
    # alpha and the proportional unit are figures of the nominal circuit.
    full = nominal(setup)
    control = []
    for name in bands:
        control += band_control(name, setup.vdd, unit, full)
        control += sweep_control(name, setup.vdd, setup.dir)
    for name in bands:
        for kind in ("dc", "prop"):
            (setup.dir / f"{kind}_{name}.txt").unlink(missing_ok=True)
    _, printed, _ = bench.run_deck(setup, "finedac", static_deck(setup, unit, probe, control))
    tables = {}
    for name in bands:
        for kind in ("dc", "prop"):
            path = setup.dir / f"{kind}_{name}.txt"
            tables[f"{kind}_{name}"] = path.read_text() if path.exists() else ""
    results = parse_static(printed, bands, tables, full)
    figures = [band_figures(results[name]) for name in bands]
    rows = worst(figures)

    bench.report("step_min_pct", rows["step_min_pct"], "%", run + ", DC sweep")
    bench.report("step_max_pct", rows["step_max_pct"], "%", run + ", DC sweep")
    bench.report("span_pct", rows["span_pct"], "%", run + ", transient")
    bench.report("lsb_pct", figures[0]["lsb_pct"], "%", run)
    if "alpha" in figures[0]:
        bench.report("alpha", figures[0]["alpha"], "", run)
    bench.report("step_max_margin_pct", STEP_LIMIT_PCT - rows["step_max_pct"], "%", run)
    bench.report("span_margin_pct", rows["span_pct"] - SPAN_LIMIT_PCT, "%", run)
    bench.report("devices", devices, "", "baton_dco_core netlist")
    bench.report("dump_offset_mv", figures[0]["dump_offset_mv"], "mV", run + f", DC sweep, code {OFFSET_CODE}")
    bench.report("dump_offset_range_mv", rows["dump_offset_range_mv"], "mV", run + ", DC sweep, largest over the codes")
    if trim_mv is not None:
        bench.report("dump_trim_mv", trim_mv, "mV", "amplifier input shifted for a sensitivity run")
    for fig in figures:
        if "prop_step_pct" in fig:
            bench.report("prop_step_pct", fig["prop_step_pct"], "%", run + ", transient")
            bench.report("prop_lsb", fig["prop_lsb"], "LSB", run + ", transient")
    for name, fig in zip(bands, figures):
        for key in ("code", "f_mid_mhz", "alpha", "vring_v", "total_ma", "lsb_pct", "span_pct", "span_dc_pct",
                    "step_min_pct", "step_max_pct", "prop_dc_pct", "prop_dc_lsb", "dump_offset_mv"):
            if key in fig:
                bench.report(f"{key}_{name}", fig[key])

    # Hand-over transient at the 800 MHz band, on the nominal circuit only,
    # because the kick comes from charge and not from matching.
    if nominal(setup) and PROP_BAND in bands:
        band = results[PROP_BAND]
        codes = [HANDOVER_START] + sorted({code for _, code in schedule()} - {HANDOVER_START})
        ratios = code_ratios(band, codes)
        trace = setup.dir / "handover.txt"
        trace.unlink(missing_ok=True)
        bench.run_deck(setup, "handover", handover_deck(setup, probe, band["band_current"], band["v_mid"], trace))
        try:
            time, data = measure.read_wrdata(trace, ["v(half)"])
            edges = measure.crossings(time, data["v(half)"], 0.0, "rise")
        except measure.MeasureError as error:
            raise bench.BenchError(str(error)) from None
        kinds = handover(list(edges), ratios)
        for kind in HANDOVER_KINDS:
            bench.report(f"handover_{kind}_ps", kinds[kind], "ps", run + ", transient, nominal circuit")
        bench.report("handover_ps", kinds["worst"], "ps", run + ", transient, nominal circuit")
    else:
        sys.stderr.write("  hand-over: not run, because it runs on the nominal circuit only\n")
    bench.report("cpu_s", bench.child_cpu(), "s", run)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (bench.BenchError, OSError, ValueError, ZeroDivisionError) as error:
        bench.fail(str(error))
