"""Known-answer tests of doc/results.py, on a small run under tests/cases/results/ and on the project's decks."""
import importlib.util
import json
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "results"
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


@pytest.fixture
def run_folder(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    return tmp_path / "run"


def demo(folder):
    return results.Run(folder, "demo", CASES / "demo.toml")


def test_numbers():
    assert results.number(1.24123, "V") == "1.2412"
    assert results.number(45.81, "deg") == "45.8"
    assert results.number(0.7381, "us") == "0.738"
    assert results.number(147.2, "ns") == "147"
    assert results.number(1.12, "mV") == "1.12"
    assert results.number(0, "") == "0"
    assert results.number(0.500951, "") == "0.50095"
    with pytest.raises(results.ResultsError):
        results.number(float("nan"), "V")


def test_conditions_in_words():
    assert results.where("ss_cold iload=2e-05") == "ss_cold, 20 uA"
    assert results.where("tt iload=0.002") == "tt, 2 mA"
    assert results.where("tt ilow=0.0001 vos_ea=-0.0075 vos_over=0.0045") == \
        "tt, to 0.1 mA, amplifier -7.5 mV, detector +4.5 mV"
    assert results.where("ss_cold iload=0 clock_period=1.02e-07") == "ss_cold, 0 uA, 102 ns clock"
    assert results.where("ff_hot, 3sigma of 30 samples") == "ff_hot, 3 sigma of 30 samples"
    assert results.where("ss_cold iload=0, 3sigma of 30 samples") == "ss_cold, 0 uA, 3 sigma of 30 samples"
    assert results.where("ff_hot sample 27") == "ff_hot, sample 27"


@pytest.mark.parametrize("text", ["ff_hot iload=abc", "tt vgate=0.3", "", "3.0 iload=0", "tt, 3 samples",
                                  "tt sample"])
def test_garbled_conditions_fail(text):
    with pytest.raises(results.ResultsError):
        results.where(text)


def test_worst_is_signoffs_with_its_place(run_folder):
    run = demo(run_folder)
    assert run.worst("peak") == (1.2412, "tt ilow=0")
    assert run.worst("margin") == (45.81, "tt iload=0")


def test_worst_not_among_the_values_fails(run_folder):
    report = json.loads((run_folder / "demo" / "report.json").read_text())
    report["figures"]["spec.peak"] = 2.4824
    (run_folder / "demo" / "report.json").write_text(json.dumps(report))
    with pytest.raises(results.ResultsError):
        demo(run_folder).worst("peak")


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_row_shows_its_range_in_either_order(run_folder, order):
    values = run_folder / "demo" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    level = [line for line in lines if line.startswith("level,")]
    rest = [line for line in lines if not line.startswith("level,")]
    values.write_text("\n".join(rest + level[::order]) + "\n")
    line = results.row_line(demo(run_folder), "level", set(), {"level": "no-load level"})
    assert "| 1.1867 to 1.2147 V | ff_hot, 3 sigma of 30 samples |" in line
    assert "| 1.176 to 1.224 V |" in line


def test_status_from_the_report(run_folder):
    run = demo(run_folder)
    assert run.status("peak", set()) == "met"
    assert run.status("margin", set()) == "missed, pending"
    assert run.status("current", set()) == "missed (stretch)"


def test_row_without_label_fails(run_folder):
    with pytest.raises(results.ResultsError):
        results.row_line(demo(run_folder), "margin", set())


def test_missing_and_garbled_values_fail(run_folder):
    values = run_folder / "demo" / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\npeak,tt,one,V,schematic\n")
    with pytest.raises(results.ResultsError):
        demo(run_folder)
    values.write_text("name;figure\n")
    with pytest.raises(results.ResultsError):
        demo(run_folder)
    values.unlink()
    with pytest.raises(results.ResultsError):
        demo(run_folder)


def test_quiescent_current_by_block_adds_up(run_folder):
    lines = results.iq_table(run_folder, "demo")
    assert "| amplifier, with the bias that it sinks into annexrail_bias and the sense replica | 19.9 uA |" in lines
    assert lines[-1] == "| total, as the iq row reads it | 43.1 uA |"


def test_quiescent_parts_that_do_not_add_up_fail(run_folder):
    log = next((run_folder / "demo" / "spec" / "iq").glob("*/run.log"))
    log.write_text(log.read_text().replace("1.989200e+01", "3.978400e+01"))
    with pytest.raises(results.ResultsError):
        results.iq_table(run_folder, "demo")
    log.write_text("iq_ua = 43.1\n")
    with pytest.raises(results.ResultsError):
        results.iq_table(run_folder, "demo")


def test_tables_replace_only_between_their_markers():
    text = "before\n<!-- typed out by doc/results.py from the sign-off run: demo -->\nold\n<!-- end of demo -->\nafter\n"
    assert results.fill(text, {"demo": ["| a |"]}, "x") == text.replace("old", "| a |")
    with pytest.raises(results.ResultsError):
        results.fill(text, {}, "x")
    with pytest.raises(results.ResultsError):
        results.fill(text.replace("<!-- end of demo -->", ""), {"demo": []}, "x")


def test_sources_follow_the_decks():
    rows, benches, cells = results.read_config(ROOT / "signoff" / "annexrail.toml")
    assert results.source("iq", benches, cells) == "extracted"
    assert results.source("wake", benches, cells) == "extracted"
    assert results.source("ea_swing", benches, cells) == "extracted"
    partial = dict(benches, amplifier_only={"deck": str(CASES / "amplifier_only.sp")})
    assert results.source("amplifier_only", partial, cells) == "annexrail_ea extracted"
    assert results.source("thin_offset", benches, cells) == "schematic"
    assert results.source("model", benches, cells) == "model"
    with pytest.raises(results.ResultsError):
        results.source("nokit_bench", benches, cells)


def test_every_row_has_a_label():
    for config in ("annexrail.toml", "annexrail_crossings.toml"):
        rows, _, _ = results.read_config(ROOT / "signoff" / config)
        assert set(rows) <= set(results.LABELS), set(rows) - set(results.LABELS)


def test_missing_run_fails(tmp_path):
    assert results.main(["--build", str(tmp_path), "--check"]) == 2


def test_load_regulation_from_the_model_bench(run_folder):
    lines = results.regulation_table(run_folder, "demo")
    assert lines[2:] == ["| ff_hot | 1.20010 V | 1.19866 V | 1.44 mV |", "| tt | 1.19940 V | 1.19879 V | 0.61 mV |"]


def test_load_regulation_without_its_lines_fails(run_folder):
    (run_folder / "demo" / "spec" / "model" / "tt" / "command.log").write_text("dc_err_mv = 0.1\n")
    with pytest.raises(results.ResultsError):
        results.regulation_table(run_folder, "demo")


@pytest.mark.parametrize("order", [1, -1])
def test_three_sigma_ends_in_either_order(order):
    values = [("tt, 3sigma of 30 samples", 1.188, "V"), ("tt, 3sigma of 30 samples", 1.210, "V"),
              ("ff_hot, 3sigma of 30 samples", 1.2104, "V"), ("ff_hot, 3sigma of 30 samples", 1.1874, "V")][::order]
    assert sorted(results.corner_pairs(values)) == [("ff_hot", 1.1874, 1.2104), ("tt", 1.188, 1.210)]
    with pytest.raises(results.ResultsError):
        results.corner_pairs(values[:3])


def test_stretch_row_without_its_note_fails(run_folder):
    path = run_folder / "demo" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["notes"] = []
    path.write_text(json.dumps(report))
    with pytest.raises(results.ResultsError):
        demo(run_folder).status("current", set())


def test_cases_in_a_fixed_order_whatever_order_they_finished_in(run_folder):
    values = run_folder / "demo" / "spec" / "values.csv"
    first = demo(run_folder).values
    header, *lines = values.read_text().splitlines()
    values.write_text("\n".join([header] + lines[::-1]) + "\n")
    assert demo(run_folder).values == first
    assert [place for place, _, _ in first["margin"]] == ["tt iload=0", "ss_cold iload=2e-05"]


def test_faults_in_a_fixed_order(run_folder):
    run = demo(run_folder)
    items = [{"name": name, "status": "pass", "text": f"caught by spec:{name}; more"} for name in ("b_fault", "a_fault")]
    run.report["checks"]["faults"] = {"items": items}
    assert results.fault_table({"demo": run})[2:] == ["| a_fault | demo | yes: caught by spec:a_fault |",
                                                       "| b_fault | demo | yes: caught by spec:b_fault |"]
    run.report["checks"]["faults"]["items"] = items[::-1]
    assert results.fault_table({"demo": run})[2:][0].startswith("| a_fault |")
