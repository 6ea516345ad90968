#!/usr/bin/env python3
"""Model bench: block parameters at this corner, then the model against the transistor regulator."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402

# None of these loads sets a parameter (see extract.LOAD_LOW and extract.LOAD_REF).
COMPARE_LOADS = (0.1e-3, 0.3e-3, 0.7e-3, 1.5e-3, 2.0e-3)
MODEL_SOURCES = ("model/annexrail_model.sv", "model/tb/annexrail_model_dc_tb.sv")
ENTRY_SOURCES = ("model/annexrail_model.sv", "model/tb/annexrail_model_entry_tb.sv")

# Standby entry at the largest standby load, into the retention window
ENTRY_LOAD = 20e-6
WINDOW_LOW = 0.8
WINDOW_HIGH = 1.0
ACTIVE_LOW = 1.176
ACTIVE_HIGH = 1.224


def run_bench(folder, name, sources, arguments):
    """Compiles and runs one of the model's Icarus benches, and returns its output and exit status."""
    binary = pathlib.Path(folder) / name
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in sources],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True, timeout=300)
    (pathlib.Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.stdout + done.stderr, done.returncode


def run_model(folder, parameters, vin):
    """The model's DC output against load, as (load, vout) rows."""
    output, returncode = run_bench(folder, "annexrail_model_dc", MODEL_SOURCES,
                                   [f"+model_params={parameters}", f"+vin={vin}"])
    return parse_model_output(output, returncode)


def parse_model_output(output, returncode=0):
    if returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", output):
        raise extract.SimulationError("model run failed")
    rows = [(float(load), float(vout)) for load, vout in
            re.findall(rf"(?m)^load ({extract.NUMBER}) vout ({extract.NUMBER})$", output)]
    if not rows:
        raise extract.SimulationError("model printed no output")
    return rows


def parse_model_rail(output, returncode=0):
    """The model's rail after PASS_EN's fall, as (seconds since the fall, vout) rows."""
    if returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", output):
        raise extract.SimulationError("model entry run failed")
    lines = [line for line in output.splitlines() if line.startswith("rail")]
    rows = []
    for line in lines:
        match = re.fullmatch(rf"rail ({extract.NUMBER}) ({extract.NUMBER})", line)
        if not match:
            raise extract.SimulationError(f"model entry line unreadable: {line!r}")
        rows.append((float(match.group(1)), float(match.group(2))))
    if len(rows) < 2:
        raise extract.SimulationError("model entry printed fewer than two samples")
    return rows


def run_model_entry(folder, parameters, vin, load):
    output, returncode = run_bench(folder, "annexrail_model_entry", ENTRY_SOURCES,
                                   [f"+model_params={parameters}", f"+vin={vin}", f"+iload={load}"])
    return parse_model_rail(output, returncode)


class EntryMissed(extract.SimulationError):
    """The entry run ran, but its rail was not where the comparison needs it."""


def run_regulator_entry(folder, header, netlist, load):
    """The transistor rail from the entry deck, and the time at which PASS_EN fell."""
    output = extract.simulate(extract.prepare("entry.sp", folder, header, netlist, {"iload": load}))
    found = extract.figures(output, ("pass_fall", "rail_at_fall"))
    if not ACTIVE_LOW <= found["rail_at_fall"] <= ACTIVE_HIGH:
        raise EntryMissed(f"rail at {found['rail_at_fall']:.4f} V when PASS_EN fell, not in regulation")
    return extract.read_table(pathlib.Path(folder) / "entry_rail.txt"), found["pass_fall"]


def window_entry(rows, start, low=WINDOW_LOW, high=WINDOW_HIGH):
    """Time from START until the rail last enters [LOW, HIGH]; it must still be inside at the end."""
    after = [(time, vout) for time, vout in rows if time >= start]
    if len(after) < 2:
        raise extract.SimulationError("no rail samples after PASS_EN fell")
    if not low <= after[-1][1] <= high:
        raise EntryMissed(f"rail at {after[-1][1]:.4f} V at the end, outside the window")
    outside = [index for index, (_, vout) in enumerate(after) if not low <= vout <= high]
    if not outside:
        return 0.0
    (time_out, vout_out), (time_in, vout_in) = after[outside[-1]], after[outside[-1] + 1]
    edge = high if vout_out > high else low
    return time_out + (edge - vout_out) * (time_in - time_out) / (vout_in - vout_out) - start


def entry_difference_pct(model_time, transistor_time):
    if transistor_time <= 0 or model_time < 0:
        raise extract.SimulationError("entry times must be positive")
    return 100 * abs(model_time - transistor_time) / transistor_time


def run_regulator(folder, header, netlist):
    """The transistor regulator's DC output against load, as (load, vout) rows."""
    extract.simulate(extract.prepare("regulator.sp", folder, header, netlist))
    return extract.read_table(pathlib.Path(folder) / "regulator_sweep.txt")


def at_load(rows, load):
    matches = [vout for row_load, vout in rows if abs(row_load - load) < 1e-9]
    if len(matches) != 1:
        raise extract.SimulationError(f"no single output at {load * 1e3:g} mA")
    return matches[0]


def largest_difference(model_rows, transistor_rows, loads):
    """Largest |model - transistors| in mV over LOADS, and the load where it falls."""
    differences = [(abs(at_load(model_rows, load) - at_load(transistor_rows, load)) * 1e3, load) for load in loads]
    return max(differences)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist, vdd = extract.corner_environment()
        blocks = folder / "blocks"
        parameters = folder / "annexrail_model.params"
        extract.write_parameters(extract.extract(blocks, header, netlist, vdd), parameters)

        model_rows = run_model(folder, parameters, vdd)
        transistor_rows = run_regulator(folder, header, netlist)
        error_mv, worst_load = largest_difference(model_rows, transistor_rows, COMPARE_LOADS)
        vout_1ma = at_load(model_rows, 1e-3)
    except (KeyError, extract.SimulationError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # A rail that is out of regulation or out of the window spoils only the entry comparison, so the DC figures
    # still count and model_entry_pct reads 1000, which no row takes.
    try:
        model_entry = window_entry(run_model_entry(folder, parameters, vdd, ENTRY_LOAD), 0.0)
        transistor_rail, pass_fall = run_regulator_entry(folder, header, netlist, ENTRY_LOAD)
        transistor_entry = window_entry(transistor_rail, pass_fall)
        entry_pct = entry_difference_pct(model_entry, transistor_entry)
    except EntryMissed as error:
        print(f"model bench: {error}", file=sys.stderr)
        model_entry = transistor_entry = float("nan")
        entry_pct = 1000.0
    except (KeyError, extract.SimulationError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for load in COMPARE_LOADS:
        print(f"# {load * 1e3:4.1f} mA: model {at_load(model_rows, load):.5f} V, "
              f"transistors {at_load(transistor_rows, load):.5f} V")
    print(f"# largest difference at {worst_load * 1e3:g} mA")
    print(f"# standby entry at {ENTRY_LOAD * 1e6:g} uA: model {model_entry * 1e6:.3f} us, "
          f"transistors {transistor_entry * 1e6:.3f} us")
    print(f"dc_err_mv = {error_mv:.4f}")
    print(f"vout_1ma = {vout_1ma:.5f}")
    print(f"model_entry_pct = {entry_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
