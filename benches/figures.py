#!/usr/bin/env python3

import argparse
import math
import os
import pathlib
import re
import sys

# RAW MEASURES
# name printed by the deck: the measure it rests on
RAW = {
    "delay_rise_ns": "t_rise",
    "delay_fall_ns": "t_fall",
    "power_vdd_uw": "i_vdd",
    "power_vddh_uw": "i_vddh",
    "leakage_a0_nw": None,
    "leakage_a1_nw": None,
}
EDGE = {"t_rise": "rises", "t_fall": "falls"}
FIGURES = ("delay_ns", "power_uw", "pdp_fj", "leakage_nw")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FAILED = (
    re.compile(r"^\s*Error: measure\s+(\w+)", re.IGNORECASE),
    re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!", re.IGNORECASE),
)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted")


class BenchError(Exception):
    pass


def failed_measures(lines):
    names = []
    for line in lines:
        for pattern in FAILED:
            match = pattern.match(line)
            if match and match[1].lower() not in names:
                names.append(match[1].lower())
    return names


def raw_values(text, origin):
    lines = text.splitlines()

    # A failed delay measure is the usual sign of a cell that did not switch,
    # so it is reported ahead of the errors that follow from it.
    failed = failed_measures(lines)
    for name in failed:
        if name in EDGE:
            raise BenchError(f"{origin}: Y never crosses half VDDH after A {EDGE[name]} (measure {name} failed)")
    if failed:
        raise BenchError(f"{origin}: ngspice measure failed: {', '.join(failed)}")

    errors = [line.strip() for line in lines if ERROR.search(line)]
    if errors:
        raise BenchError(f"{origin}: ngspice reported an error: {errors[0]}")

    found = {}
    for number, line in enumerate(lines, start=1):
        match = VALUE.match(line)
        if match and match[1] in RAW:
            found.setdefault(match[1], []).append((number, match[2]))

    values = {}
    for name in RAW:
        seen = found.get(name, [])
        if not seen:
            raise BenchError(f"{origin}: no value of {name}")
        if len(seen) > 1:
            where = ", ".join(str(number) for number, _ in seen)
            raise BenchError(f"{origin}: {name} is printed {len(seen)} times (lines {where})")
        number, text_value = seen[0]
        if not NUMBER.fullmatch(text_value):
            raise BenchError(f"{origin}:{number}: {name} = '{text_value}' is not a number")
        value = float(text_value)
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{origin}:{number}: {name} = {text_value} is not a positive number")
        values[name] = value
    return values


def figures(raw):
    delay = max(raw["delay_rise_ns"], raw["delay_fall_ns"])
    power = raw["power_vdd_uw"] + raw["power_vddh_uw"]
    return {
        "delay_ns": delay,
        "power_uw": power,
        "pdp_fj": power * delay,
        "leakage_nw": max(raw["leakage_a0_nw"], raw["leakage_a1_nw"]),
    }


def limit(text):
    name, equals, bound = text.partition("=")
    if not equals or name not in FIGURES or not NUMBER.fullmatch(bound):
        raise argparse.ArgumentTypeError(f"'{text}' is not FIGURE=NUMBER with FIGURE one of {', '.join(FIGURES)}")
    return name, float(bound)


def main():
    parser = argparse.ArgumentParser(
        description="Print the shifter figures from the ngspice log of one run of benches/shifter.sp. "
                    "Exit 1 when the log cannot give them, 3 when a figure is above its --max.")
    parser.add_argument("log", nargs="?", type=pathlib.Path,
                        help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--max", type=limit, action="append", default=[], metavar="FIGURE=NUMBER",
                        help="upper limit of a figure, which it may equal")
    args = parser.parse_args()

    log = args.log
    if log is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("figures: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"

    try:
        text = log.read_text(errors="replace")
        result = figures(raw_values(text, str(log)))
    except OSError as error:
        print(f"figures: cannot read {log}: {error.strerror}", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")

    missed = [(name, bound) for name, bound in args.max if result[name] > bound]
    for name, bound in missed:
        print(f"figures: {name} = {result[name]:.6g} is above its limit {bound:g}", file=sys.stderr)
    return 3 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
