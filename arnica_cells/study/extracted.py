"""Reading and editing the flat netlists that `signoff extract` writes."""

import re
from pathlib import Path


class ExtractedError(ValueError):
    """An extracted netlist that is missing, or that lacks what an edit needs."""


def read(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise ExtractedError(f"{path}: cannot read the extracted netlist ({error.strerror}); "
                             "run `signoff extract signoff/gc_array.toml CELL` first") from None


def _subckt(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b([^\n]*)\n(.*?)^\.ends\b", text, re.S | re.M | re.I)
    if not match:
        raise ExtractedError(f"the netlist has no .subckt {name}")
    return match


def ports(text, name):
    return tuple(_subckt(text, name).group(1).split())


def expose(text, name, net):
    """The netlist with the inner net of .subckt name added as its last port, to probe or drive it."""
    match = _subckt(text, name)
    ports = match.group(1).split()
    if net in ports:
        raise ExtractedError(f".subckt {name} already has a port {net}")
    if not re.search(rf"(?<!\S){re.escape(net)}(?!\S)", match.group(2)):
        raise ExtractedError(f".subckt {name} has no net {net}")
    start, end = match.span(1)
    return text[:start] + " " + " ".join(ports + [net]) + text[end:]


CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.I)


def _farads(name, value):
    try:
        return float(value)
    except ValueError:
        raise ExtractedError(f"{name}: value {value!r} is not a plain number") from None


def capacitance(text, net, other=None):
    """All capacitance on net in fF, or only that between net and other, net names in any case as in SPICE.

    A value that is not a plain number fails, and so does a net with no such capacitor.
    """
    total, count = 0.0, 0
    wanted = net.lower(), other.lower() if other is not None else None
    for line in text.splitlines():
        match = CAPACITOR.match(line)
        if not match:
            continue
        name, first, second, value, _ = match.groups()
        first, second = first.lower(), second.lower()
        pair = (first, second)
        if first == second or wanted[0] not in pair or (other is not None and wanted[1] not in pair):
            continue
        total += _farads(name, value) * 1e15
        count += 1
    if not count:
        raise ExtractedError(f"no capacitor on {net}" if other is None else f"no capacitor between {net} and {other}")
    return total


def derate(text, ratio, nodes, plate):
    """Scale every capacitor between a net that fully matches the regex nodes and the net plate.

    Returns the new text and the number of capacitors scaled. A value that is not a plain number
    fails, and so does a netlist in which no capacitor matched.
    """
    if not 0 < ratio <= 1:
        raise ExtractedError(f"ratio = {ratio}: a derating must lie in (0, 1]")
    pattern = re.compile(nodes)
    lines, count = [], 0
    for line in text.splitlines():
        match = CAPACITOR.match(line)
        if match:
            name, first, second, value, rest = match.groups()
            pair = {first, second}
            if plate in pair and any(pattern.fullmatch(node) for node in pair - {plate}):
                line = f"{name} {first} {second} {_farads(name, value) * ratio:.6g}{rest}"
                count += 1
        lines.append(line)
    if not count:
        raise ExtractedError(f"no capacitor joins {plate} to a net matching {nodes!r}")
    return "\n".join(lines) + "\n", count
