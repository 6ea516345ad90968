"""Known-answer runs of benches/include/swing_measures.spice."""
import pytest

from test_measures import run

# gain 6000 sech^2 falls to 1000 where cosh = sqrt(6), so G = 0.9 - 0.6 tanh(1.5447) = 0.3523 V
EDGE_FULL_GAIN = 0.3523
# a third of the gain: cosh = sqrt(2), G = 0.9 - 0.6 tanh(0.8814) = 0.4757 V
EDGE_THIRD_GAIN = 0.4757


@pytest.mark.parametrize("sign", [1, -1])
def test_swing_low_edge_known(tmp_path, sign):
    figures, _ = run("swing_measures.sp", tmp_path, {"sign": sign})
    assert figures["swing_low_v"] == pytest.approx(EDGE_FULL_GAIN, abs=0.003)
    assert figures["gain_peak"] == pytest.approx(6000, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_swing_follows_gain(tmp_path, sign):
    figures, _ = run("swing_measures.sp", tmp_path, {"a": 3333.3, "sign": sign})
    assert figures["swing_low_v"] == pytest.approx(EDGE_THIRD_GAIN, abs=0.003)
    assert figures["gain_peak"] == pytest.approx(2000, rel=0.02)


@pytest.mark.parametrize("sign, fbjump", [(1, 0.59981), (-1, 0.60018)])
def test_swing_ignores_one_point_jump_below_edge(tmp_path, sign, fbjump):
    figures, output = run("swing_measures.sp", tmp_path, {"sign": sign, "jump": 0.3, "fbjump": fbjump})
    assert figures["swing_low_v"] == pytest.approx(EDGE_FULL_GAIN, abs=0.003)
    assert figures["gain_peak"] == pytest.approx(6000, rel=0.02)


def test_swing_one_point_jump_reaches_the_gain(tmp_path):
    # the jump alone must make a point above 1000, or the test above proves nothing
    figures, _ = run("swing_measures.sp", tmp_path, {"a": 1000, "jump": 0.3, "fbjump": 0.59981})
    assert figures["gain_peak"] > 5000


def test_swing_below_60db_fails(tmp_path):
    figures, output = run("swing_measures.sp", tmp_path, {"a": 1000})
    assert "swing_low_v" not in figures
    assert "failed" in output


def test_swing_without_low_edge_fails(tmp_path):
    figures, output = run("swing_measures_linear.sp", tmp_path)
    assert "swing_low_v" not in figures
    assert "failed" in output
