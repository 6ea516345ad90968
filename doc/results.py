#!/usr/bin/env python3
"""Types the results tables of the README, the crossings note and the datasheet out of the sign-off run."""
import argparse
import csv
import difflib
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Configurations whose runs feed the tables, and the drawn cells' own
MAIN = "annexrail"
CROSSINGS = "annexrail_crossings"
CELLS = ["annexrail_ea", "annexrail_div"]

# Command benches, whose figures come from neither schematic nor layout
COMMAND_SOURCES = {"model": "model", "seq": "model and RTL (Icarus)", "flow": "flow"}

# Short names of the rows in the tables; a row of the configuration with no label stops the script, so that no
# new row is left out of the tables.
LABELS = {
    "function_tt": "error of VOUT from 1.2 V after power-up, wake and 1 mA (tt)",
    "function_all": "the same at every corner",
    "vout_1ma": "output at 1 mA, 3 sigma of 30 mismatch samples",
    "vout_1ma_12mv": "the same within 12 mV (stretch)",
    "ea_offset": "amplifier offset sigma",
    "phase_margin": "loop at 0.1 and 2 mA",
    "undershoot": "load step 0.1 to 2 mA in 1 us",
    "psrr_10k": "supply rejection at 10 kHz and 1 mA",
    "wake_time": "wake from retention, 0 and 20 uA",
    "wake_overshoot": "highest VOUT in the wake",
    "wake_inrush": "peak input current in the wake",
    "iq": "active, input less load, 0.1 and 2 mA (tt)",
    "standby_current": "standby, input less load, 27 C (stretch)",
    "retention": "rail in standby, 0 and 20 uA",
    "cout_mim": "output MIM capacitance (tt)",
    "model_match": "model against transistors at 0.1, 0.3, 0.7, 1.5 and 2 mA",
    "model_vout": "model output at 1 mA",
    "model_entry": "standby entry time at 20 uA, model against transistors",
    "seq_bench": "failed checks of the sequencer's bench around the model",
    "seq_reset": "outputs unknown after reset with X and Z inputs",
    "flow_route": "routing violations",
    "flow_setup": "worst setup slack, 5 % derate",
    "flow_hold": "worst hold slack, 5 % derate",
    "ready_time": "READY after the SLEEP edge, clock of 100 and 102 ns",
    "ready_undershoot": "load ramped to 2 mA from READY",
    "thin_offset": "stop comparator offset sigma (tt)",
    "wake_offset_time": "wake time, amplifier and stop comparator offsets at 3 sigma of their bars",
    "wake_offset_overshoot": "highest VOUT in the same runs",
    "ea_swing": "lowest gate voltage with 60 dB of gain",
    "light_load_high": "highest VOUT 0.5 to 5 us after READY",
    "light_load_low": "lowest VOUT in the same window",
    "handover": "last thin stop before THIN_EN falls",
    "handover_offsets": "the same with offsets at 3 sigma",
    "entry_low": "lowest VOUT in standby entry from 2 mA",
    "entry_high": "highest VOUT in the same runs",
    "retention_mismatch": "retention, 3 sigma of 30 samples",
    "phase_margin_light": "loop at 0 and 20 uA",
    "release_peak": "highest VOUT, 2 mA to 0.1 mA or to 0 in 1 us",
    "release_mismatch": "release to 0, 3 sigma of 30 samples (tt)",
    "release_settle": "from the release edge's end back inside 1.176 to 1.224 V for good",
    "release_offsets_settle": "the same with amplifier and detector offsets",
    "vout_noload_low": "lowest VOUT with no load, 3 sigma of 30 samples",
    "vout_noload_high": "highest VOUT with no load, 3 sigma of 30 samples",
    "vout_noload_drift": "no-load drift over the last 5 us, every sample",
    "idle_after_noload": "input less load at the end of the no-load run, every sample",
    "idle_after_release": "input less load at the end of the release",
    "idle_after_offsets": "the same with amplifier and detector offsets",
    "over_offset": "overshoot detector offset sigma (tt)",
    "release_offsets": "release peak, amplifier and detector offsets at 3 sigma of their bars",
    "release_offsets_low": "lowest VOUT 23 to 25 us after the release, the same runs",
    "release_offsets_high": "highest VOUT in the same window and runs",
    "light_load_offsets_high": "highest VOUT after READY with the wake offsets",
    "light_load_offsets_low": "lowest VOUT in the same runs",
    "steady_low": "lowest VOUT over the last 20 us at a constant 1 and 2 mA",
    "steady_high": "highest VOUT in the same window",
    "steady_idle": "input less load in the same window",
    "steady_mismatch_low": "lowest VOUT at a constant 1 mA, every one of 30 samples",
    "steady_mismatch_high": "highest VOUT in the same runs",
    "steady_mismatch_idle": "input less load in the same runs",
    "powerup_wake_time": "first wake, 100 us after VIN reaches 1.62 V",
    "powerup_overshoot": "highest VOUT in the first wake",
    "powerup_inrush": "peak input current in the first wake",
}

# Datasheet lines: parameter, conditions, rows (of the main run, or CELL:ROW of a cell's own run), and the
# columns filled: min and max over every corner and case, typ from tt.
ELECTRICAL = [
    ("Output voltage", "1 mA, 30 mismatch samples, mean -3 and +3 sigma", ["vout_1ma"], "min max"),
    ("Output error, whole circuit", "after power-up, the first wake-up and 1 mA", ["function_all"], "typ max"),
    ("Amplifier offset, sigma", "30 mismatch samples", ["ea_offset"], "typ"),
    ("Amplifier gain at 1 kHz", "amplifier alone, 8 pF on its output", ["annexrail_ea:ea_gain"], "min typ max"),
    ("Divider ratio FB/VOUT", "30 mismatch samples, mean -3 and +3 sigma", ["annexrail_div:div_ratio"], "min max"),
    ("Phase margin", "0.1 and 2 mA", ["phase_margin"], "min max"),
    ("Phase margin at light load", "0 and 20 uA", ["phase_margin_light"], "min max"),
    ("Undershoot", "load step 0.1 to 2 mA in 1 us. "
     "The undershoot figure is for steps from 0.1 mA. "
     "From no load the rail falls further, beyond 150 mV at the slow corner at 1.62 V and 85 C, "
     "so the load should be at least 0.1 mA before it steps to 2 mA.",
     ["undershoot"], "max"),
    ("Release peak", "2 mA to 0.1 mA or to 0 in 1 us", ["release_peak"], "min max"),
    ("Settling after a release", "back inside 1.176 to 1.224 V from the edge's end", ["release_settle"], "min max"),
    ("Output with no load", "30 mismatch samples, mean -3 and +3 sigma, lowest and highest over 2 us",
     ["vout_noload_low", "vout_noload_high"], "min max"),
    ("Supply current after a release", "input less load, last 2 us of the run", ["idle_after_release"], "min max"),
    ("Output at a constant load", "1 and 2 mA, lowest and highest over the last 20 us of 40 us",
     ["steady_low", "steady_high"], "min max"),
    ("Supply rejection", "10 kHz, 1 mA", ["psrr_10k"], "min"),
    ("Quiescent current", "active, input less load, 0.1 and 2 mA", ["iq"], "typ"),
    ("Standby current", "input less load, 27 C, 0 and 20 uA", ["standby_current"], "typ"),
    ("Retention level", "standby, 0 and 20 uA", ["retention"], "min max"),
    ("Retention level with mismatch", "30 samples, mean -3 and +3 sigma", ["retention_mismatch"], "min max"),
    ("Wake-up time to 1.164 V", "from the SLEEP edge, 0 and 20 uA", ["wake_time"], "min max"),
    ("Wake-up peak", "0 and 20 uA", ["wake_overshoot"], "min max"),
    ("Wake-up input current peak", "0 and 20 uA", ["wake_inrush"], "min max"),
    ("Wake-up time with offsets", "amplifier +-7.5 mV, stop comparator +-4.5 mV", ["wake_offset_time"], "min max"),
    ("Wake-up peak with offsets", "the same runs", ["wake_offset_overshoot"], "min max"),
    ("First wake-up after power-up", "SLEEP 100 us after VIN reaches 1.62 V, 1 us ramp, 20 uA, time to 1.164 V",
     ["powerup_wake_time"], "min max"),
    ("First wake-up peak", "the same runs", ["powerup_overshoot"], "min max"),
    ("READY after the SLEEP edge", "WAKE_CYCLES 6, clock 100 and 102 ns", ["ready_time"], "min max"),
    ("Rail fall at READY", "load ramped to 2 mA in 1 us from READY", ["ready_undershoot"], "min max"),
    ("Light-load rail after READY", "0.5 to 5 us after READY, 0 and 20 uA", ["light_load_low", "light_load_high"],
     "min max"),
    ("Hand-over margin", "last thin stop before THIN_EN falls", ["handover"], "min max"),
    ("Hand-over margin with offsets", "amplifier +-7.5 mV, stop comparator +-4.5 mV", ["handover_offsets"],
     "min max"),
    ("Stop comparator offset, sigma", "30 mismatch samples", ["thin_offset"], "typ"),
    ("Overshoot detector offset, sigma", "30 mismatch samples", ["over_offset"], "typ"),
    ("Rail during standby entry", "from 2 mA, load off over the drain", ["entry_low", "entry_high"], "min max"),
    ("On-chip output capacitance", "MIM array", ["cout_mim"], "typ"),
    ("Model output at 1 mA", "", ["model_vout"], "min max"),
    ("Model against transistors", "0.1, 0.3, 0.7, 1.5 and 2 mA", ["model_match"], "min max"),
    ("Sequencer setup slack", "slow and fast corners, 5 % derate, 10 MHz", ["flow_setup"], "min"),
    ("Sequencer hold slack", "the same", ["flow_hold"], "min"),
]

OFFSET_NAMES = {"vos_ea": "amplifier", "vos_thin": "stop", "vos_over": "detector"}


class ResultsError(Exception):
    pass


def number(value, unit):
    """A figure as the tables print it: volts to 0.1 mV, the rest to three significant digits."""
    if not math.isfinite(value):
        raise ResultsError(f"figure {value} is not a number")
    if value == 0:
        return "0"
    if unit == "V":
        return f"{value:.4f}"
    if unit == "":
        return f"{value:.5f}" if abs(value) < 1 else f"{value:g}"
    size = abs(value)
    decimals = 0 if size >= 100 else 1 if size >= 10 else 2 if size >= 1 else 3
    return f"{value:.{decimals}f}"


def current(amps):
    if amps == 0:
        return "0 uA"
    return f"{amps * 1e3:g} mA" if abs(amps) >= 1e-4 else f"{amps * 1e6:g} uA"


def corner_of(place):
    """The corner at the head of signoff's where text."""
    return place.split()[0].rstrip(",")


def where(text):
    """signoff's 'ss_cold iload=2e-05 vos_ea=-0.0075', 'ff_hot sample 27' or 'tt, 3sigma of 30 samples' in words."""
    head, *tails = text.split(", ")
    corner, *conditions = head.split() or [""]
    if not re.fullmatch(r"[a-z]+(_[a-z]+)*", corner):
        raise ResultsError(f"no corner in '{text}'")
    words = [corner]
    while conditions:
        pair = conditions.pop(0)
        if pair == "sample" and conditions and conditions[0].isdigit():
            words.append(f"sample {conditions.pop(0)}")
            continue
        name, _, value = pair.partition("=")
        try:
            figure = float(value)
        except ValueError:
            raise ResultsError(f"unreadable condition '{pair}' in '{text}'") from None
        if name == "iload":
            words.append(current(figure))
        elif name == "ilow":
            words.append(f"to {current(figure)}")
        elif name in OFFSET_NAMES:
            words.append(f"{OFFSET_NAMES[name]} {figure * 1e3:+g} mV")
        elif name == "clock_period":
            words.append(f"{figure * 1e9:g} ns clock")
        else:
            raise ResultsError(f"unknown condition '{name}' in '{text}'")
    for tail in tails:
        statistic = re.fullmatch(r"(3sigma|sigma|mean) of (\d+) samples", tail)
        if not statistic:
            raise ResultsError(f"unreadable statistic '{tail}' in '{text}'")
        words.append(f"{statistic.group(1).replace('3sigma', '3 sigma')} of {statistic.group(2)} samples")
    return ", ".join(words)


def read_config(path):
    """Rows of a configuration and its includes, by name, and its benches and cells."""
    config = tomllib.loads(path.read_text())
    includes = config.get("include", [])
    rows, benches, cells = {}, {}, {}
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(ROOT / include)
        rows.update(inner[0])
        benches.update(inner[1])
        cells.update(inner[2])
    for row in config.get("spec", []):
        rows[row["name"]] = dict(row, locked=path.name.endswith(".limits.toml"))
    for bench in config.get("bench", []):
        benches[bench["name"]] = bench
    for cell in config.get("cell", []):
        cells[cell["name"]] = cell
    return rows, benches, cells


def read_corners(path):
    """Corner names of a configuration and its includes, in the order that they are declared."""
    config = tomllib.loads(path.read_text())
    includes = config.get("include", [])
    corners = []
    for include in [includes] if isinstance(includes, str) else includes:
        corners += read_corners(ROOT / include)
    return corners + [corner["name"] for corner in config.get("corner", [])]


def place_key(place, corners):
    """Sort key of a where text: the corner's place in the configuration, then the case's conditions."""
    corner = corner_of(place)
    conditions = []
    for word in place.split(", ")[0].split()[1:]:
        name, _, value = word.partition("=")
        try:
            conditions.append(float(value if value else name))
        except ValueError:
            continue
    return (corners.index(corner) if corner in corners else len(corners), corner, conditions)


def deck_cells(deck, own):
    """Own cells that a deck simulates, through the copies of the top level that it includes."""
    found = set()
    text = deck.read_text()
    for include in re.findall(r"(?mi)^\.include\s+(\S+)", text):
        path = (deck.parent / include).resolve()
        if path.is_file() and path.suffix == ".spice":
            found |= deck_cells(path, own)
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found |= {word for word in words[1:] if word in own}
    if "annexrail" in found:
        found |= deck_cells(ROOT / "netlist/annexrail.spice", own)
    return found


def source(bench, benches, cells):
    """Which drawn cells a bench simulates extracted."""
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    entry = benches.get(bench)
    if entry is None or "deck" not in entry:
        raise ResultsError(f"bench {bench} is not in the configuration")
    used = deck_cells(ROOT / entry["deck"], set(cells) | {"annexrail"})
    drawn = sorted(name for name in used if "layout" in cells.get(name, {}))
    if not drawn:
        return "schematic"
    if all("layout" not in cell or name in used for name, cell in cells.items()):
        return "extracted"
    return ", ".join(drawn) + " extracted"


def read_values(path):
    """values.csv of a run: (where, value, unit) lists by row."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: unreadable value in {line}") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    if not values:
        raise ResultsError(f"{path} holds no figure")
    return values


def read_report(path):
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def spec_items(report):
    return {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}


class Run:
    """The figures of one configuration's run."""

    def __init__(self, build, name, config=None):
        folder = build / name
        self.name = name
        self.values = read_values(folder / "spec" / "values.csv")
        self.report = read_report(folder / "report.json")
        self.items = spec_items(self.report)
        config = config or ROOT / "signoff" / f"{name}.toml"
        self.rows, self.benches, self.cells = read_config(config)
        # signoff writes the cases of a row in the order that they finish, so they are put in a fixed order here
        corners = read_corners(config)
        for values in self.values.values():
            values.sort(key=lambda entry: (place_key(entry[0], corners), entry[1]))

    def row_values(self, row):
        if row not in self.values:
            raise ResultsError(f"row {row} has no figure in the run of {self.name}")
        return self.values[row]

    def worst(self, row):
        """signoff's worst figure of a row, and where it came from."""
        figure = self.report["figures"].get(f"spec.{row}")
        if figure is None:
            raise ResultsError(f"row {row} has no worst figure in the report of {self.name}")
        for place, value, _ in self.row_values(row):
            if math.isclose(value, figure, rel_tol=1e-6, abs_tol=1e-12):
                return value, place
        raise ResultsError(f"the worst figure {figure} of row {row} is not among its values")

    def status(self, row, pending):
        item = self.items.get(row)
        if item is None and self.rows[row].get("stretch"):
            # signoff judges a stretch row in a note of the spec check, not in an item
            notes = self.report["checks"].get("spec", {}).get("notes", [])
            found = [match.group(1) for note in notes for match in [re.match(rf"stretch row {row}, (met|missed) ", note)]
                     if match]
            if len(found) != 1:
                raise ResultsError(f"stretch row {row} has no verdict in the report of {self.name}")
            return "met (stretch)" if found[0] == "met" else "missed (stretch)"
        if item is None:
            raise ResultsError(f"row {row} has no item in the report of {self.name}")
        if item["status"] == "pass":
            return "met"
        if item["status"] != "fail":
            raise ResultsError(f"row {row} has the unknown status {item['status']}")
        return "missed, pending" if "pending" in item or f"{self.name}:spec:{row}" in pending else "missed"


def limit(row, unit):
    low, high = row.get("min"), row.get("max")
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def row_line(run, name, pending, labels=LABELS):
    row = run.rows[name]
    if name not in labels:
        raise ResultsError(f"row {name} has no label in doc/results.py")
    values = run.row_values(name)
    unit = values[0][2]
    worst, place = run.worst(name)
    if row.get("min") is not None and row.get("max") is not None:
        figures = [value for _, value, _ in values]
        shown = f"{number(min(figures), unit)} to {number(max(figures), unit)}"
    else:
        shown = number(worst, unit)
    shown = f"{shown} {unit}".rstrip()
    bench = row["figure"].split(".")[0]
    return (f"| {name}, {labels[name]} | {limit(row, unit)} | {shown} | {where(place)} | "
            f"{source(bench, run.benches, run.cells)} | {run.status(name, pending)} |")


def results_table(run, names, pending):
    lines = ["| Row | Limit | Worst | Where | Source | Status |", "|---|---|---|---|---|---|"]
    return lines + [row_line(run, name, pending) for name in names]


def read_pending(path):
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def cell_table(cells):
    lines = ["| Cell | DRC | LVS | Area | Own row | Worst | Where | Verdict |", "|---|---|---|---|---|---|---|---|"]
    for name, run in cells.items():
        checks = run.report["checks"]
        drc = "; ".join(item["text"] for item in checks["drc"]["items"])
        lvs = checks["lvs"]["items"][0]["text"]
        area = run.report["figures"].get(f"{name}.area_um2")
        if area is None:
            raise ResultsError(f"no area in the report of {name}")
        for row in run.rows:
            worst, place = run.worst(row)
            unit = run.row_values(row)[0][2]
            lines.append(f"| {name} | {drc} | {lvs} | {area:.0f} um2 | {row}, {limit(run.rows[row], unit)} | "
                         f"{number(worst, unit)} {unit}".rstrip() + f" | {where(place)} | {run.report['verdict']} |")
    return lines


def fault_table(runs):
    lines = ["| Fault | Configuration | Caught |", "|---|---|---|"]
    for name, run in runs.items():
        # in the order of their names, because the report lists them as they finish
        for item in sorted(run.report["checks"]["faults"]["items"], key=lambda item: item["name"]):
            caught = "yes" if item["status"] == "pass" else "no"
            lines.append(f"| {item['name']} | {name} | {caught}: {item['text'].split(';')[0]} |")
    return lines


def run_log_figures(path):
    """'name = number' lines of an ngspice log."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", path.read_text()):
        figures[name.lower()] = float(value)
    return figures


IQ_PARTS = [
    ("amplifier, with the bias that it sinks into annexrail_bias and the sense replica", "iq_amplifier_ua"),
    ("pass block: active bleed, overshoot detector, preset and sense replicas", "iq_pass_ua"),
    ("divider", "iq_divider_ua"),
    ("retention clamp, its trim loop and bleed", "iq_clamp_ua"),
    ("thin segment and stop comparator, off", "iq_wake_ua"),
    ("Miller network switches", "iq_miller_ua"),
    ("bias block, from VIN (IBIAS feeds it)", "iq_bias_ua"),
]


def iq_table(build, name=MAIN):
    logs = sorted((build / name / "spec" / "iq").glob("tt_iload_0.0001*/run.log"))
    if len(logs) != 1:
        raise ResultsError(f"expected one iq run at tt and 0.1 mA, found {len(logs)}")
    figures = run_log_figures(logs[0])
    lines = ["| Part | Current |", "|---|---|"]
    total = 0.0
    for label, part in IQ_PARTS:
        if part not in figures:
            raise ResultsError(f"{logs[0]} has no {part}")
        total += figures[part]
        lines.append(f"| {label} | {number(figures[part], 'uA')} uA |")
    if "iq_ua" not in figures:
        raise ResultsError(f"{logs[0]} has no iq_ua")
    if abs(total - figures["iq_ua"]) > 0.05:
        raise ResultsError(f"the parts add up to {total:.3f} uA, the iq row reads {figures['iq_ua']:.3f} uA")
    lines.append(f"| total, as the iq row reads it | {number(figures['iq_ua'], 'uA')} uA |")
    return lines


def electrical_table(run, cells):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for parameter, conditions, rows, columns in ELECTRICAL:
        values, benches = [], []
        for key in rows:
            owner, _, row = key.rpartition(":")
            source_run = cells[owner] if owner else run
            values += source_run.row_values(row)
            bench = source_run.rows[row]["figure"].split(".")[0]
            label = "cell" if owner else source(bench, source_run.benches, source_run.cells)
            benches.append((label, bench))
        unit = values[0][2]
        figures = [value for _, value, _ in values]
        typical = []
        for place, value, _ in values:
            if corner_of(place) == "tt" and number(value, unit) not in typical:
                typical.append(number(value, unit))
        cells_out = {
            "min": number(min(figures), unit) if "min" in columns else "",
            "typ": ", ".join(typical) if "typ" in columns else "",
            "max": number(max(figures), unit) if "max" in columns else "",
        }
        label = benches[0][0]
        names = ", ".join(dict.fromkeys(bench for _, bench in benches))
        lines.append(f"| {parameter} | {conditions} | {cells_out['min']} | {cells_out['typ']} | {cells_out['max']} | "
                     f"{unit} | {label} ({names}) |")
    return lines


def corner_pairs(values):
    """The low and high ends of a 3 sigma row at each corner, as (corner, low, high)."""
    ends = {}
    for place, value, _ in values:
        ends.setdefault(corner_of(place), []).append(value)
    if any(len(pair) != 2 for pair in ends.values()):
        raise ResultsError("a 3 sigma row needs two values at each corner")
    return [(corner, min(pair), max(pair)) for corner, pair in ends.items()]


def budget_table(run, divider_run):
    """The error budget at VOUT against the 24 mV allowance, from the offset, divider and output rows."""
    allowance = 24.0
    gain = 2.0
    sigma = [value for place, value, _ in run.row_values("ea_offset") if place.startswith("tt")]
    if len(sigma) != 1:
        raise ResultsError("ea_offset needs one sigma at tt")
    amplifier = 3 * sigma[0] * gain
    divider, divider_corner = max(((high - low) / (high + low) * 1200.0, corner)
                                  for corner, low, high in corner_pairs(divider_run.row_values("div_ratio")))
    output = corner_pairs(run.row_values("vout_1ma"))
    systematic = {corner: ((low + high) / 2 - 1.2) * 1e3 for corner, low, high in output}
    spread = {corner: (high - low) / 2 * 1e3 for corner, low, high in output}
    worst_systematic = max(systematic, key=lambda corner: abs(systematic[corner]))
    worst_spread = max(spread, key=spread.get)
    total = math.hypot(amplifier, divider) + abs(systematic[worst_systematic])
    furthest = max(((abs(value - 1.2), value, corner) for corner, low, high in output for value in (low, high)))

    def share(millivolts):
        return f"{millivolts / allowance * 100:.1f} %"

    def listed(figures):
        return ", ".join(f"{corner} {value:+.2f} mV" for corner, value in figures.items())

    return [
        "| Contribution | How it is obtained | At VOUT (3 sigma or worst) | Share of 24 mV |",
        "|---|---|---|---|",
        f"| Amplifier offset | 3 x {sigma[0]:.2f} mV (ea_offset, tt, 30 samples) x VOUT/FB of 2 | "
        f"{amplifier:.2f} mV | {share(amplifier)} |",
        f"| Divider matching | 3 sigma of FB/VOUT over its mean (div_ratio of the divider alone, 30 samples, worst at "
        f"{divider_corner}) times 1.2 V | {divider:.2f} mV | {share(divider)} |",
        f"| Systematic error | mean of the 30 samples of vout_1ma less 1.200 V: {listed(systematic)} | "
        f"{abs(systematic[worst_systematic]):.2f} mV | {share(abs(systematic[worst_systematic]))} |",
        f"| Sum | random parts added as root of squares, systematic added in full | {total:.2f} mV | "
        f"{share(total)} |",
        f"| Measured | vout_1ma, 3 sigma about the mean, worst at {worst_spread}; furthest from 1.200 V: "
        f"{furthest[1]:.4f} V at {furthest[2]} | {spread[worst_spread]:.2f} mV | {share(spread[worst_spread])} |",
    ]


def regulation_table(build, name=MAIN):
    """Load regulation of the transistors, 0.1 to 2 mA, from the model bench's comparison lines."""
    logs = sorted((build / name / "spec" / "model").glob("*/command.log"))
    if not logs:
        raise ResultsError("no run of the model bench")
    lines = ["| Corner | VOUT at 0.1 mA | VOUT at 2 mA | Load regulation |", "|---|---|---|---|"]
    pattern = r"(?m)^# +{load} mA: model [-\d.]+ V, transistors ([-\d.]+) V$"
    for log in logs:
        text = log.read_text()
        light = re.findall(pattern.format(load=r"0\.1"), text)
        heavy = re.findall(pattern.format(load=r"2\.0"), text)
        if len(light) != 1 or len(heavy) != 1:
            raise ResultsError(f"{log} has no transistor figures at 0.1 and 2 mA")
        low, high = float(light[0]), float(heavy[0])
        lines.append(f"| {log.parent.name} | {low:.5f} V | {high:.5f} V | {(low - high) * 1e3:.2f} mV |")
    return lines


def tables(build):
    """Every typed table, by its marker name."""
    pending = read_pending(ROOT / "signoff" / "pending")
    run = Run(build, MAIN)
    groups = {"binding": [], "project": [], "model": []}
    for name, row in run.rows.items():
        bench = row["figure"].split(".")[0]
        group = "model" if bench in COMMAND_SOURCES else "binding" if row["locked"] else "project"
        groups[group].append(name)
    crossings = Run(build, CROSSINGS)
    cells = {name: Run(build, name) for name in CELLS}
    return {
        "results-binding": results_table(run, groups["binding"], pending),
        "results-project": results_table(run, groups["project"], pending),
        "results-model": results_table(run, groups["model"], pending),
        "results-crossings": results_table(crossings, list(crossings.rows), pending),
        "results-cells": cell_table(cells),
        "results-faults": fault_table({MAIN: run, **cells}),
        "results-iq": iq_table(build),
        "electrical": electrical_table(run, cells),
        "error-budget": budget_table(run, cells["annexrail_div"]),
        "load-regulation": regulation_table(build),
    }


BEGIN = "<!-- typed out by doc/results.py from the sign-off run: {name} -->"
END = "<!-- end of {name} -->"


def fill(text, typed, path):
    """The text with each marked table replaced; every marker must have its table."""
    for name in re.findall(r"<!-- typed out by doc/results\.py from the sign-off run: (\S+) -->", text):
        if name not in typed:
            raise ResultsError(f"{path}: no table is typed out under the name {name}")
        begin, end = BEGIN.format(name=name), END.format(name=name)
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(end) < text.index(begin):
            raise ResultsError(f"{path}: markers of {name} are not one pair")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = head + begin + "\n" + "\n".join(typed[name]) + "\n" + end + tail
    return text


FILES = ["README.md", "doc/datasheet.md", "doc/notes/crossings.md"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--check", action="store_true", help="compare the committed tables with the run")
    arguments = parser.parse_args(argv)
    try:
        typed = tables(arguments.build)
        differ = False
        for name in FILES:
            path = ROOT / name
            old = path.read_text()
            new = fill(old, typed, name)
            if new == old:
                continue
            if arguments.check:
                differ = True
                sys.stdout.writelines(difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                                           f"{name} (committed)", f"{name} (this run)"))
            else:
                path.write_text(new)
    except (ResultsError, KeyError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 2
    if differ:
        print("results: the committed tables differ from the run; `python3 doc/results.py` types them out again",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
