# =============================================================================
# test_flow_figures.py
# Known answers for the flow figures
# =============================================================================

import json
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures  # noqa: E402

ROUTE = {"detailedroute__route__drc_errors": 3}
FINISH = {"finish__timing__setup__ws": 18.5, "finish__timing__hold__ws": -0.25,
          "finish__design__instance__count__stdcell": 512}


def write_stages(folder, stages):
    for name, content in stages.items():
        (folder / name).write_text(json.dumps(content) if isinstance(content, dict) else content)


def test_figures_come_from_their_own_keys(tmp_path):
    write_stages(tmp_path, {"5_2_route.json": ROUTE, "6_report.json": FINISH})
    found = flow_figures.figures(flow_figures.metrics(tmp_path))
    assert found["route_violations"] == 3
    assert found["setup_slack_ns"] == 18.5
    assert found["hold_slack_ns"] == -0.25
    assert found["cell_count"] == 512


def test_later_stage_wins(tmp_path):
    write_stages(tmp_path, {"5_2_route.json": ROUTE, "6_report.json": FINISH,
                            "7_later.json": {"finish__timing__hold__ws": 0.4}})
    assert flow_figures.figures(flow_figures.metrics(tmp_path))["hold_slack_ns"] == 0.4


@pytest.mark.parametrize("change", [
    {"detailedroute__route__drc_errors": None},
    {"finish__timing__setup__ws": "N/A"},
    {"finish__timing__hold__ws": float("inf")},
    {"finish__timing__hold__ws": True},
])
def test_missing_or_garbled_figure_raises(tmp_path, change):
    stage = dict(FINISH, **ROUTE)
    for key, value in change.items():
        if value is None:
            stage.pop(key)
        else:
            stage[key] = value
    (tmp_path / "6_report.json").write_text(json.dumps(stage))
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(flow_figures.metrics(tmp_path))


def test_garbled_metrics_file_raises(tmp_path):
    write_stages(tmp_path, {"6_report.json": "{not json"})
    with pytest.raises(flow_figures.FlowError):
        flow_figures.metrics(tmp_path)


def test_no_metrics_raises(tmp_path):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.metrics(tmp_path)


def test_report_without_a_flow_run_fails(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "flow_report.sh")
    result = subprocess.run(["bash", script, str(tmp_path / "no_flow"), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "6_final.odb not found" in result.stderr
