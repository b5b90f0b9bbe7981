import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/kawfold_logic.sv", "rtl/calibration.sv", "rtl/encoder.sv"]


def simulate(folder, testbench, plusargs=()):
    """Compiles testbench with the logic's RTL into folder, runs it there and returns its log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{Path(testbench).stem}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), testbench, *RTL], cwd=ROOT, check=True)

    result = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{program.stem}.log").write_text(log)
    print(log, end="")
    if result.returncode:
        sys.exit(f"vvp exited with status {result.returncode}")
    return log
