"""Build every layout and netlist into a folder: python -m arnica_cells.build build"""

import sys
import time
from pathlib import Path

import klayout.db as db

from . import netlist
from .gaincell import params as gain_params
from .gaincell.array import gc_matrix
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0] if argv else "build")
    cell_params = gain_params.load(argv[1] if len(argv) > 1 else gain_params.DEFAULT)

    start = time.perf_counter()
    layout = new_layout()
    tile = gc_tile(layout, cell_params)
    write(tile.cell, out / "gds" / "gc_tile.gds")
    tile_seconds = time.perf_counter() - start

    start = time.perf_counter()
    layout = new_layout()
    matrix = gc_matrix(layout, cell_params)
    write(matrix.cell, out / "gds" / "gc_array_16x16.gds")
    array_seconds = time.perf_counter() - start

    netlist.write_all(out / "netlist", argv[1] if len(argv) > 1 else gain_params.DEFAULT)
    bits = cell_params.rows * cell_params.columns
    size = matrix.cell.dbbox()
    print(f"gc_tile {tile.width / 1000:.3f} x {tile.height / 1000:.3f} um, "
          f"{tile.width * tile.height / 1e6:.2f} um2 per bit, drawn in {tile_seconds:.2f} s")
    print(f"gc_array_16x16 {size.width():.2f} x {size.height():.2f} um, {size.area() / bits:.2f} um2 per bit "
          f"with its rings, drawn in {array_seconds:.2f} s")


if __name__ == "__main__":
    main()
