#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py  Random-jitter estimate of the PLL at 800 MHz
# ------------------------------------------------------------------------------
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import baton_bench as bench                                          # noqa: E402
import baton_dco                                                     # noqa: E402
import baton_measure as measure                                      # noqa: E402
import baton_noise as noise                                          # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
RUN             = "noise bench"
CAVEAT          = ("rj_ps is an estimate from simulated sensitivities and device noise applied to the "
                   "linearised loop, not a measured jitter: ngspice has no periodic noise analysis and its "
                   "devices are silent in transient")
UNIT_STATES     = "LTHTL"
LIMIT_FRACTIONS = 8
RECURRENCE      = 2 ** 18
SEGMENT         = 2 ** 15
SETTLE_CYCLES   = 4096
SEED            = 1
LIMIT_PS        = 12.0
CSV             = "phase_noise.csv"


# ------------------------------------------------------------------------------
# Table of the plot
# ------------------------------------------------------------------------------
def write_csv(path, grid, result, carrier_hz, rates, notes):
    sources = [source for source in noise.SOURCES if source in result["densities"]]
    rows = ["# " + note for note in notes]
    rows.append("offset_hz," + ",".join(f"{source}_dbc" for source in sources) + ",total_dbc,free_running_dbc")
    total = sum(result["densities"].values())
    free = sum(rates.values()) / (2 * math.pi * grid) ** 2
    to_dbc = lambda density: 10 * np.log10(np.maximum((2 * math.pi * carrier_hz) ** 2 * density / 2, 1e-300))
    columns = [to_dbc(result["densities"][source]) for source in sources] + [to_dbc(total), to_dbc(free)]
    inside = (grid >= noise.BAND_LOW_HZ * 0.999) & (grid <= noise.BAND_HIGH_HZ * 1.001)
    for index in np.flatnonzero(inside):
        rows.append(f"{grid[index]:.6g}," + ",".join(f"{column[index]:.3f}" for column in columns))
    Path(path).write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    setup = bench.Setup("noise")
    if setup.behavioural:
        raise bench.BenchError("the noise bench runs no behavioural stand-ins")
    run = f"{setup.source}, {RUN} at {setup.corner}"
    gear = noise.lock_gear((ROOT / "rtl" / "baton_ctrl.sv").read_text(),
                           (ROOT / "rtl" / "baton_loop_filter.sv").read_text())

    # lock point and loop steps
    lock = noise.lock_point(setup)
    band, fine = lock["band"], lock["fine"]
    unit, = baton_dco.unit_figures(setup, [(band, fine)], "prop_unit", [noise.TARGET_HZ], UNIT_STATES)
    if not lock["lsb_hz"] > 0:
        raise bench.BenchError(f"non-physical LSB {lock['lsb_hz']:g} Hz")
    period_ref = 1 / noise.REFERENCE_HZ
    held_s, rise_loss_s = noise.switch_units(unit["static_hz"] * gear["prop_units"],
                                             unit["toggled_hz"] * gear["prop_units"], noise.TARGET_HZ)
    lsb_s = lock["lsb_hz"] / noise.TARGET_HZ * period_ref
    loop = noise.switch_loop(held_s, rise_loss_s, lsb_s * gear["integral_lsb"])

    # ring sensitivity, current gain and bias points
    text = setup.netlist.read_text()
    probe = setup.dir / "baton_dco_core_noise.sp"
    probe.write_text(noise.probe_copy(text))
    period = 1 / noise.TARGET_HZ
    schedule = noise.kick_schedule(period)
    (setup.dir / noise.TRACE).unlink(missing_ok=True)
    bench.run_deck(setup, "isf", noise.isf_deck(setup, probe, band, fine, period, schedule))
    try:
        isf = noise.read_isf(setup.dir / noise.TRACE, schedule, period)
    except measure.MeasureError as error:
        raise bench.BenchError(str(error)) from None
    carrier = 1 / isf["period_s"]
    supply_kick_gain = -carrier * np.mean([value for _, value in isf["sensitivity"][noise.SUPPLY_NODE]])

    # arbiter sensitivity at its decision
    arbiter, channel = noise.detector_copy(text)
    arbiter_path = setup.dir / "baton_bbpd_noise.sp"
    arbiter_path.write_text(arbiter)
    (setup.dir / noise.DETECTOR_TRACE).unlink(missing_ok=True)
    bench.run_deck(setup, "detector", noise.detector_deck(setup, arbiter_path))
    try:
        decision = noise.read_detector(setup.dir / noise.DETECTOR_TRACE, setup.vdd)
    except measure.MeasureError as error:
        raise bench.BenchError(str(error)) from None

    # device noise
    ring = noise.ring_devices(text)
    kinds = noise.core_sources(text)
    for name in [*noise.SUPPLY_TABLES.values(), noise.RING_TABLE, noise.DETECTOR_TABLE]:
        (setup.dir / name).unlink(missing_ok=True)
    frozen_lines = noise.frozen_detector(channel, decision["points"], setup.vdd)
    _, printed, _ = bench.run_deck(setup, "device_noise",
                                   noise.noise_deck(setup, probe, band, fine, isf["vring_v"], ring, isf["points"],
                                                    frozen_lines))
    tables = {state: noise.read_noise_table(setup.dir / name) for state, name in noise.SUPPLY_TABLES.items()}
    supply = noise.supply_sources(tables, kinds)
    ring_freqs, ring_columns = noise.read_noise_table(setup.dir / noise.RING_TABLE)
    ring_densities = noise.ring_noise(ring_freqs, ring_columns, len(isf["phases"]))
    sensitivity = noise.ring_sensitivity(isf["sensitivity"], isf["phases"])
    detector_freqs, detector_columns = noise.read_noise_table(setup.dir / noise.DETECTOR_TABLE)
    frozen = noise.frozen_noise(detector_columns, len(channel), len(decision["instants_s"]))
    supply_amps = printed.get("supply_current")
    if supply_amps is None or not supply_amps > 0:
        raise bench.BenchError("the noise deck printed no supply current of the ring")
    decks_s = bench.child_cpu()

    # budget
    grid = np.geomspace(noise.SIGMA_LOW_HZ, noise.REFERENCE_HZ / 2, noise.GRID_POINTS)
    rates = noise.rate_densities(grid, supply, isf["gain_hz_per_a"], noise.TARGET_HZ, ring_densities, sensitivity)
    detector_white, detector, detector_flicker = noise.detector_density(
        grid, detector_freqs, frozen, noise.channel_sensitivity(channel, decision["sensitivity"]),
        noise.DETECTOR_SPACING)
    steps_q = gear["integral_lsb"] * 2 ** gear["fraction_bits"]
    fractions = np.arange(LIMIT_FRACTIONS) / LIMIT_FRACTIONS
    cycles = [noise.limit_cycle(loop, held_s, rise_loss_s, lsb_s, steps_q, fraction, bits=gear["fraction_bits"])
              for fraction in fractions]
    limit_s = math.sqrt(np.mean(np.square(cycles)))
    result = noise.budget(loop, grid, rates, limit_s, detector)
    crossover = noise.crossover_hz(loop, result["gain"])
    low_pass_db, high_pass_db = noise.peaking_db(loop, result["gain"], grid)
    random_only = noise.budget(loop, grid, rates, 0.0, detector)

    # bang-bang recurrence with the same noise and switch
    fraction = lock["fine_exact"] - fine
    seed = int(setup.seed) if setup.seed else SEED
    increments = noise.timing_noise(grid, sum(rates.values()), RECURRENCE, noise.REFERENCE_HZ, seed)
    decisions = noise.sampled_sequence(grid, detector, RECURRENCE, noise.REFERENCE_HZ, seed + 1)
    noisy = noise.recurrence(loop, held_s, rise_loss_s, lsb_s, steps_q, fraction, increments, decisions,
                             gear["fraction_bits"])
    quiet = noise.recurrence(loop, held_s, rise_loss_s, lsb_s, steps_q, fraction, np.zeros(RECURRENCE),
                             bits=gear["fraction_bits"])
    kept = slice(SETTLE_CYCLES, None)
    total_rms = noise.band_rms(noisy[kept], noise.REFERENCE_HZ, SEGMENT)
    quiet_rms = noise.band_rms(quiet[kept], noise.REFERENCE_HZ, SEGMENT)
    recurrence_rj = noise.recurrence_bound(total_rms, quiet_rms)
    slipped = bool(np.max(np.abs(noisy[kept])) > period_ref / 2)
    pole_state, pole, repaired = noise.bias_pole(loop, grid, rates, limit_s, detector, LIMIT_PS * 1e-12)

    # figures
    sys.stderr.write(f"  {CAVEAT}\n")
    where = f"{run}, band {band}, fine {fine}, N = {noise.RATIO}"
    bench.report("rj_ps", result["rj"] * 1e12, "ps",
                 where + ", linearised loop, 10 kHz to 25 MHz, estimate from simulated sensitivities and device noise")
    bench.report("rj_recurrence_ps", recurrence_rj * 1e12, "ps",
                 where + f", bang-bang recurrence of {RECURRENCE} cycles with seeded noise of the same densities "
                 "and the same switch, 10 kHz to 25 MHz, limit cycle included, so a bound on its random part")
    bench.report("rj_recurrence_quiet_ps", quiet_rms * 1e12, "ps",
                 where + f", the same recurrence without noise, 10 kHz to 25 MHz")
    bench.report("recurrence_slips", int(slipped), "", where + ", error beyond half a reference period")
    bench.report("crossover_mhz", crossover / 1e6, "MHz", where + ", open-loop gain 1")
    bench.report("peaking_db", low_pass_db, "dB", where + ", reference and detector to output")
    bench.report("peaking_dco_db", high_pass_db, "dB", where + ", DCO to output")
    bench.report("sigma_ps", result["sigma"] * 1e12, "ps", where + ", random part and limit cycle in quadrature")
    bench.report("sigma_random_ps", result["random"] * 1e12, "ps",
                 where + ", left at the detector by the DCO's and the detector's noise")
    bench.report("sigma_limit_ps", limit_s * 1e12, "ps",
                 where + f", noiseless recurrence, rms over {LIMIT_FRACTIONS} lock points between codes")
    bench.report("detector_gain_per_ps", result["gain"] * 1e-12, "1/ps", where + ", sqrt(2/pi)/sigma")
    bench.report("sigma_solved", int(result["solved"]), "", where + ", 0 when no sigma up to a quarter period holds")
    for source in noise.SOURCES:
        part = result["parts"][source]
        bench.report(f"rj_{source}_ps", part * 1e12, "ps", where)
        bench.report(f"share_{source}_pct", 100 * (part / result["rj"]) ** 2, "%", where + ", share of rj_ps squared")
    bench.report("rj_random_sigma_ps", random_only["rj"] * 1e12, "ps",
                 where + ", detector sigma of the random part alone, for comparison")
    bench.report("detector_white_ps", math.sqrt(detector_white) * 1e12, "ps",
                 run + ", the arbiter's white timing noise a decision, from its devices' .noise and kicks")
    index = int(np.argmin(np.abs(grid - 1e5)))
    sys.stderr.write(f"  arbiter: flicker timing density {detector_flicker[index]:.3g} s^2/Hz at 100 kHz against "
                     f"{2 * detector_white / noise.REFERENCE_HZ:.3g} s^2/Hz of white\n")
    bench.report("detector_slope_mv_per_ps", decision["slope_v_per_s"] * 1e-9, "mV/ps",
                 run + ", won_ref less won_div at the read, per ps of skew")
    bench.report("detector_peak_ps_per_fc", decision["peak_s_per_c"] * 1e-3, "ps/fC",
                 run + ", largest timing per charge of the ref side's nodes")
    bench.report("detector_mirror", decision["mirror"], "", run + ", largest div-side kick error over the peak")
    bench.report("bias_pole_needed", int(pole_state != "met"), "",
                 where + f", 0 when the budget meets {LIMIT_PS:g} ps without a low-pass on the bias source")
    if pole_state == "found":
        bench.report("bias_pole_for_limit_khz", pole / 1e3, "kHz",
                     where + f", first-order low-pass on the bias source that gives {LIMIT_PS:g} ps")
        parts = ", ".join(f"{source} {repaired['parts'][source] * 1e12:.2f}" for source in noise.SOURCES)
        sys.stderr.write(f"  with that low-pass: rj {repaired['rj'] * 1e12:.2f} ps, sigma "
                         f"{repaired['sigma'] * 1e12:.2f} ps, crossover "
                         f"{noise.crossover_hz(loop, repaired['gain']) / 1e6:.3f} MHz; by source (ps): {parts}\n")
    elif pole_state == "short":
        sys.stderr.write(f"  no low-pass on the bias source above {noise.POLE_LOW_HZ:g} Hz brings rj to {LIMIT_PS:g} ps\n")
    else:
        sys.stderr.write(f"  the budget meets {LIMIT_PS:g} ps without a low-pass on the bias source\n")
    bench.report("band_800", band, "", run + ", nearest band at fine 512, bb toggling")
    bench.report("fine_800", fine, "", run + ", bb toggling")
    bench.report("prop_unit_static_hz", unit["static_hz"], "Hz", run + ", one unit, bb held high and low")
    bench.report("prop_unit_toggled_hz", unit["toggled_hz"], "Hz", run + ", one unit, bb toggling")
    bench.report("rise_loss_ps", rise_loss_s * 1e12, "ps",
                 run + f", {gear['prop_units']} unit, timing lost at each rise of bb")
    bench.report("prop_step_ps", loop.prop_s * 1e12, "ps",
                 run + f", {gear['prop_units']} unit, a decision, half the held unit")
    bench.report("prop_step_nyquist_ps", noise.proportional_gain(loop, [noise.REFERENCE_HZ / 2])[0] * 1e12, "ps",
                 run + f", {gear['prop_units']} unit, a decision at 25 MHz, half the toggled unit")
    bench.report("prop_step_crossover_ps", noise.proportional_gain(loop, [crossover])[0] * 1e12, "ps",
                 run + f", {gear['prop_units']} unit, a decision at the crossover")
    bench.report("integral_step_ps", loop.integral_s * 1e12, "ps",
                 run + f", {gear['integral_lsb']:g} LSB, a decision")
    bench.report("lsb_hz", lock["lsb_hz"], "Hz", run + ", fine curve at the band")
    bench.report("current_gain_hz_per_ua", isf["gain_hz_per_a"] * 1e-6, "Hz/uA", run + ", 5 uA step into vring")
    bench.report("kick_gain_ratio", supply_kick_gain / isf["gain_hz_per_a"], "",
                 run + ", current gain from the vring kicks over that from the step")
    bench.report("isf_residue_ps", isf["residue_s"] * 1e12, "ps", run + ", largest lag change at the last edge read")
    bench.report("ring_supply_ma", supply_amps * 1e3, "mA", run + ", into vring at its mean")
    bench.report("vring_v", isf["vring_v"], "V", run + ", mean over four cycles")
    bench.report("carrier_mhz", carrier / 1e6, "MHz", run + ", free chain of the sensitivity run")
    for node in noise.KICK_NODES:
        values = np.array([value for _, value in isf["sensitivity"][node]])
        sys.stderr.write(f"  {node}: {len(values)} kicks, delay per charge {values.min() * 1e-3:+.3f} to "
                         f"{values.max() * 1e-3:+.3f} ps/fC, mean {values.mean() * 1e-3:+.3f}, "
                         f"rms {math.sqrt(np.mean(values ** 2)) * 1e-3:.3f}\n")
    for node in noise.DETECTOR_KICKED:
        values = decision["sensitivity"][node]
        sys.stderr.write(f"  arbiter {node}: {len(values)} kicks from {decision['instants_s'][0] * 1e12:+.0f} to "
                         f"{decision['instants_s'][-1] * 1e12:+.0f} ps about the reference pin's edge, timing per "
                         f"charge {values.min() * 1e-3:+.3f} to {values.max() * 1e-3:+.3f} ps/fC\n")
    sys.stderr.write(f"  detector sigma solved in {result['steps']} bisection steps; limit cycle over lock points "
                     f"{min(cycles) * 1e12:.2f} to {max(cycles) * 1e12:.2f} ps rms\n")
    sys.stderr.write(f"  recurrence: {total_rms * 1e12:.2f} ps with noise, {quiet_rms * 1e12:.2f} ps without, "
                     f"largest error {np.max(np.abs(noisy[kept])) * 1e12:.1f} ps\n")
    if not result["solved"]:
        sys.stderr.write("  no detector sigma up to a quarter of the reference period holds against the noise "
                         "that the loop leaves, so the linearised loop does not hold lock and every figure above "
                         "is taken at that quarter period, a bound\n")
    if slipped:
        sys.stderr.write("  the recurrence's error passed half a reference period, so the bang-bang loop slips "
                         "cycles with this noise\n")
    notes = [f"{RUN}, {setup.corner} corner, {setup.source}, band {band}, fine {fine}, N = {noise.RATIO}",
             f"crossover_hz = {crossover:.6g}", f"rj_ps = {result['rj'] * 1e12:.4g}",
             f"rj_recurrence_ps = {recurrence_rj * 1e12:.4g}",
             f"sigma_ps = {result['sigma'] * 1e12:.4g}", "estimate from simulated sensitivities and device noise"]
    write_csv(setup.dir / CSV, grid, result, noise.TARGET_HZ, rates, notes)
    cpu_s = bench.child_cpu() + time.process_time()
    sys.stderr.write(f"  CPU: {decks_s:.1f} s in ngspice, {cpu_s - decks_s:.1f} s in the budget's arithmetic\n")
    bench.report("cpu_s", cpu_s, "s", run + ", ngspice and the bench's own process")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, OSError, ValueError, ZeroDivisionError) as error:
        bench.fail(str(error))
