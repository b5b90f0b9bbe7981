#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kawfold.flow_reports import route_violations, total_power, worst_slack  # noqa: E402
from kawfold.measure import MeasurementError  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "kawfold_logic.sdc"

LOAD = """read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
"""

EXTRACT = """read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
"""

TIMING = LOAD + """report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
"""

# a full-scale sine near 10 MHz crosses each fine detector 8 times and each coarse one twice in its
# 10 cycles; the over-range bits, the reset and the finished calibration's registers stay put
POWER = LOAD + """set_power_activity -input_ports {{fine[*]}} -activity 0.8
set_power_activity -input_ports {{coarse[*]}} -activity 0.2
set_power_activity -input_ports {{under over rst_n}} -activity 0
set_power_activity -pins [get_pins -of_objects [get_cells calibration.*] -filter "direction == output"] -activity 0
report_power -digits 4
"""


def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options)
    if done.returncode:
        raise MeasurementError(f"{' '.join(map(str, command[:3]))} failed with status {done.returncode}, see {log}")
    return log.read_text()


def openroad(folder, name, script, **paths):
    (folder / f"{name}.tcl").write_text(script.format(**paths))
    text = run(["openroad", "-exit", "-no_init", "-threads", "1", f"{name}.tcl"], folder / f"{name}.log", cwd=folder)
    errors = [line for line in text.splitlines() if "[ERROR" in line or line.startswith(("Error", "Warning"))
              or "[WARNING STA" in line or "[WARNING ORD" in line]
    if errors:
        raise MeasurementError(f"{name}: {errors[0]}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    flow = Path(os.environ["FLOW_HOME"])
    make = ["make", "-C", str(flow), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder / 'orfs'}", "NUM_CORES=1"]

    # synthesis to detailed routing
    run(make + ["route"], folder / "flow.log")

    values = {}
    for line in run(make + ["-s", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", "print-LIB_FILES",
                            "print-RCX_RULES", "print-RESULTS_DIR", "print-REPORTS_DIR", "print-LOG_DIR"],
                    folder / "variables.log").splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    results, reports, logs = (Path(values[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    odb = results / "5_route.odb"
    spef = folder / "5_route.spef"

    print(f"route_violations = {route_violations((logs / '5_2_route.log').read_text(), (reports / '5_route_drc.rpt').read_text())}")

    openroad(folder, "extract", EXTRACT, odb=odb, rules=values["RCX_RULES"], spef=spef)

    # one kit corner loaded at a time
    setup, hold = [], []
    for corner in ("slow", "fast"):
        liberty = values[f"{corner.upper()}_LIB_FILES"]
        if len(liberty.split()) != 1:
            raise MeasurementError(f"{corner} corner: one Liberty file expected, got '{liberty}'")
        text = openroad(folder, f"timing_{corner}", TIMING, odb=odb, liberty=liberty, sdc=SDC, spef=spef)
        setup.append(worst_slack(text, "max"))
        hold.append(worst_slack(text, "min"))
        print(f"setup_slack_{corner}_ns = {setup[-1]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[-1]:.4f}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")

    typical = values["LIB_FILES"].split()
    if len(typical) != 1:
        raise MeasurementError(f"typical corner: one Liberty file expected, got '{values['LIB_FILES']}'")
    text = openroad(folder, "power", POWER, odb=odb, liberty=typical[0], sdc=SDC, spef=spef)
    print(f"power_mw = {total_power(text) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
