#!/usr/bin/env python3
import re
import sys
from collections import defaultdict
from pathlib import Path

# every deck ends with "rusage totalcputime", which this ngspice prints as the time since it started, parsing
# included; each run has one thread, so that time is its CPU time whenever the run does not wait for a core
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([\d.eE+-]+)", re.M)


def bench_seconds(spec):
    """ngspice seconds of every bench under a signoff run's spec folder, and the runs that printed none."""
    seconds, silent = defaultdict(float), defaultdict(int)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found = [float(value) for log in run.glob("*.log") for value in ELAPSED.findall(log.read_text(errors="replace"))]
            seconds[bench.name] += sum(found)
            silent[bench.name] += not found
    return seconds, silent


def main(folders):
    for folder in map(Path, folders):
        spec = folder / "spec"
        if not spec.is_dir():
            print(f"{folder}: no spec folder, so no bench times")
            continue
        seconds, silent = bench_seconds(spec)
        for bench, total in seconds.items():
            note = f" ({silent[bench]} runs printed no time)" if silent[bench] else ""
            print(f"{folder.name} {bench}: {total / 60:.1f} minutes of single-thread ngspice runs{note}")


if __name__ == "__main__":
    main(sys.argv[1:])
