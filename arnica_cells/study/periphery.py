"""Directed check of the periphery on the extracted gc_array_16x16: write and read back words 0 and 15."""

import argparse
import csv
import importlib.util
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arnica_cells.gaincell import params
from arnica_cells.study import extracted, hold, ngspice
from arnica_cells.study.ngspice import CORNERS, StudyError

NETLIST = Path("build/extracted/gc_array_16x16.spice")
SENSE_NETLIST = Path("build/extracted/rbl_sense.spice")
STRESS = Path(__file__).resolve().parents[2] / "benches" / "stress.py"
RAW = "periphery.raw"
TIMEOUT_SECONDS = 1200

ARRAY = "gc_array_16x16"
SIZE = 16
PERIOD_NS = 20.0         # discharge phase, then sense phase, half each
EDGE_NS = 0.1
CAPTURE_NS = 0.2         # before the end of the sense phase
SETTLE_NS = 2.0          # after the clamp words are written, before the first read
ACCESS_CORNER = "ss"
RBL_LEVEL_V = 0.3        # RBL level that the read-column study times
# RBL at the moment DOUT crosses VDD/2 against the DC trip point, and the slowest read's RBL time to the
# trip point and clamp against a lumped column of kit RTs with the run's storage-node levels
TRIP_RATIO = (0.9, 1.6)
LUMPED_RATIO = (0.67, 1.5)
LUMPED_EDGE_NS = 0.05
RATING_V = 1.5

# Each cycle: rows written in its discharge phase with the data word, the row read in its sense phase.
# Rows 1 to 14 hold '0' first, so a column whose word 0 and word 15 bits are '0' is an all-zero column.
CYCLES = (
    {},
    {"write": tuple(range(1, 15)), "data": 0x0000},
    {"write": (0,), "data": 0x5555},
    {"write": (15,), "data": 0x5555},
    {"read": 0},
    {"read": 15},
    {"write": (0,), "data": 0xAAAA},
    {"write": (15,), "data": 0xAAAA},
    {"read": 0},
    {"read": 15},
)
CORNER_COLUMNS = (0, 15)

FIGURES = ("bit_errors", "reads", "read0_ns", "read0_word", "read0_bit", "read0_rbl_v", "read0_rbl_ns", "read0_cycle",
           "read0_clamp_v", "clamp_v", "read1_rbl_v", "dout_high_v", "dout_low_v")


@dataclass(frozen=True)
class Read:
    cycle: int
    row: int
    data: int                # the word expected on DOUT
    zeros: int               # columns in which every row holds '0'


def expected_reads(cycles=CYCLES):
    """Every read with the word that the writes before it leave in its row."""
    stored, reads = {}, []
    for index, cycle in enumerate(cycles):
        for row in cycle.get("write", ()):
            stored[row] = cycle["data"]
        if "read" in cycle:
            if cycle["read"] not in stored:
                raise StudyError(f"cycle {index} reads row {cycle['read']}, which no cycle before it writes")
            ones = 0
            for word in stored.values():
                ones |= word
            zeros = ~ones & (1 << SIZE) - 1 if len(stored) == SIZE else 0
            reads.append(Read(index, cycle["read"], stored[cycle["read"]], zeros))
    return reads


def pwl(events, vdd_name="vdd"):
    """A PWL source text from [(time_ns, high)] with EDGE_NS edges; an event at 0 sets the start level."""
    level = lambda high: f"{{{vdd_name}}}" if high else "0"
    state = bool(events and events[0][0] <= 0 and events[0][1])
    points = [f"0 {level(state)}"]
    for time_ns, high in events:
        if high == state:
            continue
        if time_ns <= 0:
            raise StudyError("two levels at time 0 in one stimulus")
        points += [f"{time_ns:g}n {level(state)}", f"{time_ns + EDGE_NS:g}n {level(high)}"]
        state = high
    return "pwl(" + " ".join(points) + ")"


def stimulus(cycles=CYCLES):
    """Sources for every input pin of the block, cycle by cycle as the sequencer's phase table has it."""
    half = PERIOD_NS / 2
    wwl = {row: [] for row in range(SIZE)}
    rwl = {row: [] for row in range(SIZE)}
    din = {column: [] for column in range(SIZE)}
    we, dis = [], []
    for index, cycle in enumerate(cycles):
        start = index * PERIOD_NS
        dis += [(start, True), (start + half, False)]
        writing = "write" in cycle
        we.append((start, writing))
        for column in range(SIZE):
            if writing:
                din[column].append((start, bool(cycle["data"] >> column & 1)))
        for row in cycle.get("write", ()):
            wwl[row] += [(start, True), (start + half, False)]
        if "read" in cycle:
            rwl[cycle["read"]] += [(start + half, True), (start + PERIOD_NS, False)]
    lines = [f"vrbl_dis RBL_DIS 0 {pwl(dis)}", f"vwe WE 0 {pwl(we)}"]
    lines += [f"vwwl_en{row} WWL_EN{row} 0 {pwl(wwl[row])}" for row in range(SIZE)]
    lines += [f"vrwl_en{row} RWL_EN{row} 0 {pwl(rwl[row])}" for row in range(SIZE)]
    lines += [f"vdin{column} DIN{column} 0 {pwl(din[column])}" for column in range(SIZE)]
    return lines


def bench(cycles=CYCLES):
    ports = ["VDD", "VSS", "VNEG"] + [f"WWL_EN{r}" for r in range(SIZE)] + [f"RWL_EN{r}" for r in range(SIZE)]
    ports += [f"DIN{c}" for c in range(SIZE)] + ["WE", "RBL_DIS", "PARK_EN"] + [f"DOUT{c}" for c in range(SIZE)]
    ports += ["VPARK"]
    stop = len(cycles) * PERIOD_NS
    lines = ["* periphery: words 0 and 15 written and read back through the block's own drivers and sense path",
             ".param vneg={vdd - 1.40}", "",
             "vvdd VDD 0 {vdd}", "vvss VSS 0 0", "vvneg VNEG 0 {vneg}", "vpark_en PARK_EN 0 {vdd}",
             *stimulus(cycles), "", f"xdut {' '.join(ports)} {ARRAY}", "",
             "* KLU, since Sparse 1.3 orders this matrix with eight times the fill-in at tt and ff",
             ".options klu", "",
             ".control", "set num_threads=1", f"tran 0.01n {stop:g}n 0 0.05n", f"write {RAW}", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(time, wave, level, start, stop, rising):
    """First time in [start, stop] at which wave crosses level in the given sense, or None."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], wave[inside]
    above = v > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    for step in steps:
        if above[step + 1] == rising:
            fraction = (level - v[step]) / (v[step + 1] - v[step])
            return float(t[step] + fraction * (t[step + 1] - t[step]))
    return None


def measure(time, voltages, vdd, cycles=CYCLES):
    """The check's figures from a run's time (s) and node voltages {lower-case name: array}.

    A bit whose DOUT sits between 30 % and 70 % of VDD at the capture counts as an error, as does a
    read of '0' whose DOUT never falls; that read gives no time.
    """
    def wave(node):
        if node not in voltages:
            raise StudyError(f"the run saved no voltage of {node}")
        return voltages[node]

    if time.size < 2 or time[-1] < len(cycles) * PERIOD_NS * 1e-9 - 1e-12:
        raise StudyError(f"the run ends at {time[-1] * 1e9 if time.size else 0:g} ns, before the last cycle")
    half = PERIOD_NS / 2 * 1e-9
    errors, read0, clamps, ones, highs, lows = [], [], [], [], [], []
    reads = expected_reads(cycles)
    for read in reads:
        start = read.cycle * PERIOD_NS * 1e-9 + half
        stop = start + half
        capture = stop - CAPTURE_NS * 1e-9
        enable = crossing(time, wave(f"rwl_en{read.row}"), vdd / 2, start - 1e-9, stop, True)
        if enable is None:
            raise StudyError(f"RWL_EN{read.row} never rises in cycle {read.cycle}")
        for column in range(SIZE):
            bit = read.data >> column & 1
            dout = wave(f"dout{column}")
            level = float(np.interp(capture, time, dout))
            if not (level >= 0.7 * vdd if bit else level <= 0.3 * vdd):
                errors.append((read.cycle, read.row, column, bit, level))
            (highs if bit else lows).append(level)
            rbl = wave(f"xdut.rbl{column}")
            inside = (time >= enable) & (time <= stop)
            if bit:
                ones.append(float(rbl[inside].max()))
                continue
            fall = crossing(time, dout, vdd / 2, enable, stop, False)
            if fall is not None:
                rbl_fall = float(np.interp(fall, time, rbl))
                rise = crossing(time, rbl, RBL_LEVEL_V, enable, stop, True)
                read0.append((fall - enable, read.row, column, rbl_fall, math.nan if rise is None else rise - enable,
                              read.cycle, float(np.interp(capture, time, rbl))))
            if read.zeros >> column & 1:
                clamps.append(float(np.interp(capture, time, rbl)))
    if not read0:
        raise StudyError("no read of '0' tripped its sense output")
    if not clamps:
        raise StudyError("the pattern holds no all-zero column to give the clamp")
    slowest = max(read0)
    return {"bit_errors": len(errors), "reads": len(reads) * SIZE, "read0_ns": slowest[0] * 1e9,
            "read0_word": slowest[1], "read0_bit": slowest[2], "read0_rbl_v": slowest[3],
            "read0_rbl_ns": slowest[4] * 1e9, "read0_cycle": slowest[5], "read0_clamp_v": slowest[6],
            "clamp_v": min(clamps),
            "read1_rbl_v": max(ones) if ones else math.nan, "dout_high_v": min(highs) if highs else math.nan,
            "dout_low_v": max(lows) if lows else math.nan}, errors


def trip_deck():
    """A DC sweep of RBL on the extracted sense path: the trip point is RBL where DOUT crosses VDD/2."""
    return "\n".join([
        "* periphery: trip point of the sense path", ".csparam vdd={vdd} half={vdd / 2}", "",
        "vvdd VDD 0 {vdd}", "vvss VSS 0 0", "vrbl RBL 0 0", "vdis RBL_DIS 0 0", "",
        "xsense RBL RBL_DIS DOUT VDD VSS rbl_sense", "",
        ".control", "set num_threads=1", "dc vrbl 0 $&vdd 0.001",
        "meas dc trip_v find v(rbl) when v(dout)=$&half fall=1", ".endc", ".end", ""])


def load_stress():
    spec = importlib.util.spec_from_file_location("bench_stress", STRESS)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lumped_deck(levels, row, wiring_ff, trip_v, cell_params, sense):
    """One column of kit RTs on a lumped RBL: the selected RT's source steps to VDD, the others' stay at 0.

    levels holds the 16 storage nodes of the column as the run had them when the read began, and
    wiring_ff the extracted wiring of that RBL. The sense inverter's input devices and the discharge
    NMOS load RBL as in the block.
    """
    def mos(name, nodes, kind, device):
        return f"{name} {nodes} sg13_lv_{kind} w={device.w:g}u l={device.l:g}u ng={device.fingers}"

    start, half = 1.0, PERIOD_NS / 2
    lines = ["* periphery: lumped column of the slowest read of '0'", f".csparam trip={trip_v:.6g}",
             f".csparam from={start + LUMPED_EDGE_NS / 2:g}n capture={start + half - CAPTURE_NS:g}n", "",
             "vvdd VDD 0 {vdd}", f"vrwl RWL 0 pwl(0 0 {start:g}n 0 {start + LUMPED_EDGE_NS:g}n {{vdd}})"]
    for index, level in enumerate(levels):
        source = "RWL" if index == row else "0"
        lines += [f"vsn{index} SN{index} 0 {level:.6g}",
                  f"xrt{index} RBL SN{index} {source} VDD sg13_lv_pmos "
                  f"w={cell_params.rt_w:g}u l={cell_params.rt_l:g}u ng=1"]
    lines += [mos("xnd", "RBL 0 0 0", "nmos", sense["discharge_n"]), mos("xns", "S RBL 0 0", "nmos", sense["sense_n"]),
              mos("xps", "S RBL VDD VDD", "pmos", sense["sense_p"]), f"crbl RBL 0 {wiring_ff:.6g}f", ".ic v(RBL)=0", "",
              ".options klu", ".control", "set num_threads=1", f"tran 5p {start + half:g}n",
              "meas tran at_trip when v(rbl)=$&trip rise=1", "meas tran lumped_clamp_v find v(rbl) at=$&capture",
              "let lumped_trip_ns = (at_trip - $&from) * 1e9", "print lumped_trip_ns", ".endc", ".end", ""]
    return "\n".join(lines)


def slowest_read(time, voltages, figures, trip_v, vdd):
    """The slowest read's RWL_EN to RWL and RWL to RBL at the trip point, each from 50 %, and its column's
    storage nodes when the read began."""
    row, column, cycle = figures["read0_word"], figures["read0_bit"], figures["read0_cycle"]
    start = cycle * PERIOD_NS * 1e-9 + PERIOD_NS / 2 * 1e-9
    stop = start + PERIOD_NS / 2 * 1e-9
    nodes = [f"rwl_en{row}", f"xdut.rwl{row}", f"xdut.rbl{column}"]
    for node in nodes + [f"xdut.xr{r}c{column}_sn" for r in range(SIZE)]:
        if node not in voltages:
            raise StudyError(f"the run saved no voltage of {node}")
    enable = crossing(time, voltages[f"rwl_en{row}"], vdd / 2, start - 1e-9, stop, True)
    rwl = crossing(time, voltages[f"xdut.rwl{row}"], vdd / 2, start - 1e-9, stop, True)
    rbl = crossing(time, voltages[f"xdut.rbl{column}"], trip_v, start, stop, True)
    if enable is None or rwl is None or rbl is None:
        raise StudyError(f"the slowest read (word {row}, bit {column}) has no RWL_EN or RWL edge or no RBL at "
                         f"the trip point")
    levels = [float(np.interp(start, time, voltages[f"xdut.xr{r}c{column}_sn"])) for r in range(SIZE)]
    return (rwl - enable) * 1e9, (rbl - rwl) * 1e9, levels


def run_corner(name, out, spiceinit, library, array_text, sense_text, cell_params, sense):
    corner = CORNERS[name]
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)

    (folder / "sense.spice").write_text(sense_text)
    (folder / "trip.sp").write_text(hold.compose(trip_deck(), corner, corner.temperature, library,
                                                 netlist="sense.spice", flat=False))
    log, _ = ngspice.run(folder, "trip.sp", spiceinit, TIMEOUT_SECONDS, f"{name} trip")
    trip = ngspice.parse(log, ("trip_v",), f"{name} trip")["trip_v"]

    (folder / "cells.spice").write_text(array_text)
    (folder / "run.sp").write_text(hold.compose(bench(), corner, corner.temperature, library, flat=False))
    log, seconds = ngspice.run(folder, "run.sp", spiceinit, TIMEOUT_SECONDS, name)
    problems = hold.errors(log)
    if problems:
        raise StudyError(f"{name}: ngspice reported {problems[0]!r} (see {folder / 'ngspice.log'})")
    stress = load_stress()
    try:
        time, voltages = stress.read_voltages(folder / RAW)
        devices = stress.parse(folder / "run.sp")
        device, stress_v, low, high, index = stress.stress(devices, voltages)
    except stress.StressError as error:
        raise StudyError(f"{name}: {error}") from None
    figures, errors = measure(time, voltages, corner.vdd)
    rwl_ns, rbl_trip_ns, levels = slowest_read(time, voltages, figures, trip, corner.vdd)
    (folder / RAW).unlink()
    row = {"corner": name, **figures, "trip_v": trip, "margin_v": figures["clamp_v"] - trip,
           "rwl_ns": rwl_ns, "rbl_trip_ns": rbl_trip_ns, "stress_v": stress_v, "seconds": round(seconds, 1),
           "stress_device": (f"{device.name} {device.model}, {stress.TERMINALS[low]} ({device.nodes[low]}) to "
                             f"{stress.TERMINALS[high]} ({device.nodes[high]}) at {time[index] * 1e9:.3g} ns"),
           "errors": "; ".join(f"cycle {c} row {r} bit {b} expected {e} at {v:.3f} V" for c, r, b, e, v in errors)}

    if name == ACCESS_CORNER:
        try:
            wiring = extracted.capacitance(array_text, f"RBL{figures['read0_bit']}")
        except extracted.ExtractedError as error:
            raise StudyError(f"{name}: {error}") from None
        deck = lumped_deck(levels, figures["read0_word"], wiring, trip, cell_params, sense)
        (folder / "lumped.sp").write_text(hold.compose(deck, corner, corner.temperature, library,
                                                       netlist="sense.spice", flat=False))
        log, _ = ngspice.run(folder, "lumped.sp", spiceinit, TIMEOUT_SECONDS, f"{name} lumped")
        row.update(ngspice.parse(log, ("lumped_trip_ns", "lumped_clamp_v"), f"{name} lumped"))
        row["rbl_wiring_ff"] = wiring
    return row


def cross_checks(rows):
    """Each cross-check's ratio, or a StudyError naming every one outside its bounds."""
    ratios = {}
    for row in rows:
        ratios[f"trip {row['corner']}"] = (row["read0_rbl_v"] / row["trip_v"], TRIP_RATIO)
    access = [row for row in rows if row["corner"] == ACCESS_CORNER]
    if len(access) != 1 or "lumped_trip_ns" not in access[0]:
        raise StudyError(f"no single run at {ACCESS_CORNER} with its lumped column to compare")
    row = access[0]
    ratios[f"read {ACCESS_CORNER}"] = (row["rbl_trip_ns"] / row["lumped_trip_ns"], LUMPED_RATIO)
    ratios[f"clamp {ACCESS_CORNER}"] = (row["read0_clamp_v"] / row["lumped_clamp_v"], LUMPED_RATIO)
    problems = [f"{name}: ratio {ratio:.3g} outside {low:g} to {high:g}"
                for name, (ratio, (low, high)) in ratios.items() if not low <= ratio <= high]
    if problems:
        raise StudyError("cross-check failed: " + "; ".join(problems))
    return {name: ratio for name, (ratio, _) in ratios.items()}


COLUMNS = ["corner", *FIGURES, "trip_v", "margin_v", "rwl_ns", "rbl_trip_ns", "lumped_trip_ns", "lumped_clamp_v",
           "rbl_wiring_ff", "stress_v", "stress_device", "seconds", "errors"]


def table(rows):
    header = ["Corner", "Trip (V)", "Clamp (V)", "Margin (V)", "Read '0' (ns)", "RBL on '1' (V)", "Bit errors",
              "Stress (V)"]
    cells = [[row["corner"], f"{row['trip_v']:.3f}", f"{row['clamp_v']:.3f}", f"{row['margin_v']:.3f}",
              f"{row['read0_ns']:.3f}", f"{row['read1_rbl_v']:.3f}", f"{row['bit_errors']} of {row['reads']}",
              f"{row['stress_v']:.3f}"] for row in rows]
    return "\n".join(ngspice.markdown(header, cells))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arnica_cells.study.periphery", description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--sense-netlist", type=Path, default=SENSE_NETLIST)
    parser.add_argument("--out", type=Path, default=Path("build/study/periphery"))
    parser.add_argument("--jobs", type=ngspice.positive, default=min(len(CORNERS), 3))
    arguments = parser.parse_args(argv)
    try:
        array_text = extracted.read(arguments.netlist)
        sense_text = extracted.read(arguments.sense_netlist)
        spiceinit, library = ngspice.spiceinit(), hold.models()
        cell_params, sense = params.load(), params.load_periphery()["rbl_sense"]
        arguments.out.mkdir(parents=True, exist_ok=True)
        rows = ngspice.run_all(list(CORNERS), lambda name: run_corner(name, arguments.out, spiceinit, library,
                                                                       array_text, sense_text, cell_params, sense),
                               arguments.jobs)
    except (StudyError, extracted.ExtractedError, params.ParameterError) as error:
        print(f"periphery: {error}", file=sys.stderr)
        return 1
    with open(arguments.out / "results.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)
    print(table(rows))
    for row in rows:
        print(f"{row['corner']}: slowest read of '0' word {row['read0_word']} bit {row['read0_bit']}; "
              f"stress {row['stress_v']:.3f} V on {row['stress_device']}")
        if row["errors"]:
            print(f"{row['corner']}: {row['errors']}")
    try:
        ratios = cross_checks(rows)
    except StudyError as error:
        print(f"periphery: {error}", file=sys.stderr)
        return 1
    print("cross-checks against the DC trip point and the lumped column: "
          + ", ".join(f"{name} {ratio:.3f}" for name, ratio in ratios.items()))
    failed = [row["corner"] for row in rows if row["bit_errors"] or row["margin_v"] <= 0 or row["stress_v"] > RATING_V]
    if failed:
        print(f"periphery: the check fails at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
