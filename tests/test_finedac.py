# ------------------------------------------------------------------------------
# test_finedac.py  Known-answer tests of the fine DAC bench
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import baton_netlist as net                                         # noqa: E402
import fine_mismatch                                                # noqa: E402
import finedac                                                      # noqa: E402
from baton_bench import BenchError                                  # noqa: E402

PS = 1e-12
F0 = 802e6
LSB = 5e-5
RATIOS = {511: 1.0, 512: 1 + LSB, 510: 1 - LSB, 514: 1 + 3 * LSB}


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------
def synthetic_band(lsb=1e-8, total=1e-3, alpha=0.8, bump=None, offset=None):
    """Band record with known answers, built the way the deck reports it."""
    current = [i * lsb for i in range(finedac.FINE_CODES)]
    if bump:
        for i in range(bump[0], finedac.FINE_CODES):
            current[i] += bump[1]
    offset = offset or [0.4e-3 if i % 32 else -0.7e-3 for i in range(finedac.FINE_CODES)]
    ratio = (1 + finedac.ALPHA_SPREAD) / (1 - finedac.ALPHA_SPREAD)
    return {
        "f_dn": 8e8, "f_up": 8e8 * ratio ** alpha, "f_mid": 8e8,
        "f_f0": 8e8, "f_f1023": 8e8 * 1.05, "v_mid": 0.8, "code": 230,
        "supply_current": total, "fixture_current": current, "dump_offset": offset,
        "prop": [0.0, 0.0, 5.1 * lsb],
        "f_p1": 8e8 * 1.00025,
    }


def synthetic_static(full=True):
    """Printed figures and tables of one band as ngspice writes them."""
    figures = {}
    for tag, periods in finedac.transient_tags("800", full):
        frequency = 6e8 if tag in ("a", "b") else 8e8
        figures[f"ta_800_{tag}"] = 1e-8
        figures[f"tb_800_{tag}"] = 1e-8 + periods / frequency
        figures[f"vmean_800_{tag}"] = 0.8
    figures["code_800"] = 221
    figures["iband_800"] = 1.517e-4
    levels = net.fine_levels(finedac.CHECK_CODE)
    for pin in finedac.CHECK_PINS:
        figures[f"pin_{pin}"] = 1.8 * levels[pin]
    dc = "\n".join(f" {code:.8e}  {code * 1e-8:.8e}  {8.5e-4:.8e}  {(code - 500) * 1e-6:.8e}"
                   for code in range(finedac.FINE_CODES))
    prop = " 0.00000000e+00  0.00000000e+00\n 1.80000000e+00  5.10000000e-08"
    return figures, {"dc_800": dc, "prop_800": prop}


def synthetic_edges(kicks, ratios=RATIOS, frequency=F0, stop=finedac.HANDOVER_STOP):
    """Rising edges of a DCO that follows the holds exactly, plus phase kicks.

    kicks: (time, lead in seconds) pairs; a lead moves every later edge earlier.
    """
    holds = finedac.schedule()
    bounds = [time for time, _ in holds[1:]] + [stop]
    segments, cycles = [], 0.3
    for (time, code), end in zip(holds, bounds):
        rate = frequency * ratios[code]
        segments.append((time, end, cycles, rate))
        cycles += (end - time) * rate

    def phase(t):
        for begin, end, first, rate in segments:
            if t <= end:
                value = first + (t - begin) * rate
                break
        for when, lead in kicks:
            if t >= when:
                value += lead * frequency
        return value

    edges, n = [], 1
    while True:
        low, high = 0.0, stop
        if phase(high) < n:
            break
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if phase(middle) < n else (low, middle)
        edges.append(high)
        n += 1
    return edges


# ------------------------------------------------------------------------------
# Static figures
# ------------------------------------------------------------------------------
def test_band_figures_known_answer():
    fig = finedac.band_figures(synthetic_band())
    assert fig["alpha"] == pytest.approx(0.8, abs=1e-9)
    assert fig["lsb_pct"] == pytest.approx(5.0 / 1023, abs=1e-12)
    assert fig["span_dc_pct"] == pytest.approx(100 * 0.8 * 1023e-8 / 1e-3, abs=1e-9)
    assert fig["span_pct"] == pytest.approx(5.0, abs=1e-9)
    assert fig["prop_dc_lsb"] == pytest.approx(5.1, abs=1e-9)
    assert fig["prop_step_pct"] == pytest.approx(0.025, abs=1e-9)
    assert fig["prop_lsb"] == pytest.approx(0.025 * 1023 / 5.0, abs=1e-9)


def test_dump_offset_at_the_dumped_code_and_its_largest_magnitude():
    offset = [1e-4] * finedac.FINE_CODES
    offset[finedac.OFFSET_CODE], offset[7], offset[900] = -2.5e-3, 3e-3, -3.5e-3
    fig = finedac.band_figures(synthetic_band(offset=offset))
    assert fig["dump_offset_mv"] == pytest.approx(-2.5, abs=1e-9)
    assert fig["dump_offset_range_mv"] == pytest.approx(-3.5, abs=1e-9)


def test_swapped_bb_gives_a_negative_unit():
    band = synthetic_band()
    band["f_mid"], band["f_p1"] = band["f_p1"], band["f_mid"]
    assert finedac.band_figures(band)["prop_step_pct"] < 0


def test_dip_shows_as_a_negative_step():
    fig = finedac.band_figures(synthetic_band(bump=(512, -2e-8)))
    assert fig["step_min_pct"] == pytest.approx(-5.0 / 1021, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_bands_in_either_order(order):
    low = {"step_min_pct": -1, "step_max_pct": 2, "span_pct": 4, "dump_offset_range_mv": -2.0}
    high = {"step_min_pct": 1, "step_max_pct": 3, "span_pct": 5, "dump_offset_range_mv": 1.5}
    assert finedac.worst([low, high][::order]) == {"step_min_pct": -1, "step_max_pct": 3, "span_pct": 4,
                                                   "dump_offset_range_mv": -2.0}


def test_code_ratios_follow_the_scaled_curve():
    ratios = finedac.code_ratios(synthetic_band(), [511, 512, 514])
    lsb = 0.05 / 1023
    assert ratios[511] == 1.0
    assert ratios[512] == pytest.approx((1 + 0 * lsb) / (1 - lsb), rel=1e-12)
    assert ratios[514] == pytest.approx((1 + 2 * lsb) / (1 - lsb), rel=1e-12)


def sample_band():
    band = synthetic_band()
    for key in ("f_dn", "f_up", "f_p1"):
        del band[key]
    return band


def test_a_sample_gives_the_same_steps_and_span_without_alpha():
    full, sample = finedac.band_figures(synthetic_band()), finedac.band_figures(sample_band())
    assert {key: full[key] for key in sample} == sample
    assert not {"alpha", "span_dc_pct", "prop_step_pct", "prop_lsb"} & set(sample)
    assert {"step_min_pct", "step_max_pct", "span_pct", "lsb_pct"} <= set(sample)


# ------------------------------------------------------------------------------
# Static deck
# ------------------------------------------------------------------------------
def measured_tags(control, name):
    return [line.split()[1][len(f"f_{name}_"):] for line in control if line.startswith(f"set f_{name}_")]


@pytest.mark.parametrize("name", ["800", "400"])
@pytest.mark.parametrize("full", [True, False])
def test_deck_runs_the_transients_that_the_parser_reads(name, full):
    control = finedac.band_control(name, 1.8, 0.5e-6, full)
    assert measured_tags(control, name) == [tag for tag, _ in finedac.transient_tags(name, full)]


@pytest.mark.parametrize("name", ["800", "400"])
def test_a_sample_runs_its_transients_as_the_full_deck_does(name):
    def runs(control):
        """Each measured transient with the sources as the alters before it left them."""
        state, found, run = {}, {}, None
        for line in control:
            words = line.split()
            if words[0] == "alter":
                state[words[1]] = line
            elif words[0] == "tran":
                run = (sorted(state.values()), line)
            elif line.startswith(f"set f_{name}_"):
                found[words[1]] = run
        return found

    full, sample = runs(finedac.band_control(name, 1.8, 0.5e-6)), runs(finedac.band_control(name, 1.8, 0.5e-6, False))
    assert len(sample) >= 5 and all(sample[key] == full[key] for key in sample)
    assert {f"f_{name}_{tag}" for tag in ("dn", "up", "p1")}.isdisjoint(sample)


def test_sweeps_leave_the_hspice_mode_and_return_to_it():
    control = finedac.sweep_control("800", 1.8, Path("/run"))
    script = f"source {Path('/run') / finedac.MODE_SCRIPT}"
    sources = [n for n, line in enumerate(control) if line == script]
    sweeps = [n for n, line in enumerate(control) if line.startswith(("dc ", "op"))]
    assert len(sources) == 2 and sources[0] < min(sweeps) and max(sweeps) < sources[1]
    assert control[sources[0] - 1] == "unset ngbehavior"
    assert control[sources[1] - 2] == 'set ngbehavior = "$finedac_ngbehavior"'


def test_the_static_deck_saves_every_vector_that_it_reads():
    control = []
    for name in ("800", "400"):
        control += finedac.band_control(name, 1.8, 0.5e-6) + finedac.sweep_control(name, 1.8, Path("/run"))
    text = "\n".join(control)
    read = set(re.findall(r"\bv\((\w+)\)", text)) | {f"{node}#branch" for node in re.findall(r"\bi\((\w+)\)", text)}
    assert read and read <= set(finedac.SAVED)


# ------------------------------------------------------------------------------
# Decoder and netlist
# ------------------------------------------------------------------------------
def test_decoder_matches_the_pin_map_at_every_code():
    wrong = [(code, pin) for code in range(finedac.FINE_CODES) for pin in net.fine_pins()
             if finedac.rule_level(finedac.pin_rule(pin), code) != net.fine_levels(code)[pin]]
    assert not wrong
    assert finedac.rule_expression(finedac.pin_rule("fine_th_n1"), 1.8) == "(v(code)+0.25) < 64 ? 1.8 : 0"


def test_band_current():
    # 68 always-on units, so codes 0 and 511 carry 68 and 579 units
    assert finedac.band_current(0, 0.5e-6) == pytest.approx(34e-6)
    assert finedac.band_current(511, 0.5e-6) == pytest.approx(289.5e-6)


def netlist(ports=None):
    ports = ports or " ".join(finedac.core_ports())
    return (f".subckt baton_dco_core {ports}\nxa vring a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n"
            "xamp_ref amp_mirror vring amp_tail vss sky130_fd_pr__nfet_01v8 w=8 l=4\n"
            "xb dump b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
            "cw_vring vring vss 1f\n.ends\n")


def test_device_count_leaves_out_wire_loads():
    assert finedac.count_devices(netlist()) == 3


@pytest.mark.parametrize("text", [netlist().replace("ring_out", "ring"), netlist().replace("vring", "vr"),
                                  netlist().replace("dump", "dmp"), ""])
def test_probe_refuses_a_wrong_core(text):
    with pytest.raises(BenchError):
        finedac.probe_copy(text)


def test_probe_brings_out_vring_and_dump():
    header = finedac.logical_lines(finedac.probe_copy(netlist()))[0]
    assert header.split()[-2:] == ["vring", "dump"]


def test_trim_moves_only_the_amplifier_reference_gate():
    plain, trimmed = finedac.probe_copy(netlist()), finedac.probe_copy(netlist(), 2.5)
    added = set(trimmed.splitlines()) - set(plain.splitlines())
    assert added == {"xamp_ref amp_mirror amp_trim amp_tail vss sky130_fd_pr__nfet_01v8 w=8 l=4",
                     "vdump_trim amp_trim vring dc 0.0025"}
    assert "xa vring a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1" in trimmed


@pytest.mark.parametrize("text", [netlist().replace("xamp_ref", "xamp_other"),
                                  netlist().replace("xamp_ref amp_mirror vring", "xamp_ref amp_mirror dump")])
def test_trim_refuses_a_core_without_its_reference_input(text):
    with pytest.raises(BenchError):
        finedac.probe_copy(text, 1.0)


@pytest.mark.parametrize("argv, value", [([], None), (["--dump-trim-mv", "-3"], -3.0), (["--800-only", "--dump-trim-mv", "2.5"], 2.5)])
def test_trim_option(argv, value):
    assert finedac.trim_option(argv) == value


@pytest.mark.parametrize("argv", [["--dump-trim-mv"], ["--dump-trim-mv", "three"]])
def test_trim_option_refuses_a_missing_value(argv):
    with pytest.raises(BenchError):
        finedac.trim_option(argv)


def fingers(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            return int(next(word for word in words if word.startswith("m="))[2:])
    raise AssertionError(f"{name} not in {path}")


def test_fixture_copies_the_band_mirror_of_the_coarse_dac():
    coarse = Path(__file__).resolve().parent.parent / "analog" / "baton_coarse_dac.sp"
    assert fingers(coarse, "xmband") == finedac.BAND_DIODE
    assert fingers(coarse, "xmu_base") == finedac.BAND_OFFSET == fingers(coarse, "xms_base")


# ------------------------------------------------------------------------------
# Static log
# ------------------------------------------------------------------------------
def test_static_log_parses():
    figures, tables = synthetic_static()
    band = finedac.parse_static(figures, ["800"], tables)["800"]
    assert band["f_mid"] == pytest.approx(8e8)
    assert band["f_a"] == pytest.approx(6e8)
    assert band["fixture_current"][1023] == pytest.approx(1023e-8, abs=1e-15)
    assert band["dump_offset"][512] == pytest.approx(12e-6, abs=1e-15)
    assert band["code"] == 221


def bad_static():
    figures, tables = synthetic_static()
    cases = [({}, tables),
             ({k: v for k, v in figures.items() if k != "tb_800_up"}, tables),
             (dict(figures, ta_800_a=float("nan")), tables),
             (dict(figures, pin_fine_lsb0=0.0), tables),
             ({k: v for k, v in figures.items() if k != "code_800"}, tables)]
    for key in ("dc_800", "prop_800"):
        rows = tables[key].splitlines()
        cases += [(figures, dict(tables, **{key: "\n".join(rows[:-1])})),
                  (figures, dict(tables, **{key: tables[key].replace("0.0", "zero", 1)})),
                  (figures, dict(tables, **{key: ""}))]
    return cases


def test_sample_log_parses_without_alpha_or_the_proportional_step():
    figures, tables = synthetic_static(full=False)
    band = finedac.parse_static(figures, ["800"], tables, full=False)["800"]
    assert band["f_mid"] == pytest.approx(8e8)
    assert not {"f_dn", "f_up", "f_p1"} & set(band)
    with pytest.raises(BenchError):
        finedac.parse_static(figures, ["800"], tables)


@pytest.mark.parametrize("figures, tables", bad_static())
def test_static_log_refuses_missing_or_garbled_input(figures, tables):
    with pytest.raises(BenchError):
        finedac.parse_static(figures, ["800"], tables)


# ------------------------------------------------------------------------------
# Hand-over measurement
# ------------------------------------------------------------------------------
def test_ideal_dco_has_no_excess():
    kinds = finedac.handover(synthetic_edges([]), RATIOS)
    for kind in finedac.HANDOVER_KINDS:
        assert abs(kinds[kind]) < 0.05 * PS / PS


def test_known_kicks_are_read_with_size_and_sign():
    up, down, toggle = 10 * PS, -7 * PS, 3 * PS
    kicks = [(60e-9, up), (160e-9, down), (260e-9, toggle), (280e-9, -toggle)]
    kinds = finedac.handover(synthetic_edges(kicks), RATIOS)
    assert kinds["up"] == pytest.approx(10.0, abs=0.1)
    assert kinds["down"] == pytest.approx(-7.0, abs=0.1)
    assert kinds["toggle"] == pytest.approx(3.0, abs=0.1)
    assert kinds["worst"] == pytest.approx(10.0, abs=0.1)


def test_a_wrong_static_step_reads_as_excess():
    # The DCO steps by the true ratio, the bench expects one LSB more at 512.
    expected = {**RATIOS, 512: 1 + 2 * LSB}
    kinds = finedac.handover(synthetic_edges([]), expected)
    cycles = finedac.HANDOVER_CYCLES
    lag = LSB * cycles * finedac.REFERENCE_S
    assert kinds["up"] == pytest.approx(-lag / PS, rel=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_kind_in_either_order(order):
    values = [("up", -4.0), ("down", 2.5)][::order]
    assert finedac.worst_handover(dict(values)) == 4.0


def test_driver_steps_at_each_change():
    holds = [(0.0, 0), (10e-9, 1), (20e-9, 1), (30e-9, 0)]
    text = finedac.driver_expression([0, 1, 1, 0], holds, 1.8)

    def level(time):
        return eval(text.replace("tanh", "math.tanh"), {"math": math, "time": time})

    assert level(5e-9) == pytest.approx(1.8)
    assert level(15e-9) == pytest.approx(0.0, abs=1e-9)
    assert level(25e-9) == pytest.approx(0.0, abs=1e-9)
    assert level(35e-9) == pytest.approx(1.8)


def garbled_edges():
    good = synthetic_edges([])
    return [[], good[:3], good[:-200], [good[0], float("nan")] + good[2:],
            good[:50] + [good[49]] + good[50:], [edge for edge in good if not 30e-9 <= edge <= 60e-9]]


@pytest.mark.parametrize("edges", garbled_edges())
def test_handover_refuses_missing_or_garbled_edges(edges):
    with pytest.raises(BenchError):
        finedac.handover(edges, RATIOS)


def test_handover_refuses_a_missing_ratio():
    with pytest.raises(BenchError):
        finedac.handover(synthetic_edges([]), {511: 1.0, 512: 1 + LSB})


# ------------------------------------------------------------------------------
# Worst corner under mismatch
# ------------------------------------------------------------------------------
def log(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n  a note: 1\n"


@pytest.mark.parametrize("order", [1, -1])
def test_step_estimate_adds_the_largest_rise_to_the_worst_corner(order):
    nominal = dict(list({"typical": 0.0053, "slow": 0.0051, "fast": 0.0055}.items())[::order])
    samples = [0.0052, 0.0057, 0.0054][::order]
    value, corner, rise = fine_mismatch.step_estimate(nominal, 0.0053, samples)
    assert corner == "fast"
    assert rise == pytest.approx(0.0004, abs=1e-12)
    assert value == pytest.approx(0.0059, abs=1e-12)


def test_step_estimate_does_not_fall_below_the_worst_nominal():
    value, _, rise = fine_mismatch.step_estimate({"typical": 0.005, "fast": 0.0055}, 0.005, [0.0049, 0.0048])
    assert rise == 0 and value == pytest.approx(0.0055)


@pytest.mark.parametrize("order", [1, -1])
def test_handover_estimate_takes_the_spread_of_either_sign(order):
    offsets = [-1.0, -3.5, 0.5][::order]
    value, spread = fine_mismatch.handover_estimate(2.0, -1.5, offsets, 0.5)
    assert spread == pytest.approx(2.0)
    assert value == pytest.approx(3.0)


@pytest.mark.parametrize("args", [(2.0, 0.0, [], 0.5), (2.0, 0.0, [1.0], 0.0), (2.0, 0.0, [1.0], -1.0)])
def test_handover_estimate_refuses_missing_input(args):
    with pytest.raises(fine_mismatch.MismatchError):
        fine_mismatch.handover_estimate(*args)


def test_sensitivity_is_the_largest_kind_per_millivolt():
    plus = {"handover_up_ps": 3.0, "handover_down_ps": -1.0, "handover_toggle_ps": 5.0, "dump_trim_mv": 3.0}
    minus = {"handover_up_ps": 3.1, "handover_down_ps": -4.0, "handover_toggle_ps": 2.0, "dump_trim_mv": -3.0}
    assert fine_mismatch.sensitivity(plus, minus) == pytest.approx(0.5)
    with pytest.raises(fine_mismatch.MismatchError):
        fine_mismatch.sensitivity(minus, plus)


@pytest.mark.parametrize("text", [log(step_max_pct=0.005), log(step_max_pct="nan", dump_offset_mv=1),
                                  log(step_max_pct="x", dump_offset_mv=1), log(step_max_pct=0.005, dump_offset_mv=1) + "dump_offset_mv = 2\n"])
def test_log_figures_refuse_missing_or_garbled_values(text):
    with pytest.raises(fine_mismatch.MismatchError):
        fine_mismatch.figures(text, ("step_max_pct", "dump_offset_mv"), "log")


def test_estimate_from_logs(tmp_path, capsys):
    paths = {}
    for corner, step, kick in (("typical", 0.0053, 2.4), ("slow", 0.0052, 3.4), ("fast", 0.0055, 2.0)):
        paths[corner] = tmp_path / f"{corner}.log"
        paths[corner].write_text(log(step_max_pct=step, dump_offset_mv=-1.5, handover_ps=kick))
    samples = []
    for n, (step, offset) in enumerate(((0.0054, -0.5), (0.0056, -3.0))):
        samples.append(tmp_path / f"sample{n}.log")
        samples[-1].write_text(log(step_max_pct=step, dump_offset_mv=offset))
    argv = ["estimate", *[f"--{c}={paths[c]}" for c in paths], "--samples", *map(str, samples), "--ps-per-mv", "0.6"]
    assert fine_mismatch.main(argv) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_worst_corner_pct"]) == pytest.approx(0.0058)
    assert float(printed["handover_mismatch_ps"]) == pytest.approx(2.4 + 1.5 * 0.6)
    samples[1].write_text(log(step_max_pct=0.0056))
    assert fine_mismatch.main(argv) == 1
