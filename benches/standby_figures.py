#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys
from pathlib import Path

STATES = ("a0_ylow", "a0_yhigh", "a1_ylow", "a1_yhigh")
INPUTS = ("a0", "a1")
NAMES = (
    [f"standby_{state}_nw" for state in STATES]
    + [f"y_current_{state}_na" for state in STATES]
    + [f"wake_{state}" for state in INPUTS]
    + [f"wake_{state}_y_end" for state in INPUTS]
    + ["wake_vddh"]
)

# Y settles within 10% of VSS or VDDH, as in the library's levels
SETTLED_LOW = 0.1
SETTLED_HIGH = 0.9

LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FAILED = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.IGNORECASE)


class FigureError(Exception):
    pass


def read_measures(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"cannot read the log {path}: {error.strerror}") from None

    found = {}
    for number, line in enumerate(text.split("\n"), start=1):
        failed = FAILED.match(line)
        if failed:
            name = (failed[1] or failed[2]).lower()
            if name in NAMES:
                raise FigureError(f"{path}:{number}: the measure {name} failed")
        match = LINE.match(line)
        if not match or match[1].lower() not in NAMES:
            continue
        name, value = match[1].lower(), match[2]
        if name in found:
            raise FigureError(f"{path}:{number}: {name} is printed twice")
        if value.lower() == "failed":
            raise FigureError(f"{path}:{number}: the measure {name} failed")
        if not NUMBER.fullmatch(value):
            raise FigureError(f"{path}:{number}: {name} has no number: {value!r}")
        found[name] = float(value)

    missing = [name for name in NAMES if name not in found]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return found


def wake_ns(measures, state):
    # A wake run whose Y ends away from its rail has not woken, whatever its last crossing says.
    vddh = measures["wake_vddh"]
    end = measures[f"wake_{state}_y_end"]
    if state == "a0" and end > SETTLED_LOW * vddh:
        raise FigureError(f"wake with A = 0: Y ends at {end:g} V, above {SETTLED_LOW * vddh:g} V")
    if state == "a1" and end < SETTLED_HIGH * vddh:
        raise FigureError(f"wake with A = 1: Y ends at {end:g} V, below {SETTLED_HIGH * vddh:g} V")
    seconds = measures[f"wake_{state}"]
    if seconds <= 0:
        raise FigureError(f"wake with A = {state[1]}: Y's last crossing is {seconds:g} s from SLEEP_N")
    return seconds * 1e9


def figures(measures):
    return {
        "standby_nw": max(measures[f"standby_{state}_nw"] for state in STATES),
        "y_off_na": max(abs(measures[f"y_current_{state}_na"]) for state in STATES),
        "wake_ns": max(wake_ns(measures, state) for state in INPUTS),
    }


def main():
    parser = argparse.ArgumentParser(description="Standby, output-off and wake figures of LSSLP_X1 from its bench log.")
    parser.add_argument("log", nargs="?", help="ngspice log of benches/standby_slp.sp (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args()

    log = args.log
    if log is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("standby_figures: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"

    try:
        values = figures(read_measures(log))
    except FigureError as error:
        print(f"standby_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"standby_figures: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
