import pathlib

import pytest

from kirshunt import flow

CASES = pathlib.Path(__file__).parent / "cases"


# ROUTING VIOLATIONS
def test_route_report_counted():
    text = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.route_violations(text) == 7
    assert flow.route_violations("") == 0
    assert flow.route_violations("\n\n") == 0


def test_route_report_garbled():
    text = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(flow.FlowError):
        flow.route_violations("Error: detailed_route failed\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations("\tsrcs: net:clk\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text.rsplit("\tbbox", 1)[0])
    with pytest.raises(flow.FlowError):
        flow.route_violations(text.replace("violation type: Short", "violation: Short", 1))


def test_route_metric():
    assert flow.route_errors_metric('{"detailedroute__route__drc_errors": 3}') == 3
    for text in ("", "{}", '{"detailedroute__route__drc_errors": "0"}', '{"detailedroute__route__drc_errors": -1}'):
        with pytest.raises(flow.FlowError):
            flow.route_errors_metric(text)


# SLACK BY CORNER
def test_corner_report_read():
    slacks = flow.corner_slacks((CASES / "flow_corners.rpt").read_text())
    assert slacks == {
        ("setup", "slow"): 1.5002,
        ("hold", "slow"): 0.4390,
        ("setup", "fast"): 2.1178,
        ("hold", "fast"): 0.1807,
    }


def test_corner_report_negative_and_order():
    text = "hold fast -0.0310\nsetup fast 0.2000\nhold slow 0.0100\nsetup slow -1.2500\n"
    slacks = flow.corner_slacks(text)
    assert slacks["setup", "slow"] == -1.25
    assert slacks["setup", "fast"] == 0.2
    assert slacks["hold", "slow"] == 0.01
    assert slacks["hold", "fast"] == -0.031


def test_corner_report_garbled():
    text = (CASES / "flow_corners.rpt").read_text()
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text.replace("hold fast 0.1807\n", ""))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text.replace("hold fast 0.1807", "hold fast nan"))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text.replace("hold fast 0.1807", "hold fast 0.18O7"))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text.replace("setup fast 2.1178", "setup fast 1000000000000000019884624838656.0000"))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text + "setup slow 1.4000\n")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("")


# REPORTS ON DISK
def test_reports_missing_or_disagreeing(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "REPORTS", tmp_path)
    monkeypatch.setattr(flow, "LOGS", tmp_path)
    with pytest.raises(flow.FlowError):
        flow.figures()

    (tmp_path / "5_route_drc.rpt").write_text((CASES / "flow_route_drc.rpt").read_text())
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 7}')
    with pytest.raises(flow.FlowError):
        flow.figures()

    (tmp_path / "6_finish_corners.rpt").write_text((CASES / "flow_corners.rpt").read_text())
    violations, slacks = flow.figures()
    assert violations == 7
    assert slacks["hold", "fast"] == 0.1807

    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(flow.FlowError):
        flow.figures()
