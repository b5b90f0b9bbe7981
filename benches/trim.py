#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kawfold.measure import MeasurementError, crossings, read_table  # noqa: E402
from kawfold.static import offsets  # noqa: E402
from kawfold.trim import FINE, known_offsets, out_of_order, steps, transfer, trim_points, trim_range  # noqa: E402
from static import TRIMS, decisions, frozen_codes, simulate, trim_deck  # noqa: E402

RELEASE = 30e-9
RESIDUAL = (30e-9, 48, 1.5e-3)


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    given = known_offsets()

    # a threshold shift of the preamplifier's INP device moves the detector's balance up by as much;
    # the kit puts its corner's shift in the same instance parameter, so the offset is added to it
    alters = []
    for i in range(FINE):
        device = f"@m.xfine.xdetector{i}.xprein.msky130_fd_pr__nfet_01v8[delvto]"
        alters += [f"let kit{i} = {device}", f"alter {device} = kit{i} + {given[i]:.6g}"]
    simulate(folder, "trim", trim_deck(folder, header, netlist, vdd, release=RELEASE, pretrim=None,
                                       residual=RESIDUAL, alters=alters, saves=TRIMS,
                                       title="trim bench: known offsets trimmed by the start-up search"))

    names = ["time", "clock", "ramp", "cal", "caldone", "calfault"] + [f"fine{i}" for i in range(FINE)] + TRIMS
    table = read_table(folder / "trim.txt", names, least_rows=1000)
    done = crossings(table["time"], table["caldone"], vdd / 2)
    if not len(done):
        raise MeasurementError("the start-up search did not finish")
    codes = frozen_codes(table, vdd, done[0])
    residual = offsets(*decisions(table, vdd, done[0] + RESIDUAL[0], RESIDUAL[1]))

    print("detector  offset/mV  code  residual/mV")
    for i in range(FINE):
        print(f"{i:8d}  {given[i] * 1e3:+9.2f}  {codes[i]:4d}  {residual[i] * 1e3:+11.3f}")
    try:
        curve = transfer(*trim_points(given, codes, residual))
        step = steps(curve)
        least, most = np.min(step), np.max(step)
        negative, positive = trim_range(curve)
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        least = most = negative = positive = np.nan
    print(f"trim_step_mv = {least * 1e3:.4f}")
    print(f"trim_step_mv = {most * 1e3:.4f}")
    print(f"trim_range_sigma = {negative:.3f}")
    print(f"trim_range_sigma = {positive:.3f}")
    print(f"trim_order = {out_of_order(given, codes)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
