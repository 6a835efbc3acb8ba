"""Schematic netlists, written from the hand-written leaf subcircuits in cells/ and the parameter set.

Nothing here reads the layout code, so LVS compares two independent descriptions.
"""

import re
from pathlib import Path

from .gaincell import params as gain_params

CELLS = Path(__file__).resolve().parents[1] / "cells"


class NetlistError(ValueError):
    """A leaf subcircuit that can't be rendered."""


def _um(value):
    return f"{value:g}u"


def leaf(name, values, cells=CELLS):
    """The subcircuit cells/NAME.spice with its {placeholders} filled from values."""
    path = Path(cells) / f"{name}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the leaf subcircuit ({error.strerror})") from None
    missing = sorted(set(re.findall(r"\{(\w+)\}", text)) - set(values))
    if missing:
        raise NetlistError(f"{path}: no value for {', '.join(missing)}")
    if not re.search(rf"^\.subckt\s+{name}\b", text, re.M | re.I):
        raise NetlistError(f"{path}: has no .subckt {name}")
    return re.sub(r"\{(\w+)\}", lambda match: values[match.group(1)], text)


def gc_tile(cell_params):
    values = {key: _um(getattr(cell_params, key)) for key in ("wt_w", "wt_l", "rt_w", "rt_l")}
    values["wt_fingers"] = str(cell_params.wt_fingers)
    return leaf("gc_tile", values)


PERIPHERY_CELLS = tuple(gain_params.PERIPHERY_CELLS)


def matrix_ports(cell_params):
    rows, columns = cell_params.rows, cell_params.columns
    return ([f"WWL{r}" for r in range(rows)] + [f"RWL{r}" for r in range(rows)]
            + [f"WBL{c}" for c in range(columns)] + [f"RBL{c}" for c in range(columns)] + ["VDD", "VSS"])


def array_ports(cell_params):
    """The block's ports as the architecture's port table orders them."""
    rows, columns = cell_params.rows, cell_params.columns
    return (["VDD", "VSS", "VNEG"] + [f"WWL_EN{r}" for r in range(rows)] + [f"RWL_EN{r}" for r in range(rows)]
            + [f"DIN{c}" for c in range(columns)] + ["WE", "RBL_DIS", "PARK_EN"] + [f"DOUT{c}" for c in range(columns)]
            + ["VPARK"])


def _tiles(cell_params):
    return [f"Xr{row}c{column} WBL{column} RBL{column} WWL{row} RWL{row} VDD gc_tile"
            for row in range(cell_params.rows) for column in range(cell_params.columns)]


def gc_matrix(cell_params, name="gc_matrix_16x16"):
    """The matrix of gc_tile instances, one for each bit, with its wordlines and bitlines as ports."""
    lines = [f"* {name}: {cell_params.rows} x {cell_params.columns} gain cells, written by arnica_cells/netlist.py",
             gc_tile(cell_params).rstrip(), "", f".subckt {name} " + " ".join(matrix_ports(cell_params))]
    lines += _tiles(cell_params) + [f".ends {name}", ""]
    return "\n".join(lines)


def gc_array(cell_params, name="gc_array_16x16", periphery=gain_params.PERIPHERY, park=gain_params.PARK):
    """The block: the matrix with a wordline driver pair on each row, a write driver and sense path
    on each column, and the park generator. The tiles are placed in the block directly, not through
    the matrix, so that their inner nets keep the flat names that the benches probe (xr0c0_sn)."""
    rows, columns = cell_params.rows, cell_params.columns
    lines = [f"* {name}: {rows} x {columns} gain cells with their drivers and sense path, written by "
             "arnica_cells/netlist.py", gc_tile(cell_params).rstrip(), ""]
    lines += [periphery_cell(cell, periphery).rstrip() + "\n" for cell in PERIPHERY_CELLS]
    lines += [park_gen(park).rstrip() + "\n"]
    lines.append(f".subckt {name} " + " ".join(array_ports(cell_params)))
    lines += _tiles(cell_params)
    lines += [f"Xwwl{r} WWL_EN{r} WWL{r} VDD VSS VNEG wwl_driver" for r in range(rows)]
    lines += [f"Xrwl{r} RWL_EN{r} RWL{r} VDD VSS rwl_driver" for r in range(rows)]
    lines += [f"Xwbl{c} DIN{c} WE VPARK WBL{c} VDD VSS wbl_driver" for c in range(columns)]
    lines += [f"Xrbl{c} RBL{c} RBL_DIS DOUT{c} VDD VSS rbl_sense" for c in range(columns)]
    lines += ["Xpark PARK_EN VPARK VDD VSS park_gen", f".ends {name}", ""]
    return "\n".join(lines)


def write_all(folder, path=gain_params.DEFAULT, periphery=gain_params.PERIPHERY, park=gain_params.PARK):
    cell_params = gain_params.load(path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gc_tile.spice").write_text(f"* gc_tile, written by arnica_cells/netlist.py from cells/gc_tile.spice\n{gc_tile(cell_params)}")
    (folder / "gc_matrix_16x16.spice").write_text(gc_matrix(cell_params))
    (folder / "gc_array_16x16.spice").write_text(gc_array(cell_params, periphery=periphery, park=park))
    (folder / "park_gen.spice").write_text("* park_gen, written by arnica_cells/netlist.py from cells/park_gen.spice "
                                           f"and cells/park_gen.toml\n{park_gen(park)}")
    for cell in PERIPHERY_CELLS:
        (folder / f"{cell}.spice").write_text(f"* {cell}, written by arnica_cells/netlist.py from cells/{cell}.spice "
                                              f"and cells/periphery.toml\n{periphery_cell(cell, periphery)}")


def device_values(devices):
    """Placeholders NAME_w, NAME_l and NAME_ng of a periphery cell's devices, w being the total."""
    values = {}
    for name, device in devices.items():
        values[f"{name}_w"] = _um(device.w)
        values[f"{name}_l"] = _um(device.l)
        values[f"{name}_ng"] = str(device.fingers)
    return values


def periphery_cell(name, path=gain_params.PERIPHERY):
    """The hand-written subcircuit cells/NAME.spice with its sizes from the periphery parameter set."""
    devices = gain_params.load_periphery(path)[name]
    return leaf(name, device_values(devices))


def string_units(park):
    """The rppd units of the park generator's reference string and bias resistor, as
    (name, first node, second node), dummies first. The string runs VDD, S1, ..., TAP, ..., VSS."""
    units = [(f"XRD{n + 1}", "VSS", "VSS") for n in range(2 * park.dummies)]
    nodes = ["VDD"] + [f"S{n}" for n in range(1, park.units)] + ["VSS"]
    nodes[park.units - park.tap] = "TAP"
    units += [(f"XRS{n + 1}", nodes[n], nodes[n + 1]) for n in range(park.units)]
    nodes = ["RTOP"] + [f"C{n}" for n in range(1, park.bias_units)] + ["BIAS"]
    units += [(f"XRC{n + 1}", nodes[n], nodes[n + 1]) for n in range(park.bias_units)]
    return units


def park_gen(path=gain_params.PARK):
    """cells/park_gen.spice with its string, bias resistor and device sizes from the parameter set."""
    park = gain_params.load_park(path)
    size = f"w={_um(park.unit_w)} l={_um(park.unit_l)}"
    resistors = "\n".join(f"{name} {first} {second} VSS rppd {size}" for name, first, second in string_units(park))
    return leaf("park_gen", {"resistors": resistors, **device_values(park.devices)})
