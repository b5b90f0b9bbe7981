import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kawfold import core
from kawfold.static import detector_of
from kawfold.measure import LSB, MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLOPE = 0.9


def fold(vd, i, shifts=None, slope=SLOPE):
    """A sine fold signal S_i crossing zero at n = i + 2 (mod 16); shifts moves single crossings by a Gaussian warp."""
    x = vd / LSB + 32
    for n, shift in (shifts or {}).items():
        if detector_of(n) == i:
            x = x - shift * np.exp(-(((x - n) / 3) ** 2))
    return slope * 16 * LSB / np.pi * np.sin(np.pi * (x - i - 2) / 16)


def triangle(shifts=None, slopes=None, lag=0.0, reach=0.425, step=0.4e-3):
    """A slow triangle of vd with its sixteen fold signals, the falling half lagging by the opposite of the rising."""
    up = np.arange(-reach, reach, step)
    down = up[::-1]
    vd = np.concatenate([up, [reach], down])
    behind = np.concatenate([np.full(len(up), lag), [0.0], np.full(len(down), -lag)])
    table = {"time": np.arange(len(vd)) * 2e-9, "sweep": vd}
    for i in range(core.FINE):
        slope = (slopes or {}).get(i, SLOPE)
        table[f"s{i}"] = fold(vd - behind, i, shifts, slope)
    return table


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_uniform_folds_have_no_error():
    figures = core.analyse(triangle())
    assert figures["error_lsb"] < 0.005
    assert figures["slope_vv"] == pytest.approx(SLOPE, rel=1e-3)
    assert np.allclose(figures["levels"] / LSB, core.CROSSINGS - 32, atol=0.005)


def test_one_crossing_moved_is_found():
    figures = core.analyse(triangle({40: 0.3}))
    assert figures["errors"][40] == pytest.approx(0.3, abs=0.01)
    assert figures["error_lsb"] == pytest.approx(0.3, abs=0.01)
    assert np.max(np.abs(np.delete(figures["errors"], 40))) < 0.005


@pytest.mark.parametrize("shifts", [{5: -0.4, 50: 0.2}, {5: 0.2, 50: -0.4}])
def test_worst_error_in_either_order(shifts):
    figures = core.analyse(triangle(shifts))
    assert figures["error_lsb"] == pytest.approx(0.4, abs=0.01)
    assert np.sign(figures["errors"][[5, 50]]).tolist() == np.sign([shifts[5], shifts[50]]).tolist()


@pytest.mark.parametrize("slopes", [{3: 0.45, 9: 0.7}, {3: 0.7, 9: 0.45}])
def test_least_slope_in_either_order(slopes):
    figures = core.analyse(triangle(slopes=slopes))
    assert figures["slope_vv"] == pytest.approx(0.45, rel=1e-3)


def test_falling_slope_counts_by_magnitude():
    figures = core.analyse(triangle())
    assert figures["slopes"][0] < 0 < figures["slopes"][2]
    assert figures["slope_vv"] > 0


def test_lag_of_the_halves_cancels():
    figures = core.analyse(triangle({20: -0.25}, lag=0.5 * LSB))
    assert figures["lag"] == pytest.approx(np.full(len(core.CROSSINGS), 0.5), abs=0.01)
    assert figures["errors"][20] == pytest.approx(-0.25, abs=0.01)
    assert figures["error_lsb"] == pytest.approx(0.25, abs=0.01)


def test_sweep_short_of_the_range_fails():
    with pytest.raises(MeasurementError):
        core.analyse(triangle(reach=0.39))


def test_rise_alone_fails():
    table = {name: values[: len(values) // 2] for name, values in triangle().items()}
    with pytest.raises(MeasurementError):
        core.analyse(table)


def test_missing_crossing_fails():
    table = triangle()
    table["s7"] = np.abs(table["s7"]) + 1e-3
    with pytest.raises(MeasurementError):
        core.analyse(table)


def run_post(path):
    return subprocess.run([sys.executable, "-m", "kawfold.core", str(path)], cwd=ROOT, capture_output=True, text=True)


def test_known_error_through_the_post_script(tmp_path):
    path = tmp_path / "core.txt"
    write(path, triangle({33: -0.35}))
    done = run_post(path)
    assert done.returncode == 0
    printed = done.stdout
    assert float(printed.split("error_lsb = ")[1].split()[0]) == pytest.approx(0.35, abs=0.01)
    assert float(printed.split("slope_vv = ")[1].split()[0]) == pytest.approx(SLOPE, rel=1e-3)


@pytest.mark.parametrize("case", ["core_garbled.txt", "core_truncated.txt"])
def test_bad_file_fails(case):
    done = run_post(CASES / case)
    assert done.returncode == 1
    assert "error_lsb" not in done.stdout


def test_missing_file_fails(tmp_path):
    assert run_post(tmp_path / "core.txt").returncode == 1
