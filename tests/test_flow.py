import json
from pathlib import Path

import pytest

from hibsar import flow
from hibsar.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
SLACK = (CASES / "flow_corner_slack.rpt").read_text()
METRICS = json.loads((CASES / "flow_route_metrics.json").read_text())
DRC = (CASES / "flow_drc.lyrdb").read_text()


def sections(text):
    return ["== " + part for part in text.split("== ") if part.strip()]


def test_known_slacks():
    assert flow.corner_slacks(SLACK) == {("slow", "setup"): -0.114, ("slow", "hold"): 0.167,
                                         ("fast", "setup"): 0.425, ("fast", "hold"): 0.060}
    assert flow.worst_slacks(SLACK) == {"setup_slack_ns": -0.114, "hold_slack_ns": 0.060}
    assert flow.worst_slacks(SLACK, corners=("slow",)) == {"setup_slack_ns": -0.114, "hold_slack_ns": 0.167}


def test_worst_corner_in_both_orders():
    reordered = "".join(sections(SLACK)[2:] + sections(SLACK)[:2])
    assert flow.worst_slacks(reordered) == {"setup_slack_ns": -0.114, "hold_slack_ns": 0.060}
    swapped = SLACK.replace("== slow", "== other").replace("== fast", "== slow").replace("== other", "== fast")
    assert flow.corner_slacks(swapped)[("fast", "setup")] == -0.114
    assert flow.worst_slacks(swapped) == {"setup_slack_ns": -0.114, "hold_slack_ns": 0.060}


def test_missing_or_garbled_slack_report():
    without_fast_hold = "".join(sections(SLACK)[:3])
    with pytest.raises(MeasurementError):
        flow.worst_slacks(without_fast_hold)
    with pytest.raises(MeasurementError):
        flow.worst_slacks(SLACK.replace("0.060", "0.0x60"))
    with pytest.raises(MeasurementError):
        flow.worst_slacks(SLACK.replace("asynchronous                            0.225\nclk                                     0.060",
                                        "No paths found."))
    with pytest.raises(MeasurementError):
        flow.worst_slacks(SLACK + SLACK)
    with pytest.raises(MeasurementError):
        flow.worst_slacks("")


def test_violations():
    assert flow.route_violations(METRICS) == 3
    assert flow.drc_markers(DRC) == 3
    clean = DRC[:DRC.index("<items>")] + "<items>\n </items>\n</report-database>\n"
    assert flow.drc_markers(clean) == 0


def test_missing_or_garbled_violation_reports():
    for key in flow.ROUTE_COUNTS:
        with pytest.raises(MeasurementError):
            flow.route_violations({name: value for name, value in METRICS.items() if name != key})
    with pytest.raises(MeasurementError):
        flow.route_violations(METRICS | {"detailedroute__route__drc_errors": "2"})
    with pytest.raises(MeasurementError):
        flow.drc_markers(DRC[:len(DRC) // 2])
    with pytest.raises(MeasurementError):
        flow.drc_markers(DRC.replace("<items>", "<markers>").replace("</items>", "</markers>"))
    with pytest.raises(MeasurementError):
        flow.drc_markers(DRC.replace("<multiplicity>2", "<multiplicity>two"))


def test_figures_from_a_folder(tmp_path):
    logs = tmp_path / "logs" / flow.DESIGN
    reports = tmp_path / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(METRICS))
    (reports / "6_corner_slack.rpt").write_text(SLACK)
    (tmp_path / "drc.lyrdb").write_text(DRC)
    assert flow.figures(tmp_path, tmp_path / "drc.lyrdb") == {"violations": 6, "setup_slack_ns": -0.114, "hold_slack_ns": 0.060}
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(MeasurementError):
        flow.figures(tmp_path, tmp_path / "drc.lyrdb")
