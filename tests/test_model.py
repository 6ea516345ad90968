"""Known answers of the real-number model and of the model bench's measurements."""
import importlib.util
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


# Model in ACTIVE

def model_outputs(tmp_path, params, vin=1.8):
    return model_bench.run_model(tmp_path, CASES / params, vin)


def test_active_level_is_reference_and_offset_over_beta(tmp_path):
    rows = model_outputs(tmp_path, "model_ideal.params")
    assert len(rows) == 20
    for load, vout in rows:
        assert vout == pytest.approx((0.6 + 0.003) / 0.5, abs=1e-5), load


def test_dropout_limits_heavy_load_only(tmp_path):
    rows = model_outputs(tmp_path, "model_dropout.params", vin=1.3)
    assert model_bench.at_load(rows, 0.1e-3) == pytest.approx(1.2, abs=1e-5)
    current = 2e-3 + 0.8971 / 160e3 + 9e-6
    assert model_bench.at_load(rows, 2e-3) == pytest.approx(1.3 - 200 * current, abs=1e-3)


@pytest.mark.parametrize("params", ["model_missing.params", "model_garbled.params", "no_such.params"])
def test_bad_parameter_file_fails(tmp_path, params):
    with pytest.raises(extract.SimulationError):
        model_outputs(tmp_path, params)


# Comparison

def test_largest_difference_known_answer_in_either_order():
    loads = (0.1e-3, 2e-3)
    transistors = [(0.1e-3, 1.2000), (2e-3, 1.1990)]
    worst_first = [(0.1e-3, 1.2030), (2e-3, 1.1980)]
    worst_last = [(0.1e-3, 1.2010), (2e-3, 1.1950)]
    assert model_bench.largest_difference(worst_first, transistors, loads) == pytest.approx((3.0, 0.1e-3))
    assert model_bench.largest_difference(worst_last, transistors, loads) == pytest.approx((4.0, 2e-3))
    assert model_bench.largest_difference(transistors, worst_last, loads) == pytest.approx((4.0, 2e-3))


def test_missing_load_fails():
    with pytest.raises(extract.SimulationError):
        model_bench.largest_difference([(0.1e-3, 1.2)], [(0.1e-3, 1.2), (2e-3, 1.2)], (0.1e-3, 2e-3))


def test_model_output_garbled_or_failed():
    with pytest.raises(extract.SimulationError):
        model_bench.parse_model_output("load 1e-4 vout 1.2oops\n")
    with pytest.raises(extract.SimulationError):
        model_bench.parse_model_output("load 1e-4 vout 1.2\n", returncode=1)
    assert model_bench.parse_model_output("load 1.0e-4 vout 1.25\n") == [(1e-4, 1.25)]


# Parameter measurements

def test_crossing_rising_and_falling():
    rising = [(0.0, 0.0), (1.0, 1.0), (2.0, 3.0)]
    assert extract.crossing(rising, 2.0) == pytest.approx(1.5)
    falling = [(0.58, 5e-4), (0.59, 4e-4), (0.60, 1e-4)]
    assert extract.crossing(falling, 2.5e-4) == pytest.approx(0.595)
    with pytest.raises(extract.SimulationError):
        extract.crossing(rising, 5.0)


def test_square_law_recovers_k_and_vt():
    k, vt = 0.03, 0.87
    low, high = 0.95, 1.10
    found = extract.square_law(low, k * (low - vt) ** 2, high, k * (high - vt) ** 2)
    assert found == pytest.approx((k, vt), rel=1e-9)
    with pytest.raises(extract.SimulationError):
        extract.square_law(high, k * (high - vt) ** 2, low, k * (low - vt) ** 2)


def test_figures_missing_or_repeated():
    assert extract.figures("beta = 5.0e-01\nr_divider = 1.6e5\n", ("beta", "r_divider")) == \
        {"beta": 0.5, "r_divider": 1.6e5}
    with pytest.raises(extract.SimulationError):
        extract.figures("beta = 5.0e-01\n", ("beta", "r_divider"))
    with pytest.raises(extract.SimulationError):
        extract.figures("beta = 0.5\nbeta = 0.6\n", ("beta",))


def test_table_garbled_or_missing(tmp_path):
    with pytest.raises(extract.SimulationError):
        extract.read_table(CASES / "table_garbled.txt")
    with pytest.raises(OSError):
        extract.read_table(tmp_path / "absent.txt")


def test_parameter_file_needs_every_parameter(tmp_path):
    parameters = {name: 1.0 for name in extract.PARAMETERS}
    extract.write_parameters(parameters, tmp_path / "full.params")
    assert len((tmp_path / "full.params").read_text().splitlines()) == len(extract.PARAMETERS)
    del parameters["c_out"]
    with pytest.raises(extract.SimulationError):
        extract.write_parameters(parameters, tmp_path / "short.params")


def test_failing_deck_raises(tmp_path):
    deck = tmp_path / "deck_error.sp"
    deck.write_text((CASES / "deck_error.sp").read_text())
    with pytest.raises(extract.SimulationError):
        extract.simulate(deck)


def test_loads_compared_set_no_parameter():
    assert extract.LOAD_LOW not in model_bench.COMPARE_LOADS
    assert extract.LOAD_REF not in model_bench.COMPARE_LOADS
    assert all(not math.isclose(load, 1e-3) for load in model_bench.COMPARE_LOADS)


def test_missing_vector_raises(tmp_path):
    deck = tmp_path / "vector.sp"
    deck.write_text("* missing vector\nV1 A 0 1\nR1 A 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    with pytest.raises(extract.SimulationError):
        extract.simulate(deck)


# Standby entry in the model

def entry_rail(tmp_path, load, params="model_ideal.params", vin=1.8):
    return model_bench.run_model_entry(tmp_path, CASES / params, vin, load)


def expected_entry(load):
    """Entry time of model_ideal.params worked out on paper: gate step through c_comp, then load, bleed and divider."""
    capacitance = 200e-12 + 20e-12 + 4e-12
    rail = (0.6 + 0.003) / 0.5
    gate = 1.8 - 0.87 - math.sqrt((load + rail / 160e3 + 9e-6) / 0.03)
    rail += 4e-12 * (1.8 - gate) / capacitance
    rail -= (load + 2e-6 + rail / 160e3) * 100e-9 / capacitance
    return 100e-9 + (rail - 1.0) * capacitance / (load + 2e-6)


def test_entry_falls_through_load_and_bleed(tmp_path):
    rows = entry_rail(tmp_path, 20e-6)
    assert model_bench.window_entry(rows, 0.0) == pytest.approx(expected_entry(20e-6), rel=0.01)
    assert rows[-1][1] == pytest.approx(0.9 - 2000 * 20e-6, abs=1e-4)


def test_clamp_only_sources(tmp_path):
    rows = entry_rail(tmp_path, 0.0)
    assert min(vout for _, vout in rows) > 1.1
    with pytest.raises(extract.SimulationError):
        model_bench.window_entry(rows, 0.0)


def test_entry_bench_without_load_fails(tmp_path):
    output, returncode = model_bench.run_bench(tmp_path, "annexrail_model_entry", model_bench.ENTRY_SOURCES,
                                               [f"+model_params={CASES / 'model_ideal.params'}", "+vin=1.8"])
    with pytest.raises(extract.SimulationError):
        model_bench.parse_model_rail(output, returncode)


def test_model_rail_garbled_or_failed():
    assert model_bench.parse_model_rail("rail 0.0 1.2\nrail 5e-9 1.19\n") == [(0.0, 1.2), (5e-9, 1.19)]
    with pytest.raises(extract.SimulationError):
        model_bench.parse_model_rail("rail 0.0 1.2\nrail 5e-9 1.1x9\n")
    with pytest.raises(extract.SimulationError):
        model_bench.parse_model_rail("rail 0.0 1.2\nrail 5e-9 1.19\n", returncode=1)
    with pytest.raises(extract.SimulationError):
        model_bench.parse_model_rail("rail 0.0 1.2\n")


# Window entry

def ramp(start, level, slope, end, step=0.1e-6, stop=20e-6):
    """A rail at LEVEL until START, then moving at SLOPE (V/s) until it reaches END."""
    rows = []
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        vout = level + slope * max(time - start, 0.0)
        rows.append((time, max(vout, end) if slope < 0 else min(vout, end)))
    return rows


def test_window_entry_falling_and_rising():
    falling = ramp(1e-6, 1.2, -0.1e6, 0.85)
    assert model_bench.window_entry(falling, 1e-6) == pytest.approx(2e-6, rel=1e-6)
    rising = ramp(1e-6, 0.7, 0.05e6, 0.9)
    assert model_bench.window_entry(rising, 1e-6) == pytest.approx(2e-6, rel=1e-6)


def test_window_entry_takes_the_last_entry():
    rows = [(0.0, 1.2), (1e-6, 0.95), (2e-6, 1.05), (3e-6, 0.95), (4e-6, 0.9)]
    assert model_bench.window_entry(rows, 0.0) == pytest.approx(2.5e-6)
    assert model_bench.window_entry(rows, 0.5e-6) == pytest.approx(2.0e-6)


def test_window_entry_needs_the_rail_inside_at_the_end():
    with pytest.raises(extract.SimulationError):
        model_bench.window_entry(ramp(1e-6, 1.2, -0.1e6, 0.75), 1e-6)
    with pytest.raises(extract.SimulationError):
        model_bench.window_entry(ramp(1e-6, 1.2, -0.01e6, 0.85), 1e-6)
    with pytest.raises(extract.SimulationError):
        model_bench.window_entry(ramp(1e-6, 1.2, -0.1e6, 0.85), 30e-6)


def test_entry_difference_known_answer_in_either_order():
    assert model_bench.entry_difference_pct(2.0e-6, 2.5e-6) == pytest.approx(20.0)
    assert model_bench.entry_difference_pct(2.5e-6, 2.0e-6) == pytest.approx(25.0)
    with pytest.raises(extract.SimulationError):
        model_bench.entry_difference_pct(2.0e-6, 0.0)


def test_rail_left_outside_the_window_is_an_entry_miss():
    rows = [(0.0, 1.2), (1e-6, 1.1), (2e-6, 1.05)]
    with pytest.raises(model_bench.EntryMissed):
        model_bench.window_entry(rows, 0.0)
