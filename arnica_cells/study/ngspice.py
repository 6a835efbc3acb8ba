"""Corners, runs and logs shared by the ngspice studies."""

import argparse
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

SPICEINIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"
MISS = "miss"


class StudyError(RuntimeError):
    """A netlist, run or log that a study cannot use, or a failed cross-check."""


@dataclass(frozen=True)
class Corner:
    library: str
    vdd: float
    temperature: float
    resistors: str = "res_typ"     # section of the kit's cornerRES.lib


CORNERS = {
    "tt": Corner("mos_tt", 1.2, 27),
    "ss": Corner("mos_ss", 1.08, 125, "res_wcs"),
    "ff": Corner("mos_ff", 1.32, -55, "res_bcs"),
}


def spiceinit():
    """The kit's .spiceinit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root) / SPICEINIT
    if not path.is_file():
        raise StudyError(f"{path}: the kit's .spiceinit is missing")
    return path


def set_corner(template, corner, **parameters):
    """The deck with .param vdd and the given parameters, the model corner and .temp set.

    Returns the text and a list of problems, one for each of these lines that does not appear
    exactly once, so that a study can add its own before it refuses the deck.
    """
    values = {"vdd": f"{corner.vdd:g}", **{key: str(value) for key, value in parameters.items()}}
    found = dict.fromkeys(values, 0)
    pattern = re.compile(rf"\b({'|'.join(map(re.escape, values))})\s*=\s*\S+")

    def parameter(match):
        found[match.group(1)] += 1
        return f"{match.group(1)}={values[match.group(1)]}"

    lines = []
    for line in template.splitlines():
        if re.match(r"\.param\b", line, re.I):
            line = pattern.sub(parameter, line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text, libraries = re.subn(r"^(\.lib\s+cornerMOSlv\.lib\s+)\S+", rf"\g<1>{corner.library}", text, flags=re.M | re.I)
    text, resistors = re.subn(r"^(\.lib\s+cornerRES\.lib\s+)\S+", rf"\g<1>{corner.resistors}", text, flags=re.M | re.I)
    text, temperatures = re.subn(r"^\.temp\s+\S+", f".temp {corner.temperature:g}", text, flags=re.M | re.I)

    problems = [f".param {key} appears {count} times" for key, count in found.items() if count != 1]
    if libraries != 1:
        problems.append(f".lib cornerMOSlv.lib appears {libraries} times")
    if resistors > 1:
        problems.append(f".lib cornerRES.lib appears {resistors} times")
    if temperatures != 1:
        problems.append(f".temp appears {temperatures} times")
    return text, problems


def run(folder, deck, spiceinit, timeout, name):
    """Log text and seconds of ngspice -b on the deck in folder, or a StudyError naming the job."""
    folder = Path(folder)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    start = time.monotonic()
    # plain ngspice -b, since spicelib 1.6.4 can't edit these decks and its default ngbehavior breaks the
    # kit's .lib corners
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{name}: ngspice did not finish within {timeout} s (see {log})") from None
        except OSError as error:
            raise StudyError(f"{name}: cannot start ngspice ({error.strerror})") from None
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise StudyError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    return log.read_text(), seconds


def parse(text, keys, name, missable=()):
    """The figures printed as "key = value", each exactly once and finite.

    A key in missable may instead read MISS, which gives None.
    """
    printed = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if match and match.group(1) in keys:
            printed.setdefault(match.group(1), []).append(match.group(2).strip())

    figures = {}
    for key in keys:
        values = printed.get(key, [])
        if not values:
            raise StudyError(f"{name}: the log has no {key}")
        if len(values) > 1:
            raise StudyError(f"{name}: the log prints {key} {len(values)} times")
        if key in missable and values[0] == MISS:
            figures[key] = None
            continue
        try:
            value = float(values[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StudyError(f"{name}: {key} = {values[0]!r} is not a number")
        figures[key] = value
    return figures


def run_all(jobs, work, workers):
    """work(job) for every job on a pool of workers, in job order, failing with every job's error."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work, job) for job in jobs]
    rows, failures = [], []
    for future in futures:
        try:
            rows.append(future.result())
        except StudyError as error:
            failures.append(str(error))
    if failures:
        raise StudyError("\n".join(failures))
    return rows


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("must be at least 1")
    return value


def command_line(prog, description, netlist, out, jobs):
    """The options every study takes: the OpenRCX ratio, its netlist, its out folder and its workers."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--openrcx-ratio", type=float, required=True,
                        help="factor on every SN-to-VDD capacitor in the openrcx variant")
    parser.add_argument("--netlist", type=Path, default=netlist)
    parser.add_argument("--out", type=Path, default=out)
    parser.add_argument("--jobs", type=positive, default=min(jobs, os.cpu_count() or 1))
    return parser


def markdown(header, rows):
    """Lines of a Markdown table from the header's cells and each row's."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(map(str, row)) + " |" for row in rows]
    return lines


def derated(count, nodes, ratio):
    return f"openrcx: {count} capacitor{'s' if count != 1 else ''} between {nodes} and VDD scaled by {ratio:g}"


def deviations_text(deviations, limit):
    """Each name's deviation in percent, and the limit."""
    return ", ".join(f"{name} {deviation:+.1%}" for name, deviation in deviations.items()) + f" (limit {limit:.0%})"
