# ==============================================================================
# flow.py : figures of the sequencer's routed design
# ==============================================================================
"""Run as python3 -m kurtau.flow ROUTE_LOG SLOW_LOG FAST_LOG TYPICAL_LOG after flow/kurtau_seq.sh."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast", "typical")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(ValueError):
    """A report of the flow does not hold what a figure needs."""


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {word!r} is not finite")
    return value


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def route_violations(log):
    """The router's count after its last pass, from the log of detail_route."""
    finished = [match.start() for match in re.finditer(r"\[INFO DRT-0198\] Complete detail routing\.", log)]
    if not finished:
        raise FlowError("the route log has no completed detailed routing")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log[:finished[-1]], re.M)
    if not counts:
        raise FlowError("the route log has no violation count before its completion")
    value = _number(counts[-1], "route log")
    if value < 0 or value != int(value):
        raise FlowError(f"route log: {counts[-1]} is not a count")
    return int(value)


# ------------------------------------------------------------------------------
# Timing and power reports
# ------------------------------------------------------------------------------

def corner_views(report, corner):
    """The Liberty and extraction rules that the report names for its corner."""
    found = re.findall(r"^corner (\S+): (\S+) (\S+)$", report, re.M)
    if len(found) != 1:
        raise FlowError(f"a report must name its corner once, not {len(found)} times")
    name, liberty, rules = found[0]
    if name != corner:
        raise FlowError(f"the report of the {corner} corner is that of {name}")
    return liberty, rules


def worst_slacks(report, corner):
    """Setup and hold slack in ns, from report_worst_slack -max and -min."""
    corner_views(report, corner)
    slacks = []
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", report, re.M)
        if len(found) != 1:
            raise FlowError(f"{corner}: worst slack {side} is reported {len(found)} times, not once")
        slacks.append(_number(found[0], f"{corner} worst slack {side}"))
    return tuple(slacks)


def total_power(report):
    """Total power in W, from the row Total of report_power."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)\s+100\.0%$", report, re.M)
    if len(rows) != 1:
        raise FlowError(f"the power report has {len(rows)} tables, not one")
    internal, switching, leakage, total = (_number(word, "power total") for word in rows[0])
    if total <= 0 or not math.isclose(total, internal + switching + leakage, rel_tol=1e-4):
        raise FlowError(f"the power total {total} is not the sum of its parts")
    return total


def activity_pins(report):
    """Pins whose activity the testbench's VCD gives, from report_activity_annotation.

    A pin left to a default activity would make the power an estimate again, so
    any unannotated pin fails.
    """
    counts = {}
    for source in ("vcd", "unannotated"):
        found = re.findall(rf"^{source}\s+(\S+)$", report, re.M)
        if len(found) != 1:
            raise FlowError(f"the activity report gives '{source}' {len(found)} times, not once")
        counts[source] = _number(found[0], f"activity {source}")
    if counts["unannotated"] != 0:
        raise FlowError(f"{counts['unannotated']:.0f} pins have no activity from the testbench")
    if counts["vcd"] < 1 or counts["vcd"] != int(counts["vcd"]):
        raise FlowError(f"the testbench annotates {counts['vcd']} pins")
    return int(counts["vcd"])


def nominal_voltage(liberty):
    """nom_voltage of a Liberty file, in V."""
    found = re.findall(r"^\s*nom_voltage\s*:\s*([^;\s]+)\s*;", _text(liberty), re.M)
    if len(found) != 1:
        raise FlowError(f"{liberty} gives nom_voltage {len(found)} times, not once")
    volts = _number(found[0], f"{liberty} nom_voltage")
    if volts <= 0:
        raise FlowError(f"{liberty} gives a nom_voltage of {volts}")
    return volts


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(route_log, reports):
    """Every figure of the flow bench, from the route log and the reports by corner."""
    found = {"route_violations": route_violations(route_log)}
    for corner in ("slow", "fast"):
        setup, hold = worst_slacks(reports[corner], corner)
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    liberty, _ = corner_views(reports["typical"], "typical")
    found["activity_pins"] = activity_pins(reports["typical"])
    found["logic_current_ua"] = 1e6 * total_power(reports["typical"]) / nominal_voltage(liberty)
    return found


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m kurtau.flow ROUTE_LOG SLOW_LOG FAST_LOG TYPICAL_LOG", file=sys.stderr)
        return 2
    try:
        route_log = _text(argv[0])
        reports = {corner: _text(path) for corner, path in zip(CORNERS, argv[1:])}
        found = figures(route_log, reports)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
