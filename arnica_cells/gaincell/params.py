"""The gain-cell parameter set, shared by the layout generator and the netlist writer."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..tech import snap

DEFAULT = Path(__file__).resolve().parents[2] / "cells" / "gain_cell.toml"

SCHEMA = {
    "write_transistor": {"w": float, "l": float, "fingers": int},
    "read_transistor": {"w": float, "l": float},
    "tile": {"height": float},
    "array": {"rows": int, "columns": int},
}


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or incomplete."""


@dataclass(frozen=True)
class GainCell:
    wt_w: float
    wt_l: float
    rt_w: float
    rt_l: float
    height: float
    rows: int
    columns: int
    wt_fingers: int = 1     # WT's gate fingers, over which wt_w is the total


def _read(path, what):
    """A parameter file as a dict, or a ParameterError naming the file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the {what} parameter file ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML ({error})") from None


def load(path=DEFAULT):
    path = Path(path)
    data = _read(path, "gain-cell")

    values = {}
    for table, keys in SCHEMA.items():
        section = data.get(table)
        if not isinstance(section, dict):
            raise ParameterError(f"{path}: the table [{table}] is missing")
        for key, kind in keys.items():
            value = section.get(key)
            if value is None:
                raise ParameterError(f"{path}: [{table}] has no {key}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
                raise ParameterError(f"{path}: [{table}] {key} = {value!r} is not {'a whole number' if kind is int else 'a number'}")
            if value <= 0:
                raise ParameterError(f"{path}: [{table}] {key} = {value!r} must be positive")
            values[f"{table}.{key}"] = kind(value)
        unknown = set(section) - set(keys)
        if unknown:
            raise ParameterError(f"{path}: [{table}] has unknown keys {sorted(unknown)}")
    unknown = set(data) - set(SCHEMA)
    if unknown:
        raise ParameterError(f"{path}: unknown tables {sorted(unknown)}")

    return GainCell(values["write_transistor.w"], values["write_transistor.l"],
                    values["read_transistor.w"], values["read_transistor.l"],
                    values["tile.height"], values["array.rows"], values["array.columns"],
                    values["write_transistor.fingers"])


PERIPHERY = DEFAULT.parent / "periphery.toml"
PERIPHERY_CELLS = {
    "wwl_driver": ("input_p", "input_n", "shift_p", "latch_n", "out_p", "out_n", "cap_n"),
    "rwl_driver": ("first_p", "first_n", "second_p", "second_n"),
    "wbl_driver": ("enable_p", "enable_n", "data_p", "data_n", "drive_p", "drive_n", "park_p", "park_n"),
    "rbl_sense": ("discharge_n", "sense_p", "sense_n", "buffer_p", "buffer_n", "out_p", "out_n"),
}


@dataclass(frozen=True)
class Device:
    w: float          # total over the fingers, um
    l: float
    fingers: int


def _device(path, where, entry):
    if not isinstance(entry, dict) or set(entry) != {"w", "l", "fingers"}:
        raise ParameterError(f"{path}: {where} must be a table of w, l and fingers")
    w, l, fingers = entry["w"], entry["l"], entry["fingers"]
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ParameterError(f"{path}: {where} {key} = {value!r} must be a positive number")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ParameterError(f"{path}: {where} fingers = {fingers!r} must be a whole number, at least 1")
    try:
        snap(w / fingers)
        snap(l)
    except ValueError as error:
        raise ParameterError(f"{path}: {where} w / fingers = {w} / {fingers}, l = {l}: {error}") from None
    return Device(float(w), float(l), fingers)


def load_periphery(path=PERIPHERY):
    """The periphery's device sizes as {cell: {device: Device}}."""
    path = Path(path)
    data = _read(path, "periphery")
    unknown = set(data) - set(PERIPHERY_CELLS)
    if unknown:
        raise ParameterError(f"{path}: unknown tables {sorted(unknown)}")
    result = {}
    for cell, names in PERIPHERY_CELLS.items():
        section = data.get(cell)
        if not isinstance(section, dict):
            raise ParameterError(f"{path}: the table [{cell}] is missing")
        if set(section) != set(names):
            raise ParameterError(f"{path}: [{cell}] must hold exactly {', '.join(names)}")
        result[cell] = {name: _device(path, f"[{cell}] {name}", section[name]) for name in names}
    return result


PARK = DEFAULT.parent / "park_gen.toml"
PARK_DEVICES = ("input_n", "mirror_p", "tail_n", "enable_p", "enable_n", "switch_p", "clamp_n", "reservoir_n",
                "reservoir_p")


@dataclass(frozen=True)
class ParkGen:
    unit_w: float       # rppd unit, um
    unit_l: float
    units: int          # string units between VDD and VSS
    tap: int            # units below the tap
    dummies: int        # dummy units at each end of the string
    bias_units: int
    devices: dict       # name: Device

    @property
    def ratio(self):
        """The park level over VDD."""
        return self.tap / self.units


def _whole(path, where, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ParameterError(f"{path}: {where} = {value!r} must be a whole number, at least {least}")
    return value


def load_park(path=PARK):
    """The park generator's sizes."""
    path = Path(path)
    data = _read(path, "park generator's")
    expected = {"string": {"unit", "units", "tap", "dummies"}, "bias": {"units"}, "devices": set(PARK_DEVICES)}
    for table, keys in expected.items():
        section = data.get(table)
        if not isinstance(section, dict):
            raise ParameterError(f"{path}: the table [{table}] is missing")
        if set(section) != keys:
            raise ParameterError(f"{path}: [{table}] must hold exactly {', '.join(sorted(keys))}")
    unknown = set(data) - set(expected)
    if unknown:
        raise ParameterError(f"{path}: unknown tables {sorted(unknown)}")

    string = data["string"]
    unit = string["unit"]
    if not isinstance(unit, dict) or set(unit) != {"w", "l"}:
        raise ParameterError(f"{path}: [string] unit must be a table of w and l")
    for key in ("w", "l"):
        value = unit[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ParameterError(f"{path}: [string] unit {key} = {value!r} must be a positive number")
        try:
            snap(value)
        except ValueError as error:
            raise ParameterError(f"{path}: [string] unit {key}: {error}") from None
    units = _whole(path, "[string] units", string["units"], 2)
    tap = _whole(path, "[string] tap", string["tap"], 1)
    if tap >= units:
        raise ParameterError(f"{path}: [string] tap = {tap} must lie below units = {units}")
    dummies = _whole(path, "[string] dummies", string["dummies"], 0)
    bias_units = _whole(path, "[bias] units", data["bias"]["units"], 1)
    devices = {name: _device(path, f"[devices] {name}", data["devices"][name]) for name in PARK_DEVICES}
    return ParkGen(float(unit["w"]), float(unit["l"]), units, tap, dummies, bias_units, devices)
