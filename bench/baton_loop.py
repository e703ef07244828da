# ------------------------------------------------------------------------------
# baton_loop.py  Loop decks, fitted stand-ins and run figures
# ------------------------------------------------------------------------------
import subprocess

import numpy as np

import baton_bench as bench
import baton_cosim_netlist as cosim
import baton_measure as measure
import baton_netlist as net

RATIO          = 16
TARGET_HZ      = 800e6
REFERENCE_HZ   = 50e6
PERIOD         = 1 / REFERENCE_HZ
LOCK_GEAR      = 3
RESET_CYCLES   = 11   # the probe below must start after the band line's start tail and end before the write
EDGE_S         = 150e-12
SOURCE_OHMS    = 50
BASE_UNITS     = net.BASE_UNITS
FINE_CODES     = 1024
STEP_S         = 200e-12
RUN_CYCLES     = 184
LOCK_CYCLES    = 64
SETTLE_CYCLES  = RUN_CYCLES - LOCK_CYCLES
FINE_MOVE_LSB  = 3
SPREAD_S       = 20e-12
SPREAD_CYCLES  = 32
DECIDE_CYCLES  = 16
HELD_EDGES     = 80
HELD_CYCLES    = 5
RELEASE_BOUND  = 60
FINE_REACH     = 48
START_SETTLE   = 12
TRTOL          = 2
PROBE_FROM_S   = 190e-9  # the deck's start kicks the band line, which settles with about 40 ns at slow (loop notes, section 22)
PROBE_EDGES    = 96
PROBE_REACH    = 32
PRESET_WAIT    = 7
RTL_DIR        = bench.ROOT / "rtl"


class Fit:
    """Oscillator and divider figures that the settling run's stand-ins are fitted to."""

    def __init__(self, band, fine_curve, unit_hz, alpha, divider_delay_s, high_cycles, edge_s=50e-12):
        self.band = band
        self.fine_curve = sorted(fine_curve)
        self.unit_hz = unit_hz
        self.alpha = alpha
        self.divider_delay_s = divider_delay_s
        self.high_cycles = high_cycles
        self.edge_s = edge_s
        codes = [code for code, _ in self.fine_curve]
        if len(codes) < 2 or codes[0] > 0 or codes[-1] < FINE_CODES - 1:
            raise bench.BenchError(f"fine curve must span codes 0 to {FINE_CODES - 1}: {codes}")
        if any(b[1] <= a[1] for a, b in zip(self.fine_curve, self.fine_curve[1:])):
            raise bench.BenchError(f"fine curve does not rise: {self.fine_curve}")
        if not 0 < divider_delay_s < 2e-9 or not 1 <= high_cycles < RATIO:
            raise bench.BenchError(f"divider fit out of range: delay {divider_delay_s:g} s, high {high_cycles}")

    def frequency(self, fine, bb, units=1):
        """Stand-in frequency at a fine code with the switch on (bb = 1) or off."""
        codes, freqs = zip(*self.fine_curve)
        return float(np.interp(fine, codes, freqs)) + (bb - 0.5) * units * self.unit_hz

    def shifted(self, offset_hz):
        """The same fit with the fine curve moved by a measured offset."""
        return Fit(self.band, [(code, freq + offset_hz) for code, freq in self.fine_curve], self.unit_hz,
                   self.alpha, self.divider_delay_s, self.high_cycles, self.edge_s)

    def code_for(self, target_hz):
        """Nearest fine code whose mean frequency (switch at half) is the target."""
        codes, freqs = zip(*self.fine_curve)
        if not freqs[0] <= target_hz <= freqs[-1]:
            raise bench.BenchError(f"{target_hz / 1e6:g} MHz lies outside the fine range "
                                   f"{freqs[0] / 1e6:g} to {freqs[-1] / 1e6:g} MHz")
        return int(round(float(np.interp(target_hz, freqs, codes))))

    def lsb_hz(self, fine):
        """Local slope of the fine curve in Hz a code."""
        codes, freqs = zip(*self.fine_curve)
        for (code_a, freq_a), (code_b, freq_b) in zip(self.fine_curve, self.fine_curve[1:]):
            if code_a <= fine <= code_b:
                return (freq_b - freq_a) / (code_b - code_a)
        raise bench.BenchError(f"fine code {fine} outside the fine curve")


# ---------------------------------------------------------------- logic image
def logic_image(setup, band, fine, name, settle=None, wait=None):
    """The co-simulated logic built with its reset codes at the preset, for one deck.

    With the reset codes at the preset no control line moves at the preset
    writes, so the deck holds its start state until the release, which comes
    settle and wait reference cycles after reset as the wrapper counts them.
    """
    if not (0 <= band <= 511 and 0 <= fine < FINE_CODES):
        raise bench.BenchError(f"no logic image for band {band}, fine {fine}")
    overrides = {"START_BAND": band, "START_FINE": fine, "SETTLE": settle or START_SETTLE,
                 "PRESET_CYCLES": wait or PRESET_WAIT}
    sources = sorted(RTL_DIR.glob("*.sv"))
    if not sources:
        raise bench.BenchError(f"no logic sources in {RTL_DIR}")
    image = setup.dir / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "baton_cosim", "-o", str(image),
               *(f"-Pbaton_cosim.{key}={value}" for key, value in overrides.items()), *map(str, sources)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise bench.BenchError(f"the logic image {name} was not built: {error}") from None
    if done.returncode != 0 or not image.is_file():
        raise bench.BenchError(f"iverilog exited {done.returncode} on {name}: {done.stderr.strip()[:400]}")
    return image


# ---------------------------------------------------------------- reference
def reference_pwl(vdd, stop, shift_from=None, shift=0.0):
    """Reference source, with every edge after shift_from moved by shift."""
    points = ["0 0"]
    cycle = 0
    while True:
        start = (cycle + 0.5) * PERIOD
        if shift_from is not None and start > shift_from:
            start += shift
        if start + PERIOD / 2 > stop:
            break
        points += [f"{start:.6e} 0", f"{start + EDGE_S:.6e} {vdd:g}",
                   f"{start + PERIOD / 2:.6e} {vdd:g}", f"{start + PERIOD / 2 + EDGE_S:.6e} 0"]
        cycle += 1
    return "v_refsrc refsrc 0 pwl(" + " ".join(points) + ")"


# ---------------------------------------------------------------- stand-ins
def _sum(terms):
    return " + ".join(terms)


def fitted_cells(fit, vdd):
    """Oscillator and divider stand-ins, fitted to the characterisation at the corner.

    The oscillator decodes the same pins as the transistor chain: band, fine
    cells and LSB lines, proportional units and bb. Its frequency is the fine
    curve measured with bb toggling, scaled by the band current to the power
    alpha, plus or minus half a proportional step. One d_osc at that frequency
    over N stands in for the ring and the divider together, because nothing in
    the settling run reads the DCO's own edges. Its digital edges leave the solver
    to follow the 50 MHz events rather than the 800 MHz ring.
    """
    half = vdd / 2
    cells = _sum(f"(v(fine_th_n{i})<{half:g})" for i in range(31))
    lsb = _sum(f"(v(fine_lsb{k})>{half:g})*{1 << k}" for k in range(5))
    units = _sum(f"(v(pgain_n{k})<{half:g})*{1 << k}" for k in range(5))
    band = _sum(f"(v(band{k})>{half:g})*{1 << k}" for k in range(9))
    table = ", ".join(f"{code:g}, {freq / 1e6:.9g}" for code, freq in fit.fine_curve)
    pins = " ".join(["vdd", "vss"] + net.band_pins() + net.fine_pins() + net.pgain_pins()
                    + ["bb", "bb_n", "div_rst", "p0", "p1", "p2", "p3", "s", "div_clk"])
    lines = [
        "* fitted oscillator and divider stand-ins (generated by bench/baton_loop.py)",
        f".subckt baton_fit_chain {pins}",
        f"b_code code vss v = 32*({cells}) + {lsb}",
        f"b_units units vss v = {units}",
        f"b_band bandv vss v = {band}",
        f"b_mhz mhz vss v = (pwl(v(code), {table}) * pow(({BASE_UNITS} + v(bandv))/{BASE_UNITS + fit.band}, {fit.alpha:.6g})"
        f" + v(units)*{fit.unit_hz / 1e6:.9g}*((v(bb)>{half:g}) - 0.5))/{RATIO}",
        "a_osc mhz divided_free osc_fit",
        "a_rst [div_rst] [rst_d] fit_in",
        "a_run rst_d run fit_inv",
        "a_gate [divided_free run] divided fit_and",
        "a_out [divided] [div_clk] fit_out",
        f".model osc_fit d_osc(cntl_array=[0 5000] freq_array=[0 5e9] duty_cycle={fit.high_cycles / RATIO:.6g}"
        f" init_phase=0 rise_delay={fit.divider_delay_s:.4e} fall_delay={fit.divider_delay_s:.4e})",
        f".model fit_in adc_bridge(in_low={half:g} in_high={half:g} rise_delay=1e-12 fall_delay=1e-12)",
        ".model fit_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        ".model fit_and d_and(rise_delay=1e-12 fall_delay=1e-12)",
        f".model fit_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={half:g}"
        f" t_rise={fit.edge_s:.3e} t_fall={fit.edge_s:.3e})",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- decks
def _analog(setup, presets, reference, name, fit=None, bridged=(), edges=None, levels=None):
    """Supplies, reference, blocks, logic and start state of one loop deck."""
    vdd = setup.vdd
    reset_release = RESET_CYCLES * PERIOD
    if fit is None:
        chain = [*net.dco_instances(), "xdiv vdda 0 div_rst dco_clk p0 p1 p2 p3 s div_clk baton_divider"]
    else:
        chain = ["xfit vdda 0 " + " ".join(net.band_pins() + net.fine_pins() + net.pgain_pins()
                                          + ["bb", "bb_n", "div_rst", "p0", "p1", "p2", "p3", "s",
                                             "div_clk"]) + " baton_fit_chain"]
    analog = [
        "* supplies",
        f"vdda vdda 0 dc {vdd:g}",
        f"vddd vddd 0 dc {vdd:g}",
        "",
        "* reference through its source impedance",
        reference,
        f"r_ref refsrc refin {SOURCE_OHMS}",
        "xref1 refin 0 0 vddd vddd ref_b sky130_fd_sc_hd__inv_2",
        "xref2 ref_b 0 0 vddd vddd ref_clk sky130_fd_sc_hd__inv_4",
        "",
        "* oscillator and divider",
        *chain,
        "",
        "* detector and output",
        "xpd vdda 0 ref_clk div_clk bb bb_n baton_bbpd",
        *(net.output_instances() if fit is None else []),
        "",
        "* logic",
        f"v_rst rst_src 0 pwl(0 {vdd:g} {reset_release:.4e} {vdd:g} {reset_release + 100e-12:.4e} 0)",
        "xbbbuf bb 0 0 vddd vddd bb_logic sky130_fd_sc_hd__buf_1",
        cosim.instance(setup, presets, bridged, edges),
        cosim.initial_conditions(setup, presets, PERIOD, reset_release, f"{name}_levels", levels),
    ]
    if fit is None:
        analog.append(".ic v(ring_out)=0")
    return analog


def _options(fit=None, trtol=None):
    # Relaxed tolerance and a 33 ps step ceiling cut the transistor run by 2.3 times. Over a
    # 120 ns window the DCO frequency stayed within 0.01% of a 10 ps, reltol 1e-3 run.
    # A 1 TOhm shunt on every node, the size of gmin, gives the divider's dynamic nodes a dc
    # path, so the operating point needs 1,005 Newton iterations in place of 2,379 (fast).
    # KLU solves the transistor deck in 0.8 of the default solver's CPU (typical, 200 ns of
    # the probe deck: 162 s against 202 s, DCO frequency equal to 1e-8, edges within 1.3 ps).
    # The fitted deck, which was not tried with KLU, keeps the default solver.
    # ngspice drops trtol to 1 in decks with event-driven models. At 2 the transistor deck takes 15%
    # fewer Newton iterations, and ten cycles in lock kept their jitter within 0.62 ps of a run at
    # 200 steps a DCO cycle; at 3 they moved 1.93 ps, outside the 1 ps of that comparison.
    return ".options reltol=3e-3 rshunt=1e12" + (" klu" if fit is None else "") + f" xtrtol={trtol or TRTOL:g}"


def _write(name, saved):
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {name}.txt " + " ".join(saved),
        "rusage all",
        ".endc",
        ".end",
    ]


def _saves(saved):
    return "save " + " ".join(vector[2:-1].replace("vdda", "vdda#branch") for vector in saved)


def loop_deck(setup, band, fine, stop, shift_from=None, shift=0.0, name="loop", fit=None, max_step="33p",
              until=None, bridged=(), edges=None, levels=None, vvp=None, trtol=None):
    """One loop deck: every block as transistors, or with the fitted stand-ins when fit is given.

    With until = (node, cycles), the run ends that many reference cycles after
    the node first rises, or at stop if it never does.
    """
    vdd = setup.vdd
    presets = {"band": band, "fine": fine, "gear": LOCK_GEAR, "divide": RATIO, "manual": 1}
    analog = _analog(setup, presets, reference_pwl(vdd, stop, shift_from, shift), name, fit, bridged, edges, levels)
    saved = vectors(fit is None)
    step = f"tran {max_step} {stop:.6e} 0 {max_step}" if max_step else f"tran 1n {stop:.6e} 0 2n"
    # The first breakpoint is set before the saves, so it is breakpoint 1.
    early = [f"stop when v({until[0]}) > {vdd / 2:g}"] if until else []
    late = [
        "let paused = time[length(time) - 1]",
        f"if paused < {stop * (1 - 1e-6):.6e}",
        f"  let finish = paused + {until[1]:g} * {PERIOD:g}",
        "  delete 1",
        "  stop when time > $&finish",
        "  resume",
        "end",
    ] if until else []
    control = [".control", "set num_threads=1", *early, _saves(saved), step, *late, *_write(name, saved)]
    cells = [fitted_cells(fit, vdd)] if fit is not None else []
    return "\n".join([setup.preamble("* BATON loop"), _options(fit, trtol), *cells, *cosim.header(setup, vvp), *analog,
                      *control])


def probe_until():
    """Time at which the in-deck probe must have set the fine preset pins.

    The preset writer latches the FINE write's data on the reference edge
    5.5 cycles after reset falls; the pins are moved 4 ns before it.
    """
    return (RESET_CYCLES + 5.5) * PERIOD - 4e-9


def probe_control(probe, fine, vdd):
    """Control lines that read the DCO before the preset writes and move the fine preset pins.

    The proportional gain is off until the last write, so the held frequency
    plus half a toggled unit is the mean that the preset must give. The code is
    read off the fine curve moved to pass through that mean at the preset, as
    corrected_code does. probe holds the curve (codes and Hz) and the toggled
    unit. A preset that would move by more than PROBE_REACH codes ends the run
    with exit code 3.
    """
    half = vdd / 2
    curve = list(zip(probe["codes"], probe["freqs"]))
    at_fine = float(np.interp(fine, probe["codes"], probe["freqs"]))
    lines = [
        "* fine preset from the DCO before the preset writes",
        f"meas tran probe_a when v(dco_clk)={half:g} rise=1 td={PROBE_FROM_S:g}",
        f"meas tran probe_b when v(dco_clk)={half:g} rise={PROBE_EDGES + 1} td={PROBE_FROM_S:g}",
        f"let probe_hz = {PROBE_EDGES} / (probe_b - probe_a)",
        f"let probe_want = {TARGET_HZ + at_fine:.12g} - probe_hz - {probe['toggled_hz'] / 2:.9g}",
    ]
    for index, ((code_a, freq_a), (code_b, freq_b)) in enumerate(zip(curve, curve[1:])):
        slope = (freq_b - freq_a) / (code_b - code_a)
        exact = f"let probe_exact = {code_a} + (probe_want - {freq_a:.12g}) / {slope:.9g}"
        lines += [exact] if index == 0 else [f"if probe_want > {freq_a:.12g}", "  " + exact, "end"]
    lines += [
        "let probe_code = floor(probe_exact + 0.5)",
        f"let probe_offset = probe_hz - {TARGET_HZ:.9g}",
        "* echo prints six digits, so the held frequency is printed as its offset from the target",
        'echo "probe_offset_hz = $&probe_offset"',
        'echo "probe_exact = $&probe_exact"',
        f"if abs(probe_code - {fine}) > {PROBE_REACH}",
        '  echo "the probe would move the fine preset beyond its reach"',
        "  quit 3",
        "end",
        'echo "probe_code = $&probe_code"',
        "let probe_rest = probe_code",
    ]
    for bit in reversed(range(10)):
        lines += [f"let probe_bit = floor(probe_rest / {1 << bit})",
                  f"let probe_rest = probe_rest - {1 << bit} * probe_bit",
                  f"let probe_level = probe_bit * {vdd:g}",
                  f"alter @v_pf{bit}[dc] = $&probe_level"]
    return lines + ["delete 1", "resume", ""]


def step_deck(setup, band, fine, name="loop_run", cycles=RUN_CYCLES, step_s=STEP_S, max_step="33p",
              bridged=(), edges=None, levels=None, vvp=None, trtol=None, probe=None):
    """The whole transistor loop from a phase step at the divider's release.

    With probe given, the run first reads the DCO at the preset and moves the
    fine preset pins before the logic writes them (probe_control). The run
    pauses at the first divided edge, reads the DCO period over held cycles
    before the release, and predicts the next divided edge from it. The
    reference pulse is then moved, while both it and its moved copy are low,
    so that the reference edge paired with that divided edge comes step_s
    before it. The run ends cycles reference periods and a quarter after the
    first divided edge. The control section prints step_set = 1 once the step
    is placed; a run that never releases its divider prints nothing.
    """
    vdd = setup.vdd
    half = vdd / 2
    presets = {"band": band, "fine": fine, "gear": LOCK_GEAR, "divide": RATIO, "manual": 1}
    if probe is not None:
        presets["fine_nodes"] = [f"pf{bit}" for bit in reversed(range(10))]
    width = PERIOD / 2 - EDGE_S
    reference = f"v_refsrc refsrc 0 pulse(0 {vdd:g} {PERIOD / 2:.6e} {EDGE_S:.4e} {EDGE_S:.4e} {width:.6e} {PERIOD:.6e})"
    analog = _analog(setup, presets, reference, name, bridged=bridged, edges=edges, levels=levels)
    if probe is not None:
        analog += ["* fine preset pins, moved by the probe",
                   *(f"v_pf{bit} pf{bit} 0 dc {vdd if (fine >> bit) & 1 else 0:g}" for bit in range(10))]
    saved = vectors()
    kept = saved + [f"v({pin})" for pin in sorted(bridged)]
    bound = (RELEASE_BOUND + cycles + 1) * PERIOD
    control = [
        ".control",
        "set num_threads=1",
        *([f"stop when time > {probe_until():.6e}"] if probe is not None else []),
        f"stop when v(div_clk) > {half:g}",
        _saves(kept),
        f"tran {max_step} {bound:.6e} 0 {max_step}",
        *(probe_control(probe, fine, vdd) if probe is not None else []),
        "let paused = time[length(time) - 1]",
        f"if paused < {bound * (1 - 1e-6):.6e}",
        "",
        "  * next divided edge from the held DCO period",
        f"  meas tran div_first when v(div_clk)={half:g} rise=1",
        f"  let held_from = div_first - {HELD_CYCLES + 1} * {PERIOD:g}",
        f"  meas tran held_a when v(dco_clk)={half:g} rise=1 td=$&held_from",
        f"  meas tran held_b when v(dco_clk)={half:g} rise={HELD_EDGES + 1} td=$&held_from",
        f"  meas tran ref_last when v(ref_clk)={half:g} rise=last",
        f"  let predicted = div_first + {RATIO} * (held_b - held_a) / {HELD_EDGES}",
        f"  let ref_next = ref_last + {PERIOD:g} * floor((predicted - ref_last) / {PERIOD:g} + 0.5)",
        "  let natural = predicted - ref_next",
        f"  let shift = natural - {step_s:g}",
        "",
        "  * a moment at which the pulse and its moved copy are both low",
        f"  let rise_at = (floor(ref_next / {PERIOD:g} - 0.5) + 0.5) * {PERIOD:g}",
        f"  let low_from = rise_at - {width:.6e}",
        "  let low_to = rise_at",
        "  if shift > 0",
        "    let low_from = low_from + shift",
        "  else",
        "    let low_to = low_to + shift",
        "  end",
        "  let alter_at = (low_from + low_to) / 2",
        f"  let delay = {PERIOD / 2:g} + shift",
        f"  let delay = delay - {PERIOD:g} * floor(delay / {PERIOD:g})",
        f"  let finish = div_first + {cycles + 0.25:g} * {PERIOD:g}",
        '  echo "step_natural_s = $&natural"',
        '  echo "step_shift_s = $&shift"',
        '  echo "step_alter_s = $&alter_at"',
        '  echo "div_first_s = $&div_first"',
        "  if (low_to - low_from > 1e-9) & (alter_at > paused)",
        "    delete all",
        "    stop when time > $&alter_at",
        "    resume",
        f"    alter @v_refsrc[pulse] = [ 0 {vdd:g} $&delay {EDGE_S:.4e} {EDGE_S:.4e} {width:.6e} {PERIOD:.6e} ]",
        "    delete all",
        "    stop when time > $&finish",
        "    resume",
        '    echo "step_set = 1"',
        "  end",
        "end",
        *_static_checks(bridged, vdd),
        *_write(name, saved),
    ]
    return "\n".join([setup.preamble("* BATON whole transistor loop"), _options(trtol=trtol), *cosim.header(setup, vvp),
                      *analog, *control])


def _static_checks(bridged, vdd):
    """Largest swing of any bridged pin after the logic's first outputs, printed as a figure."""
    if not bridged:
        return []
    lines = ["let static_swing = 0"]
    for pin in sorted(bridged):
        lines += [f"meas tran lo_{pin} min v({pin}) from=1n",
                  f"meas tran hi_{pin} max v({pin}) from=1n",
                  f"if hi_{pin} - lo_{pin} > static_swing",
                  f"  let static_swing = hi_{pin} - lo_{pin}",
                  "end"]
    return lines + ['echo "static_swing_v = $&static_swing"']


def edge_deck(setup, levels, pins, name="kit_edges"):
    """The kit inverter's edges at each of pins, driving its own pin of the loop's blocks.

    Every listed pin is driven by a kit inverter whose input swings with the
    logic bridge's 50 ps edges, away from the preset's level and back. The other
    pins are held at their levels by sources. Each pin's 10-90% rise and fall
    times are printed as rise_PIN and fall_PIN.
    """
    vdd = setup.vdd
    first, second, stop = 0.3e-9, 3.3e-9, 6.3e-9
    lines = [
        setup.preamble("* BATON kit-cell edges at the loop's pins"),
        ".options reltol=3e-3 rshunt=1e12 klu",
        f"vdda vdda 0 dc {vdd:g}",
        f"vddd vddd 0 dc {vdd:g}",
        f"v_en en 0 dc {vdd:g}",
        "v_ref_clk ref_clk 0 dc 0",
        "v_bb_logic bb_logic 0 dc 0",
        f"v_band_hold band_hold 0 dc {vdd:g}",
        *net.dco_instances(),
        "xdiv vdda 0 div_rst dco_clk p0 p1 p2 p3 s div_clk baton_divider",
        "xpd vdda 0 ref_clk div_clk bb bb_n baton_bbpd",
        net.pin_sources({pin: level for pin, level in levels.items() if pin not in pins}, vdd),
    ]
    for pin in pins:
        start = 0 if levels[pin] else vdd        # the inverter's input is the pin's complement
        other = vdd - start
        lines.append(f"v_in_{pin} in_{pin} 0 pwl(0 {start:g} {first:.4e} {start:g} {first + 50e-12:.4e} {other:g} "
                     f"{second:.4e} {other:g} {second + 50e-12:.4e} {start:g})")
    lines.append(net.inverter_drivers((f"in_{pin}", pin) for pin in pins))
    lines += [".ic v(ring_out)=0", ".control", "set num_threads=1", f"tran 5p {stop:.4e} 0 5p"]
    for pin in pins:
        lines += [f"meas tran rise_{pin} trig v({pin}) val={0.1 * vdd:g} rise=1 targ v({pin}) val={0.9 * vdd:g} rise=1",
                  f"meas tran fall_{pin} trig v({pin}) val={0.9 * vdd:g} fall=1 targ v({pin}) val={0.1 * vdd:g} fall=1",
                  f'echo "rise_{pin} = $&rise_{pin}"', f'echo "fall_{pin} = $&fall_{pin}"']
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines)


def pin_edges(figures, pins):
    """Full-swing rise and fall of each pin, from the 10-90% times that edge_deck prints."""
    found = {}
    for pin in pins:
        times = []
        for edge in ("rise", "fall"):
            value = figures.get(f"{edge}_{pin}".lower())
            if value is None or not 0 < value < 2.5e-9:
                raise bench.BenchError(f"no {edge} time measured at {pin}")
            times.append(value / 0.8)
        found[pin] = tuple(times)
    return found


def static_lines(changed, fine, reach=FINE_REACH):
    """Pins that hold one level through the whole run, which a bridge may drive.

    changed are the pins that the logic moves before its preset writes. The
    divider's restart line falls at the release, and a fine line must hold
    its level for every code within reach of the preset.
    """
    low, high = max(0, fine - reach), min(FINE_CODES - 1, fine + reach)
    ends = [net.fine_levels(code) for code in range(low, high + 1)]
    found = []
    for pin in cosim._outputs():
        if pin in changed or pin == "div_rst":
            continue
        if cosim.pin_class(pin).startswith("fine") and len({levels[pin] for levels in ends}) > 1:
            continue
        found.append(pin)
    return found


def vectors(transistor=True):
    """Saved vectors: the fitted deck has no DCO or output waveform."""
    analog = ["v(ref_clk)", "v(div_clk)", "v(bb)", "v(pgain_n0)", "i(vdda)"]
    if transistor:
        analog[2:2] = ["v(clk_out)", "v(dco_clk)"]
    return analog + [f"v({node})" for node in cosim.monitor_nodes()]


# ---------------------------------------------------------------- log figures
def timesteps(log):
    points = bench.accepted_points(log)
    if points is None:
        raise bench.BenchError("ngspice printed no count of accepted time points")
    return points


def edges(time_s, wave, level, start=None, stop=None):
    found = measure.crossings(time_s, wave, level, "rise")
    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found <= stop]
    return found


# ---------------------------------------------------------------- probe figures
def probe_figures(time_s, waves, vdd, transistor=True):
    """Frequency held in restart, bb level, first divided edges, divider delay and high time.

    The fitted deck has no DCO waveform, so it gives only the divided edges.
    """
    div = edges(time_s, waves["v(div_clk)"], vdd / 2)
    if len(div) < 3:
        raise bench.BenchError(f"the divider gave {len(div)} edges after release, at least 3 needed")
    ref = edges(time_s, waves["v(ref_clk)"], vdd / 2)
    natural = div[1] - ref[np.abs(ref - div[1]).argmin()]
    falls = measure.crossings(time_s, waves["v(div_clk)"], vdd / 2, "fall")
    falls = falls[(falls > div[1]) & (falls < div[2])]
    if len(falls) != 1:
        raise bench.BenchError(f"{len(falls)} falling divided edges in one divided period")
    figures = {"natural_s": natural, "first_div_s": div[0], "sample_s": float(div[1]),
               "fine_set_s": fine_set(time_s, waves, vdd, div[0] - PERIOD),
               "high_cycles": int(round((falls[0] - div[1]) / (div[2] - div[1]) * RATIO))}
    if not transistor:
        return figures
    all_ring = edges(time_s, waves["v(dco_clk)"], vdd / 2)
    figures.update(held_figures(time_s, waves, vdd))
    figures["divider_delay_s"] = div[1] - all_ring[all_ring < div[1]][-1]
    return figures


def held_figures(time_s, waves, vdd):
    """DCO frequency and bb level over held cycles before the divider's first edge.

    The window ends a reference period before that edge and starts about 55 ns
    after the proportional unit is enabled by the last preset write.
    """
    div = edges(time_s, waves["v(div_clk)"], vdd / 2)
    if not len(div):
        raise bench.BenchError("the divider was never released")
    window = (div[0] - (HELD_CYCLES + 1) * PERIOD, div[0] - PERIOD)
    if window[0] < time_s[0]:
        raise bench.BenchError(f"the divider was released {div[0]:g} s into the run, before a held window")
    ring = edges(time_s, waves["v(dco_clk)"], vdd / 2, *window)
    if len(ring) < HELD_EDGES // 2:
        raise bench.BenchError(f"{len(ring)} DCO edges while the divider is held, at least {HELD_EDGES // 2} needed")
    inside = (time_s >= window[0]) & (time_s <= window[1])
    if "v(pgain_n0)" in waves and np.ptp(waves["v(pgain_n0)"][inside]) > vdd / 2:
        raise bench.BenchError("the proportional gain changed inside the held window")
    bb_mean = float((waves["v(bb)"][inside] > vdd / 2).mean())
    if 0.02 < bb_mean < 0.98:
        raise bench.BenchError(f"bb toggled while the divider was held (high {100 * bb_mean:.0f}% of the window)")
    return {"held_hz": (len(ring) - 1) / (ring[-1] - ring[0]), "bb_held": int(bb_mean > 0.5),
            "first_div_s": float(div[0])}


def toggling_mean(held_hz, bb_held, static_hz, toggled_hz):
    """Mean frequency with bb toggling at the reference rate, from one held at bb_held.

    The held reading sits bb_held static units above the switch-off frequency,
    and toggling adds half a toggled unit to that.
    """
    if bb_held not in (0, 1):
        raise bench.BenchError(f"bb held at {bb_held!r}, neither 0 nor 1")
    return held_hz - bb_held * static_hz + toggled_hz / 2


def corrected_code(curve, fine, mean_hz, target_hz=TARGET_HZ):
    """Fine code for the target once the fine curve is moved to pass through mean_hz at fine.

    Returns the code and the DCO's error at fine in LSB of the local slope.
    """
    codes, freqs = (np.array(column, dtype=float) for column in zip(*sorted(curve)))
    if np.any(np.diff(freqs) <= 0):
        raise bench.BenchError(f"fine curve does not rise: {curve}")
    offset = mean_hz - float(np.interp(fine, codes, freqs))
    wanted = target_hz - offset
    if not freqs[0] <= wanted <= freqs[-1]:
        raise bench.BenchError(f"{target_hz / 1e6:g} MHz lies outside the moved fine range")
    exact = float(np.interp(wanted, freqs, codes))
    return int(round(exact)), fine - exact


def fine_set(time_s, waves, vdd, held_at):
    """Time from which the logic's fine code holds the value it has at held_at."""
    code = cosim.fine_codes(waves, vdd)
    if held_at > time_s[-1]:
        raise bench.BenchError("the run ends before the divider is released")
    index = int(np.searchsorted(time_s, held_at, side="right")) - 1
    other = np.flatnonzero(code[:index + 1] != code[index])
    return float(time_s[other[-1] + 1]) if len(other) else float(time_s[0])


def moved_phase(natural_s, sample_s, fine_set_s, probe_hz, new_hz):
    """Natural phase of a run whose fine preset gives new_hz where the probe's gave probe_hz.

    From the preset onwards the DCO gains (new_hz - probe_hz) * t cycles, so every edge,
    and the divided edge at which the probe read its phase, comes earlier by that many
    DCO periods. An edge that crosses the divider's release moves the divided edge by a
    whole DCO period instead; that case is not predicted, and the in-lock run shows it
    as its start error.
    """
    if not fine_set_s < sample_s:
        raise bench.BenchError(f"the fine preset ({fine_set_s:g} s) comes after the probed edge ({sample_s:g} s)")
    return natural_s - (new_hz - probe_hz) / new_hz * (sample_s - fine_set_s)


# ---------------------------------------------------------------- in-lock figures
def edge_counts(ring_edges, div_edges):
    """DCO edges in each divided period."""
    ring_edges = np.asarray(ring_edges)
    return [int(((ring_edges > a) & (ring_edges <= b)).sum()) for a, b in zip(div_edges, div_edges[1:])]


def correction_sign(times, errors, ring_edges, bb_levels):
    """Sign of the proportional correction against the sampled error.

    For each reference cycle the DCO frequency is compared with the previous
    cycle's. While the divided clock is late (error > 0) the loop must speed the
    DCO up, so the frequency over cycles that follow a late sample must exceed the
    frequency over cycles that follow an early one. Returns +1 when the correction
    opposes the error, -1 when it adds to it, and 0 when the decisions never
    changed, which no locked loop shows.

    The detector's offset and the paths to it put the loop's lock point a few ps
    off zero (-9.5 ps at slow), so a decision is judged against the sampled error
    by the mean error of the cycles called late against those called early, and
    not by the error's sign.
    """
    times = np.asarray(times)
    errors = np.asarray(errors)
    bb_levels = np.asarray(bb_levels)
    ring_edges = np.asarray(ring_edges)
    if len(times) != len(errors) or len(times) != len(bb_levels) + 1 or len(times) < 8:
        raise measure.MeasureError("cycle times, errors and decisions do not line up")
    late, early = [], []
    for index in range(len(bb_levels)):
        inside = ring_edges[(ring_edges > times[index]) & (ring_edges <= times[index + 1])]
        if len(inside) < 3:
            raise measure.MeasureError(f"{len(inside)} DCO edges in reference cycle {index}")
        freq = (len(inside) - 1) / (inside[-1] - inside[0])
        (late if bb_levels[index] else early).append(freq)
    if not late or not early:
        return 0
    sampled = errors[:-1]
    if not sampled[bb_levels > 0].mean() > sampled[bb_levels == 0].mean():
        return -1
    return 1 if np.mean(late) > np.mean(early) else -1


def decisions(time_s, bb_wave, ref_edges, vdd):
    """bb sampled half a reference period after each reference edge."""
    index = np.minimum(time_s.searchsorted(np.asarray(ref_edges) + PERIOD / 2), len(time_s) - 1)
    return (bb_wave[index] > vdd / 2).astype(int)


def trapezoid(values, times):
    return float(((values[1:] + values[:-1]) * (times[1:] - times[:-1])).sum() / 2)


def logic_flags(time_s, waves, vdd):
    """Times at which the logic declared and dropped lock, and its loss-of-lock count."""
    if "v(locked)" not in waves:
        raise bench.BenchError("the logic has no locked monitor")
    high = waves["v(locked)"] > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    declared = float(time_s[rises[0]]) if len(rises) else (float(time_s[0]) if high[0] else None)
    dropped = bool(declared is not None and len(falls) and time_s[falls[-1]] > declared)
    return declared, dropped, cosim.loss_of_lock(time_s, waves, vdd)


# ---------------------------------------------------------------- whole-run figures
def codes_at(time_s, codes, times):
    """The logic's fine code half a reference period after each of times."""
    index = np.maximum(time_s.searchsorted(np.asarray(times) + PERIOD / 2, side="right") - 1, 0)
    return np.asarray(codes)[index]


def lock_figures(ref, errors, ring, bits, codes, preset, ratio=RATIO):
    """Settling and lock figures of a run from its phase step on.

    ref are the reference edges from the step on, errors the sampled error at
    each, bits the decision and codes the fine code in the cycle that each
    starts, and ring the DCO's rising edges. locked is 1 only when the error
    settles within SETTLE_CYCLES, the fine code moves FINE_MOVE_LSB from the
    preset, and over the last LOCK_CYCLES the DCO edges number ratio in every
    reference period and ratio a period in all (each within one), the error
    stays within SPREAD_S of its mean over the last SPREAD_CYCLES, both
    decisions appear in the last DECIDE_CYCLES and the proportional correction
    opposes the error.
    """
    ref = np.asarray(ref, dtype=float)
    errors = np.asarray(errors, dtype=float)
    bits = np.asarray(bits).astype(int)
    codes = np.asarray(codes, dtype=float)
    if not len(ref) == len(errors) == len(bits) == len(codes):
        raise measure.MeasureError("reference edges, errors, decisions and codes do not line up")
    if len(ref) < LOCK_CYCLES + SPREAD_CYCLES:
        raise measure.MeasureError(f"{len(ref)} cycles from the step, at least {LOCK_CYCLES + SPREAD_CYCLES} needed")

    settle = measure.settling_time(ref - ref[0], errors)
    tail = slice(len(ref) - LOCK_CYCLES - 1, len(ref))
    counts = edge_counts(ring, ref[tail])
    spread = float(np.abs(errors[-SPREAD_CYCLES:] - errors[-SPREAD_CYCLES:].mean()).max())
    seen = len(set(bits[-DECIDE_CYCLES:].tolist()))
    sign = correction_sign(ref[tail], errors[tail], ring, bits[tail][:-1])
    move = float(np.abs(codes - preset).max())
    settle_cycles = None if settle is None else settle / PERIOD
    figures = {
        "settle_ns": None if settle is None else settle * 1e9,
        "settle_cycles": settle_cycles,
        "start_error_ps": errors[0] * 1e12,
        "preset_error_lsb": preset - float(codes[-LOCK_CYCLES:].mean()),
        "fine_move_lsb": move,
        "edge_count_min": min(counts),
        "edge_count_max": max(counts),
        "edge_count_total": sum(counts),
        "error_spread_ps": spread * 1e12,
        "decisions_seen": seen,
        "correction_sign": sign,
    }
    figures["locked"] = int(settle_cycles is not None and settle_cycles <= SETTLE_CYCLES
                            and move >= FINE_MOVE_LSB
                            and abs(figures["edge_count_total"] - LOCK_CYCLES * ratio) <= 1
                            and ratio - 1 <= figures["edge_count_min"] and figures["edge_count_max"] <= ratio + 1
                            and spread <= SPREAD_S and seen == 2 and sign > 0)
    return figures


def profile(log):
    """Step, iteration and time figures of the last analysis in an ngspice log."""
    names = {"accepted timepoints": "accepted", "rejected timepoints": "rejected",
             "transient iterations": "iterations", "transient analysis time": "analysis_s",
             "transient load time": "load_s", "transient factor time": "factor_s",
             "transient solve time": "solve_s", "transient trunc time": "trunc_s"}
    found = {}
    for line in log.splitlines():
        key, _, value = line.partition("=")
        key = key.strip().lower()
        if key in names:
            try:
                found[names[key]] = float(value)
            except ValueError:
                raise bench.BenchError(f"unreadable rusage line: {line.strip()}") from None
    missing = sorted(set(names.values()) - set(found))
    if missing:
        raise bench.BenchError(f"ngspice printed no {', '.join(missing)}")
    return found
