import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

# Loaded under its own name, because benches/post also has a module called figures.
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)
ReportError = flow_figures.ReportError


def case(name):
    return (CASES / name).read_text()


def with_slacks(report, setup, hold):
    lines = []
    for line in report.splitlines():
        if line.startswith("worst slack max"):
            line = f"worst slack max {setup}"
        elif line.startswith("worst slack min"):
            line = f"worst slack min {hold}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ROUTING
def test_clean_route():
    assert flow_figures.route_violations(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_two_violations():
    assert flow_figures.route_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


def test_empty_drc_report_against_violations_in_log():
    with pytest.raises(ReportError, match="route log counts 2"):
        flow_figures.route_violations(case("route_drc_clean.rpt"), case("route_two.log"))


def test_route_log_without_count():
    log = "\n".join(line for line in case("route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError, match="no violation count"):
        flow_figures.route_violations(case("route_drc_clean.rpt"), log)


def test_garbled_drc_report():
    report = case("route_drc_two.rpt").replace("bbox = (41.2800", "bbox = 41.2800")
    with pytest.raises(ReportError):
        flow_figures.route_violations(report, case("route_two.log"))


# TIMING
def test_known_corners():
    figures = flow_figures.timing([case("sta_slow.rpt"), case("sta_fast.rpt")])
    assert figures["setup_slack_ns"] == pytest.approx(24412.7227)
    assert figures["hold_slack_ns"] == pytest.approx(0.0913)
    # fast corner only: the slow corner leaks 57.088 nW
    assert figures["leakage_nw"] == pytest.approx(27.607, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_either_corner_in_either_order(order):
    slow = with_slacks(case("sta_slow.rpt"), 310.5, 0.25)
    fast = with_slacks(case("sta_fast.rpt"), 420.0, 0.125)
    figures = flow_figures.timing([slow, fast][::order])
    assert figures["setup_slack_ns"] == 310.5
    assert figures["hold_slack_ns"] == 0.125

    slow = with_slacks(case("sta_slow.rpt"), 420.0, 0.125)
    fast = with_slacks(case("sta_fast.rpt"), 310.5, 0.25)
    figures = flow_figures.timing([slow, fast][::order])
    assert figures["setup_slack_ns"] == 310.5
    assert figures["hold_slack_ns"] == 0.125
    assert figures["leakage_nw"] == pytest.approx(27.607, rel=1e-4)


def test_negative_slack_stays_negative():
    slow = with_slacks(case("sta_slow.rpt"), -1.5, 0.3)
    fast = with_slacks(case("sta_fast.rpt"), 2.0, -0.042)
    figures = flow_figures.timing([slow, fast])
    assert figures["setup_slack_ns"] == -1.5
    assert figures["hold_slack_ns"] == -0.042


@pytest.mark.parametrize(
    "change",
    [
        lambda text: text.replace("worst slack min 0.0913", "worst slack min abc"),
        lambda text: text.replace("worst slack max 24413.4512", "worst slack max INF"),
        lambda text: text.replace("worst slack min 0.0913\n", ""),
        lambda text: text.replace("corner fast\n", ""),
        lambda text: text.replace("corner fast", "corner slow"),
        lambda text: text.replace("Total ", "Sum "),
        lambda text: text.replace("(Watts)", "(mW)"),
        lambda text: "Warning: There is 1 input port missing set_input_delay.\n" + text,
        lambda text: "",
    ],
)
def test_garbled_sta_report(change):
    with pytest.raises(ReportError):
        flow_figures.timing([case("sta_slow.rpt"), change(case("sta_fast.rpt"))])


def test_missing_corner():
    with pytest.raises(ReportError, match="not"):
        flow_figures.timing([case("sta_slow.rpt")])


# COMMAND
def test_command_prints_figures(capsys):
    arguments = [CASES / name for name in ("route_drc_two.rpt", "route_two.log", "sta_fast.rpt", "sta_slow.rpt")]
    assert flow_figures.main([str(path) for path in arguments]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {
        "route_violations": "2",
        "setup_slack_ns": "24412.7",
        "hold_slack_ns": "0.0913",
        "leakage_nw": "27.607",
    }


def test_command_fails_on_missing_report(tmp_path, capsys):
    arguments = [CASES / "route_drc_clean.rpt", CASES / "route_clean.log", CASES / "sta_slow.rpt", tmp_path / "sta_fast.rpt"]
    assert flow_figures.main([str(path) for path in arguments]) != 0
    assert capsys.readouterr().out == ""
