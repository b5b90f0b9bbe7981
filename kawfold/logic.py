import re

import numpy as np

from kawfold.encoder import FINE, encode, thermometer
from kawfold.measure import MeasurementError

# inputs up to twice full scale each way, and the region where single errors are applied
SPAN = np.arange(-40, 105)
INSIDE = np.arange(-4, 69)
RANDOM_VECTORS = 512


def pack(fine, coarse, under, over, code):
    """Vector words of the logic bench: fine in bits 0 to 15, coarse 16 to 18, under 19, over 20, code 24 to 29."""
    fine = np.asarray(fine, bool)
    coarse = np.asarray(coarse, bool)
    word = (fine * (1 << np.arange(FINE))).sum(axis=-1)
    word = word | (coarse * (1 << np.arange(16, 19))).sum(axis=-1)
    word = word | np.asarray(under, int) << 19 | np.asarray(over, int) << 20
    return word | np.asarray(code, int) << 24


def encoder_vectors(seed=11):
    """Detector decisions of every kind that the bench compares, with the Python encoder's codes, as words."""
    groups = [thermometer(SPAN)]
    fine, coarse, under, over = thermometer(INSIDE)

    # single bubbles
    flipped = fine[:, None, :] ^ np.eye(FINE, dtype=bool)
    groups.append((flipped.reshape(-1, FINE), np.repeat(coarse, FINE, axis=0),
                   np.repeat(under, FINE), np.repeat(over, FINE)))

    # coarse one segment off
    for shift in (-16, 16):
        groups.append((fine, thermometer(INSIDE + shift)[1], under, over))

    # over-range bits against the fine and coarse bits
    for low, high in ((True, False), (False, True), (True, True)):
        groups.append((fine, coarse, np.full(len(INSIDE), low), np.full(len(INSIDE), high)))

    # random decisions
    bits = np.random.default_rng(seed).integers(0, 2, (RANDOM_VECTORS, FINE + 5)).astype(bool)
    groups.append((bits[:, :FINE], bits[:, FINE:FINE + 3], bits[:, FINE + 3], bits[:, FINE + 4]))

    fine, coarse, under, over = (np.concatenate(part) for part in zip(*groups))
    return pack(fine, coarse, under, over, encode(fine, coarse, under, over))


def write_vectors(path, words):
    """Writes one word a line in hexadecimal for $readmemh and returns their count."""
    with open(path, "w") as file:
        file.writelines(f"{int(word):08x}\n" for word in words)
    return len(words)


def read_figure(text, name):
    """The one integer that a testbench prints as 'name = N', from its whole log."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the log holds {len(found)} lines of {name}, not one")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise MeasurementError(f"{name} is not a count: {found[0][:40]}")
    return int(found[0])
