"""Sequencer benches in Icarus through rtl/tb/run.sh, on the clean RTL and on the planted faults."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

# Plausible block values, taken from the README where it gives them (divider
# taps at units 44 and 45 of 88, 325 ohm/sq, 4 pF Miller capacitor, 20 pF of
# MIM, 9 uA bleed, 0.9 V retention, 0.4 to 0.8 mA thin segment).
MODEL_PARAMS = {
    "beta": 44 / 88,
    "beta_stop": 45 / 88,
    "r_divider": 88 * 325 * 15 / 2.85,
    "ea_offset": 1e-3,
    "ea_gate_ref": 0.7,
    "ea_gain": 1400,
    "ea_gm": 40e-6,
    "c_comp": 4e-12,
    "pass_k": 0.02,
    "pass_vt": 1.0,
    "pass_ron": 40,
    "i_bleed": 9e-6,
    "clamp_level": 0.9,
    "clamp_slope": 800,
    "standby_draw": 2e-6,
    "thin_current": 0.6e-3,
    "thin_stop_offset": 0.0,
    "c_out": 20e-12,
}

FIGURE = re.compile(r"(?m)^(failures|unknown_outputs) = (\d+)$")


def write_params(path, params=MODEL_PARAMS):
    path.write_text("".join(f"{name} {value:.6g}\n" for name, value in params.items()))
    return path


def run_benches(root, params, output):
    done = subprocess.run(["bash", "rtl/tb/run.sh", str(params), str(output)], cwd=root, capture_output=True,
                          text=True, timeout=120)
    figures = {name: int(value) for name, value in FIGURE.findall(done.stdout)}
    return done, figures


def test_clean_rtl_passes(tmp_path):
    done, figures = run_benches(ROOT, write_params(tmp_path / "model.params"), tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}, done.stdout + done.stderr


@pytest.mark.parametrize("fault", ["rtl_thin_cycle.patch", "rtl_n_min.patch"])
def test_rtl_fault_is_caught(tmp_path, fault):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULTS / fault)], cwd=copy, check=True, capture_output=True)

    done, figures = run_benches(copy, write_params(tmp_path / "model.params"), tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert figures["failures"] > 0


def test_missing_params_file_stops(tmp_path):
    done, _ = run_benches(ROOT, tmp_path / "absent.params", tmp_path / "out")
    assert done.returncode != 0
    assert not FIGURE.search(done.stdout + done.stderr)


def test_garbled_params_file_stops(tmp_path):
    params = write_params(tmp_path / "model.params")
    params.write_text(params.read_text().replace("beta_stop 0.511364", "beta_stop half"))
    assert "beta_stop half" in params.read_text()

    done, _ = run_benches(ROOT, params, tmp_path / "out")
    assert done.returncode != 0
    assert not FIGURE.search(done.stdout + done.stderr)
