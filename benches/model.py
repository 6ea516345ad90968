#!/usr/bin/env python3
"""Model bench: block parameters at this corner, then the model and the transistor regulator against load."""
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


def run_model(folder, parameters, vin):
    """The model's DC output against load, as (load, vout) rows."""
    binary = pathlib.Path(folder) / "annexrail_model_dc"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in MODEL_SOURCES],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}", f"+vin={vin}"],
                          capture_output=True, text=True, timeout=300)
    (pathlib.Path(folder) / "annexrail_model_dc.log").write_text(done.stdout + done.stderr)
    return parse_model_output(done.stdout + done.stderr, done.returncode)


def parse_model_output(output, returncode=0):
    if returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", output):
        raise extract.SimulationError("model run failed")
    rows = [(float(load), float(vout)) for load, vout in
            re.findall(rf"(?m)^load ({extract.NUMBER}) vout ({extract.NUMBER})$", output)]
    if not rows:
        raise extract.SimulationError("model printed no output")
    return rows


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

    for load in COMPARE_LOADS:
        print(f"# {load * 1e3:4.1f} mA: model {at_load(model_rows, load):.5f} V, "
              f"transistors {at_load(transistor_rows, load):.5f} V")
    print(f"# largest difference at {worst_load * 1e3:g} mA")
    print(f"dc_err_mv = {error_mv:.4f}")
    print(f"vout_1ma = {vout_1ma:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
