import argparse
import os
import sys

import numpy as np

from .measure import (LSB, MeasurementError, bits_to_codes, capture_margins, code_errors, crossings, ideal_codes, missing_codes,
                      read_table)

PERIOD = 10e-9
LATENCY = 3
RAMP_START = 0.6e-6
RAMP_SAMPLES = 128
RESET_RELEASE = 50e-9
CAPTURED = [f"fine{bit}" for bit in range(16)] + [f"coarse{bit}" for bit in range(3)]
COLUMNS = ["time", "vd", "clock", "valid", "caldone"] + [f"code{bit}" for bit in range(6)] + ["clkd"] + CAPTURED


def analyse(table, vdd):
    """Figures of a converter run from its sampled waveforms."""
    time, half = table["time"], vdd / 2
    edges = crossings(time, table["clock"], half)
    edges = edges[(edges >= RAMP_START) & (edges < RAMP_START + RAMP_SAMPLES * PERIOD)]
    if len(edges) != RAMP_SAMPLES:
        raise MeasurementError(f"{len(edges)} clock edges in the ramp, not {RAMP_SAMPLES}")
    readout = edges + (LATENCY + 0.5) * PERIOD
    if readout[-1] > time[-1]:
        raise MeasurementError("the run ends before the last code is out")

    vd = np.interp(edges, time, table["vd"])
    level = lambda name, when: np.interp(when, time, table[name]) > half
    codes = bits_to_codes(np.column_stack([level(f"code{bit}", readout) for bit in range(6)]))
    valid = level("valid", readout)

    # the logic captures the detectors on the falling edge of CLKD
    setup, hold = capture_margins(time, table["clkd"], [table[name] for name in CAPTURED], half, RESET_RELEASE)

    done = crossings(time, table["caldone"], half)
    late = not level("caldone", np.array([RAMP_START]))[0]
    errors = code_errors(codes, vd) + int(np.count_nonzero(~valid & (np.abs(codes - ideal_codes(vd)) <= 1))) + int(late)
    return {
        "vd": vd, "codes": codes, "valid": valid,
        "code_errors": errors,
        "missing_codes": len(missing_codes(codes[valid])),
        "missing": missing_codes(codes[valid]),
        "cal_time_ns": (done[0] - RESET_RELEASE) * 1e9 if len(done) else float("nan"),
        "capture_setup_ns": setup * 1e9,
        "capture_hold_ns": hold * 1e9,
    }


def report(figures, out=sys.stdout):
    print("sample  vd/LSB   code  ideal  valid", file=out)
    for sample, (vd, code, valid) in enumerate(zip(figures["vd"], figures["codes"], figures["valid"])):
        print(f"{sample:6d}  {vd / LSB:+7.3f}  {code:4d}  {ideal_codes(vd):5d}  {int(valid):5d}", file=out)
    if figures["missing"]:
        print("missing: " + " ".join(map(str, figures["missing"])), file=out)
    for name in ("code_errors", "missing_codes", "cal_time_ns", "capture_setup_ns", "capture_hold_ns"):
        print(f"{name} = {figures[name]:g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Codes and figures of a converter run.")
    parser.add_argument("table", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "converter.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    arguments = parser.parse_args(argv)
    try:
        report(analyse(read_table(arguments.table, COLUMNS, least_rows=1000), arguments.vdd))
    except MeasurementError as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
