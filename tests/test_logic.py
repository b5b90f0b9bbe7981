from pathlib import Path

import numpy as np
import pytest

from kawfold import logic
from kawfold.encoder import thermometer
from kawfold.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def word(n, flip=None):
    fine, coarse, under, over = thermometer(np.array([n]))
    if flip is not None:
        fine[0, flip] = ~fine[0, flip]
    return logic.pack(fine, coarse, under, over, 0)[0]


def test_known_code_is_packed_and_listed():
    # transition 40 sets fine bits 0 to 6 and coarse bits 0 and 1
    words = logic.encoder_vectors()
    assert word(40) == 0x0003007F
    assert 0x2803007F in words


def test_a_bubble_inside_the_run_is_removed():
    words = logic.encoder_vectors()
    assert 0x28030077 in words


def test_a_bubble_past_the_edge_reads_one_code_up():
    assert word(40, flip=8) == 0x0003017F
    assert 0x2903017F in logic.encoder_vectors()


def test_over_range_bits_and_ends():
    words = logic.encoder_vectors()
    codes = {int(w) & 0x1FFFFF: int(w) >> 24 for w in words}
    assert codes[word(-40)] == 0 and word(-40) & (1 << 19)
    assert codes[word(100)] == 63 and word(100) & (1 << 20)
    assert codes[word(33) | 1 << 19] == 0
    assert codes[word(33) | 1 << 20] == 63


def test_vectors_are_written_one_word_a_line(tmp_path):
    path = tmp_path / "vectors.hex"
    assert logic.write_vectors(path, [0x2803007F, 0x5]) == 2
    assert path.read_text() == "2803007f\n00000005\n"


def test_figure_is_read_once():
    assert logic.read_figure("x\nfailures = 3\n$finish\n", "failures") == 3


@pytest.mark.parametrize("text", ["x\n", "failures = 0\nfailures = 0\n", "failures = -1\n", "failures = 1e3\n",
                                  "failures = \n"])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(MeasurementError):
        logic.read_figure(text, "failures")


def test_truncated_bench_log_fails():
    with pytest.raises(MeasurementError):
        logic.read_figure((CASES / "logic_bench_truncated.log").read_text(), "failures")
