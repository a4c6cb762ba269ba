"""Tests of the flow's report parsing"""

from pathlib import Path

import pytest

from flow import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"
REPORT = CASES / "report.txt"
DRC = CASES / "route_drc.rpt"

# power-down sections, which report.tcl writes after the antenna count
POWER_DOWN = """## power pd slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.06e-06   1.56e-08   5.77e-08   2.13e-06  67.9%
Combinational          3.32e-07   5.25e-08   1.18e-07   5.02e-07  16.0%
Clock                  2.73e-07   2.24e-07   1.06e-08   5.08e-07  16.1%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  2.67e-06   2.92e-07   1.86e-07   3.14e-06 100.0%
                          84.8%       9.3%       5.9%
## power pd fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.12e-06   2.34e-08   3.86e-08   3.18e-06  68.1%
Combinational          5.41e-07   7.86e-08   7.68e-08   6.96e-07  14.9%
Clock                  4.55e-07   3.34e-07   7.15e-09   7.96e-07  17.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  4.12e-06   4.36e-07   1.23e-07   4.68e-06 100.0%
                          88.1%       9.3%       2.6%
## power pd idle
idle pins 87 toggling 0
"""


def report_text():
    """The stored report with the power-down sections appended."""
    return REPORT.read_text() + POWER_DOWN


def full_report(folder):
    path = folder / "report.txt"
    path.write_text(report_text())
    return path


def clean_drc(folder):
    path = folder / "route_drc.rpt"
    path.write_text("")
    return path


def edited(folder, old, new, count=1):
    text = report_text()
    assert old in text
    path = folder / "report.txt"
    path.write_text(text.replace(old, new, count if count else -1))
    return path


def test_figures_of_a_known_report(tmp_path):
    figures = flow.figures(full_report(tmp_path), DRC)
    assert figures["setup_slack_ns"] == pytest.approx(1.0847)
    assert figures["hold_slack_ns"] == pytest.approx(0.1122)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.3814)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3363)
    assert figures["power_slow_uw"] == pytest.approx(7.83)
    assert figures["power_uw"] == pytest.approx(11.8)
    assert figures["power_pd_slow_uw"] == pytest.approx(3.14)
    assert figures["power_pd_fast_uw"] == pytest.approx(4.68)
    assert figures["power_pd_uw"] == pytest.approx(4.68)
    assert figures["drc_violations"] == 2 and figures["antenna_violations"] == 0 and figures["violations"] == 2
    assert figures["shortest_output_ns"] == pytest.approx(1.9080 - 1.5890)
    assert figures["hold_padding_ns"] == pytest.approx(0.5559)
    assert figures["fault_set_ns"] == pytest.approx(1.3166)
    assert figures["fault_set_slack_ns"] == pytest.approx(8.7307)
    assert figures["fault_set_endpoints"] == 2
    assert flow.figures(full_report(tmp_path), clean_drc(tmp_path))["violations"] == 0


def test_figures_print_in_order(tmp_path):
    names = list(flow.figures(full_report(tmp_path), DRC))
    assert names.index("power_pd_slow_uw") == names.index("power_slow_uw") + 1
    assert names.index("power_pd_uw") == names.index("power_uw") + 1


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


def test_power_down_takes_the_larger_corner(tmp_path):
    path = edited(tmp_path, "4.12e-06   4.36e-07   1.23e-07   4.68e-06", "1.12e-06   4.36e-07   1.23e-07   1.68e-06")
    figures = flow.figures(path, DRC)
    assert figures["power_pd_fast_uw"] == pytest.approx(1.68)
    assert figures["power_pd_uw"] == pytest.approx(3.14)
    assert figures["power_uw"] == pytest.approx(11.8)


@pytest.mark.parametrize("line, message", [
    ("idle pins 87 toggling 3", "3 of 87"),
    ("idle pins 0 toggling 0", "checked no pin"),
    ("idle pins 87", "one count of idle pins"),
    ("idle pins 87 toggling none", "one count of idle pins"),
    ("idle pins 87 toggling 0\nidle pins 87 toggling 0", "one count of idle pins"),
])
def test_power_down_needs_idle_code_registers(tmp_path, line, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(edited(tmp_path, "idle pins 87 toggling 0", line), DRC)


def test_garbled_power_down_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="one Total line"):
        flow.figures(edited(tmp_path, "1.86e-07   3.14e-06 100.0%", "1.86e-07   3.14e-06"), DRC)
    with pytest.raises(flow.FlowError, match="do not add up"):
        flow.figures(edited(tmp_path, "1.23e-07   4.68e-06", "1.23e-07   9.36e-06"), DRC)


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
                                   "fault set slow", "fault set fast", "unconstrained", "power pd slow", "power pd fast",
                                   "power pd idle"])
def test_a_missing_section_fails(tmp_path, title):
    with pytest.raises(flow.FlowError):
        flow.figures(edited(tmp_path, f"## {title}\n", "## something else\n"), DRC)


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path / "absent.txt", DRC)
    with pytest.raises(flow.FlowError):
        flow.figures(full_report(tmp_path), tmp_path / "absent.rpt")
    with pytest.raises(flow.FlowError):
        flow.figures(edited(tmp_path, "slack (MET)", "slack (M?T)", count=0), DRC)
    with pytest.raises(flow.FlowError):
        flow.figures(edited(tmp_path, "antenna violations 0", "antenna violations none"), DRC)
    with pytest.raises(flow.FlowError):
        flow.figures(edited(tmp_path, "data arrival time", "arrival", count=0), DRC)
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text("Short on Metal2 near _041_\n")
    with pytest.raises(flow.FlowError):
        flow.figures(full_report(tmp_path), garbled)
