"""Read of column 0 on the extracted gc_array_16x16: RBL time, clamp and RT stress over the corners."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from arnica_cells.study import extracted

DECK = Path(__file__).with_name("read_column.sp")
SPICEINIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"
NETLIST = Path("build/extracted/gc_array_16x16.spice")
TIMEOUT_SECONDS = 600

ARRAY = "gc_array_16x16"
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


@dataclass(frozen=True)
class Corner:
    library: str
    vdd: float
    temperature: float


CORNERS = {
    "tt": Corner("mos_tt", 1.2, 27),
    "ss": Corner("mos_ss", 1.08, 125),
    "ff": Corner("mos_ff", 1.32, -55),
}

# extracted as is, or with every SN-to-VDD capacitor scaled to the OpenRCX value
VARIANTS = ("extracted", "openrcx")

FIGURES = ("window_ns", "rbl_start_v", "rbl_peak_v", "t_rbl_ns", "rbl_clamp_v", "rbl_drift_mv", "sn_rbl_v")
MISS = "miss"


class StudyError(RuntimeError):
    """A netlist, run or log that the read check cannot use."""


@dataclass(frozen=True)
class Job:
    variant: str
    corner: str
    stored: str     # level of words 0 and 15, the rest of column 0 holds '0'
    word: int

    @property
    def name(self):
        return f"{self.variant}_{self.corner}_stored{self.stored}_word{self.word}"


JOBS = [Job(variant, corner, stored, word)
        for variant in VARIANTS for stored in "01" for word in WORDS for corner in CORNERS]


@dataclass(frozen=True)
class Array:
    text: str
    scaled: int     # capacitors derated


def ports_of(text):
    match = re.search(rf"^\.subckt\s+{ARRAY}\b([^\n]*)$", text, re.M | re.I)
    if not match:
        raise StudyError(f"the netlist has no .subckt {ARRAY}")
    return match.group(1).split()


def storage_node(word):
    return f"xr{word}c0_sn"


def load_array(path, variant, ratio):
    """The array netlist of one variant; for openrcx with its SN-to-VDD capacitors scaled by ratio."""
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
    return Array(text, scaled)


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
    corner = CORNERS[job.corner]
    values = {"vdd": f"{corner.vdd:g}", "stored": job.stored}
    found = dict.fromkeys(values, 0)

    def parameter(match):
        found[match.group(1)] += 1
        return f"{match.group(1)}={values[match.group(1)]}"

    try:
        text = extracted.expose(array.text, ARRAY, storage_node(job.word))
    except extracted.ExtractedError as error:
        raise StudyError(f"{job.name}: {error}") from None
    nets = instance(text, job.word)
    wrapped = "\n+ ".join(" ".join(nets[start:start + SIZE]) for start in range(0, len(nets), SIZE))

    lines = []
    for line in template.splitlines():
        if re.match(r"\.param\b", line, re.I):
            line = re.sub(r"\b(vdd|stored)\s*=\s*\S+", parameter, line)
        lines.append(line)
    deck = "\n".join(lines) + "\n"
    deck, libraries = re.subn(r"^(\.lib\s+cornerMOSlv\.lib\s+)\S+", rf"\g<1>{corner.library}", deck, flags=re.M | re.I)
    deck, temperatures = re.subn(r"^\.temp\s+\S+", f".temp {corner.temperature:g}", deck, flags=re.M | re.I)
    deck, instances = re.subn(r"^(xarray\s+)<ports>(\s+\S+)$", lambda match: match.group(1) + wrapped + match.group(2),
                              deck, flags=re.M | re.I)
    problems = [f".param {key} appears {count} times" for key, count in found.items() if count != 1]
    if libraries != 1:
        problems.append(f".lib cornerMOSlv.lib appears {libraries} times")
    if temperatures != 1:
        problems.append(f".temp appears {temperatures} times")
    if instances != 1:
        problems.append(f"xarray <ports> appears {instances} times")
    if problems:
        raise StudyError(f"{job.name}: cannot set up the deck ({'; '.join(problems)})")
    return deck, text


def parse(text, name):
    """The figures from an ngspice log, t_rbl_ns None for a miss, or a StudyError naming the job."""
    printed = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if match and match.group(1) in FIGURES:
            printed.setdefault(match.group(1), []).append(match.group(2).strip())
    figures = {}
    for key in FIGURES:
        values = printed.get(key, [])
        if not values:
            raise StudyError(f"{name}: the log has no {key}")
        if len(values) > 1:
            raise StudyError(f"{name}: the log prints {key} {len(values)} times")
        if key == "t_rbl_ns" and values[0] == MISS:
            figures[key] = None
            continue
        try:
            value = float(values[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StudyError(f"{name}: {key} = {values[0]!r} is not a number")
        figures[key] = value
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
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    deck, netlist = render(job, template, array)
    (folder / f"{ARRAY}.spice").write_text(netlist)
    (folder / "read_column.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    start = time.monotonic()
    # plain ngspice -b, since spicelib 1.6.4 can't edit this deck and its default ngbehavior breaks the kit's .lib corners
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", "read_column.sp"], cwd=folder, env=environment,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT_SECONDS)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{job.name}: ngspice did not finish within {TIMEOUT_SECONDS} s (see {log})") from None
        except OSError as error:
            raise StudyError(f"{job.name}: cannot start ngspice ({error.strerror})") from None
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise StudyError(f"{job.name}: ngspice exited with {result.returncode} (see {log})")
    figures = parse(log.read_text(), job.name)
    return {"variant": job.variant, "corner": job.corner, "stored": job.stored, "word": job.word, **figures,
            "run_s": round(seconds, 1)}


def load_arrays(netlist, ratio):
    return {variant: load_array(netlist, variant, ratio) for variant in VARIANTS}


def run_study(arrays, out, workers):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    spiceinit = Path(root) / SPICEINIT
    if not spiceinit.is_file():
        raise StudyError(f"{spiceinit}: the kit's .spiceinit is missing")
    template = DECK.read_text()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, out, template, spiceinit, arrays[job.variant]) for job in JOBS]
    rows, failures = [], []
    for future in futures:
        try:
            rows.append(future.result())
        except StudyError as error:
            failures.append(str(error))
    if failures:
        raise StudyError("\n".join(failures))
    return rows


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


def unsettled(rows):
    return [row for row in rows if row["stored"] == "0" and abs(row["rbl_drift_mv"]) > SETTLED_MV]


COLUMNS = ["variant", "corner", "stored", "word", *FIGURES, "run_s"]


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "t_rbl_ns": MISS if row["t_rbl_ns"] is None else row["t_rbl_ns"]})


def time_text(value):
    return MISS if value is None else f"{value:.3f}"


def table(rows):
    lines = [
        f"| Variant | Corner | Stored | Word | RBL to {TRIP_V:g} V ns | RBL clamp V | Clamp drift mV, last ns "
        f"| SN - RBL V | RBL peak V |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row["stored"] == "0":
            cells = [time_text(row["t_rbl_ns"]), f"{row['rbl_clamp_v']:.3f}", f"{row['rbl_drift_mv']:.1f}", "-", "-"]
        else:
            cells = ["-", "-", "-", f"{row['sn_rbl_v']:.3f}", f"{row['rbl_peak_v']:.3f}"]
        lines.append(f"| {row['variant']} | {row['corner']} | '{row['stored']}' | {row['word']} | "
                     + " | ".join(cells) + " |")
    lines += [
        "",
        f"| Variant | Slowest read of '0' at {TARGET_CORNER}, ns | Meets {TARGET_NS:g} ns "
        f"| Largest SN - RBL at {STRESS_CORNER}, V | Within {RATING_V:g} V | Highest RBL of a read '1', V |",
        "|---|---|---|---|---|---|",
    ]
    for name, variant in verdicts(rows).items():
        lines.append(f"| {name} | {time_text(variant['t_rbl_ns'])} | {'yes' if variant['meets'] else 'no'} "
                     f"| {variant['sn_rbl_v']:.3f} | {'yes' if variant['within_rating'] else 'no'} "
                     f"| {variant['rbl_one_v']:.3f} |")
    return "\n".join(lines)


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
    parser = argparse.ArgumentParser(prog="python -m arnica_cells.study.read_column",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--openrcx-ratio", type=float, required=True,
                        help="factor on every SN-to-VDD capacitor in the openrcx variant")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=Path("build/study/read_column"))
    parser.add_argument("--jobs", type=int, default=min(len(JOBS), os.cpu_count() or 1))
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        arrays = load_arrays(arguments.netlist, arguments.openrcx_ratio)
        arguments.out.mkdir(parents=True, exist_ok=True)
        rows = run_study(arrays, arguments.out, arguments.jobs)
        report = [table(rows), summary(rows)]
    except StudyError as error:
        print(f"read_column: {error}", file=sys.stderr)
        return 1
    write_csv(rows, arguments.out / "results.csv")
    count = arrays["openrcx"].scaled
    print(f"openrcx: {count} capacitor{'s' if count != 1 else ''} between a storage node and VDD scaled by "
          f"{arguments.openrcx_ratio:g}")
    print()
    print("\n\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
