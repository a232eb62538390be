import shutil
from pathlib import Path

import pytest

from handrail import flow_report
from handrail.flow_report import FlowReportError

CASE = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def report_file(work, name):
    reports, logs = flow_report.flow_folders(work)
    return (logs if name.endswith(".log") else reports) / name


def edit(work, name, old, new):
    path = report_file(work, name)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_figures(work):
    found = flow_report.figures(work)
    assert found["violations"] == 0
    assert found["setup_ps"] == pytest.approx(39.39)
    assert found["hold_ps"] == pytest.approx(17.767)
    assert found["area_um2"] == 1186
    assert found["utilisation_pct"] == 61
    assert found["slacks"][("setup", "slow", "rx_word_clk")] == pytest.approx(112.5)
    assert found["slacks"][("hold", "fast", "word_clk")] == pytest.approx(456.52)


def test_printed_in_ns(work, capsys):
    flow_report.print_figures(flow_report.figures(work))
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.0394" in lines
    assert "hold_slack_ns = 0.0178" in lines
    assert "route_violations = 0" in lines
    assert "setup_slack_slow_clk_ns = 0.0713" in lines


def test_last_router_iteration_counts(work):
    edit(work, "5_2_route.log", "Number of violations = 0.", "Number of violations = 3.")
    assert flow_report.figures(work)["violations"] == 3


def test_worst_corner_in_either_order(work):
    # the worst hold moves from fast to slow
    edit(work, "6_clock_slack.rpt", "hold fast clk 17.767", "hold fast clk 80.000")
    edit(work, "6_clock_slack.rpt", "hold fast rx_word_clk 17.994", "hold fast rx_word_clk 90.000")
    edit(work, "6_clock_slack.rpt", "hold slow rx_word_clk 64.127", "hold slow rx_word_clk 9.5")
    edit(work, "6_finish.rpt", "17.77   slack (MET)", " 9.50   slack (MET)")
    assert flow_report.figures(work)["hold_ps"] == pytest.approx(9.5)


def test_negative_slack_is_kept(work):
    edit(work, "6_clock_slack.rpt", "setup fast clk 63.486", "setup fast clk -12.000")
    edit(work, "6_finish.rpt", "worst slack max 39.39", "worst slack max -12.00")
    edit(work, "6_finish.rpt", "63.49   slack (MET)", "-12.00   slack (VIOLATED)")
    found = flow_report.figures(work)
    assert found["setup_ps"] == pytest.approx(-12.0)


def test_hook_and_final_report_must_agree(work):
    edit(work, "6_clock_slack.rpt", "setup slow word_clk 39.390", "setup slow word_clk 45.000")
    with pytest.raises(FlowReportError, match="differs"):
        flow_report.figures(work)


@pytest.mark.parametrize("name", ["5_2_route.log", "6_finish.rpt", "6_clock_slack.rpt", "6_report.log"])
def test_missing_report_fails(work, name):
    report_file(work, name).unlink()
    with pytest.raises(FlowReportError, match="no report"):
        flow_report.figures(work)


def test_unfinished_routing_fails(work):
    edit(work, "5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowReportError, match="complete detail routing"):
        flow_report.figures(work)


def test_garbled_clock_line_fails(work):
    edit(work, "6_clock_slack.rpt", "setup fast clk 63.486", "setup fast clk n/a")
    with pytest.raises(FlowReportError, match="unparsed line 8"):
        flow_report.figures(work)


def test_missing_corner_fails(work):
    path = report_file(work, "6_clock_slack.rpt")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if " fast " not in line))
    with pytest.raises(FlowReportError, match="no setup line at fast"):
        flow_report.figures(work)


def test_missing_section_fails(work):
    edit(work, "6_finish.rpt", "finish report_worst_slack", "finish report_slack")
    with pytest.raises(FlowReportError, match="no section 'finish report_worst_slack'"):
        flow_report.figures(work)


def test_missing_area_fails(work):
    edit(work, "6_report.log", "Design area 1186 um^2 61% utilization.", "")
    with pytest.raises(FlowReportError, match="Design area"):
        flow_report.figures(work)
