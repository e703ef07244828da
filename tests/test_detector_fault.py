# ------------------------------------------------------------------------------
# test_detector_fault.py  Planted arbiter fault applies to the detector
# ------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def stacks(path):
    gates = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] in (["xm_ar_ni"], ["xm_ar_nf"], ["xm_br_ni"], ["xm_br_nf"]):
            gates[words[0]] = (words[1], words[2], words[3])
    return gates


def test_arbiter_fault_swaps_the_divided_stack_only(tmp_path):
    (tmp_path / "analog").mkdir()
    shutil.copy(ROOT / "analog" / "baton_bbpd.sp", tmp_path / "analog")
    patch = ROOT / "tests" / "faults" / "circuit_arbiter_stack.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)

    before = stacks(ROOT / "analog" / "baton_bbpd.sp")
    after = stacks(tmp_path / "analog" / "baton_bbpd.sp")
    assert before["xm_ar_ni"] == after["xm_ar_ni"] == ("won_ref", "ref_clk", "stk_ref")
    assert before["xm_br_ni"] == ("won_div", "div_clk", "stk_div")
    assert after["xm_br_ni"] == ("won_div", "won_ref", "stk_div")
    assert after["xm_br_nf"] == ("stk_div", "div_clk", "vss")
