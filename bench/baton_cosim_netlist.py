# ------------------------------------------------------------------------------
# baton_cosim_netlist.py  Logic instance and bridges for loop decks
# ------------------------------------------------------------------------------
import numpy as np

import baton_bench as bench
import baton_measure as measure
import baton_netlist as net

VVP = bench.ROOT / "build" / "rtl" / "baton_cosim.vvp"

# A bridged pin sits behind a small resistor, so that its .ic can hold it at the
# operating point; an .ic on a node that a bridge drives directly is ignored.
STATIC_OHMS = 100


# ---------------------------------------------------------------- vectors
def _inputs(presets):
    """Deck-side nodes of the logic's input vector, most significant bit first.

    presets may name ten nodes for the fine preset ("fine_nodes"), which the
    deck then drives itself, in place of the constant levels of its code.
    """
    def constant(value, bits):
        return ["hi" if (value >> bit) & 1 else "lo" for bit in reversed(range(bits))]
    fine = list(presets.get("fine_nodes") or constant(presets["fine"], 10))
    return (["div_clk"] + constant(presets["divide"], 5) + constant(presets["gear"], 2)
            + fine + constant(presets["band"], 9)
            + ["hi" if presets["manual"] else "lo", "bb_logic", "rst_src", "ref_clk"])


def _buffered():
    """Analog pin each output bit drives through a kit buffer, most significant bit first.

    band_hold falls at the loop's release, so it is never bridged and never
    among the inverted static lines.
    """
    return ["band_hold"]


def _outputs():
    """Analog pin each output bit drives through a kit inverter, most significant bit first."""
    pins = [f"band{i}" for i in reversed(range(9))]
    pins += [f"fine_th_n{i}" for i in reversed(range(31))]
    pins += [f"fine_next_n{i}" for i in reversed(range(32))]
    pins += [f"fine_lsb{k}" for k in reversed(range(5))]
    pins += [f"fine_lsb_n{k}" for k in reversed(range(5))]
    pins += [f"pgain_n{k}" for k in reversed(range(5))]
    pins += [f"p{i}" for i in reversed(range(4))] + ["s", "div_rst"]
    return pins


def lock_nodes():
    return ["locked"]


def count_nodes():
    return [f"lc{bit}" for bit in reversed(range(8))]


def flag_nodes():
    return ["lol"] + [f"fc{bit}" for bit in reversed(range(10))]


def monitor_nodes():
    return lock_nodes() + count_nodes() + flag_nodes()


# ---------------------------------------------------------------- netlist
def header(setup, vvp=None):
    """Bridge and logic models; vvp names an image of the logic other than the build's."""
    vvp = vvp or VVP
    if not vvp.is_file():
        raise bench.BenchError(f"missing {vvp}: run make build")
    return [
        ".model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)",
        f".model from_logic dac_bridge(out_low=0 out_high={setup.vdd:g} out_undef={setup.vdd / 2:g} "
        "t_rise=50p t_fall=50p input_load=1f)",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
    ]


def pin_class(pin):
    """Group of an analog pin."""
    if pin in _buffered():
        return "hold"
    for prefix, group in (("band", "band"), ("fine_th_n", "fine_th"), ("fine_next_n", "fine_next"),
                          ("fine_lsb", "fine_lsb"), ("pgain_n", "pgain")):
        if pin.startswith(prefix):
            return group
    if pin in ("p0", "p1", "p2", "p3", "s", "div_rst"):
        return "divide"
    raise bench.BenchError(f"no pin {pin!r} among the logic's outputs")


def _bridged_logic(presets, bridged=()):
    """Bridges into the logic, the logic and bridges out.

    A pin in bridged is driven by a bridge with its own kit cell's measured
    edge; every other pin gets an l_ node that its kit inverter or buffer drives
    the pin from.
    """
    unknown = set(bridged) - set(_outputs())
    if unknown:
        raise bench.BenchError(f"{sorted(unknown)[0]} is not a static line that a bridge may drive")
    inputs = _inputs(presets)
    digital_in = [f"d_{node}" for node in inputs]
    logic_nodes = ([f"l_{pin}" for pin in _buffered()] + lock_nodes() + count_nodes()
                   + [f"l_{pin}" for pin in _outputs()] + flag_nodes())
    digital_out = [f"q_{node.removeprefix('l_')}" for node in logic_nodes]
    kept = [(digital, node) for digital, node in zip(digital_out, logic_nodes)
            if node.removeprefix("l_") not in bridged]
    lines = [
        "a_in [" + " ".join(dict.fromkeys(inputs)) + "] [" + " ".join(dict.fromkeys(digital_in)) + "] to_logic",
        "a_logic [" + " ".join(digital_in) + "] [" + " ".join(digital_out) + "] logic",
        "a_out [" + " ".join(digital for digital, _ in kept) + "] [" + " ".join(node for _, node in kept)
        + "] from_logic",
    ]
    for pin in _outputs():
        if pin in bridged:
            lines += [f"a_static_{pin} [q_{pin}] [s_{pin}] static_{pin}", f"r_static_{pin} s_{pin} {pin} {STATIC_OHMS}"]
    return lines, logic_nodes


def static_models(setup, edges):
    """Inverting bridge models, one a pin, with the pin's measured kit-cell edge.

    edges maps a pin to its (rise, fall) in seconds, full swing. The bridge
    gives the pin the logic bit's complement, as the kit inverter does, so its
    rise time is the pin's fall.
    """
    return [f".model static_{pin} dac_bridge(out_low={setup.vdd:g} out_high=0 out_undef={setup.vdd / 2:g} "
            f"t_rise={fall:.4e} t_fall={rise:.4e} input_load=1f)" for pin, (rise, fall) in sorted(edges.items())]


def instance(setup, presets, bridged=(), edges=None):
    bridged = set(bridged)
    if bridged and not edges:
        raise bench.BenchError("bridged lines need the kit cell's measured edges")
    lines, _ = _bridged_logic(presets, bridged)
    pins = [pin for pin in _outputs() if pin not in bridged]
    lines = [
        f"v_hi hi 0 dc {setup.vdd:g}",
        "v_lo lo 0 dc 0",
        "xinv_en lo 0 0 vddd vddd en sky130_fd_sc_hd__inv_1",
        *(static_models(setup, {pin: edges[pin] for pin in bridged}) if bridged else []),
        *lines,
        net.inverter_drivers(zip([f"l_{pin}" for pin in pins], pins)),
        *(f"xbuf_{pin} l_{pin} 0 0 vddd vddd {pin} sky130_fd_sc_hd__buf_1" for pin in _buffered()),
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- start state
WRITTEN_AT = 10    # reference cycles after reset falls by which the preset writes are done
HELD_UNTIL = 14    # and until which the levels are read as held
POSTED_S   = 1e-9


def logic_start(setup, presets, period, release, name="preset_levels", vvp=None):
    """Level (0 or 1) of each analog pin once the logic has written its presets, and the
    pins that change level on the way there.

    The co-simulated logic posts its first outputs only after the operating point,
    where every bridge output is low, and the core's divider stack (tens of pF
    charged by one cell's current) then takes microseconds to reach the state of
    its codes. The deck is therefore solved with its pins at the levels that the
    logic drives after its preset writes, read here from a run of the logic alone,
    so that the DCO starts as after a long time at its preset. The logic still
    drives its reset codes until 7.5 reference cycles after reset falls, and
    those pins count as changed. Decks built side by side name their own logic run.
    """
    pins = _outputs()
    lines, logic_nodes = _bridged_logic(presets)
    vdd = setup.vdd
    deck = "\n".join([
        "* logic outputs after the preset writes",
        *header(setup, vvp),
        f"v_hi hi 0 dc {vdd:g}",
        "v_lo lo 0 dc 0",
        f"v_rst rst_src 0 pwl(0 {vdd:g} {release:.4e} {vdd:g} {release + 100e-12:.4e} 0)",
        f"v_ref_clk ref_clk 0 pulse(0 {vdd:g} {period / 2:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})",
        *(f"v_{node} {node} 0 dc 0" for node in ("div_clk", "bb_logic")),
        *lines,
        *(f"r_{node} {node} 0 1meg" for node in logic_nodes),
        ".control",
        f"tran 1n {release + HELD_UNTIL * period:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(f"v(l_{pin})" for pin in pins),
        ".endc",
        ".end",
    ])
    bench.run_deck(setup, name, deck, minutes=2)
    time_s, waves = measure.read_wrdata(setup.dir / f"{name}.txt", [f"v(l_{pin})" for pin in pins])
    if time_s[-1] < (release + HELD_UNTIL * period) * (1 - 1e-6):
        raise bench.BenchError(f"the logic run ended at {time_s[-1]:g} s")
    written = time_s >= release + WRITTEN_AT * period
    posted = time_s >= POSTED_S
    levels, changed = {}, set()
    for pin in pins:
        level = waves[f"v(l_{pin})"] / vdd
        held = level[written]
        if not (held.max() < 0.05 or held.min() > 0.95):
            raise bench.BenchError(f"the logic does not hold l_{pin} steady after its preset writes")
        levels[pin] = 0 if held[-1] > 0.5 else 1      # each pin is the kit inverter's output
        high = level[posted] > 0.5
        if high.any() and not high.all():
            changed.add(pin)
    expected = {**net.band_levels(presets["band"]), **net.fine_levels(presets["fine"])}
    wrong = [pin for pin, level in expected.items() if levels[pin] != level]
    if wrong:
        raise bench.BenchError(f"after its preset writes the logic drives {wrong[0]} away from the preset")
    return levels, changed


def preset_levels(setup, presets, period, release, name="preset_levels"):
    """Level (0 or 1) of each analog pin once the logic has written its presets."""
    return logic_start(setup, presets, period, release, name)[0]


def initial_conditions(setup, presets, period, release, name="preset_levels", levels=None):
    """One .ic line holding every analog pin at its level after the preset writes.

    band_hold starts high, as the logic holds it until the release, so the band
    line's bypass is closed from the operating point on.
    """
    levels = {**(levels or preset_levels(setup, presets, period, release, name)), "band_hold": 1}
    return ".ic " + " ".join(f"v({pin})={setup.vdd * level:g}" for pin, level in levels.items())


# ---------------------------------------------------------------- monitors
def fine_codes(waves, vdd, level=None):
    """The logic's fine code at every saved point, from its ten monitor bits."""
    level = vdd / 2 if level is None else level
    return sum((waves[f"v(fc{bit})"] > level).astype(int) << bit for bit in range(10))


def loss_of_lock(time_s, waves, vdd):
    """The logic's loss-of-lock count at the end of the run, checked against its sticky flag."""
    count = sum(int(waves[f"v(lc{bit})"][-1] > vdd / 2) << bit for bit in range(8))
    flagged = bool((waves["v(lol)"] > vdd / 2).any())
    if flagged != (count > 0):
        raise bench.BenchError(f"loss-of-lock flag {int(flagged)} disagrees with its count {count}")
    return count
