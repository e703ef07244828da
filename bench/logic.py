#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  Logic bench around the model, and the reset test
# ------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL = ["rtl/baton_ctrl.sv", "rtl/baton_loop_filter.sv", "rtl/baton_fine_encoder.sv",
       "rtl/baton_edge_counter.sv", "rtl/baton_band_search.sv", "rtl/baton_lock_detector.sv"]
MODEL = ["model/baton_analog_model.sv", "model/baton_dco_model.sv",
         "model/baton_divider_model.sv", "model/baton_bbpd_model.sv"]

# Case name and the model's plusargs; None marks an end-code case
CASES = [
    ("cold_start_n8",      []),
    ("cold_start_n12",     []),
    ("cold_start_n16",     []),
    ("unreachable_target", ["+fscale=0.4"]),
    ("end_code_0_locks",   None),
    ("end_code_511_locks", None),
    ("end_code_0_fails",   None),
    ("divide_16_to_15",    []),
    ("frequency_step",     ["+fstep_pct=3@70"]),
    ("timeout_retries",    []),
    ("refused_divide",     []),
    ("manual_presets",     []),
    ("manual_gear_0",      []),
    ("manual_gear_1",      []),
    ("manual_gear_2",      []),
    ("manual_gear_3",      []),
]

# End code, target and the DCO frequency at that code over the target. The
# model's frequency is scaled to it from its own figure at the end code. Code
# 511 sits 1.5% under its target, because one count is 0.8% and the top codes
# are about 0.1% apart, so a smaller gap can end the search a few codes lower.
END_CODES = {
    "end_code_0_locks":   (0,   400e6, 1.005),
    "end_code_511_locks": (511, 800e6, 0.985),
    "end_code_0_fails":   (0,   400e6, 1.05),
}

SIMULATIONS = 2
RESULT = re.compile(r"^(PASS|FAIL)  (\S+)")
COARSE = re.compile(r"^coarse_end (\d+) (\S+)$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")


class BenchError(RuntimeError):
    pass


def log(text):
    sys.stderr.write(text.rstrip("\n") + "\n")


# ---------------------------------------------------------------- build
def build(folder, top, sources):
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(ROOT / name) for name in sources]
    for name in sources:
        if not (ROOT / name).is_file():
            raise BenchError(f"missing {name}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{result.stderr}")
    return image


def simulate(folder, image, arguments, name):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return result


# ---------------------------------------------------------------- results
def case_result(name, returncode, stdout):
    """True or False from the case's one result line, or None when the run gave none."""
    lines = [line for line in stdout.splitlines() if RESULT.match(line)]
    if returncode != 0 or len(lines) != 1 or RESULT.match(lines[0]).group(2) != name:
        return None, f"{name}: the simulation ended without a result (exit {returncode})"
    return RESULT.match(lines[0]).group(1) == "PASS", lines[0]


def unknown_outputs(returncode, stdout):
    """The reset test's count of unknown output bits, or None when it printed none."""
    found = [UNKNOWN.match(line) for line in stdout.splitlines() if UNKNOWN.match(line)]
    if len(found) != 1:
        return None
    count = int(found[0].group(1))
    if count == 0 and returncode != 0:
        return None
    return count


def coarse_ends(returncode, stdout):
    """DCO frequency at codes 0 and 511 from the coarse_ends run, or None."""
    found = {}
    for line in stdout.splitlines():
        match = COARSE.match(line)
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                return None
    ends = {code for code, _, _ in END_CODES.values()}
    passed, _ = case_result("coarse_ends", returncode, stdout)
    if not passed or set(found) != ends or not all(value > 0 for value in found.values()):
        return None
    return found


def end_code_plusargs(coarse):
    """Each end-code case's fscale, from the measured end frequencies."""
    return {name: [f"+fscale={target * over / coarse[code]:.6f}"]
            for name, (code, target, over) in END_CODES.items()}


def run_case(folder, image, case):
    name, plusargs = case
    result = simulate(folder, image, [f"+case={name}"] + plusargs, name)
    return (name, *case_result(name, result.returncode, result.stdout))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    bench_image = build(folder, "tb_baton_logic", ["tests/logic/tb_baton_logic.sv"] + RTL + MODEL)
    reset_image = build(folder, "tb_baton_reset", ["tests/rtl/tb_baton_reset.sv"] + RTL)

    # end frequencies of the model, then every case
    probe = simulate(folder, bench_image, ["+case=coarse_ends"], "coarse_ends")
    coarse = coarse_ends(probe.returncode, probe.stdout)
    if coarse is None:
        raise BenchError("the coarse_ends run gave no frequencies at codes 0 and 511")
    log(f"model at fine code 512: {coarse[0] / 1e6:.2f} MHz at band 0, {coarse[511] / 1e6:.2f} MHz at band 511")
    scaled = end_code_plusargs(coarse)
    cases = [(name, scaled[name] if plusargs is None else plusargs) for name, plusargs in CASES]

    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        results = list(pool.map(lambda case: run_case(folder, bench_image, case), cases))
    broken = [text for _, passed, text in results if passed is None]
    for _, _, text in results:
        log(text)
    failures = sum(1 for _, passed, _ in results if not passed)

    # reset test
    result = simulate(folder, reset_image, [], "tb_baton_reset")
    unknown = unknown_outputs(result.returncode, result.stdout)
    if unknown is None:
        broken.append(f"the reset test printed no unknown_outputs figure (exit {result.returncode})")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"logic bench: {len(CASES)} cases, {failures} failed; CPU {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"failures = {failures}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    if broken:
        raise BenchError("; ".join(broken))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        log(f"bench failed: {error}")
        sys.exit(1)
