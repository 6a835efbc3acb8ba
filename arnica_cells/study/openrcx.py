"""Lateral coupling of facing SN and supply fingers by the kit's OpenRCX tables and by Magic's rule."""

import os
import re
from pathlib import Path

import klayout.db as db

OPENRCX_RULES = Path("ihp-sg13g2") / "libs.tech" / "librelane" / "openrcx" / "IHP_rcx_patterns.rules"
MAGIC_TECH = Path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"

DBU_UM = 0.001
REACH_NM = 500
TOLERANCE_UM = 1e-9   # float slack at the ends of a table

# our layer name, OpenRCX metal number, Magic plane
METALS = {
    "Metal1": (1, "metal1"),
    "Metal2": (2, "metal2"),
    "Metal3": (3, "metal3"),
    "Metal4": (4, "metal4"),
    "Metal5": (5, "metal5"),
}

# lines outside a DIST table
OPENRCX_KEYWORDS = ("Extraction Rules", "DIAGMODEL", "LayerCount", "DensityRate", "DensityModel",
                    "END DensityModel", "WIDTH Table")


class RcxError(ValueError):
    """A rules file that is missing or malformed, or a geometry or spacing the rules cannot price."""


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RcxError("PDK_ROOT is not set")
    return Path(root) / relative


def _lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise RcxError(f"{path}: cannot read the rules ({error.strerror})") from None


def _number(text, path, number, what):
    try:
        return float(text)
    except ValueError:
        raise RcxError(f"{path}:{number}: {what} {text!r} is not a number") from None


def _interpolate(rows, spacing, where):
    first, last = rows[0][0], rows[-1][0]
    if not first - TOLERANCE_UM <= spacing <= last + TOLERANCE_UM:
        raise RcxError(f"{where}: spacing {spacing:g} um lies outside the table ({first:g} to {last:g} um)")
    spacing = min(max(spacing, first), last)
    for (left, low), (right, high) in zip(rows, rows[1:]):
        if spacing <= right:
            return low + (high - low) * (spacing - left) / (right - left)
    return rows[-1][1]


class OpenRcx:
    """The DIST tables of an OpenRCX rules file, keyed by their heading."""

    def __init__(self, path=None):
        self.path = Path(path) if path else kit_file(OPENRCX_RULES)
        self.tables = {}
        heading = table = None
        count = start = 0
        for number, line in enumerate(_lines(self.path), 1):
            text = line.strip()
            if table is not None:
                if text == "END DIST":
                    if len(table) != count:
                        raise RcxError(f"{self.path}:{start}: {heading!r} declares {count} rows "
                                       f"but has {len(table)}")
                    self.tables[heading] = table
                    heading = table = None
                    continue
                fields = text.split()
                if len(fields) != 4:
                    raise RcxError(f"{self.path}:{number}: {heading!r} row {text!r} is not four numbers")
                table.append(tuple(_number(field, self.path, number, "value") for field in fields))
                continue

            if not text:
                continue
            match = re.fullmatch(r"DIST\s+count\s+(\S+)\s+width\s+(\S+)", text)
            if match:
                if heading is None:
                    raise RcxError(f"{self.path}:{number}: DIST table without a Metal heading above it")
                if heading in self.tables:
                    raise RcxError(f"{self.path}:{number}: {heading!r} has a second DIST table")
                count = _number(match[1], self.path, number, "count")
                if count != int(count) or count < 0:
                    raise RcxError(f"{self.path}:{number}: count {match[1]!r} is not a row count")
                count, start, table = int(count), number, []
            elif text.startswith("Metal "):
                heading = " ".join(text.split())
            elif text.startswith(OPENRCX_KEYWORDS):
                heading = None
            else:
                raise RcxError(f"{self.path}:{number}: cannot parse {text!r}")
        if table is not None:
            raise RcxError(f"{self.path}:{start}: {heading!r} has no END DIST")

    def coupling(self, heading, spacing_um):
        """Coupling to one neighbour in fF/um, interpolated between the table rows."""
        key = " ".join(heading.split())
        if key not in self.tables:
            raise RcxError(f"{self.path}: no table {heading!r}")
        rows = [(distance, coupling * 1000) for distance, coupling, _fringe, _resistance in self.tables[key]]
        if not rows or any(right[0] <= left[0] for left, right in zip(rows, rows[1:])):
            raise RcxError(f"{self.path}: {heading!r} has no rows in rising distance")
        return _interpolate(rows, spacing_um, f"{self.path}: {heading!r}")


class MagicSidewall:
    """The defaultsidewall rules of one variant of a Magic extraction style."""

    def __init__(self, path=None, variant=""):
        self.path = Path(path) if path else kit_file(MAGIC_TECH)
        self.variant = variant
        self.rules = {}
        self.halo_um = None
        microns = False
        active = True
        for number, line in enumerate(_lines(self.path), 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            keyword = fields[0]
            if keyword == "style":
                active = True
            elif keyword == "variants":
                names = re.findall(r"\(([^)]*)\)", " ".join(fields[1:]))
                active = fields[1:] == ["*"] or variant in names
            elif keyword == "units":
                microns = fields[1:] == ["microns"]
            elif keyword == "sidehalo":
                if len(fields) != 2:
                    raise RcxError(f"{self.path}:{number}: sidehalo {' '.join(fields[1:])!r} is not one number")
                self.halo_um = _number(fields[1], self.path, number, "sidehalo")
            elif keyword == "defaultsidewall":
                if len(fields) not in (4, 5):
                    raise RcxError(f"{self.path}:{number}: {line.strip()!r} is not "
                                   "'defaultsidewall types plane cap [offset]'")
                cap = _number(fields[3], self.path, number, "sidewall cap")
                offset = _number(fields[4], self.path, number, "sidewall offset") if len(fields) == 5 else 0.0
                if active:
                    plane = fields[2]
                    if plane in self.rules:
                        raise RcxError(f"{self.path}:{number}: a second defaultsidewall for {plane} "
                                       f"in variant ({variant})")
                    self.rules[plane] = (cap, offset)
        if not microns:
            raise RcxError(f"{self.path}: no 'units microns', so the sidewall values cannot be read in um")
        if self.halo_um is None:
            raise RcxError(f"{self.path}: no sidehalo")

    def coupling(self, layer, spacing_um):
        """Coupling to one neighbour in fF/um."""
        if layer not in METALS:
            raise RcxError(f"layer {layer!r} is not one of {', '.join(METALS)}")
        plane = METALS[layer][1]
        if plane not in self.rules:
            raise RcxError(f"{self.path}: no defaultsidewall for {plane} in variant ({self.variant})")
        cap, offset = self.rules[plane]
        if not 0 < spacing_um <= self.halo_um or spacing_um + offset <= 0:
            raise RcxError(f"{self.path}: {plane} spacing {spacing_um:g} um lies outside the sidewall rule "
                           f"(above {max(0.0, -offset):g} um, up to the {self.halo_um:g} um sidehalo)")
        return cap / (spacing_um + offset) / 1000


def facing_edges(sn, supply, reach_nm):
    """(length_um, spacing_um) of every SN edge facing a supply edge closer than reach_nm."""
    shorts = sn.interacting(supply)
    if not shorts.is_empty():
        box = shorts.bbox()
        raise RcxError(f"SN touches or overlaps the supply near ({box.center().x * DBU_UM:g}, "
                       f"{box.center().y * DBU_UM:g}) um")

    pairs = sn.separation_check(supply, reach_nm, False, db.Metrics.Projection)
    edges = []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        cross = first.dx() * second.dy() - first.dy() * second.dx()
        dot = first.dx() * second.dx() + first.dy() * second.dy()
        if cross != 0 or dot >= 0:
            raise RcxError(f"SN edge {first} faces supply edge {second} at an angle, "
                           "which the parallel-run rules cannot price")
        edges.append((first.length() * DBU_UM, pair.distance() * DBU_UM))
    return edges


def lateral(layers, reach_nm=REACH_NM, openrcx=None, magic=None):
    """Facing length and lateral C_X per layer and in total, by Magic's rule and by the OpenRCX table.

    layers maps a layer name to (sn_region, supply_region, openrcx_heading). Lengths are in um and
    capacitances in fF.
    """
    openrcx = openrcx or OpenRcx()
    magic = magic or MagicSidewall()
    result = {}
    for layer, (sn, supply, heading) in layers.items():
        if layer not in METALS:
            raise RcxError(f"layer {layer!r} is not one of {', '.join(METALS)}")
        if not heading.split()[:2] == ["Metal", str(METALS[layer][0])]:
            raise RcxError(f"{layer}: heading {heading!r} belongs to another metal")

        if sn.is_empty() or supply.is_empty():
            raise RcxError(f"{layer}: the SN or the supply region is empty")

        edges = facing_edges(sn, supply, reach_nm)
        result[layer] = {
            "length_um": sum(length for length, _ in edges),
            "magic_ff": sum(length * magic.coupling(layer, spacing) for length, spacing in edges),
            "openrcx_ff": sum(length * openrcx.coupling(heading, spacing) for length, spacing in edges),
        }

    result["total"] = {key: sum(values[key] for values in result.values())
                       for key in ("length_um", "magic_ff", "openrcx_ff")}
    return result
