#!/usr/bin/env python3

import argparse
import itertools
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "run_bench.sh"
STANDBY_FIGURES = ROOT / "benches" / "standby_figures.py"
LIMITS = ROOT / "signoff" / "ivlift.limits.toml"
PENDING = ROOT / "signoff" / "pending"
CONFIG = ROOT / "signoff" / "ivlift.toml"
LAYOUTS = ROOT / "build" / "gds"
EXTRACTED = ROOT / "build" / "extracted"
EXTRACT_LOGS = ROOT / "build" / "signoff" / "sizing_extract"
RUNS = ROOT / "build" / "bench" / "sizing"
PENDING_PREFIX = "ivlift-sizing:"
NO_LAYOUT = "no_layout.txt"  # left in DECK/CELL when the cell has no layout to extract
DECK_TIMEOUT = 1800  # seconds for one deck on one cell, only to stop a hung ngspice
EXTRACT_TIMEOUT = 900  # seconds for signoff extract on one cell


class Deck(NamedTuple):
    name: str  # benches/NAME.sp, and the folder of its runs
    figures: tuple
    points: tuple | None  # None runs every point of the runner
    from_log: bool  # figures come from standby_figures.py on run.log, not from figures.txt


class Conditions(NamedTuple):
    process: str
    temp: float
    vdd: float
    vddh: float

    def __str__(self):
        return f"{self.process} at {self.temp:g} C, VDD {self.vdd:g} V, VDDH {self.vddh:g} V"


class Check(NamedTuple):
    row: dict
    cell: str
    deck: Deck
    point: str


class Verdict(NamedTuple):
    value: float | None
    result: str  # pass, miss, listed, stretch, printed, broken
    reason: str


class SizingError(Exception):
    pass


# BENCHES
AWAKE = ("delay_ns", "power_uw", "pdp_fj", "leakage_nw")
STANDBY = ("standby_nw", "y_off_na", "wake_ns")

SHIFTER = Deck("shifter", AWAKE, None, False)
SHIFTER_SLP = Deck("shifter_slp", AWAKE, None, False)
STANDBY_SLP = Deck("standby_slp", STANDBY, ("tt", "ss"), True)

BENCHES = {
    "study_dio": ("LSDIO_X1", (SHIFTER,)),
    "study_slp": ("LSSLP_X1", (SHIFTER_SLP, STANDBY_SLP)),
}
NOT_SIZED = ("study_dcvs", "study_dio_x2")

# RUNNER POINTS
POINTS_TABLE = re.compile(r"^declare -A points=\($(.*?)^\)$", re.MULTILINE | re.DOTALL)
POINT_LINE = re.compile(r'\[(\w+)\]="mos_(\w+) (\S+) (\S+) (\S+)"')


def runner_points(runner=RUNNER):
    try:
        text = pathlib.Path(runner).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {runner}: {error.strerror}") from None
    table = POINTS_TABLE.search(text)
    if not table:
        raise SizingError(f"{runner}: no points table")

    points = {}
    for line in table[1].splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = POINT_LINE.fullmatch(line)
        if not match:
            raise SizingError(f"{runner}: cannot read the point line '{line}'")
        try:
            points[match[1]] = Conditions(match[2], float(match[3]), float(match[4]), float(match[5]))
        except ValueError:
            raise SizingError(f"{runner}: cannot read the point line '{line}'") from None
    if not points:
        raise SizingError(f"{runner}: the points table is empty")
    return points


# LIMITS
def read_limits(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def listed(value, row, key):
    values = value if isinstance(value, list) else [value]
    if not values or not all(number(entry) for entry in values):
        raise SizingError(f"row {row}: {key} = {value!r} is not a number or a list of numbers")
    return [float(entry) for entry in values]


def row_conditions(row, corner):
    at = row.get("at", {})
    if not isinstance(at, dict):
        raise SizingError(f"row {row['name']}: at is not a table")
    unknown = sorted(set(at) - {"vdd", "vddh", "temp"})
    if unknown:
        raise SizingError(f"row {row['name']}: at sets {', '.join(unknown)}, which the runner cannot set")
    try:
        temps = listed(at.get("temp", corner["temp"]), row["name"], "temp")
        vdds = listed(at.get("vdd", corner["vdd"]), row["name"], "vdd")
        vddhs = listed(at.get("vddh", corner["params"]["vddh"]), row["name"], "vddh")
        process = corner["process"]
    except (KeyError, TypeError):
        raise SizingError(f"corner {corner.get('name')} lacks process, temp, vdd or params.vddh") from None
    return [Conditions(process, temp, vdd, vddh) for temp, vdd, vddh in itertools.product(temps, vdds, vddhs)]


def find_point(points, wanted):
    found = [name for name, conditions in points.items()
             if conditions.process == wanted.process
             and all(math.isclose(getattr(conditions, key), getattr(wanted, key), abs_tol=1e-9)
                     for key in ("temp", "vdd", "vddh"))]
    if len(found) > 1:
        raise SizingError(f"the runner has two points for {wanted}: {', '.join(found)}")
    return found[0] if found else None


def plan(limits, points):
    checks, notes = [], {}
    corners = {}
    for corner in limits.get("corner", []):
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
            raise SizingError(f"a corner has no name: {corner!r}")
        corners[corner["name"]] = corner
    if not corners:
        raise SizingError("the limits file has no corners")

    for goal in limits.get("goal", []):
        notes.setdefault("goals are left to signoff", []).append(str(goal.get("figure")))

    rows = limits.get("spec")
    if not isinstance(rows, list) or not rows:
        raise SizingError("the limits file has no spec rows")
    names = set()
    for row in rows:
        name, figure = row.get("name"), row.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str):
            raise SizingError(f"a row has no name or figure: {row!r}")
        if name in names:
            raise SizingError(f"row {name} is given twice")
        names.add(name)
        for key in ("max", "min"):
            if key in row and not number(row[key]):
                raise SizingError(f"row {name}: {key} = {row[key]!r} is not a number")
        if not isinstance(row.get("stretch", False), bool):
            raise SizingError(f"row {name}: stretch is not true or false")

        bench, dot, figure_name = figure.partition(".")
        if not dot or not bench or not figure_name:
            raise SizingError(f"row {name}: figure {figure} is not BENCH.FIGURE")
        if figure_name == "area_um2":
            notes.setdefault("area rows are judged by signoff on the layout", []).append(name)
            continue
        if bench in NOT_SIZED:
            notes.setdefault(f"{bench} is not sized here", []).append(name)
            continue
        if bench not in BENCHES:
            raise SizingError(f"row {name}: no sizing bench for {bench}")
        cell, decks = BENCHES[bench]
        deck = next((deck for deck in decks if figure_name in deck.figures), None)
        if deck is None:
            raise SizingError(f"row {name}: {bench} has no figure {figure_name}")

        row_corners = row.get("corners", list(corners))
        if not isinstance(row_corners, list) or not row_corners:
            raise SizingError(f"row {name}: corners is not a list of corner names")
        for corner_name in row_corners:
            if corner_name not in corners:
                raise SizingError(f"row {name}: unknown corner {corner_name}")
            for wanted in row_conditions(row, corners[corner_name]):
                point = find_point(points, wanted)
                if point is None and "max" not in row and "min" not in row:
                    notes.setdefault(f"rows without a limit are not printed at {wanted}, "
                                     "for which the runner has no point", []).append(name)
                    continue
                if point is None:
                    raise SizingError(f"row {name}: the runner has no point for {wanted}")
                if deck.points is not None and point not in deck.points:
                    raise SizingError(f"row {name}: benches/{deck.name}.sp is not run at {point}")
                checks.append(Check(row, cell, deck, point))
    return checks, notes


# PENDING
# ROW and POINT may each be *, which stands for every row or point of the cell.
PENDING_KEY = re.compile(rf"{re.escape(PENDING_PREFIX)}(\w+)/(\w+|\*)/(\w+|\*)")


def read_pending(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None

    pending = {}
    for line_number, line in enumerate(lines, start=1):
        if not line.startswith(PENDING_PREFIX):
            continue
        key, *rest = line.split(None, 1)
        reason = rest[0].strip() if rest else ""
        if not PENDING_KEY.fullmatch(key):
            raise SizingError(f"{path}:{line_number}: '{key}' is not {PENDING_PREFIX}CELL/ROW/POINT")
        if not reason:
            raise SizingError(f"{path}:{line_number}: {key} gives no reason")
        if key in pending:
            raise SizingError(f"{path}:{line_number}: {key} is listed twice")
        pending[key] = reason
    return pending


# RUN FIGURES
class Broken(Exception):
    pass


class Failed(Exception):
    pass


FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NGSPICE_FAILED = "ngspice exited non-zero"


def parse_figures(text, names, origin):
    values = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match or match[1] not in names or not NUMBER.fullmatch(match[2]):
            raise Broken(f"{origin}:{line_number}: cannot read '{line.strip()}'")
        if match[1] in values:
            raise Broken(f"{origin}:{line_number}: {match[1]} is given twice")
        values[match[1]] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise Broken(f"{origin}: no {', '.join(missing)}")
    return values


def short_reason(text):
    reason = next((line.strip() for line in text.splitlines() if line.strip()), "no reason given")
    reason = re.sub(r"^(standby_)?figures: ", "", reason)
    return re.sub(r"^\S*run\.log(:\d+)?: ", "", reason)


def read_error(folder):
    try:
        return (folder / "figures.err").read_text(errors="replace")
    except FileNotFoundError:
        return ""
    except OSError as error:
        raise Broken(f"cannot read {folder / 'figures.err'}: {error.strerror}") from None


def awake_figures(folder, deck):
    error = read_error(folder)
    if error.strip():
        raise Failed(short_reason(error))
    path = folder / "figures.txt"
    try:
        text = path.read_text()
    except OSError:
        raise Broken(f"{path} is missing and figures.err is empty") from None
    if not text.strip():
        raise Broken(f"{path} is empty and figures.err is empty")
    return parse_figures(text, deck.figures, path)


def standby_figures(folder, deck):
    # The standby deck runs under the runner's default post script, figures.py,
    # which cannot read a standby log, so figures.err is used here only for an
    # ngspice failure and the figures are taken from run.log.
    error = read_error(folder)
    if error.startswith(NGSPICE_FAILED):
        raise Failed(short_reason(error))
    log = folder / "run.log"
    if not log.is_file():
        raise Broken(f"{log} is missing")
    try:
        done = subprocess.run([sys.executable, str(STANDBY_FIGURES), str(log)],
                              capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise Broken(f"{STANDBY_FIGURES.name} did not finish on {log}") from None
    if done.returncode == 1:
        raise Failed(short_reason(done.stderr))
    if done.returncode != 0:
        raise Broken(f"{STANDBY_FIGURES.name} exited {done.returncode} on {log}: {short_reason(done.stderr)}")
    return parse_figures(done.stdout, deck.figures, f"{STANDBY_FIGURES.name} on {log}")


def point_figures(runs, cell, deck, point):
    marker = pathlib.Path(runs) / deck.name / cell / NO_LAYOUT
    if marker.is_file():
        raise Failed(marker.read_text().strip() or f"no layout of {cell}")
    folder = pathlib.Path(runs) / deck.name / cell / point
    if not folder.is_dir():
        raise Broken(f"no run folder {folder}")
    if deck.from_log:
        return standby_figures(folder, deck)
    return awake_figures(folder, deck)


# JUDGEMENT
def pending_key(check):
    return f"{PENDING_PREFIX}{check.cell}/{check.row['name']}/{check.point}"


def pending_rows(check, pending):
    cell, row, point = check.cell, check.row["name"], check.point
    rows = []
    for key in pending:
        match = PENDING_KEY.fullmatch(key)
        if match[1] == cell and match[2] in (row, "*") and match[3] in (point, "*"):
            rows.append(key)
    return rows


def judge(checks, runs, pending):
    cache = {}
    verdicts = []
    for check in checks:
        where = (check.cell, check.deck, check.point)
        if where not in cache:
            try:
                cache[where] = (point_figures(runs, *where), None, None)
            except Failed as error:
                cache[where] = (None, str(error), None)
            except Broken as error:
                cache[where] = (None, None, str(error))
        values, failure, unreadable = cache[where]

        row = check.row
        if unreadable:
            verdicts.append(Verdict(None, "broken", unreadable))
            continue
        value = values[row["figure"].partition(".")[2]] if values else None
        if "max" not in row and "min" not in row:
            verdicts.append(Verdict(value, "printed", f"run failed: {failure}" if failure else ""))
            continue

        inside = value is not None and ("max" not in row or value <= row["max"]) \
            and ("min" not in row or value >= row["min"])
        reason = f"run failed: {failure}" if failure else ""
        if inside:
            verdicts.append(Verdict(value, "pass", ""))
        elif row.get("stretch", False):
            verdicts.append(Verdict(value, "stretch", reason))
        elif pending_rows(check, pending):
            verdicts.append(Verdict(value, "listed", reason))
        else:
            verdicts.append(Verdict(value, "miss", reason))
    return verdicts


RESULTS = {
    "pass": "pass",
    "miss": "MISS",
    "listed": "miss, listed",
    "stretch": "miss, stretch",
    "printed": "no limit",
    "broken": "BROKEN",
}


def limit_text(row):
    parts = []
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    return ", ".join(parts) or "-"


def report(checks, verdicts, notes, pending, out=sys.stdout):
    for note, names in notes.items():
        print(f"note: {note}: {', '.join(names)}", file=out)
    if notes:
        print(file=out)

    line = "{:<22} {:<11} {:<11} {:>11} {:>9}  {}"
    print(line.format("row", "point", "figure", "value", "limit", "result"), file=out)
    for check, verdict in zip(checks, verdicts):
        value = "-" if verdict.value is None else f"{verdict.value:.6g}"
        result = RESULTS[verdict.result] + (f" ({verdict.reason})" if verdict.reason else "")
        print(line.format(check.row["name"], check.point, check.row["figure"].partition(".")[2],
                          value, limit_text(check.row), result), file=out)

    failures = []
    listed = []
    used = set()
    for check, verdict in zip(checks, verdicts):
        key = pending_key(check)
        if verdict.result == "broken":
            failures.append(f"{key}: {verdict.reason}")
            used.update(pending_rows(check, pending))
        elif verdict.result == "miss":
            failures.append(f"{key} misses and is not listed in signoff/pending")
        elif verdict.result == "listed":
            rows = pending_rows(check, pending)
            listed.append((key, rows[0]))
            used.update(rows)
    # A listed point whose run cannot be read has failed already, and whether it
    # still misses is unknown, so it is not called stale.
    for key in pending:
        if key not in used:
            failures.append(f"{key} is listed in signoff/pending but nothing misses there; remove the row")

    if listed:
        print("\nlisted misses (signoff/pending):", file=out)
        covered = {}
        for key, row in listed:
            if row == key:
                print(f"  {key}  {pending[row]}", file=out)
            else:
                covered[row] = covered.get(row, 0) + 1
        for row, count in covered.items():
            print(f"  {row} ({count} checks)  {pending[row]}", file=out)
    if failures:
        print("\nfailures:", file=out)
        for failure in failures:
            print(f"  {failure}", file=out)

    counts = {result: sum(verdict.result == result for verdict in verdicts) for result in RESULTS}
    print(f"\nsizing: {len(verdicts)} checks, {counts['pass']} pass, {len(listed)} listed misses, "
          f"{counts['stretch']} stretch misses, {counts['printed']} without a limit, "
          f"{len(failures)} failures", file=out)
    return 1 if failures else 0


# EXTRACTION
def extract(cell, layouts=LAYOUTS, extracted=EXTRACTED, config=CONFIG, logs=EXTRACT_LOGS):
    layout = pathlib.Path(layouts) / f"{cell}.gds"
    if not layout.is_file():
        return None
    netlist = pathlib.Path(extracted) / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    log = pathlib.Path(logs) / f"{cell}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "extract", str(config), cell, "--to", str(extracted),
               "--out", str(pathlib.Path(logs) / cell), "-j", "2"]
    start = time.monotonic()
    try:
        with open(log, "w") as output:
            status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=EXTRACT_TIMEOUT).returncode
    except FileNotFoundError:
        raise SizingError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"signoff extract did not finish {cell} in {EXTRACT_TIMEOUT} s, see {log}") from None
    if status != 0:
        raise SizingError(f"signoff extract exited {status} on {cell}, see {log}")
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise SizingError(f"signoff extract wrote no {netlist} for {cell}, see {log}")
    print(f"extracted {cell} from {layout.relative_to(ROOT) if layout.is_relative_to(ROOT) else layout} "
          f"in {time.monotonic() - start:.0f} s", flush=True)
    return netlist


# RUNS
def run_decks(runs, points, netlists):
    decks = []
    for cell, cell_decks in BENCHES.values():
        for deck in cell_decks:
            decks.append((cell, deck))

    for cell, deck in decks:
        out = pathlib.Path(runs) / deck.name / cell
        shutil.rmtree(out, ignore_errors=True)
        out.mkdir(parents=True)
        if netlists[cell] is None:
            (out / NO_LAYOUT).write_text(f"no layout {(LAYOUTS / f'{cell}.gds').relative_to(ROOT)} to extract\n")
            print(f"benches/{deck.name}.sp not run on {cell}, which has no layout", flush=True)
            continue
        chosen = list(deck.points or points)
        command = ["bash", str(RUNNER), "--deck", str(ROOT / "benches" / f"{deck.name}.sp"),
                   "--cell", cell, "--netlist", str(netlists[cell]), "--out", str(out), *chosen]
        start = time.monotonic()

        # run_bench.sh starts ngspice in the background, so a hung run is
        # stopped by killing its whole process group.
        with open(out / "run_bench.log", "w") as log:
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
            try:
                status = process.wait(timeout=DECK_TIMEOUT)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise SizingError(f"benches/{deck.name}.sp on {cell} did not finish in {DECK_TIMEOUT} s")

        # Exit 1 only says that some point has no figures, which the judgement
        # reports point by point. The standby deck always ends that way. A
        # refused netlist also exits 1, but before any point has run.
        print(f"ran benches/{deck.name}.sp on {cell} at {len(chosen)} points in "
              f"{time.monotonic() - start:.0f} s", flush=True)
        if status == 1 and not any((out / point).is_dir() for point in chosen):
            message = (out / "run_bench.log").read_text(errors="replace").strip().splitlines()
            raise SizingError(f"benches/{deck.name}.sp did not run on {cell}: "
                              f"{message[0] if message else 'no message'}")
        if status not in (0, 1):
            raise SizingError(f"run_bench.sh exited {status} for benches/{deck.name}.sp on {cell}, "
                              f"see {out / 'run_bench.log'}")


# MAIN
def main():
    parser = argparse.ArgumentParser(
        description="Extract LSDIO_X1 and LSSLP_X1 from their built layouts with signoff extract, run the "
                    "sizing benches on the extracted netlists and judge them against the rows of the limits "
                    "file. Exit 1 when a binding row misses without a signoff/pending row, when a pending row "
                    "has nothing left to excuse, or when a layout, netlist or run cannot be read.")
    where = parser.add_mutually_exclusive_group()
    where.add_argument("--runs", type=pathlib.Path, metavar="DIR",
                       help="judge the run folders under DIR (DECK/CELL/POINT) without running ngspice")
    where.add_argument("--out", type=pathlib.Path, default=RUNS, metavar="DIR",
                       help=f"where the runs go (default {RUNS.relative_to(ROOT)})")
    parser.add_argument("--extracted", type=pathlib.Path, default=EXTRACTED, metavar="DIR",
                        help=f"where signoff extract writes CELL.spice (default {EXTRACTED.relative_to(ROOT)})")
    parser.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    parser.add_argument("--pending", type=pathlib.Path, default=PENDING)
    args = parser.parse_args()

    start = time.monotonic()
    try:
        points = runner_points()
        checks, notes = plan(read_limits(args.limits), points)
        pending = read_pending(args.pending)
        runs = args.runs
        if runs is None:
            runs = args.out
            cells = sorted({cell for cell, _ in BENCHES.values()})
            netlists = {cell: extract(cell, extracted=args.extracted) for cell in cells}
            run_decks(runs, points, netlists)
        elif not runs.is_dir():
            raise SizingError(f"{runs} is not a folder")
        status = report(checks, judge(checks, runs, pending), notes, pending)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    if args.runs is None:
        print(f"sizing: {time.monotonic() - start:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
