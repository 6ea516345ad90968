"""Known answers of flow/flow_report.py on excerpts of the flow's reports."""
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_report.py"
STAGE = pathlib.Path("sky130hd") / "annexrail_seq" / "base"


def build(tmp_path, slack="flow_slack.rpt", route="flow_route.json", edit=None):
    """Lays out a build folder as the flow leaves it, with the slack report edited on the way if asked."""
    reports = tmp_path / "reports" / STAGE
    logs = tmp_path / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack:
        text = (CASES / slack).read_text()
        (reports / "6_corner_slack.rpt").write_text(edit(text) if edit else text)
    if route:
        (logs / "5_2_route.json").write_text((CASES / route).read_text())
    return tmp_path


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stdout


def swap_corners(text):
    return re.sub(r"-corner (slow|fast)", lambda match: "-corner " + {"slow": "fast", "fast": "slow"}[match[1]], text)


def test_known_answer(tmp_path):
    status, figures, output = run(build(tmp_path))
    assert status == 0
    assert len(output.splitlines()) == 3
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(41.2057, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1165, abs=1e-4)


# In the case file setup is worst at the slow corner and hold at the fast one; swapped, the other way round.
@pytest.mark.parametrize("edit", [None, swap_corners], ids=["as_written", "swapped"])
def test_worst_corner_in_either_order(tmp_path, edit):
    status, figures, _ = run(build(tmp_path, edit=edit))
    assert status == 0
    assert figures["setup_slack_ns"] == pytest.approx(41.2057, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1165, abs=1e-4)


@pytest.mark.parametrize("edit", [None, swap_corners], ids=["as_written", "swapped"])
def test_violations_keep_their_sign(tmp_path, edit):
    status, figures, _ = run(build(tmp_path, slack="flow_slack_violated.rpt", edit=edit))
    assert status == 0
    assert figures["setup_slack_ns"] == pytest.approx(-1.2345, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0520, abs=1e-4)


def test_missing_slack_report_fails(tmp_path):
    status, figures, _ = run(build(tmp_path, slack=None))
    assert status != 0
    assert set(figures) == {"route_violations"}


def test_missing_corner_fails(tmp_path):
    def drop_fast(text):
        return text[:text.index("\n" + "=" * 74 + "\nfinish report_checks -path_delay max -corner fast")]

    status, figures, _ = run(build(tmp_path, edit=drop_fast))
    assert status != 0
    assert "setup_slack_ns" not in figures and "hold_slack_ns" not in figures


def test_split_line_fails(tmp_path):
    status, figures, _ = run(build(tmp_path, slack="flow_slack_garbled.rpt"))
    assert status != 0
    assert "setup_slack_ns" not in figures and "hold_slack_ns" not in figures


def test_slack_against_its_own_columns(tmp_path):
    status, figures, _ = run(build(tmp_path, edit=lambda text: text.replace("41.2057", "82.4114")))
    assert status != 0
    assert "setup_slack_ns" not in figures


def test_missing_route_metrics_fail(tmp_path):
    status, figures, _ = run(build(tmp_path, route=None))
    assert status != 0
    assert "route_violations" not in figures


def test_garbled_route_metrics_fail(tmp_path):
    status, figures, _ = run(build(tmp_path, route="flow_route_garbled.json"))
    assert status != 0
    assert "route_violations" not in figures
