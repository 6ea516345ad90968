#!/usr/bin/env python3
"""Estimates the area of undrawn cells from their devices, scaled by what the drawn cells took.

Transistors and passives get separate scale factors, solved from two drawn cells.
"""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Footprint rules: a transistor's gate plus 0.5 um of diffusion on each side, a capacitor's plate plus 0.5 um
# all round, a resistor's body plus 1 um heads at each end.
DIFFUSION = 0.5
PLATE_MARGIN = 0.5
HEAD = 1.0


class NetlistError(ValueError):
    pass


def parameters(tokens):
    found = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            try:
                found[key.lower()] = float(value)
            except ValueError:
                raise NetlistError(f"unreadable value in {token!r}") from None
    return found


def device_area(line):
    """Kind ("transistor" or "passive") and footprint in um2 of one kit device, or None for any other line."""
    tokens = line.split()
    kit = [token for token in tokens if token.startswith("sky130_fd_pr__")]
    if not tokens or not tokens[0].upper().startswith("X") or not kit:
        return None
    model = kit[0]
    values = parameters(tokens)
    count = values.get("m", values.get("mult", 1.0))
    if "fet" in model:
        width, length = values.get("w"), values.get("l")
        if width is None or length is None:
            raise NetlistError(f"transistor without W or L: {line.strip()}")
        return "transistor", count * width * (length + 2 * DIFFUSION)
    if "cap_mim" in model:
        width, length = values.get("w"), values.get("l")
        if width is None or length is None:
            raise NetlistError(f"capacitor without w or l: {line.strip()}")
        return "passive", count * (width + 2 * PLATE_MARGIN) * (length + 2 * PLATE_MARGIN)
    if "res_" in model:
        fixed = re.search(r"_(\d+)p(\d+)$", model)
        width = float(f"{fixed.group(1)}.{fixed.group(2)}") if fixed else values.get("w")
        length = values.get("l")
        if width is None or length is None:
            raise NetlistError(f"resistor without width or length: {line.strip()}")
        return "passive", count * width * (length + 2 * HEAD)
    raise NetlistError(f"unknown kit device {model}")


def cell_area(path):
    """Transistor and passive footprints of a cell, in um2."""
    totals = {"transistor": 0.0, "passive": 0.0}
    devices = [device_area(line) for line in pathlib.Path(path).read_text().splitlines()]
    devices = [device for device in devices if device is not None]
    if not devices:
        raise NetlistError(f"{path}: no kit devices")
    for kind, area in devices:
        totals[kind] += area
    return totals["transistor"], totals["passive"]


def scale_factors(first, second):
    """Transistor and passive factors that turn both drawn cells' footprints into their drawn areas.

    Each argument is (transistor footprint, passive footprint, drawn area).
    """
    (t1, p1, a1), (t2, p2, a2) = first, second
    determinant = t1 * p2 - t2 * p1
    if abs(determinant) < 1e-9 * max(t1 * p2, t2 * p1, 1.0):
        raise NetlistError("the two drawn cells hold devices in the same proportion")
    transistor = (a1 * p2 - a2 * p1) / determinant
    passive = (t1 * a2 - t2 * a1) / determinant
    if transistor <= 0 or passive <= 0:
        raise NetlistError(f"scale factors not positive ({transistor:.2f}, {passive:.2f})")
    return transistor, passive


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drawn", nargs=2, required=True, metavar="CELL=UM2",
                        help="two drawn cells and their layout areas, for the scale factors")
    parser.add_argument("cells", nargs="+", help="cells under netlist/ to estimate")
    arguments = parser.parse_args()
    try:
        drawn = []
        for entry in arguments.drawn:
            cell, area = entry.split("=")
            drawn.append((*cell_area(ROOT / "netlist" / f"{cell}.spice"), float(area)))
        transistor_factor, passive_factor = scale_factors(*drawn)
        print(f"scale factors: transistors {transistor_factor:.2f}, passives {passive_factor:.2f}")
        for cell in arguments.cells:
            transistors, passives = cell_area(ROOT / "netlist" / f"{cell}.spice")
            estimate = transistors * transistor_factor + passives * passive_factor
            print(f"{cell:18s} transistors {transistors:7.0f} um2  passives {passives:7.0f} um2  "
                  f"estimate {estimate:7.0f} um2")
    except (NetlistError, OSError, ValueError) as error:
        print(f"estimate_area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
