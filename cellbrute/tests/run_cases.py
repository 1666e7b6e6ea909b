#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TRACKS = 18
OTHER_HALF = {"N0": "N1", "N1": "N0", "P0": "P1", "P1": "P0"}

CASES = {
    "brute_inv": ("tests/cases/brute_inv.cdl", []),
    "brute_share": ("tests/cases/brute_share.cdl", []),
    "brute_hwell": ("tests/cases/brute_hwell.cdl", []),
    "brute_hvstack": ("tests/cases/brute_hvstack.cdl", []),
    "brute_route": ("tests/cases/brute_route.cdl", []),
    "brute_hvchain": ("tests/cases/brute_hvchain.cdl", []),
    "LSDCVS_X1": ("cells/LSDCVS_X1.cdl", ["--fold", "MN1=2"]),
}

# Written solutions whose mirror images must keep their verdict.
IMAGES = [
    ("cells/LSDCVS_X1.cdl", "tests/cases/LSDCVS_X1.sol", True),
    ("tests/cases/wells_lh_min.cdl", "tests/cases/wells_lh_min.sol", True),
    ("tests/cases/wells_lh_min.cdl", "tests/cases/wells_lh_close.sol", False),
]


# MIRROR IMAGES

def image(text, mirror, swap):
    sites = None
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if words and words[0] == "sites":
            sites = int(words[1])
    if sites is None:
        raise ValueError("the solution has no 'sites' line")

    lines = []
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        key = words[0]
        if key == "wells" and mirror:
            words[1] = words[1][::-1]
        elif key == "finger":
            column = int(words[3])
            if mirror:
                column = sites - 3 - column
                words[4] = "source" if words[4] == "drain" else "drain"
            if swap:
                words[2] = OTHER_HALF[words[2]]
            words[3] = str(column)
        elif key == "tie":
            if mirror:
                words[3] = str(sites - 1 - int(words[3]))
            if swap:
                words[2] = OTHER_HALF[words[2]]
        elif key == "m1":
            track, first, last = int(words[2]), int(words[3]), int(words[4])
            if mirror:
                first, last = sites - 1 - last, sites - 1 - first
            if swap:
                track = TRACKS - track
            words[2:5] = [str(track), str(first), str(last)]
        elif key in ("m2", "strip"):
            column, first, last = int(words[2]), int(words[3]), int(words[4])
            if mirror:
                column = sites - 1 - column
            if swap:
                first, last = TRACKS - last, TRACKS - first
            words[2:5] = [str(column), str(first), str(last)]
        elif key == "strap" and mirror:
            words[1] = str(sites - 1 - int(words[1]))
        elif key == "via":
            column, track = int(words[2]), int(words[3])
            if mirror:
                column = sites - 1 - column
            if swap:
                track = TRACKS - track
            words[2:4] = [str(column), str(track)]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def check(brute, cdl, solution, extra):
    result = subprocess.run([brute, "--cdl", cdl, *extra, "--check", str(solution)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    return result.returncode == 0, result.stderr.strip()


def check_images(brute, cdl, solution, extra, legal, out, label, failures):
    text = (ROOT / solution).read_text()
    for name, mirror, swap in (("as_written", False, False), ("mirrored", True, False),
                               ("halves_swapped", False, True), ("both", True, True)):
        path = out / f"{label}.{name}.sol"
        path.write_text(image(text, mirror, swap))
        passed, message = check(brute, cdl, path, extra)
        if passed != legal:
            failures.append(f"{path}: expected {'legal' if legal else 'refused'}: {message}")


# SEARCH

def read_report(path):
    fields = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2:
            fields[words[0]] = " ".join(words[1:])
    return fields


def main():
    parser = argparse.ArgumentParser(description="runs cellbrute on the test cells and checks what it writes")
    parser.add_argument("cases", nargs="*", default=list(CASES), help="cases to run (default all)")
    parser.add_argument("--brute", default="build/cellgen/cellbrute")
    parser.add_argument("--out", default="build/cellbrute")
    parser.add_argument("--max-nodes", type=int)
    parser.add_argument("--max-placements", type=int)
    args = parser.parse_args()

    brute = str((ROOT / args.brute).resolve())
    if not os.access(brute, os.X_OK):
        print(f"run_cases: {brute} is not built", file=sys.stderr)
        return 1
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    limits = []
    if args.max_nodes:
        limits += ["--max-nodes", str(args.max_nodes)]
    if args.max_placements:
        limits += ["--max-placements", str(args.max_placements)]

    failures = []
    rows = []
    for name in args.cases:
        if name not in CASES:
            print(f"run_cases: no case {name}", file=sys.stderr)
            return 1
        cdl, extra = CASES[name]
        report, solution = out / f"{name}.txt", out / f"{name}.sol"
        with open(out / f"{name}.log", "w") as log:
            result = subprocess.run([brute, "--cdl", cdl, *extra, *limits, "--report", str(report),
                                     "--solution", str(solution), "--refused", str(out / f"{name}.refused")],
                                    cwd=ROOT, stderr=log, check=False)
        if not report.exists():
            failures.append(f"{name}: no report (exit {result.returncode})")
            continue
        fields = read_report(report)
        rows.append((name, fields))
        if result.returncode != 0 or fields.get("status") != "proven":
            failures.append(f"{name}: {fields.get('status', 'no status')}, exit {result.returncode}")
            continue
        check_images(brute, cdl, solution, extra, True, out, name, failures)

    for cdl, solution, legal in IMAGES:
        check_images(brute, cdl, solution, [], legal, out, "written_" + Path(solution).stem, failures)

    keys = ("sites", "status", "first_legal_sites", "nodes", "placements", "refused_by_routing", "seconds")
    print(f"{'cell':<14}" + "".join(f"{key:>20}" for key in keys))
    for name, fields in rows:
        print(f"{name:<14}" + "".join(f"{fields.get(key, '-'):>20}" for key in keys))
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
