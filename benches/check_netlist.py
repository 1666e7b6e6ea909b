#!/usr/bin/env python3

import argparse
import pathlib
import sys

from cdl2spice import MOS_MODELS, ConversionError, logical_lines

ELEMENTS = {"x": 5, "r": 3, "c": 3}  # fields a line needs at least, name included


class NetlistError(Exception):
    pass


def subckt_ports(text, cell, origin):
    found = []
    for number, line in logical_lines(text, origin):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            found.append((number, fields[2:]))
    if not found:
        raise NetlistError(f"{origin}: no .subckt {cell}")
    if len(found) > 1:
        raise NetlistError(f"{origin}: .subckt {cell} is defined {len(found)} times")
    return found[0][1]


def check(text, cell, ports, origin):
    inside = False
    done = False
    devices = 0
    for number, line in logical_lines(text, origin):
        where = f"{origin}:{number}"
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if inside or done:
                raise NetlistError(f"{where}: a second subcircuit: {line}")
            if len(fields) < 2 or fields[1].lower() != cell.lower():
                raise NetlistError(f"{where}: subcircuit is not {cell}: {line}")
            if [port.lower() for port in fields[2:]] != [port.lower() for port in ports]:
                raise NetlistError(f"{where}: ports {' '.join(fields[2:])} are not the schematic's "
                                   f"{' '.join(ports)}")
            inside = True
            continue
        if keyword == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends outside the subcircuit")
            inside = False
            done = True
            continue
        if keyword == ".end" and not inside:
            continue
        if not inside:
            raise NetlistError(f"{where}: line outside the subcircuit: {line}")

        kind = keyword[0]
        if kind not in ELEMENTS or len(fields) < ELEMENTS[kind]:
            raise NetlistError(f"{where}: line not understood: {line}")
        if kind == "x":
            model = next((field for field in fields[1:] if "=" not in field and field.lower() in MOS_MODELS), None)
            if model is None:
                raise NetlistError(f"{where}: not a kit MOS device: {line}")
            devices += 1
        else:
            try:
                value = float(fields[3])
            except ValueError:
                raise NetlistError(f"{where}: value '{fields[3]}' is not a number") from None
            if not value > 0:
                raise NetlistError(f"{where}: value {fields[3]} is not positive")

    if inside:
        raise NetlistError(f"{origin}: .subckt {cell} has no .ends")
    if not done:
        raise NetlistError(f"{origin}: no .subckt {cell}")
    if devices == 0:
        raise NetlistError(f"{origin}: .subckt {cell} has no devices")
    return devices


def main():
    parser = argparse.ArgumentParser(
        description="Check that a netlist from signoff extract holds one subcircuit CELL with the ports of "
                    "its schematic, kit MOS devices, and resistors and capacitors of positive value. "
                    "Exit 1 when it does not.")
    parser.add_argument("cell")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--cdl", type=pathlib.Path, required=True, help="schematic whose ports the netlist must have")
    args = parser.parse_args()

    try:
        ports = subckt_ports(args.cdl.read_text(), args.cell, str(args.cdl))
        devices = check(args.netlist.read_text(errors="replace"), args.cell, ports, str(args.netlist))
    except OSError as error:
        print(f"check_netlist: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except (NetlistError, ConversionError) as error:
        print(f"check_netlist: {error}", file=sys.stderr)
        return 1
    print(f"{args.netlist}: {args.cell}, {len(ports)} ports, {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
