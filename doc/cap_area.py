#!/usr/bin/env python3
"""MIM capacitor area of each block and of the whole macro, read from the netlists."""

import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"
TOP = "azbuf"
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}
NUMBER = re.compile(r"^([0-9.]+(?:e-?[0-9]+)?)([a-z]?)$")


def length_um(text):
    """A length such as 36.5u or 2.4e-05, in um."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"unreadable length '{text}'")
    value, suffix = float(match.group(1)), match.group(2)
    if suffix == "" and value < 1e-3:
        return value * 1e6
    if suffix not in SCALE:
        raise ValueError(f"unreadable length '{text}'")
    return value * SCALE[suffix]


def read_cells(folder=CELLS):
    """Each subcircuit's own cap_cmim area in um2 and the subcircuits that it instantiates."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"area": 0.0, "children": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                params = dict(w.split("=", 1) for w in words if "=" in w)
                model = [w for w in words[1:] if "=" not in w][-1]
                if model == "cap_cmim":
                    cells[name]["area"] += length_um(params["w"]) * length_um(params["l"])
                else:
                    cells[name]["children"].append(model)
    return cells


def total_area(cells, name):
    """MIM area of a subcircuit with everything below it."""
    cell = cells[name]
    return cell["area"] + sum(total_area(cells, child) for child in cell["children"] if child in cells)


def main():
    cells = read_cells()
    if TOP not in cells:
        print(f"cap_area: no subcircuit {TOP} in {CELLS}", file=sys.stderr)
        return 1
    print("| Block | MIM area (um2) |")
    print("|---|---|")
    for name in sorted(cells):
        if name not in (TOP, "azbuf_core") and cells[name]["area"] > 0:
            print(f"| {name} | {total_area(cells, name):.0f} |")
    print(f"| whole macro | {total_area(cells, TOP):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
