"""Known-answer runs of the load-release and no-load figures (release_measures.spice, noload_measures.spice)."""
import pytest

from test_measures import run as run_case, run_broken


def release(tmp_path, params=None):
    return run_case("release_measures.sp", tmp_path, params)


def noload(tmp_path, params=None):
    return run_case("dc_noload_measures.sp", tmp_path, params)


# load release

def test_release_known_answer(tmp_path):
    figures, _ = release(tmp_path)
    assert figures["vrel_before"] == pytest.approx(1.2, abs=1e-4)
    assert figures["vrel_peak"] == pytest.approx(1.25, abs=1e-4)
    assert figures["vrel_low"] == pytest.approx(1.203, abs=1e-4)
    assert figures["vrel_high"] == pytest.approx(1.203, abs=1e-4)
    assert figures["t_settle_us"] == pytest.approx(1.5, abs=0.005)
    assert figures["idle_ua"] == pytest.approx(43.0, abs=0.05)


def test_release_peak_ignores_spike_before_release(tmp_path):
    figures, _ = release(tmp_path, {"vpeak": 1.23, "tback": "6.2u"})
    assert figures["vrel_peak"] == pytest.approx(1.23, abs=1e-4)
    assert figures["t_settle_us"] == pytest.approx(0.2, abs=0.005)


def test_release_ring_with_average_inside_fails_low_and_high(tmp_path):
    figures, _ = release(tmp_path, {"vring": 0.03})
    assert 1.176 < figures["vrel_avg"] < 1.224
    assert figures["vrel_low"] == pytest.approx(1.173, abs=5e-4)
    assert figures["vrel_high"] == pytest.approx(1.233, abs=5e-4)
    assert figures["t_settle_us"] == 1000


@pytest.mark.parametrize("dfirst, dlast", [(-0.03, 0.025), (0.025, -0.03)])
def test_release_low_and_high_in_either_order(tmp_path, dfirst, dlast):
    figures, _ = release(tmp_path, {"dfirst": dfirst, "dlast": dlast})
    assert 1.176 < figures["vrel_avg"] < 1.224
    assert figures["vrel_low"] == pytest.approx(1.173, abs=1e-4)
    assert figures["vrel_high"] == pytest.approx(1.228, abs=1e-4)


def test_release_settle_takes_the_last_reentry(tmp_path):
    figures, _ = release(tmp_path, {"vsecond": 1.17})
    assert figures["t_settle_us"] == pytest.approx(10.15, abs=0.005)


@pytest.mark.parametrize("vpeak, vsecond, settle", [(1.25, 1.17, 10.15), (1.15, 1.23, 10.3)])
def test_release_settle_with_excursions_in_either_order(tmp_path, vpeak, vsecond, settle):
    figures, _ = release(tmp_path, {"vpeak": vpeak, "vsecond": vsecond})
    assert figures["t_settle_us"] == pytest.approx(settle, abs=0.005)


def test_release_first_reentry_below_the_window(tmp_path):
    figures, _ = release(tmp_path, {"vpeak": 1.15})
    assert figures["t_settle_us"] == pytest.approx(0.026 / 0.074 * 1.5, abs=0.005)


def test_release_late_excursion_counts_from_the_end_of_the_edge(tmp_path):
    figures, _ = release(tmp_path, {"dlast": 0.025})
    assert figures["t_settle_us"] == pytest.approx(23.5 + 0.1 * 0.004 / 0.025, abs=0.005)


def test_release_that_never_leaves_reads_zero(tmp_path):
    figures, _ = release(tmp_path, {"vpeak": 1.22, "tback": "7u"})
    assert figures["vrel_peak"] == pytest.approx(1.224, abs=1e-4)
    assert figures["t_settle_us"] == 0


def test_release_still_outside_at_end_reads_1000(tmp_path):
    figures, _ = release(tmp_path, {"vsettled": 1.226})
    assert figures["t_settle_us"] == 1000
    assert figures["vrel_low"] == pytest.approx(1.226, abs=1e-4)


def test_release_idle_less_the_load_over_the_last_2us(tmp_path):
    figures, _ = release(tmp_path, {"ilow": 1e-4, "iboost": "43u"})
    assert figures["idle_ua"] == pytest.approx(43.0 * 1.5, abs=0.1)


def test_release_without_rail_fails(tmp_path):
    figures, output = run_broken("release_measures.sp", tmp_path,
                                 [("VRING VOUT BASE", "VRING VOUTX BASE"), ("RVOUT VOUT 0", "RVOUT VOUTX 0")])
    for name in ("vrel_peak", "vrel_low", "vrel_high", "t_settle_us", "idle_ua"):
        assert name not in figures


def test_release_without_supply_current_fails(tmp_path):
    figures, output = run_broken("release_measures.sp", tmp_path, [("VSUP SUP 0 1.8\n", ""), ("ISUP SUP 0", "ISUP 0 SUP")])
    assert "idle_ua" not in figures
    assert "failed" in output
    assert figures["t_settle_us"] == pytest.approx(1.5, abs=0.005)


def test_release_after_the_end_of_the_run_fails(tmp_path):
    figures, output = release(tmp_path, {"trelease": "35u"})
    assert "vrel_peak" not in figures
    assert "t_settle_us" not in figures
    assert "failed" in output


# no load

def test_noload_known_answer(tmp_path):
    figures, _ = noload(tmp_path)
    assert figures["vout_low"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vout_high"] == pytest.approx(1.2, abs=1e-6)
    assert figures["drift_mv"] == pytest.approx(0, abs=1e-4)
    assert figures["idle_ua"] == pytest.approx(43.0, abs=0.05)


@pytest.mark.parametrize("vramp", [1.2e-4, -1.2e-4])
def test_noload_drift_magnitude_of_either_sign(tmp_path, vramp):
    figures, _ = noload(tmp_path, {"vramp": vramp})
    assert figures["drift_mv"] == pytest.approx(0.06, abs=0.002)


def test_noload_drift_takes_a_step_between_the_windows(tmp_path):
    figures, _ = noload(tmp_path, {"vstep": -8e-5})
    assert figures["drift_mv"] == pytest.approx(0.08, abs=0.001)


def test_noload_drift_ignores_a_step_before_both_windows(tmp_path):
    figures, _ = noload(tmp_path, {"vstep": 8e-5, "tstep": "21u"})
    assert figures["drift_mv"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("dfirst, dlast", [(-0.03, 0.025), (0.025, -0.03)])
def test_noload_low_and_high_in_either_order(tmp_path, dfirst, dlast):
    figures, _ = noload(tmp_path, {"dfirst": dfirst, "dlast": dlast})
    assert 1.176 < figures["vout_avg"] < 1.224
    assert figures["vout_low"] == pytest.approx(1.17, abs=1e-4)
    assert figures["vout_high"] == pytest.approx(1.225, abs=1e-4)


def test_noload_idle_over_the_last_2us(tmp_path):
    figures, _ = noload(tmp_path, {"iboost": "43u"})
    assert figures["idle_ua"] == pytest.approx(43.0 * 1.5, abs=0.1)


def test_noload_without_rail_fails(tmp_path):
    figures, _ = run_broken("dc_noload_measures.sp", tmp_path,
                            [("VSTEP VOUT RAMP", "VSTEP VOUTX RAMP"), ("RVOUT VOUT 0", "RVOUT VOUTX 0")])
    for name in ("vout_low", "vout_high", "drift_mv"):
        assert name not in figures


def test_noload_without_supply_current_fails(tmp_path):
    figures, output = run_broken("dc_noload_measures.sp", tmp_path, [("VSUP SUP 0 1.8\n", ""), ("ISUP SUP 0", "ISUP 0 SUP")])
    assert "idle_ua" not in figures
    assert "failed" in output


def test_noload_run_too_short_for_the_drift_fails(tmp_path):
    figures, output = noload(tmp_path, {"tstop": "6u"})
    assert "drift_mv" not in figures
    assert "failed" in output
