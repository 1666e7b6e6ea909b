#!/usr/bin/env python3

import argparse
import csv
import hashlib
import itertools
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parents[1]
REPORT = ROOT / "build" / "signoff" / "ivlift" / "report.json"
CONFIG = ROOT / "signoff" / "ivlift.toml"
PENDING = ROOT / "signoff" / "pending"
CELLS = ROOT / "cells"
LEVELUP_FIGURES = ROOT / "build" / "bench" / "levelup_study" / "figures.txt"
LEVELUP_COMMAND = "bash benches/levelup_study.sh"
OUT = ROOT / "doc" / "study.md"

PAPER = "Design of Low Power Level Shifter for Multi Supply Voltage System Using MTCMOS"
STUDY_CELLS = ("LSDCVS_X1", "LSDIO_X1", "LSSLP_X1")
HIGH_INPUTS = {"SLEEP_N"}  # inputs that swing to VDDH

# Said under the tables of the cells whose NH is pulled up through a diode load, so that
# the low-VDD leakage column is not read as the state that an edge leaves.
LOW_VDD_LEAKAGE_NOTE = (
    "At VDD 1.0 V and below the leakage is a DC operating point. After A falls, NH can stay about a diode drop "
    "below VDDH for far longer than a clock period, and the cell then leaks more than this column gives.")
LOW_VDD_LEAKAGE_CELLS = ("LSDIO_X1", "LSSLP_X1")

FIGURES = {  # printed name: column heading
    "delay_ns": "Delay (ns)",
    "power_uw": "Power (uW)",
    "pdp_fj": "PDP (fJ)",
    "leakage_nw": "Leakage (nW)",
    "standby_nw": "Standby, VDDH (nW)",
    "y_off_na": "Y off (nA)",
    "wake_ns": "Wake (ns)",
}

# PAPER'S DEVICES
# Thresholds as section 3 of the paper gives them for its Figure 4, whose device
# names LSDIO_X1 and LSSLP_X1 keep. Its DCVS circuit (section 2) names none.
PAPER_DEVICES = {
    "MNI": "input inverter, threshold not stated",
    "MPI": "input inverter, threshold not stated",
    "MN1": "conversion pull-down, low-Vth 1 V",
    "MN2": "conversion pull-down, low-Vth 1 V",
    "MP1": "conversion pull-up, high-Vth 1 V",
    "MP2": "conversion pull-up, high-Vth 1 V",
    "MP3": "conversion pull-up, high-Vth 1 V",
    "MP4": "conversion pull-up, high-Vth 1 V",
    "MP5": "diode load, high-Vth 1 V",
    "MP6": "diode load, high-Vth 1 V",
    "MP7": "output pull-up stack, high-Vth",
    "MP8": "output pull-up stack, high-Vth",
    "MN3": "output pull-down, threshold not stated",
    "MP9": "sleep transistor, high-Vth 1 V",
}

PAPER_TABLE_1 = (  # 90 nm: VDDL, VDDH, power (uW), delay (ns), PDP (fJ)
    ("0.7", "1.8", "0.155", "2.48", "0.38"),
    ("0.7", "3", "2.026", "1.24", "2.51"),
    ("0.9", "1.8", "0.211", "2.00", "0.42"),
    ("0.9", "3", "2.26", "1.11", "2.51"),
    ("1", "1.8", "0.254", "1.81", "0.46"),
    ("1", "3", "2.34", "0.92", "2.15"),
)
PAPER_TABLE_2 = (  # 45 nm: VDDL, VDDH, power (nW), delay (ns), PDP (fJ)
    ("0.7", "1.8", "27", "5.82", "0.15"),
    ("0.7", "3", "310", "7.78", "2.41"),
    ("0.9", "1.8", "28", "4.55", "0.12"),
    ("0.9", "3", "258.1", "6.16", "1.59"),
    ("1", "1.8", "33", "4.09", "0.13"),
    ("1", "3", "254", "5.51", "1.40"),
)
PAPER_TABLE_3 = (  # 45 nm at VDDL 1 V, VDDH 1.8 V: circuit, power (nW), PDP (fJ)
    ("TSLS", "271", "1.9"),
    ("WCM LS", "71", "0.35"),
    ("LVLC", "118", "0.67"),
    ("Conventional level shifter", "168", "0.55"),
    ("Proposed level shifter", "33", "0.13"),
)

FIGURE_LINE = re.compile(r"(\w+) = (-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
NO_VALUE = re.compile(r"(\d+) of (\d+) runs gave no value")
STRETCH_NOTE = re.compile(r"stretch row (\S+), (missed|not measured): (.*)")
REFERENCE_HEADER = re.compile(r"# (command|netlist|bench): (.+)")
REFERENCE_POINT = re.compile(r"(\w+) models=mos_(\w+) temp=(\S+) vdd=(\S+) vddh=(\S+) (.+)")


class ReportError(Exception):
    pass


class Point(NamedTuple):
    corner: str
    temp: float
    vdd: float
    vddh: float


class Run(NamedTuple):
    figures: dict
    failure: str | None  # the command's own message when it gave no value


class Row(NamedTuple):
    name: str
    bench: str | None
    figure: str
    unit: str
    limit: float | None
    stretch: bool
    about: str
    points: tuple


# READING
def read_json(path):
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} not found")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path} is not readable JSON: {error}")
    if not isinstance(report, dict):
        raise ReportError(f"{path} holds no report object")
    for key in ("version", "name", "verdict", "inputs", "checks"):
        if key not in report:
            raise ReportError(f"{path} has no '{key}'")
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ReportError(f"{path} has no spec check with items")
    for item in spec["items"]:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise ReportError(f"{path} has a spec item without name, status and text: {item!r}")
    if not isinstance(spec.get("notes", []), list):
        raise ReportError(f"{path} has spec notes that are not a list")
    return report


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ReportError(f"{path} not found")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path} is not readable TOML: {error}")


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def read_config(path, root):
    config = read_toml(path)
    if "include" in config:
        for key, value in read_toml(root / config["include"]).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            else:
                config.setdefault(key, value)

    corners = {}
    processes = {}
    for corner in config.get("corner", []):
        if "process" in corner:
            processes[corner["process"]] = corner["name"]
            params = corner.get("params", {})
            if "vddh" not in params:
                raise ReportError(f"corner {corner['name']} has no vddh parameter")
            corners[corner["name"]] = Point(corner["name"], float(corner["temp"]), float(corner["vdd"]),
                                            float(params["vddh"]))
    if not corners:
        raise ReportError(f"{path} defines no corners")

    benches = {bench["name"]: bench["cell"] for bench in config.get("bench", []) if "cell" in bench}
    rows = [read_row(spec, corners) for spec in config.get("spec", [])]
    return corners, processes, benches, rows


def read_row(spec, corners):
    name = spec["name"]
    source, _, figure = spec["figure"].partition(".")
    unit = spec.get("unit", "")
    limit = spec.get("max")
    if "min" in spec:
        raise ReportError(f"row {name} has a lower limit, which this report does not judge")
    if figure == "area_um2":
        return Row(name, None, source, unit, limit, bool(spec.get("stretch")), spec.get("about", ""), ())

    at = spec.get("at", {})
    axes = []
    for key in ("temp", "vdd", "vddh"):
        values = at.get(key)
        axes.append([None] if values is None else [float(v) for v in (values if isinstance(values, list) else [values])])
    points = []
    for corner_name in spec.get("corners", list(corners)):
        if corner_name not in corners:
            raise ReportError(f"row {name} names corner {corner_name}, which is not defined")
        corner = corners[corner_name]
        for temp, vdd, vddh in itertools.product(*axes):
            point = Point(corner_name, corner.temp if temp is None else temp, corner.vdd if vdd is None else vdd,
                          corner.vddh if vddh is None else vddh)
            if point not in points:
                points.append(point)
    return Row(name, source, figure, unit, limit, bool(spec.get("stretch")), spec.get("about", ""), tuple(points))


def parse_where(text, corners):
    """Turns 'CORNER key=value ...' or a run folder 'CORNER_key_value...' into a point."""
    for name, corner in corners.items():
        if text == name or text.startswith(name + " ") or text.startswith(name + "_"):
            rest = text[len(name):].strip(" _")
            break
    else:
        return None
    pairs = re.findall(r"(temp|vddh|vdd)[=_](-?[\d.]+)", rest)
    if re.sub(r"(temp|vddh|vdd)[=_](-?[\d.]+)", "", rest).strip(" _"):
        raise ReportError(f"cannot read the point '{text}'")
    values = {key: float(value) for key, value in pairs}
    return Point(name, values.get("temp", corner.temp), values.get("vdd", corner.vdd), values.get("vddh", corner.vddh))


def read_run(log):
    figures = {}
    messages = []
    for line in log.read_text().splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            figures[match[1]] = number_of(match[2], f"{log}: {match[1]}")
        else:
            messages.append(line.strip())
    if not figures and not messages:
        messages.append("the command printed nothing")
    return Run(figures, "; ".join(messages) if messages else None)


def worst(first, second):
    """Of two runs at one point, the one that failed, else the larger value of each figure."""
    # Every study row is an upper limit, so the larger value is the worse one.
    if first.failure or second.failure:
        return first if first.failure else second
    figures = dict(first.figures)
    for name, value in second.figures.items():
        figures[name] = max(value, figures.get(name, value))
    return Run(figures, None)


def read_runs(spec_dir, bench, corners):
    """Returns the runs by folder name, and by point with the worst of any repeated point."""
    folder = spec_dir / bench
    folders = {}
    points = {}
    if not folder.is_dir():
        return folders, points
    for run_dir in sorted(folder.iterdir()):
        if not run_dir.is_dir():
            continue
        point = parse_where(run_dir.name, corners)
        if point is None:
            raise ReportError(f"{run_dir} is not a run of a known corner")
        log = run_dir / "command.log"
        run = read_run(log) if log.is_file() else Run({}, "the run left no command.log")
        folders[run_dir.name] = run
        points[point] = worst(points[point], run) if point in points else run
    return folders, points


def read_reference(path, processes):
    """Returns the header of benches/levelup_study.sh's figures and its runs by point."""
    if not path.is_file():
        raise ReportError(f"{path} not found")
    header = {}
    runs = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        match = REFERENCE_HEADER.fullmatch(line)
        if match:
            header[match[1]] = match[2]
            continue
        match = REFERENCE_POINT.fullmatch(line)
        if match is None:
            raise ReportError(f"{where}: cannot read '{line}'")
        if match[2] not in processes:
            raise ReportError(f"{where}: process {match[2]} is no corner of the study")
        point = Point(processes[match[2]], *(number_of(text, where) for text in match.group(3, 4, 5)))
        if point in runs:
            raise ReportError(f"{where}: a second run at {match[1]}")
        rest = match[6]
        if rest.startswith("failed:"):
            message = rest[len("failed:"):].strip()
            if not message:
                raise ReportError(f"{where}: a failed point without its message")
            runs[point] = Run({}, message)
            continue
        figures = {}
        for word in rest.split():
            name, equals, value = word.partition("=")
            if not equals or name not in FIGURES:
                raise ReportError(f"{where}: cannot read '{word}'")
            figures[name] = number_of(value, where)
        runs[point] = Run(figures, None)
    missing = {"command", "netlist", "bench"} - header.keys()
    if missing:
        raise ReportError(f"{path} has no " + ", ".join(sorted(missing)) + " line")
    if header["command"] != LEVELUP_COMMAND:
        raise ReportError(f"{path} was written by '{header['command']}', not by '{LEVELUP_COMMAND}'")
    if not runs:
        raise ReportError(f"{path} holds no point")
    return header, runs


def read_values(path):
    if not path.is_file():
        raise ReportError(f"{path} not found")
    values = []
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ReportError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            values.append((line["row"], line["where"], number_of(line["value"], f"{path}: {line['row']}")))
    return values


def read_pending(path):
    if not path.is_file():
        raise ReportError(f"{path} not found")
    entries = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, text = line.partition(" ")
            entries[key] = text.strip()
    return entries


def read_cdl(path):
    devices = []
    cell = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            cell = words[1]
            ports = words[2:]
        elif words[0][0].upper() == "M":
            if len(words) < 6:
                raise ReportError(f"{path}: cannot read '{line}'")
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            devices.append({"name": words[0], "nets": words[1:5], "model": words[5],
                            "w": sizes.get("w", "?"), "l": sizes.get("l", "?")})
    if cell is None or not devices:
        raise ReportError(f"{path} has no subcircuit with devices")
    return cell, ports, devices


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def git_state(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"git could not name the commit: {error}")
    return commit, not status.strip()


# CHECKS AGAINST THE REPORT
def check_values(values, rows, folders, areas, path):
    by_name = {row.name: row for row in rows}
    for name, where, value in values:
        row = by_name.get(name)
        if row is None:
            raise ReportError(f"{path}: row {name} is not in the configuration")
        if row.bench is None:
            if row.figure in areas and not math.isclose(areas[row.figure], value, rel_tol=1e-9):
                raise ReportError(f"{path}: {row.figure} area is {value} in {name} and {areas[row.figure]} elsewhere")
            areas[row.figure] = value
            continue
        run = folders.get(row.bench, {}).get(re.sub(r"[ =]", "_", where))
        if run is None or run.failure or row.figure not in run.figures:
            raise ReportError(f"{path}: {name} at '{where}' has no run of {row.bench} that printed {row.figure}")
        if not math.isclose(run.figures[row.figure], value, rel_tol=1e-6):
            raise ReportError(f"{path}: {name} at '{where}' is {value}, but its run printed {run.figures[row.figure]}")


def check_items(items, rows, runs):
    by_name = {row.name: row for row in rows}
    for item in items:
        row = by_name.get(item["name"])
        if row is None or row.bench is None or row.bench not in runs:
            continue
        failed = [point for point in row.points if point not in runs[row.bench] or runs[row.bench][point].failure]
        match = NO_VALUE.search(item["text"])
        if match and (int(match[1]) != len(failed) or int(match[2]) != len(row.points)):
            raise ReportError(f"row {row.name}: the report has {match[1]} of {match[2]} runs without a value, "
                              f"the run folders {len(failed)} of {len(row.points)}")
        if item["status"] == "pass" and failed:
            raise ReportError(f"row {row.name} passed in the report, but {len(failed)} of its runs gave no value")


# JUDGING
def holds(row, value):
    return row.limit is None or value <= row.limit


def applied_rows(bench, point, rows):
    """A shifter's binding rows at a point, and its stretch rows whose limit binds another shifter there."""
    here = [row for row in rows if row.bench is not None and point in row.points and row.limit is not None]
    binding = {(row.figure, row.limit) for row in here if not row.stretch}
    return [row for row in here if row.bench == bench and (not row.stretch or (row.figure, row.limit) in binding)]


def judge(bench, point, rows, runs):
    """Returns (works, words) for one shifter at one point."""
    run = runs.get(bench, {}).get(point)
    if run is None:
        return False, "has no run here"
    if run.failure:
        return False, "does not switch" if "never crosses" in run.failure else "was not measured"
    words = []
    for row in applied_rows(bench, point, rows):
        value = run.figures.get(row.figure)
        if value is None:
            return False, f"printed no {row.figure} for {row.name}"
        text = f"{row.name} ({number(value)} {row.unit} against {row.limit:g})"
        if not holds(row, value):
            return False, f"misses {text}"
        words.append(text)
    if "delay_ns" not in run.figures:
        return False, "printed no delay"
    return True, ("holds " + ", ".join(words)) if words else "switches, and no row with a limit applies here"


def choose(candidates):
    """candidates: (area, cell, works, words), any order. Returns the smallest working one, or None."""
    working = [candidate for candidate in candidates if candidate[2]]
    return min(working, key=lambda candidate: (candidate[0], candidate[1])) if working else None


# WRITING
def number(value):
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    if magnitude >= 2:
        return f"{value:.0f}"
    return f"{value:.{2 - magnitude}f}"


def volts(value):
    text = f"{value:g}"
    return text if "." in text else text + ".0"


def temperature(value):
    return f"{value:g}"


def point_label(point, corners):
    process = {"typ": "tt", "slow": "ss"}.get(point.corner.split("_")[0], point.corner)
    own = corners[point.corner]
    supplies = "own supplies, " if point == own else ""
    return f"{process}, {supplies}{temperature(point.temp)} C, VDD {volts(point.vdd)} V, VDDH {volts(point.vddh)} V"


def short_label(point, corners):
    process = {"typ": "tt", "slow": "ss"}.get(point.corner.split("_")[0], point.corner)
    return f"{process} {temperature(point.temp)} C VDD {volts(point.vdd)} V VDDH {volts(point.vddh)} V"


def ordered(points, corners):
    corner_order = list(corners)

    def key(point):
        own = corners[point.corner]
        return (corner_order.index(point.corner), point != own, point.temp != own.temp, -point.temp, -point.vdd,
                -point.vddh)

    return sorted(points, key=key)


def relative(text, root):
    return text.replace(str(root) + "/", "")


def reason(failure):
    """The command's message without the script and log names in front of it."""
    return re.sub(r"^(?:[\w.-]+: )?(?:\S*/\S+: )+", "", failure)


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


def topology_section(cell, bench, area, runs, rows, corners, root):
    points = set(runs)
    for row in rows:
        if row.bench == bench:
            points.update(row.points)
    figures = [name for name in FIGURES if any(name in run.figures for run in runs.values())
               or any(row.bench == bench and row.figure == name for row in rows)]

    out = [f"### {cell}", "", f"{cell} occupies {area:g} um2 by signoff's bounding box. Its bench is {bench}.", ""]
    remark = LOW_VDD_LEAKAGE_NOTE if cell in LOW_VDD_LEAKAGE_CELLS else None
    return out + figure_table(points, figures, runs, corners, "signoff took no figure from this run", remark)


def figure_table(points, figures, runs, corners, no_figure, remark=None):
    """The table of figures at each point, then the remark, if any, then the points without figures."""
    lines = []
    notes = []
    for point in ordered(points, corners):
        run = runs.get(point)
        cells = [point_label(point, corners)]
        if run is None:
            cells += ["not measured"] * len(figures)
            notes.append(f"{point_label(point, corners)}: not measured, because the run has no folder for this point.")
        elif run.failure:
            switch = "never crosses" in run.failure
            cells += ["does not switch" if switch and name == "delay_ns" else "not measured" for name in figures]
            notes.append(f"{point_label(point, corners)}: {'does not switch' if switch else 'not measured'}. "
                         f"The bench reports: {reason(run.failure)}. {no_figure}.")
        else:
            cells += [number(run.figures[name]) if name in run.figures else "not measured" for name in figures]
            for name in figures:
                if name not in run.figures:
                    notes.append(f"{point_label(point, corners)}: the bench printed no {name}.")
        lines.append(cells)

    out = table(["Point"] + [FIGURES[name] for name in figures], lines)
    if remark:
        out += ["", remark]
    if notes:
        out += ["", "Points without figures:", ""] + [f"- {note}" for note in notes]
    return out


def choice_section(benches, areas, rows, runs, corners):
    points = set()
    for bench in benches:
        points.update(runs.get(bench, {}))
        points.update(point for row in rows if row.bench == bench for point in row.points)

    lines = []
    for point in ordered(points, corners):
        candidates = []
        for bench, cell in benches.items():
            works, words = judge(bench, point, rows, runs)
            candidates.append((areas[cell], cell, works, words))
        chosen = choose(candidates)
        reasons = []
        for area, cell, works, words in sorted(candidates):
            if chosen is None or area < chosen[0] or cell == chosen[1]:
                reasons.append(f"{cell} {words}")
        lines.append([point_label(point, corners), chosen[1] if chosen else "none", "; ".join(reasons) + "."])
    return table(["Point", "Smallest working shifter", "Decided by"], lines)


def substitution_section(cells_dir):
    lines = []
    for cell in STUDY_CELLS:
        path = cells_dir / f"{cell}.cdl"
        if not path.is_file():
            raise ReportError(f"{path} not found")
        name, ports, devices = read_cdl(path)
        high = vddh_nets(devices) | (HIGH_INPUTS & set(ports))
        for device in devices:
            paper = PAPER_DEVICES.get(device["name"]) if cell != "LSDCVS_X1" else "DCVS device, threshold not stated"
            thick = device["model"].startswith("sg13_hv_")
            reaches = sorted(set(device["nets"]) & high)
            if thick and paper and "high-Vth" in paper:
                why = "high-Vth in the paper"
                if reaches:
                    why += ", and on VDDH nets " + ", ".join(reaches)
            elif thick and reaches:
                why = "on VDDH nets " + ", ".join(reaches)
            elif thick:
                why = "thick oxide on VDD nets only"
            elif reaches:
                why = "thin oxide on VDDH nets " + ", ".join(reaches)
            else:
                why = "on VDD nets only"
            lines.append([name, device["name"], paper or "not in the paper", device["model"],
                          f"{device['w']} / {device['l']}", why])
    return table(["Cell", "Device", "Paper's device", "Ours", "W / L", "Why"], lines)


def vddh_nets(devices):
    """Nets joined to VDDH through device channels, with VSS and VDD taken as fixed rails."""
    reached = {"VDDH"}
    grown = True
    while grown:
        grown = False
        for device in devices:
            drain, _, source, _ = device["nets"]
            for one, other in ((drain, source), (source, drain)):
                if one in reached and other not in reached and other not in ("VSS", "VDD"):
                    reached.add(other)
                    grown = True
    return reached


def reference_section(reference, error, rows, corners):
    kit_areas = {row.limit for row in rows if row.bench is None and row.name.endswith("within_kit_area")}
    area = f"{number(kit_areas.pop())} um2, as the area rows take it" if len(kit_areas) == 1 else "not given"
    out = ["sg13g2_LevelUp, the level shifter of the kit's I/O library, is simulated on the same bench as our "
           "shifters. A wrapper subcircuit gives it our port order, with A, Y, VDD and VDDH on its i, o, vdd and "
           "iovdd. It is in no row of the run and serves only as a reference, so its figures come from a run of "
           "their own and not from the signoff run.", ""]
    if reference is None:
        out += table(["Item", "Value"], [["Command", f"`{LEVELUP_COMMAND}`"], ["Area", area],
                                         ["Figures", f"not measured, because {error}"]])
        return out

    header, runs = reference
    out += table(["Item", "Value"], [["Command", f"`{header['command']}`"], ["Netlist", header["netlist"]],
                                     ["Bench", header["bench"]], ["Area", area]])
    points = set(runs) | set(corners.values())
    figures = [name for name in FIGURES if any(name in run.figures for run in runs.values())]
    return out + [""] + figure_table(points, figures, runs, corners, "The reference has no figure at this point")


def missed_section(report, rows, runs, corners, pending, root):
    by_name = {row.name: row for row in rows}
    out = []
    for item in report["checks"]["spec"]["items"]:
        if item["status"] == "pass":
            continue
        row = by_name.get(item["name"])
        limit = f", at most {row.limit:g} {row.unit}" if row and row.limit is not None else ""
        about = f" ({row.about}{limit})" if row else ""
        words = [f"- **{item['name']}**{about}, {item['status']}: {relative(item['text'], root)}."]
        if row and row.bench in runs:
            failed = [point for point in row.points if point not in runs[row.bench] or runs[row.bench][point].failure]
            measured = [runs[row.bench][point].figures.get(row.figure) for point in row.points if point not in failed]
            measured = [value for value in measured if value is not None]
            if failed:
                words.append(" No figure at " + "; ".join(short_label(point, corners) for point in failed) + ".")
                if measured:
                    words.append(f" The worst of the other {len(measured)} points is {number(max(measured))} "
                                 f"{row.unit}.")
        if item.get("pending"):
            words.append(f" Pending entry: {item['pending']}")
        out.append("".join(words))

    stretch = []
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.fullmatch(note)
        if match:
            entry = pending.get(f"ivlift-stretch:{match[1]}")
            line = f"- **{match[1]}**, {match[2]}: {relative(match[3], root)}."
            if entry:
                line += f" Pending entry: {entry}"
            stretch.append(line)

    others = [f"- {key}: {text}" for key, text in pending.items()
              if key.startswith("ivlift-sizing:") or key.startswith("ivlift-study:")]

    result = ["These binding rows of the run failed or gave no value:", ""] + (out or ["- none"])
    result += ["", "These stretch rows, which gate nothing, were missed or not measured:", ""] + (stretch or ["- none"])
    result += ["", "signoff/pending holds these entries on the sizing and the study:", ""] + (others or ["- none"])
    return result


def paper_section():
    out = [f"These figures are quoted from \"{PAPER}\", section 4 (Tables 1, 2 and 3), as context only. They come "
           "from schematic simulations in 45 nm and 90 nm processes at VDDH 1.8 V and 3 V, and they are not "
           "comparable with the extracted SG13G2 figures above.", ""]
    out += ["Table 1 of the paper, proposed shifter in 90 nm:", ""]
    out += table(["VDDL (V)", "VDDH (V)", "Power (uW)", "Delay (ns)", "PDP (fJ)"], PAPER_TABLE_1)
    out += ["", "Table 2 of the paper, proposed shifter in 45 nm:", ""]
    out += table(["VDDL (V)", "VDDH (V)", "Power (nW)", "Delay (ns)", "PDP (fJ)"], PAPER_TABLE_2)
    out += ["", "Table 3 of the paper, 45 nm, VDDL 1 V and VDDH 1.8 V:", ""]
    out += table(["Circuit", "Power (nW)", "PDP (fJ)"], PAPER_TABLE_3)
    return out


def run_section(report, report_path, root, commit, clean_tree):
    inputs = report["inputs"]
    if not isinstance(inputs, dict) or not inputs:
        raise ReportError(f"{report_path} lists no inputs")
    lines = []
    for name, digest in inputs.items():
        path = root / name
        state = "matches the tree" if path.is_file() and sha256(path) == digest else "differs from the tree"
        lines.append([name, str(digest)[:12], state])
    not_run = ", ".join(report.get("not_run", [])) or "none"
    tree = "a clean tree" if clean_tree else "uncommitted changes in the tree"
    out = [f"The run is signoff {report['version']} on project {report['name']}, verdict {report['verdict']}, "
           f"with these checks not run: {not_run}. This file was generated on commit {commit} with {tree}. "
           "The report names these inputs by their SHA-256:", ""]
    return out + table(["Input", "SHA-256", "Now"], lines)


def write(args):
    root = args.root
    report = read_json(args.report)
    report_path = pathlib.Path(args.report)
    spec_dir = report_path.parent / "spec"
    corners, processes, bench_cells, rows = read_config(args.config, root)
    benches = {bench: cell for bench, cell in bench_cells.items() if cell in STUDY_CELLS}
    if set(benches.values()) != set(STUDY_CELLS):
        raise ReportError(f"{args.config} has no study bench for "
                          + ", ".join(sorted(set(STUDY_CELLS) - set(benches.values()))))

    folders = {}
    runs = {}
    for bench in benches:
        folders[bench], runs[bench] = read_runs(spec_dir, bench, corners)
        if not runs[bench]:
            raise ReportError(f"{spec_dir / bench} holds no runs")
    areas = {}
    check_values(read_values(spec_dir / "values.csv"), rows, folders, areas, spec_dir / "values.csv")
    check_items(report["checks"]["spec"]["items"], rows, runs)
    for cell in STUDY_CELLS:
        if cell not in areas:
            raise ReportError(f"the run gives no area for {cell}")
    pending = read_pending(args.pending)
    commit, clean_tree = git_state(root)

    # A reference file named on the command line must be good. The default one may be
    # missing or stale, and then the row is shown as not measured.
    reference = None
    reference_error = None
    try:
        reference = read_reference(args.reference or LEVELUP_FIGURES, processes)
    except ReportError as error:
        if args.reference is not None:
            raise
        reference_error = str(error)

    out = ["<!-- Generated by benches/study_report.py from a signoff report. Do not edit; run the generator again. -->",
           "",
           "# Shifter study",
           "",
           "This file is generated by benches/study_report.py from the report of one signoff run, and edits to it "
           "are lost when it is generated again.",
           ""]
    out += run_section(report, report_path, root, commit, clean_tree)
    source = relative(str(args.reference or LEVELUP_FIGURES), root)
    if reference:
        out += ["", f"The kit reference rows were made by `{reference[0]['command']}`, which extracts the kit's "
                    f"sg13g2_LevelUp and runs benches/shifter.sp on it, and were read from {source}."]
    else:
        out += ["", f"The kit reference rows were not measured, because {source} could not be read. They are made "
                    f"by `{LEVELUP_COMMAND}`."]
    out += ["",
            "## Design",
            "",
            "We compare the three up-shifters of \"" + PAPER + "\" after re-sizing them for SG13G2: the DCVS "
            "shifter LSDCVS_X1, the diode-loaded LSDIO_X1 and LSSLP_X1, which adds sleep headers. Each is simulated "
            "by signoff on the rc extraction of its layout. A is driven at 1 MHz through the kit's sg13g2_inv_1 on a "
            "supply of its own, and Y drives 10 fF. Delay is the larger of the rising and falling delays, power and "
            "leakage are the sums over VDD and VDDH, and leakage is the larger of A = 0 and A = 1. Standby counts "
            "VDDH alone. VDD stays up in standby and the input inverter on it leaks as when awake, so at the typical "
            "and slow corners the sleep mode saves little or none of the cell's total leakage.",
            "",
            "Every figure of our shifters below was printed by the study benches in that run and is read from the "
            "command log of each run folder beside the report. Where spec/values.csv holds a row's value, it must "
            "equal the run's figure, and the report's counts of runs without a value must match the run folders, or "
            "no file is written. A run that gave no value is shown without figures, with the message of its bench.",
            "",
            "## Results",
            ""]
    for bench, cell in sorted(benches.items(), key=lambda entry: STUDY_CELLS.index(entry[1])):
        out += topology_section(cell, bench, areas[cell], runs[bench], rows, corners, root) + [""]

    out += ["## Smallest shifter at each point",
            "",
            "At each point the shifter of least area is chosen among those that switch there and hold every "
            "binding row that applies at that point. A stretch row is also applied where the same limit binds "
            "another shifter at that point, so LSDCVS_X1 is held to the 50 ns low-VDD limit. Area rows are not "
            "applied, because area is what ranks the shifters. Note that LSSLP_X1 also offers a sleep mode, which "
            "the other two lack.",
            ""]
    out += choice_section(benches, areas, rows, runs, corners)
    out += ["", "## Kit reference", ""]
    out += reference_section(reference, reference_error and relative(reference_error, root), rows, corners)
    out += ["",
            "## Thick-oxide substitution",
            "",
            "The paper builds its shifters from low-Vth and high-Vth 1 V devices. The kit has no high-Vth thin-oxide "
            "device, so we use sg13_hv_* thick-oxide devices wherever the paper has a high-Vth device or 3.3 V can "
            "appear across the device, and sg13_lv_* devices for the inverter on VDD. A net reaches VDDH when a "
            "device channel joins it to VDDH or when it is a VDDH-domain input (SLEEP_N). The paper's thresholds are "
            f"those of \"{PAPER}\", section 3, and the devices are read from the committed schematics.",
            ""]
    out += substitution_section(args.cells)
    out += ["", "## Missed targets", ""]
    out += missed_section(report, rows, runs, corners, pending, root)
    out += ["", "## The paper's figures", ""]
    out += paper_section()

    text = "\n".join(out) + "\n"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the shifter study from a signoff report.")
    parser.add_argument("report", nargs="?", default=REPORT, type=pathlib.Path)
    parser.add_argument("--config", default=CONFIG, type=pathlib.Path)
    parser.add_argument("--pending", default=PENDING, type=pathlib.Path)
    parser.add_argument("--cells", default=CELLS, type=pathlib.Path)
    parser.add_argument("--reference", type=pathlib.Path,
                        help="figures of benches/levelup_study.sh (default build/bench/levelup_study/figures.txt)")
    parser.add_argument("--out", default=OUT, type=pathlib.Path)
    parser.add_argument("--root", default=ROOT, type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        write(args)
    except ReportError as error:
        print(f"study_report: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, ValueError, OSError) as error:
        print(f"study_report: cannot read the run: {error!r}", file=sys.stderr)
        return 1
    print(f"study_report: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
