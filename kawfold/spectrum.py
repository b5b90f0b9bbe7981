import math

import numpy as np

from .measure import MeasurementError


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled sine: power in its bin over the power of every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if codes.ndim != 1 or count < 16:
        raise MeasurementError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("a sample is not a number")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1 or cycles != int(cycles):
        raise MeasurementError(f"{cycles} cycles in {count} samples is not a coherent record")

    power = np.abs(np.fft.fft(codes - codes.mean())) ** 2
    signal = power[cycles] + power[count - cycles]
    rest = power[1:].sum() - signal
    return 10 * math.log10(signal / rest) if rest > 0 else math.inf


def sine_fit(samples, cycles):
    """Amplitude and phase, in radians, of the coherent sine in a record."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    component = 2 * np.fft.fft(samples - samples.mean())[cycles] / count
    return abs(component), float(np.angle(component))
