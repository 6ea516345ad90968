"""Known answers of crossings/check.py on the wake and thin_offset runs of one crossing corner."""
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
SCRIPT = ROOT / "crossings" / "check.py"


def sweep(tmp_path):
    folder = tmp_path / "crossings"
    shutil.copytree(CASES, folder)
    return folder


def check(folder, corners="ss_hot_lv", benches="wake thin_offset"):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--corners", corners, "--benches", benches],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_complete_sweep_passes(tmp_path):
    status, out, err = check(sweep(tmp_path))
    assert status == 0, err
    assert "2 runs, all 13 figures present" in out
    assert len([line for line in out.splitlines() if line.startswith("row ")]) == 7


def test_missing_figure_is_named(tmp_path):
    folder = sweep(tmp_path)
    edit(folder / "wake_ss_hot_lv" / "spec" / "values.csv", "handover,ss_hot_lv iload=2e-05,199.967,ns,schematic\n", "")
    status, _, err = check(folder)
    assert status == 1
    assert "wake at ss_hot_lv: handover has 1 of 2 figures" in err


def test_figure_of_another_corner_does_not_count(tmp_path):
    folder = sweep(tmp_path)
    edit(folder / "wake_ss_hot_lv" / "spec" / "values.csv", "wake_time,ss_hot_lv iload=0,", "wake_time,ss_cold_hv iload=0,")
    status, _, err = check(folder)
    assert status == 1
    assert "wake_time has 1 of 2 figures" in err


def test_mismatch_row_without_its_figure_is_named(tmp_path):
    folder = sweep(tmp_path)
    (folder / "thin_offset_ss_hot_lv" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    status, _, err = check(folder)
    assert status == 1
    assert "thin_offset at ss_hot_lv: thin_offset has 0 of 1 figures" in err


@pytest.mark.parametrize("value", ["nan", "abc", ""])
def test_garbled_figure_fails(tmp_path, value):
    folder = sweep(tmp_path)
    edit(folder / "wake_ss_hot_lv" / "spec" / "values.csv", "136.166", value)
    status, _, err = check(folder)
    assert status == 1
    assert "handover at ss_hot_lv iload=0 reads" in err


def test_crashed_run_is_named(tmp_path):
    folder = sweep(tmp_path)
    (folder / "wake_ss_hot_lv.status").write_text("2\n")
    status, _, err = check(folder)
    assert status == 1
    assert "wake at ss_hot_lv: signoff sim exited with status 2" in err


def test_missed_row_fails(tmp_path):
    folder = sweep(tmp_path)
    (folder / "thin_offset_ss_hot_lv.status").write_text("1\n")
    status, _, err = check(folder)
    assert status == 1
    assert "thin_offset at ss_hot_lv: signoff sim exited with status 1" in err


def test_unfinished_run_is_named(tmp_path):
    folder = sweep(tmp_path)
    (folder / "wake_ss_hot_lv.status").unlink()
    status, _, err = check(folder)
    assert status == 1
    assert "wake at ss_hot_lv: no exit status" in err


def test_run_that_measured_nothing_is_named(tmp_path):
    folder = sweep(tmp_path)
    shutil.rmtree(folder / "wake_ss_hot_lv")
    (folder / "wake_ss_hot_lv.log").write_text(
        "row wake_time, not measured: 1 of 1 runs gave no value: at ss_hot_lv iload=0, ngspice: Timestep too small\n")
    status, _, err = check(folder)
    assert status == 1
    assert "not measured" in err
    assert "values.csv" in err


def test_corner_that_was_not_run_is_named(tmp_path):
    status, _, err = check(sweep(tmp_path), corners="ss_hot_lv ss_cold_hv")
    assert status == 1
    assert "wake at ss_cold_hv: no exit status" in err
    assert "thin_offset at ss_cold_hv: no exit status" in err


def test_unknown_bench_stops(tmp_path):
    status, _, err = check(sweep(tmp_path), benches="wake step")
    assert status == 2
    assert "step" in err
