from pathlib import Path

import numpy as np
import pytest

from kawfold import converter, static
from kawfold.measure import (LSB, MeasurementError, capture_margins, code_errors, dnl, ideal_codes, missing_codes,
                             overrange_errors, read_table,
                             worst)

CASES = Path(__file__).parent / "cases"
IDEAL_LEVELS = (np.arange(1, 64) - 32) * LSB


def test_ideal_levels_give_zero_dnl():
    assert np.allclose(dnl(IDEAL_LEVELS), 0, atol=1e-12)


def test_one_level_moved_up():
    levels = IDEAL_LEVELS.copy()
    levels[20 - 1] += 0.3 * LSB
    result = dnl(levels)
    assert result[18] == pytest.approx(0.3)
    assert result[19] == pytest.approx(-0.3)
    assert np.allclose(np.delete(result, [18, 19]), 0, atol=1e-12)


def test_doubled_spacing_is_caught():
    assert np.allclose(dnl(IDEAL_LEVELS * 2), 1)


def test_level_count_is_checked():
    with pytest.raises(MeasurementError):
        dnl(IDEAL_LEVELS[:-1])
    with pytest.raises(MeasurementError):
        dnl(np.where(np.arange(63) == 5, np.nan, IDEAL_LEVELS))


def test_skipped_code_is_missing():
    codes = [code for code in range(64) for _ in range(2) if code != 41]
    assert missing_codes(codes) == [41]
    assert missing_codes(range(64)) == []


def test_ideal_codes_at_the_edges():
    assert list(ideal_codes([-0.41, -31.5 * LSB, -31 * LSB, 0, 30.99 * LSB, 31 * LSB, 0.41])) == [0, 0, 1, 32, 62, 63, 63]


def ramp():
    return (np.arange(128) * 64.5 / 128 - 32.0) * LSB


def test_ideal_converter_has_no_code_error():
    vd = ramp()
    assert code_errors(ideal_codes(vd), vd) == 0


def test_reversed_ramp_is_caught():
    vd = ramp()
    with pytest.raises(MeasurementError):
        code_errors(ideal_codes(vd), vd[::-1])


def test_swapped_sign_is_caught():
    vd = ramp()
    assert code_errors(ideal_codes(-vd), vd) > 100


def test_error_of_two_codes_counts_and_one_does_not():
    vd = ramp()
    codes = ideal_codes(vd)
    codes[10] += 1
    assert code_errors(codes, vd) == 0
    codes[20] += 2
    assert code_errors(codes, vd) == 1


@pytest.mark.parametrize("values", [[0.1, -0.4, 0.3], [0.3, -0.4, 0.1], [-0.4, 0.1, 0.3]])
def test_worst_in_any_order(values):
    assert worst(values) == (-0.4, 0.3)


def test_worst_refuses_nan():
    with pytest.raises(MeasurementError):
        worst([0.1, float("nan")])
    with pytest.raises(MeasurementError):
        worst([])


@pytest.mark.parametrize("name, reason", [("wrdata_truncated.txt", "has 7 values"), ("wrdata_garbled.txt", "not numeric"),
                                          ("wrdata_no_caldone.txt", "no column caldone"), ("no_such_file.txt", "No such file")])
def test_bad_simulator_output_fails(name, reason):
    with pytest.raises(MeasurementError, match=reason):
        read_table(CASES / name, converter.COLUMNS)


# the converter deck's input against microseconds since cal_done, in LSB
PROFILE = ([0, 0.03, 1.31, 1.389375, 1.709375, 1.869375], [-32.25, -32.25, 32.25, 64, -64, 0])


def synthetic_run(shift=0.0, cal_done=0.31e-6, wrap=False, invalid=0):
    """An ideal converter's waveforms, sampled every 0.1 ns, with its codes out LATENCY cycles late."""
    time = np.arange(0, 2.3e-6, 0.1e-9)
    period = converter.PERIOD
    vd = np.interp(np.maximum(time - cal_done, 0) * 1e6, *PROFILE) * LSB
    clk = np.where(((time - period / 2) % period) < period / 2, 1.8, 0.0)
    sampled = np.floor((time - period / 2) / period) * period + period / 2 - converter.LATENCY * period
    vd_sampled = np.interp(sampled, time, vd) + shift
    codes = ideal_codes(vd_sampled)
    if wrap:
        # what a converter with no over-range comparators reads beyond 40 LSB
        codes = np.where(np.abs(vd_sampled) > 40 * LSB, 20, codes)
    valid = (time > cal_done) & (sampled > cal_done + converter.RAMP_DELAY + invalid * period)
    table = {"time": time, "vd": vd, "clock": clk, "caldone": np.where(time > cal_done, 1.8, 0.0),
             "valid": np.where(valid, 1.8, 0.0), "calfault": np.zeros_like(time)}
    table |= {f"code{bit}": np.where((codes >> bit) & 1, 1.8, 0.0) for bit in range(6)}
    # one detector toggles 0.7 ns after every rising edge, the others hold
    toggles = np.floor((time - period / 2 - 0.7e-9) / period) % 2
    table |= {name: np.zeros_like(time) for name in converter.CAPTURED}
    table |= {"clkd": clk, "fine0": np.where(toggles > 0, 1.8, 0.0)}
    return table


def test_synthetic_run_is_clean():
    figures = converter.analyse(synthetic_run(), 1.8)
    assert figures["code_errors"] == 0
    assert figures["missing_codes"] == 0
    assert figures["overrange_errors"] == 0
    assert figures["cal_fault"] == 0
    assert figures["cal_time_ns"] == pytest.approx(260, abs=0.2)
    assert len(figures["codes"]) == 128
    assert len(figures["overrange_codes"]) == converter.OVERRANGE_SAMPLES
    assert figures["overrange_vd"].max() > 60 * LSB and figures["overrange_vd"].min() < -60 * LSB


def test_synthetic_capture_margins():
    figures = converter.analyse(synthetic_run(), 1.8)
    assert figures["capture_setup_ns"] == pytest.approx(4.3, abs=0.15)
    assert figures["capture_hold_ns"] == pytest.approx(5.7, abs=0.15)


def test_shifted_codes_are_errors():
    figures = converter.analyse(synthetic_run(shift=2.5 * LSB), 1.8)
    assert figures["code_errors"] > 100
    assert figures["overrange_errors"] > 10


def test_invalid_samples_are_errors():
    figures = converter.analyse(synthetic_run(invalid=7), 1.8)
    assert figures["code_errors"] == 7


def test_wrapped_codes_beyond_the_range_are_caught():
    figures = converter.analyse(synthetic_run(wrap=True), 1.8)
    assert figures["code_errors"] == 0
    assert 20 < figures["overrange_errors"] < converter.OVERRANGE_SAMPLES


def test_cal_fault_is_read():
    table = synthetic_run()
    table["calfault"] = np.where(table["time"] > 0.32e-6, 1.8, 0.0)
    assert converter.analyse(table, 1.8)["cal_fault"] == 1


def test_run_that_ends_early_fails():
    table = {name: values[:18000] for name, values in synthetic_run().items()}
    with pytest.raises(MeasurementError):
        converter.analyse(table, 1.8)


def test_run_with_no_calibration_fails():
    table = synthetic_run()
    table["caldone"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="cal_done"):
        converter.analyse(table, 1.8)


@pytest.mark.parametrize("codes, vd, wrong", [([0, 0, 63, 63], [-64, -33, 33, 64], [0, 0, 0, 0]),
                                              ([1, 0, 62, 63], [-64, -32.5, 33, 32.5], [1, 0, 1, 0]),
                                              ([63, 0], [-40, 40], [1, 1])])
def test_overrange_errors(codes, vd, wrong):
    assert list(overrange_errors(np.array(codes), np.array(vd) * LSB)) == [bool(w) for w in wrong]
    assert list(overrange_errors(np.array(codes[::-1]), np.array(vd[::-1]) * LSB)) == [bool(w) for w in wrong[::-1]]


def clock_and_change(delay, period=10e-9):
    """A clock rising at 0, 10, 20 ns and a signal that toggles delay after each rising edge, at 10 ps steps."""
    time = np.arange(0, 200e-9, 10e-12)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    signal = np.where(np.floor((time - delay) / period) % 2 > 0, 1.8, 0.0)
    return time, clock, signal


def test_capture_margins_from_the_falling_edge():
    time, clock, signal = clock_and_change(0.8e-9)
    setup, hold = capture_margins(time, clock, [signal], 0.9)
    assert setup == pytest.approx(4.2e-9, abs=20e-12)
    assert hold == pytest.approx(5.8e-9, abs=20e-12)


def test_capture_margins_catch_a_change_near_the_falling_edge():
    time, clock, signal = clock_and_change(5.3e-9)
    setup, hold = capture_margins(time, clock, [signal], 0.9)
    assert setup == pytest.approx(9.7e-9, abs=20e-12)
    assert hold == pytest.approx(0.3e-9, abs=20e-12)


def test_capture_margins_take_the_worst_signal_in_any_order():
    time, clock, early = clock_and_change(0.8e-9)
    late = clock_and_change(2.5e-9)[2]
    forward = capture_margins(time, clock, [early, late], 0.9)
    backward = capture_margins(time, clock, [late, early], 0.9)
    assert forward == backward
    assert forward[0] == pytest.approx(2.5e-9, abs=20e-12)
    assert forward[1] == pytest.approx(5.8e-9, abs=20e-12)


def test_capture_margins_need_changes():
    time, clock, signal = clock_and_change(0.8e-9)
    with pytest.raises(MeasurementError):
        capture_margins(time, clock, [np.zeros_like(time)], 0.9)


def ideal_folds(vd, width=5.4 * LSB):
    """Sixteen fold signals of the ideal transfer: tanh stages, centring on F1 and F2, the ring closed through -F0."""
    def folder(j):
        stages = [m for m in range(-5, 21) if m % 4 == j]
        return sum((-1) ** (m // 4) * np.tanh((vd - (4 * m - 30) * LSB) / width) for m in stages) + (j in (1, 2))
    folders = [folder(j) for j in range(4)] + [-folder(0)]
    return [((4 - k) * folders[j] + k * folders[j + 1]) / 4 for j in range(4) for k in range(4)]


def test_ideal_folds_give_ideal_levels():
    vd = np.linspace(-0.45, 0.45, 1801)
    levels, slopes = static.transition_levels(vd, ideal_folds(vd))
    assert np.allclose(levels, IDEAL_LEVELS, atol=0.1 * LSB)
    assert slopes[0] < 0 and slopes[1] > 0


def test_missing_fold_crossing_fails():
    vd = np.linspace(-0.45, 0.45, 1801)
    folds = ideal_folds(vd)
    folds[5] = np.abs(folds[5]) + 0.01
    with pytest.raises(MeasurementError):
        static.transition_levels(vd, folds)


def test_offsets_from_a_ramp():
    ramp = np.arange(-12, 12, 0.25) * 1e-3
    decisions = np.column_stack([ramp > 2e-3, ramp > -3e-3, ramp > 20e-3, ramp > -20e-3])
    found = static.offsets(ramp, decisions)
    assert found[0] == pytest.approx(2.125e-3)
    assert found[1] == pytest.approx(-2.875e-3)
    assert np.isnan(found[2]) and np.isnan(found[3])
    with pytest.raises(MeasurementError):
        static.offsets(ramp[::-1], decisions)


def test_residual_moves_a_level_by_its_slope():
    slopes = np.where(np.arange(63) % 2, 1.0, -2.0)
    residuals = np.zeros(16)
    residuals[static.detector_of(20)] = 1e-3
    moved = static.referred_levels(IDEAL_LEVELS, slopes, residuals)
    changed = np.flatnonzero(moved != IDEAL_LEVELS) + 1
    assert list(changed) == [4, 20, 36, 52]
    assert moved[19] - IDEAL_LEVELS[19] == pytest.approx(1e-3 / slopes[19])
