from pathlib import Path

import pytest

from nitstay.bench import BenchError
from nitstay.flow import (antenna_violations, check_derate, corner_slacks, derates, drc_markers, read,
                          route_violations)

CASES = Path(__file__).parent / "cases"
DRC = (CASES / "flow_drc.lyrdb").read_text()
ROUTE = (CASES / "flow_route_drc.rpt").read_text()
ANTENNA = (CASES / "flow_antennas.rpt").read_text()
SLACK = (CASES / "flow_corner_slack.rpt").read_text()

# last lines of a route log, as the detailed router and the antenna checker print them
ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = {}.\n"
ANTENNA_LOG = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0002] Found {} net violations.\n"
# derates as OpenSTA's write_sdc puts them in the flow's final SDC
FINAL_SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def test_drc_markers_counted():
    assert drc_markers(DRC) == 2


def test_clean_drc_report_counts_zero():
    clean = DRC[:DRC.index("<items>")] + "<items>\n </items>\n</report-database>\n"
    assert drc_markers(clean) == 0


@pytest.mark.parametrize("text", ["", "DRC not supported on this platform\n",
                                  "<report-database><categories/><items/></report-database>",
                                  "<report-database><categories><category/></categories></report-database>"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(BenchError):
        drc_markers(text)


def test_truncated_drc_report_fails():
    with pytest.raises(BenchError):
        drc_markers(DRC[:len(DRC) // 2])


def test_route_violations_counted():
    assert route_violations(ROUTE, ROUTE_LOG.format(2)) == 2


def test_clean_route_needs_the_log():
    assert route_violations("", ROUTE_LOG.format(0)) == 0
    with pytest.raises(BenchError):
        route_violations("", "")


@pytest.mark.parametrize("report, count", [("", 2), (ROUTE, 0), ("Short at met1\n", 1)])
def test_route_report_against_log_fails(report, count):
    with pytest.raises(BenchError):
        route_violations(report, ROUTE_LOG.format(count))


def test_antenna_violations_counted():
    assert antenna_violations(ANTENNA, ANTENNA_LOG.format(2)) == 2


def test_clean_antenna_net_not_counted():
    clean = ANTENNA.replace("Net: _17_", "Net: clean").split("Net: net5")[0].replace("(VIOLATED)", "")
    assert antenna_violations(clean + ANTENNA, ANTENNA_LOG.format(2)) == 2
    assert antenna_violations("", ANTENNA_LOG.format(0)) == 0


@pytest.mark.parametrize("report, log", [(ANTENNA, ANTENNA_LOG.format(1)), (ANTENNA, ""),
                                         ("Pin: _28_/A1\n" + ANTENNA, ANTENNA_LOG.format(2))])
def test_antenna_report_against_log_fails(report, log):
    with pytest.raises(BenchError):
        antenna_violations(report, log)


def test_corner_slacks_from_final_report():
    slacks = corner_slacks(SLACK)
    assert slacks == {("slow", "setup"): pytest.approx(96.88), ("slow", "hold"): pytest.approx(0.58),
                      ("fast", "setup"): pytest.approx(98.24), ("fast", "hold"): pytest.approx(0.11)}


def test_worst_group_in_either_order():
    path_first = "corner {} {}\nGroup   Slack\n" + "-" * 44 + "\npath delay   -0.50\nclk   2.00\n"
    clock_first = "corner {} {}\nGroup   Slack\n" + "-" * 44 + "\nclk   2.00\npath delay   -0.50\n"
    for table in (path_first, clock_first):
        text = "".join(table.format(corner, check) for corner in ("slow", "fast") for check in ("setup", "hold"))
        assert set(corner_slacks(text).values()) == {-0.5}


def test_swapped_corners_keep_their_figures():
    swapped = SLACK.replace("corner slow", "corner other").replace("corner fast", "corner slow")
    slacks = corner_slacks(swapped.replace("corner other", "corner fast"))
    assert slacks["slow", "hold"] == pytest.approx(0.11)
    assert slacks["fast", "hold"] == pytest.approx(0.58)


@pytest.mark.parametrize("text", [
    "",
    SLACK.split("corner fast setup")[0],
    SLACK.replace("corner fast hold", "corner slow hold"),
    SLACK.replace("0.11", "nan"),
    SLACK.replace("0.11", "0.11 ns"),
    SLACK.replace("clk                                     0.58", "No paths found."),
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(BenchError):
        corner_slacks(text)


def test_derate_as_written_by_the_flow():
    assert derates(FINAL_SDC) == {("early", "cell"): 0.95, ("early", "net"): 0.95,
                                  ("late", "cell"): 1.05, ("late", "net"): 1.05}
    check_derate(FINAL_SDC)


def test_derate_by_type():
    text = "".join(f"set_timing_derate -{edge} -{kind}_delay {value}\n"
                   for edge, value in (("early", 0.95), ("late", 1.05)) for kind in ("cell", "net"))
    check_derate(text)


@pytest.mark.parametrize("text", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n",
    "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late -clock 1.05\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late 1.05 [get_cells {_28_}]\n",
])
def test_missing_derate_fails(text):
    with pytest.raises(BenchError):
        check_derate(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read(tmp_path / "6_corner_slack.rpt")


def fake_flow(folder, finish="", drc=""):
    """A stand-in for the flow's Makefile that leaves the typed reports where the flow puts them."""
    base = "$(WORK_HOME)/{}/sky130hd/trim_loader/base"
    reports, logs, results = (base.format(kind) for kind in ("reports", "logs", "results"))
    lines = [
        "finish:",
        f"\tmkdir -p {reports} {logs} {results}",
        f"\tcp {CASES}/flow_route_drc.rpt {reports}/5_route_drc.rpt",
        f"\tcp {CASES}/flow_antennas.rpt {reports}/drt_antennas.log",
        f"\tcp {CASES}/flow_corner_slack.rpt {reports}/6_corner_slack.rpt",
        f"\tcp {folder}/5_2_route.log {logs}",
        f"\tcp {folder}/6_1_fill.sdc {results}",
        finish,
        "drc:",
        f"\tcp {CASES}/flow_drc.lyrdb {reports}/6_drc.lyrdb",
        drc,
    ]
    folder.mkdir()
    (folder / "5_2_route.log").write_text(ROUTE_LOG.format(2) + ANTENNA_LOG.format(2))
    (folder / "6_1_fill.sdc").write_text(FINAL_SDC)
    (folder / "Makefile").write_text("\n".join(line for line in lines if line) + "\n")


@pytest.fixture
def flow_run(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def test_figures_from_the_flow_reports(flow_run):
    from nitstay.flow import figures
    fake_flow(flow_run / "orfs")
    result = figures()
    assert result["violations"] == 6
    assert result["setup_slack_ns"] == pytest.approx(96.88)
    assert result["hold_slack_ns"] == pytest.approx(0.11)


@pytest.mark.parametrize("finish, drc", [("\texit 2", ""), ("", "\texit 1"),
                                         ("\trm $(WORK_HOME)/reports/sky130hd/trim_loader/base/drt_antennas.log", "")])
def test_failed_flow_fails(flow_run, finish, drc):
    from nitstay.flow import figures
    fake_flow(flow_run / "orfs", finish, drc)
    with pytest.raises(BenchError):
        figures()
