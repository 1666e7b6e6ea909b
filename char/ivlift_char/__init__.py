from dataclasses import dataclass


class CharacteriserError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    power: str
    ground: str = "VSS"
    function: str = ""
    three_state: str = ""  # the condition under which the output floats
    shifter_data: bool = False  # level_shifter_data_pin


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    shifter: str = ""  # level_shifter_type, empty on cells that shift no level


# SUPPLIES
SUPPLIES = {
    "VDD": "primary_power",
    "VDDH": "primary_power",
    "VSS": "primary_ground",
}

# CELLS
CELLS = {cell.name: cell for cell in (
    Cell("LSDCVS_X1", (
        Pin("A", "input", "VDD", shifter_data=True),
        Pin("Y", "output", "VDDH", function="A"),
    ), shifter="LH"),
    Cell("LSDIO_X1", (
        Pin("A", "input", "VDD", shifter_data=True),
        Pin("Y", "output", "VDDH", function="A"),
    ), shifter="LH"),
    # SLEEP_N is a VDDH-domain input, and Y floats while it is low.
    Cell("LSSLP_X1", (
        Pin("A", "input", "VDD", shifter_data=True),
        Pin("SLEEP_N", "input", "VDDH"),
        Pin("Y", "output", "VDDH", function="A", three_state="!SLEEP_N"),
    ), shifter="LH"),
)}
