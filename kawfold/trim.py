import numpy as np

from .measure import MeasurementError

FINE = 16
CODES = 16
SPACING = 1.3e-3

# pre-trim offset sigma at the preamplifier input that the trim range is judged against
PRETRIM_SIGMA = 2.2e-3

# rank of each detector's offset, so that neighbours in the bank get offsets far apart
RANKS = (9, 2, 14, 5, 11, 0, 7, 12, 3, 15, 6, 1, 10, 13, 4, 8)


def known_offsets():
    """Offset given to each detector of the bank, (rank - 7.5) x 1.3 mV, in volts of its input."""
    ranks = np.asarray(RANKS)
    if sorted(ranks) != list(range(FINE)):
        raise MeasurementError("the offset ranks are not a permutation of the bank")
    return (ranks - (FINE - 1) / 2) * SPACING


def codes_of(bits):
    """Trim codes from each detector's four trim levels, least significant first."""
    bits = np.asarray(bits, dtype=bool)
    if bits.ndim != 2 or bits.shape[1] != 4:
        raise MeasurementError("each detector needs four trim bits")
    return bits @ np.array([1, 2, 4, 8])


def trim_points(offsets, codes, residuals):
    """The offset that each frozen code cancels, averaged over the detectors that share it."""
    offsets, codes, residuals = np.asarray(offsets, float), np.asarray(codes, int), np.asarray(residuals, float)
    if not (offsets.shape == codes.shape == residuals.shape):
        raise MeasurementError("offsets, codes and residuals do not pair up")
    valid = np.isfinite(residuals)
    cancelled = offsets[valid] - residuals[valid]
    used = np.unique(codes[valid])
    if len(used) < 2:
        raise MeasurementError("fewer than two trim codes have a measured residual")
    return used, np.array([cancelled[codes[valid] == code].mean() for code in used])


def steps(codes, cancelled):
    """Trim step between each pair of neighbouring codes that the bank reached."""
    return np.diff(cancelled) / np.diff(codes)


def trim_range(codes, cancelled, sigma=PRETRIM_SIGMA):
    """Offset that codes 0 and 15 cancel, from a straight line through the points, in units of sigma:
    first the negative way, then the positive way."""
    slope, intercept = np.polyfit(codes, cancelled, 1)
    return -intercept / sigma, (intercept + slope * (CODES - 1)) / sigma


def out_of_order(offsets, codes):
    """Detectors whose frozen code does not rise with the known offset: the bank's size less the
    longest run of codes, in order of offset, that never falls."""
    offsets, codes = np.asarray(offsets, float), np.asarray(codes, int)
    if offsets.shape != codes.shape or not len(codes):
        raise MeasurementError("offsets and codes do not pair up")
    ordered = codes[np.argsort(offsets, kind="stable")]
    longest = []
    for code in ordered:
        place = int(np.searchsorted(longest, code, side="right"))
        if place == len(longest):
            longest.append(code)
        else:
            longest[place] = code
    return len(codes) - len(longest)
