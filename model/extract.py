#!/usr/bin/env python3
"""Block simulations at one corner that give the real-number model its parameters."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

DECKS = pathlib.Path(__file__).resolve().parent / "decks"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Loads that set parameters. The model bench compares at other loads only.
LOAD_LOW = 0.2e-3
LOAD_REF = 1.0e-3
RAIL = 1.2
REFERENCE = 0.6

PARAMETERS = (
    "beta", "beta_stop", "r_divider", "ea_offset", "ea_gate_ref", "ea_gain", "ea_gm", "c_comp",
    "pass_k", "pass_vt", "pass_ron", "i_bleed", "clamp_level", "clamp_slope", "standby_draw", "thin_current",
    "thin_stop_offset", "c_out",
)


class SimulationError(RuntimeError):
    pass


# Decks and runs

def prepare(deck, folder, header, netlist, params=None):
    """Writes DECK into FOLDER with the corner's header and the cells after its title line."""
    source = DECKS / deck
    lines = source.read_text().splitlines()
    body = "\n".join(lines[1:])
    for name, value in (params or {}).items():
        body, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value:.9g}", body)
        if count != 1:
            raise SimulationError(f"{deck}: no .param {name} to set")
    body = re.sub(r"(?m)^\.include (\S+)$",
                  lambda match: f".include {(source.parent / match.group(1)).resolve()}", body)
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    path = pathlib.Path(folder) / deck
    path.write_text(text)
    return path


def simulate(path, timeout=600):
    """Runs a deck in ngspice on one thread and returns its output; any error is fatal."""
    folder = path.parent
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    output = done.stdout + done.stderr
    (folder / f"{path.stem}.log").write_text(output)
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "is not available" in line]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{path.name}: ngspice failed: {(errors or ['exit status %d' % done.returncode])[0]}")
    return output


def figures(output, names):
    """The named figures that a run printed as 'name = number'; a missing or repeated one is an error."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", output):
        name = name.lower()
        if name in names:
            if name in found:
                raise SimulationError(f"{name} printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return found


def read_table(path):
    """Rows of x and y from a two-column wrdata file."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise SimulationError(f"{path}: line {number} unreadable: {line!r}")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 2:
        raise SimulationError(f"{path}: fewer than two rows")
    return rows


# Measurements on tables

def crossing(rows, level):
    """The first x where y crosses LEVEL, linearly interpolated, in either direction."""
    for (x0, y0), (x1, y1) in zip(rows, rows[1:]):
        if y0 == level:
            return x0
        if (y0 - level) * (y1 - level) < 0:
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    raise SimulationError(f"no crossing of {level:g}")


def square_law(overdrive_low, current_low, overdrive_high, current_high):
    """K and VT of I = K (VSG - VT)^2 through two points."""
    if current_low <= 0 or current_high <= current_low or overdrive_high <= overdrive_low:
        raise SimulationError("square law needs two rising points")
    root_k = (math.sqrt(current_high) - math.sqrt(current_low)) / (overdrive_high - overdrive_low)
    return root_k ** 2, overdrive_low - math.sqrt(current_low) / root_k


# Parameter runs

def extract(folder, header, netlist, vdd):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def run(deck, names, params=None):
        return figures(simulate(prepare(deck, folder, header, netlist, params)), names)

    result = run("divider.sp", ("beta", "beta_stop", "r_divider"))

    # Pass device: gate voltages for the load points, square law through them
    passed = run("pass.sp", ("i_bleed", "i_full"))
    result["i_bleed"] = passed["i_bleed"]
    sweep = [(gate, current + passed["i_bleed"]) for gate, current in read_table(folder / "pass_sweep.txt")]

    def pass_current(load):
        return load + RAIL / result["r_divider"] + result["i_bleed"]

    gate_low_load = crossing(sweep, pass_current(LOAD_LOW))
    gate_ref = crossing(sweep, pass_current(LOAD_REF))
    result["pass_k"], result["pass_vt"] = square_law(vdd - gate_low_load, pass_current(LOAD_LOW),
                                                     vdd - gate_ref, pass_current(LOAD_REF))
    full = passed["i_full"] + passed["i_bleed"]
    if full <= 0:
        raise SimulationError("pass device carries no current at full drive")
    result["pass_ron"] = 0.2 / full

    # Amplifier: error at FB at the two gate levels
    amplifier = run("amplifier.sp", ("gate_at_low", "error_at_low", "gate_at_high", "error_at_high"),
                    {"gate_low": gate_ref, "gate_high": gate_low_load})
    # The amplifier's bias follows the pass current, so its systematic offset moves with the gate too and the
    # error may fall as the gate rises. Either sign is a slope; none at all is a broken deck.
    rise = amplifier["error_at_high"] - amplifier["error_at_low"]
    if rise == 0:
        raise SimulationError("amplifier error does not move with its gate")
    result["ea_gate_ref"] = amplifier["gate_at_low"]
    result["ea_offset"] = amplifier["error_at_low"]
    result["ea_gain"] = (amplifier["gate_at_high"] - amplifier["gate_at_low"]) / rise

    transconductance = run("transconductance.sp", ("ea_gm",),
                           {"gate_ref": result["ea_gate_ref"], "fb_balance": REFERENCE + result["ea_offset"]})
    if transconductance["ea_gm"] <= 0:
        raise SimulationError("amplifier transconductance is not positive")
    result["ea_gm"] = transconductance["ea_gm"]

    result.update(run("capacitors.sp", ("c_comp", "c_out")))
    result.update(run("clamp.sp", ("clamp_level", "clamp_slope")))
    result.update(run("standby_draw.sp", ("standby_draw",)))
    if result["standby_draw"] <= 0:
        raise SimulationError("the rail draws no current in standby")

    # Thin segment: firing current, and the stop where it falls to half
    thin = run("thin.sp", ("thin_current",))
    result["thin_current"] = thin["thin_current"]
    stop = read_table(folder / "thin_stop.txt")
    result["thin_stop_offset"] = crossing(stop, thin["thin_current"] / 2) - REFERENCE

    return {name: result[name] for name in PARAMETERS}


def write_parameters(parameters, path):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise SimulationError(f"missing parameters: {', '.join(missing)}")
    lines = [f"{name} {parameters[name]:.9e}" for name in PARAMETERS]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def corner_environment():
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder for the block decks")
    parser.add_argument("parameters", help="parameter file to write")
    args = parser.parse_args()
    try:
        header, netlist, vdd = corner_environment()
        parameters = extract(args.folder, header, netlist, vdd)
        write_parameters(parameters, args.parameters)
    except (SimulationError, OSError, subprocess.TimeoutExpired) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    for name in PARAMETERS:
        print(f"  {name:18s} {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
