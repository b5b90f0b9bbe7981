#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kawfold.measure import LSB, MeasurementError, crossings, dnl, read_table, worst  # noqa: E402
from kawfold.static import FINE, offsets, referred_levels, transition_levels  # noqa: E402
from kawfold.trim import codes_of  # noqa: E402

PERIOD = 10e-9
TRIMS = [f"trim{bit}" for bit in range(4 * FINE)]
PRETRIM = (20e-9, 16, 10e-3)
RELEASE = 0.21e-6
SEARCH = 0.42e-6
RESIDUAL = (30e-9, 24, 3.5e-3)
SWEEP = [(0, -0.42), (50e-9, -0.42), (4.25e-6, 0.42), (4.3e-6, 0.42), (8.5e-6, -0.42)]


def ramp_points(start, cycles, span):
    """A ramp from -span to +span whose value at each rising edge steps by 2 span / cycles."""
    end = start + cycles * PERIOD
    return [(start, -span), (end, span)]


def pwl(points, scale):
    return " ".join(f"{time:.6g} {value * scale:.6g}" for time, value in points)


def platform(header, netlist):
    return [
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        "iibias VDD IBIAS 20u",
        "ribias VDD IBIAS 10meg",
        "xbias VDD VSS IBIAS NB bias",
    ]


def sweep_deck(header, netlist):
    """The core's fold signals on a slow triangle of vd, from the 50 ohm source through refgen and the strings."""
    s_nodes = " ".join(f"S{i}P S{i}N" for i in range(FINE))
    p_taps = " ".join(f"P{k}" for k in range(26))
    n_taps = " ".join(f"N{k}" for k in range(26))
    folds = " ".join(f"s{i}" for i in range(FINE))
    lines = ["* static bench: zero crossings of the core", *platform(header, netlist),
             f"vvd vd 0 pwl({pwl(SWEEP, 1)})",
             "bsp sp 0 v=1.0+v(vd)/2",
             "bsn sn 0 v=1.0-v(vd)/2",
             "rsp sp INP 50",
             "rsn sn INN 50",
             "vref vref_source 0 0.625",
             "rref vref_source VREF 100",
             "xrefgen VDD VSS VREF NB PS NS refgen",
             f"xstringp VDD VSS INP PS NS {p_taps} string",
             f"xstringn VDD VSS INN PS NS {n_taps} string",
             f"xcore VDD VSS {p_taps} {n_taps} NB {s_nodes} VCMD core",
             ".save v(vd) " + " ".join(f"v(s{i}p) v(s{i}n)" for i in range(FINE)),
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 5n {SWEEP[-1][0]:.6g} 0 5n",
             "let sweep = v(vd)",
             *(f"let s{i} = v(s{i}p) - v(s{i}n)" for i in range(FINE)),
             f"wrdata sweep.txt sweep {folds}",
             "rusage totalcputime",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def trim_deck(folder, header, netlist, vdd, release=RELEASE, pretrim=PRETRIM, residual=RESIDUAL, alters=(), saves=(),
              title="static bench: detector offsets before and after the start-up search"):
    """Sixteen detectors, untrimmed and then trimmed by the logic, each on a slow ramp about VCMD."""
    cosim = (ROOT / "benches/cosim.inc").read_text().replace("$ROOT", str(ROOT))
    # ngspice lowers the case of sim_args, so the logic goes in by a link of a lower-case name
    vvp = folder / "cosim"
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(ROOT / "build/logic/kawfold_cosim.vvp")
    cosim = re.sub(r'sim_args\s*=\s*\[\s*"[^"]*"', 'sim_args=["./cosim"', cosim)

    halves = [(0, 0)] + (ramp_points(*pretrim) if pretrim else []) + [(release - 20e-9, 0)]

    # the residual ramp starts a fixed time after cal_done, from a clock of microseconds since then,
    # and the run stops at its end, so a short search shortens the run
    delay, length, span = residual[0] * 1e6, residual[1] * PERIOD * 1e6, residual[2]
    stop = release + SEARCH + residual[0] + residual[1] * PERIOD + 20e-9
    ramp = (f"(v(elapsed) < {delay - 0.01:.6g} ? 0 : (v(elapsed) < {delay:.6g} ? "
            f"{-span:.6g} * (v(elapsed) - {delay - 0.01:.6g}) / 0.01 : "
            f"{-span:.6g} + {2 * span:.6g} * (v(elapsed) - {delay:.6g}) / {length:.6g})) / 2")
    outputs = " ".join(f"fine{i}" for i in range(FINE))
    # bypass skips a device whose terminal voltages have not moved, which cuts the deck's time by about a sixth
    # with the same frozen codes; klu halves the time of this deck
    lines = [f"* {title}", *platform(header, netlist),
             ".option bypass=1 klu",
             f'.include "{ROOT}/cells/fine.sp"', f'.include "{ROOT}/cells/cmref.sp"', cosim,
             "xcmref VDD VSS NB VCMD cmref",
             "vclk clock_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)",
             "rclk clock_source CLK 50",
             "xclock VDD VSS CLK CLKL CLKD clock",
             f"vrst RSTN 0 pwl(0 0 {release:.6g} 0 {release + 0.1e-9:.6g} {{vdd}})",
             "vcoarse0 COARSE0 0 0",
             "vcoarse1 COARSE1 0 0",
             "vcoarse2 COARSE2 0 0",
             "vunder UNDER 0 0",
             "vover OVER 0 0",
             f"belapsed 0 elapsed i = v(caldone) > {vdd / 2:.6g} ? 1u : 0",
             "celapsed elapsed 0 1p",
             "relapsed elapsed 0 1g",
             f"vrampp pretrim_p VCMD pwl({pwl(halves, 0.5)})",
             f"vrampn VCMD pretrim_n pwl({pwl(halves, 0.5)})",
             f"bresidualp rampp pretrim_p v = {ramp}",
             f"bresidualn pretrim_n rampn v = {ramp}"]
    for i in range(FINE):
        lines += [f"rdp{i} rampp DP{i} 3k", f"rdn{i} rampn DN{i} 3k"]
    inputs = " ".join(f"DP{i} DN{i}" for i in range(FINE))
    trims = " ".join(f"TRIM{bit}" for bit in range(4 * FINE))
    lines += [f"xfine VDD VSS {inputs} VCMD CAL CLKL {trims} NB {outputs} fine"]
    lines += [".save v(elapsed) v(vcmd) v(clock_source) v(rampp) v(rampn) v(cal) v(caldone) v(calfault) "
              + " ".join(f"v(fine{i})" for i in range(FINE)) + "".join(f" v({name})" for name in saves),
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              *alters,
              f"stop when v(elapsed) > {delay + length + 0.01:.6g}",
              f"tran 0.5n {stop:.6g} 0 0.3n",
              "let clock = v(clock_source)",
              "let ramp = v(rampp) - v(rampn)",
              f"wrdata trim.txt clock ramp cal caldone calfault {outputs} {' '.join(saves)}",
              "rusage totalcputime",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise MeasurementError(f"ngspice exited with {done.returncode}; see {name}.log")
    failure = re.search(r"^.*(\berror\b|time reversal|time is behind|timestep too small|aborted).*$", log, re.I | re.M)
    if failure:
        raise MeasurementError(f"ngspice reported '{failure[0].strip()[:120]}'; see {name}.log")


def decisions(table, vdd, start, cycles):
    """The ramp at each rising edge of a window, and every detector's decision on it, read at the next falling edge."""
    time = table["time"]
    edges = crossings(time, table["clock"], vdd / 2)
    edges = edges[(edges > start) & (edges < start + cycles * PERIOD)]
    if len(edges) != cycles:
        raise MeasurementError(f"{len(edges)} clock edges from {start * 1e9:.1f} ns, not {cycles}")
    ramp = np.interp(edges, time, table["ramp"])
    readout = edges + PERIOD / 2
    if readout[-1] > time[-1]:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the last decision is read")
    outputs = np.column_stack([np.interp(readout, time, table[f"fine{i}"]) > vdd / 2 for i in range(FINE)])
    return ramp, outputs


def cal_fault(table, vdd, done):
    """The logic's cal_fault flag, read a cycle after cal_done rises."""
    if done + PERIOD > table["time"][-1]:
        raise MeasurementError("the run ends before cal_fault can be read")
    return int(np.interp(done + PERIOD, table["time"], table["calfault"]) > vdd / 2)


def frozen_codes(table, vdd, done):
    """Each detector's trim code one period after cal_done, from the saved trim levels."""
    levels = np.array([np.interp(done + PERIOD, table["time"], table[name]) > vdd / 2 for name in TRIMS])
    return codes_of(levels.reshape(FINE, 4))


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # d_cosim loses its ports in any DC analysis, so the core and the detectors are two decks of the same seed.
    # The core's operating point takes hundreds of iterations a point under ngbehavior=hsa, so its crossings
    # come from a slow triangle of vd instead of a DC sweep, and the two ramps' levels are averaged to cancel the lag.
    simulate(folder, "sweep", sweep_deck(header, netlist))
    simulate(folder, "trim", trim_deck(folder, header, netlist, vdd, saves=TRIMS))

    sweep = read_table(folder / "sweep.txt", ["time", "sweep"] + [f"s{i}" for i in range(FINE)], least_rows=1500)
    ramps = []
    for first, last in ((SWEEP[1][0], SWEEP[2][0]), (SWEEP[3][0], SWEEP[4][0])):
        window = (sweep["time"] > first) & (sweep["time"] < last)
        order = np.argsort(sweep["sweep"][window])
        ramps.append(transition_levels(sweep["sweep"][window][order], [sweep[f"s{i}"][window][order] for i in range(FINE)]))
    (rising, rising_slopes), (falling, falling_slopes) = ramps
    levels, slopes = (rising + falling) / 2, (rising_slopes + falling_slopes) / 2
    names = ["time", "clock", "ramp", "cal", "caldone", "calfault"] + [f"fine{i}" for i in range(FINE)] + TRIMS
    table = read_table(folder / "trim.txt", names, least_rows=1000)
    pretrim = offsets(*decisions(table, vdd, PRETRIM[0], PRETRIM[1]))
    done = crossings(table["time"], table["caldone"], vdd / 2)
    if not len(done):
        raise MeasurementError("the start-up search did not finish")
    residual = offsets(*decisions(table, vdd, done[0] + RESIDUAL[0], RESIDUAL[1]))
    fault = cal_fault(table, vdd, done[0])
    codes = frozen_codes(table, vdd, done[0])

    print("transition  level/LSB  error/LSB  slope  lag/LSB")
    for transition, (level, slope, lag) in enumerate(zip(levels, slopes, (rising - falling) / 2), 1):
        print(f"{transition:10d}  {level / LSB:+9.3f}  {level / LSB - transition + 32:+9.3f}  {slope:+6.3f}  {lag / LSB:+7.3f}")
    print("frozen codes " + " ".join(str(code) for code in codes))
    for i in range(FINE):
        print(f"pretrim_mv = {pretrim[i] * 1e3:.3f}")
    for i in range(FINE):
        print(f"residual_mv = {residual[i] * 1e3:.3f}")
    # a detector that never flipped on the ramp has no residual, so the dnl is unknown and printed as nan
    if np.isnan(residual).any():
        least = most = np.nan
    else:
        least, most = worst(dnl(referred_levels(levels, slopes, residual)))
    print(f"dnl_lsb = {least:.4f}")
    print(f"dnl_lsb = {most:.4f}")
    print(f"cal_fault = {fault:d}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"static: {error}", file=sys.stderr)
        sys.exit(1)
