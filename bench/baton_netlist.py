# ------------------------------------------------------------------------------
# baton_netlist.py  Netlist pieces shared by the DCO and loop benches
# ------------------------------------------------------------------------------
FINE_CELLS = 32
FINE_LSB_BITS = 5
BAND_BITS = 9
PGAIN_BITS = 5

# Always-on units of baton_coarse_dac, the band code's offset in units
BASE_UNITS = 68


# ---------------------------------------------------------------- pin lists
def band_pins():
    return [f"band{i}" for i in range(BAND_BITS)]


def fine_pins():
    return ([f"fine_th_n{i}" for i in range(FINE_CELLS - 1)]
            + [f"fine_next_n{i}" for i in range(FINE_CELLS)]
            + [f"fine_lsb{k}" for k in range(FINE_LSB_BITS)]
            + [f"fine_lsb_n{k}" for k in range(FINE_LSB_BITS)])


def pgain_pins():
    return [f"pgain_n{k}" for k in range(PGAIN_BITS)]


def divide_pins():
    return ["p0", "p1", "p2", "p3", "s"]


def core_ports():
    return " ".join(["vband_p"] + fine_pins() + pgain_pins() + ["bb", "bb_n", "ring_out"])


# ---------------------------------------------------------------- instances
def dco_instances():
    """Bias, coarse DAC, core and level restorer on the analog supply vdda.

    The coarse DAC's band_hold pin closes the bypass of its band-line filter.
    """
    return [
        "xbias vdda 0 en ibias_n baton_bias",
        "xcdac vdda 0 ibias_n " + " ".join(band_pins()) + " band_hold vband_p baton_coarse_dac",
        "xcore vdda 0 " + core_ports() + " baton_dco_core",
        "xlevel vdda 0 ring_out dco_clk baton_level",
    ]


def output_instances():
    """Output buffer into its 0.5 pF load."""
    return ["xout vdda 0 dco_clk clk_out baton_outbuf", "cload clk_out 0 0.5p"]


# ---------------------------------------------------------------- pin levels
def fine_levels(code):
    """Pin levels (0 or 1) of the fine DAC lines for fine code 0..1023."""
    if not 0 <= code <= 1023:
        raise ValueError(f"fine code {code} out of range")
    whole, fraction = code >> FINE_LSB_BITS, code & (FINE_CELLS - 1)
    levels = {}
    for cell in range(FINE_CELLS - 1):
        levels[f"fine_th_n{cell}"] = 0 if cell < whole else 1
    for cell in range(FINE_CELLS):
        levels[f"fine_next_n{cell}"] = 0 if cell == whole else 1
    for bit in range(FINE_LSB_BITS):
        on = (fraction >> bit) & 1
        levels[f"fine_lsb{bit}"] = on
        levels[f"fine_lsb_n{bit}"] = 1 - on
    return levels


def band_levels(code):
    if not 0 <= code <= 511:
        raise ValueError(f"band code {code} out of range")
    return {f"band{bit}": (code >> bit) & 1 for bit in range(BAND_BITS)}


def pgain_levels(units):
    if not 0 <= units <= 31:
        raise ValueError(f"proportional gain {units} out of range")
    return {f"pgain_n{bit}": 1 - ((units >> bit) & 1) for bit in range(PGAIN_BITS)}


def divide_levels(ratio):
    if not 8 <= ratio <= 16:
        raise ValueError(f"divide ratio {ratio} out of range")
    prescale, swallow = ratio >> 1, ratio & 1
    levels = {f"p{bit}": (prescale >> bit) & 1 for bit in range(4)}
    levels["s"] = swallow
    return levels


# ---------------------------------------------------------------- sources
def pin_sources(levels, vdd):
    """Static pins held by bench sources, for characterisation runs."""
    return "\n".join(f"v_{pin} {pin} 0 dc {vdd if level else 0:g}" for pin, level in levels.items())


def alter_lines(levels, vdd):
    """Control-section lines that move the static pins to new levels."""
    return "\n".join(f"alter v_{pin} dc={vdd if level else 0:g}" for pin, level in levels.items())


def inverter_drivers(nodes, supply="vddd"):
    """Kit inverters from logic nodes to analog pins: pairs of (logic node, pin)."""
    return "\n".join(f"xinv_{pin} {node} 0 0 {supply} {supply} {pin} sky130_fd_sc_hd__inv_1"
                     for node, pin in nodes)
