#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from icarus import bench  # noqa: E402

if __name__ == "__main__":
    bench("logic_reset", "tb/logic_reset_tb.sv", "unknown_outputs")
