"""Read of column 0 on the extracted gc_matrix_16x16: RBL time, clamp and RT stress over the corners."""

import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from arnica_cells.study import cell, extracted, ngspice
from arnica_cells.study.ngspice import CORNERS, MISS, StudyError

DECK = Path(__file__).with_name("read_column.sp")
NETLIST = Path("build/extracted/gc_matrix_16x16.spice")
TILE_NETLIST = cell.NETLIST
TIMEOUT_SECONDS = 600

ARRAY = "gc_matrix_16x16"
SIZE = 16
WORDS = (0, 15)
STORAGE_NODES = r"xr\d+c\d+_sn"

TRIP_V = 0.3            # RBL level of a read '0', also in the deck
DISCHARGED_V = 0.1      # highest RBL at the RWL edge
SETTLED_MV = 5.0        # RBL change over the last ns of the pulse
TARGET_NS = 2.0
TARGET_CORNER = "ss"
STRESS_CORNER = "ff"
RATING_V = 1.5

# extracted as is, or with every SN-to-VDD capacitor scaled to the OpenRCX value
VARIANTS = ("extracted", "openrcx")
# flat stand-in built from the tile, run at one point of each compared figure
LUMPED = "lumped"

FIGURES = ("window_ns", "rbl_start_v", "rbl_peak_v", "t_rbl_ns", "rbl_clamp_v", "rbl_drift_mv", "sn_rbl_v")
ZERO_FIGURES = ("alpha0",)    # reads of '0' only

AGREEMENT = 0.30        # with the cell study and with the lumped column
ALPHA_CORNER = "tt"
LUMPED_WORD = 0
# each figure compared with the lumped column, and the corner and stored level of its read
LUMPED_FIGURES = {
    "t_rbl_ns": (TARGET_CORNER, "0"),
    "rbl_clamp_v": (TARGET_CORNER, "0"),
    "sn_rbl_v": (STRESS_CORNER, "1"),
}


@dataclass(frozen=True)
class Job:
    variant: str
    corner: str
    stored: str     # level of words 0 and 15, the rest of column 0 holds '0'
    word: int

    @property
    def name(self):
        return f"{self.variant}_{self.corner}_stored{self.stored}_word{self.word}"


LUMPED_JOBS = [Job(LUMPED, corner, stored, LUMPED_WORD)
               for corner, stored in dict.fromkeys(LUMPED_FIGURES.values())]
JOBS = [Job(variant, corner, stored, word)
        for variant in VARIANTS for stored in "01" for word in WORDS for corner in CORNERS] + LUMPED_JOBS


@dataclass(frozen=True)
class Array:
    text: str
    scaled: int     # capacitors derated
    wiring_ff: dict = field(default_factory=dict)   # lumped capacitance by net


def ports_of(text):
    match = re.search(rf"^\.subckt\s+{ARRAY}\b([^\n]*)$", text, re.M | re.I)
    if not match:
        raise StudyError(f"the netlist has no .subckt {ARRAY}")
    return match.group(1).split()


def storage_node(word):
    return f"xr{word}c0_sn"


def load_array(path, variant, ratio, tile_path=TILE_NETLIST):
    """The array netlist of one variant: openrcx with its SN-to-VDD capacitors scaled by ratio, and
    lumped built from the tile and the array's line wiring."""
    totals = {}
    if variant == LUMPED:
        text, totals = lumped_netlist(tile_path, path)
    else:
        try:
            text = extracted.read(path)
        except extracted.ExtractedError as error:
            raise StudyError(str(error)) from None
    scaled = 0
    try:
        if variant == "openrcx":
            supply = [port for port in ports_of(text) if port.lower() == "vdd"]
            if len(supply) != 1:
                raise StudyError(f".subckt {ARRAY} names VDD {len(supply)} times")
            text, scaled = extracted.derate(text, ratio, STORAGE_NODES, supply[0])
        for word in WORDS:
            instance(extracted.expose(text, ARRAY, storage_node(word)), word)
    except (StudyError, extracted.ExtractedError) as error:
        raise StudyError(f"{path}: {error}") from None
    return Array(text, scaled, totals)


def wiring(text, nets):
    """Every extracted capacitance on each of nets in fF, failing for a net with none."""
    return {net: extracted.capacitance(text, net) for net in nets}


def lumped_netlist(tile_path, array_path):
    """A flat gc_matrix_16x16 of tiles without their wiring, and each net's extracted wiring as one capacitor.

    Every storage node gets the tile's whole wiring on sn, to VDD. Every word and bit line gets its
    whole wiring in the array, to ground. Returns the text and the totals in fF by net.
    """
    tile = cell.load_tile(tile_path, "extracted", 1.0)
    _, body = cell.subckt(tile.text)
    devices = [line.split() for line in body if line[:1].lower() == "x"]
    if sorted(fields[0].lower() for fields in devices) != sorted((tile.read_transistor, tile.write_transistor)):
        raise StudyError(f"{tile_path}: .subckt {cell.TILE} holds {' '.join(fields[0] for fields in devices)}, "
                         f"expected only the read and write transistors")

    try:
        text = extracted.read(array_path)
    except extracted.ExtractedError as error:
        raise StudyError(str(error)) from None
    try:
        array_ports = ports_of(text)
        named = {port.lower(): port for port in array_ports}
        expected = ["vdd", "vss"] + [f"{kind}{index}" for kind in ("wwl", "rwl", "wbl", "rbl") for index in range(SIZE)]
        missing = [port for port in expected if port not in named]
        if missing:
            raise StudyError(f".subckt {ARRAY} lacks {' '.join(missing)}")
        array_lines = [named[port] for port in expected[2:]]
        totals = wiring(text, array_lines)
    except (StudyError, extracted.ExtractedError) as error:
        raise StudyError(f"{array_path}: {error}") from None

    netlist = [f"* {ARRAY}, lumped from {Path(tile_path).name} and the line wiring of {Path(array_path).name}",
               f".subckt {ARRAY} {' '.join(array_ports)}"]
    for row in range(SIZE):
        for column in range(SIZE):
            nets = {"sn": f"xr{row}c{column}_sn", "vdd": named["vdd"], "wwl": named[f"wwl{row}"],
                    "rwl": named[f"rwl{row}"], "wbl": named[f"wbl{column}"], "rbl": named[f"rbl{column}"]}
            for fields in devices:
                nodes = [nets.get(node.lower()) for node in fields[1:5]]
                if None in nodes:
                    raise StudyError(f"{tile_path}: {fields[0]} has a terminal on an inner net "
                                     f"({' '.join(fields[1:5])})")
                netlist.append(" ".join([f"{fields[0]}_r{row}c{column}", *nodes, *fields[5:]]))
    for row in range(SIZE):
        for column in range(SIZE):
            node = f"xr{row}c{column}_sn"
            totals[node] = tile.wiring_sn_ff
            netlist.append(f"C{node} {node} {named['vdd']} {tile.wiring_sn_ff * 1e-15:.6g}")
    for net in array_lines:
        netlist.append(f"C{net} {net} {named['vss']} {totals[net] * 1e-15:.6g}")
    netlist.append(f".ends {ARRAY}")
    return "\n".join(netlist) + "\n", totals


def bench_net(port, word):
    """The testbench net on a port of the array when the job reads word."""
    if port == storage_node(word):
        return "sn_read"
    match = re.fullmatch(r"(WWL|RWL|WBL|RBL)(\d+)", port, re.I)
    if match:
        kind, index = match.group(1).lower(), int(match.group(2))
        if index < SIZE:
            if kind == "wwl":
                return "wwl_word" if index in WORDS else "wwl_rest"
            if kind == "rwl":
                return "rwl_read" if index == word else "0"
            if kind == "wbl":
                return "wbl0" if index == 0 else "wbl_rest"
            return f"rbl{index}"
    return {"vdd": "vdd", "vss": "0"}.get(port.lower())


def instance(text, word):
    """The bench nets of the array instance, in the order of the netlist's ports."""
    ports = ports_of(text)
    lowered = [port.lower() for port in ports]
    expected = {f"{kind}{index}" for kind in ("wwl", "rwl", "wbl", "rbl") for index in range(SIZE)}
    expected |= {"vdd", "vss", storage_node(word)}
    missing = sorted(expected - set(lowered))
    doubled = sorted({port for port in lowered if lowered.count(port) > 1})
    unknown = [port for port in ports if bench_net(port, word) is None]
    if missing or doubled or unknown:
        problems = [f"{label} {' '.join(names)}" for label, names in
                    (("lacks", missing), ("repeats", doubled), ("has unexpected ports", unknown)) if names]
        raise StudyError(f".subckt {ARRAY} {'; '.join(problems)}")
    return [bench_net(port, word) for port in ports]


def render(job, template, array):
    """The deck and the exposed array netlist for one job."""
    try:
        text = extracted.expose(array.text, ARRAY, storage_node(job.word))
    except extracted.ExtractedError as error:
        raise StudyError(f"{job.name}: {error}") from None
    nets = instance(text, job.word)
    wrapped = "\n+ ".join(" ".join(nets[start:start + SIZE]) for start in range(0, len(nets), SIZE))

    deck, problems = ngspice.set_corner(template, CORNERS[job.corner], stored=job.stored)
    deck, instances = re.subn(r"^(xarray\s+)<ports>(\s+\S+)$", lambda match: match.group(1) + wrapped + match.group(2),
                              deck, flags=re.M | re.I)
    if instances != 1:
        problems.append(f"xarray <ports> appears {instances} times")
    if problems:
        raise StudyError(f"{job.name}: cannot set up the deck ({'; '.join(problems)})")
    return deck, text


def parse(text, name, stored):
    """The figures from an ngspice log, t_rbl_ns None for a miss, or a StudyError naming the job."""
    keys = FIGURES + (ZERO_FIGURES if stored == "0" else ())
    figures = ngspice.parse(text, keys, name, missable=("t_rbl_ns",))
    check(figures, name)
    return figures


def check(figures, name):
    """Refuse figures that contradict each other: a crossing outside the window, or a miss above the trip."""
    window, crossing, peak = figures["window_ns"], figures["t_rbl_ns"], figures["rbl_peak_v"]
    if window <= 0:
        raise StudyError(f"{name}: the RWL pulse is {window:g} ns long")
    if figures["rbl_start_v"] > DISCHARGED_V:
        raise StudyError(f"{name}: RBL is at {figures['rbl_start_v']:g} V when the RWL rises, not discharged")
    if crossing is None:
        if peak >= TRIP_V:
            raise StudyError(f"{name}: RBL reaches {peak:g} V but the log gives no time to {TRIP_V:g} V")
    else:
        if not 0 < crossing <= window:
            raise StudyError(f"{name}: RBL reaches {TRIP_V:g} V at {crossing:g} ns, outside the {window:g} ns pulse")
        if peak < TRIP_V:
            raise StudyError(f"{name}: RBL peaks at {peak:g} V but the log gives a time to {TRIP_V:g} V")


def run_job(job, out, template, spiceinit, array):
    folder = Path(out) / job.name
    folder.mkdir(parents=True, exist_ok=True)
    deck, netlist = render(job, template, array)
    (folder / f"{ARRAY}.spice").write_text(netlist)
    (folder / "read_column.sp").write_text(deck)
    log, seconds = ngspice.run(folder, "read_column.sp", spiceinit, TIMEOUT_SECONDS, job.name)
    figures = parse(log, job.name, job.stored)
    return {"variant": job.variant, "corner": job.corner, "stored": job.stored, "word": job.word, **figures,
            "run_s": round(seconds, 1)}


def load_arrays(netlist, tile_netlist, ratio):
    return {variant: load_array(netlist, variant, ratio, tile_netlist) for variant in (*VARIANTS, LUMPED)}


def run_study(arrays, out, workers):
    spiceinit = ngspice.spiceinit()
    template = DECK.read_text()
    return ngspice.run_all(JOBS, lambda job: run_job(job, out, template, spiceinit, arrays[job.variant]), workers)


def slower(first, second):
    """The later of two RBL times in ns, where None (a miss) is later than any time."""
    if first is None or second is None:
        return None
    return max(first, second)


def verdicts(rows):
    """Slowest read of '0' at the target corner, largest SN - RBL at the stress corner, and their verdicts."""
    variants = {}
    for variant in VARIANTS:
        own = [row for row in rows if row["variant"] == variant]
        reads = {row["word"]: row["t_rbl_ns"] for row in own
                 if row["stored"] == "0" and row["corner"] == TARGET_CORNER}
        stress = [row["sn_rbl_v"] for row in own if row["stored"] == "1" and row["corner"] == STRESS_CORNER]
        ones = [row["rbl_peak_v"] for row in own if row["stored"] == "1"]
        absent = [word for word in WORDS if word not in reads]
        if absent or not stress:
            raise StudyError(f"{variant}: no {TARGET_CORNER} read of '0' of word {absent[0]}" if absent
                             else f"{variant}: no {STRESS_CORNER} read of '1'")
        worst = 0.0
        for word in WORDS:
            worst = slower(worst, reads[word])
        variants[variant] = {
            "t_rbl_ns": worst,
            "misses": [word for word in WORDS if reads[word] is None],
            "meets": worst is not None and worst <= TARGET_NS,
            "sn_rbl_v": max(stress),
            "within_rating": max(stress) <= RATING_V,
            "rbl_one_v": max(ones),
            "ones_clear": max(ones) < TRIP_V,
        }
    return variants


def load_cell_results(path):
    """alpha('0') of each variant at ALPHA_CORNER from the cell study's results.csv."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise StudyError(f"{path}: cannot read the cell study's results ({error.strerror}); "
                         "run python -m arnica_cells.study.cell first") from None
    found = {}
    for variant in VARIANTS:
        own = [row for row in rows if row.get("corner") == ALPHA_CORNER and row.get("variant") == variant]
        if len(own) != 1:
            raise StudyError(f"{path}: {len(own)} rows of the {ALPHA_CORNER} {variant} cell, expected one")
        text = own[0].get("alpha0") or ""
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise StudyError(f"{path}: alpha0 = {text!r} of the {ALPHA_CORNER} {variant} cell "
                             f"is not a positive number")
        found[variant] = value
    return found


def agree(compared, problems=()):
    """Fail with the problems and with every (deviation, text) pair in compared past AGREEMENT."""
    problems = list(problems) + [f"{text} ({deviation:+.1%})" for deviation, text in compared
                                 if abs(deviation) > AGREEMENT]
    if problems:
        raise StudyError("\n".join(problems))


def compare_alpha0(rows, cell_alpha0):
    """Worst relative deviation of the column's alpha('0') at ALPHA_CORNER from the cell study's, per variant.

    Gives the deviation and its word for each variant, failing past AGREEMENT.
    """
    deviations, compared = {}, []
    for variant in VARIANTS:
        reads = {row["word"]: row["alpha0"] for row in rows
                 if (row["variant"], row["corner"], row["stored"]) == (variant, ALPHA_CORNER, "0")}
        absent = [word for word in WORDS if word not in reads]
        if absent:
            raise StudyError(f"{variant}: no {ALPHA_CORNER} read of '0' of word {absent[0]} to compare alpha('0')")
        deviation, word = max(((reads[word] / cell_alpha0[variant] - 1, word) for word in WORDS),
                              key=lambda pair: abs(pair[0]))
        deviations[variant] = (deviation, word)
        compared.append((deviation, f"{variant}_{ALPHA_CORNER} word {word}: alpha('0') is {reads[word]:.4g} in the "
                                    f"column but {cell_alpha0[variant]:.4g} in the cell study"))
    agree(compared)
    return deviations


def compare_lumped(rows):
    """Relative deviation of each figure in LUMPED_FIGURES, extracted against lumped, failing past AGREEMENT."""
    def figure(variant, key):
        corner, stored = LUMPED_FIGURES[key]
        point = (variant, corner, stored, LUMPED_WORD)
        found = [row[key] for row in rows if (row["variant"], row["corner"], row["stored"], row["word"]) == point]
        if len(found) != 1:
            raise StudyError(f"{variant}: {len(found)} {corner} reads of '{stored}' of word {LUMPED_WORD}, "
                             f"expected one")
        return found[0]

    deviations, compared, problems = {}, [], []
    for key, (corner, stored) in LUMPED_FIGURES.items():
        value, reference = figure("extracted", key), figure(LUMPED, key)
        if value is None or reference is None or reference == 0:
            problems.append(f"{key} at {corner}: {time_text(value)} extracted and {time_text(reference)} lumped "
                            f"cannot be compared")
            continue
        deviations[key] = value / reference - 1
        compared.append((deviations[key], f"{key} at {corner}: {value:.4g} extracted but {reference:.4g} lumped"))
    agree(compared, problems)
    return deviations


def unsettled(rows):
    return [row for row in rows if row["stored"] == "0" and abs(row["rbl_drift_mv"]) > SETTLED_MV]


COLUMNS = ["variant", "corner", "stored", "word", *FIGURES, *ZERO_FIGURES, "run_s"]


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "t_rbl_ns": MISS if row["t_rbl_ns"] is None else row["t_rbl_ns"]})


def time_text(value):
    return MISS if value is None else f"{value:.3f}"


def table(rows):
    header = ["Variant", "Corner", "Stored", "Word", f"RBL to {TRIP_V:g} V ns", "RBL clamp V",
              "Clamp drift mV, last ns", "alpha('0')", "SN - RBL V", "RBL peak V"]
    cells = []
    for row in rows:
        if row["stored"] == "0":
            figures = [time_text(row["t_rbl_ns"]), f"{row['rbl_clamp_v']:.3f}", f"{row['rbl_drift_mv']:.1f}",
                       f"{row['alpha0']:.4f}", "-", "-"]
        else:
            figures = ["-", "-", "-", "-", f"{row['sn_rbl_v']:.3f}", f"{row['rbl_peak_v']:.3f}"]
        cells.append([row["variant"], row["corner"], f"'{row['stored']}'", row["word"], *figures])
    verdict_header = ["Variant", f"Slowest read of '0' at {TARGET_CORNER}, ns", f"Meets {TARGET_NS:g} ns",
                      f"Largest SN - RBL at {STRESS_CORNER}, V", f"Within {RATING_V:g} V",
                      "Highest RBL of a read '1', V"]
    verdict_cells = [[name, time_text(variant["t_rbl_ns"]), "yes" if variant["meets"] else "no",
                      f"{variant['sn_rbl_v']:.3f}", "yes" if variant["within_rating"] else "no",
                      f"{variant['rbl_one_v']:.3f}"] for name, variant in verdicts(rows).items()]
    return "\n".join(ngspice.markdown(header, cells) + [""] + ngspice.markdown(verdict_header, verdict_cells))


def words_text(words):
    return f"word{'s' if len(words) > 1 else ''} {' and '.join(map(str, words))}"


def summary(rows):
    lines = []
    for name, variant in verdicts(rows).items():
        if variant["meets"]:
            lines.append(f"{name}: meets {TARGET_NS:g} ns at {TARGET_CORNER} for {words_text(WORDS)} "
                         f"({variant['t_rbl_ns']:.3f} ns)")
        elif variant["misses"]:
            lines.append(f"{name}: misses {TARGET_NS:g} ns at {TARGET_CORNER}, RBL never reaches {TRIP_V:g} V "
                         f"within the pulse for {words_text(variant['misses'])}")
        else:
            lines.append(f"{name}: misses {TARGET_NS:g} ns at {TARGET_CORNER} ({variant['t_rbl_ns']:.3f} ns)")
        if not variant["ones_clear"]:
            lines.append(f"{name}: a read '1' lifts RBL to {variant['rbl_one_v']:.3f} V, above the {TRIP_V:g} V trip")
    drifting = unsettled(rows)
    if drifting:
        lines.append(f"RBL clamp still moving by more than {SETTLED_MV:g} mV in the last ns of the pulse in "
                     f"{len(drifting)} of {sum(row['stored'] == '0' for row in rows)} reads of '0'")
    return "\n".join(lines)


def main(argv=None):
    parser = ngspice.command_line("python -m arnica_cells.study.read_column", __doc__.splitlines()[0], NETLIST,
                                  Path("build/study/read_column"), len(JOBS))
    parser.add_argument("--tile-netlist", type=Path, default=TILE_NETLIST,
                        help="extracted gc_tile that the lumped column is built from")
    parser.add_argument("--cell-results", type=Path, required=True,
                        help="results.csv of the cell study, for its alpha('0')")
    arguments = parser.parse_args(argv)
    try:
        cell_alpha0 = load_cell_results(arguments.cell_results)
        arrays = load_arrays(arguments.netlist, arguments.tile_netlist, arguments.openrcx_ratio)
        arguments.out.mkdir(parents=True, exist_ok=True)
        rows = run_study(arrays, arguments.out, arguments.jobs)
        report = [table(rows), summary(rows)]
    except StudyError as error:
        print(f"read_column: {error}", file=sys.stderr)
        return 1
    write_csv(rows, arguments.out / "results.csv")
    print(ngspice.derated(arrays["openrcx"].scaled, "a storage node", arguments.openrcx_ratio))
    wiring_ff = arrays[LUMPED].wiring_ff
    print(f"lumped: {wiring_ff[storage_node(0)]:.3f} fF from each storage node to VDD, "
          f"{wiring_ff['RBL0']:.3f} fF from RBL0 to ground")
    print()
    print("\n\n".join(report))
    print()

    failed = False
    try:
        deviations = compare_alpha0(rows, cell_alpha0)
        print(f"alpha('0') against the cell study at {ALPHA_CORNER}: "
              + ", ".join(f"{variant} {deviation:+.1%} at word {word}"
                          for variant, (deviation, word) in deviations.items())
              + f" (limit {AGREEMENT:.0%})")
    except StudyError as error:
        print(f"read_column: {error}", file=sys.stderr)
        failed = True
    try:
        deviations = compare_lumped(rows)
        print(f"extracted against the lumped column at word {LUMPED_WORD}: "
              f"{ngspice.deviations_text(deviations, AGREEMENT)}")
    except StudyError as error:
        print(f"read_column: {error}", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
