import math

import numpy as np

LSB = 0.0125
CODES = 64
TRANSITIONS = np.arange(1, CODES)


class MeasurementError(ValueError):
    pass


def read_table(path, names, least_rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    header = lines[0].split()
    if not header:
        raise MeasurementError(f"{path} is empty")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(words)} values, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not numeric: {line.strip()[:60]}") from None
    if len(rows) < least_rows:
        raise MeasurementError(f"{path} has {len(rows)} rows, fewer than {least_rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: its first column does not rise")
    return {name: table[:, header.index(name)] for name in names}


def crossings(time, value, level, rising=True):
    """Times at which value passes level, by linear interpolation."""
    above = value > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def capture_margins(time, clock, signals, level, start=0.0):
    """Least time from a change of any signal to the falling clock edge after it (setup) and before it (hold)."""
    falls = crossings(time, clock, level, rising=False)
    falls = falls[falls >= start]
    changes = [crossings(time, signal, level, rising) for signal in signals for rising in (True, False)]
    changes = np.sort(np.concatenate(changes)) if changes else np.array([])
    changes = changes[changes >= start]
    if len(falls) < 2 or not len(changes):
        raise MeasurementError("no falling clock edge or no change of the captured signals to time")
    after = np.searchsorted(falls, changes)
    inside = (after > 0) & (after < len(falls))
    changes, after = changes[inside], after[inside]
    if not len(changes):
        raise MeasurementError("no change of the captured signals between two falling clock edges")
    return float(np.min(falls[after] - changes)), float(np.min(changes - falls[after - 1]))


def ideal_codes(vd):
    return np.clip(np.floor(np.asarray(vd) / LSB + 1e-9) + CODES // 2, 0, CODES - 1).astype(int)


def check_ramp(vd):
    if len(vd) < 2 or np.any(np.diff(vd) <= 0):
        raise MeasurementError("the input ramp does not rise at every sample")


def code_errors(codes, vd):
    """Samples more than 1 LSB from the code that an ideal quantiser gives."""
    check_ramp(vd)
    return int(np.count_nonzero(np.abs(np.asarray(codes) - ideal_codes(vd)) > 1))


def overrange_errors(codes, vd):
    """Which samples read a wrong code: from 1 LSB beyond either end of the range only 0 or 63 is right,
    and inside that a code more than 1 LSB from the ideal one is wrong."""
    codes, vd = np.asarray(codes), np.asarray(vd, dtype=float)
    if codes.shape != vd.shape or not len(vd) or not np.all(np.isfinite(vd)):
        raise MeasurementError("codes and inputs do not pair up")
    ideal = ideal_codes(vd)
    beyond = np.abs(vd) >= (CODES // 2 + 1) * LSB
    return np.where(beyond, codes != ideal, np.abs(codes - ideal) > 1)


def missing_codes(codes):
    return sorted(set(range(CODES)) - set(int(code) for code in codes))


def dnl(levels):
    """DNL of codes 1 to 62 in LSB, from the 63 transition levels in volts of vd."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"{CODES - 1} finite transition levels are needed, not {levels.size}")
    return np.diff(levels) / LSB - 1


def worst(values):
    """The least and greatest of values, which must all be numbers."""
    values = [float(value) for value in values]
    if not values or any(math.isnan(value) for value in values):
        raise MeasurementError("no value, or one that is not a number, to take the worst of")
    return min(values), max(values)


def bits_to_codes(bits):
    """Rows of six logic levels, least significant first, to integers."""
    bits = np.asarray(bits, dtype=int)
    return bits @ (1 << np.arange(bits.shape[1]))
