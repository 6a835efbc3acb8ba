"""Gain-cell study on the extracted tile: C_SN and RWL coupling over the tt, ss and ff corners."""

import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from arnica_cells.study import extracted, ngspice
from arnica_cells.study.ngspice import CORNERS, StudyError

DECK = Path(__file__).with_name("cell.sp")
NETLIST = Path("build/extracted/gc_tile.spice")
TIMEOUT_SECONDS = 120

TILE = "gc_tile"
SN = "sn"
PORTS = {"wbl", "rbl", "wwl", "rwl", "vdd", SN}

C_SN_MINIMUM_FF = 2.5
ALPHA_MAXIMUM = 0.05
AGREEMENT = 0.05        # between the AC and the charge-step C_SN('0')
HAND_AGREEMENT = 0.30   # between the measured alpha('1') and the hand value
HAND_CORNER = "tt"


# extracted as is, or with every SN-to-VDD capacitor scaled to the OpenRCX value
VARIANTS = ("extracted", "openrcx")

OPERATING_POINT = ("rt_cgg_ff", "rt_cgs_ff", "rt_cgd_ff", "rt_cgsol_ff", "rt_cgdol_ff", "rt_cgbov_ff",
                   "wt_cjs_ff", "wt_cjd_ff", "wt_cgsol_ff", "wt_cgdol_ff")
FIGURES = ("sn1_v", "sn0_v", "c_sn1_ff", "c_sn0_ff", "c_sn0_step_ff", "alpha1", "alpha0", *OPERATING_POINT)
HAND = ("wiring_rwl_ff", "wiring_sn_ff", "rt_gate_rwl_ff", "rt_gate_ff", "wt_sn_ff", "alpha1_hand")


@dataclass(frozen=True)
class Job:
    corner: str
    variant: str

    @property
    def name(self):
        return f"{self.corner}_{self.variant}"


JOBS = [Job(corner, variant) for variant in VARIANTS for corner in CORNERS]


@dataclass(frozen=True)
class Tile:
    text: str                # netlist with sn as the last port of gc_tile
    ports: tuple             # gc_tile ports in netlist order, lower case
    read_transistor: str     # instance names, lower case
    write_transistor: str
    rwl_side: str            # "d" or "s": the terminal of RT on RWL
    wiring_rwl_ff: float     # extracted capacitance between sn and RWL
    wiring_sn_ff: float      # every extracted capacitance on sn
    scaled: int              # capacitors derated


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt(text):
    match = re.search(rf"^\.subckt\s+{TILE}\b([^\n]*)\n(.*?)^\.ends\b", text, re.S | re.M | re.I)
    if not match:
        raise StudyError(f"the netlist has no .subckt {TILE}")
    return match.group(1).split(), logical_lines(match.group(2))


def port(ports, name):
    found = [entry for entry in ports if entry.lower() == name]
    if len(found) != 1:
        raise StudyError(f".subckt {TILE} ports {' '.join(ports)} do not name {name.upper()} exactly once")
    return found[0]


def transistors(body, ports):
    """Read and write transistor lines of gc_tile, split into name, d, g, s, b."""
    read, write = [], []
    for line in body:
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        if fields[5] != "sg13_lv_pmos":
            raise StudyError(f"{fields[0]}: unexpected device {fields[5]}")
        if fields[2] == SN:
            read.append(fields[:5])
        elif SN in (fields[1], fields[3]):
            write.append(fields[:5])
    if len(read) != 1 or len(write) != 1:
        raise StudyError(f".subckt {TILE} holds {len(read)} transistors gated by {SN} and {len(write)} "
                         f"switching it, expected one each")
    read, write = read[0], write[0]

    rwl, wbl = port(ports, "rwl"), port(ports, "wbl")
    if rwl not in (read[1], read[3]):
        raise StudyError(f"{read[0]}: the read transistor has no terminal on {rwl}")
    other = write[3] if write[1] == SN else write[1]
    if other != wbl:
        raise StudyError(f"{write[0]}: the write transistor joins {SN} to {other}, not {wbl}")
    return read, write


def wiring(body, rwl):
    """Extracted capacitance in fF between sn and RWL, and on sn in all."""
    text = "\n".join(body)
    return extracted.capacitance(text, SN, rwl), extracted.capacitance(text, SN)


def load_tile(path, variant, ratio):
    """The tile of one variant, with sn exposed and, for openrcx, its SN-to-VDD capacitors scaled."""
    try:
        text = extracted.read(path)
    except extracted.ExtractedError as error:
        raise StudyError(str(error)) from None
    try:
        ports, _ = subckt(text)
        scaled = 0
        if variant == "openrcx":
            text, scaled = extracted.derate(text, ratio, re.escape(SN), port(ports, "vdd"))
        text = extracted.expose(text, TILE, SN)
        ports, body = subckt(text)
        names = [entry.lower() for entry in ports]
        if set(names) != PORTS or len(names) != len(PORTS):
            raise StudyError(f".subckt {TILE} has ports {' '.join(ports)}, expected {' '.join(sorted(PORTS))}")
        read, write = transistors(body, ports)
        to_rwl, total = wiring(body, port(ports, "rwl"))
    except (StudyError, extracted.ExtractedError) as error:
        raise StudyError(f"{path}: {error}") from None
    return Tile(text, tuple(names), read[0].lower(), write[0].lower(), "d" if read[1] == port(ports, "rwl") else "s",
                to_rwl, total, scaled)


def render(job, template, tile):
    """The deck text for one job: supply, model corner, temperature and the tile's port and device names."""
    text, problems = ngspice.set_corner(template, CORNERS[job.corner])
    names = {"<ports>": " ".join(tile.ports), "<rt>": tile.read_transistor, "<wt>": tile.write_transistor}
    for marker, value in names.items():
        if marker not in text:
            problems.append(f"{marker} is missing")
        text = text.replace(marker, value)
    if problems:
        raise StudyError(f"{job.name}: cannot set up the deck ({'; '.join(problems)})")
    return text


def parse(text, name):
    """The figures as floats from an ngspice log, or a StudyError naming the job."""
    figures = ngspice.parse(text, FIGURES, name)
    if abs(figures["c_sn0_step_ff"] / figures["c_sn0_ff"] - 1) > AGREEMENT:
        raise StudyError(f"{name}: C_SN('0') is {figures['c_sn0_ff']:g} fF by AC but {figures['c_sn0_step_ff']:g} fF "
                         f"from the charge of a step")
    return figures


def read_gate(figures):
    """RT's whole gate capacitance in fF: PSP103's cgg, both side overlaps and the gate-to-bulk overlap."""
    return figures["rt_cgg_ff"] + figures["rt_cgsol_ff"] + figures["rt_cgdol_ff"] + figures["rt_cgbov_ff"]


def hand(figures, tile):
    """alpha('1') from the extracted wiring and the model capacitances of RT and WT at the '1' bias.

    PSP103 gives cgg without overlap, cgsol and cgdol as the whole overlap at each side (fringe
    included), and the gate-to-bulk overlap only as the parameter lp_cgbov. Their sum matched an AC
    measurement of RT's gate to 0.1 %, and cjs + cgsol matched WT's SN side as well. The model
    names source and drain by bias and takes a PMOS source at the higher terminal. At this bias SN
    (VDD) is above WBL (VDD/2), so SN is WT's source whichever way the netlist lists it, and RT's
    RWL and RBL are both at 0, so RT keeps the netlist's sides.
    """
    side = tile.rwl_side
    rt_gate_rwl = figures[f"rt_cg{side}_ff"] + figures[f"rt_cg{side}ol_ff"]
    rt_gate = read_gate(figures)
    wt_sn = figures["wt_cjs_ff"] + figures["wt_cgsol_ff"]
    alpha = (tile.wiring_rwl_ff + rt_gate_rwl) / (tile.wiring_sn_ff + rt_gate + wt_sn)
    return {"wiring_rwl_ff": tile.wiring_rwl_ff, "wiring_sn_ff": tile.wiring_sn_ff, "rt_gate_rwl_ff": rt_gate_rwl,
            "rt_gate_ff": rt_gate, "wt_sn_ff": wt_sn, "alpha1_hand": alpha}


def run_job(job, out, template, spiceinit, tile):
    folder = Path(out) / job.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gc_tile.spice").write_text(tile.text)
    (folder / "cell.sp").write_text(render(job, template, tile))
    log, _ = ngspice.run(folder, "cell.sp", spiceinit, TIMEOUT_SECONDS, job.name)
    figures = parse(log, job.name)
    return {"corner": job.corner, "variant": job.variant, **figures, **hand(figures, tile)}


def load_tiles(netlist, ratio):
    return {variant: load_tile(netlist, variant, ratio) for variant in VARIANTS}


def run_study(tiles, out, workers):
    spiceinit = ngspice.spiceinit()
    template = DECK.read_text()
    return ngspice.run_all(JOBS, lambda job: run_job(job, out, template, spiceinit, tiles[job.variant]), workers)


def verdicts(rows):
    """Worst C_SN and alpha('1') per variant over the corners and levels, and whether each meets its limit."""
    variants = {}
    for row in rows:
        variant = variants.setdefault(row["variant"], {"c_sn_ff": math.inf, "c_sn_at": "",
                                                       "alpha1": -math.inf, "alpha1_at": ""})
        for level, key in (("1", "c_sn1_ff"), ("0", "c_sn0_ff")):
            if row[key] < variant["c_sn_ff"]:
                variant["c_sn_ff"], variant["c_sn_at"] = row[key], f"{row['corner']} '{level}'"
        if row["alpha1"] > variant["alpha1"]:
            variant["alpha1"], variant["alpha1_at"] = row["alpha1"], row["corner"]
    for variant in variants.values():
        variant["meets_c_sn"] = variant["c_sn_ff"] >= C_SN_MINIMUM_FF
        variant["meets_alpha"] = variant["alpha1"] <= ALPHA_MAXIMUM
    return variants


def check_hand(rows):
    """Relative deviation of alpha('1') from its hand value per variant at HAND_CORNER, failing past the limit."""
    compared = [row for row in rows if row["corner"] == HAND_CORNER]
    if not compared:
        raise StudyError(f"no {HAND_CORNER} row to compare alpha('1') with its hand value")
    deviations, problems = {}, []
    for row in compared:
        deviations[row["variant"]] = row["alpha1"] / row["alpha1_hand"] - 1
        if abs(deviations[row["variant"]]) > HAND_AGREEMENT:
            problems.append(f"{row['corner']}_{row['variant']}: alpha('1') is {row['alpha1']:.4g} measured but "
                            f"{row['alpha1_hand']:.4g} by hand")
    if problems:
        raise StudyError("\n".join(problems))
    return deviations


COLUMNS = ["corner", "variant", *FIGURES, *HAND]


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def table(rows):
    header = ["Corner", "Variant", "C_SN('1') fF", "C_SN('0') fF", "C_SN('0') step fF", "alpha('1')",
              "alpha('1') hand", "alpha('0')"]
    cells = [[row["corner"], row["variant"], f"{row['c_sn1_ff']:.3f}", f"{row['c_sn0_ff']:.3f}",
              f"{row['c_sn0_step_ff']:.3f}", f"{row['alpha1']:.4f}", f"{row['alpha1_hand']:.4f}",
              f"{row['alpha0']:.3f}"] for row in rows]
    verdict_header = ["Variant", "Worst C_SN fF", "At", "Worst alpha('1')", "At",
                      f"C_SN >= {C_SN_MINIMUM_FF:g} fF", f"alpha('1') <= {ALPHA_MAXIMUM:g}"]
    verdict_cells = [[name, f"{variant['c_sn_ff']:.3f}", variant["c_sn_at"], f"{variant['alpha1']:.4f}",
                      variant["alpha1_at"], "yes" if variant["meets_c_sn"] else "no",
                      "yes" if variant["meets_alpha"] else "no"]
                     for name, variant in verdicts(rows).items()]
    return "\n".join(ngspice.markdown(header, cells) + [""] + ngspice.markdown(verdict_header, verdict_cells))


def main(argv=None):
    parser = ngspice.command_line("python -m arnica_cells.study.cell", __doc__.splitlines()[0], NETLIST,
                                  Path("build/study/cell"), len(JOBS))
    arguments = parser.parse_args(argv)
    try:
        tiles = load_tiles(arguments.netlist, arguments.openrcx_ratio)
        arguments.out.mkdir(parents=True, exist_ok=True)
        rows = run_study(tiles, arguments.out, arguments.jobs)
    except StudyError as error:
        print(f"cell: {error}", file=sys.stderr)
        return 1
    write_csv(rows, arguments.out / "results.csv")
    print(ngspice.derated(tiles["openrcx"].scaled, SN, arguments.openrcx_ratio))
    print()
    print(table(rows))
    print()
    try:
        deviations = check_hand(rows)
    except StudyError as error:
        print(f"cell: {error}", file=sys.stderr)
        return 1
    print(f"alpha('1') against its hand value at {HAND_CORNER}: {ngspice.deviations_text(deviations, HAND_AGREEMENT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
