"""Edge rule of WWL_EN at 0.9 V, on the extracted wwl_driver with 16 extracted gc_tile on its WWL."""

import argparse
import csv
import dataclasses
import sys
from pathlib import Path

import numpy as np

from arnica_cells.study import extracted, hold, ngspice, periphery
from arnica_cells.study.ngspice import CORNERS, StudyError

DRIVER_NETLIST = Path("build/extracted/wwl_driver.spice")
TILE_NETLIST = Path("build/extracted/gc_tile.spice")
RAW = "wwl_edge.raw"
TIMEOUT_SECONDS = 600

VDD = 0.9
TILES = 16
STEP_NS = 0.005
RISE_NS = 1.0
FALL_NS = 6.0
STOP_NS = 11.0
RATING_V = periphery.RATING_V

# The block's checks use the fast edge, which the rule allows only from 1.08 V up. The rule edge is
# the one the documents name for 0.9 V, and it alone is held against the rating.
EDGES = {"fast": periphery.EDGE_NS, "rule": 0.2}

# The bench wires the cells by position, so their ports must come in this order
PORTS = {"wwl_driver": ("WWL_EN", "WWL", "VDD", "VSS", "VNEG"), "gc_tile": ("WBL", "RBL", "WWL", "RWL", "VDD")}

COLUMNS = ["corner", "edge", "edge_ns", "stress_v", "stress_device", "step_ns", "seconds"]


def bench(edge_ns):
    ramp = lambda start: f"{start:g}n"
    enable = (f"pwl(0 0 {ramp(RISE_NS)} 0 {ramp(RISE_NS + edge_ns)} {{vdd}} {ramp(FALL_NS)} {{vdd}} "
              f"{ramp(FALL_NS + edge_ns)} 0)")
    lines = [f"* wwl edge: WWL_EN with {edge_ns:g} ns edges into the extracted wwl_driver and {TILES} gc_tile",
             ".param vneg={vdd - 1.40}", "",
             "vvdd VDD 0 {vdd}", "vvss VSS 0 0", "vvneg VNEG 0 {vneg}",
             "vwbl WBL 0 {vdd / 2}", "vrbl RBL 0 0", "vrwl RWL 0 0", f"ven WWL_EN 0 {enable}", "",
             "xdriver WWL_EN WWL VDD VSS VNEG wwl_driver"]
    lines += [f"xtile{index} WBL RBL WWL RWL VDD gc_tile" for index in range(TILES)]
    lines += ["", ".control", "set num_threads=1", f"tran 1p {STOP_NS:g}n 0 {STEP_NS:g}n", f"write {RAW}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def cells(driver_path, tile_path):
    """The text of both extracted netlists, each checked for its subcircuit and port order."""
    texts = []
    for path, name in ((driver_path, "wwl_driver"), (tile_path, "gc_tile")):
        text = extracted.read(path)
        try:
            ports = tuple(port.upper() for port in extracted.ports(text, name))
        except extracted.ExtractedError as error:
            raise StudyError(f"{path}: {error}") from None
        if ports != PORTS[name]:
            raise StudyError(f"{path}: {name} has ports {' '.join(ports)}, not {' '.join(PORTS[name])}")
        texts.append(text)
    return "\n".join(texts)


def largest_step(time):
    """The run's largest time step in ns, which must resolve the edge's spike."""
    if time.size < 2 or time[-1] < STOP_NS * 1e-9 - 1e-12:
        raise StudyError(f"the run ends at {time[-1] * 1e9 if time.size else 0:g} ns, before {STOP_NS:g} ns")
    step = float(np.diff(time).max()) * 1e9
    if step > STEP_NS * 1.001:
        raise StudyError(f"the run took a step of {step:.4g} ns, longer than {STEP_NS:g} ns")
    return step


def run_case(job, out, spiceinit, library, netlist_text):
    name, edge = job
    corner = dataclasses.replace(CORNERS[name], vdd=VDD)
    folder = Path(out) / f"{name}_{edge}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist_text)
    (folder / "run.sp").write_text(hold.compose(bench(EDGES[edge]), corner, corner.temperature, library, flat=False))
    log, seconds = ngspice.run(folder, "run.sp", spiceinit, TIMEOUT_SECONDS, f"{name} {edge}")
    problems = hold.errors(log)
    if problems:
        raise StudyError(f"{name} {edge}: ngspice reported {problems[0]!r} (see {folder / 'ngspice.log'})")
    stress = periphery.load_stress()
    try:
        time, voltages = stress.read_voltages(folder / RAW)
        devices = stress.parse(folder / "run.sp")
        device, stress_v, low, high, index = stress.stress(devices, voltages)
    except stress.StressError as error:
        raise StudyError(f"{name} {edge}: {error}") from None
    try:
        step = largest_step(time)
    except StudyError as error:
        raise StudyError(f"{name} {edge}: {error}") from None
    (folder / RAW).unlink()
    return {"corner": name, "edge": edge, "edge_ns": EDGES[edge], "stress_v": stress_v, "step_ns": step,
            "stress_device": (f"{device.name} {device.model}, {stress.TERMINALS[low]} ({device.nodes[low]}) to "
                              f"{stress.TERMINALS[high]} ({device.nodes[high]}) at {time[index] * 1e9:.4g} ns"),
            "seconds": round(seconds, 1)}


def verdict(rows):
    """The rule edge's worst stress and the corners where it exceeds the rating, or a StudyError when a
    case is missing."""
    cases = {(row["corner"], row["edge"]): row for row in rows}
    missing = [f"{name} {edge}" for name in CORNERS for edge in EDGES if (name, edge) not in cases]
    if missing:
        raise StudyError(f"no run of {', '.join(missing)}")
    rule = [cases[(name, "rule")] for name in CORNERS]
    worst = max(rule, key=lambda row: row["stress_v"])
    return worst, [row["corner"] for row in rule if row["stress_v"] > RATING_V]


def table(rows):
    cases = {(row["corner"], row["edge"]): row for row in rows}
    header = ["Corner"] + [f"Stress, {EDGES[edge]:g} ns edges (V)" for edge in EDGES]
    cells = [[name] + [f"{cases[(name, edge)]['stress_v']:.3f}" for edge in EDGES] for name in CORNERS]
    return "\n".join(ngspice.markdown(header, cells))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arnica_cells.study.wwl_edge", description=__doc__)
    parser.add_argument("--driver-netlist", type=Path, default=DRIVER_NETLIST)
    parser.add_argument("--tile-netlist", type=Path, default=TILE_NETLIST)
    parser.add_argument("--out", type=Path, default=Path("build/study/wwl_edge"))
    parser.add_argument("--jobs", type=ngspice.positive, default=2)
    arguments = parser.parse_args(argv)
    jobs = [(name, edge) for name in CORNERS for edge in EDGES]
    try:
        netlist_text = cells(arguments.driver_netlist, arguments.tile_netlist)
        spiceinit, library = ngspice.spiceinit(), hold.models()
        arguments.out.mkdir(parents=True, exist_ok=True)
        rows = ngspice.run_all(jobs, lambda job: run_case(job, arguments.out, spiceinit, library, netlist_text),
                               arguments.jobs)
        worst, failed = verdict(rows)
    except (StudyError, extracted.ExtractedError) as error:
        print(f"wwl_edge: {error}", file=sys.stderr)
        return 1
    with open(arguments.out / "results.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"WWL_EN edges at {VDD:g} V, largest step {STEP_NS:g} ns:")
    print(table(rows))
    for row in rows:
        print(f"{row['corner']} {row['edge_ns']:g} ns: {row['stress_v']:.4f} V on {row['stress_device']}")
    print(f"held against {RATING_V:g} V: the {EDGES['rule']:g} ns edges, worst {worst['stress_v']:.4f} V at "
          f"{worst['corner']}. The {EDGES['fast']:g} ns edges are printed as the reason for the rule.")
    if failed:
        print(f"wwl_edge: {EDGES['rule']:g} ns edges exceed {RATING_V:g} V at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
