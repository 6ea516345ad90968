"""benches/scan_logs.py on signoff output folders with known logs."""
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGS = ROOT / "tests" / "cases" / "logs"
SCRIPT = ROOT / "benches" / "scan_logs.py"


def scan(*folders):
    done = subprocess.run([sys.executable, str(SCRIPT)] + [str(folder) for folder in folders],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout


def test_clean_folder_passes():
    status, output = scan(LOGS / "clean")
    assert status == 0
    assert output == ""


def test_singular_matrix_fails_with_file_and_line():
    status, output = scan(LOGS / "singular")
    assert status == 1
    assert output.splitlines() == [f"{LOGS / 'singular/spec/wake/tt_iload_0/run.log'}:10: "
                                   "Warning: singular matrix:  check node thinlag"]


def test_unparsed_line_fails_with_file_and_line():
    status, output = scan(LOGS / "parse")
    assert status == 1
    assert output.splitlines() == [f"{LOGS / 'parse/spec/psrr/tt/run.log'}:3: Warning: can't parse 'vd': ignored"]


def test_phrases_in_capitals_fail(tmp_path):
    log = tmp_path / "spec" / "wake" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("WARNING: SINGULAR MATRIX: CHECK NODE X\nCan't Parse 'vd'\n")
    status, output = scan(tmp_path)
    assert status == 1
    assert len(output.splitlines()) == 2


def test_one_bad_folder_among_clean_ones_fails():
    status, output = scan(LOGS / "clean", LOGS / "singular")
    assert status == 1
    assert len(output.splitlines()) == 1
    assert "singular/spec/wake" in output


def test_missing_folder_fails(tmp_path):
    status, output = scan(LOGS / "clean", tmp_path / "absent")
    assert status == 1
    assert "absent: no such folder" in output


def test_empty_folder_fails(tmp_path):
    status, output = scan(tmp_path)
    assert status == 1
    assert "no run.log" in output


def test_folder_without_run_log_fails(tmp_path):
    shutil.copytree(LOGS / "clean", tmp_path / "clean")
    for log in (tmp_path / "clean").rglob("run.log"):
        log.rename(log.with_name("deck.log"))
    status, output = scan(tmp_path / "clean")
    assert status == 1
    assert "no run.log" in output


def test_no_folder_given_fails():
    status, _ = scan()
    assert status != 0


def test_a_command_benchs_own_deck_log_is_read():
    status, output = scan(LOGS / "model")
    assert status == 1
    assert output.splitlines() == [f"{LOGS / 'model/spec/model/tt/blocks/thin.log'}:3: "
                                   "Warning: singular matrix:  check node over"]
