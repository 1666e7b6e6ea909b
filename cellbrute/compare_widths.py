#!/usr/bin/env python3
import re
import sys

WHOLE = re.compile(r"[1-9][0-9]*")


class ReportError(Exception):
    pass


def read_fields(path, who):
    try:
        with open(path, encoding="utf-8") as report:
            lines = report.read().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read the {who} report {path}: {error.strerror}")

    # Top-level "key value" lines only; indented lines belong to sections.
    fields = {}
    for line in lines:
        if not line or line[0].isspace():
            continue
        words = line.split()
        fields.setdefault(words[0], []).append(words[1:])
    return fields


def single(fields, key, path, who):
    values = fields.get(key, [])
    if not values:
        raise ReportError(f"the {who} report {path} has no '{key}' line")
    if len(values) > 1:
        raise ReportError(f"the {who} report {path} has {len(values)} '{key}' lines")
    if len(values[0]) != 1:
        raise ReportError(f"the {who} report {path} has a garbled '{key}' line: '{key} {' '.join(values[0])}'")
    return values[0][0]


def sites(fields, path, who):
    value = single(fields, "sites", path, who)
    if not WHOLE.fullmatch(value):
        raise ReportError(f"the {who} report {path} gives sites '{value}', not a whole positive number")
    return int(value)


def compare(cellgen_path, cellbrute_path):
    solver = read_fields(cellgen_path, "cellgen")
    brute = read_fields(cellbrute_path, "cellbrute")

    cell = single(solver, "cell", cellgen_path, "cellgen")
    brute_cell = single(brute, "cell", cellbrute_path, "cellbrute")
    if cell != brute_cell:
        raise ReportError(f"the reports are for different cells: cellgen {cell}, cellbrute {brute_cell}")

    solver_sites = sites(solver, cellgen_path, "cellgen")
    brute_sites = sites(brute, cellbrute_path, "cellbrute")

    held = solver.get("held", [])
    if held:
        source = " ".join(held[0]) or "a file"
        raise ReportError(f"{cell}: cellgen's placement was held from {source} with --fix, which proves no width")
    proof = single(solver, "proof", cellgen_path, "cellgen")
    if proof != "proven":
        raise ReportError(f"{cell}: cellgen's width is not proven (proof {proof})")
    status = single(brute, "status", cellbrute_path, "cellbrute")
    if status != "proven":
        raise ReportError(f"{cell}: cellbrute's width is not proven (status {status})")

    verdict = "equal" if solver_sites == brute_sites else "differ"
    return f"{cell}: cellgen {solver_sites}, cellbrute {brute_sites}: {verdict}", verdict == "equal"


def main(argv):
    if len(argv) != 3:
        print("usage: compare_widths.py CELLGEN_REPORT CELLBRUTE_REPORT", file=sys.stderr)
        return 2
    try:
        line, same = compare(argv[1], argv[2])
    except ReportError as error:
        print(f"compare_widths: {error}", file=sys.stderr)
        return 2
    print(line)
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
