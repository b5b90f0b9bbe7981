import numpy as np
import pytest

from kawfold import trim
from kawfold.measure import MeasurementError


def bank(step=1.6e-3, balance=8):
    """Codes and residuals of an ideal bank whose code c cancels (c - balance) x step."""
    offsets = trim.known_offsets()
    codes = np.clip(np.round(offsets / step + balance), 0, 15).astype(int)
    return offsets, codes, offsets - (codes - balance) * step


def test_known_offsets_cover_both_signs_once():
    offsets = trim.known_offsets()
    assert sorted(np.round(offsets * 1e4).astype(int)) == [round((k - 7.5) * 13) for k in range(16)]
    assert offsets[0] == pytest.approx(1.95e-3)
    assert offsets[5] == pytest.approx(-9.75e-3)


def test_codes_are_read_least_significant_bit_first():
    bits = [[1, 0, 0, 0], [0, 0, 0, 1], [1, 1, 1, 1], [0, 1, 1, 0]]
    assert list(trim.codes_of(bits)) == [1, 8, 15, 6]
    with pytest.raises(MeasurementError):
        trim.codes_of([[1, 0, 0]])


@pytest.mark.parametrize("step", [1.2e-3, 1.6e-3, 2.4e-3])
def test_step_of_an_ideal_bank(step):
    curve = trim.transfer(*trim.trim_points(*bank(step)))
    assert np.allclose(trim.steps(curve), step)
    assert curve[8] == pytest.approx(0, abs=1e-12)


def test_a_heavy_top_bit_gives_the_greatest_step_at_its_carry():
    offsets, codes, residuals = bank()
    residuals = np.where(codes >= 8, residuals - 0.3e-3, residuals)
    found = trim.steps(trim.transfer(*trim.trim_points(offsets, codes, residuals)))
    assert found[7] == pytest.approx(1.9e-3)
    assert np.allclose(np.delete(found, 7), 1.6e-3)
    assert (found.min(), found.max()) == (pytest.approx(1.6e-3), pytest.approx(1.9e-3))


def test_range_each_way_in_sigma():
    codes = np.arange(16)
    low, high = trim.trim_range((codes - 8) * 1.5e-3, sigma=1e-3)
    assert low == pytest.approx(12)
    assert high == pytest.approx(10.5)
    low, high = trim.trim_range((codes - 6) * 1.5e-3, sigma=1e-3)
    assert (low, high) == (pytest.approx(9), pytest.approx(13.5))


def test_detectors_without_a_residual_are_left_out():
    offsets, codes, residuals = bank()
    residuals[codes == 10] = np.nan
    used, cancelled = trim.trim_points(offsets, codes, residuals)
    assert 10 not in used and len(used) == len(cancelled) == 15
    assert np.allclose(trim.steps(trim.transfer(used, cancelled)), 1.6e-3)
    with pytest.raises(MeasurementError):
        trim.transfer(*trim.trim_points(offsets, codes, np.full(16, np.nan)))
    with pytest.raises(MeasurementError):
        trim.trim_points(offsets, codes[:-1], residuals)


def test_codes_that_never_set_a_bit_are_refused():
    offsets, codes, residuals = bank()
    high = codes >= 8
    with pytest.raises(MeasurementError):
        trim.transfer(codes[high], (offsets - residuals)[high])


def test_codes_in_order_of_offset():
    offsets, codes, _ = bank()
    assert trim.out_of_order(offsets, codes) == 0
    assert trim.out_of_order(-offsets, codes) > 10


def test_a_detector_stuck_at_the_range_end_is_out_of_order():
    offsets, codes, _ = bank()
    stuck = codes.copy()
    stuck[4] = 15
    assert trim.out_of_order(offsets, stuck) == 1
    swapped = codes.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    assert trim.out_of_order(offsets, swapped) == 2
    assert trim.out_of_order(offsets, codes[::-1]) > 0
