#!/usr/bin/env python3

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
import standby_figures  # noqa: E402
import y_off_hand_sum  # noqa: E402

BUILD = ROOT / "build" / "crosscheck"
EXTRACTED = BUILD / "extracted"
REPORT = BUILD / "report.txt"
KIT = "ihp-sg13g2"
JOBS = 3

CELLS = ("LSDCVS_X1", "LSDIO_X1", "LSSLP_X1")
STUDY_DECKS = {"LSDCVS_X1": "shifter", "LSDIO_X1": "shifter", "LSSLP_X1": "shifter_slp"}
WAKE_CELL = "LSSLP_X1"

# POINTS
# name: models temperature vdd vddh, as in benches/run_bench.sh
POINTS = {
    "tt": ("mos_tt", 25, 1.2, 3.3),
    "ss": ("mos_ss", 125, 1.08, 3.0),
}

# TOLERANCES
# Relative to the study's value, and far inside a factor of 2. A swapped edge
# shows only while a cell's rising and falling delays differ by more than the
# delay tolerance, so that gap is checked as well (edge_gap).
DELAY_TOLERANCE = 0.05
POWER_TOLERANCE = 0.05
WAKE_TOLERANCE = 0.05

LOAD_FARAD = 10e-15
FREQUENCY_HZ = 1e6
PERIOD = 1e-6

NETS = {"a", "sleep_n", "y", "vdd", "vddh", "vss"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


LEGEND = f"""
The first value comes from the study's deck run by benches/run_bench.sh, and the
second from benches/crosscheck_shifter.sp or benches/crosscheck_wake.sp, whose
waveforms are read by benches/crosscheck.py. The tolerance is {DELAY_TOLERANCE:.0%} for delay,
{POWER_TOLERANCE:.0%} for power and {WAKE_TOLERANCE:.0%} for wake.
In the cv2f_floor_uw rows the first value is the lower of the two power figures,
the second is the load's 10 fF x VDDH^2 x 1 MHz, and the error is the margin.
In the edge_gap rows the values are the study's rising and falling delays, and
the error is their difference over the larger, which must exceed {DELAY_TOLERANCE:.0%}.
"""


class CheckError(Exception):
    pass


# WAVEFORMS
def read_waveform(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise CheckError(f"{path} is empty")

    header = lines[0].split()
    if header != ["time", *names]:
        raise CheckError(f"{path}: columns are {' '.join(header)}, not time {' '.join(names)}")

    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise CheckError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        for name, field in zip(header, fields):
            if not NUMBER.fullmatch(field):
                raise CheckError(f"{path}:{number}: {name} = '{field}' is not a number")
            columns[name].append(float(field))

    time = columns["time"]
    if len(time) < 2:
        raise CheckError(f"{path} holds fewer than two time points")
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise CheckError(f"{path}:{index + 2}: time runs backwards")
    return columns


def crossings(time, values, level):
    """Times at which values pass level, by linear interpolation, each with +1 rising or -1 falling."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            sense = 1
        elif before > level >= after:
            sense = -1
        else:
            continue
        fraction = (level - before) / (after - before)
        found.append((time[index - 1] + fraction * (time[index] - time[index - 1]), sense))
    return found


def first_crossing(time, values, level, sense, start, stop, what):
    for moment, direction in crossings(time, values, level):
        if direction == sense and start <= moment < stop:
            return moment
    edge = "rises" if sense > 0 else "falls"
    raise CheckError(f"{what} never {edge} through {level:g} V between {start * 1e9:g} ns and {stop * 1e9:g} ns")


def edge_delays(wave, vdd, vddh):
    """Rising and falling delays in ns, from A at half VDD to Y at half VDDH."""
    time, a, y = wave["time"], wave["v(a)"], wave["v(y)"]
    end = time[-1]
    a_rise = first_crossing(time, a, vdd / 2, 1, 0.0, end, "A")
    a_fall = first_crossing(time, a, vdd / 2, -1, a_rise, end, "A")
    y_rise = first_crossing(time, y, vddh / 2, 1, a_rise, a_fall, "Y after A rises")
    y_fall = first_crossing(time, y, vddh / 2, -1, a_fall, end, "Y after A falls")
    return (y_rise - a_rise) * 1e9, (y_fall - a_fall) * 1e9


def average_power_uw(wave, supply, volts, start, stop):
    """Average power drawn from one supply over [start, stop], by the trapezoid rule."""
    time, current = wave["time"], wave[f"i(v{supply})"]
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise CheckError(f"the waveform spans {time[0]:g} s to {time[-1]:g} s, not {start:g} s to {stop:g} s")

    def power(index):
        return -current[index] * volts

    energy = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        low = power(index - 1) + (power(index) - power(index - 1)) * (left - time[index - 1]) / span
        high = power(index - 1) + (power(index) - power(index - 1)) * (right - time[index - 1]) / span
        energy += (low + high) / 2 * (right - left)
    return energy / (stop - start) * 1e6


def wake_ns(wave, vddh, final_high):
    """From SLEEP_N rising through half VDDH to Y's last crossing of half VDDH."""
    time, sleep_n, y = wave["time"], wave["v(sleep_n)"], wave["v(y)"]
    half = vddh / 2
    wake = first_crossing(time, sleep_n, half, 1, 0.0, time[-1], "SLEEP_N")

    # Y must sit at its rail at the end, as the study's own wake figure requires.
    if final_high and y[-1] < standby_figures.SETTLED_HIGH * vddh:
        raise CheckError(f"Y ends at {y[-1]:g} V, below {standby_figures.SETTLED_HIGH * vddh:g} V")
    if not final_high and y[-1] > standby_figures.SETTLED_LOW * vddh:
        raise CheckError(f"Y ends at {y[-1]:g} V, above {standby_figures.SETTLED_LOW * vddh:g} V")

    passes = crossings(time, y, half)
    if not passes:
        raise CheckError(f"Y never crosses {half:g} V")
    moment, sense = passes[-1]
    if (sense > 0) != final_high:
        raise CheckError(f"Y's last crossing of {half:g} V is in the wrong sense")
    if moment <= wake:
        raise CheckError(f"Y's last crossing of {half:g} V comes before SLEEP_N rises")
    return (moment - wake) * 1e9


# COMPARISON
def finite(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{value!r} is not a finite number")
    return value


def relative_error(first, second):
    finite(first)
    finite(second)
    if first <= 0:
        raise CheckError(f"the study's value {first:g} is not positive")
    return (second - first) / first


def compare(figure, cell, corner, first, second, tolerance):
    row = {"figure": figure, "cell": cell, "corner": corner, "first": first, "second": second}
    try:
        error = relative_error(first, second)
    except CheckError as problem:
        return {**row, "error": None, "passed": False, "note": str(problem)}
    passed = abs(error) <= tolerance
    note = "" if passed else f"outside {tolerance * 100:g}%"
    return {**row, "error": error, "passed": passed, "note": note}


def floor_row(cell, corner, powers, vddh):
    """The load alone draws C VDDH^2 f, so the lower power estimate must exceed it."""
    floor = LOAD_FARAD * vddh**2 * FREQUENCY_HZ * 1e6
    row = {"figure": "cv2f_floor_uw", "cell": cell, "corner": corner, "second": floor}
    try:
        for value in powers:
            finite(value)
    except CheckError as problem:
        return {**row, "first": None, "error": None, "passed": False, "note": str(problem)}
    least = min(powers)
    passed = least > floor
    return {**row, "first": least, "error": least / floor - 1, "passed": passed,
            "note": "" if passed else "power below the floor"}


def edge_gap_row(cell, corner, rise, fall):
    try:
        gap = abs(finite(rise) - finite(fall)) / max(rise, fall)
    except CheckError as problem:
        return failed_row("edge_gap", cell, corner, problem)
    passed = gap > DELAY_TOLERANCE
    note = "" if passed else f"edges within {DELAY_TOLERANCE * 100:g}%, so a swap would pass"
    return {"figure": "edge_gap", "cell": cell, "corner": corner, "first": rise, "second": fall,
            "error": gap, "passed": passed, "note": note}


def failed_row(figure, cell, corner, problem):
    return {"figure": figure, "cell": cell, "corner": corner, "first": None, "second": None,
            "error": None, "passed": False, "note": str(problem)}


def table(rows):
    def number(value):
        return "-" if value is None else f"{value:.4g}"

    head = ("figure", "cell", "corner", "first", "second", "error %", "result")
    body = []
    for row in rows:
        error = "-" if row["error"] is None else f"{row['error'] * 100:+.2f}"
        result = "pass" if row["passed"] else "FAIL"
        if row["note"]:
            result += f" ({row['note']})"
        body.append((row["figure"], row["cell"], row["corner"], number(row["first"]),
                     number(row["second"]), error, result))
    widths = [max(len(line[column]) for line in (head, *body)) for column in range(len(head) - 1)]
    lines = []
    for line in (head, *body):
        lines.append("  ".join(field.ljust(width) for field, width in zip(line, widths)) + "  " + line[-1])
    return "\n".join(lines) + "\n"


# RUNS
def kit_environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise CheckError(f"{spiceinit} not found")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice not found")
    return {**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"}, spiceinit


def extract():
    shutil.rmtree(EXTRACTED, ignore_errors=True)
    command = ["signoff", "extract", "signoff/ivlift.toml", "LSDIO_X1", "LSSLP_X1", "LSDCVS_X1",
               "--to", str(EXTRACTED.relative_to(ROOT)), "-j", "1"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"cannot run signoff: {error.strerror}") from None
    if done.returncode != 0:
        raise CheckError(f"signoff extract exited {done.returncode}: {done.stderr.strip()[:300]}")


def ports(netlist, cell):
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"cannot read {netlist}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CheckError(f"{netlist} does not define {cell}")
    names = [name.lower() for name in match[1].split()]
    unknown = [name for name in names if name not in NETS]
    if unknown:
        raise CheckError(f"{netlist}: port {unknown[0]} of {cell} has no net in the crosscheck decks")
    missing = sorted(NETS - {"sleep_n"} - set(names))
    if missing:
        raise CheckError(f"{netlist}: {cell} has no port {missing[0]}")
    return names


def run_second(deck, cell, point, environment, spiceinit):
    """Runs a crosscheck deck at one point and returns its run folder."""
    netlist = EXTRACTED / f"{cell}.spice"
    nodes = ports(netlist, cell)
    run = BUILD / "second" / f"{deck}-{cell}" / point
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    shutil.copy(spiceinit, run / ".spiceinit")
    shutil.copy(netlist, run / "cell.spice")
    models, temperature, vdd, vddh = POINTS[point]
    (run / "corner.spice").write_text(y_off_hand_sum.header(models, temperature, vdd, vddh))

    title, *body = (ROOT / "benches" / f"{deck}.sp").read_text().splitlines()
    found = [index for index, line in enumerate(body) if line.lower().startswith("xdut ")]
    if len(found) != 1:
        raise CheckError(f"benches/{deck}.sp has no single Xdut line")
    body[found[0]] = f"Xdut {' '.join(nodes)} {cell}"
    (run / "deck.sp").write_text("\n".join([title, ".include corner.spice", ".include cell.spice", *body]) + "\n")

    with open(run / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise CheckError(f"ngspice exited {done.returncode}, see {run / 'run.log'}")
    errors = [line.strip() for line in (run / "run.log").read_text(errors="replace").splitlines()
              if figures.ERROR.search(line)]
    if errors:
        raise CheckError(f"ngspice reported an error: {errors[0]}")
    return run


def run_first(deck, cell, post, environment):
    """Runs a study deck at tt and ss with benches/run_bench.sh and returns its output folder."""
    out = BUILD / "first" / f"{deck}-{cell}"
    shutil.rmtree(out, ignore_errors=True)
    command = ["bash", str(ROOT / "benches" / "run_bench.sh"), "--deck", str(ROOT / "benches" / f"{deck}.sp"),
               "--cell", cell, "--netlist", str(EXTRACTED / f"{cell}.spice"), "--jobs", "1",
               "--out", str(out), "--post", str(ROOT / "benches" / f"{post}.py"), *POINTS]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (out / "run_bench.err").parent.mkdir(parents=True, exist_ok=True)
    (out / "run_bench.err").write_text(done.stderr)
    return out


def first_log(out, point):
    """The ngspice log of one study run, once run_bench.sh has read its figures from it."""
    run = out / point
    error = run / "figures.err"
    if error.is_file() and error.read_text().strip():
        raise CheckError(f"study run failed: {error.read_text().strip().splitlines()[0]}")
    if not (run / "figures.txt").is_file() or not (run / "run.log").is_file():
        said = (out / "run_bench.err").read_text().strip().splitlines() if (out / "run_bench.err").is_file() else []
        raise CheckError(f"study run left no figures in {run}" + (f": {said[0]}" if said else ""))
    return run / "run.log"


# CHECKS
def study_shifter(out, point):
    log = first_log(out, point)
    try:
        raw = figures.raw_values(log.read_text(errors="replace"), str(log))
    except figures.BenchError as problem:
        raise CheckError(str(problem)) from None
    return {
        "delay_rise_ns": raw["delay_rise_ns"],
        "delay_fall_ns": raw["delay_fall_ns"],
        "power_uw": figures.figures(raw)["power_uw"],
        "power_vdd_uw": raw["power_vdd_uw"],
    }


def second_shifter(run, point):
    _, _, vdd, vddh = POINTS[point]
    wave = read_waveform(run / "wave.txt", ["v(a)", "v(y)", "i(vvdd)", "i(vvddh)"])
    rise, fall = edge_delays(wave, vdd, vddh)
    power_vdd = average_power_uw(wave, "vdd", vdd, 0.0, PERIOD)
    power_vddh = average_power_uw(wave, "vddh", vddh, 0.0, PERIOD)
    return {
        "delay_rise_ns": rise,
        "delay_fall_ns": fall,
        "power_uw": power_vdd + power_vddh,
        "power_vdd_uw": power_vdd,
    }


def study_wake(out, point):
    log = first_log(out, point)
    try:
        measures = standby_figures.read_measures(log)
        return {f"wake_{state}_ns": standby_figures.wake_ns(measures, state) for state in ("a0", "a1")}
    except standby_figures.FigureError as problem:
        raise CheckError(str(problem)) from None


def second_wake(run, point):
    vddh = POINTS[point][3]
    found = {}
    for state, final_high in (("a0", False), ("a1", True)):
        wave = read_waveform(run / f"wake_{state}.txt", ["v(sleep_n)", "v(y)"])
        try:
            found[f"wake_{state}_ns"] = wake_ns(wave, vddh, final_high)
        except CheckError as problem:
            raise CheckError(f"wake with A = {state[1]}: {problem}") from None
    return found


def gather(read, *where):
    """The values of one side, or the reason it has none."""
    try:
        return read(*where), None
    except (CheckError, OSError) as problem:
        return None, problem


def rows_for(cell, point, first, second, tolerances):
    """One row per figure, failed with its reason when either side has no value."""
    study, study_problem = first
    own, own_problem = second
    rows = []
    for name, tolerance in tolerances.items():
        if study_problem:
            rows.append(failed_row(name, cell, point, f"first: {study_problem}"))
        elif own_problem:
            rows.append(failed_row(name, cell, point, f"second: {own_problem}"))
        else:
            rows.append(compare(name, cell, point, study[name], own[name], tolerance))
    return rows


def shifter_rows(cell, point, first_out, second_run):
    first = gather(study_shifter, first_out, point)
    second = gather(lambda: second_shifter(second_run.result(), point))
    tolerances = {
        "delay_rise_ns": DELAY_TOLERANCE,
        "delay_fall_ns": DELAY_TOLERANCE,
        "power_uw": POWER_TOLERANCE,
        "power_vdd_uw": POWER_TOLERANCE,
    }
    rows = rows_for(cell, point, first, second, tolerances)

    if first[1] or second[1]:
        rows.append(failed_row("cv2f_floor_uw", cell, point, "no power to hold against the floor"))
    else:
        rows.append(floor_row(cell, point, (first[0]["power_uw"], second[0]["power_uw"]), POINTS[point][3]))
    if first[1]:
        rows.append(failed_row("edge_gap", cell, point, "no study delays"))
    else:
        rows.append(edge_gap_row(cell, point, first[0]["delay_rise_ns"], first[0]["delay_fall_ns"]))
    return rows


def wake_rows(point, first_out, second_run):
    first = gather(study_wake, first_out, point)
    second = gather(lambda: second_wake(second_run.result(), point))
    return rows_for(WAKE_CELL, point, first, second, {"wake_a0_ns": WAKE_TOLERANCE, "wake_a1_ns": WAKE_TOLERANCE})


def main():
    rows = []
    try:
        environment, spiceinit = kit_environment()
        extract()
        for cell in CELLS:
            ports(EXTRACTED / f"{cell}.spice", cell)
    except CheckError as problem:
        print(f"crosscheck: {problem}", file=sys.stderr)
        rows = [failed_row("all", "-", "-", problem)]
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            second = {}
            for cell in CELLS:
                for point in POINTS:
                    second[cell, point] = pool.submit(run_second, "crosscheck_shifter", cell, point,
                                                      environment, spiceinit)
            for point in POINTS:
                second["wake", point] = pool.submit(run_second, "crosscheck_wake", WAKE_CELL, point,
                                                    environment, spiceinit)
            first = {cell: pool.submit(run_first, STUDY_DECKS[cell], cell, "figures", environment)
                     for cell in CELLS}
            first["wake"] = pool.submit(run_first, "standby_slp", WAKE_CELL, "standby_figures", environment)

            for cell in CELLS:
                for point in POINTS:
                    rows += shifter_rows(cell, point, first[cell].result(), second[cell, point])
            for point in POINTS:
                rows += wake_rows(point, first["wake"].result(), second["wake", point])

    text = table(rows) + LEGEND
    BUILD.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(text, end="")
    failed = sum(not row["passed"] for row in rows)
    if failed:
        print(f"crosscheck: {failed} of {len(rows)} checks failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
