#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from icarus import simulate  # noqa: E402
from kawfold.logic import encoder_vectors, read_figure, write_vectors  # noqa: E402
from kawfold.measure import MeasurementError  # noqa: E402


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vectors = folder / "encoder_vectors.hex"
    count = write_vectors(vectors, encoder_vectors())
    log = simulate(folder, "tb/logic_tb.sv", [f"+vectors={vectors}", f"+count={count}"])
    try:
        read_figure(log, "failures")
    except MeasurementError as error:
        sys.exit(f"logic_bench: {error}")


if __name__ == "__main__":
    main()
