import sys
from pathlib import Path

import numpy as np
import pytest

from kawfold import model
from kawfold.core import CROSSINGS
from kawfold.encoder import thermometer
from kawfold.measure import LSB, MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_sine  # noqa: E402

RING_OHM = 2600.0
LOAD_OHM = 5800.0
IDEAL = (CROSSINGS - 32) * LSB


def ideal_stages():
    stages = model.Stages((model.STAGE_CROSSING - 32) * LSB, np.full(model.STAGE_M.size, 5 * LSB),
                          np.full(model.STAGE_M.size, 40e-6), np.zeros(model.FOLDERS))
    currents = model.folder_currents(model.GRID, stages)
    stages.centring = -(currents.max(axis=0) + currents.min(axis=0)) / 2
    return stages


def still(count=model.CROSSINGS.size):
    return model.Dynamics(np.zeros(count), np.full(count, 1e15))


def test_ideal_ring_gives_ideal_levels():
    impedance = model.transimpedance(model.ring_conductance(RING_OHM, LOAD_OHM))
    levels, slopes = model.crossing_points(ideal_stages(), impedance)
    assert np.max(np.abs(levels - IDEAL)) < 0.07 * LSB
    assert np.all(np.abs(slopes) > 1)


def test_long_segment_moves_its_neighbours():
    segments = np.full(model.RING, RING_OHM)
    segments[5] *= 4
    clean = model.transimpedance(model.ring_conductance(RING_OHM, LOAD_OHM))
    faulty = model.transimpedance(model.ring_conductance(segments, LOAD_OHM))
    moved = model.crossing_points(ideal_stages(), faulty)[0] - model.crossing_points(ideal_stages(), clean)[0]
    # S5 and S6 cross at transitions 7 and 8 (mod 16); S14 and the folder outputs barely move
    assert abs(moved[7]) > 0.3 * LSB and abs(moved[8]) > 0.3 * LSB
    assert abs(moved[2]) < 0.1 * LSB and abs(moved[16]) < 0.1 * LSB


def test_fit_recovers_stages():
    impedance = model.transimpedance(model.ring_conductance(RING_OHM, LOAD_OHM))
    stages = ideal_stages()
    stages.crossing[10] += 0.5 * LSB
    stages.width[11] *= 1.2
    vd = np.linspace(-0.41, 0.41, 1641)
    fitted = model.fit_stages(vd, model.fold_signals(vd, stages, impedance)[:, ::4], impedance)
    inside = np.abs(model.STAGE_CROSSING - 32) < 30
    assert np.max(np.abs(fitted.crossing - stages.crossing)[inside]) < 0.02 * LSB
    assert np.max(np.abs(fitted.width / stages.width - 1)[inside]) < 0.01


def test_thermometer_from_crossings():
    for passed in range(-1, 65):
        seen = np.full((1, CROSSINGS.size + 5), (passed - 31.5) * LSB)
        fine, coarse, under, over = model.decisions(seen, model.side_levels(IDEAL))
        expected = thermometer(passed)
        assert np.array_equal(fine[0], expected[0])
        assert np.array_equal(coarse[0], expected[1])


def test_ideal_sndr():
    assert model.sine_sndr(IDEAL, still(), 4096, 405, 31.9 * LSB) == pytest.approx(37.9, abs=0.3)


def test_delay_spread_lowers_sndr():
    spread = model.Dynamics(np.abs(CROSSINGS - 32) / 32 * 1e-9, np.full(CROSSINGS.size, 1e15))
    common = model.Dynamics(np.full(CROSSINGS.size, 1e-9), np.full(CROSSINGS.size, 1e15))
    assert model.sine_sndr(IDEAL, common, 4096, 405, 31.9 * LSB) == pytest.approx(37.9, abs=0.3)
    assert model.sine_sndr(IDEAL, spread, 4096, 405, 31.9 * LSB) < 36.5


def test_transfer_of_one_pole():
    frequency = np.logspace(6, 9.6, 60)
    pole, delay = 150e6, 1e-9
    response = np.exp(-2j * np.pi * frequency * delay) / (1 + 1j * frequency / pole)
    found_delay, found_pole = model.transfer_at(frequency, np.abs(response), np.unwrap(np.angle(response)) + np.pi)
    assert found_pole == pytest.approx(pole, rel=0.02)
    assert found_delay == pytest.approx(delay + np.arctan(10e6 / pole) / (2 * np.pi * 10e6), rel=0.01)


def test_transfer_without_corner_fails():
    frequency = np.logspace(6, 8, 20)
    with pytest.raises(MeasurementError):
        model.transfer_at(frequency, np.ones(20), np.zeros(20))


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model.fit_stages(np.linspace(-0.4, 0.4, 50), np.zeros((50, 4)), np.eye(16, 4))
    with pytest.raises(MeasurementError):
        model.kit_parameters(tmp_path / "missing.spice", ["rsheet"])
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".param rsheet = abc\n")
    with pytest.raises(MeasurementError):
        model.kit_parameters(garbled, ["rsheet"])
    with pytest.raises(MeasurementError):
        model.decisions(np.zeros((2, 10)), np.zeros(10))


def test_truncated_sine_record_fails(tmp_path):
    record = tmp_path / "post.log"
    record.write_text("sample  vd/LSB   code\n" + "".join(f"{k:6d}  +1.000    32\n" for k in range(100)) + "sndr_db = 37\n")
    with pytest.raises(MeasurementError):
        model_sine.sine_record(record)
    with pytest.raises(MeasurementError):
        model_sine.model_record(tmp_path / "missing.json", np.zeros(128))
