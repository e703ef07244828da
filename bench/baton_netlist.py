# ------------------------------------------------------------------------------
# baton_netlist.py  Netlist pieces shared by the DCO and loop benches
# ------------------------------------------------------------------------------
FINE_CELLS = 32
FINE_LSB_BITS = 5
BAND_BITS = 9
PGAIN_BITS = 5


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
