"""Known-answer runs of the light-load window in benches/include/light_load_measures.spice."""
import pytest

from test_measures import CASES, run as run_case

# limits of the light_load rows
LOW_LIMIT = 1.176
HIGH_LIMIT = 1.224


def run(tmp_path, params=None):
    return run_case("light_load_measures.sp", tmp_path, params)


def run_edited(tmp_path, old, new):
    """Runs the case with one line of its text replaced, for inputs that are missing."""
    text = (CASES / "light_load_measures.sp").read_text()
    assert text.count(old) == 1
    edited = tmp_path / "source" / "light_load_edited.sp"
    edited.parent.mkdir()
    edited.write_text(text.replace(old, new).replace("../../benches", str(CASES.parent.parent / "benches")))
    return run_case(str(edited), tmp_path)


def assert_both_rows_fail(figures):
    assert not LOW_LIMIT <= figures.get("light_high", 0) <= HIGH_LIMIT
    assert not LOW_LIMIT <= figures.get("light_low", 9) <= HIGH_LIMIT


def test_light_load_known_answer(tmp_path):
    figures, output = run(tmp_path)
    assert figures["light_high"] == pytest.approx(1.23, abs=1e-4)
    assert figures["light_low"] == pytest.approx(1.17, abs=1e-4)
    assert "singular matrix" not in output.lower()


def test_light_load_extremes_in_either_order(tmp_path):
    swapped = {"vhigh_first": 1.23, "vhigh_second": 1.215, "vlow_first": 1.17, "vlow_second": 1.19}
    figures, _ = run(tmp_path, swapped)
    assert figures["light_high"] == pytest.approx(1.23, abs=1e-4)
    assert figures["light_low"] == pytest.approx(1.17, abs=1e-4)


def test_light_load_window_follows_ready(tmp_path):
    figures, _ = run(tmp_path, {"tready": "2.5u"})
    assert figures["light_high"] == pytest.approx(1.23, abs=1e-4)
    assert figures["light_low"] == pytest.approx(1.17, abs=1e-4)


# A timer at twice the speed opens the window 0.25 us after READY, and one at half the speed
# closes it 10 us after, so each takes the 1.26 and 1.14 V bumps on its side.
@pytest.mark.parametrize("name, inside, outside", [("tearly", "0.55u", "0.4u"), ("tlate", "4.85u", "5.1u")])
def test_light_load_window_edges(tmp_path, name, inside, outside):
    figures, _ = run(tmp_path, {name: inside})
    assert figures["light_high"] == pytest.approx(1.26, abs=1e-4)
    assert figures["light_low"] == pytest.approx(1.14, abs=1e-4)

    figures, _ = run(tmp_path, {name: outside})
    assert figures["light_high"] == pytest.approx(1.23, abs=1e-4)
    assert figures["light_low"] == pytest.approx(1.17, abs=1e-4)


def test_light_load_without_ready_rise_fails(tmp_path):
    figures, _ = run(tmp_path, {"tready": "20u"})
    assert figures["light_high"] == 0
    assert figures["light_low"] == 9
    assert_both_rows_fail(figures)


def test_light_load_with_ready_short_of_half_vdd_fails(tmp_path):
    figures, _ = run(tmp_path, {"vready": 0.85})
    assert_both_rows_fail(figures)


def test_light_load_with_ready_high_from_the_start_fails(tmp_path):
    figures, _ = run(tmp_path, {"vready_start": 1.8})
    assert_both_rows_fail(figures)


def test_light_load_without_ready_node_fails(tmp_path):
    figures, _ = run_edited(tmp_path, "VREADY READY 0", "VREADY READYX 0")
    assert_both_rows_fail(figures)


def test_light_load_with_rail_unconnected_fails(tmp_path):
    figures, _ = run_edited(tmp_path, "VOUT VOUT 0 pwl", "VOUT VOUTX 0 pwl")
    assert_both_rows_fail(figures)
