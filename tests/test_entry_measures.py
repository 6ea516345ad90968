"""Known-answer runs of the standby entry figures in benches/include/entry_measures.spice."""
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/entry_measures.sp"
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def run(tmp_path, params=None):
    """Writes the case with its include made absolute into tmp_path, runs it on one thread and returns its figures."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    text = CASE.read_text().replace("../../benches/include/", f"{ROOT}/benches/include/")
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        assert count == 1, name
    deck = tmp_path / "entry_measures.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    output = done.stdout + done.stderr
    figures = {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", output)}
    return figures, output


def test_entry_known_answer(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["vout_low_v"] == pytest.approx(0.78, abs=1e-4)
    assert figures["vout_high_v"] == pytest.approx(1.24, abs=1e-4)
    assert figures["ready_fall_ns"] == pytest.approx(200, abs=1)
    assert figures["drain_us"] == pytest.approx(1.1, abs=0.002)
    assert figures["t_window_us"] == pytest.approx(5.85, abs=0.005)


def test_entry_extremes_in_either_order(tmp_path):
    swapped = {"vpeak_first": 1.22, "vpeak_second": 1.24, "vdip_first": 0.78, "vdip_second": 0.83}
    figures, _ = run(tmp_path, swapped)
    assert figures["vout_low_v"] == pytest.approx(0.78, abs=1e-4)
    assert figures["vout_high_v"] == pytest.approx(1.24, abs=1e-4)
    assert figures["t_window_us"] == pytest.approx(4.75, abs=0.005)


def test_entry_times_follow_the_falling_edges(tmp_path):
    figures, _ = run(tmp_path, {"tready_at": "1.5u", "tpass_at": "3.5u"})
    assert figures["ready_fall_ns"] == pytest.approx(500, abs=1)
    assert figures["drain_us"] == pytest.approx(2.0, abs=0.002)


def test_entry_without_pass_fall_fails(tmp_path):
    figures, output = run(tmp_path, {"tpass_at": "9u"})
    assert "drain_us" not in figures
    assert "failed" in output


def test_entry_without_ready_fall_fails(tmp_path):
    figures, output = run(tmp_path, {"tready_at": "9u"})
    assert "ready_fall_ns" not in figures
    assert "drain_us" not in figures
    assert "failed" in output


def test_entry_rail_left_outside_fails(tmp_path):
    figures, output = run(tmp_path, {"vfinal": 0.75})
    assert "t_window_us" not in figures
    assert "failed" in output
