import numpy as np

from .measure import LSB, TRANSITIONS, MeasurementError

FINE = 16


def detector_of(transition):
    """Fold signal S_i, and so fine detector i, that marks transition n."""
    return (transition - 2) % FINE


def zero_crossings(vd, signal):
    """Every sign change of signal along vd: its place and its slope dS/dvd."""
    vd, signal = np.asarray(vd, float), np.asarray(signal, float)
    index = np.flatnonzero(np.sign(signal[1:]) != np.sign(signal[:-1]))
    slope = (signal[index + 1] - signal[index]) / (vd[index + 1] - vd[index])
    return vd[index] - signal[index] / slope, slope


def transition_levels(vd, signals):
    """Transitions 1 to 63 in volts of vd, and the slope of the fold signal at each, from a DC sweep of the core."""
    levels, slopes = [], []
    for transition in TRANSITIONS:
        ideal = (transition - 32) * LSB
        places, steepness = zero_crossings(vd, signals[detector_of(transition)])
        if not len(places) or np.min(np.abs(places - ideal)) > 2 * LSB:
            raise MeasurementError(f"S{detector_of(transition)} has no zero crossing within 2 LSB of transition {transition}")
        nearest = np.argmin(np.abs(places - ideal))
        levels.append(places[nearest])
        slopes.append(steepness[nearest])
    return np.array(levels), np.array(slopes)


def offsets(ramp, decisions):
    """Input offset of each detector: where its decisions on a rising ramp turn from 0 to 1, nan where they never do."""
    ramp, decisions = np.asarray(ramp, float), np.asarray(decisions, bool)
    if len(ramp) < 2 or np.any(np.diff(ramp) <= 0):
        raise MeasurementError("the offset ramp does not rise at every decision")
    found = []
    for column in decisions.T:
        if column.all() or not column.any():
            found.append(np.nan)
            continue
        first_one = np.argmax(column)
        last_zero = len(column) - 1 - np.argmax(~column[::-1])
        found.append((ramp[first_one] + ramp[last_zero]) / 2)
    return np.array(found)


def referred_levels(levels, slopes, residuals):
    """Transition levels moved by each detector's residual offset, referred to vd through the fold slope."""
    detectors = detector_of(TRANSITIONS)
    return np.asarray(levels) + np.asarray(residuals)[detectors] / np.asarray(slopes)
