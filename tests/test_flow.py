"""Tests of the flow's report parsing"""

from pathlib import Path

import pytest

from flow import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"
REPORT = CASES / "report.txt"
DRC = CASES / "route_drc.rpt"


def clean_drc(folder):
    path = folder / "route_drc.rpt"
    path.write_text("")
    return path


def edited(folder, old, new, count=1):
    text = REPORT.read_text()
    assert old in text
    path = folder / "report.txt"
    path.write_text(text.replace(old, new, count if count else -1))
    return path


def test_figures_of_a_known_report(tmp_path):
    figures = flow.figures(REPORT, DRC)
    assert figures["setup_slack_ns"] == pytest.approx(1.0847)
    assert figures["hold_slack_ns"] == pytest.approx(0.1122)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.3814)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3363)
    assert figures["power_slow_uw"] == pytest.approx(7.83)
    assert figures["power_uw"] == pytest.approx(11.8)
    assert figures["drc_violations"] == 2 and figures["antenna_violations"] == 0 and figures["violations"] == 2
    assert figures["shortest_output_ns"] == pytest.approx(1.9080 - 1.5890)
    assert figures["hold_padding_ns"] == pytest.approx(0.5559)
    assert figures["fault_set_ns"] == pytest.approx(1.3166)
    assert figures["fault_set_slack_ns"] == pytest.approx(8.7307)
    assert figures["fault_set_endpoints"] == 2
    assert flow.figures(REPORT, clean_drc(tmp_path))["violations"] == 0


def test_worst_slack_whichever_corner_is_worse(tmp_path):
    path = edited(tmp_path, "1.3814   slack (MET)", "0.9000   slack (MET)")
    assert flow.figures(path, DRC)["setup_slack_ns"] == pytest.approx(0.9)
    path = edited(tmp_path, "0.3363   slack (MET)", "0.0500   slack (MET)")
    assert flow.figures(path, DRC)["hold_slack_ns"] == pytest.approx(0.05)


def test_a_violated_slack_is_negative(tmp_path):
    path = edited(tmp_path, "0.1122   slack (MET)", "-0.2000   slack (VIOLATED)")
    assert flow.figures(path, DRC)["hold_slack_ns"] == pytest.approx(-0.2)
    with pytest.raises(flow.FlowError):
        flow.figures(edited(tmp_path, "0.1122   slack (MET)", "0.2000   slack (VIOLATED)"), DRC)
    with pytest.raises(flow.FlowError):
        flow.figures(edited(tmp_path, "1.0847   slack (MET)", "-1.0847   slack (MET)"), DRC)


def test_power_takes_the_larger_corner(tmp_path):
    path = edited(tmp_path, "8.14e-06   3.59e-06   1.07e-07   1.18e-05", "2.14e-06   1.59e-06   1.07e-07   3.84e-06")
    assert flow.figures(path, DRC)["power_uw"] == pytest.approx(7.83)
    with pytest.raises(flow.FlowError):
        flow.figures(edited(tmp_path, "1.07e-07   1.18e-05", "1.07e-07   2.36e-05"), DRC)


def test_fault_set_takes_the_longer_delay_and_smaller_slack_of_either_corner(tmp_path):
    path = edited(tmp_path, "0.5089   data arrival time", "1.5089   data arrival time")
    assert flow.figures(path, DRC)["fault_set_ns"] == pytest.approx(1.5089)
    path = edited(tmp_path, "11.1444   slack (MET)", "8.0000   slack (MET)")
    assert flow.figures(path, DRC)["fault_set_slack_ns"] == pytest.approx(8.0)
    path = edited(tmp_path, "1.3166   data arrival time", "0.3166   data arrival time")
    assert flow.figures(path, DRC)["fault_set_ns"] == pytest.approx(0.5978)


def test_fault_set_fails_without_its_paths(tmp_path):
    with pytest.raises(flow.FlowError, match="no path from FAULT_IN"):
        flow.figures(edited(tmp_path, "## fault set fast\n", "## fault set fast\n## something else\n"), DRC)
    with pytest.raises(flow.FlowError, match="FAULT pin is not timed"):
        flow.figures(edited(tmp_path, "Endpoint: fault (output port", "Endpoint: therm[3] (output port"), DRC)
    with pytest.raises(flow.FlowError, match="without its endpoint"):
        flow.figures(edited(tmp_path, "Endpoint: fault (output port", "Endpoint fault (output port"), DRC)


def test_anything_check_setup_reports_fails(tmp_path):
    warning = "## unconstrained\nWarning: There is 1 output port missing set_output_delay.\n  fault\n"
    with pytest.raises(flow.FlowError, match="missing set_output_delay"):
        flow.figures(edited(tmp_path, "## unconstrained\n", warning), DRC)


@pytest.mark.parametrize("title", ["setup slow", "hold fast", "power slow", "antenna", "shortest output fast", "hold paths",
                                   "fault set slow", "fault set fast", "unconstrained"])
def test_a_missing_section_fails(tmp_path, title):
    with pytest.raises(flow.FlowError):
        flow.figures(edited(tmp_path, f"## {title}\n", "## something else\n"), DRC)


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path / "absent.txt", DRC)
    with pytest.raises(flow.FlowError):
        flow.figures(REPORT, tmp_path / "absent.rpt")
    with pytest.raises(flow.FlowError):
        flow.figures(edited(tmp_path, "slack (MET)", "slack (M?T)", count=0), DRC)
    with pytest.raises(flow.FlowError):
        flow.figures(edited(tmp_path, "antenna violations 0", "antenna violations none"), DRC)
    with pytest.raises(flow.FlowError):
        flow.figures(edited(tmp_path, "data arrival time", "arrival", count=0), DRC)
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text("Short on Metal2 near _041_\n")
    with pytest.raises(flow.FlowError):
        flow.figures(REPORT, garbled)
