# ------------------------------------------------------------------------------
# test_logic_bench.py  Result parsing of the logic bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import logic


# ---------------------------------------------------------------- cases
def test_pass_and_fail_lines():
    assert logic.case_result("cold_start_n8", 0, "PASS  cold_start_n8  lock 43.56 us\n")[0] is True
    passed, text = logic.case_result("refused_divide", 0, "x\nFAIL  refused_divide    missed: lock kept\n")
    assert passed is False and "missed" in text


def test_missing_or_garbled_result_is_no_result():
    assert logic.case_result("timeout_retries", 0, "")[0] is None
    assert logic.case_result("timeout_retries", 0, "PASS timeout_retries\n")[0] is None
    assert logic.case_result("timeout_retries", 0, "PASS  cold_start_n8  \n")[0] is None
    assert logic.case_result("timeout_retries", 0, "PASS  timeout_retries\nPASS  timeout_retries\n")[0] is None


def test_crash_after_a_result_is_no_result():
    assert logic.case_result("manual_presets", 1, "PASS  manual_presets\n")[0] is None


def test_every_case_is_listed_once():
    names = [name for name, _ in logic.CASES]
    assert len(names) == len(set(names)) == 16
    assert {f"manual_gear_{gear}" for gear in range(4)} <= set(names)
    assert ("unreachable_target", ["+fscale=0.4"]) in logic.CASES
    assert {name for name, plusargs in logic.CASES if plusargs is None} == set(logic.END_CODES)


# ---------------------------------------------------------------- end codes
PROBE = "coarse_end 0 3.300000e+08\ncoarse_end 511 1.100000e+09\nPASS  coarse_ends  \n"


def test_coarse_ends_and_scales():
    coarse = logic.coarse_ends(0, PROBE)
    assert coarse == {0: 330e6, 511: 1100e6}
    scaled = logic.end_code_plusargs(coarse)
    assert scaled["end_code_0_locks"] == ["+fscale=1.218182"]
    assert scaled["end_code_511_locks"] == ["+fscale=0.716364"]
    assert scaled["end_code_0_fails"] == ["+fscale=1.272727"]


def test_coarse_ends_missing_or_garbled():
    assert logic.coarse_ends(0, "") is None
    assert logic.coarse_ends(0, PROBE.replace("PASS", "FAIL")) is None
    assert logic.coarse_ends(0, PROBE.replace("coarse_end 511", "coarse_end 510")) is None
    assert logic.coarse_ends(0, PROBE.replace("1.100000e+09", "1.1e+09x")) is None
    assert logic.coarse_ends(0, PROBE.replace("3.300000e+08", "-3.3e+08")) is None
    assert logic.coarse_ends(1, PROBE) is None


# ---------------------------------------------------------------- reset test
def test_unknown_outputs_figure():
    assert logic.unknown_outputs(0, "unknown_outputs = 0\n") == 0
    assert logic.unknown_outputs(1, "unknown_outputs = 18\nFATAL\n") == 18


def test_unknown_outputs_missing_or_garbled():
    assert logic.unknown_outputs(0, "") is None
    assert logic.unknown_outputs(0, "unknown_outputs = x\n") is None
    assert logic.unknown_outputs(0, "unknown_outputs = 0\nunknown_outputs = 0\n") is None
    assert logic.unknown_outputs(1, "unknown_outputs = 0\n") is None
