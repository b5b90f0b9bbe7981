#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from icarus import simulate  # noqa: E402
from kawfold.logic import read_figure  # noqa: E402
from kawfold.measure import MeasurementError  # noqa: E402


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    log = simulate(folder, "tb/logic_reset_tb.sv")
    try:
        read_figure(log, "unknown_outputs")
    except MeasurementError as error:
        sys.exit(f"logic_reset: {error}")


if __name__ == "__main__":
    main()
