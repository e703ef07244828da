#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# finedac.py  Fine DAC steps, span and exponent
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Fixture and limits
# ------------------------------------------------------------------------------
KIT_LIB        = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
ROOT           = Path(__file__).resolve().parent.parent
BAND_OFFSET    = 80
BAND_CODES     = 512
FINE_CODES     = 1024
STEP_LIMIT_PCT = 0.006
SPAN_LIMIT_PCT = 4.6
ALPHA_SPREAD   = 0.03
PERIODS        = 8
SEARCH_PERIODS = 3
SEARCH_SETTLE  = 5e-9
PROP_PERIODS   = 32

# Unit current is the coarse DAC's own at each corner, so that band codes land
# where the loop will find them.
CORNERS = {
    "typical": ("tt", 1.80, 27,  0.504e-6),
    "slow":    ("ss", 1.71, 125, 0.667e-6),
    "fast":    ("ff", 1.89, -40, 0.380e-6),
}

# target, search codes, search stop, step, settle
# The settle time covers vband_p, whose cell and proportional gates take about
# 5 ns to recover from the start-up kick at the slow corner.
BANDS = {
    "800": (800e6, (150, 350), "15n", "25p", 15e-9),
    "400": (400e6, (20, 120),  "24n", "50p", 20e-9),
}
PROP_BAND = "800"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Ports and codes
# ------------------------------------------------------------------------------
def core_ports():
    return (["vdd", "vss", "vband_p"]
            + ["fine_th_n%d" % i for i in range(31)]
            + ["fine_next_n%d" % i for i in range(32)]
            + ["fine_lsb%d" % k for k in range(5)]
            + ["fine_lsb_n%d" % k for k in range(5)]
            + ["pgain_n%d" % k for k in range(5)]
            + ["bb", "bb_n", "ring_out"])


def control_pins():
    return [p for p in core_ports() if p not in ("vdd", "vss", "vband_p", "ring_out")]


def fine_pins():
    return [p for p in control_pins() if p.startswith("fine_")]


def pin_levels(fine, pgain=0, bb=0):
    """Logic level (0 or 1) of every control pin for a fine code."""
    if not 0 <= fine < FINE_CODES:
        raise BenchError("fine code %r out of range" % fine)
    cell, fraction = fine >> 5, fine & 31
    levels = {}
    for i in range(31):
        levels["fine_th_n%d" % i] = 0 if i < cell else 1
    for i in range(32):
        levels["fine_next_n%d" % i] = 0 if i == cell else 1
    for k in range(5):
        bit = (fraction >> k) & 1
        levels["fine_lsb%d" % k] = bit
        levels["fine_lsb_n%d" % k] = 1 - bit
        levels["pgain_n%d" % k] = 0 if (pgain >> k) & 1 else 1
    levels["bb"] = bb
    levels["bb_n"] = 1 - bb
    return levels


def pin_rule(pin):
    """Decoding of one fine pin from the code, shared by the deck and the self-test."""
    index = int(re.sub(r"\D", "", pin))
    if pin.startswith("fine_th_n"):
        return ("below", 32 * (index + 1))
    if pin.startswith("fine_next_n"):
        return ("outside", 32 * index, 32 * (index + 1))
    if pin.startswith("fine_lsb_n"):
        return ("bit", index, 0)
    if pin.startswith("fine_lsb"):
        return ("bit", index, 1)
    raise BenchError("no rule for pin %s" % pin)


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
        return "%s < %d ? %g : 0" % (x, rule[1], vdd)
    if rule[0] == "outside":
        return "(%s >= %d && %s < %d) ? 0 : %g" % (x, rule[1], x, rule[2], vdd)
    bit = "(floor(%s/%d) - 2*floor(%s/%d))" % (x, 2 ** rule[1], x, 2 ** (rule[1] + 1))
    return "%g*%s" % (vdd, bit) if rule[2] else "%g*(1 - %s)" % (vdd, bit)


def band_current(code, unit):
    return (BAND_OFFSET + code) * unit


# ------------------------------------------------------------------------------
# Netlist handling
# ------------------------------------------------------------------------------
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
    raise BenchError("subcircuit %s not found" % name)


def count_devices(text, name="baton_dco_core"):
    """Kit device instances of a subcircuit; cw_ wire loads are not devices."""
    count = 0
    for line in subckt_body(text, name)[1:-1]:
        words = line.split()
        if words[0][0] in "*$":
            continue
        if words[0].lower().startswith("cw_"):
            continue
        if words[0][0].lower() in "xmrcd":
            count += 1
    return count


def probe_copy(text):
    """Copy of baton_dco_core with vring brought out as a last port."""
    body = subckt_body(text, "baton_dco_core")
    words = body[0].split()
    if words[2:] != core_ports():
        raise BenchError("baton_dco_core ports differ from the interface")
    if not any(re.search(r"\bvring\b", line) for line in body[1:]):
        raise BenchError("baton_dco_core has no vring node")
    header = ".subckt baton_dco_core_probe " + " ".join(core_ports() + ["vring"])
    lines = [header] + body[1:]
    return "\n".join(wrap(line) for line in lines) + "\n"


def wrap(line, width=100):
    if len(line) <= width or line.lstrip().startswith("*"):
        return line
    words, rows, row = line.split(), [], ""
    for word in words:
        if row and len(row) + len(word) + 1 > width:
            rows.append(row)
            row = "+"
        row = (row + " " + word) if row else word
    rows.append(row)
    return "\n".join(rows)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def standalone_header(corner, seed):
    process, vdd, temp, unit = CORNERS[corner]
    section = process + ("_mm" if seed else "")
    text = ".lib %s %s\n.temp %g\n" % (KIT_LIB, section, temp)
    if seed:
        text += ".options seed=%d\n" % int(seed)
    return text


def deck(setup, control):
    vdd = setup["vdd"]
    lines = ["finedac bench", setup["header"].rstrip()]
    lines += [".include %s" % path for path in setup["includes"]]
    lines += [
        ".options method=trap",
        "vdd_core vdd 0 %g" % vdd,
        "vdd_fixture vdd_fixture 0 %g" % vdd,
        "iband vband_p 0 dc %g" % band_current(256, setup["unit"]),
        "xdiode vband_p vband_p vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8 w=4 l=0.5 "
        "ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8",
        "ikick 0 ring_out pulse(0 50u 0.3n 50p 50p 0.2n 1)",
        "bhalf half 0 v=v(ring_out)-0.5*v(vring)",
        "rfix vring vring_fixture 1e12",
        "vfix vring_fixture 0 dc 0.8",
        "rhold ring_out ring_hold 1e12",
        "vhold ring_hold 0 dc 0.8",
        "vcode code 0 dc 512",
        "bp_bb_n bb_n 0 v=%g-v(bb)" % vdd,
        "vp_bb bb 0 dc 0",
    ]
    # fine pins decode the swept code, so one dc sweep walks every code
    for pin in fine_pins():
        lines.append("bp_%s %s 0 v=%s" % (pin, pin, rule_expression(pin_rule(pin), vdd)))
    for k in range(5):
        lines.append("vp_pgain_n%d pgain_n%d 0 dc %g" % (k, k, vdd))
    lines.append(wrap("xdut vdd 0 vband_p %s ring_out vring baton_dco_core_probe"
                      % " ".join(control_pins())))
    lines += [".control", "set num_threads=1", "set wr_singlescale", control.rstrip(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def set_prop(vdd, pgain, bb):
    out = ["alter vp_pgain_n%d dc=%g" % (k, 0 if (pgain >> k) & 1 else vdd) for k in range(5)]
    return out + ["alter vp_bb dc=%g" % (vdd * bb)]


def tran_block(tag, stop, step, settle, periods=PERIODS):
    """One transient: period over some cycles after the settle time, mean vring."""
    # Results go to shell variables because vectors die with their plot.
    return [
        "tran %s %s" % (step, stop),
        "meas tran t_a when v(half)=0 rise=1 td=%g" % settle,
        "meas tran t_b when v(half)=0 rise=%d td=%g" % (periods + 1, settle),
        "meas tran v_mean avg v(vring) from=%g to=%s" % (settle, stop),
        "let f_now = %d/(t_b-t_a)" % periods,
        "set f_%s = \"$&f_now\"" % tag,
        "set v_%s = \"$&v_mean\"" % tag,
        "echo \"RESULT t_%s $&t_a $&t_b $&v_mean\"" % tag,
        "destroy all",
    ]


def stop_time(settle, periods, target):
    """Room for the periods at 12% below the target, after the first crossing."""
    return "%gn" % math.ceil(1e9 * (settle + (periods + 1) * 1.12 / target))


def band_control(name, setup):
    """Search the band code nearest the target, then alpha, span and the proportional unit."""
    target, search, search_stop, step, settle = BANDS[name]
    stop = stop_time(settle, PERIODS, target)
    vdd, unit = setup["vdd"], setup["unit"]
    c = ["* band %s" % name, "alter vcode dc=512"]
    for tag, code in zip(("a", "b"), search):
        c.append("alter iband dc=%g" % band_current(code, unit))
        c += tran_block("%s_%s" % (name, tag), search_stop, step, SEARCH_SETTLE, SEARCH_PERIODS)
    ia, ib = band_current(search[0], unit), band_current(search[1], unit)
    c += [
        "let slope = (ln(%g)-ln(%g))/(ln($f_%s_b)-ln($f_%s_a))" % (ib, ia, name, name),
        "let guess = exp(ln(%g)+(ln(%g)-ln($f_%s_a))*slope)/%g-%d"
        % (ia, target, name, unit, BAND_OFFSET),
        "let code = floor(guess+0.5)",
        "if code < 0", "let code = 0", "end",
        "if code > %d" % (BAND_CODES - 1), "let code = %d" % (BAND_CODES - 1), "end",
        "let ib_now = (code+%d)*%g" % (BAND_OFFSET, unit),
        "set ib_%s = \"$&ib_now\"" % name,
        "echo \"RESULT code_%s $&code $&ib_now\"" % name,
        "alter iband dc=$&ib_now",
    ]

    # mid point, long at the proportional band where it is also bb low
    if name == PROP_BAND:
        prop_stop = stop_time(settle, PROP_PERIODS, target)
        c += set_prop(vdd, 1, 0)
        c += tran_block("%s_mid" % name, prop_stop, step, settle, PROP_PERIODS)
        c += set_prop(vdd, 1, 1)
        c += tran_block("%s_p1" % name, prop_stop, step, settle, PROP_PERIODS)
        c += set_prop(vdd, 0, 0)
    else:
        c += tran_block("%s_mid" % name, stop, step, settle)

    # exponent from a current step either side
    c += ["let ib_dn = $ib_%s * %g" % (name, 1 - ALPHA_SPREAD), "alter iband dc=$&ib_dn"]
    c += tran_block("%s_dn" % name, stop, step, settle)
    c += ["let ib_up = $ib_%s * %g" % (name, 1 + ALPHA_SPREAD), "alter iband dc=$&ib_up"]
    c += tran_block("%s_up" % name, stop, step, settle)

    # span
    c += ["alter iband dc=$ib_%s" % name, "alter vcode dc=0"]
    c += tran_block("%s_f0" % name, stop, step, settle)
    c += ["alter vcode dc=%d" % (FINE_CODES - 1)]
    c += tran_block("%s_f1023" % name, stop, step, settle)
    c += ["alter vcode dc=512"]
    return c


def sweep_control(name, setup):
    """Every fine code by one dc sweep with vring held, then the proportional unit."""
    vdd = setup["vdd"]
    table = setup["work"] / ("dc_%s.txt" % name)
    prop_table = setup["work"] / ("prop_%s.txt" % name)
    # A fine step is 5e-5 of the vring current, far below the default reltol.
    # ring_out is held at vring so that the ring rests in one state, because a
    # ring left at its metastable point adds operating-point noise to i(vfix).
    c = ["* sweep %s" % name, "option reltol=1e-7 abstol=1e-15 vntol=1e-10",
         "alter iband dc=$ib_%s" % name, "alter rfix=1e-3", "alter rhold=1e-3",
         "alter vfix dc=$v_%s_mid" % name, "alter vhold dc=$v_%s_mid" % name,
         "dc vcode 0 %d 1" % (FINE_CODES - 1),
         "let i_fix = i(vfix) - i(vfix)[0]",
         "let i_core = -i(vdd_core)",
         "wrdata %s i_fix i_core" % table,
         "destroy all"]
    c += ["alter vcode dc=512"] + set_prop(vdd, 1, 0)
    c += ["dc vp_bb 0 %g %g" % (vdd, vdd),
          "let i_fix = i(vfix) - i(vfix)[0]",
          "wrdata %s i_fix" % prop_table,
          "destroy all"]
    c += set_prop(vdd, 0, 0)

    # decoder check at one code
    if name == PROP_BAND:
        c += ["alter vcode dc=%d" % CHECK_CODE, "op",
              "echo \"PINS %s\"" % " ".join("$&v(%s)" % p for p in CHECK_PINS), "destroy all",
              "alter vcode dc=512"]
    c += ["alter rfix=1e12", "alter rhold=1e12", "option reltol=1e-3 abstol=1e-12 vntol=1e-6"]
    return c


CHECK_CODE = 33
CHECK_PINS = ("fine_th_n0", "fine_th_n1", "fine_next_n0", "fine_next_n1",
              "fine_lsb0", "fine_lsb_n0", "fine_lsb1", "fine_lsb_n1")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def transient_tags(name):
    tags = [("a", SEARCH_PERIODS), ("b", SEARCH_PERIODS)]
    if name == PROP_BAND:
        tags += [("mid", PROP_PERIODS), ("p1", PROP_PERIODS)]
    else:
        tags += [("mid", PERIODS)]
    return tags + [(tag, PERIODS) for tag in ("dn", "up", "f0", "f1023")]


def read_table(text, columns, rows, label):
    """Rows of a wrdata table with a single scale column; wrong shape fails."""
    table = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            values = [float(w) for w in line.split()]
        except ValueError:
            raise BenchError("garbled %s row: %s" % (label, line.strip()))
        if len(values) != columns + 1 or any(math.isnan(v) for v in values):
            raise BenchError("%s row has the wrong shape: %s" % (label, line.strip()))
        table.append(values)
    if len(table) != rows:
        raise BenchError("%s has %d rows, expected %d" % (label, len(table), rows))
    return table


def parse_log(text, bands, tables):
    """Collect RESULT lines and the sweep tables; any missing or garbled value fails."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("RESULT", "PINS"):
            continue
        try:
            values = [float(w) for w in words[1 if words[0] == "PINS" else 2:]]
        except ValueError:
            raise BenchError("garbled simulator line: %s" % line.strip())
        found[words[0] if words[0] == "PINS" else words[1]] = values
    results = {}
    for name in bands:
        band = {}
        for tag, periods in transient_tags(name):
            values = found.get("t_%s_%s" % (name, tag))
            if not values or len(values) != 3 or values[0] <= 0 or values[1] <= values[0]:
                raise BenchError("transient %s_%s gave no frequency" % (name, tag))
            band["f_" + tag] = periods / (values[1] - values[0])
            band["v_" + tag] = values[2]
        code = found.get("code_%s" % name)
        if not code or len(code) != 2:
            raise BenchError("band search %s gave no code" % name)
        band["code"], band["band_current"] = int(round(code[0])), code[1]
        sweep = read_table(tables.get("dc_" + name, ""), 2, FINE_CODES, "sweep %s" % name)
        if [int(round(row[0])) for row in sweep] != list(range(FINE_CODES)):
            raise BenchError("sweep %s does not walk every code" % name)
        band["fixture_current"] = [row[1] for row in sweep]
        band["supply_current"] = sweep[FINE_CODES // 2][2]
        prop = read_table(tables.get("prop_" + name, ""), 1, 2, "proportional %s" % name)
        band["prop"] = [0.0, prop[0][1], prop[1][1]]
        results[name] = band
    if PROP_BAND in bands:
        check_pins(found.get("PINS"))
    return results


def check_pins(values):
    levels = pin_levels(CHECK_CODE)
    if not values or len(values) != len(CHECK_PINS):
        raise BenchError("decoder check gave no pin levels")
    top = max(values)
    for pin, value in zip(CHECK_PINS, values):
        if abs(value - top * levels[pin]) > 1e-3:
            raise BenchError("decoder gives %s = %g at code %d" % (pin, value, CHECK_CODE))


def band_figures(band):
    """Fine steps as % of frequency, shaped by the dc sweep and scaled to the span."""
    alpha = math.log(band["f_up"] / band["f_dn"]) / math.log((1 + ALPHA_SPREAD) / (1 - ALPHA_SPREAD))
    total = band["supply_current"]
    if total <= 0 or alpha <= 0:
        raise BenchError("non-physical total current %g or alpha %g" % (total, alpha))

    # The sweep holds vring, and the ring source loses current as vring rises,
    # so the frequency span and not alpha converts current steps to frequency.
    current = list(band["fixture_current"])
    span = 100.0 * (band["f_f1023"] - band["f_f0"]) / band["f_mid"]
    if current[-1] <= current[0] or span <= 0:
        raise BenchError("fine DAC span has the wrong sign")
    steps = [b - a for a, b in zip(current, current[1:])]
    scale = span / (current[-1] - current[0])
    lsb = (current[-1] - current[0]) / (FINE_CODES - 1)
    prop_dc = band["prop"][2] - band["prop"][1]
    figures = {
        "alpha": alpha,
        "step_min_pct": min(steps) * scale,
        "step_max_pct": max(steps) * scale,
        "lsb_pct": lsb * scale,
        "span_pct": span,
        "span_dc_pct": 100.0 * alpha * (current[-1] - current[0]) / total,
        "prop_dc_pct": prop_dc * scale,
        "prop_dc_lsb": prop_dc / lsb,
        "f_mid_mhz": band["f_mid"] / 1e6,
        "vring_v": band["v_mid"],
        "code": band["code"],
        "total_ma": total * 1e3,
    }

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
    }


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def setup_from_env():
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    if corner not in CORNERS and not os.environ.get("SIGNOFF_VDD"):
        raise BenchError("unknown corner %s" % corner)
    vdd = float(os.environ.get("SIGNOFF_VDD") or CORNERS[corner][1])
    if corner in CORNERS:
        unit = CORNERS[corner][3]
    else:
        process = os.environ.get("SIGNOFF_PROCESS", "")
        units = {entry[0]: entry[3] for entry in CORNERS.values()}
        if process not in units:
            raise BenchError("no unit current for process %r" % process)
        unit = units[process]
    seed = os.environ.get("SIGNOFF_SEED", "")
    work = Path(os.environ.get("SIGNOFF_DIR") or "/tmp/finedac")
    work.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        header = ".include %s\n" % os.environ["SIGNOFF_HEADER"]
    else:
        header = standalone_header(corner, int(seed) if seed and seed != "0" else 0)
    if os.environ.get("SIGNOFF_NETLIST"):
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        text = netlist.read_text()
        includes = [str(netlist)]
    else:
        files = sorted((ROOT / "analog").glob("*.sp"))
        text = "\n".join(f.read_text() for f in files)
        includes = [str(f) for f in files]
    probe = work / "baton_dco_core_probe.sp"
    probe.write_text(probe_copy(text))
    return {"vdd": vdd, "unit": unit, "header": header, "includes": includes + [str(probe)],
            "work": work, "devices": count_devices(text)}


def run(bands=("800", "400")):
    setup = setup_from_env()
    control = []
    for name in bands:
        control += band_control(name, setup)
        control += sweep_control(name, setup)
    tables = {}
    for name in bands:
        for kind in ("dc", "prop"):
            path = setup["work"] / ("%s_%s.txt" % (kind, name))
            if path.exists():
                path.unlink()
    path = setup["work"] / "finedac.sp"
    path.write_text(deck(setup, "\n".join(control)))
    proc = subprocess.run(["ngspice", "-b", str(path)], cwd=setup["work"],
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (setup["work"] / "finedac.log").write_text(log)
    if proc.returncode != 0:
        raise BenchError("ngspice exited with %d" % proc.returncode)
    if re.search(r"(?im)^\s*error|singular matrix|timestep too small|no convergence", log):
        raise BenchError("ngspice reported an error, see %s" % (setup["work"] / "finedac.log"))
    for name in bands:
        for kind in ("dc", "prop"):
            path = setup["work"] / ("%s_%s.txt" % (kind, name))
            tables["%s_%s" % (kind, name)] = path.read_text() if path.exists() else ""
    results = parse_log(log, bands, tables)
    figures = [band_figures(results[name]) for name in bands]
    rows = worst(figures)
    main = figures[0]
    out = [
        ("step_min_pct", rows["step_min_pct"]),
        ("step_max_pct", rows["step_max_pct"]),
        ("span_pct", rows["span_pct"]),
        ("lsb_pct", main["lsb_pct"]),
        ("alpha", main["alpha"]),
        ("step_max_margin_pct", STEP_LIMIT_PCT - rows["step_max_pct"]),
        ("span_margin_pct", rows["span_pct"] - SPAN_LIMIT_PCT),
        ("devices", setup["devices"]),
    ]
    for name, fig in zip(bands, figures):
        if "prop_step_pct" in fig:
            out += [("prop_step_pct", fig["prop_step_pct"]), ("prop_lsb", fig["prop_lsb"])]
    for name, fig in zip(bands, figures):
        for key in ("code", "f_mid_mhz", "alpha", "vring_v", "total_ma", "lsb_pct", "span_pct", "span_dc_pct",
                    "step_min_pct", "step_max_pct", "prop_dc_pct", "prop_dc_lsb"):
            out.append(("%s_%s" % (key, name), fig[key]))
    for key, value in out:
        print("%s = %.6g" % (key, value))


# ------------------------------------------------------------------------------
# Self-test
# ------------------------------------------------------------------------------
def synthetic_band(lsb=1e-8, total=1e-3, alpha=0.8, bump=None):
    """Band record with known answers, built the way ngspice reports it."""
    current = [i * lsb for i in range(FINE_CODES)]
    if bump:
        for i in range(bump[0], FINE_CODES):
            current[i] += bump[1]
    ratio = (1 + ALPHA_SPREAD) / (1 - ALPHA_SPREAD)
    return {
        "f_dn": 8e8, "f_up": 8e8 * ratio ** alpha, "f_mid": 8e8,
        "f_f0": 8e8, "f_f1023": 8e8 * 1.05, "v_mid": 0.8, "code": 230,
        "supply_current": total, "fixture_current": current,
        "prop": [0.0, 0.0, 5.1 * lsb],
        "f_p1": 8e8 * 1.00025,
    }


def synthetic_log():
    """Log and tables of one band as ngspice writes them."""
    lines = []
    for tag, periods in transient_tags("800"):
        frequency = 6e8 if tag in ("a", "b") else 8e8
        lines.append("RESULT t_800_%s 1e-08 %.12g 0.8" % (tag, 1e-8 + periods / frequency))
    lines.append("RESULT code_800 221 0.0001517")
    levels = pin_levels(CHECK_CODE)
    lines.append("PINS " + " ".join("%g" % (1.8 * levels[pin]) for pin in CHECK_PINS))
    dc = "\n".join(" %.8e  %.8e  %.8e" % (code, code * 1e-8, 8.5e-4) for code in range(FINE_CODES))
    prop = " 0.00000000e+00  0.00000000e+00\n 1.80000000e+00  5.10000000e-08"
    return "\n".join(lines) + "\n", {"dc_800": dc, "prop_800": prop}


def self_test():
    failures = []

    def check(name, good):
        if not good:
            failures.append(name)

    # known answer
    fig = band_figures(synthetic_band())
    check("alpha", abs(fig["alpha"] - 0.8) < 1e-9)
    check("lsb", abs(fig["lsb_pct"] - 5.0 / 1023) < 1e-12)
    check("span by alpha", abs(fig["span_dc_pct"] - 100 * 0.8 * 1023e-8 / 1e-3) < 1e-9)
    check("span", abs(fig["span_pct"] - 5.0) < 1e-9)
    check("prop dc lsb", abs(fig["prop_dc_lsb"] - 5.1) < 1e-9)
    check("prop", abs(fig["prop_step_pct"] - 0.025) < 1e-9)
    check("prop lsb", abs(fig["prop_lsb"] - 0.025 * 1023 / 5.0) < 1e-9)

    # bb swapped gives a negative unit
    band = synthetic_band()
    band["f_mid"], band["f_p1"] = band["f_p1"], band["f_mid"]
    check("prop sign", band_figures(band)["prop_step_pct"] < 0)

    # a dip must show as a negative step
    fig = band_figures(synthetic_band(bump=(512, -2e-8)))
    check("dip", abs(fig["step_min_pct"] + 5.0 / 1021) < 1e-12)

    # worst in both orders
    low = {"step_min_pct": -1, "step_max_pct": 2, "span_pct": 4}
    high = {"step_min_pct": 1, "step_max_pct": 3, "span_pct": 5}
    for pair in ((low, high), (high, low)):
        rows = worst(pair)
        check("worst order", rows == {"step_min_pct": -1, "step_max_pct": 3, "span_pct": 4})

    # codes and ports
    levels = pin_levels(33)
    check("cell", levels["fine_th_n0"] == 0 and levels["fine_th_n1"] == 1)
    check("next", levels["fine_next_n1"] == 0 and levels["fine_next_n0"] == 1)
    check("lsb", levels["fine_lsb0"] == 1 and levels["fine_lsb_n0"] == 0 and levels["fine_lsb1"] == 0)
    check("band", abs(band_current(0, 0.5e-6) - 40e-6) < 1e-12
          and abs(band_current(511, 0.5e-6) - 295.5e-6) < 1e-12)

    # decoder against the code map, every code
    wrong = [(code, pin) for code in range(FINE_CODES) for pin in fine_pins()
             if rule_level(pin_rule(pin), code) != pin_levels(code)[pin]]
    check("decoder", not wrong)
    check("decoder text", rule_expression(pin_rule("fine_th_n1"), 1.8) == "(v(code)+0.25) < 64 ? 1.8 : 0")

    # a whole log parses, then missing or garbled input fails
    log, tables = synthetic_log()
    try:
        band = parse_log(log, ["800"], tables)["800"]
        check("log frequency", abs(band["f_mid"] - 8e8) < 1 and abs(band["f_a"] - 6e8) < 1)
        check("log sweep", abs(band["fixture_current"][1023] - 1023e-8) < 1e-15)
    except BenchError as error:
        failures.append("rejected good log: %s" % error)
    bad_logs = [("", tables), (log.replace("RESULT t_800_up", "RESULT t_800_upx"), tables),
                (log.replace("RESULT t_800_a 1", "RESULT t_800_a x"), tables),
                (log.replace("PINS 0 ", "PINS 1.8 "), tables)]
    for key, text in (("dc_800", tables["dc_800"]), ("prop_800", tables["prop_800"])):
        rows = text.splitlines()
        bad_logs.append((log, dict(tables, **{key: "\n".join(rows[:-1])})))
        bad_logs.append((log, dict(tables, **{key: text.replace("0.0", "zero", 1)})))
        bad_logs.append((log, dict(tables, **{key: ""})))
    for text, tabs in bad_logs:
        try:
            parse_log(text, ["800"], tabs)
            failures.append("accepted a bad log or table")
        except BenchError:
            pass
    netlist = ".subckt baton_dco_core %s\nxa vring a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n" \
              "cw_vring vring vss 1f\n.ends\n" % " ".join(core_ports())
    check("count", count_devices(netlist) == 1)
    for bad in (netlist.replace("ring_out", "ring"), netlist.replace("vring", "vr")):
        try:
            probe_copy(bad)
            failures.append("accepted bad netlist")
        except BenchError:
            pass

    for name in failures:
        print("FAIL %s" % name)
    print("self-test %s" % ("failed" if failures else "passed"))
    return 1 if failures else 0


def main(argv):
    if "--self-test" in argv:
        return self_test()
    try:
        if "--devices" in argv:
            files = sorted((ROOT / "analog").glob("*.sp"))
            print("devices = %d" % count_devices("\n".join(f.read_text() for f in files)))
            return 0
        run(("800",) if "--800-only" in argv else ("800", "400"))
    except (BenchError, OSError, ZeroDivisionError, ValueError) as error:
        print("finedac: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
