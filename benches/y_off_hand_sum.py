#!/usr/bin/env python3

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import standby_figures  # noqa: E402

KIT = "ihp-sg13g2"
CELL = "LSSLP_X1"
MODELS, TEMPERATURE, VDD, VDDH = "mos_ss", 125, 1.08, 3.0

# The nets between Y and the rails in standby, and every device that touches them.
# No gate sits on these nets, so at DC the current into Y leaves only through
# the channels and junctions of these devices.
OUTPUT_NETS = ("Y", "YP", "VO", "NF")
OUTPUT_DEVICES = ("MP10", "MP7", "MP8", "MN3", "MNF")
PROBED_NETS = ("NH", "SLB", "YP", "VO", "NF")
TERMINALS = ("d", "g", "s", "b")

# A factor of 2 in either direction must fail.
TOLERANCE = 0.1


class HandSumError(Exception):
    pass


def ngspice(folder, deck, text):
    (folder / deck).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / deck).with_suffix(".log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b", log, re.IGNORECASE):
        raise HandSumError(f"ngspice failed on {folder / deck}")
    return log


def printed(log, names, origin):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if len(found) != 1 or not standby_figures.NUMBER.fullmatch(found[0]):
            raise HandSumError(f"{origin}: no single number for {name}")
        values[name] = float(found[0])
    return values


def header(models=MODELS, temperature=TEMPERATURE, vdd=VDD, vddh=VDDH):
    return (f".lib cornerMOSlv.lib {models}\n.lib cornerMOShv.lib {models}\n.temp {temperature}\n"
            f".param vdd={vdd} vddh={vddh}\n")


def run_folder(folder):
    """An empty folder holding the kit's .spiceinit, which finds the models through $PDK."""
    if "PDK_ROOT" not in os.environ:
        raise HandSumError("PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file() or not shutil.which("ngspice"):
        raise HandSumError(f"needs ngspice and {spiceinit}")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")


def devices(netlist):
    # Lines written by cdl2spice: XNAME D G S B MODEL w=... l=...
    found = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][1:].upper() in OUTPUT_DEVICES and words[0][0] in "xX":
            found[words[0][1:].upper()] = words
    missing = [name for name in OUTPUT_DEVICES if name not in found]
    if missing:
        raise HandSumError(f"{netlist}: no device {', '.join(missing)}")
    for name, words in found.items():
        for net in words[1:5]:
            if net.upper() not in (*OUTPUT_NETS, *PROBED_NETS, "VDDH", "VSS", "SLEEP_N"):
                raise HandSumError(f"{netlist}: {name} has the net {net}, which this sum does not know")
    return found


# STATES
# (A, Y) for each standby operating point, named as in benches/standby_slp.sp
STATES = {"a0_ylow": (0.0, 0.0), "a0_yhigh": (0.0, VDDH), "a1_yhigh": (VDD, VDDH), "a1_ylow": (VDD, 0.0)}


def net_voltages(folder):
    """The standby operating point of the cell in each state, with Y held by an ideal source."""
    lines = ["LSSLP_X1 standby nets", header(), ".include cell.spice", ".option rshunt=1e17 abstol=1e-16",
             f"Vvdd vdd 0 {VDD}", f"Vvddh vddh 0 {VDDH}", "Vvss vss 0 0", "Vsleep sleep_n 0 0"]
    for state, (a, y) in STATES.items():
        lines += [f"Va_{state} a_{state} 0 {a}", f"Vy_{state} y_{state} 0 {y}",
                  f"X{state} a_{state} sleep_n y_{state} vdd vddh vss {CELL}"]
    lines += [".control", "op"]
    names = []
    for state in STATES:
        for net in PROBED_NETS:
            name = f"{net.lower()}_{state}"
            names.append(name)
            lines.append(f"let {name} = v(x{state}.{net.lower()})")
        lines.append("print " + " ".join(f"{net.lower()}_{state}" for net in PROBED_NETS))
    lines += [".endc", ".end"]
    log = ngspice(folder, "nets.sp", "\n".join(lines) + "\n")
    values = printed(log, names, folder / "nets.log")
    voltages = {}
    for state, (a, y) in STATES.items():
        voltages[state] = {"VDDH": VDDH, "VSS": 0.0, "SLEEP_N": 0.0, "Y": y}
        voltages[state] |= {net: values[f"{net.lower()}_{state}"] for net in PROBED_NETS}
    return voltages


def device_current(folder, words, voltages, state):
    """Current from the output nets into one device, from an operating point of that device alone."""
    name, nets, model, sizes = words[0][1:].upper(), [net.upper() for net in words[1:5]], words[5], words[6:]
    lines = [f"{name} alone, {state}", header(), f"X{name} d g s b {model} {' '.join(sizes)}"]
    for terminal, net in zip(TERMINALS, nets):
        lines.append(f"V{terminal} {terminal} 0 {voltages[net]!r}")
    lines += [".control", "op"]
    lines += [f"let i_{terminal} = -i(v{terminal})" for terminal in TERMINALS]
    lines += ["print " + " ".join(f"i_{terminal}" for terminal in TERMINALS), ".endc", ".end"]
    deck = f"{name.lower()}_{state}.sp"
    log = ngspice(folder, deck, "\n".join(lines) + "\n")
    currents = printed(log, [f"i_{terminal}" for terminal in TERMINALS], folder / deck)
    return sum(currents[f"i_{terminal}"] for terminal, net in zip(TERMINALS, nets) if net in OUTPUT_NETS)


def main():
    parser = argparse.ArgumentParser(
        description="Compare y_off_na of benches/standby_slp.sp at ss 125 C with a hand sum of the "
                    "currents of the devices on the output nets, each from an operating point of its own.")
    parser.add_argument("--cdl", type=Path, help=f"schematic (default: cells/{CELL}.cdl)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bench" / "y_off_hand_sum",
                        help="run folder (default: build/bench/y_off_hand_sum)")
    args = parser.parse_args()

    folder = args.out.resolve()
    try:
        run_folder(folder)
    except HandSumError as error:
        print(f"y_off_hand_sum: {error}", file=sys.stderr)
        return 2

    try:
        # NETLIST
        netlist = folder / "cell.spice"
        command = [sys.executable, str(ROOT / "benches" / "cdl2spice.py"), CELL, "--out", str(netlist)]
        if args.cdl:
            command += ["--cdl", str(args.cdl.resolve())]
        if subprocess.run(command, capture_output=True).returncode != 0:
            raise HandSumError(f"cdl2spice could not convert {args.cdl or f'cells/{CELL}.cdl'}")

        # BENCH
        deck = (ROOT / "benches" / "standby_slp.sp").read_text().split("\n")
        bench = "\n".join([deck[0], header(), ".include cell.spice", *deck[1:]])
        (folder / "bench.log").write_text(ngspice(folder, "bench.sp", bench))
        measures = standby_figures.read_measures(folder / "bench.log")
        bench_y_off = standby_figures.figures(measures)["y_off_na"]

        # HAND SUM
        voltages = net_voltages(folder)
        found = devices(netlist)
        rows, worst = [], 0.0
        for state in STATES:
            parts = [device_current(folder, found[name], voltages[state], state) * 1e9 for name in OUTPUT_DEVICES]
            total = sum(parts)
            measured = measures[f"y_current_{state}_na"]
            ratio = total / measured if measured else float("inf")
            worst = max(worst, abs(ratio - 1))
            rows.append((state, parts, total, measured, ratio))
    except (HandSumError, standby_figures.FigureError) as error:
        print(f"y_off_hand_sum: {error}", file=sys.stderr)
        return 1

    # REPORT
    print(f"{CELL} at {MODELS} {TEMPERATURE} C, VDD {VDD} V, VDDH {VDDH} V, currents into Y in pA")
    print(f"{'state':<10}" + "".join(f"{name:>10}" for name in OUTPUT_DEVICES) + f"{'hand sum':>11}{'bench':>11}{'ratio':>8}")
    for state, parts, total, measured, ratio in rows:
        print(f"{state:<10}" + "".join(f"{part * 1e3:>10.3f}" for part in parts)
              + f"{total * 1e3:>11.3f}{measured * 1e3:>11.3f}{ratio:>8.3f}")
    hand_y_off = max(abs(total) for _, _, total, _, _ in rows)
    print(f"y_off_na = {bench_y_off:.6g} from the bench, {hand_y_off:.6g} from the hand sum")

    if worst > TOLERANCE:
        print(f"y_off_hand_sum: the hand sum and the bench differ by {worst:.0%} in some state, "
              f"more than {TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
