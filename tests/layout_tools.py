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
    """(W, L) in um of every gate finger of the sg13_lv MOS in one subcircuit of a SPICE text."""
    body = re.search(rf"^\.subckt\s+{subcircuit}\b.*?^\.ends", text, re.S | re.M | re.I)
    assert body, f"no subcircuit {subcircuit}"
    sizes = []
    for line in body.group(0).splitlines():
        if re.match(r"x\S*\s.*\bsg13_lv_[pn]mos\b", line, re.I):
            w = float(re.search(r"\bw=([\d.]+)u", line)[1])
            l = float(re.search(r"\bl=([\d.]+)u", line)[1])
            fingers = re.search(r"\bng=(\d+)", line)
            fingers = int(fingers[1]) if fingers else 1
            sizes += [(round(w / fingers, 3), l)] * fingers
    return sorted(sizes)


def flat_shapes(cell):
    """Every layer of a cell flattened and merged, one line a polygon or text, sorted."""
    layout = cell.layout()
    lines = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = f"{info.layer}/{info.datatype}"
        for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each():
            contours = [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]
            lines.append(f"{name} " + " / ".join(";".join(f"{point.x},{point.y}" for point in contour) for contour in contours))
        lines += [f"{name} text {text.string} {text.x} {text.y}" for text in db.Texts(cell.begin_shapes_rec(index)).each()]
    return sorted(lines)
