"""Known-answer runs of the measurement includes under benches/include."""
import cmath
import math
import os
import pathlib
import re
import subprocess

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def run(deck, tmp_path, params=None):
    """Runs a case deck in ngspice on one thread and returns the figures it printed."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    text = (CASES / deck).read_text()
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        assert count == 1, name
    text = re.sub(r"(?m)^\.include (\S+)$", lambda match: f".include {(CASES / match.group(1)).resolve()}", text)
    case = tmp_path / deck
    case.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(case)], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    output = done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", output):
        assert name.lower() not in figures, f"{name} printed twice"
        figures[name.lower()] = float(value)
    return figures, output


def run_broken(deck, tmp_path, replacements):
    """Runs a copy of a case deck with each text replaced, so that a node or a source is missing."""
    text = (CASES / deck).read_text()
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "source" / deck
    path.parent.mkdir()
    path.write_text(text)
    return run(str(path), tmp_path)


def test_wake_takes_last_crossing_and_supply_draw(tmp_path):
    figures, _ = run("wake_measures.sp", tmp_path)
    assert figures["t_wake_us"] == pytest.approx(0.52, abs=0.002)
    assert figures["vout_peak"] == pytest.approx(1.25, abs=1e-4)
    assert figures["iin_peak_ma"] == pytest.approx(3.0, abs=0.01)


def test_wake_peak_in_either_order(tmp_path):
    figures, _ = run("wake_measures.sp", tmp_path, {"vpeak_first": 1.23, "vpeak_second": 1.25})
    assert figures["vout_peak"] == pytest.approx(1.25, abs=1e-4)


def test_wake_rail_that_stays_above_after_its_last_crossing(tmp_path):
    figures, _ = run("wake_measures.sp", tmp_path, {"vsag_first": 1.17, "vsag_second": 1.18})
    assert figures["t_wake_us"] == pytest.approx(0.52, abs=0.002)
    assert 1.164 <= figures["vout_low_after"] < 1.1645


@pytest.mark.parametrize("vsag_first, vsag_second", [(1.15, 1.14), (1.14, 1.155)])
def test_wake_rail_that_sags_after_its_last_crossing_fails(tmp_path, vsag_first, vsag_second):
    figures, _ = run("wake_measures.sp", tmp_path, {"vsag_first": vsag_first, "vsag_second": vsag_second})
    assert figures["vout_low_after"] == pytest.approx(1.14, abs=1e-4)
    assert figures["t_wake_us"] == 1000


def test_wake_rail_that_sags_and_crosses_again_takes_the_later_crossing(tmp_path):
    figures, _ = run("wake_measures.sp", tmp_path, {"vsag_first": 1.15, "vsag_second": 1.2})
    assert figures["t_wake_us"] == pytest.approx(3.184, abs=0.002)
    assert 1.164 <= figures["vout_low_after"] < 1.1645


def test_wake_rail_that_sags_just_below_the_level_fails(tmp_path):
    figures, _ = run("wake_measures.sp", tmp_path, {"vsag_first": 1.163, "vsag_second": 1.163})
    assert figures["vout_low_after"] == pytest.approx(1.163, abs=1e-4)
    assert figures["t_wake_us"] == 1000


def test_wake_window_ends_before_a_later_sag(tmp_path):
    figures, _ = run("wake_measures.sp", tmp_path, {"vsag_first": 1.14, "vsag_second": 1.15, "twake_end": "3.6u"})
    assert figures["t_wake_us"] == pytest.approx(0.52, abs=0.002)
    assert 1.164 <= figures["vout_low_after"] < 1.1645


@pytest.mark.parametrize("vpeak_first, vpeak_second, expected", [(1.25, 1.23, 1.25), (1.23, 1.25, 1.23)])
def test_wake_window_leaves_out_a_later_peak(tmp_path, vpeak_first, vpeak_second, expected):
    levels = {"vpeak_first": vpeak_first, "vpeak_second": vpeak_second, "twake_end": "2.3u"}
    figures, _ = run("wake_measures.sp", tmp_path, levels)
    assert figures["vout_peak"] == pytest.approx(expected, abs=1e-4)
    assert figures["t_wake_us"] == pytest.approx(0.52, abs=0.002)


def test_wake_without_crossing_fails(tmp_path):
    levels = {"vfirst": 1.10, "vdip": 1.09, "vsettled": 1.15, "vpeak_first": 1.16, "vpeak_second": 1.155,
              "vsag_first": 1.15, "vsag_second": 1.15}
    figures, output = run("wake_measures.sp", tmp_path, levels)
    assert "t_wake_us" not in figures
    assert "failed" in output


def test_step_windows(tmp_path):
    figures, _ = run("step_measures.sp", tmp_path)
    assert figures["undershoot_mv"] == pytest.approx(80.0, abs=0.1)
    assert figures["overshoot_mv"] == pytest.approx(50.0, abs=0.1)


def expected_margin(gm1=1e-3, r1=100e3, c1=1.59e-9, gm2=10e-3, r2=1e3, c2=159e-12, rdiv=10e3):
    """Phase margin of gm1*Z1*gm2*Z2, with the divider's resistance in Z2, by bisection on |T| = 1."""
    def loop(frequency):
        s = 2j * math.pi * frequency
        z1 = 1 / (1 / r1 + s * c1)
        z2 = 1 / (1 / r2 + 1 / rdiv + s * c2)
        return gm1 * z1 * gm2 * z2

    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low))), low


@pytest.mark.parametrize("c2", ["159p", "318p"])
def test_loop_margin_known(tmp_path, c2):
    figures, _ = run("loop_known.sp", tmp_path, {"c2": c2})
    margin, crossing = expected_margin(c2=float(c2[:-1]) * 1e-12)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(crossing, rel=0.02)


def test_loop_without_crossing_fails(tmp_path):
    figures, output = run("loop_known.sp", tmp_path, {"gm1": "1u"})
    assert "pm_deg" not in figures


def test_ready_delay_and_undershoot(tmp_path):
    figures, _ = run("ready_measures.sp", tmp_path)
    assert figures["ready_us"] == pytest.approx(1.2, abs=0.002)
    assert figures["vready"] == pytest.approx(1.19, abs=1e-4)
    assert figures["ready_undershoot_mv"] == pytest.approx(80.0, abs=0.1)


def test_ready_undershoot_in_either_order(tmp_path):
    figures, _ = run("ready_measures.sp", tmp_path, {"vdip_first": 1.13, "vdip_second": 1.11})
    assert figures["ready_undershoot_mv"] == pytest.approx(80.0, abs=0.1)


def test_ready_ignores_the_rail_before_ready(tmp_path):
    figures, _ = run("ready_measures.sp", tmp_path, {"vdip_first": 1.17, "vdip_second": 1.18})
    assert figures["ready_undershoot_mv"] == pytest.approx(20.0, abs=0.1)


def test_ready_that_never_rises_fails(tmp_path):
    figures, output = run("ready_measures.sp", tmp_path, {"tready_at": "9u"})
    assert "ready_us" not in figures
    assert "ready_undershoot_mv" not in figures
    assert "failed" in output


@pytest.mark.parametrize("vstop, offset", [(0.603, 3.0), (0.5985, -1.5)])
def test_thin_offset_sign_and_size(tmp_path, vstop, offset):
    figures, _ = run("thin_offset_measures.sp", tmp_path, {"vstop": vstop})
    assert figures["thin_vos_mv"] == pytest.approx(offset, abs=0.05)


def test_thin_offset_reads_reference_at_pin(tmp_path):
    figures, _ = run("thin_offset_measures.sp", tmp_path, {"vstop": 0.603, "vrefpin": 0.598})
    assert figures["thin_vos_mv"] == pytest.approx(5.0, abs=0.05)


def test_thin_offset_without_trip_fails(tmp_path):
    figures, output = run("thin_offset_measures.sp", tmp_path, {"vstop": 0.65})
    assert "thin_vos_mv" not in figures
    assert "failed" in output


def test_handover_known(tmp_path):
    figures, output = run("handover_measures.sp", tmp_path)
    assert figures["thin_firings"] == pytest.approx(3, abs=0.05)
    assert figures["handover_ns"] == pytest.approx(200, abs=2)
    assert figures["vg_thin_off"] == pytest.approx(1.8 - 1.1 * 0.999, abs=0.01)
    assert "singular matrix" not in output.lower()


# The operating point is solved with the enable inside the hysteresis band or already high,
# where the squared copy is held by its capacitor alone. A start high is no rise.
@pytest.mark.parametrize("von_start", [0.9, 1.8])
def test_handover_operating_point_with_enable_up(tmp_path, von_start):
    figures, output = run("handover_measures.sp", tmp_path, {"von_start": von_start})
    assert "singular matrix" not in output.lower()
    assert "stepping" not in output.lower()
    assert figures["thin_firings"] == pytest.approx(3, abs=0.05)
    assert figures["handover_ns"] == pytest.approx(200, abs=2)


def test_handover_counts_a_full_glitch(tmp_path):
    figures, _ = run("handover_measures.sp", tmp_path, {"glitch": 1.8})
    assert figures["thin_firings"] == pytest.approx(4, abs=0.05)


def test_handover_after_thin_en_is_negative(tmp_path):
    figures, _ = run("handover_measures.sp", tmp_path, {"tlast": "3.1u"})
    assert figures["handover_ns"] == pytest.approx(-100, abs=2)


def test_gain_known(tmp_path):
    # 80 dB with a pole at 100 Hz: 1e4 / sqrt(101) at 1 kHz
    figures, _ = run("ea_gain_measures.sp", tmp_path)
    assert figures["gain_db"] == pytest.approx(59.957, abs=0.05)
    assert figures["ugf_hz"] == pytest.approx(1e6, rel=0.02)


def test_gain_follows_transconductance(tmp_path):
    figures, _ = run("ea_gain_measures.sp", tmp_path, {"gm": "2m"})
    assert figures["gain_db"] == pytest.approx(65.977, abs=0.05)


def test_inverted_gain_fails(tmp_path):
    figures, output = run("ea_gain_measures.sp", tmp_path, {"sign": -1})
    assert "gain_db" not in figures
    assert "failed" in output


def test_gain_without_output_fails(tmp_path):
    figures, output = run("ea_gain_measures.sp", tmp_path, {"gm": 0})
    assert "gain_db" not in figures
    assert "failed" in output


def test_gain_without_input_fails(tmp_path):
    figures, output = run("ea_gain_unconnected.sp", tmp_path)
    assert "gain_db" not in figures
    assert "failed" in output


def test_divider_ratios_and_lead(tmp_path):
    figures, _ = run("div_measures.sp", tmp_path)
    assert figures["div_ratio"] == pytest.approx(0.5, abs=1e-6)
    assert figures["stop_ratio"] == pytest.approx(0.6138 / 1.2, abs=1e-6)
    assert figures["stop_lead_mv"] == pytest.approx((0.63 * 1.2 / 0.6138 - 1.2) * 1000, abs=0.05)


def test_divider_lag_reads_negative(tmp_path):
    figures, _ = run("div_measures.sp", tmp_path, {"vfbw_end": 0.6})
    assert figures["stop_lead_mv"] == pytest.approx((0.6 * 1.2 / 0.6138 - 1.2) * 1000, abs=0.05)
    assert figures["stop_lead_mv"] < 0


def test_divider_without_tap_fails(tmp_path):
    text = (CASES / "div_measures.sp").read_text()
    broken = tmp_path / "source" / "div_measures_no_fbw.sp"
    broken.parent.mkdir()
    broken.write_text(text.replace("VFBW FBW 0", "VFBW FBX 0").replace("RFBW FBW 0", "RFBW FBX 0"))
    figures, output = run(str(broken), tmp_path)
    assert figures["div_ratio"] == pytest.approx(0.5, abs=1e-6)
    assert "stop_ratio" not in figures
    assert "stop_lead_mv" not in figures


@pytest.mark.parametrize("vtrip, offset", [(0.603, 3.0), (0.5985, -1.5)])
def test_over_offset_sign_and_size(tmp_path, vtrip, offset):
    figures, _ = run("over_offset_measures.sp", tmp_path, {"vat": vtrip})
    assert figures["over_vos_mv"] == pytest.approx(offset, abs=0.05)


def test_over_offset_reads_reference_at_pin(tmp_path):
    figures, _ = run("over_offset_measures.sp", tmp_path, {"vat": 0.603, "vrefpin": 0.598})
    assert figures["over_vos_mv"] == pytest.approx(5.0, abs=0.05)


def test_over_offset_without_trip_fails(tmp_path):
    figures, output = run("over_offset_measures.sp", tmp_path, {"vover": 0.5})
    assert "over_vos_mv" not in figures
    assert "failed" in output
