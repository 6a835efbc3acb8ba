"""Build every layout and netlist into a folder: python -m arnica_cells.build build

python -m arnica_cells.build FOLDER [PARAMS] --cells wwl_driver ... builds only the periphery cells
named, each with an abutment cell CELL_abut of three frames in their mirrored order, and the
signoff configurations FOLDER/CELL.toml and FOLDER/CELL_abut.toml (for drc only), while the cell
is being drawn.
"""

import sys
import time
from pathlib import Path

import klayout.db as db

from . import netlist
from .gaincell import params as gain_params
from .gaincell.block import COLUMN_CELLS, ROW_CELLS, gc_array, periphery_cell
from .gaincell.tile import gc_tile
from .tech import DBU_UM


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout


def write(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    cell.layout().write(str(path), options)


def abutment(layout, name, drawn):
    """Three frames of a periphery cell as the array places them: plain, mirrored, plain."""
    cell = layout.create_cell(f"{name}_abut")
    row = name in ROW_CELLS
    for n in range(3):
        mirror = n % 2
        if row:
            trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, 0, (n + mirror) * drawn.height)
        else:
            trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, (n + mirror) * drawn.width, 0)
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    return cell


def dev(out, cell_params, names):
    """Only the named periphery cells, their abutment cells and a signoff configuration each."""
    devices = gain_params.load_periphery()
    for name in names:
        layout = new_layout()
        tile = gc_tile(layout, cell_params)
        drawn = periphery_cell(layout, name, tile, devices)
        write(drawn.cell, out / "gds" / f"{name}.gds")
        write(abutment(layout, name, drawn), out / "gds" / f"{name}_abut.gds")
        (out / "netlist").mkdir(parents=True, exist_ok=True)
        (out / "netlist" / f"{name}.spice").write_text(netlist.periphery_cell(name))
        for config in (name, f"{name}_abut"):
            (out / f"{config}.toml").write_text(
                f'include = "signoff/gc_array.limits.toml"\n\n[library]\ncells = ["{config}"]\n'
                f'layout = "{out}/gds/{{cell}}.gds"\nschematic = "{out}/netlist/{{cell}}.spice"\n')
        print(f"{name} {drawn.width / 1000:.3f} x {drawn.height / 1000:.3f} um, ports {' '.join(drawn.ports)}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if "--cells" in argv:
        at = argv.index("--cells")
        names, argv = argv[at + 1:], argv[:at]
        dev(Path(argv[0]), gain_params.load(argv[1] if len(argv) > 1 else gain_params.DEFAULT), names)
        return
    out = Path(argv[0] if argv else "build")
    cell_params = gain_params.load(argv[1] if len(argv) > 1 else gain_params.DEFAULT)

    start = time.perf_counter()
    layout = new_layout()
    tile = gc_tile(layout, cell_params)
    write(tile.cell, out / "gds" / "gc_tile.gds")
    tile_seconds = time.perf_counter() - start

    start = time.perf_counter()
    layout = new_layout()
    block = gc_array(layout, cell_params, gain_params.load_periphery(), gain_params.load_park())
    write(block.cell, out / "gds" / "gc_array_16x16.gds")
    write(block.matrix.cell, out / "gds" / "gc_matrix_16x16.gds")
    for name in (*ROW_CELLS, *COLUMN_CELLS, "park_gen"):
        write(layout.cell(name), out / "gds" / f"{name}.gds")
    array_seconds = time.perf_counter() - start

    netlist.write_all(out / "netlist", argv[1] if len(argv) > 1 else gain_params.DEFAULT)
    bits = cell_params.rows * cell_params.columns
    print(f"gc_tile {tile.width / 1000:.3f} x {tile.height / 1000:.3f} um, "
          f"{tile.width * tile.height / 1e6:.2f} um2 per bit, drawn in {tile_seconds:.2f} s")
    for cell in (block.matrix.cell, block.cell):
        size = cell.dbbox()
        print(f"{cell.name} {size.width():.2f} x {size.height():.2f} um, {size.area() / bits:.2f} um2 per bit")
    print(f"gc_array_16x16 and its cells drawn in {array_seconds:.2f} s")


if __name__ == "__main__":
    main()
