#!/usr/bin/env python3
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kawfold import model  # noqa: E402
from kawfold.measure import LSB, MeasurementError  # noqa: E402
from kawfold.sine import CYCLES, SAMPLES  # noqa: E402
from kawfold.spectrum import sine_fit, sndr_db  # noqa: E402

TOLERANCE_DB = 1.5
RECORD_RATE = 100e6


def sine_record(path):
    """Input and code of each sample, and the SNDR, from the sine bench's printed record."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    rows = re.findall(r"^\s*(\d+)\s+([-+]?[0-9.]+)\s+(\d+)\s*$", text, re.M)
    found = re.search(r"^sndr_db = ([-+0-9.eE]+|inf)\s*$", text, re.M)
    if len(rows) != SAMPLES or not found:
        raise MeasurementError(f"{path} holds {len(rows)} samples, not {SAMPLES}, or no sndr_db")
    vd = np.array([float(row[1]) for row in rows]) * LSB
    return vd, np.array([int(row[2]) for row in rows]), float(found[1])


def model_record(path, vd):
    """The nominal model's SNDR for the same sine, at the phase and amplitude of the record's inputs."""
    try:
        fitted = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    amplitude, phase = sine_fit(vd, CYCLES)
    dynamics = model.Dynamics(np.array(fitted["delay"]), np.array(fitted["bandwidth"]))
    # sine_fit gives the cosine phase of the record, and the model draws a sine
    codes = model.convert_sine(np.array(fitted["levels"]), dynamics, SAMPLES, CYCLES, amplitude,
                               phase=phase + math.pi / 2, rate=RECORD_RATE)
    return sndr_db(codes, CYCLES), amplitude


def main(build, corners, out):
    lines = []
    failed = False
    for corner in corners:
        sine_log = Path(build) / f"sine-{corner}/spec/sine/{corner}/post.log"
        model_json = Path(build) / f"model-{corner}/spec/model/{corner}/model.json"
        try:
            vd, codes, transistors = sine_record(sine_log)
            modelled, amplitude = model_record(model_json, vd)
            difference = modelled - transistors
            verdict = "within" if abs(difference) <= TOLERANCE_DB else "outside"
            failed |= verdict == "outside"
            lines.append(f"   * - {corner}\n     - {transistors:.2f}\n     - {modelled:.2f}\n     - {difference:+.2f}\n     - {verdict}")
        except MeasurementError as error:
            failed = True
            lines.append(f"   * - {corner}\n     - no result\n     - no result\n     - \n     - {error}")
    # the last commit that changed a bench, a cell or the model, which the runs simulated
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", "benches", "cells", "kawfold", "layout",
                           ":(exclude)benches/model_sine.py"],
                          cwd=ROOT, capture_output=True, text=True)
    commit = done.stdout.strip() or "of unknown commit"
    text = f"""Model against the transistor sine
=================================

This file is written by benches/model_sine.py (make model-sine) from the runs of the benches and cells of
commit {commit}, each in {build}/sine-CORNER and {build}/model-CORNER.
Each row holds the SNDR of the sine bench's 128-sample record (13 cycles at 100 MS/s, 31.5 LSB peak, whole
converter on transistors, extracted core) and the nominal model's SNDR for the same input, with the model's
parameters from the model bench at the same corner.
The model leaves out noise, jitter and mismatch here, since the transistor run has none.
The limit is {TOLERANCE_DB} dB either way.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, dB
     - Model, dB
     - Difference, dB
     - Result
{chr(10).join(lines)}
"""
    Path(out).write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2].split(), sys.argv[3]))
