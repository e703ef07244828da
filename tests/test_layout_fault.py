# ------------------------------------------------------------------------------
# test_layout_fault.py  Planted layout fault applies to the core's script
# ------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_layout_fault_drops_the_copy_via(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "baton_dco_core.tcl", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "layout_copy_via.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    before = (ROOT / "layout" / "baton_dco_core.tcl").read_text().splitlines()
    after = (tmp_path / "layout" / "baton_dco_core.tcl").read_text().splitlines()
    assert len(before) - len(after) == 1
    assert [line for line in before if line not in after] == ["v2 $cx2 $ccopy_y"]
