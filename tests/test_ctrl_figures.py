import json
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow/ctrl"))
import figures

SCRIPT = Path(__file__).resolve().parents[1] / "flow/ctrl/figures.py"
VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def make_run(folder, setup=19.1118, hold=0.1156, violations=0, listed=None, corners=("slow", "fast")):
    for sub in ("logs", "reports", "results"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    (folder / "logs/6_report.json").write_text(
        json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    (folder / "logs/5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    (folder / "logs/6_report.log").write_text(
        "".join(f"read_liberty -corner {corner} /lib/{corner}.lib\n" for corner in corners))
    (folder / "reports/5_route_drc.rpt").write_text(VIOLATION * (violations if listed is None else listed))
    (folder / "results/6_final.odb").write_text("")
    (folder / "results/6_final.spef").write_text("")
    return folder


def test_known_figures(tmp_path):
    result = figures.read_figures(make_run(tmp_path, setup=19.1118, hold=0.1156))
    assert result == {"setup_slack_ns": 19.1118, "hold_slack_ns": 0.1156, "route_violations": 0}


def test_setup_and_hold_are_not_swapped(tmp_path):
    result = figures.read_figures(make_run(tmp_path, setup=-0.25, hold=3.5))
    assert result["setup_slack_ns"] == -0.25
    assert result["hold_slack_ns"] == 3.5


def test_violations_counted(tmp_path):
    assert figures.read_figures(make_run(tmp_path, violations=2))["route_violations"] == 2


def test_printed_lines(tmp_path):
    make_run(tmp_path, setup=-1.5, hold=0.02, violations=1)
    output = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert output.returncode == 0
    assert output.stdout.splitlines() == [
        "setup_slack_ns = -1.5000", "hold_slack_ns = 0.0200", "route_violations = 1"]


@pytest.mark.parametrize("name", figures.NEEDED)
def test_missing_file_fails(tmp_path, name):
    (make_run(tmp_path) / name).unlink()
    with pytest.raises(figures.FigureError):
        figures.read_figures(tmp_path)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_figures(make_run(tmp_path, corners=("slow",)))


def test_missing_key_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "logs/6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 1.0}))
    with pytest.raises(figures.FigureError):
        figures.read_figures(tmp_path)


@pytest.mark.parametrize("value", [float("nan"), 1e30, "19.1", None, True])
def test_garbled_slack_fails(tmp_path, value):
    with pytest.raises(figures.FigureError):
        figures.read_figures(make_run(tmp_path, setup=value))


def test_truncated_json_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "logs/5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(figures.FigureError):
        figures.read_figures(tmp_path)


def test_unlisted_violations_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_figures(make_run(tmp_path, violations=3, listed=1))


def test_script_fails_on_missing_run(tmp_path):
    output = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent")], capture_output=True, text=True)
    assert output.returncode != 0
    assert output.stdout == ""
