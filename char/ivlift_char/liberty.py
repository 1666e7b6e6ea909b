import decimal
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import CELLS, SUPPLIES, CharacteriserError

LIMITS = Path("signoff/ivlift.limits.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    volts: dict  # supply pin to its voltage


# INPUTS
def read_text(path, what):
    try:
        return path.read_text()
    except OSError as error:
        raise CharacteriserError(f"{path}: cannot read the {what} ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise CharacteriserError(f"{path}: the {what} is not text") from None


def read_corner(root, name):
    path = root / LIMITS
    try:
        limits = tomllib.loads(read_text(path, "limits"))
    except tomllib.TOMLDecodeError as error:
        raise CharacteriserError(f"{path}: not valid TOML ({error})") from None

    corners = {entry.get("name"): entry for entry in limits.get("corner", [])}
    if name not in corners:
        known = ", ".join(str(known) for known in corners) or "none"
        raise CharacteriserError(f"{path}: no corner {name!r} (corners: {known})")

    entry = corners[name]
    values = {
        "process": entry.get("process"),
        "temp": entry.get("temp"),
        "vdd": entry.get("vdd"),
        "params.vddh": entry.get("params", {}).get("vddh"),
    }
    if missing := [key for key, value in values.items() if value is None]:
        raise CharacteriserError(f"{path}: corner {name} has no {', '.join(missing)}")
    try:
        volts = {"VDD": float(values["vdd"]), "VDDH": float(values["params.vddh"]), "VSS": 0.0}
        return Corner(name, str(values["process"]), float(values["temp"]), volts)
    except (TypeError, ValueError):
        raise CharacteriserError(f"{path}: corner {name} has a temp, vdd or params.vddh that is not a number") from None


def lef_area(root, cell):
    path = root / "lef" / f"{cell}.lef"
    text = read_text(path, "LEF")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise CharacteriserError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if not size:
        raise CharacteriserError(f"{path}: MACRO {cell} has no SIZE")

    # Decimal keeps the product of two LEF sizes exact (11.040 by 7.560 is 83.4624, not 83.46239999).
    try:
        width, height = decimal.Decimal(size[1]), decimal.Decimal(size[2])
    except decimal.InvalidOperation:
        raise CharacteriserError(f"{path}: SIZE {size[1]} BY {size[2]} is not a size") from None
    if not (width > 0 and height > 0):
        raise CharacteriserError(f"{path}: SIZE {size[1]} BY {size[2]} is not a size")
    return width * height


def cdl_ports(root, cell):
    path = root / "cells" / f"{cell}.cdl"
    text = re.sub(r"\n[ \t]*\+", " ", read_text(path, "schematic"))
    line = re.search(rf"^\s*\.SUBCKT\s+{re.escape(cell)}\b(.*)$", text, re.M | re.I)
    if not line:
        raise CharacteriserError(f"{path}: no .SUBCKT {cell}")
    return [word for word in line[1].split() if "=" not in word]


# CELL GROUP
def cell_lines(root, cell):
    ports = cdl_ports(root, cell.name)
    pins = {pin.name: pin for pin in cell.pins}
    where = root / "cells" / f"{cell.name}.cdl"
    if absent := [name for name in pins if name not in ports]:
        raise CharacteriserError(f"{where}: the .SUBCKT line has no port {', '.join(absent)}")
    if unknown := [port for port in ports if port not in pins and port not in SUPPLIES]:
        raise CharacteriserError(f"{where}: the port {', '.join(unknown)} is neither a pin of {cell.name} nor a supply")
    if unpowered := sorted({rail for pin in cell.pins for rail in (pin.power, pin.ground)} - set(ports)):
        raise CharacteriserError(f"{where}: {cell.name} has no supply port {', '.join(unpowered)}")

    lines = [f"  cell ({cell.name}) {{", f"    area : {lef_area(root, cell.name).normalize():f};"]
    if cell.shifter:
        lines += ["    is_level_shifter : true;", f"    level_shifter_type : {cell.shifter};"]

    for port in ports:
        if port in SUPPLIES:
            lines += [
                f"    pg_pin ({port}) {{",
                f"      pg_type : {SUPPLIES[port]};",
                f"      voltage_name : {port};",
                "    }",
            ]
            continue
        pin = pins[port]
        lines += [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
        if pin.function:
            lines.append(f'      function : "{pin.function}";')
        if pin.three_state:
            lines.append(f'      three_state : "{pin.three_state}";')
        lines += [f"      related_power_pin : {pin.power};", f"      related_ground_pin : {pin.ground};"]
        if pin.shifter_data:
            lines.append("      level_shifter_data_pin : true;")
        lines.append("    }")

    lines.append("  }")
    return lines


# LIBRARY
def library_text(root, corner, names):
    library = f"ivlift_{corner.name}"
    lines = [
        "/* Generated by ivlift_char; do not edit. */",
        "/* Not characterised yet: no cell has delay, slew, capacitance, leakage or energy tables. */",
        "",
        f"library ({library}) {{",
        f'  comment : "IHP SG13G2, process {corner.process}";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
    ]
    lines += [f"  voltage_map ({supply}, {corner.volts[supply]:g});" for supply in SUPPLIES]

    # Thresholds are shares of each pin's own supply, so VDD and VDDH pins are both timed at their half swing.
    lines += [
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
    ]

    # Each file holds the tables of its own process corner, so the process derating factor stays at 1 as in the kit.
    lines += [
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temperature:g};",
        f"  nom_voltage : {corner.volts['VDD']:g};",
        f"  operating_conditions ({library}) {{",
        "    process : 1;",
        f"    temperature : {corner.temperature:g};",
        f"    voltage : {corner.volts['VDD']:g};",
        "  }",
        f"  default_operating_conditions : {library};",
    ]

    for name in names:
        lines += ["", *cell_lines(root, CELLS[name])]
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(out, corner_name, names=None, root=Path(".")):
    names = list(CELLS) if names is None else list(names)
    if unknown := [name for name in names if name not in CELLS]:
        raise CharacteriserError(f"no cell {', '.join(unknown)} in the ivlift_char cell table (cells: {', '.join(CELLS)})")

    text = library_text(root, read_corner(root, corner_name), names)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        raise CharacteriserError(f"{out}: cannot write the Liberty file ({error.strerror or error})") from None
