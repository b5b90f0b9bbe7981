#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from icarus import bench  # noqa: E402
from kawfold.logic import encoder_vectors, write_vectors  # noqa: E402


def vectors(folder):
    """The Python encoder's codes for the bench to compare, and the plusargs that name them."""
    path = folder / "encoder_vectors.hex"
    count = write_vectors(path, encoder_vectors())
    return [f"+vectors={path}", f"+count={count}"]


if __name__ == "__main__":
    bench("logic_bench", "tb/logic_tb.sv", "failures", vectors)
