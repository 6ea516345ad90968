"""Known-answer runs of the constant-load figures (steady_measures.spice)."""
import pytest

from test_measures import run, run_broken


def steady(tmp_path, params=None):
    return run("steady_measures.sp", tmp_path, params)


def test_steady_known_answer(tmp_path):
    figures, _ = steady(tmp_path)
    assert figures["vsteady_low"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vsteady_high"] == pytest.approx(1.2, abs=1e-6)
    assert figures["steady_idle_ua"] == pytest.approx(43.0, abs=0.05)


@pytest.mark.parametrize("dfirst, dlast", [(-0.03, 0.025), (0.025, -0.03)])
def test_steady_low_and_high_in_either_order(tmp_path, dfirst, dlast):
    figures, _ = steady(tmp_path, {"dfirst": dfirst, "dlast": dlast})
    assert figures["vsteady_low"] == pytest.approx(1.17, abs=1e-4)
    assert figures["vsteady_high"] == pytest.approx(1.225, abs=1e-4)


def test_steady_ignores_a_dip_before_the_window(tmp_path):
    figures, _ = steady(tmp_path, {"dbefore": -0.05})
    assert figures["vsteady_low"] == pytest.approx(1.2, abs=1e-6)


def test_steady_window_of_20us_not_of_the_whole_run(tmp_path):
    figures, _ = steady(tmp_path, {"dbefore": -0.05, "tstop": "30u"})
    assert figures["vsteady_low"] == pytest.approx(1.15, abs=1e-4)


@pytest.mark.parametrize("iload, iboost, idle", [("1m", "86u", 86.0), ("2m", "0", 43.0), ("2m", "172u", 129.0)])
def test_steady_idle_less_the_load_over_the_window(tmp_path, iload, iboost, idle):
    figures, _ = steady(tmp_path, {"iload": iload, "iboost": iboost})
    assert figures["steady_idle_ua"] == pytest.approx(idle, abs=0.1)


def test_steady_without_supply_current_fails(tmp_path):
    replacements = [("VSUP SUP 0 1.8\n", ""), ("ISUP SUP 0", "ISUP 0 SUP")]
    figures, output = run_broken("steady_measures.sp", tmp_path, replacements)
    assert "steady_idle_ua" not in figures
    assert "failed" in output


def test_steady_run_too_short_for_the_window_fails(tmp_path):
    figures, output = steady(tmp_path, {"tstop": "15u"})
    for name in ("vsteady_low", "vsteady_high", "steady_idle_ua"):
        assert name not in figures
    assert "failed" in output


def test_steady_without_rail_fails(tmp_path):
    replacements = [("VOUT VOUT 0 pwl", "VOUT VOUTX 0 pwl"), ("RVOUT VOUT 0", "RVOUT VOUTX 0")]
    figures, _ = run_broken("steady_measures.sp", tmp_path, replacements)
    assert "vsteady_low" not in figures and "vsteady_high" not in figures
