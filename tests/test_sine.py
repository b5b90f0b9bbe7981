import numpy as np
import pytest

from kawfold import sine
from kawfold.converter import LATENCY, PERIOD
from kawfold.measure import LSB, MeasurementError, ideal_codes

FREQUENCY = sine.CYCLES / (sine.SAMPLES * PERIOD)


def synthetic_sine(delay=0.0, frequency=FREQUENCY, invert=False, invalid_after=None, cal_done=0.31e-6):
    """An ideal converter's waveforms on a sine of 31.5 LSB, whose fold signals lag the input by delay."""
    time = np.arange(0, 1.8e-6, 0.1e-9)
    signal = lambda t: 31.5 * LSB * np.sin(2 * np.pi * frequency * t + 0.4)
    edge = np.floor((time - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2 - LATENCY * PERIOD
    codes = ideal_codes(signal(edge - delay))
    if invert:
        codes = 63 - codes
    valid = time > cal_done if invalid_after is None else (time > cal_done) & (time < invalid_after)
    # clock edges of 0.1 ns, rising at 5 ns and every period after
    phase = (time - PERIOD / 2 + 0.05e-9) % PERIOD
    clock = 1.8 * np.clip(np.minimum(phase, PERIOD / 2 + 0.1e-9 - phase) / 0.1e-9, 0, 1)
    table = {"time": time, "vd": signal(time), "clock": clock,
             "caldone": np.where(time > cal_done, 1.8, 0.0), "valid": np.where(valid, 1.8, 0.0),
             "calfault": np.zeros_like(time)}
    table |= {f"code{bit}": np.where((codes >> bit) & 1, 1.8, 0.0) for bit in range(6)}
    return table


def test_ideal_converter():
    figures = sine.analyse(synthetic_sine(), 1.8)
    assert figures["sndr_db"] == pytest.approx(37.9, abs=0.6)
    assert figures["gain"] == pytest.approx(1.0, abs=0.01)
    assert figures["delay_ns"] == pytest.approx(0.0, abs=0.05)
    assert len(figures["codes"]) == sine.SAMPLES


def test_delay_of_the_fold_signals():
    figures = sine.analyse(synthetic_sine(delay=1.0e-9), 1.8)
    assert figures["delay_ns"] == pytest.approx(1.0, abs=0.05)


def test_inverted_codes_fail():
    with pytest.raises(MeasurementError, match="against the input"):
        sine.analyse(synthetic_sine(invert=True), 1.8)


def test_invalid_codes_fail():
    with pytest.raises(MeasurementError, match="not valid"):
        sine.analyse(synthetic_sine(invalid_after=1.0e-6), 1.8)


def test_incoherent_input_fails():
    with pytest.raises(MeasurementError, match="coherent"):
        sine.analyse(synthetic_sine(frequency=FREQUENCY * 1.05), 1.8)


def test_short_run_fails():
    table = {name: values[:14000] for name, values in synthetic_sine().items()}
    with pytest.raises(MeasurementError):
        sine.analyse(table, 1.8)
