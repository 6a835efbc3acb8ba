"""Structural check that named output ports come straight from single-edge flip-flops on one clock."""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TIMEOUT_S = 300

# Single-edge flip-flops of yosys's gate library, with or without enable, sync or async reset. An
# async-load flop ($_ALDFF*) is left out, because it passes AD to Q while L is asserted, as a latch does.
FLIP_FLOP = re.compile(r"\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE)_[NP01]+_$")


class CheckError(RuntimeError):
    """A design or run that the check cannot judge."""


def synthesize(files, top, folder, timeout=TIMEOUT_S):
    """Generic yosys synthesis of files under top, flattened, as a parsed JSON netlist."""
    if not re.fullmatch(r"[A-Za-z_][\w$]*", top):
        raise CheckError(f"{top!r} is not a module name")
    for name in files:
        if not Path(name).is_file():
            raise CheckError(f"no such Verilog file: {name}")
        if set(str(name)) & set('";'):
            raise CheckError(f"the file name {name} has a quote or semicolon, which the yosys script can't carry")
    netlist = Path(folder) / "netlist.json"
    # -flatten puts the submodules' flip-flops in the top module, so a port bit is traced to its cell in
    # one step. synth's last opt -fast already removes $_BUF_ cells, and the extra opt_clean keeps it so
    # if a later yosys leaves a buffer on an output.
    sources = " ".join(f'"{name}"' for name in files)
    script = f'read_verilog -sv {sources}; synth -flatten -top {top}; opt_clean; write_json "{netlist}"'
    try:
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"yosys did not finish within {timeout} s") from None
    except OSError as error:
        raise CheckError(f"cannot start yosys ({error.strerror})") from None
    if result.returncode != 0:
        output = (result.stdout + result.stderr).splitlines()
        errors = [line for line in output if "ERROR" in line] or output[-3:]
        raise CheckError(f"yosys exited with {result.returncode}: {' '.join(errors)}")

    try:
        return json.loads(netlist.read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read the yosys netlist {netlist}: {error}") from None


def bit_names(name, port):
    """HDL names of a port's bits, in the order of its bit list."""
    bits, offset = port["bits"], port.get("offset", 0)
    if len(bits) == 1 and not offset:
        return [name]
    indices = range(len(bits) - 1, -1, -1) if port.get("upto") else range(len(bits))
    return [f"{name}[{offset + index}]" for index in indices]


def check_netlist(netlist, top, ports, clock):
    """One line per bit of the named output ports that no single-edge flip-flop on clock drives."""
    try:
        return failing_bits(netlist, top, ports, clock)
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise CheckError(f"malformed netlist of {top}: {error!r}") from None


def failing_bits(netlist, top, ports, clock):
    module = netlist.get("modules", {}).get(top) if isinstance(netlist, dict) else None
    if module is None:
        raise CheckError(f"the netlist has no module {top}")
    declared = module.get("ports", {})
    if clock not in declared or declared[clock]["direction"] != "input" or len(declared[clock]["bits"]) != 1:
        raise CheckError(f"{top} has no one-bit input port {clock}")
    clock_bit = declared[clock]["bits"][0]
    nets = {}
    for name, net in sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0)):
        for bit, label in zip(net["bits"], bit_names(name, net)):
            nets.setdefault(bit, label)

    # drivers of every net bit
    drivers = {}
    for name, port in declared.items():
        if port["direction"] != "output":
            for bit, label in zip(port["bits"], bit_names(name, port)):
                drivers.setdefault(bit, []).append(f"{port['direction']} port {label}")
    for name, cell in module.get("cells", {}).items():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction != "input":
                for bit in cell["connections"][pin]:
                    drivers.setdefault(bit, []).append((name, cell, pin))

    failures = []
    for name in ports:
        port = declared.get(name)
        if port is None or port["direction"] != "output":
            raise CheckError(f"{top} has no output port {name}")
        if not port["bits"]:
            raise CheckError(f"output port {name} of {top} has width 0")
        for bit, label in zip(port["bits"], bit_names(name, port)):
            found = drivers.get(bit, []) if isinstance(bit, int) else [f"constant {bit}"]
            if not found:
                failures.append(f"{label}: driven by nothing")
            elif len(found) > 1:
                failures.append(f"{label}: driven by {len(found)} drivers")
            elif isinstance(found[0], str):
                failures.append(f"{label}: driven by {found[0]}")
            else:
                cell_name, cell, pin = found[0]
                kind = cell["type"]
                if not FLIP_FLOP.match(kind) or pin != "Q":
                    failures.append(f"{label}: driven by {kind} {cell_name} (not a single-edge flip-flop)")
                elif cell["connections"].get("C") != [clock_bit]:
                    source = ", ".join(str(nets.get(net, net)) for net in cell["connections"].get("C", []))
                    failures.append(f"{label}: driven by {kind} {cell_name}, clocked by {source or 'nothing'}"
                                    f" instead of {clock}")
    return failures


def check(files, top, ports, clock, timeout=TIMEOUT_S):
    """Failing bit lines of the named ports of top after synthesis of files."""
    with tempfile.TemporaryDirectory() as folder:
        netlist = synthesize(files, top, folder, timeout)
    return check_netlist(netlist, top, ports, clock)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m arnica_cells.rtl_check", description=__doc__)
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="comma-separated output ports")
    parser.add_argument("--clock", required=True)
    parser.add_argument("files", nargs="+", metavar="FILE.v")
    options = parser.parse_args(arguments)
    ports = [name for name in options.ports.split(",") if name]
    if not ports:
        parser.error("--ports names no port")

    try:
        failures = check(options.files, options.top, ports, options.clock)
    except CheckError as error:
        print(f"rtl_check: error: {error}")
        return 2
    for line in failures:
        print(line)
    if failures:
        noun = "bit fails" if len(failures) == 1 else "bits fail"
        print(f"rtl_check: {options.top}: {len(failures)} {noun} in {', '.join(ports)}")
        return 1
    print(f"rtl_check: {options.top}: every bit of {', '.join(ports)} comes from a flip-flop on {options.clock}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
