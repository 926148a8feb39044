# ==============================================================================
# test_flow.py : figures of the routed sequencer from its reports
# ==============================================================================
from pathlib import Path

import pytest

from kurtau import flow

CASES = Path(__file__).parent / "cases"
TYPICAL_LIB = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def case(name):
    return (CASES / name).read_text()


def reports(header=CASES / "flow_header.lib"):
    found = {corner: case(f"flow_{corner}.rpt") for corner in flow.CORNERS}
    found["typical"] = found["typical"].replace(TYPICAL_LIB, str(header))
    return found


def route_log(*counts, completed=True):
    passes = [f"[INFO DRT-0195] Start {index}th optimization iteration.\n"
              f"    Completing 100% with {count} violations.\n"
              f"[INFO DRT-0199]   Number of violations = {count}.\n" for index, count in enumerate(counts)]
    return "[INFO DRT-0194] Start detail routing.\n" + "".join(passes) + (
        "[INFO DRT-0198] Complete detail routing.\n" if completed else "")


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def test_route_count_of_the_run():
    assert flow.route_violations(case("flow_route.log")) == 0


@pytest.mark.parametrize("counts, last", [((5, 0), 0), ((0, 5), 5), ((73, 34, 13), 13)])
def test_route_count_is_the_last_pass(counts, last):
    assert flow.route_violations(route_log(*counts)) == last


def test_route_count_after_a_second_run():
    log = route_log(7, 2) + route_log(3, 1)
    assert flow.route_violations(log) == 1


def test_route_count_after_the_completion_is_ignored():
    log = route_log(4) + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log) == 4


@pytest.mark.parametrize("log", [
    route_log(3, completed=False),
    "[INFO DRT-0198] Complete detail routing.\n",
    route_log(3).replace("= 3.", "= three."),
    route_log(3).replace("= 3.", "= 1.5."),
    route_log(3).replace("= 3.", "= -2."),
    "",
])
def test_route_log_without_a_count_fails(log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slacks_of_the_run():
    assert flow.worst_slacks(case("flow_slow.rpt"), "slow") == (18.7305, 0.3365)
    assert flow.worst_slacks(case("flow_fast.rpt"), "fast") == (20.0289, 0.1209)


def test_slacks_in_either_order():
    head = "corner slow: a.lib b.calibre\n"
    assert flow.worst_slacks(head + "worst slack max 2.5\nworst slack min -0.25\n", "slow") == (2.5, -0.25)
    assert flow.worst_slacks(head + "worst slack min -0.25\nworst slack max 2.5\n", "slow") == (2.5, -0.25)


def test_report_of_another_corner_fails():
    with pytest.raises(flow.FlowError, match="that of slow"):
        flow.worst_slacks(case("flow_slow.rpt"), "fast")


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.3365\n", ""),
    ("worst slack max 18.7305\n", ""),
    ("worst slack min 0.3365\n", "worst slack min 0.3365\nworst slack min 0.5\n"),
    ("0.3365\n", "0.33x5\n"),
    ("0.3365\n", "INF\n"),
    ("18.7305\n", "nan\n"),
    ("corner slow:", "corner:"),
])
def test_garbled_slack_report_fails(old, new):
    report = case("flow_slow.rpt")
    assert old in report
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report.replace(old, new), "slow")


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_of_the_run():
    assert flow.total_power(case("flow_typical.rpt")) == pytest.approx(2.396032e-04, rel=1e-9)


def test_power_in_a_report_without_one_fails():
    with pytest.raises(flow.FlowError):
        flow.total_power(case("flow_slow.rpt"))


@pytest.mark.parametrize("old, new", [
    ("2.396032e-04 100.0%", "2.396032e-0x 100.0%"),
    ("2.396032e-04 100.0%", "4.792064e-04 100.0%"),
    ("1.881424e-04 5.145803e-05 2.738012e-09 2.396032e-04", "2.396032e-04 1.881424e-04 5.145803e-05 2.738012e-09"),
])
def test_garbled_power_report_fails(old, new):
    report = case("flow_typical.rpt")
    assert old in report
    with pytest.raises(flow.FlowError):
        flow.total_power(report.replace(old, new))


def test_two_power_tables_fail():
    report = case("flow_typical.rpt")
    with pytest.raises(flow.FlowError, match="2 tables"):
        flow.total_power(report + report)


# ------------------------------------------------------------------------------
# Switching activity
# ------------------------------------------------------------------------------

def test_activity_of_the_run():
    assert flow.activity_pins(case("flow_typical.rpt")) == 2100


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated  2065"),
    ("unannotated     0", "unannotated     x"),
    ("vcd          2100", "vcd             0"),
    ("vcd          2100", ""),
    ("unannotated     0", ""),
])
def test_activity_left_to_a_default_fails(old, new):
    report = case("flow_typical.rpt")
    assert old in report
    with pytest.raises(flow.FlowError):
        flow.activity_pins(report.replace(old, new))


def test_activity_in_a_report_without_one_fails():
    with pytest.raises(flow.FlowError):
        flow.activity_pins(case("flow_slow.rpt"))


def test_nominal_voltage(tmp_path):
    assert flow.nominal_voltage(CASES / "flow_header.lib") == 1.8
    for text in ("", case("flow_header.lib").replace("1.8000000000", "1.8V"),
                 case("flow_header.lib").replace("1.8000000000", "0")):
        (tmp_path / "bad.lib").write_text(text)
        with pytest.raises(flow.FlowError):
            flow.nominal_voltage(tmp_path / "bad.lib")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.nominal_voltage(tmp_path / "none.lib")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_the_run():
    found = flow.figures(case("flow_route.log"), reports())
    assert list(found) == ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                           "hold_slack_fast_ns", "activity_pins", "logic_current_ua"]
    assert found["route_violations"] == 0
    assert (found["setup_slack_slow_ns"], found["hold_slack_slow_ns"]) == (18.7305, 0.3365)
    assert (found["setup_slack_fast_ns"], found["hold_slack_fast_ns"]) == (20.0289, 0.1209)
    assert found["activity_pins"] == 2100
    assert found["logic_current_ua"] == pytest.approx(239.6032 / 1.8, rel=1e-9)


def test_swapped_corners_fail():
    found = reports()
    found["slow"], found["fast"] = found["fast"], found["slow"]
    with pytest.raises(flow.FlowError):
        flow.figures(case("flow_route.log"), found)


def test_main_prints_every_figure(tmp_path, capsys):
    paths = [CASES / "flow_route.log"]
    for corner, text in reports().items():
        paths.append(tmp_path / f"{corner}.rpt")
        paths[-1].write_text(text)
    assert flow.main([str(path) for path in paths]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["route_violations = 0", "setup_slack_slow_ns = 18.7305", "hold_slack_slow_ns = 0.3365",
                     "setup_slack_fast_ns = 20.0289", "hold_slack_fast_ns = 0.1209", "activity_pins = 2100",
                     "logic_current_ua = 133.113"]


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    paths = [CASES / "flow_route.log", CASES / "flow_slow.rpt", CASES / "flow_fast.rpt", tmp_path / "none.rpt"]
    assert flow.main([str(path) for path in paths]) == 1
    assert "missing" in capsys.readouterr().err
    assert flow.main([]) == 2
