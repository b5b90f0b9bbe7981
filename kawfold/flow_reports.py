import re

from kawfold.measure import MeasurementError

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def worst_slack(text, kind):
    """Worst slack in ns from OpenSTA's 'report_worst_slack -max' (kind 'max') or '-min' (kind 'min')."""
    found = re.findall(rf"^worst slack {kind} {NUMBER}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} lines of worst {kind} slack where one was expected")
    return float(found[0])


def route_violations(log, report):
    """Violations left by the detailed router, from its log and its final report, which must agree."""
    if not re.search(r"\[INFO DRT-0198\] Complete detail routing\.", log):
        raise MeasurementError("the detailed router did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise MeasurementError("the detailed router's log gives no count of violations")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != int(counts[-1]):
        raise MeasurementError(f"the router's log gives {counts[-1]} violations and its report lists {listed}")
    return listed


def total_power(text):
    """Total power in W from OpenSTA's report_power."""
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.MULTILINE)
    if not header:
        raise MeasurementError("no power report")
    found = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%\s*$",
                       text[header.end():], re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} lines of total power where one was expected")
    return float(found[0][3])
