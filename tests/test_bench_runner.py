# ------------------------------------------------------------------------------
# test_bench_runner.py  CPU seconds of one process, read when it is reaped
# ------------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import baton_bench as bench


def burner(seconds, code=0):
    """A process that spends the given CPU seconds, then exits with code."""
    return [sys.executable, "-c",
            "import sys, time\n"
            f"while time.process_time() < {seconds}: pass\n"
            f"sys.exit({code})"]


def test_cpu_of_one_process(tmp_path):
    code, cpu = bench.run_process(burner(0.6), tmp_path, tmp_path / "a.log", 60)
    assert code == 0
    assert 0.6 <= cpu < 1.0


@pytest.mark.parametrize("order", [(0.3, 0.9), (0.9, 0.3)])
def test_processes_side_by_side_keep_their_own_cpu(tmp_path, order):
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(bench.run_process, burner(seconds), tmp_path, tmp_path / f"{index}.log", 60)
                for index, seconds in enumerate(order)]
        found = [run.result() for run in runs]
    for seconds, (code, cpu) in zip(order, found):
        assert code == 0
        assert seconds <= cpu < seconds + 0.4


def test_exit_code_and_output_kept(tmp_path):
    log = tmp_path / "b.log"
    code, _ = bench.run_process([sys.executable, "-c", "print('x = 1'); import sys; sys.exit(3)"],
                                tmp_path, log, 60)
    assert code == 3
    assert "x = 1" in log.read_text()


def test_streams_kept_apart(tmp_path):
    """A message on the error stream never lands inside a line of the output stream."""
    log = tmp_path / "e.log"
    script = ("import sys\n"
              "sys.stdout.write('fine400_308 = ')\n"
              "sys.stderr.write('Note: Starting dynamic gmin stepping\\n'); sys.stderr.flush()\n"
              "sys.stdout.write('3.2346e-04\\n')\n")
    code, _ = bench.run_process([sys.executable, "-c", script], tmp_path, log, 60)
    lines = log.read_text().splitlines()
    assert code == 0
    assert lines == ["fine400_308 = 3.2346e-04", "Note: Starting dynamic gmin stepping"]
    assert not (tmp_path / "e.log.stderr").exists()


def test_time_out_gives_no_exit_code(tmp_path):
    code, _ = bench.run_process([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path,
                                tmp_path / "c.log", 0.5)
    assert code is None


def test_missing_program_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.run_process(["no_such_program_baton"], tmp_path, tmp_path / "d.log", 5)


def test_printed_figure_is_returned_as_printed():
    assert bench.printed({"freq_0": 7.5e8, "freq_1": -2.0}, "freq_1") == -2.0


@pytest.mark.parametrize("figures", [{}, {"freq_0": None}, {"freq_0": float("nan")}, {"freq_0": float("inf")}])
def test_printed_figure_missing_or_not_finite_fails(figures):
    with pytest.raises(bench.BenchError):
        bench.printed(figures, "freq_0")
