# ------------------------------------------------------------------------------
# test_loop_bench.py  Pure helpers of the loop bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import baton_bench as bench
import baton_cosim_netlist as cosim
import baton_netlist as net
import loop


# ---------------------------------------------------------------- reference source
def rising_starts(text):
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    pairs = list(zip(values[0::2], values[1::2]))
    return [time for (time, level), (_, after) in zip(pairs, pairs[1:]) if level == 0 and after > 0]


def test_reference_edges_every_period_without_shift():
    starts = rising_starts(loop.reference_pwl(1.8, 200e-9))
    assert np.allclose(np.diff(starts), loop.PERIOD)
    assert starts[0] == pytest.approx(loop.PERIOD / 2)


def test_reference_shift_delays_only_later_edges():
    plain = rising_starts(loop.reference_pwl(1.8, 200e-9))
    moved = rising_starts(loop.reference_pwl(1.8, 200e-9, shift_from=95e-9, shift=300e-12))
    for before, after in zip(plain, moved):
        expected = before + (300e-12 if before > 95e-9 else 0)
        assert after == pytest.approx(expected)
    advanced = rising_starts(loop.reference_pwl(1.8, 200e-9, shift_from=95e-9, shift=-300e-12))
    assert advanced[5] == pytest.approx(plain[5] - 300e-12)


# ---------------------------------------------------------------- log parsing
def test_timesteps_reads_accepted_points():
    log = "Transient timepoints = 257194\nAccepted timepoints = 208396\nRejected timepoints = 48798\n"
    assert loop.timesteps(log) == 208396


def test_timesteps_missing_raises():
    with pytest.raises(bench.BenchError):
        loop.timesteps("Transient timepoints = 10\n")


# ---------------------------------------------------------------- pin levels
def test_fine_levels_of_a_split_cell():
    levels = net.fine_levels(33)
    assert levels["fine_th_n0"] == 0 and levels["fine_th_n1"] == 1
    assert levels["fine_next_n1"] == 0 and levels["fine_next_n0"] == 1
    assert (levels["fine_lsb0"], levels["fine_lsb_n0"], levels["fine_lsb1"]) == (1, 0, 0)


def test_fine_levels_at_both_ends():
    assert all(levels == 1 for pin, levels in net.fine_levels(0).items() if pin.startswith("fine_th_n"))
    top = net.fine_levels(1023)
    assert all(top[f"fine_th_n{cell}"] == 0 for cell in range(31))
    assert top["fine_next_n31"] == 0 and all(top[f"fine_lsb{bit}"] == 1 for bit in range(5))


@pytest.mark.parametrize("call, value", [(net.fine_levels, 1024), (net.band_levels, -1),
                                         (net.pgain_levels, 32), (net.divide_levels, 17)])
def test_levels_out_of_range_raise(call, value):
    with pytest.raises(ValueError):
        call(value)


def test_divide_levels_split_ratio():
    assert net.divide_levels(15) == {"p0": 1, "p1": 1, "p2": 1, "p3": 0, "s": 1}
    assert net.divide_levels(16) == {"p0": 0, "p1": 0, "p2": 0, "p3": 1, "s": 0}


# ---------------------------------------------------------------- logic bit map
def test_output_map_is_most_significant_first():
    pins = cosim._outputs()
    assert len(pins) + len(cosim.monitor_nodes()) == 112
    assert pins[0] == "band8" and pins[-1] == "div_rst"
    assert pins.index("fine_lsb4") < pins.index("fine_lsb_n4")


def test_input_map_is_most_significant_first():
    nodes = cosim._inputs({"divide": 16, "gear": 3, "fine": 1, "band": 256, "manual": 1})
    assert len(nodes) == 30
    assert nodes[:5] == ["hi", "lo", "lo", "lo", "lo"]
    assert nodes[5:7] == ["hi", "hi"]
    assert nodes[7:17] == ["lo"] * 9 + ["hi"]
    assert nodes[-4:] == ["hi", "bb_logic", "rst_src", "ref_clk"]


def test_loss_of_lock_count_and_flag():
    time_s = np.array([0.0, 1.0])
    waves = {f"v(lc{bit})": np.zeros(2) for bit in range(8)}
    waves["v(lc1)"] = np.array([0.0, 1.8])
    waves["v(lol)"] = np.array([0.0, 1.8])
    assert cosim.loss_of_lock(time_s, waves, 1.8) == 2
    waves["v(lol)"] = np.zeros(2)
    with pytest.raises(bench.BenchError):
        cosim.loss_of_lock(time_s, waves, 1.8)
