#!/usr/bin/env python3

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import check_netlist  # noqa: E402
import figures  # noqa: E402
import standby_figures  # noqa: E402
import y_off_hand_sum  # noqa: E402
from cdl2spice import MOS_MODELS, ConversionError, logical_lines  # noqa: E402
from y_off_hand_sum import TERMINALS, HandSumError  # noqa: E402

# CORNERS
# name: models, temperature, VDD, VDDH
CORNERS = {"tt": ("mos_tt", 25, 1.2, 3.3), "ss": ("mos_ss", 125, 1.08, 3.0)}


@dataclass(frozen=True)
class Bench:
    figure: str
    deck: str
    supplies: tuple  # ports whose power the figure counts
    states: tuple
    sleep: str = ""  # level of SLEEP_N, for the cell that has it
    shunt: float = 0.0  # resistance from every node to ground, 0 for none

    def value(self, state):
        return f"{self.figure.split('_')[0]}_{state}_nw"


# The study gives floating nets 1e17 ohm to ground in standby, and the standby figure
# carries that current from every node at VDDH, so the hand sum counts it too.
LEAKAGE = Bench("leakage_nw", "shifter", ("VDD", "VDDH"), ("a0", "a1"))
LEAKAGE_SLP = Bench("leakage_nw", "shifter_slp", ("VDD", "VDDH"), ("a0", "a1"), sleep="vddh")
STANDBY = Bench("standby_nw", "standby_slp", ("VDDH",), standby_figures.STATES, sleep="vss", shunt=1e17)

CASES = (("LSDCVS_X1", LEAKAGE), ("LSDIO_X1", LEAKAGE), ("LSSLP_X1", LEAKAGE_SLP), ("LSSLP_X1", STANDBY))
SUPPLY_PORTS = ("VDD", "VDDH", "VSS")

# A device whose drain and source lie closer than this joins their nets into one group.
# Its channel current would hang on the last microvolts of the solution, so it is kept
# inside the group, and each supply's group is cut only through off channels, gates and
# junctions.
MERGE_VOLTS = 1e-3

# The hand sum and the bench are the same model currents at two solutions of the same
# operating point, ours to 1e-16 A and the awake bench's to ngspice's default 1 pA per
# node. A factor of 2 either way must fail, and so must a swapped state in standby,
# where A = 0 and A = 1 with Y at 0 differ by 9% at ss.
TOLERANCE = 0.05

EXTRACT = "signoff extract signoff/ivlift.toml LSDIO_X1 LSSLP_X1 LSDCVS_X1 --to build/handsum/extracted -j 1"
VECTOR = re.compile(r"^(\S+) = (\S+)$")


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple  # drain, gate, source, bulk
    model: str
    parameters: tuple


def net(node):
    """The net of an extracted node, as the schematic names it (nh__a_291_138t1 is NH)."""
    return node.split("__")[0].upper()


# NETLISTS
def read_cell(path, cell, cdl):
    try:
        text = path.read_text(errors="replace")
        schematic = cdl.read_text()
    except OSError as error:
        raise HandSumError(f"cannot read {error.filename}: {error.strerror}") from None
    try:
        ports = check_netlist.subckt_ports(schematic, cell, str(cdl))
        check_netlist.check(text, cell, ports, str(path))
        lines = list(logical_lines(text, str(path)))
        names = schematic_names(schematic, cell, str(cdl))
    except (check_netlist.NetlistError, ConversionError) as error:
        raise HandSumError(str(error)) from None

    devices, nodes = [], set(ports)
    inside = False
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt"
            continue
        if not inside:
            continue
        if keyword[0] == "x":
            if len(fields) < 6 or fields[5].lower() not in MOS_MODELS:
                raise HandSumError(f"{path}:{number}: no model after four nodes: {line}")
            devices.append(Device(fields[0], tuple(fields[1:5]), fields[5], tuple(fields[6:])))
            nodes.update(fields[1:5])
        else:
            if keyword[0] == "r" and net(fields[1]) != net(fields[2]):
                raise HandSumError(f"{path}:{number}: a resistor joins {net(fields[1])} and {net(fields[2])}")
            nodes.update(fields[1:3])

    labels = {}
    for device in devices:
        key = signature(device.model, *(net(node) for node in device.nodes))
        if key not in names:
            raise HandSumError(f"{path}: {device.name} ({' '.join(device.nodes)} {device.model}) "
                               f"is no device of cells/{cell}.cdl")
        labels[device.name] = names[key]
    return ports, devices, nodes, labels


def signature(model, drain, gate, source, bulk):
    return model.lower(), gate.upper(), frozenset((drain.upper(), source.upper())), bulk.upper()


def schematic_names(text, cell, origin):
    names = {}
    for _, line in logical_lines(text, origin):
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "mM":
            names.setdefault(signature(fields[5], *fields[1:5]), fields[0].upper())
    if not names:
        raise HandSumError(f"{origin}: {cell} has no devices")
    return names


def read_vectors(text, origin):
    vectors = {}
    for number, line in enumerate(text.strip().split("\n"), start=1):
        match = VECTOR.match(line.strip())
        if not match or not figures.NUMBER.fullmatch(match[2]):
            raise HandSumError(f"{origin}:{number}: not 'name = number': {line!r}")
        if match[1] in vectors:
            raise HandSumError(f"{origin}:{number}: {match[1]} is printed twice")
        vectors[match[1]] = float(match[2])
    if not vectors:
        raise HandSumError(f"{origin}: no vectors")
    return vectors


# BENCH
def study_deck(text, cell, origin):
    """The study deck as benches/study.sh composes it."""
    lines = text.split("\n")
    body, duts = [], 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == "xdut":
            line = " ".join(fields[:-1] + [cell])
            duts += 1
        body.append(line)
    if duts != 1:
        raise HandSumError(f"{origin}: no single Xdut line")
    return "\n".join([lines[0], ".include corner.spice", ".include cell.spice", *body])


def bench_values(bench, log, origin):
    try:
        if bench.figure == "standby_nw":
            measures = standby_figures.read_measures(origin)
            figure = standby_figures.figures(measures)[bench.figure]
        else:
            measures = figures.raw_values(log, str(origin))
            figure = figures.figures(measures)[bench.figure]
    except (figures.BenchError, standby_figures.FigureError) as error:
        raise HandSumError(str(error)) from None
    return {state: measures[bench.value(state)] for state in bench.states}, figure


# OPERATING POINTS
def levels(bench, state, vdd, vddh):
    """The level of each pin that the bench holds in a state (a1_ylow: A at VDD, Y at 0)."""
    rails = {"vss": 0.0, "vdd": vdd, "vddh": vddh}
    match = re.fullmatch(r"a([01])(?:_y(low|high))?", state)
    if not match:
        raise HandSumError(f"state {state} is not a0, a1 or aN_ylow, aN_yhigh")
    held = {"VSS": 0.0, "VDD": vdd, "VDDH": vddh, "A": vdd if match[1] == "1" else 0.0}
    if match[2]:
        held["Y"] = vddh if match[2] == "high" else 0.0
    if bench.sleep:
        held["SLEEP_N"] = rails[bench.sleep]
    return held


def node_name(state, ports, node):
    if node.upper() in (port.upper() for port in ports):
        return pin_node(state, node)
    return f"x{state}.{node.lower()}"


def pin_node(state, port):
    return port.lower() if port.upper() in SUPPLY_PORTS else f"{port.lower()}_{state}"


def op_deck(cell, ports, bench, corner):
    """One instance of the cell per state, with the pins held as in the bench."""
    vdd, vddh = CORNERS[corner][2:]
    options = "abstol=1e-16" + (f" rshunt={bench.shunt:g}" if bench.shunt else "")
    lines = [f"{cell} operating points of {bench.figure}", y_off_hand_sum.header(*CORNERS[corner]),
             ".include cell.spice", f".option {options}"]
    lines += [f"Vvdd vdd 0 {vdd!r}", f"Vvddh vddh 0 {vddh!r}", "Vvss vss 0 0"]
    for state in bench.states:
        for port, level in levels(bench, state, vdd, vddh).items():
            if port not in SUPPLY_PORTS:
                lines.append(f"V{pin_node(state, port)} {pin_node(state, port)} 0 {level!r}")
        lines.append(f"X{state} {' '.join(pin_node(state, port) for port in ports)} {cell}")
    lines += [".control", "set num_threads=1", "op", "set numdgt=15", "print all > op.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# GROUPS
def supply_groups(devices, voltage, held, supplies):
    """The nets joined to each supply through channels with almost no drain to source voltage.

    Two nets that the bench holds are never joined, so that no group draws current
    from a source the figure does not count."""
    parent = {}

    def root(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    holds = {name.upper() for name in held}
    for device in devices:
        drain, _, source, _ = device.nodes
        if abs(voltage(drain) - voltage(source)) >= MERGE_VOLTS:
            continue
        first, second = root(net(drain)), root(net(source))
        if first == second or (first in holds and second in holds):
            continue
        if second in holds:
            first, second = second, first
        parent[second] = first

    every = {net(node) for device in devices for node in device.nodes} | set(supplies)
    groups = {supply: {name for name in every if root(name) == root(supply)} for supply in supplies}
    for index, supply in enumerate(supplies):
        for other in supplies[index + 1:]:
            if groups[supply] & groups[other]:
                raise HandSumError(f"{supply} and {other} fall into one group")
    return groups


# DEVICES ALONE
def device_deck(corner, shunt, devices, voltages):
    """One circuit per device and state, sharing no node, so that each device is solved alone."""
    options = "abstol=1e-16" + (f" rshunt={shunt:g}" if shunt else "")
    lines = ["Devices alone at the cell's operating points", y_off_hand_sum.header(*CORNERS[corner]),
             f".option {options}"]
    for key, device in devices.items():
        nodes = [f"{key}_{terminal}" for terminal in TERMINALS]
        lines.append(f"X{key} {' '.join(nodes)} {device.model} {' '.join(device.parameters)}")
        for terminal, node, volts in zip(TERMINALS, nodes, voltages[key]):
            lines.append(f"V{key}_{terminal} {node} 0 {volts!r}")
    lines += [".control", "set num_threads=1", "op", "set numdgt=15", "print all > devices.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES
def compare(bench, hand, tolerance=TOLERANCE):
    """Ratio of the hand sum to the bench, and whether it is within the tolerance."""
    if not (math.isfinite(bench) and math.isfinite(hand)) or bench <= 0 or hand <= 0:
        return float("nan"), False
    ratio = hand / bench
    return ratio, abs(ratio - 1) <= tolerance


def largest(values):
    """The largest value and its state, the first of equal ones."""
    state, value = max(values.items(), key=lambda item: item[1])
    return value, state


def printed_file(path):
    if not path.is_file():
        raise HandSumError(f"{path} was not written")
    return read_vectors(path.read_text(), path)


def run_case(cell, bench, corner, netlist, folder):
    ports, devices, nodes, labels = read_cell(netlist, cell, ROOT / "cells" / f"{cell}.cdl")
    vdd, vddh = CORNERS[corner][2:]
    y_off_hand_sum.run_folder(folder)
    (folder / "cell.spice").write_text(netlist.read_text())
    (folder / "corner.spice").write_text(y_off_hand_sum.header(*CORNERS[corner]))

    # BENCH
    path = ROOT / "benches" / f"{bench.deck}.sp"
    try:
        deck = study_deck(path.read_text(), cell, path)
    except OSError as error:
        raise HandSumError(f"cannot read {path}: {error.strerror}") from None
    log = y_off_hand_sum.ngspice(folder, "bench.sp", deck)
    measured, measured_figure = bench_values(bench, log, folder / "bench.log")

    # OPERATING POINTS
    y_off_hand_sum.ngspice(folder, "op.sp", op_deck(cell, ports, bench, corner))
    vectors = printed_file(folder / "op.txt")
    points, alone, voltages = {}, {}, {}
    for state in bench.states:
        def voltage(node, state=state):
            name = node_name(state, ports, node)
            if name not in vectors:
                raise HandSumError(f"{folder / 'op.txt'}: no voltage of {name}")
            return vectors[name]

        groups = supply_groups(devices, voltage, levels(bench, state, vdd, vddh), bench.supplies)
        for device in devices:
            if any(net(node) in members for node in device.nodes for members in groups.values()):
                key = f"{state}_{device.name}".lower()
                alone[key] = device
                voltages[key] = [voltage(node) for node in device.nodes]
        points[state] = (groups, voltage)

    # DEVICES ALONE
    y_off_hand_sum.ngspice(folder, "devices.sp", device_deck(corner, bench.shunt, alone, voltages))
    currents = printed_file(folder / "devices.txt")

    # HAND SUM
    # The device deck gives each terminal node its own shunt, which the cell does not have,
    # so that current is taken off each terminal's source.
    hand, parts = {}, {}
    for state in bench.states:
        groups, voltage = points[state]
        power, parts[state] = 0.0, []
        for supply in bench.supplies:
            members, total = groups[supply], 0.0
            for key, device in alone.items():
                if not key.startswith(f"{state}_"):
                    continue
                current = 0.0
                for terminal, node, volts in zip(TERMINALS, device.nodes, voltages[key]):
                    if net(node) not in members:
                        continue
                    branch = f"v{key}_{terminal}#branch"
                    if branch not in currents:
                        raise HandSumError(f"{folder / 'devices.txt'}: no {branch}")
                    current -= currents[branch] + (volts / bench.shunt if bench.shunt else 0.0)
                if current:
                    crosses = len({net(device.nodes[0]) in members, net(device.nodes[2]) in members}) == 2
                    parts[state].append((supply, labels[device.name], device.name,
                                         "channel" if crosses else "junction", current))
                    total += current
            if bench.shunt:
                held = {node_name(state, ports, node): voltage(node) for node in nodes if net(node) in members}
                current = sum(held.values()) / bench.shunt
                parts[state].append((supply, "shunts", f"{len(held)} nodes", "rshunt", current))
                total += current
            power += voltage(supply) * total
        hand[state] = power * 1e9
    return measured, measured_figure, hand, parts


# REPORT
def rows_of_case(cell, bench, corner, measured, measured_figure, hand):
    rows = []
    for state in bench.states:
        ratio, passed = compare(measured[state], hand[state])
        rows.append((bench.figure, cell, corner, state, measured[state], hand[state], ratio, passed))

    # Two states can be equal within the tolerance (a0_ylow and a1_ylow of standby_nw), and
    # then the largest may come from different states on the two sides, so only values are compared.
    hand_figure, state = largest(hand)
    ratio, passed = compare(measured_figure, hand_figure)
    rows.append((bench.figure, cell, corner, f"largest ({state})", measured_figure, hand_figure, ratio, passed))
    return rows


def table(rows):
    lines = [f"{'figure':<11}{'cell':<11}{'corner':<8}{'state':<20}{'bench (nW)':>13}{'hand sum (nW)':>15}"
             f"{'ratio':>8}  result"]
    for figure, cell, corner, state, measured, hand, ratio, passed in rows:
        if measured is None:
            lines.append(f"{figure:<11}{cell:<11}{corner:<8}{state:<20}{'':>13}{'':>15}{'':>8}  FAIL")
        else:
            lines.append(f"{figure:<11}{cell:<11}{corner:<8}{state:<20}{measured:>13.5g}{hand:>15.5g}"
                         f"{ratio:>8.4f}  {'pass' if passed else 'FAIL'}")
    return lines


def details(cell, bench, corner, parts):
    lines = ["", f"{cell} {bench.figure} at {corner}, current from each supply in pA"]
    for state, entries in parts.items():
        for supply, label, name, kind, current in sorted(entries, key=lambda entry: (entry[0], -abs(entry[4]))):
            lines.append(f"  {state:<9}{supply:<6}{label:<8}{name:<10}{kind:<10}{current * 1e12:>12.5g}")
    return lines


def main():
    parser = argparse.ArgumentParser(
        description="Compare leakage_nw and standby_nw of the study decks on the rc extractions with a hand "
                    "sum of the currents that each device, solved alone at the cell's operating point, "
                    "draws from the supplies. Exit 1 on any difference over the tolerance or any input "
                    "that cannot be read.")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "handsum" / "extracted",
                        help="folder of CELL.spice from signoff extract (default: build/handsum/extracted)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "handsum",
                        help="folder of the runs and report.txt (default: build/handsum)")
    args = parser.parse_args()

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    rows, notes, failed = [], [], False
    for cell, bench in CASES:
        netlist = args.extracted.resolve() / f"{cell}.spice"
        for corner in CORNERS:
            try:
                if not netlist.is_file():
                    raise HandSumError(f"{netlist} not found, made by: {EXTRACT}")
                folder = out / "runs" / f"{cell}_{bench.deck}_{corner}"
                measured, measured_figure, hand, parts = run_case(cell, bench, corner, netlist, folder)
            except HandSumError as error:
                rows.append((bench.figure, cell, corner, "not run", None, None, None, False))
                notes += ["", f"{cell} {bench.figure} at {corner} not run: {error}"]
                print(f"leakage_hand_sum: {cell} {bench.figure} {corner}: {error}", file=sys.stderr)
                failed = True
                continue
            case_rows = rows_of_case(cell, bench, corner, measured, measured_figure, hand)
            rows += case_rows
            failed |= not all(row[-1] for row in case_rows)
            notes += details(cell, bench, corner, parts)

    report = [f"Hand sums of leakage_nw and standby_nw against the study decks, tolerance {TOLERANCE:.0%}",
              f"Netlists from {args.extracted.resolve()}", "", *table(rows), "",
              "Each supply draws the current of the devices at the edge of its group: through the channel "
              "(drain or source outside",
              "the group), through the bulk or gate alone (junction), and through the 1e17 ohm from each "
              "node of the group (rshunt).", *notes]
    (out / "report.txt").write_text("\n".join(report) + "\n")
    print("\n".join(table(rows)))
    print(f"report: {out / 'report.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
