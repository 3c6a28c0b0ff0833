# tests of the flow script's figures

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402


def paths(**changes):
    chosen = {
        "metrics": CASES / "flow_report.json",
        "route": CASES / "flow_route.json",
        "sdc": CASES / "flow_final.sdc",
        "power": CASES / "flow_power.rpt",
    }
    chosen.update(changes)
    return chosen


def test_known_figures():
    figures, core = flow.collect(paths())
    assert figures["clock_period_ns"] == 2.0
    assert figures["setup_slack_ns"] == 0.0
    assert figures["hold_slack_ns"] == pytest.approx(0.0105815)
    assert figures["route_violations"] == 0
    assert figures["power_uw"] == pytest.approx(1444.43)
    assert figures["area_um2"] == pytest.approx(12434.1)
    assert core == pytest.approx(19073)
    assert list(figures) == ["clock_period_ns", "setup_slack_ns", "hold_slack_ns",
                             "route_violations", "power_uw", "area_um2"]


def test_report_paths_follow_the_work_area(tmp_path):
    found = flow.report_paths(tmp_path)
    assert found["metrics"] == tmp_path / "logs" / "ihp-sg13g2" / "sequencer" / "base" / "6_report.json"
    assert found["power"].parent == tmp_path / "reports" / "ihp-sg13g2" / "sequencer" / "base"


@pytest.mark.parametrize("name", ["metrics", "route", "sdc", "power"])
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.collect(paths(**{name: tmp_path / "absent"}))


@pytest.mark.parametrize("changes, message", [
    ({"metrics": CASES / "flow_report_no_hold.json"}, "finish__timing__hold__ws"),
    ({"metrics": CASES / "flow_report_cut.json"}, "unreadable"),
    ({"sdc": CASES / "flow_final_no_clk_d.sdc"}, "no clock clk_d"),
    ({"power": CASES / "flow_power_garbled.rpt"}, "unparsed total power"),
])
def test_garbled_report_fails(changes, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.collect(paths(**changes))


def test_route_without_count_fails(tmp_path):
    route = tmp_path / "route.json"
    route.write_text('{"detailedroute__route__drc_errors__iter:0": 236}\n')
    with pytest.raises(flow.FlowError, match="detailedroute__route__drc_errors"):
        flow.collect(paths(route=route))


def test_power_report_without_total_fails(tmp_path):
    report = tmp_path / "power.rpt"
    text = (CASES / "flow_power.rpt").read_text()
    report.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Total")))
    with pytest.raises(flow.FlowError, match="no single Total row"):
        flow.collect(paths(power=report))


def test_flow_home_must_hold_the_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.flow_home()
