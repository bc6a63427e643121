"""Report reading of the flow bench, on reports of a routed run."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def worst_lines(setup, hold):
    return f"Path Type: max\n  9.9999   slack (MET)\nworst slack max {setup}\nworst slack min {hold}\n"


def copy_case(folder, name, text):
    for path in CASE.iterdir():
        shutil.copy(path, folder)
    (folder / name).write_text(text)
    return folder


# known reports

def test_known_reports():
    found = flow.figures(CASE / "5_2_route.json", CASE)
    assert found == {"route_violations": 2, "slack_slow_ns": 0.2858, "slack_fast_ns": 0.1209,
                     "logic_power_mw": pytest.approx(0.3713207, abs=1e-9)}


def test_setup_and_hold_in_order():
    assert flow.slacks((CASE / "timing_slow.rpt").read_text()) == (0.5370, 0.2858)
    assert flow.slacks((CASE / "timing_fast.rpt").read_text()) == (1.3966, 0.1209)


def test_corner_libraries():
    assert "slow_1p08V_125C" in flow.CORNERS["slow"]
    assert "fast_1p32V_m40C" in flow.CORNERS["fast"]


# worst of setup and hold

@pytest.mark.parametrize("setup, hold, worst", [("-0.0412", "0.1750", -0.0412), ("0.3100", "-0.0067", -0.0067),
                                                ("0.0200", "0.4000", 0.0200), ("1.5000", "0.0300", 0.0300)])
def test_worst_of_both(tmp_path, setup, hold, worst):
    copy_case(tmp_path, "timing_fast.rpt", worst_lines(setup, hold))
    found = flow.figures(tmp_path / "5_2_route.json", tmp_path)
    assert found["slack_fast_ns"] == worst
    assert found["slack_slow_ns"] == 0.2858


# missing and garbled reports

@pytest.mark.parametrize("name", ["5_2_route.json", "timing_slow.rpt", "timing_fast.rpt", "power.rpt"])
def test_missing_report(tmp_path, name):
    copy_case(tmp_path, name, "")
    (tmp_path / name).unlink()
    with pytest.raises(flow.ReportError, match=name):
        flow.figures(tmp_path / "5_2_route.json", tmp_path)


@pytest.mark.parametrize("text", [
    "worst slack max 0.5370\n",
    "worst slack min 0.2858\n",
    "worst slack max INF\nworst slack min 0.2858\n",
    "worst slack max 0.5370\nworst slack min nan\n",
    "worst slack max 0.5370\nworst slack min 0.2858\nworst slack min 0.1000\n",
    "worst slack max 0.53.70\nworst slack min 0.2858\n",
    "",
])
def test_garbled_timing(tmp_path, text):
    copy_case(tmp_path, "timing_slow.rpt", text)
    with pytest.raises(flow.ReportError):
        flow.figures(tmp_path / "5_2_route.json", tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__drc_errors__iter:0\": 165}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": 1.5}",
    "{\"detailedroute__route__drc_errors\": \"0\"}",
    "[0]",
])
def test_garbled_route_metrics(tmp_path, text):
    copy_case(tmp_path, "5_2_route.json", text)
    with pytest.raises(flow.ReportError):
        flow.figures(tmp_path / "5_2_route.json", tmp_path)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("(Watts)", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Total")),
    lambda text: text.replace("3.713207e-04", "n/a"),
    lambda text: text + next(line for line in text.splitlines() if line.startswith("Total")) + "\n",
])
def test_garbled_power(tmp_path, edit):
    copy_case(tmp_path, "power.rpt", edit((CASE / "power.rpt").read_text()))
    with pytest.raises(flow.ReportError):
        flow.figures(tmp_path / "5_2_route.json", tmp_path)
