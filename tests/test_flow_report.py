import json
import shutil
from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).resolve().parent / "cases" / "flow"
LOGS = CASES / "logs"
RESULTS = CASES / "results"


def copy_case(tmp_path):
    shutil.copytree(CASES, tmp_path / "flow")
    return tmp_path / "flow" / "logs", tmp_path / "flow" / "results"


def edit_report(logs, edit):
    path = logs / "6_report.json"
    metrics = json.loads(path.read_text())
    edit(metrics)
    path.write_text(json.dumps(metrics))


# KNOWN ANSWERS

def test_known_figures():
    # Setup is worst at the slow corner, hold at the fast one
    assert run.figures(LOGS, RESULTS) == {
        "route_violations": 3,
        "setup_slack_ns": pytest.approx(0.935781, abs=1e-9),
        "hold_slack_ns": pytest.approx(0.114644, abs=1e-9),
    }


def test_worst_corner_in_the_other_order():
    metrics = run.read_metrics(CASES / "report_fast_setup.json")
    assert run.worst_slack(metrics, "setup", "case") == pytest.approx(-0.0421, abs=1e-9)
    assert run.worst_slack(metrics, "hold", "case") == pytest.approx(0.0372, abs=1e-9)


def test_route_count_is_the_last_iteration():
    assert run.route_violations(run.read_metrics(LOGS / "5_2_route.json"), "case") == 3


# MISSING INPUTS

@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json"])
def test_missing_metrics_file_fails(tmp_path, name):
    logs, results = copy_case(tmp_path)
    (logs / name).unlink()
    with pytest.raises(run.FlowError, match=name):
        run.figures(logs, results)


def test_missing_sdc_fails(tmp_path):
    logs, results = copy_case(tmp_path)
    (results / "6_1_fill.sdc").unlink()
    with pytest.raises(run.FlowError, match="6_1_fill.sdc"):
        run.figures(logs, results)


@pytest.mark.parametrize(
    "key",
    [
        "finish__timing__setup__ws__scene:slow",
        "finish__timing__hold__ws__scene:fast",
        "finish__timing__setup__ws",
    ],
)
def test_missing_slack_key_fails(tmp_path, key):
    logs, results = copy_case(tmp_path)
    edit_report(logs, lambda metrics: metrics.pop(key))
    with pytest.raises(run.FlowError, match=f"no metric {key}"):
        run.figures(logs, results)


def test_missing_route_key_fails():
    metrics = run.read_metrics(LOGS / "5_2_route.json")
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(run.FlowError, match="no metric detailedroute__route__drc_errors"):
        run.route_violations(metrics, "case")


# GARBLED INPUTS

def test_garbled_slack_fails():
    metrics = run.read_metrics(CASES / "report_garbled.json")
    with pytest.raises(run.FlowError, match="not a number"):
        run.worst_slack(metrics, "hold", "case")


def test_truncated_json_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text((LOGS / "6_report.json").read_text()[:120])
    with pytest.raises(run.FlowError, match="not JSON"):
        run.read_metrics(path)


@pytest.mark.parametrize("count", [-1, 2.5, "3", None])
def test_garbled_route_count_fails(count):
    with pytest.raises(run.FlowError):
        run.route_violations({"detailedroute__route__drc_errors": count}, "case")


def test_unconstrained_corner_fails():
    metrics = run.read_metrics(LOGS / "6_report.json")
    metrics["finish__timing__setup__ws__scene:fast"] = 1e30
    with pytest.raises(run.FlowError, match="no setup path"):
        run.worst_slack(metrics, "setup", "case")


def test_corners_disagreeing_with_the_flow_fail():
    metrics = run.read_metrics(LOGS / "6_report.json")
    metrics["finish__timing__hold__ws"] = 0.05
    with pytest.raises(run.FlowError, match="differs"):
        run.worst_slack(metrics, "hold", "case")


# DERATE

@pytest.mark.parametrize(
    "old, new",
    [
        ("set_timing_derate -late 1.0500\n", ""),
        ("set_timing_derate -early 0.9500\n", ""),
        ("-late 1.0500", "-late 1.1000"),
        ("-early 0.9500", "-early 1.0500"),
        ("-late 1.0500", "-late 1.O5"),
        ("-late 1.0500", "-late -cell_delay 1.0500"),
    ],
)
def test_derate_not_in_force_fails(tmp_path, old, new):
    logs, results = copy_case(tmp_path)
    sdc = results / "6_1_fill.sdc"
    text = sdc.read_text()
    assert old in text
    sdc.write_text(text.replace(old, new))
    with pytest.raises(run.FlowError, match="derate"):
        run.figures(logs, results)


# PRINTED FIGURES

def stage_case(tmp_path, monkeypatch):
    work = tmp_path / "orfs"
    shutil.copytree(LOGS, work / "logs" / run.STAGES)
    shutil.copytree(RESULTS, work / "results" / run.STAGES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "run_flow", lambda folder: folder / "flow.log")
    return work


def test_main_prints_three_figures(tmp_path, monkeypatch, capsys):
    stage_case(tmp_path, monkeypatch)
    assert run.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = 0.9358",
        "hold_slack_ns = 0.1146",
    ]


def test_main_fails_without_a_report(tmp_path, monkeypatch, capsys):
    work = stage_case(tmp_path, monkeypatch)
    (work / "logs" / run.STAGES / "6_report.json").unlink()
    assert run.main() == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "6_report.json" in printed.err
