"""Known-answer runs of the power-up figures (powerup_measures.spice)."""
import pytest

from test_measures import run, run_broken


def powerup(tmp_path, params=None):
    return run("powerup_measures.sp", tmp_path, params)


def test_powerup_known_answer(tmp_path):
    figures, _ = powerup(tmp_path)
    assert figures["t_clamp_us"] == pytest.approx(20.0, abs=0.05)
    assert figures["vout_sleep_v"] == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("vexcursion", [1.05, 0.75])
def test_powerup_takes_the_last_entry_after_an_excursion(tmp_path, vexcursion):
    figures, _ = powerup(tmp_path, {"vexcursion": vexcursion})
    assert figures["t_clamp_us"] == pytest.approx(31.0, abs=0.1)


def test_powerup_counts_from_vin_not_from_zero(tmp_path):
    figures, _ = powerup(tmp_path, {"tsupply": "5u"})
    assert figures["t_clamp_us"] == pytest.approx(16.0, abs=0.05)


@pytest.mark.parametrize("vend", [1.02, 0.78])
def test_powerup_rail_outside_when_sleep_falls_reads_1000(tmp_path, vend):
    figures, _ = powerup(tmp_path, {"vend": vend})
    assert figures["t_clamp_us"] == 1000


def test_powerup_read_when_sleep_falls_not_at_the_end(tmp_path):
    figures, _ = powerup(tmp_path, {"tsleep": "27u"})
    assert figures["t_clamp_us"] == pytest.approx(20.0, abs=0.05)
    assert figures["vout_sleep_v"] == pytest.approx(0.9, abs=1e-4)


def test_powerup_without_a_rail_fails(tmp_path):
    figures, output = run_broken("powerup_measures.sp", tmp_path, [("VOUT VOUT 0 pwl", "VRAIL RAIL 0 pwl"),
                                                                    ("RVOUT VOUT 0 1k", "RRAIL RAIL 0 1k")])
    assert "t_clamp_us" not in figures
