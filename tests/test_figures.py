from pathlib import Path

import numpy as np
import pytest

from kawfold.figures import sample_dnl, spectrum_db
from kawfold.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_ideal_sample_has_zero_dnl():
    assert np.allclose(sample_dnl(CASES / "static_ideal.log"), 0, atol=1e-9)


def test_residual_moves_its_transitions(tmp_path):
    # detector 5 marks transitions 7, 23, 39 and 55; +1.5 mV through a slope of +-1.5 V/V is +-1 mV of vd
    text = (CASES / "static_ideal.log").read_text().splitlines()
    residuals = [i for i, line in enumerate(text) if line.startswith("residual_mv")]
    text[residuals[5]] = "residual_mv = 1.500"
    log = tmp_path / "moved.log"
    log.write_text("\n".join(text) + "\n")
    result = sample_dnl(log)
    shift = -0.08  # transition 7 has slope -1.5 V/V, so it moves down by 1 mV, 0.08 LSB
    assert result[5] == pytest.approx(shift, abs=1e-3)
    assert result[6] == pytest.approx(-shift, abs=1e-3)


def test_truncated_log_fails():
    with pytest.raises(MeasurementError):
        sample_dnl(CASES / "static_truncated.log")


def test_spectrum_peaks_at_the_fundamental():
    codes = np.round(31.5 * np.sin(2 * np.pi * 13 * np.arange(128) / 128) + 31.5)
    level = spectrum_db(codes)
    assert np.argmax(level) == 13
    assert level[13] == pytest.approx(0)
