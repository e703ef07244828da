# ------------------------------------------------------------------------------
# baton_cosim_netlist.py  Logic instance and bridges for loop decks
# ------------------------------------------------------------------------------
import baton_bench as bench
import baton_netlist as net

VVP = bench.ROOT / "build" / "rtl" / "baton_cosim.vvp"


# ---------------------------------------------------------------- vectors
def _inputs(presets):
    """Deck-side nodes of the logic's input vector, most significant bit first."""
    def constant(value, bits):
        return ["hi" if (value >> bit) & 1 else "lo" for bit in reversed(range(bits))]
    return (["div_clk"] + constant(presets["divide"], 5) + constant(presets["gear"], 2)
            + constant(presets["fine"], 10) + constant(presets["band"], 9)
            + ["hi" if presets["manual"] else "lo", "bb_logic", "rst_src", "ref_clk"])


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
def header(setup):
    if not VVP.is_file():
        raise bench.BenchError(f"missing {VVP}: run make build")
    return [
        ".model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)",
        f".model from_logic dac_bridge(out_low=0 out_high={setup.vdd:g} out_undef={setup.vdd / 2:g} "
        "t_rise=50p t_fall=50p input_load=1f)",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{VVP}"] delay=10p',
    ]


def instance(setup, presets):
    inputs = _inputs(presets)
    digital_in = [f"d_{node}" for node in inputs]
    pins = _outputs()
    logic_nodes = lock_nodes() + count_nodes() + [f"l_{pin}" for pin in pins] + flag_nodes()
    digital_out = [f"q_{node.removeprefix('l_')}" for node in logic_nodes]
    lines = [
        f"v_hi hi 0 dc {setup.vdd:g}",
        "v_lo lo 0 dc 0",
        "xinv_en lo 0 0 vddd vddd en sky130_fd_sc_hd__inv_1",
        "a_in [" + " ".join(dict.fromkeys(inputs)) + "] [" + " ".join(dict.fromkeys(digital_in)) + "] to_logic",
        "a_logic [" + " ".join(digital_in) + "] [" + " ".join(digital_out) + "] logic",
        "a_out [" + " ".join(digital_out) + "] [" + " ".join(logic_nodes) + "] from_logic",
        net.inverter_drivers(zip([f"l_{pin}" for pin in pins], pins)),
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- monitors
def loss_of_lock(time_s, waves, vdd):
    """The logic's loss-of-lock count at the end of the run, checked against its sticky flag."""
    count = sum(int(waves[f"v(lc{bit})"][-1] > vdd / 2) << bit for bit in range(8))
    flagged = bool((waves["v(lol)"] > vdd / 2).any())
    if flagged != (count > 0):
        raise bench.BenchError(f"loss-of-lock flag {int(flagged)} disagrees with its count {count}")
    return count
