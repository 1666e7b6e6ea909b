#!/usr/bin/env python3

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

KIT = "ihp-sg13g2"
DECK_TIMEOUT = 1800  # seconds, only to stop a hung deck

# Options for run_drc.py. Density is off because a lone pair is no finished tile.
# One part (--mp=1) is used because the deck's parallel mode logs a crashed part and
# still judges the reports of the others, which could read as clean.
DECK_OPTIONS = ["--mp=1", "--no_density"]

# run_drc.py exits 1 both for violations and for a crash, and prints this line only for the former
DECK_VIOLATIONS = "Violations were detected"


class CheckError(Exception):
    pass


def kit_paths():
    if "PDK_ROOT" not in os.environ:
        raise CheckError("PDK_ROOT is not set")
    tech = pathlib.Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "klayout" / "tech"
    return tech / "sg13g2.lyp", tech / "drc" / "run_drc.py"


def kit_layers(properties, names):
    try:
        root = ElementTree.parse(properties).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"{properties}: cannot read layer properties ({error})")

    sources = {}
    for node in root.iter("properties"):
        name = node.findtext("name")
        source = node.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip().split("@")[0]

    layers = {}
    for name in names:
        if name not in sources:
            raise CheckError(f"{properties}: no layer {name}")
        try:
            layer, datatype = sources[name].split("/")
            layers[name] = (int(layer), int(datatype))
        except ValueError:
            raise CheckError(f"{properties}: layer {name} has source {sources[name]!r}")
    return layers


# PAIR LAYOUT

def vddh_pins(layout, cell, layers, gds):
    import klayout.db as db

    pin_layer = layout.layer(*layers["Metal2.pin"])
    pins = db.Region(cell.begin_shapes_rec(pin_layer)).merged()
    points = []
    for name in ("Metal2.text", "Metal2.label"):
        labels = cell.begin_shapes_rec(layout.layer(*layers[name]))
        while not labels.at_end():
            shape = labels.shape()
            if shape.is_text() and shape.text.string == "VDDH":
                points.append(shape.text.transformed(labels.trans()).position())
            labels.next()

    found = [pin.bbox() for pin in pins.each() if any(pin.inside(point) for point in points)]
    if not found:
        raise CheckError(f"{gds}: no Metal2 pin of {cell.name} carries a VDDH label")
    return found


def build_pair(gds, top, pair_gds, layers, strap, mirror):
    try:
        import klayout.db as db
    except ImportError:
        raise CheckError(f"{sys.executable}: no klayout module, run with PYTHON_EXE")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds}: cannot read layout ({error})")
    cell = layout.cell(top)
    if cell is None:
        raise CheckError(f"{gds}: no cell {top}")

    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*layers["prBoundary.boundary"]))).bbox()
    if boundary.empty():
        raise CheckError(f"{gds}: {top} has no prBoundary")
    pins = vddh_pins(layout, cell, layers, gds)

    # Both rails are VSS, so the upper copy is placed with its lower edge (R0) or,
    # mirrored, its upper edge (MX) on the lower copy's upper rail.
    if mirror:
        upper = db.Trans(db.Trans.M0, db.Vector(0, 2 * boundary.top))
    else:
        upper = db.Trans(db.Vector(0, boundary.height()))

    name = f"{top}_PAIR"
    pair = layout.create_cell(name)
    pair.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    pair.insert(db.CellInstArray(cell.cell_index(), upper))
    pair.flatten(-1, False)

    if strap:
        metal = layout.layer(*layers["Metal2.drawing"])
        for pin in pins:
            joined = pin + pin.transformed(upper)
            pair.shapes(metal).insert(db.Box(pin.left, joined.bottom, pin.right, joined.top))

    options = db.SaveLayoutOptions()
    options.select_cell(pair.cell_index())
    layout.write(str(pair_gds), options)
    return name, len(pins)


# KIT DECK

def run_deck(deck, pair_gds, name, deck_dir, log):
    if deck_dir.exists():
        shutil.rmtree(deck_dir)
    deck_dir.mkdir(parents=True)

    command = [sys.executable, str(deck), f"--path={pair_gds}", f"--topcell={name}",
               f"--run_dir={deck_dir}", *DECK_OPTIONS]
    print(" ".join(command))
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{deck}: no result after {DECK_TIMEOUT} s, see {log}")

    if done.returncode == 1 and DECK_VIOLATIONS in log.read_text(errors="replace"):
        found_violations = True
    elif done.returncode == 0:
        found_violations = False
    else:
        raise CheckError(f"{deck}: exited {done.returncode} without a verdict, see {log}")

    reports = sorted(deck_dir.glob("*.lyrdb"))
    if not reports:
        raise CheckError(f"{deck_dir}: no .lyrdb written")
    if len(reports) > 1:
        raise CheckError(f"{deck_dir}: {len(reports)} .lyrdb files left unmerged")
    return reports[0], found_violations


# REPORT

def category_names(categories, path, prefix=""):
    names = []
    for category in categories.findall("category"):
        name = (category.findtext("name") or "").strip().strip("'")
        if not name:
            raise CheckError(f"{path}: category without a name")
        names.append(prefix + name)
        nested = category.find("categories")
        if nested is not None:
            names += category_names(nested, path, prefix + name + ".")
    return names


def read_report(path):
    if not path.is_file():
        raise CheckError(f"{path}: no such report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise CheckError(f"{path}: unreadable report ({error})")

    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise CheckError(f"{path}: not a report database with categories and items")

    counts = dict.fromkeys(category_names(categories, path), 0)
    for item in items:
        category = item.findtext("category")
        rule = (category or "").strip().strip("'")
        if item.tag != "item" or rule not in counts:
            raise CheckError(f"{path}: item of unknown category {category!r}")
        counts[rule] += 1
    return counts


def judge(counts, expected):
    violated = {rule: count for rule, count in counts.items() if count}
    for rule, count in violated.items():
        print(f"{rule} {count}")

    if not expected:
        print(f"abut_pair: {len(violated)} rules violated" if violated else "abut_pair: clean")
        return not violated

    missing = [rule for rule in expected if rule not in violated]
    for rule in missing:
        print(f"abut_pair: {rule} expected but not reported")
    if not missing:
        print(f"abut_pair: {', '.join(expected)} reported as expected")
    return not missing


def main():
    parser = argparse.ArgumentParser(description="Kit DRC of a cell abutted to its own copy on the VSS rail.")
    parser.add_argument("gds", nargs="?", type=pathlib.Path, help="cell layout")
    parser.add_argument("run_dir", nargs="?", type=pathlib.Path, help="folder for the pair and the deck's run")
    parser.add_argument("--top", help="cell name, by default the GDS file name")
    parser.add_argument("--no-strap", action="store_true", help="leave the VDDH pins unjoined")
    parser.add_argument("--mirror", action="store_true", help="place the upper copy MX instead of R0")
    parser.add_argument("--expect", help="comma-separated rules that must be violated")
    parser.add_argument("--deck", type=pathlib.Path, help="run_drc.py, by default the kit's")
    parser.add_argument("--report", type=pathlib.Path, help="judge this .lyrdb alone, with no layout or deck")
    args = parser.parse_args()
    expected = [rule.strip() for rule in (args.expect or "").split(",") if rule.strip()]
    if args.expect is not None and not expected:
        parser.error("--expect names no rule")

    try:
        if args.report:
            return 0 if judge(read_report(args.report), expected) else 1
        if args.gds is None or args.run_dir is None:
            parser.error("GDS and RUN_DIR are required unless --report is given")

        # INPUTS
        if not args.gds.is_file():
            raise CheckError(f"{args.gds}: no such layout")
        properties, deck = kit_paths()
        deck = args.deck or deck
        if not deck.is_file():
            raise CheckError(f"{deck}: no such deck")
        layers = kit_layers(properties, ["Metal2.drawing", "Metal2.pin", "Metal2.text",
                                         "Metal2.label", "prBoundary.boundary"])

        # PAIR
        args.run_dir.mkdir(parents=True, exist_ok=True)
        top = args.top or args.gds.stem
        pair_gds = args.run_dir / f"{top}_PAIR.gds"
        name, straps = build_pair(args.gds, top, pair_gds, layers, not args.no_strap, args.mirror)
        strapped = "unstrapped" if args.no_strap else f"{straps} VDDH strap"
        print(f"{pair_gds}: {name}, upper copy {'MX' if args.mirror else 'R0'}, {strapped}")

        # DRC
        report, deck_found = run_deck(deck, pair_gds, name, args.run_dir / "drc", args.run_dir / "deck.log")
        counts = read_report(report)
        if deck_found != any(counts.values()):
            raise CheckError(f"{report}: deck verdict and listed items disagree")
        print(report)
        return 0 if judge(counts, expected) else 1

    except CheckError as error:
        print(f"abut_pair: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
