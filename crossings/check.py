#!/usr/bin/env python3
"""Checks that every bench of the crossing sweep ran at every corner and left each figure it owes."""
import argparse
import csv
import math
import pathlib
import re
import sys

# Figures each bench owes at one corner, as rows of values.csv: one per load, two per load for a 3 sigma row
# (its low and high ends), one for a sigma row.
EXPECTED = {
    "iq": {"iq": 2},
    "dc_1ma": {"vout_1ma": 2, "vout_1ma_12mv": 2, "ea_offset": 1},
    "loop": {"phase_margin": 2},
    "wake": {"wake_time": 2, "wake_overshoot": 2, "wake_inrush": 2, "light_load_high": 2, "light_load_low": 2,
             "handover": 2},
    "retention": {"retention": 2, "standby_current": 2, "retention_mismatch": 4},
    "thin_offset": {"thin_offset": 1},
    "dc_steady": {"steady_low": 2, "steady_high": 2, "steady_idle": 2},
    "psrr": {"psrr_10k": 1},
}

ROW_LINE = re.compile(r"^row \S+, (met|missed|not measured)")


def corner_of(where):
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def check_run(folder, bench, corner):
    """Problems of one bench at one corner, and its row lines."""
    name = f"{bench}_{corner}"
    problems = []
    status_file = folder / f"{name}.status"
    log_file = folder / f"{name}.log"
    values_file = folder / name / "spec" / "values.csv"

    if not status_file.is_file():
        problems.append(f"{bench} at {corner}: no exit status, the run did not finish")
    else:
        status = status_file.read_text().strip()
        if status != "0":
            problems.append(f"{bench} at {corner}: signoff sim exited with status {status or 'none'}, see {log_file}")

    rows = []
    if log_file.is_file():
        for line in log_file.read_text().splitlines():
            match = ROW_LINE.match(line)
            if match:
                rows.append(line)
                if match.group(1) == "not measured":
                    problems.append(f"{bench} at {corner}: {line}")
    else:
        problems.append(f"{bench} at {corner}: no log")

    counts = dict.fromkeys(EXPECTED[bench], 0)
    if not values_file.is_file():
        problems.append(f"{bench} at {corner}: no {values_file}")
    else:
        with values_file.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                problems.append(f"{bench} at {corner}: {values_file} has no row, where and value columns")
                reader = []
            for entry in reader:
                row, where, value = entry.get("row"), entry.get("where") or "", entry.get("value")
                try:
                    number = float(value)
                except (TypeError, ValueError):
                    number = math.nan
                if not math.isfinite(number):
                    problems.append(f"{bench} at {corner}: {row} at {where} reads {value!r}, not a number")
                    continue
                if row in counts and corner_of(where) == corner:
                    counts[row] += 1

    for row, expected in EXPECTED[bench].items():
        if counts[row] != expected:
            problems.append(f"{bench} at {corner}: {row} has {counts[row]} of {expected} figures")
    return problems, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--corners", required=True, help="corners, with spaces between them")
    parser.add_argument("--benches", required=True, help="benches, with spaces between them")
    arguments = parser.parse_args()

    corners = arguments.corners.split()
    benches = arguments.benches.split()
    unknown = [bench for bench in benches if bench not in EXPECTED]
    if unknown:
        print(f"check.py: no figures are known for {' '.join(unknown)}", file=sys.stderr)
        return 2
    if not corners or not benches:
        print("check.py: no corner or no bench given", file=sys.stderr)
        return 2

    problems, rows = [], []
    for corner in corners:
        for bench in benches:
            run_problems, run_rows = check_run(arguments.folder, bench, corner)
            problems += run_problems
            rows += run_rows

    for line in sorted(rows):
        print(line)
    expected = sum(sum(EXPECTED[bench].values()) for bench in benches) * len(corners)
    if problems:
        for problem in problems:
            print(f"crossings: {problem}", file=sys.stderr)
        print(f"crossings: FAIL, {len(problems)} problems in {len(benches) * len(corners)} runs", file=sys.stderr)
        return 1
    print(f"crossings: {len(benches) * len(corners)} runs, all {expected} figures present")
    return 0


if __name__ == "__main__":
    sys.exit(main())
