"""Deliberate test bug: cuts the gate contact of one finger out of a built layout.

The fault sleep_contact_lvs runs it on LSSLP_X1's copy to cut MP9, the main header,
whose gate then floats, which lvs must catch.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db


def layer_numbers(lyp, names):
    text = Path(lyp).read_text()
    found = {}
    for name in names:
        match = re.search(rf"<name>{re.escape(name)}</name>\s*<source>(\d+)/(\d+)", text)
        if not match:
            raise SystemExit(f"cut_gate_contact: {lyp} has no layer {name}")
        found[name] = (int(match[1]), int(match[2]))
    return found


def site_size(lef):
    match = re.search(r"SITE\s+IvliftDouble.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.S)
    if not match:
        raise SystemExit(f"cut_gate_contact: {lef} has no size for IvliftDouble")
    return float(match[1]), float(match[2])


def placed_finger(solution, finger):
    for line in Path(solution).read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 5 and words[0] == "finger" and words[1] == finger:
            return words[2], int(words[3])
    raise SystemExit(f"cut_gate_contact: {solution} places no finger {finger}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("solution")
    parser.add_argument("finger")
    args = parser.parse_args()

    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    layers = layer_numbers(lyp, ("Cont.drawing", "GatPoly.drawing"))
    row, column = placed_finger(args.solution, args.finger)

    site, height = site_size(Path(__file__).resolve().parents[2] / "lef" / "IvliftDouble.lef")
    half = height / 2
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()

    # A one-gate finger's contact sits on the gate column, over poly, in its own half.
    x = (column + 1) * site + site / 2
    upper = row in ("N1", "P1")
    cont = layout.layer(*layers["Cont.drawing"])
    poly = db.Region(top.begin_shapes_rec(layout.layer(*layers["GatPoly.drawing"])))
    cut = []
    for shape in top.shapes(cont).each():
        box = shape.bbox()
        centre = box.center()
        if abs(centre.x * layout.dbu - x) > 1e-6 or (centre.y * layout.dbu > half) != upper:
            continue
        if not poly.interacting(db.Region(box)).is_empty():
            cut.append(shape)
    if len(cut) != 1:
        raise SystemExit(f"cut_gate_contact: {len(cut)} gate contacts of {args.finger} found, not 1")
    top.shapes(cont).erase(cut[0])
    layout.write(args.gds)
    print(f"cut_gate_contact: cut the gate contact of {args.finger} at x {x:.3f} um from {args.gds}")


if __name__ == "__main__":
    sys.exit(main())
