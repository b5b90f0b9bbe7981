import sys

import numpy as np

from .converter import post
from .measure import LSB, MeasurementError
from .static import FINE, detector_of, zero_crossings

CROSSINGS = np.arange(0, 65)
COLUMNS = ["time", "sweep"] + [f"s{i}" for i in range(FINE)]


def halves(sweep):
    """Index ranges of the rising and the falling half of a triangle, each strictly monotonic."""
    step = np.diff(sweep)
    rising, falling = np.flatnonzero(step > 0), np.flatnonzero(step < 0)
    if not len(rising) or not len(falling) or rising[-1] > falling[0]:
        raise MeasurementError("the sweep is not one rise followed by one fall")
    return slice(rising[0], rising[-1] + 2), slice(falling[0], falling[-1] + 2)


def crossing_levels(vd, signals):
    """Each crossing n of its fold signal, in volts of vd, and the signal's slope there, from one monotonic sweep."""
    reach = (CROSSINGS[[0, -1]] - 32 + np.array([-1, 1])) * LSB
    if vd.min() > reach[0] or vd.max() < reach[1]:
        raise MeasurementError(f"the sweep spans {vd.min() / LSB:+.1f} to {vd.max() / LSB:+.1f} LSB, "
                               f"short of crossings {CROSSINGS[0]} to {CROSSINGS[-1]}")
    order = np.argsort(vd)
    levels, slopes = [], []
    for n in CROSSINGS:
        ideal = (n - 32) * LSB
        places, steepness = zero_crossings(vd[order], signals[detector_of(n)][order])
        near = np.abs(places - ideal) < 2 * LSB
        if np.count_nonzero(near) != 1:
            raise MeasurementError(f"S{detector_of(n)} crosses zero {np.count_nonzero(near)} times "
                                   f"within 2 LSB of transition {n}, not once")
        levels.append(places[near][0])
        slopes.append(steepness[near][0])
    return np.array(levels), np.array(slopes)


def analyse(table, vdd=None):
    """Crossing errors and fold slopes of the core from a slow triangle of vd, the two halves averaged."""
    signals = [table[f"s{i}"] for i in range(FINE)]
    found = [crossing_levels(table["sweep"][half], [signal[half] for signal in signals]) for half in halves(table["sweep"])]
    (rising, rising_slopes), (falling, falling_slopes) = found
    levels = (rising + falling) / 2
    slopes = (rising_slopes + falling_slopes) / 2
    errors = levels / LSB - (CROSSINGS - 32)
    return {
        "levels": levels, "errors": errors, "slopes": slopes, "lag": (rising - falling) / 2 / LSB,
        "error_lsb": float(np.max(np.abs(errors))),
        "slope_vv": float(np.min(np.abs(slopes))),
    }


def report(figures, out=sys.stdout):
    print("transition  signal  level/LSB  error/LSB  slope/(V/V)  lag/LSB", file=out)
    for n, level, error, slope, lag in zip(CROSSINGS, figures["levels"], figures["errors"], figures["slopes"],
                                           figures["lag"]):
        print(f"{n:10d}  {'S' + str(detector_of(n)):>6}  {level / LSB:+9.3f}  {error:+9.3f}  {slope:+11.3f}  {lag:+7.3f}",
              file=out)
    print(f"error_lsb = {figures['error_lsb']:.4f}", file=out)
    print(f"slope_vv = {figures['slope_vv']:.4f}", file=out)


if __name__ == "__main__":
    sys.exit(post("core", COLUMNS, analyse, report))
