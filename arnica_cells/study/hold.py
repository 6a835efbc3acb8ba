"""Hold bench on the extracted gc_array_16x16 and on the array with C_X at its OpenRCX value."""

import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from arnica_cells.gaincell import params
from arnica_cells.study import extracted, ngspice
from arnica_cells.study.cell import read_gate
from arnica_cells.study.ngspice import CORNERS, StudyError

BENCH = Path("benches/hold.sp")
STRESS = Path("benches/stress.py")
NETLIST = Path("build/extracted/gc_array_16x16.spice")
RAW = "hold.raw"
TIMEOUT_SECONDS = 600

ARRAY = "gc_array_16x16"
STORAGE_NODES = r"xr\d+c\d+_sn"
# probed cells: the level each holds, its write wordline and its write bitline
CELLS = {"r0c0": ("1", "WWL0", "WBL0"), "r0c15": ("0", "WWL0", "WBL15"),
         "r15c0": ("0", "WWL15", "WBL0"), "r15c15": ("1", "WWL15", "WBL15")}
RETENTION_TEMPERATURE = 27

RETENTION_MINIMUM_US = 5.0
STEP_MAXIMUM_MV = 150.0
RATING_V = 1.5

HAND_CORNER = "tt"
HAND_CELL = "r0c15"     # a held '0'
HAND_AGREEMENT = 0.30

VARIANTS = ("extracted", "openrcx")
CELL_FIGURES = tuple(f"{cell}_{key}" for cell in CELLS for key in ("before", "after", "step_mv", "us"))
FIGURES = ("threshold_v", *CELL_FIGURES, "sn_step_mv", "retention_us")
OPERATING_POINT = ("swing_v", "park_v", "rt_cgg_ff", "rt_cgsol_ff", "rt_cgdol_ff", "rt_cgbov_ff",
                   "wt_cjs_ff", "wt_cjd_ff", "wt_cgsol_ff", "wt_cgdol_ff")
HAND = ("wiring_wwl_ff", "wiring_sn_ff", "wt_overlap_ff", "c_sn_ff", "step_hand_mv")


@dataclass(frozen=True)
class Job:
    variant: str
    corner: str
    temperature: float

    @property
    def name(self):
        return f"{self.variant}_{self.corner}_{self.temperature:g}c"


def temperatures(corner):
    """The corner's own temperature for the step rows, and the retention rows' 27 C."""
    return sorted({CORNERS[corner].temperature, RETENTION_TEMPERATURE})


JOBS = [Job(variant, corner, temperature)
        for variant in VARIANTS for corner in CORNERS for temperature in temperatures(corner)]


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise StudyError(f"{path}: the kit's MOS corner library is missing")
    return path


def compose(bench, corner, temperature, library=None, netlist="cells.spice", flat=True):
    """The bench as signoff runs it: the kit's corner, temperature and VDD, then the netlist.

    library is the kit's cornerMOSlv.lib, or None for a stand-in netlist that brings its own
    devices; the resistor corner comes from cornerRES.lib beside it. In a flat extracted netlist an
    inner net x1/n is named x1_n, so the bench's probes of xdut.xrNcM.sn follow.
    """
    title, _, body = bench.partition("\n")
    if not title.startswith("*") or not body.strip():
        raise StudyError("the bench has no title line or no body")
    if flat:
        body = re.sub(r"\b(xdut\.xr\d+c\d+)\.sn\b", r"\1_sn", body)
    header = [f"* {title[1:].strip()}, run at {corner.library}, {corner.vdd:g} V, {temperature:g} C"]
    if library is not None:
        header += [f".lib {library} {corner.library}", f".lib {Path(library).with_name('cornerRES.lib')} {corner.resistors}"]
    header += [f".temp {temperature:g}", f".param vdd={corner.vdd:g}", f".include {netlist}"]
    return "\n".join(header) + "\n" + body


def errors(log):
    """ngspice's error lines, which void a run as they do in signoff."""
    return [line.strip() for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]


def parse_stress(text, name):
    value = ngspice.parse(text, ("stress_v",), name)["stress_v"]
    device = re.findall(r"^stress device:\s*(.+)$", text, re.M)
    if len(device) != 1:
        raise StudyError(f"{name}: the stress script printed {len(device)} device lines")
    return value, device[0].strip()


def stress(folder, name):
    """stress_v and its device from benches/stress.py on the run's raw file."""
    try:
        result = subprocess.run([sys.executable, str(STRESS), RAW, "--dir", str(folder)],
                                capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StudyError(f"{name}: the stress script did not run ({error})") from None
    if result.returncode != 0:
        raise StudyError(f"{name}: the stress script failed: {result.stderr.strip()}")
    return parse_stress(result.stdout, name)


def load_array(path, variant, ratio):
    try:
        text = extracted.read(path)
        if variant == "openrcx":
            text, scaled = extracted.derate(text, ratio, STORAGE_NODES, "VDD")
        else:
            scaled = 0
    except extracted.ExtractedError as error:
        raise StudyError(f"{path}: {error}") from None
    if not re.search(rf"^\.subckt\s+{ARRAY}\b", text, re.M | re.I):
        raise StudyError(f"{path}: the netlist has no .subckt {ARRAY}")
    return text, scaled


def devices(text, node):
    """The transistor lines on a storage node, split: RT gated by it and WT switching it."""
    read, write = [], []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or node not in fields[1:5]:
            continue
        (read if fields[2] == node else write).append(fields)
    if len(read) != 1 or len(write) != 1:
        raise StudyError(f"{node}: {len(read)} transistors gated by it and {len(write)} switching it, expected one each")
    return read[0], write[0]


def operating_point(bench, corner, library, text, cell, sn_v, park_ratio=None):
    """A deck of one cell's two transistors at the hold bias after release, echoing their capacitances.

    The write bitline sits at the park generator's target, park_ratio VDD (cells/park_gen.toml).
    """
    if park_ratio is None:
        park_ratio = params.load_park().ratio
    _, wordline, bitline = CELLS[cell]
    node = f"x{cell}_sn"
    read, write = devices(text, node)
    parameters = re.search(r"^\.param\s+vneg=.*$", bench, re.M)
    if not parameters:
        raise StudyError("the bench has no .param line with vneg")
    row = cell.split("c")[0][1:]
    rbl = read[3] if read[1].lower() == f"rwl{row}" else read[1]
    lines = [f"* hold step: {cell}'s transistors at the hold bias",
             f".lib {library} {corner.library}", f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}",
             parameters.group(0), f".param vpark={{{park_ratio:g} * vdd}}",
             ".csparam swing_v={vdd - vneg} park_v={vpark}", "",
             f"vsn {node} 0 {sn_v:.6g}", "vvdd VDD 0 {vdd}", f"vwwl {wordline} 0 {{vdd}}",
             f"vwbl {bitline} 0 {{vpark}}", f"vrwl RWL{row} 0 0", f"vrbl {rbl} 0 0",
             "xrt " + " ".join(read[1:]), "xwt " + " ".join(write[1:]), "",
             ".control", "set num_threads=1", "op", "echo \"swing_v = $&swing_v\"", "echo \"park_v = $&park_v\""]
    for device, keys in (("rt", ("cgg", "cgsol", "cgdol", "lp_cgbov")), ("wt", ("cjs", "cjd", "cgsol", "cgdol"))):
        for key in keys:
            figure = f"{device}_{key.removeprefix('lp_')}_ff"
            lines += [f"let {figure} = @n.x{device}.nsg13_lv_pmos[{key}] * 1e15", f"echo \"{figure} = $&{figure}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def hand_step(figures, wiring_wwl_ff, wiring_sn_ff, sn_v):
    """The release step of a held node from WT's overlap and the wordline's wiring to SN.

    PSP103 takes a PMOS source at the higher terminal, so SN is WT's source when it sits above the
    park level and its drain below. C_SN adds RT's whole gate and WT's SN side to the wiring.
    """
    side = "s" if sn_v > figures["park_v"] else "d"
    overlap = figures[f"wt_cg{side}ol_ff"]
    c_sn = wiring_sn_ff + read_gate(figures) + figures[f"wt_cj{side}_ff"] + overlap
    step = 1000 * (wiring_wwl_ff + overlap) * figures["swing_v"] / c_sn
    return {"wiring_wwl_ff": wiring_wwl_ff, "wiring_sn_ff": wiring_sn_ff, "wt_overlap_ff": overlap,
            "c_sn_ff": c_sn, "step_hand_mv": step}


def run_job(job, out, bench, spiceinit, library, arrays):
    text, _ = arrays[job.variant]
    corner = CORNERS[job.corner]
    folder = Path(out) / job.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(text)
    (folder / "run.sp").write_text(compose(bench, corner, job.temperature, library))
    log, seconds = ngspice.run(folder, "run.sp", spiceinit, TIMEOUT_SECONDS, job.name)
    problems = errors(log)
    if problems:
        raise StudyError(f"{job.name}: ngspice reported {problems[0]!r} (see {folder / 'ngspice.log'})")
    figures = ngspice.parse(log, FIGURES, job.name)
    stress_v, device = stress(folder, job.name)
    (folder / RAW).unlink()
    row = {"variant": job.variant, "corner": job.corner, "temperature": job.temperature, **figures,
           "stress_v": stress_v, "stress_device": device, "seconds": round(seconds, 1)}

    if job.corner == HAND_CORNER and job.temperature == corner.temperature:
        node = f"x{HAND_CELL}_sn"
        sn_v = figures[f"{HAND_CELL}_after"]
        (folder / "op.sp").write_text(operating_point(bench, corner, library, text, HAND_CELL, sn_v))
        log, _ = ngspice.run(folder, "op.sp", spiceinit, TIMEOUT_SECONDS, f"{job.name} op")
        point = ngspice.parse(log, OPERATING_POINT, f"{job.name} op")
        try:
            wiring_wwl = extracted.capacitance(text, node, CELLS[HAND_CELL][1])
            wiring_sn = extracted.capacitance(text, node)
        except extracted.ExtractedError as error:
            raise StudyError(f"{job.name}: {error}") from None
        row.update(point)
        row.update(hand_step(point, wiring_wwl, wiring_sn, sn_v))
    return row


def run_study(arrays, out, workers):
    spiceinit = ngspice.spiceinit()
    library = models()
    try:
        bench = BENCH.read_text()
    except OSError as error:
        raise StudyError(f"{BENCH}: cannot read the bench ({error.strerror})") from None
    return ngspice.run_all(JOBS, lambda job: run_job(job, out, bench, spiceinit, library, arrays), workers)


def check_hand(rows):
    """Deviation of the measured step of HAND_CELL from its hand value per variant, failing past the limit."""
    compared = [row for row in rows if "step_hand_mv" in row]
    if {row["variant"] for row in compared} != set(VARIANTS):
        raise StudyError(f"no {HAND_CORNER} run of every variant to compare the step with its hand value")
    deviations, problems = {}, []
    for row in compared:
        measured = row[f"{HAND_CELL}_step_mv"]
        deviation = measured / row["step_hand_mv"] - 1
        deviations[row["variant"]] = deviation
        if not abs(deviation) <= HAND_AGREEMENT:
            problems.append(f"{row['variant']}_{row['corner']}: the step of {HAND_CELL} is {measured:.4g} mV "
                            f"measured but {row['step_hand_mv']:.4g} mV by hand")
    if problems:
        raise StudyError("\n".join(problems))
    return deviations


def verdicts(rows):
    """Per variant: the least retention at 27 C, the largest step at the corners' own temperature and
    the largest stress, each with where it was found and whether it meets its limit."""
    result = {}
    for variant in VARIANTS:
        mine = [row for row in rows if row["variant"] == variant]
        held = [row for row in mine if row["temperature"] == RETENTION_TEMPERATURE]
        stepped = [row for row in mine if row["temperature"] == CORNERS[row["corner"]].temperature]
        if not held or not stepped:
            raise StudyError(f"{variant}: no runs to judge")
        retention = min(held, key=lambda row: row["retention_us"])
        step = max(stepped, key=lambda row: row["sn_step_mv"])
        worst = max(mine, key=lambda row: row["stress_v"])
        result[variant] = {
            "retention_us": (retention["retention_us"], retention["corner"],
                             retention["retention_us"] >= RETENTION_MINIMUM_US),
            "sn_step_mv": (step["sn_step_mv"], step["corner"], step["sn_step_mv"] <= STEP_MAXIMUM_MV),
            "stress_v": (worst["stress_v"], f"{worst['corner']} {worst['temperature']:g} C",
                         worst["stress_v"] <= RATING_V),
        }
    return result


COLUMNS = ["variant", "corner", "temperature", *FIGURES, "stress_v", "stress_device", "seconds", *OPERATING_POINT, *HAND]


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)


def table(rows):
    header = ["Variant", "Corner", "Temp (C)", "Threshold (V)", "'1' after (V)", "'0' after (V)",
              "Step (mV)", "Retention (us)", "Stress (V)", "Run (s)"]
    cells = []
    for row in rows:
        ones = max(row["r0c0_after"], row["r15c15_after"])
        zeros = max(row["r0c15_after"], row["r15c0_after"])
        cells.append([row["variant"], row["corner"], f"{row['temperature']:g}", f"{row['threshold_v']:.3f}",
                      f"{ones:.3f}", f"{zeros:.3f}", f"{row['sn_step_mv']:.1f}", f"{row['retention_us']:.2f}",
                      f"{row['stress_v']:.3f}", f"{row['seconds']:.0f}"])
    return "\n".join(ngspice.markdown(header, cells))


def main(argv=None):
    parser = ngspice.command_line("python -m arnica_cells.study.hold", __doc__.splitlines()[0], NETLIST,
                                  Path("build/study/hold"), len(JOBS))
    arguments = parser.parse_args(argv)
    try:
        arrays = {variant: load_array(arguments.netlist, variant, arguments.openrcx_ratio) for variant in VARIANTS}
        arguments.out.mkdir(parents=True, exist_ok=True)
        rows = run_study(arrays, arguments.out, arguments.jobs)
        judged = verdicts(rows)
    except StudyError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    write_csv(rows, arguments.out / "results.csv")
    print(ngspice.derated(arrays["openrcx"][1], "a storage node", arguments.openrcx_ratio))
    print()
    print(table(rows))
    print()
    for variant, figures in judged.items():
        print(f"{variant}: " + ", ".join(
            f"{key} {value:.4g} at {where} ({'meets' if meets else 'misses'})"
            for key, (value, where, meets) in figures.items()))
    for variant in VARIANTS:
        worst = max((row for row in rows if row["variant"] == variant), key=lambda row: row["stress_v"])
        print(f"{variant} stress device: {worst['stress_device']}")

    try:
        deviations = check_hand(rows)
    except StudyError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    print(f"step of {HAND_CELL} against its hand value at {HAND_CORNER}: "
          f"{ngspice.deviations_text(deviations, HAND_AGREEMENT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
