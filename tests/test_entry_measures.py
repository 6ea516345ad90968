"""Known-answer runs of the standby entry figures in benches/include/entry_measures.spice."""
import pytest

from test_measures import run as run_case


def run(tmp_path, params=None):
    return run_case("entry_measures.sp", tmp_path, params)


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
