"""Read transistor (RT) sizing of the gain cell over the tt, ss and ff corners."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

DECK = Path(__file__).with_name("rt_sizing.sp")
SPICEINIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"
TIMEOUT_SECONDS = 120

C_SN_MINIMUM_FF = 2.5
ALPHA_MAXIMUM = 0.05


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

# RT width, length in um
SIZES = [(0.3, 1.0), (1.0, 1.0), (0.35, 4.0), (0.4, 4.0), (0.5, 2.0)]

FIGURES = ("c_sn1_ff", "c_sn0_ff", "alpha1", "alpha0", "i_read_ua", "i_read_floating_ua", "c_sn0_step_ff")
AGREEMENT = 0.05   # between the AC and the charge-step C_SN('0')


class StudyError(RuntimeError):
    """A run that failed, timed out or printed an incomplete set of figures."""


@dataclass(frozen=True)
class Job:
    corner: str
    width: float
    length: float

    @property
    def name(self):
        return f"{self.corner}_w{self.width:.2f}_l{self.length:.1f}"


JOBS = [Job(corner, width, length) for width, length in SIZES for corner in CORNERS]


def render(job, template):
    """The deck text for one job: RT size, supply, model corner and temperature set."""
    corner = CORNERS[job.corner]
    values = {"vdd": f"{corner.vdd:g}", "rt_w": f"{job.width:g}u", "rt_l": f"{job.length:g}u"}
    found = dict.fromkeys(values, 0)

    def parameter(match):
        found[match.group(1)] += 1
        return f"{match.group(1)}={values[match.group(1)]}"

    lines = []
    for line in template.splitlines():
        if re.match(r"\.param\b", line, re.I):
            line = re.sub(r"\b(vdd|rt_w|rt_l)\s*=\s*\S+", parameter, line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text, libraries = re.subn(r"^(\.lib\s+cornerMOSlv\.lib\s+)\S+", rf"\g<1>{corner.library}", text, flags=re.M | re.I)
    text, temperatures = re.subn(r"^\.temp\s+\S+", f".temp {corner.temperature:g}", text, flags=re.M | re.I)
    problems = [f".param {key} appears {count} times" for key, count in found.items() if count != 1]
    if libraries != 1:
        problems.append(f".lib cornerMOSlv.lib appears {libraries} times")
    if temperatures != 1:
        problems.append(f".temp appears {temperatures} times")
    if problems:
        raise StudyError(f"{job.name}: cannot set up the deck ({'; '.join(problems)})")
    return text


def parse(text, name):
    """The figures as floats from an ngspice log, or a StudyError naming the job."""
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
        try:
            value = float(values[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StudyError(f"{name}: {key} = {values[0]!r} is not a number")
        figures[key] = value
    if abs(figures["c_sn0_step_ff"] / figures["c_sn0_ff"] - 1) > AGREEMENT:
        raise StudyError(f"{name}: C_SN('0') is {figures['c_sn0_ff']:g} fF by AC but {figures['c_sn0_step_ff']:g} fF "
                         f"from the charge of a step")
    return figures


def run_job(job, out, template, spiceinit):
    folder = Path(out) / job.name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / "rt_sizing.sp").write_text(render(job, template))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    # plain ngspice -b, since spicelib 1.6.4 can't edit this deck and its default ngbehavior breaks the kit's .lib corners
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", "rt_sizing.sp"], cwd=folder, env=environment,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT_SECONDS)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{job.name}: ngspice did not finish within {TIMEOUT_SECONDS} s (see {log})") from None
        except OSError as error:
            raise StudyError(f"{job.name}: cannot start ngspice ({error.strerror})") from None
    if result.returncode != 0:
        raise StudyError(f"{job.name}: ngspice exited with {result.returncode} (see {log})")
    return {"corner": job.corner, "rt_w_um": job.width, "rt_l_um": job.length, **parse(log.read_text(), job.name)}


def run_study(out, workers):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    spiceinit = Path(root) / SPICEINIT
    if not spiceinit.is_file():
        raise StudyError(f"{spiceinit}: the kit's .spiceinit is missing")
    template = DECK.read_text()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, out, template, spiceinit) for job in JOBS]
    rows, failures = [], []
    for future in futures:
        try:
            rows.append(future.result())
        except StudyError as error:
            failures.append(str(error))
    if failures:
        raise StudyError("\n".join(failures))
    return rows


def verdicts(rows):
    """Worst C_SN and alpha('1') per RT size over the corners, and whether each meets its limit."""
    sizes = {}
    for row in rows:
        size = sizes.setdefault((row["rt_w_um"], row["rt_l_um"]), {"c_sn_ff": math.inf, "alpha1": -math.inf})
        size["c_sn_ff"] = min(size["c_sn_ff"], row["c_sn1_ff"], row["c_sn0_ff"])
        size["alpha1"] = max(size["alpha1"], row["alpha1"])
    for size in sizes.values():
        size["meets_c_sn"] = size["c_sn_ff"] >= C_SN_MINIMUM_FF
        size["meets_alpha"] = size["alpha1"] <= ALPHA_MAXIMUM
    return sizes


COLUMNS = ["corner", "rt_w_um", "rt_l_um", *FIGURES]


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def table(rows):
    lines = [
        "| Corner | RT W um | RT L um | C_SN('1') fF | C_SN('0') fF | alpha('1') | alpha('0') "
        "| Read current uA, gate 0.35 V | Read current uA, SN floating |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['rt_w_um']:.2f} | {row['rt_l_um']:.1f} | {row['c_sn1_ff']:.3f} "
                     f"| {row['c_sn0_ff']:.3f} | {row['alpha1']:.4f} | {row['alpha0']:.3f} "
                     f"| {row['i_read_ua']:.3f} | {row['i_read_floating_ua']:.4f} |")
    lines += [
        "",
        f"| RT W um | RT L um | Worst C_SN fF | Worst alpha('1') | C_SN >= {C_SN_MINIMUM_FF:g} fF "
        f"| alpha('1') <= {ALPHA_MAXIMUM:g} |",
        "|---|---|---|---|---|---|",
    ]
    for (width, length), size in verdicts(rows).items():
        lines.append(f"| {width:.2f} | {length:.1f} | {size['c_sn_ff']:.3f} | {size['alpha1']:.4f} "
                     f"| {'yes' if size['meets_c_sn'] else 'no'} | {'yes' if size['meets_alpha'] else 'no'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arnica_cells.study.rt_sizing", description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build/study/rt_sizing"))
    parser.add_argument("--jobs", type=int, default=min(len(JOBS), os.cpu_count() or 1))
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        rows = run_study(arguments.out, arguments.jobs)
    except StudyError as error:
        print(f"rt_sizing: {error}", file=sys.stderr)
        return 1
    write_csv(rows, arguments.out / "results.csv")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
