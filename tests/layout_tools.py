"""Small geometry readers shared by the tests."""

import re

import klayout.db as db

from arnica_cells.tech import LAYERS


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def gate_sizes(cell):
    """(W, L) in um of every gate in a cell, read from its Activ and GatPoly alone."""
    activ, poly = region(cell, "Activ"), region(cell, "GatPoly")
    diffusion = activ - poly
    sizes = []
    for gate in (activ & poly).each_merged():
        box = gate.bbox()
        along_x = not (db.Region(box.enlarged(1, 0)) & diffusion).is_empty()
        length, width = (box.width(), box.height()) if along_x else (box.height(), box.width())
        sizes.append((round(width / 1000, 3), round(length / 1000, 3)))
    return sorted(sizes)


def netlist_sizes(text, subcircuit):
    """(W, L) in um of every sg13_lv MOS in one subcircuit of a SPICE text."""
    body = re.search(rf"^\.subckt\s+{subcircuit}\b.*?^\.ends", text, re.S | re.M | re.I)
    assert body, f"no subcircuit {subcircuit}"
    sizes = []
    for line in body.group(0).splitlines():
        if re.match(r"x\S*\s.*\bsg13_lv_[pn]mos\b", line, re.I):
            w = float(re.search(r"\bw=([\d.]+)u", line)[1])
            l = float(re.search(r"\bl=([\d.]+)u", line)[1])
            sizes.append((w, l))
    return sorted(sizes)
