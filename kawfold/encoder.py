import numpy as np

FINE = 16


def majority(a, b, c):
    return (a & b) | (a & c) | (b & c)


def encode(fine, coarse, under, over):
    """Output codes of the logic's encoder for decisions of shape (..., 16), (..., 3), (...) and (...)."""
    fine = np.asarray(fine, bool)
    coarse = np.asarray(coarse, bool)
    under, over = np.asarray(under, bool), np.asarray(over, bool)

    # bubble removal around the johnson ring, whose ends wrap inverted
    ring = np.concatenate([~fine[..., -1:], fine, ~fine[..., :1]], axis=-1)
    smooth = majority(ring[..., :-2], ring[..., 1:-1], ring[..., 2:])

    # first edge from fine[0] up
    before = np.concatenate([~smooth[..., -1:], smooth[..., :-1]], axis=-1)
    edges = smooth ^ before
    first = np.argmax(edges, axis=-1)
    level = np.take_along_axis(smooth, first[..., None], axis=-1)[..., 0]
    johnson = np.where(edges.any(axis=-1), level * FINE + first, 0)

    # fine position and coarse segment
    position = (johnson + 1) % (2 * FINE)
    segment = coarse.sum(axis=-1)

    # coarse correction towards the fine position
    half = (position >> 3) & 1
    agrees = (position >> 4) == (segment & 1)
    corrected = np.where(agrees, segment, np.where(half == 1, segment - 1, segment + 1))
    offset = position % FINE

    code = 16 * corrected + offset
    code = np.where(over | (corrected > 3), 63, code)
    return np.where(under | (corrected < 0), 0, code)


def thermometer(transitions):
    """Ideal decisions of the fine, coarse and over-range detectors for inputs past the given number of transitions."""
    n = np.asarray(transitions)[..., None]
    johnson = (n - 1) % (2 * FINE)
    bit = np.arange(FINE)
    fine = np.where(johnson <= FINE, bit < johnson, bit >= johnson - FINE)
    coarse = n >= 16 * np.arange(1, 4)
    return fine, coarse, n[..., 0] < -2, n[..., 0] >= 66
