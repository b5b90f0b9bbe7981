import math

import numpy as np
import pytest

from kawfold.measure import LSB, MeasurementError, ideal_codes
from kawfold.spectrum import sine_fit, sndr_db


def sine(count, cycles, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def test_ideal_quantiser_long_record():
    codes = ideal_codes(sine(4096, 405, 31.9 * LSB))
    assert sndr_db(codes, 405) == pytest.approx(37.9, abs=0.3)


def test_ideal_quantiser_short_record_over_phases():
    results = [sndr_db(ideal_codes(sine(128, 13, 31.5 * LSB, phase)), 13) for phase in np.linspace(0, 1, 9)]
    assert np.mean(results) == pytest.approx(37.9, abs=0.3)
    assert min(results) > 37.3


def test_known_harmonic():
    record = sine(128, 13, 1.0) + sine(128, 39, 0.1)
    assert sndr_db(record, 13) == pytest.approx(20.0, abs=1e-6)


def test_harmonic_of_half_the_size():
    record = sine(128, 13, 1.0) + sine(128, 39, 0.05)
    assert sndr_db(record, 13) == pytest.approx(20 * math.log10(20), abs=1e-6)


def test_wrong_bin_is_not_the_signal():
    record = sine(128, 13, 1.0) + sine(128, 39, 0.1)
    assert sndr_db(record, 39) == pytest.approx(-20.0, abs=1e-6)


@pytest.mark.parametrize("count, cycles", [(128, 16), (128, 64), (128, 0), (128, 13.5), (8, 3)])
def test_incoherent_or_short_record_fails(count, cycles):
    with pytest.raises(MeasurementError):
        sndr_db(sine(count, 13, 1.0), cycles)


def test_missing_sample_fails():
    record = sine(128, 13, 1.0)
    record[40] = np.nan
    with pytest.raises(MeasurementError):
        sndr_db(record, 13)


def test_fit_amplitude_and_sign():
    amplitude, phase = sine_fit(sine(128, 13, 0.4, 0.3), 13)
    assert amplitude == pytest.approx(0.4, rel=1e-9)
    inverted_amplitude, inverted_phase = sine_fit(-sine(128, 13, 0.4, 0.3), 13)
    assert inverted_amplitude == pytest.approx(0.4, rel=1e-9)
    assert abs(math.remainder(inverted_phase - phase, 2 * math.pi)) == pytest.approx(math.pi, abs=1e-9)
