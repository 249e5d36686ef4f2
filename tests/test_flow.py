import json

import pytest

from bench import flow

CORNER_TABLE = """slow setup_slack_ns 1.3529
slow hold_slack_ns 0.7131
fast setup_slack_ns 4.7235
fast hold_slack_ns 0.0958
"""


def write_run(folder, table=CORNER_TABLE, route=None, final=None):
    logs = folder / "logs" / flow.STAGE
    reports = folder / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    route = {"detailedroute__route__drc_errors": 0} if route is None else route
    final = {"finish__timing__setup__ws": 1.35292, "finish__timing__hold__ws": 0.0957676} if final is None else final
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(final))
    if table is not None:
        (reports / "6_corners.rpt").write_text(table)


def test_worst_over_corners(tmp_path):
    write_run(tmp_path)
    violations, slacks, worst = flow.results(tmp_path)
    assert violations == 0
    assert slacks["fast", "hold_slack_ns"] == pytest.approx(0.0958)
    assert worst == {"setup_slack_ns": pytest.approx(1.3529), "hold_slack_ns": pytest.approx(0.0958)}


def test_violations_counted(tmp_path):
    write_run(tmp_path, route={"detailedroute__route__drc_errors": 3})
    assert flow.results(tmp_path)[0] == 3


@pytest.mark.parametrize("table", [
    None,
    "",
    CORNER_TABLE.replace("fast hold_slack_ns 0.0958\n", ""),
    CORNER_TABLE + "worst slack max 1.35\n",
    CORNER_TABLE.replace("0.7131", "nan"),
    CORNER_TABLE.replace("0.7131", "INF"),
    CORNER_TABLE.replace("0.7131", "0.71 ns"),
    CORNER_TABLE + "slow hold_slack_ns 0.5\n",
])
def test_bad_corner_table_fails(tmp_path, table):
    write_run(tmp_path, table=table)
    with pytest.raises(flow.FlowError):
        flow.results(tmp_path)


@pytest.mark.parametrize("route", [{}, {"detailedroute__route__drc_errors": "0"},
                                   {"detailedroute__route__drc_errors": -1}])
def test_bad_route_metrics_fail(tmp_path, route):
    write_run(tmp_path, route=route)
    with pytest.raises(flow.FlowError):
        flow.results(tmp_path)


def test_missing_route_metrics_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "logs" / flow.STAGE / "5_2_route.json").unlink()
    with pytest.raises(flow.FlowError):
        flow.results(tmp_path)


def test_unparsed_metrics_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "logs" / flow.STAGE / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(flow.FlowError):
        flow.results(tmp_path)


def test_disagreeing_reports_fail(tmp_path):
    write_run(tmp_path, final={"finish__timing__setup__ws": 1.35292, "finish__timing__hold__ws": 0.2})
    with pytest.raises(flow.FlowError):
        flow.results(tmp_path)


def test_failed_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "SCRIPT", script)
    with pytest.raises(flow.FlowError):
        flow.run_flow(tmp_path / "flow")
