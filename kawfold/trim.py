import numpy as np

from .measure import MeasurementError

FINE = 16
CODES = 16
SPACING = 1.3e-3

# budgeted pre-trim offset sigma at the preamplifier input; the static bench reads 1.83 to 1.92 mV over
# eight samples at each corner on the schematic, through a pre-trim ramp of 1.25 mV steps
PRETRIM_SIGMA = 2.0e-3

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
    """The offset that each detector's frozen code cancels, for the detectors whose residual was measured."""
    offsets, codes, residuals = np.asarray(offsets, float), np.asarray(codes, int), np.asarray(residuals, float)
    if not (offsets.shape == codes.shape == residuals.shape):
        raise MeasurementError("offsets, codes and residuals do not pair up")
    valid = np.isfinite(residuals)
    return codes[valid], offsets[valid] - residuals[valid]


def transfer(codes, cancelled):
    """Offset cancelled at each of the sixteen codes, from a least-squares fit of one weight for each trim bit
    and a constant. Each bit must be both on and off among the codes, so the fit is determined."""
    codes, cancelled = np.asarray(codes, int), np.asarray(cancelled, float)
    bits = (codes[:, None] >> np.arange(4)) & 1
    if len(codes) < 6 or np.any(bits.min(axis=0) == bits.max(axis=0)):
        raise MeasurementError("the measured codes do not set every trim bit both ways")
    design = np.column_stack([np.ones(len(codes)), bits])
    weights = np.linalg.lstsq(design, cancelled, rcond=None)[0]
    every = (np.arange(CODES)[:, None] >> np.arange(4)) & 1
    return weights[0] + every @ weights[1:]


def steps(curve):
    """Trim step from each code to the next."""
    return np.diff(curve)


def trim_range(curve, sigma=PRETRIM_SIGMA):
    """Offset that codes 0 and 15 cancel, in units of sigma: first the negative way, then the positive way."""
    return -curve[0] / sigma, curve[-1] / sigma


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
