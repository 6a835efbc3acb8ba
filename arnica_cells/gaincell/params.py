"""The gain-cell parameter set, shared by the layout generator and the netlist writer."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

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


def load(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the gain-cell parameter file ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML ({error})") from None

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
