import math
import sys

import numpy as np

from .converter import PERIOD, RAMP_DELAY, calibration_end, level, post, sampled, window
from .measure import LSB, MeasurementError, crossings
from .spectrum import sine_fit, sndr_db

SAMPLES = 128
CYCLES = 13
COLUMNS = ["time", "vd", "clock", "valid", "caldone", "calfault"] + [f"code{bit}" for bit in range(6)]


def analyse(table, vdd):
    """SNDR of the 128 codes that follow calibration, with the gain and delay of their fundamental against the input."""
    done = calibration_end(table, vdd)
    edges = window(crossings(table["time"], table["clock"], vdd / 2), done + RAMP_DELAY, SAMPLES * PERIOD, SAMPLES)
    vd, codes, valid = sampled(table, edges, vdd)
    if not valid.all():
        raise MeasurementError(f"{np.count_nonzero(~valid)} of the {SAMPLES} codes are not valid")
    if sndr_db(vd, CYCLES) < 60:
        raise MeasurementError(f"the input is not a coherent sine of {CYCLES} cycles in {SAMPLES} samples")

    input_amplitude, input_phase = sine_fit(vd / LSB, CYCLES)
    amplitude, phase = sine_fit(codes, CYCLES)
    lag = math.remainder(input_phase - phase, 2 * math.pi)
    if abs(lag) > math.pi / 2:
        raise MeasurementError("the codes run against the input")
    frequency = CYCLES / (SAMPLES * PERIOD)
    return {
        "vd": vd, "codes": codes,
        "sndr_db": sndr_db(codes, CYCLES),
        "gain": amplitude / input_amplitude,
        "delay_ns": lag / (2 * math.pi * frequency) * 1e9,
        "cal_fault": int(level(table, "calfault", np.array([table["time"][-1]]), vdd)[0]),
    }


def report(figures, out=sys.stdout):
    print("sample  vd/LSB   code", file=out)
    for sample, (vd, code) in enumerate(zip(figures["vd"], figures["codes"])):
        print(f"{sample:6d}  {vd / LSB:+7.3f}  {code:4d}", file=out)
    for name in ("sndr_db", "gain", "delay_ns", "cal_fault"):
        print(f"{name} = {figures[name]:g}", file=out)


if __name__ == "__main__":
    sys.exit(post("sine", COLUMNS, analyse, report))
