# ------------------------------------------------------------------------------
# test_crossings.py  Log reading and verdicts of the crossing runs
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings
from crossings import CrossingError, Limit

BIAS_LOG = """
Circuit: BATON bias start-up bench
kick_on             =  1.561688e-05 from=  1.300000e-05 to=  1.500050e-05
ibias_ua = 4.250883e+01
iunit_ua = 3.415497e-01
power_uw = 9.692403e+01
off_ua = 5.607805e-05
kick_on = 1.561688e-05
settle_ns = 6.520000e+02
startup_ok = 1.000000e+00
disable_ok = 0.000000e+00
"""
BIAS = next(bench for bench in crossings.BENCHES if bench.name == "bias")
DCO = next(bench for bench in crossings.BENCHES if bench.name == "dco")


# ---------------------------------------------------------------- log reading
def test_figures_of_a_log():
    values = crossings.read_figures(BIAS_LOG, BIAS.figures)
    assert values["ibias_ua"] == pytest.approx(42.50883)
    assert values["iunit_ua"] == pytest.approx(0.3415497)
    assert values["startup_ok"] == 1.0
    assert values["disable_ok"] == 0.0


def test_measure_lines_with_windows_are_not_figures():
    values = crossings.read_figures("kick_on = 2e-05 from= 1e-05 to= 2e-05\nkick_on = 3e-05\n", ("kick_on",))
    assert values["kick_on"] == pytest.approx(3e-05)


@pytest.mark.parametrize("log", [
    "",
    BIAS_LOG.replace("iunit_ua = 3.415497e-01\n", ""),
    BIAS_LOG.replace("iunit_ua = 3.415497e-01", "iunit_ua = nan"),
    BIAS_LOG.replace("iunit_ua = 3.415497e-01", "iunit_ua = 3.41.5"),
    BIAS_LOG.replace("iunit_ua = 3.415497e-01", "iunit_ua = "),
    BIAS_LOG + "ibias_ua = 8.5e+01\n",
])
def test_missing_garbled_or_contradicting_figure_fails(log):
    with pytest.raises(CrossingError):
        crossings.read_figures(log, BIAS.figures)


def test_figure_printed_twice_alike_is_kept():
    assert crossings.read_figures("a = 2\na = 2.0\n", ("a",)) == {"a": 2.0}


def test_simulator_failures_void_a_run():
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "tran simulation(s) aborted", "Error: unknown subckt: x1 a b nosuch"):
        with pytest.raises(CrossingError):
            crossings.check_log(BIAS_LOG + line + "\n")
    crossings.check_log(BIAS_LOG + "Warning: Eta0 = -0.0286127 is negative.\n")


# ---------------------------------------------------------------- verdicts
def test_verdict_on_both_sides_of_a_limit():
    assert crossings.verdict(801.0, Limit(800, None, "row")) == "met"
    assert crossings.verdict(799.0, Limit(800, None, "row")) == "missed"
    assert crossings.verdict(399.0, Limit(None, 400, "row")) == "met"
    assert crossings.verdict(401.0, Limit(None, 400, "row")) == "missed"
    assert crossings.verdict(800.0, Limit(800, None, "row")) == "met"


def test_verdict_of_a_window_and_its_sign():
    window = Limit(-15, 15, "row")
    assert crossings.verdict(14.9, window) == "met"
    assert crossings.verdict(-14.9, window) == "met"
    assert crossings.verdict(15.1, window) == "missed"
    assert crossings.verdict(-15.1, window) == "missed"


def test_verdict_without_a_limit_fails():
    with pytest.raises(CrossingError):
        crossings.verdict(1.0, Limit(None, None, "row"))


def test_worst_crossing_in_both_orders():
    low = Limit(800, None, "row")
    assert crossings.worst([(950.0, "a"), (820.0, "b")], low) == (820.0, "b")
    assert crossings.worst([(820.0, "b"), (950.0, "a")], low) == (820.0, "b")
    high = Limit(None, 400, "row")
    assert crossings.worst([(300.0, "a"), (390.0, "b")], high) == (390.0, "b")
    assert crossings.worst([(390.0, "b"), (300.0, "a")], high) == (390.0, "b")
    window = Limit(-15, 15, "row")
    assert crossings.worst([(-12.0, "a"), (5.0, "b")], window) == (-12.0, "a")
    assert crossings.worst([(5.0, "b"), (-12.0, "a")], window) == (-12.0, "a")
    with pytest.raises(CrossingError):
        crossings.worst([], low)


def test_architecture_targets_hold_only_at_their_crossing():
    spec = crossings.spec_limits()
    cold = crossings.limits_for("dco", "f_max_mhz", "slow_cold", spec)
    assert sorted(limit.low for limit in cold) == [800, 880]
    assert [limit.low for limit in crossings.limits_for("dco", "f_max_mhz", "fast_hot", spec)] == [800]
    hot = crossings.limits_for("dco", "f_min_mhz", "fast_hot", spec)
    assert sorted(limit.high for limit in hot) == [375, 400]


def test_specification_limits_read_from_the_project():
    spec = crossings.spec_limits()
    assert spec[("dco", "f_min_mhz")] == [Limit(None, 400, "specification coarse_low")]
    assert spec[("dco", "coarse_step_pct")][0].high == 1.5
    assert spec[("detector", "offset_ps")] == [Limit(-15, 15, "specification detector_offset_corners")]
    assert spec[("finedac", "step_max_pct")][0].high == 0.006
    assert ("loop", "power_mw") not in spec


def test_project_rows_are_read_beside_the_specification():
    spec = crossings.spec_limits()
    assert spec[("band", "count_error")] == [Limit(None, 0.25, "specification band_count_error")]
    assert spec[("band", "leakage_shift_lsb")][0].high == 4
    assert spec[("finedac", "handover_ps")] == [Limit(None, 5, "specification fine_handover")]


def test_rows_of_two_files_add_up(tmp_path):
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    first.write_text('[[spec]]\nname = "a"\nfigure = "dco.gain"\nmin = 1\n')
    second.write_text('[[spec]]\nname = "b"\nfigure = "dco.gain"\nmax = 3\n')
    assert crossings.spec_limits(first, second)[("dco", "gain")] == [Limit(1, None, "specification a"),
                                                                      Limit(None, 3, "specification b")]


def test_cells_hold_the_extraction_and_the_other_schematics(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text("* generated\n* baton_dco_core, extracted by Magic\n.subckt baton_dco_core vdd\n.ends\n")
    text = crossings.cells_text(core)
    assert text.count(".subckt baton_dco_core ") == 1
    for cell in crossings.CELLS:
        assert f".subckt {cell} " in text
    assert "baton_dco_core" not in crossings.CELLS


def test_cells_without_the_extraction_fail(tmp_path):
    with pytest.raises(CrossingError, match="missing"):
        crossings.cells_text(tmp_path / "core.spice")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt baton_dco_core vdd\n.ends\n")
    with pytest.raises(CrossingError, match="not the core's extraction"):
        crossings.cells_text(schematic)


def test_main_refuses_to_run_without_the_extraction(output, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", Path(__file__).resolve().parent.parent)
    monkeypatch.setattr(crossings, "CORE", output / "missing.spice")
    assert crossings.main(["--bench", "dco", "--crossing", "slow_cold"]) == 1
    assert not (output / "dco").exists()


def test_specification_row_without_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "dco.gain"\n')
    with pytest.raises(CrossingError):
        crossings.spec_limits(path)


# ---------------------------------------------------------------- runs
@pytest.fixture
def output(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    return tmp_path


def write_run(folder, log, code=0):
    folder.mkdir(parents=True)
    (folder / "bench.log").write_text(log)
    (folder / "exit.txt").write_text(f"exit = {code}\ncpu_s = 12.5\n")


def dco_log(f_max):
    values = dict.fromkeys(DCO.figures, 1.0)
    values.update(f_min_mhz=370.0, f_max_mhz=f_max, coarse_step_pct=0.8)
    return "".join(f"{name} = {value:.6g}\n" for name, value in values.items())


def test_collect_judges_every_limit(output):
    write_run(output / "dco" / "slow_cold", dco_log(850.0))
    rows, cpu = crossings.collect(DCO, "slow_cold", crossings.spec_limits())
    verdicts = {(row["figure"], row["limit"].low if row["limit"] else None): row["verdict"] for row in rows}
    assert verdicts[("f_max_mhz", 800)] == "met"
    assert verdicts[("f_max_mhz", 880)] == "missed"
    assert verdicts[("alpha_400", None)] == ""
    assert cpu == 12.5


def test_collect_of_a_bench_check(output):
    write_run(output / "bias" / "fast_hot", BIAS_LOG)
    rows, _ = crossings.collect(BIAS, "fast_hot", crossings.spec_limits())
    verdicts = {row["figure"]: row["verdict"] for row in rows}
    assert verdicts["startup_ok"] == "met"
    assert verdicts["disable_ok"] == "missed"
    assert verdicts["settle_ns"] == "missed"


def test_collect_fails_on_a_failed_or_missing_run(output):
    spec = crossings.spec_limits()
    with pytest.raises(CrossingError, match="not run"):
        crossings.collect(BIAS, "slow_cold", spec)
    write_run(output / "bias" / "slow_cold", BIAS_LOG, code=1)
    with pytest.raises(CrossingError, match="exited"):
        crossings.collect(BIAS, "slow_cold", spec)
    write_run(output / "bias" / "fast_hot", BIAS_LOG + "Timestep too small\n")
    with pytest.raises(CrossingError):
        crossings.collect(BIAS, "fast_hot", spec)
    write_run(output / "dco" / "slow_cold", dco_log(850.0).replace("f_max_mhz", "f_top"))
    with pytest.raises(CrossingError):
        crossings.collect(DCO, "slow_cold", spec)


def test_table_lists_failed_runs():
    lines = crossings.table_lines([], {(BIAS, "slow_cold"): "not run"}, {})
    assert any("failed: not run" in line for line in lines)


def test_main_fails_when_a_run_is_missing(output):
    assert crossings.main(["--collect", "--bench", "bias", "--crossing", "slow_cold"]) == 1
    assert "failed: not run" in (output / "table.md").read_text()


# ---------------------------------------------------------------- headers and decks
LIBRARY = """* kit
.lib tt
.include continuous/parameters_fet_tt.spice
.endl tt
.lib ss
.param corner_factor=1
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl ss
"""
KIT_FILES = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_low.spice",
             "continuous/parameters_cap_low.spice", "rescap/res_low__cap_low.spice",
             "rescap/res_low__cap_low__lin.spice"]


def kit(tmp_path, text=LIBRARY, files=KIT_FILES):
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("*\n")
    library = tmp_path / "sky130.lib.spice"
    library.write_text(text)
    return library


def test_header_swaps_the_passives(tmp_path):
    crossing = crossings.Crossing("ss", 1.71, 125, "low", "")
    text = crossings.header_text("slow_low_rc", crossing, kit(tmp_path))
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes == [str(tmp_path / name) for name in KIT_FILES]
    assert ".param corner_factor=1" in text
    assert text.splitlines()[-2:] == [".temp 125", ".param vdd=1.71"]


def test_header_of_a_wrong_section_or_kit_fails(tmp_path):
    library = kit(tmp_path)
    with pytest.raises(CrossingError):
        crossings.header_text("x", crossings.Crossing("nokit", 1.71, 125, "low", ""), library)
    with pytest.raises(CrossingError):
        crossings.header_text("x", crossings.Crossing("ss", 1.71, 125, "high", ""), library)
    plain = LIBRARY.replace("parameters_res_nom", "parameters_res_low")
    with pytest.raises(CrossingError):
        crossings.header_text("x", crossings.Crossing("ss", 1.71, 125, "low", ""), kit(tmp_path, plain))


DECK = """BATON test deck
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cell.sp
.param vdd = 1.8
.param width = 0.9n
.temp 27
v1 a 0 {vdd}
.end
"""


def test_deck_takes_the_crossing_header(tmp_path):
    (tmp_path / "cell.sp").write_text("*\n")
    deck = tmp_path / "bench.sp"
    text = crossings.prepare_deck(DECK, deck, "/runs/header.spice")
    lines = text.splitlines()
    assert lines[:3] == ["BATON test deck", ".include /runs/header.spice", f".include {tmp_path / 'cell.sp'}"]
    assert ".param width = 0.9n" in lines and "v1 a 0 {vdd}" in lines
    assert not any(line.startswith((".lib", ".temp", ".param vdd")) for line in lines)


@pytest.mark.parametrize("text", [
    DECK.replace(".include cell.sp", ".include nosuch.sp"),
    DECK.replace(".lib /opt", "* .lib /opt"),
    DECK + ".lib other.lib ss\n",
    DECK.split("\n", 1)[1],
])
def test_deck_without_its_parts_fails(tmp_path, text):
    (tmp_path / "cell.sp").write_text("*\n")
    with pytest.raises(CrossingError):
        crossings.prepare_deck(text, tmp_path / "bench.sp", "/runs/header.spice")


def test_optional_figure_is_judged_only_when_printed(output):
    finedac = next(bench for bench in crossings.BENCHES if bench.name == "finedac")
    log = "".join(f"{name} = 0.001\n" for name in finedac.figures)
    write_run(output / "finedac" / "slow_cold", log)
    rows, _ = crossings.collect(finedac, "slow_cold", crossings.spec_limits())
    assert "handover_ps" not in [row["figure"] for row in rows]
    write_run(output / "finedac" / "fast_hot", log + "handover_ps = 6.5\n")
    rows, _ = crossings.collect(finedac, "fast_hot", crossings.spec_limits())
    assert [row["verdict"] for row in rows if row["figure"] == "handover_ps"] == ["missed"]
    write_run(output / "finedac" / "slow_low_rc", log + "handover_ps = x\n")
    with pytest.raises(CrossingError):
        crossings.collect(finedac, "slow_low_rc", crossings.spec_limits())
