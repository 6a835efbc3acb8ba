"""Largest voltage across the terminals of any lv MOS device in a finished transient run."""

import argparse
import logging
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

LV_MODELS = {"sg13_lv_pmos", "sg13_lv_nmos"}
# Kit resistors that the lv MOS rating does not cover. They are passed over by name; any other
# unknown subcircuit still stops the check.
RESISTORS = {"rppd"}
TERMINALS = ("d", "g", "s", "b")
GROUND = {"0", "gnd"}
TOKEN = re.compile(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"])+")
COMMENT = re.compile(r";.*|\$(\s.*|$)")


class StressError(RuntimeError):
    """A deck or raw file that the check cannot use."""


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    target: str
    where: str


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple


def logical_lines(path, title):
    """Lines of one file with comments removed and continuations joined, each with its place."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise StressError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        # ngspice takes the first line of the main deck as its title
        if title and number == 1:
            continue
        line = COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number}: continuation without a line to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([f"{path}:{number}", line])
    return lines


def deck_lines(path, title=True, open_files=()):
    """Logical lines of the deck with includes spliced in and .control blocks left out."""
    if path.resolve() in open_files:
        raise StressError(f"{path}: includes itself")
    open_files = (*open_files, path.resolve())

    lines = []
    in_control = False
    for where, line in logical_lines(path, title):
        keyword = line.split()[0].lower()
        if in_control:
            in_control = keyword != ".endc"
        elif keyword == ".control":
            in_control = True
        elif keyword == ".end":
            break
        elif keyword.startswith(".inc"):
            parts = line.split(None, 1)
            name = parts[1].strip().strip("\"'") if len(parts) > 1 else ""
            if not name:
                raise StressError(f"{where}: .include without a file")
            lines += deck_lines(path.parent / name, False, open_files)
        else:
            lines.append((where, line.lower()))
    return lines


def parse(path):
    """The lv devices of the deck, flattened, with node names as ngspice writes them to the raw file."""
    top = []
    subcircuits = {}
    global_nodes = set(GROUND)
    body = None

    # definitions and instances
    for where, line in deck_lines(path):
        tokens = TOKEN.findall(re.sub(r"\s*=\s*", "=", line))
        keyword = tokens[0]
        if keyword == ".subckt":
            if body is not None:
                raise StressError(f"{where}: .subckt inside .subckt {name}")
            if len(tokens) < 2:
                raise StressError(f"{where}: .subckt without a name")
            name = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            body = []
            subcircuits[name] = (ports, body)
        elif keyword == ".ends":
            if body is None:
                raise StressError(f"{where}: .ends without .subckt")
            body = None
        elif keyword == ".global":
            global_nodes.update(tokens[1:])
        elif keyword.startswith("x"):
            head = []
            for token in tokens:
                if "=" in token or token == "params:":
                    break
                head.append(token)
            if len(head) < 2:
                raise StressError(f"{where}: instance without a subcircuit: {line}")
            instance = Instance(head[0], tuple(head[1:-1]), head[-1], where)
            if instance.target in LV_MODELS and len(instance.nodes) != len(TERMINALS):
                raise StressError(f"{where}: {instance.target} needs 4 nodes, not {len(instance.nodes)}: {line}")
            (top if body is None else body).append(instance)
    if body is not None:
        raise StressError(f"{path}: .subckt {name} has no .ends")

    # flatten
    devices = []

    def expand(instances, prefix, ports, callers):
        for instance in instances:
            nodes = tuple("0" if node in GROUND else node if node in global_nodes
                          else ports.get(node, prefix + node) for node in instance.nodes)
            name = prefix + instance.name
            if instance.target in LV_MODELS:
                devices.append(Device(name, instance.target, nodes))
                continue
            if instance.target in RESISTORS:
                continue
            if instance.target not in subcircuits:
                raise StressError(f"{instance.where}: {instance.target} is neither an lv model nor a .subckt of the deck")
            if instance.target in callers:
                raise StressError(f"{instance.where}: .subckt {instance.target} contains itself")
            names, inner = subcircuits[instance.target]
            if len(names) != len(nodes):
                raise StressError(f"{instance.where}: {instance.target} has {len(names)} ports, "
                                  f"the instance gives {len(nodes)}")
            expand(inner, name + ".", dict(zip(names, nodes)), callers | {instance.target})

    expand(top, "", {}, frozenset())
    if not devices:
        raise StressError(f"{path}: no sg13_lv_pmos or sg13_lv_nmos instance in the deck")
    return devices


def read_voltages(path):
    """Time and a table of node voltages from an ngspice raw file, ground included."""
    # spicelib logs its own warnings on a bad file, and we report the failure in one line
    logging.getLogger("spicelib").setLevel(logging.CRITICAL + 1)
    if not path.is_file():
        raise StressError(f"{path}: raw file is missing")
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
        names = raw.get_trace_names()
        time = np.asarray(raw.get_axis()) if names and names[0].lower() == "time" else None
        traces = [raw.get_trace(name) for name in names[1:]]
    except Exception as error:
        raise StressError(f"{path}: cannot read the raw file ({type(error).__name__}: {error})") from None
    if time is None:
        raise StressError(f"{path}: no time vector, so not a transient run")
    if time.size == 0:
        raise StressError(f"{path}: no points")

    voltages = {"0": np.zeros(time.size)}
    for trace in traces:
        if trace.whattype == "voltage":
            node = trace.name.lower()
            if node.startswith("v(") and node.endswith(")"):
                node = node[2:-1]
            voltages[node] = np.asarray(trace.get_wave(), dtype=float)
    return time, voltages


def stress(devices, voltages):
    """The worst device with its figure, the index of its low and high terminal and of the time point."""
    worst = None
    for device in devices:
        for terminal, node in zip(TERMINALS, device.nodes):
            if node not in voltages:
                raise StressError(f"no voltage in the raw file for {device.name} {terminal} ({node})")
            if not np.all(np.isfinite(voltages[node])):
                raise StressError(f"voltage in the raw file not finite for {device.name} {terminal} ({node})")

        waves = np.stack([voltages[node] for node in device.nodes])
        spread = waves.max(axis=0) - waves.min(axis=0)
        index = int(np.argmax(spread))
        if worst is None or spread[index] > worst[1]:
            low = int(np.argmin(waves[:, index]))
            high = int(np.argmax(waves[:, index]))
            worst = (device, float(spread[index]), low, high, index)
    return worst


def describe(device, volts, low, high, when):
    """The line that names the worst device, its two terminals and the time, in seconds, of its figure."""
    return (f"stress device: {device.name} {device.model}, {TERMINALS[low]} ({device.nodes[low]}) to "
            f"{TERMINALS[high]} ({device.nodes[high]}), {volts:.6g} V at {when * 1e9:.6g} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file name inside the run folder")
    parser.add_argument("--dir", help="run folder, in place of SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("stress: no run folder, set SIGNOFF_DIR or give --dir")
    folder = Path(folder)

    try:
        devices = parse(folder / "run.sp")
        time, voltages = read_voltages(folder / args.raw)
        device, volts, low, high, index = stress(devices, voltages)
    except StressError as error:
        sys.exit("stress: " + str(error).replace("\n", " "))

    print(f"stress_v = {volts:.6g}")
    print(describe(device, volts, low, high, time[index]))


if __name__ == "__main__":
    main()
