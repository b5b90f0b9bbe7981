#!/usr/bin/env python3
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kawfold import core, model  # noqa: E402
from kawfold.core import CROSSINGS, halves  # noqa: E402
from kawfold.measure import LSB, TRANSITIONS, MeasurementError, crossings, read_table  # noqa: E402
from kawfold.spectrum import sndr_db  # noqa: E402
from kawfold.static import FINE, detector_of, offsets  # noqa: E402
from static import PERIOD, RESIDUAL, decisions, platform, pwl, simulate, sweep_deck, trim_deck  # noqa: E402

STRING_TAPS = range(26)
AC_POINTS = np.arange(-32, 33, 4) * LSB
AC_FREQUENCIES = "ac dec 8 1meg 4g"
STEP_CODES = (7, 8, 9)
STEP_CYCLES = 64
STEP_SPAN = 8e-3
STEP_START = 100e-9
STEP_GAP = 50e-9
SNDR_SAMPLES = 4096
# noise slower than one record moves all its samples alike, so the bands start at the record's bin
NOISE_BAND = (model.SAMPLE_RATE / SNDR_SAMPLES, 20e9)
JITTER_BAND = 100e9
SNDR_CYCLES = 405
SNDR45_CYCLES = 1843
FULL_SCALE = 31.9 * LSB
AGREEMENT_CORNER = "tt"


def front_end(header, netlist):
    """Strings, core, coarse and over-range stages and every detector at rest, fed from the 50 ohm source."""
    p_taps = " ".join(f"P{k}" for k in STRING_TAPS)
    n_taps = " ".join(f"N{k}" for k in STRING_TAPS)
    s_nodes = " ".join(f"S{i}P S{i}N" for i in range(FINE))
    # code 8 on every detector, from kit inverters
    trims = " ".join(("TRIMLO TRIMLO TRIMLO TRIMHI" for _ in range(FINE)))
    lines = [*platform(header, netlist),
             f'.include "{ROOT}/cells/stage.sp"', f'.include "{ROOT}/cells/coarse.sp"', f'.include "{ROOT}/cells/fine.sp"',
             "vsp sp 0 dc 1.0 ac 0.5",
             "vsn sn 0 dc 1.0 ac 0.5 180",
             "rsp sp INP 50",
             "rsn sn INN 50",
             "vref vref_source 0 0.625",
             "rref vref_source VREF 100",
             "xrefgen VDD VSS VREF NB PS NS refgen",
             f"xstringp VDD VSS INP PS NS {p_taps} string",
             f"xstringn VDD VSS INN PS NS {n_taps} string",
             f"xcore VDD VSS {p_taps} {n_taps} NB {s_nodes} VCMD core",
             "xcoarse0 VDD VSS P16 N8 NB C0P C0N coarse",
             "xcoarse1 VDD VSS P12 N12 NB C1P C1N coarse",
             "xcoarse2 VDD VSS P8 N16 NB C2P C2N coarse",
             "xrangelow VDD VSS P21 N4 NB R0P R0N coarse",
             "xrangehigh VDD VSS P4 N21 NB R1P R1N coarse",
             "vtrimsource trim_source 0 0",
             "xtrimhi trim_source VSS VSS VDD VDD TRIMHI sky130_fd_sc_hd__inv_1",
             "xtrimlo TRIMHI VSS VSS VDD VDD TRIMLO sky130_fd_sc_hd__inv_1",
             f"xfine VDD VSS {s_nodes} VCMD VSS VSS {trims} NB " + " ".join(f"FINE{i}" for i in range(FINE)) + " fine",
             "xcomparator0 VDD VSS C0P C0N VCMD VSS VSS TRIMLO TRIMLO TRIMLO TRIMHI NB COARSE0 detector",
             "xcomparator1 VDD VSS C1P C1N VCMD VSS VSS TRIMLO TRIMLO TRIMLO TRIMHI NB COARSE1 detector",
             "xcomparator2 VDD VSS C2P C2N VCMD VSS VSS TRIMLO TRIMLO TRIMLO TRIMHI NB COARSE2 detector",
             "xunder VDD VSS R0N R0P VCMD VSS VSS TRIMLO TRIMLO TRIMLO TRIMHI NB UNDER detector",
             "xover VDD VSS R1P R1N VCMD VSS VSS TRIMLO TRIMLO TRIMLO TRIMHI NB OVER detector"]
    return lines


def ac_deck(header, netlist, vdd, points=AC_POINTS):
    """Transfer from vd to every fold signal, at operating points across the range."""
    lines = ["* model bench: transfer from the input to the fold signals", *front_end(header, netlist),
             ".option klu",
             ".save " + " ".join(f"v(S{i}P) v(S{i}N)" for i in range(FINE)),
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "op",
             "let common = (v(S0P) + v(S0N) + v(S4P) + v(S4N) + v(S8P) + v(S8N) + v(S12P) + v(S12N)) / 8",
             "print common"]
    for k, vd in enumerate(points):
        lines += [f"alter vsp dc = {1.0 + vd / 2:.6g}",
                  f"alter vsn dc = {1.0 - vd / 2:.6g}",
                  AC_FREQUENCIES,
                  "let f = real(frequency)",
                  *(f"let m{i} = mag(v(S{i}P) - v(S{i}N))" for i in range(FINE)),
                  *(f"let p{i} = cph(v(S{i}P) - v(S{i}N))" for i in range(FINE)),
                  f"wrdata ac{k}.txt f " + " ".join(f"m{i} p{i}" for i in range(FINE))]
    lines += ["rusage totalcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(header, netlist, vdd, common):
    """Small-signal resistance of a ring segment and of a folder load at the fold signals' common mode."""
    lines = ["* model bench: ring segment and folder load", f'.include "{header}"', f'.include "{netlist}"',
             "vvdd VDD 0 {vdd}",
             f"vring ring_end 0 dc {common:.6g} ac 1",
             f"vtap ring_tap 0 {common:.6g}",
             "xring ring_end ring_tap 0 sky130_fd_pr__res_high_po w=1.41 l=10.2",
             f"vload load_end 0 dc {common:.6g} ac 1",
             "xloadtop VDD load_middle 0 sky130_fd_pr__res_high_po w=2.85 l=24",
             "xloadbottom load_middle load_end 0 sky130_fd_pr__res_high_po w=2.85 l=24",
             ".control",
             "set num_threads=1",
             "ac lin 1 1k 1k",
             "let ring_ohm = 1 / mag(i(vring))",
             "let load_ohm = 1 / mag(i(vload))",
             "print ring_ohm load_ohm",
             "rusage totalcputime",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def step_deck(header, netlist, vdd, codes=STEP_CODES, cycles=STEP_CYCLES, span=STEP_SPAN):
    """One detector in normal mode at a few trim codes, each with a slow ramp about VCMD at its input."""
    window = cycles * PERIOD
    ramp = [(0, 0), (STEP_START - PERIOD, 0)]
    bits = [[(0, 0)] for _ in range(4)]
    for k, code in enumerate(codes):
        start = STEP_START + k * (window + STEP_GAP)
        ramp += [(start - 0.5 * PERIOD, -span), (start + window - 0.5 * PERIOD, span),
                 (start + window + STEP_GAP - PERIOD, -span)]
        for bit in range(4):
            # the trims change in the gap, a clock low phase away from any decision that is used
            level = 0 if code >> bit & 1 else vdd
            bits[bit] += [(start - STEP_GAP + 2.2 * PERIOD, bits[bit][-1][1]), (start - STEP_GAP + 2.2 * PERIOD + 0.1e-9, level)]
    stop = STEP_START + len(codes) * (window + STEP_GAP)
    lines = ["* model bench: trim step of one detector", *platform(header, netlist),
             f'.include "{ROOT}/cells/cmref.sp"',
             "xcmref VDD VSS NB VCMD cmref",
             "vclk clock_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)",
             "rclk clock_source CLK 50",
             "xclock VDD VSS CLK CLKL CLKD clock",
             f"vramp ramp 0 pwl({pwl(ramp, 0.5)})",
             "eplus rampp VCMD ramp 0 1",
             "eminus VCMD rampn ramp 0 1",
             "rdp rampp DP 3k",
             "rdn rampn DN 3k",
             "vcal cal_source 0 {vdd}",
             "xcal cal_source VSS VSS VDD VDD CAL sky130_fd_sc_hd__inv_1",
             *(f"vtrim{bit} trim_source{bit} 0 pwl({pwl(bits[bit], 1)})" for bit in range(4)),
             *(f"xtrim{bit} trim_source{bit} VSS VSS VDD VDD TRIM{bit} sky130_fd_sc_hd__inv_1" for bit in range(4)),
             "xdetector VDD VSS DP DN VCMD CAL CLKL TRIM0 TRIM1 TRIM2 TRIM3 NB OUT detector",
             "xlogic OUT VSS VSS VDD VDD OUT_B sky130_fd_sc_hd__inv_1",
             ".save v(clock_source) v(rampp) v(rampn) v(out)",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 0.5n {stop:.6g} 0 0.3n",
             "let clock = v(clock_source)",
             "let ramp = v(rampp) - v(rampn)",
             "wrdata step.txt clock ramp out",
             "rusage totalcputime",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, vdd):
    """Noise of the preamplifier with its latch in reset, and its gain, for a noise estimate at its input."""
    lines = ["* model bench: detector noise, .noise estimate", *platform(header, netlist),
             f'.include "{ROOT}/cells/cmref.sp"',
             "xcmref VDD VSS NB VCMD cmref",
             "vinput DP VCMD dc 0 ac 1",
             "vclk CLK_SOURCE 0 0",
             "xclockin CLK_SOURCE VSS VSS VDD VDD CLK_B sky130_fd_sc_hd__inv_1",
             "xclock CLK_B VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_1",
             "vcal cal_source 0 {vdd}",
             "xcal cal_source VSS VSS VDD VDD CAL sky130_fd_sc_hd__inv_1",
             "vtrim trim_source 0 {vdd}",
             "xtrimlo trim_source VSS VSS VDD VDD TRIMLO sky130_fd_sc_hd__inv_1",
             "xtrimhi TRIMLO VSS VSS VDD VDD TRIMHI sky130_fd_sc_hd__inv_1",
             "xdetector VDD VSS DP VCMD VCMD CAL CLK TRIMLO TRIMLO TRIMLO TRIMHI NB OUT detector",
             "xlogic OUT VSS VSS VDD VDD OUT_B sky130_fd_sc_hd__inv_1",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"noise v(xdetector.pre_p, xdetector.pre_n) vinput dec 20 {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}",
             "setplot noise1",
             "let density = onoise_spectrum",
             "let f = real(frequency)",
             "wrdata detector_noise.txt f density",
             f"ac dec 20 {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}",
             "let f = real(frequency)",
             "let gain = mag(v(xdetector.pre_p) - v(xdetector.pre_n))",
             "let phase = cph(v(xdetector.pre_p) - v(xdetector.pre_n))",
             "wrdata detector_gain.txt f gain phase",
             "rusage totalcputime",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def slew_deck(header, netlist, vdd):
    """Slew of the latch clock at its threshold on a rising edge, with the nineteen latches as its load."""
    lines = ["* model bench: latch clock slew", *platform(header, netlist),
             f'.include "{ROOT}/cells/cmref.sp"',
             "xcmref VDD VSS NB VCMD cmref",
             "vclk clock_source 0 pulse(0 {vdd} 4n 100p 100p 4.9n 10n)",
             "rclk clock_source CLK 50",
             "xclock VDD VSS CLK CLKL CLKD clock",
             "vtrim trim_source 0 {vdd}",
             "xtrimlo trim_source VSS VSS VDD VDD TRIMLO sky130_fd_sc_hd__inv_1",
             "xtrimhi TRIMLO VSS VSS VDD VDD TRIMHI sky130_fd_sc_hd__inv_1",
             "xcalsource trim_source VSS VSS VDD VDD CAL sky130_fd_sc_hd__inv_1"]
    lines += [f"xdetector{k} VDD VSS VCMD VCMD VCMD CAL CLKL TRIMLO TRIMLO TRIMLO TRIMHI NB OUT{k} detector" for k in range(19)]
    # nineteen latches take most of a minute to find an operating point, and their clock pins are gate loads
    # that hardly depend on it, so the run starts from zero and the edge comes after the clock chain has settled
    lines += [".save v(clkl) v(clock_source)",
              ".control",
              "set num_threads=1",
              "tran 10p 4.6n 0 10p uic",
              f"meas tran early when v(clkl) = {0.4 * vdd:.6g} rise=1 from=3.9n",
              f"meas tran late when v(clkl) = {0.6 * vdd:.6g} rise=1 from=3.9n",
              f"meas tran edge when v(clock_source) = {vdd / 2:.6g} rise=1 from=3.9n",
              f"meas tran threshold when v(clkl) = {vdd / 2:.6g} rise=1 from=3.9n",
              f"let slew_v_per_ns = {0.2 * vdd:.6g} / (late - early) / 1e9",
              "let clock_delay_ns = (threshold - edge) * 1e9",
              "print slew_v_per_ns clock_delay_ns",
              "rusage totalcputime",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def jitter_deck(header, netlist, vdd):
    """Output noise of the clock buffer held where the latch clock sits at VDD / 2."""
    lines = ["* model bench: clock buffer noise, .noise estimate", *platform(header, netlist),
             "vclk clock_source 0 dc 0 ac 1",
             "rclk clock_source CLK 50",
             "xclock VDD VSS CLK CLKL CLKD clock",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"dc vclk {0.3 * vdd:.6g} {0.7 * vdd:.6g} 0.005",
             f"meas dc balance when v(clkl) = {vdd / 2:.6g} rise=1",
             "alter vclk dc = $&balance",
             f"noise v(clkl) vclk dec 20 {NOISE_BAND[0]:.3g} {JITTER_BAND:.3g}",
             "setplot noise1",
             "let density = onoise_spectrum",
             "let f = real(frequency)",
             "wrdata clock_noise.txt f density",
             "rusage totalcputime",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def spectrum_power(path, names):
    """Integral of the squared density of a .noise run's spectrum, in V^2."""
    table = read_table(path, ["frequency", *names], least_rows=20)
    return float(np.trapezoid(table[names[-1]] ** 2, table[names[0]]))


def step_offsets(table, vdd, codes=STEP_CODES, cycles=STEP_CYCLES):
    """Input offset of the detector at each trim code, from its decisions on each code's ramp."""
    edges = crossings(table["time"], table["clock"], vdd / 2)
    found = []
    for k in range(len(codes)):
        start = STEP_START + k * (cycles * PERIOD + STEP_GAP)
        window = edges[(edges > start - PERIOD) & (edges < start + (cycles - 1) * PERIOD)]
        if len(window) != cycles:
            raise MeasurementError(f"{len(window)} clock edges on the ramp of code {codes[k]}, not {cycles}")
        if window[-1] + PERIOD / 2 > table["time"][-1]:
            raise MeasurementError("the step run ends before its last decision")
        ramp = np.interp(window, table["time"], table["ramp"])
        decided = np.interp(window + PERIOD / 2, table["time"], table["out"]) > vdd / 2
        found.append(offsets(ramp, decided[:, None])[0])
    found = np.array(found)
    if np.isnan(found).any():
        raise MeasurementError("the detector did not flip on the ramp of every trim code")
    return found


def ac_runs(folder, count):
    names = ["f"] + [f"{kind}{i}" for i in range(FINE) for kind in ("m", "p")]
    runs = []
    for k in range(count):
        table = read_table(folder / f"ac{k}.txt", names, least_rows=20)
        runs.append((table["f"], np.array([table[f"m{i}"] for i in range(FINE)]), np.array([table[f"p{i}"] for i in range(FINE)])))
    return runs


def dc_curves(table):
    """The four folder outputs against vd, the rising and falling halves of the triangle averaged."""
    grid = np.linspace(-0.41, 0.41, 1641)
    curves = []
    for half in halves(table["sweep"]):
        order = np.argsort(table["sweep"][half])
        vd = table["sweep"][half][order]
        curves.append(np.column_stack([np.interp(grid, vd, table[f"s{i}"][half][order]) for i in range(0, FINE, 4)]))
    return grid, (curves[0] + curves[1]) / 2


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]

    simulate(folder, "sweep", sweep_deck(header, netlist))
    simulate(folder, "ac", ac_deck(header, netlist, vdd))
    common = float(re.search(r"^common\s*=\s*([-+0-9.eE]+)", (folder / "ac.log").read_text(), re.M)[1])
    simulate(folder, "resistor", resistor_deck(header, netlist, vdd, common))
    simulate(folder, "step", step_deck(header, netlist, vdd))
    simulate(folder, "noise", noise_deck(header, netlist, vdd))
    simulate(folder, "slew", slew_deck(header, netlist, vdd))
    # the latches hardly change the buffer's noise (3.01 ps with all nineteen against 3.04 ps alone at tt),
    # and their operating point at the clock threshold takes over 30 s, so the noise run holds the buffer alone
    simulate(folder, "jitter", jitter_deck(header, netlist, vdd))

    # ring and loads
    log = (folder / "resistor.log").read_text()
    ring_ohm, load_ohm = (float(re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)[1]) for name in ("ring_ohm", "load_ohm"))
    impedance = model.transimpedance(model.ring_conductance(ring_ohm, load_ohm))

    # stages fitted to the folder outputs
    sweep = read_table(folder / "sweep.txt", ["time", "sweep"] + [f"s{i}" for i in range(FINE)], least_rows=1500)
    grid, outputs = dc_curves(sweep)
    stages = model.fit_stages(grid, outputs, impedance)
    levels, slopes = model.crossing_points(stages, impedance)
    dynamics = model.crossing_dynamics(AC_POINTS, ac_runs(folder, len(AC_POINTS)))

    # detector step, noise and clock jitter
    step_table = read_table(folder / "step.txt", ["time", "clock", "ramp", "out"], least_rows=500)
    step = float(np.max(np.abs(np.diff(step_offsets(step_table, vdd)))))
    preamplifier = read_table(folder / "detector_gain.txt", ["frequency", "f", "gain", "phase"], least_rows=20)
    gain = preamplifier["gain"][0]
    preamplifier_delay = model.transfer_at(preamplifier["f"], preamplifier["gain"], preamplifier["phase"])[0]
    detector_noise = math.sqrt(spectrum_power(folder / "detector_noise.txt", ["f", "density"])) / gain
    log = (folder / "slew.log").read_text()
    slew, clock_delay = (float(re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)[1]) * scale
                         for name, scale in (("slew_v_per_ns", 1e9), ("clock_delay_ns", 1e-9)))

    # each latch decides on its preamplifier's output at the latch clock's edge, which trails the sample edge
    dynamics = model.Dynamics(dynamics.delay + preamplifier_delay - clock_delay, dynamics.bandwidth)
    jitter = math.sqrt(spectrum_power(folder / "clock_noise.txt", ["f", "density"])) / slew

    print("crossing  signal  level/LSB  slope/(V/V)  delay/ns  bandwidth/MHz")
    for n, level, slope, delay, bandwidth in zip(CROSSINGS, levels, slopes, dynamics.delay, dynamics.bandwidth):
        print(f"{n:8d}  {'S' + str(detector_of(n)):>6}  {level / LSB:+9.3f}  {slope:+11.3f}  {delay * 1e9:8.3f}  {bandwidth / 1e6:13.1f}")
    print(f"ring segment {ring_ohm:.0f} ohm, folder load {load_ohm:.0f} ohm, fold common mode {common:.3f} V")
    print(f"trim step {step * 1e3:.3f} mV at the detector input")
    print(f"preamplifier delay {preamplifier_delay * 1e9:.3f} ns, latch clock {clock_delay * 1e9:.3f} ns after the sample edge")

    # the nominal model, for the sine bench's record
    (folder / "model.json").write_text(json.dumps({
        "corner": corner, "levels": levels.tolist(), "slopes": slopes.tolist(),
        "delay": dynamics.delay.tolist(), "bandwidth": dynamics.bandwidth.tolist()}))

    # random draws of one converter
    pair_sigma, load_sigma = model.mismatch_sigmas(os.environ["PDK_ROOT"])
    load_current = (vdd - common) / load_ohm
    drawn = model.folder_offsets(stages, pair_sigma, load_sigma, load_current, seed=1)
    drawn_levels, drawn_slopes = model.crossing_points(drawn, impedance)
    residuals = np.random.default_rng(2).uniform(-step / 2, step / 2, FINE)
    drawn_levels = model.referred(drawn_levels, drawn_slopes, residuals)
    noise_vd = detector_noise / np.mean(np.abs(drawn_slopes))
    print(f"mismatch from the kit: pair threshold sigma {pair_sigma * 1e3:.2f} mV, load sigma {load_sigma * 100:.3f} %")
    print(f"detector_noise_mv = {detector_noise * 1e3:.4f}  (.noise estimate of the preamplifier at rest, at the detector input)")
    print(f"clock_jitter_ps = {jitter * 1e12:.4f}  (.noise estimate of the clock buffer at its threshold, over its slew)")
    for name, cycles in (("sndr_db", SNDR_CYCLES), ("sndr45_db", SNDR45_CYCLES)):
        codes = model.convert_sine(drawn_levels, dynamics, SNDR_SAMPLES, cycles, FULL_SCALE,
                                   jitter=jitter, detector_noise=noise_vd, seed=3)
        np.savetxt(folder / f"{name.removesuffix('_db')}_codes.txt", codes, fmt="%d")
        print(f"{name} = {sndr_db(codes, cycles):.4f}")

    # against the transistors, with this sample's own stages and residuals
    if corner == AGREEMENT_CORNER:
        simulate(folder, "trim", trim_deck(folder, header, netlist, vdd, pretrim=None))
        names = ["time", "clock", "ramp", "cal", "caldone", "calfault"] + [f"fine{i}" for i in range(FINE)]
        table = read_table(folder / "trim.txt", names, least_rows=1000)
        done = crossings(table["time"], table["caldone"], vdd / 2)
        if not len(done):
            raise MeasurementError("the start-up search did not finish")
        residual = offsets(*decisions(table, vdd, done[0] + RESIDUAL[0], RESIDUAL[1]))
        if np.isnan(residual).any():
            raise MeasurementError("a trimmed detector never flipped on the residual ramp")
        measured = core.analyse(sweep)
        transistors = model.referred(measured["levels"], measured["slopes"], residual)
        modelled = model.referred(levels, slopes, residual)
        error = (modelled - transistors)[1:-1] / LSB
        print("transition  transistors/LSB  model/LSB  difference/LSB")
        for n, ours, theirs, difference in zip(TRANSITIONS, modelled[1:-1], transistors[1:-1], error):
            print(f"{n:10d}  {theirs / LSB:+15.3f}  {ours / LSB:+9.3f}  {difference:+14.3f}")
        print(f"transition_error_lsb = {np.max(np.abs(error)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
