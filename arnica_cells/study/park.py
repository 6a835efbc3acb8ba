"""Park generator: its level error against a hand estimate of offset and systematic error.

The extracted park_gen is run as a follower at each corner, and 200 mismatch samples at tt are
drawn three times: every device varying, the MOS only, and the resistors only. The hand estimate
takes the kit's mismatch coefficients with the drawn areas and the simulated gm ratio and gain.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from arnica_cells import netlist
from arnica_cells.gaincell import params
from arnica_cells.study import extracted, hold, ngspice
from arnica_cells.study.ngspice import CORNERS, StudyError

NETLIST = Path("build/extracted/park_gen.spice")
SAMPLES = 200       # the sign-off row takes 30; more here, so the sigma is known to about 5 %
SEED = 7
TIMEOUT_SECONDS = 600
BOUNDS = (0.67, 1.5)     # measured over hand; a factor of 2 either way falls outside

# Mismatch coefficients of the kit's lv models (sg13g2_moslv_mismatch.lib) and of rppd
# (resistors_mod.lib): threshold in mV um, sheet resistance in % um, width and length in um^1.5
NMOS_VTH_MV_UM = 3.9
PMOS_VTH_MV_UM = 2.2
RPPD_SHEET_PCT_UM = 1.5
RPPD_EDGE_UM = 0.01

FOLLOWER = ["vvdd VDD 0 {vdd}", "vvss VSS 0 0", "vpark_en PARK_EN 0 {vdd}",
            "xdut PARK_EN VPARK VDD VSS park_gen"]
OPEN_LOOP = ["vvdd VDD 0 {vdd}", "vvss VSS 0 0", "vpark_en PARK_EN 0 {vdd}",
             "xdut PARK_EN VPARK VDD VSS INN park_open",
             "* the loop is closed at DC through 1 G and opened above a fraction of a hertz by 1 F",
             "rloop VPARK HELD 1g", "cloop HELD 0 1", "vtest INN HELD dc 0 ac 1"]


def open_loop(text):
    """The schematic's park_gen with XM2's gate on a port INN of its own, as park_open."""
    text, headers = re.subn(r"^\.subckt\s+park_gen\s+(.*)$", r".subckt park_open \1 INN", text, flags=re.M | re.I)
    text, gates = re.subn(r"^(XM2\s+VPARK\s+)VPARK(\s)", r"\1INN\2", text, flags=re.M | re.I)
    text, ends = re.subn(r"^\.ends\s+park_gen\b", ".ends park_open", text, flags=re.M | re.I)
    if (headers, gates, ends) != (1, 1, 1):
        raise StudyError("the schematic of park_gen has no single .subckt, XM2 follower gate and .ends to open")
    return text


def deck(title, corner, library, body, control, mismatch=(False, False)):
    """A deck of the kit's MOS and resistor corner, each optionally with its mismatch sections."""
    mos, resistors = mismatch
    lines = [f"* {title}", f".lib {library} {corner.library}{'_mismatch' * mos}",
             f".lib {Path(library).with_name('cornerRES.lib')} {corner.resistors}{'_mismatch' * resistors}",
             f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}", ".include cells.spice", "", *body, "",
             ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def level_control(ratio):
    return ["op", f"let error_mv = 1000 * (v(VPARK) - {ratio:g} * v(VDD))",
            "let imbalance_mv = 1000 * (v(xdut.D1) - v(VPARK))",
            "echo \"error_mv = $&error_mv\"", "echo \"imbalance_mv = $&imbalance_mv\""]


def gain_control():
    return ["op",
            "let gm_input = @n.xdut.xm1.nsg13_lv_nmos[gm]", "let gm_mirror = @n.xdut.xm3.nsg13_lv_pmos[gm]",
            "echo \"gm_input = $&gm_input\"", "echo \"gm_mirror = $&gm_mirror\"",
            "ac lin 1 1 1", "let gain = mag(v(VPARK))", "echo \"gain = $&gain\""]


def samples_control(ratio, count, seed):
    """count operating points, each a fresh draw; ngspice redraws the mismatch on reset."""
    return [f"setseed {seed}", "let n = 0", f"while n < {count}", "reset", "op",
            f"let sample = 1000 * (v(VPARK) - {ratio:g} * v(VDD))", "echo \"sample_mv = $&sample\"",
            "let n = n + 1", "end"]


def read_samples(text, count, name):
    """Every sample_mv value of a log; exactly count of them, each finite."""
    values = []
    for line in text.splitlines():
        match = re.match(r"\s*sample_mv\s*=(.*)$", line)
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                raise StudyError(f"{name}: sample_mv = {match.group(1).strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise StudyError(f"{name}: sample_mv = {match.group(1).strip()!r} is not a number")
            values.append(value)
    if len(values) != count:
        raise StudyError(f"{name}: the log holds {len(values)} samples, {count} were run")
    return values


def spread(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples give no spread")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def unit_sigma(w, l):
    """Relative sigma of one rppd unit of w by l um: its sheet resistance, width and length terms."""
    return math.sqrt((RPPD_SHEET_PCT_UM / 100 / math.sqrt(w * l)) ** 2 + (RPPD_EDGE_UM / (w * math.sqrt(l))) ** 2
                     + (RPPD_EDGE_UM / (l * math.sqrt(w))) ** 2)


def hand_sigma(park, vdd, gm_ratio):
    """The pair, mirror and string terms of the park level's sigma in mV, and their sum in quadrature.

    The mirror's threshold mismatch is referred to the input by gm(mirror) / gm(input). The tap of a
    string of N units at k moves by VDD sigma(unit) sqrt(k (1 - k) / N).
    """
    pair, mirror = park.devices["input_n"], park.devices["mirror_p"]
    terms = {"pair": math.sqrt(2) * NMOS_VTH_MV_UM / math.sqrt(pair.w * pair.l),
             "mirror": math.sqrt(2) * PMOS_VTH_MV_UM / math.sqrt(mirror.w * mirror.l) * gm_ratio,
             "string": 1000 * vdd * unit_sigma(park.unit_w, park.unit_l)
             * math.sqrt(park.ratio * (1 - park.ratio) / park.units)}
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def ratio_check(name, measured, hand, bounds=BOUNDS):
    """measured / hand, or a StudyError where it falls outside bounds (which a sign error also does)."""
    if hand == 0:
        raise StudyError(f"{name}: the hand estimate is zero")
    ratio = measured / hand
    low, high = bounds
    if not low <= ratio <= high:
        raise StudyError(f"{name}: measured {measured:.3g} over hand {hand:.3g} is {ratio:.3g}, outside {low:g} to {high:g}")
    return ratio


def run_job(job, out, spiceinit, text, deck_text, keys=None, count=None):
    folder = Path(out) / job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(text)
    (folder / "run.sp").write_text(deck_text)
    log, _ = ngspice.run(folder, "run.sp", spiceinit, TIMEOUT_SECONDS, job)
    problems = hold.errors(log)
    if problems:
        raise StudyError(f"{job}: ngspice reported {problems[0]!r} (see {folder / 'ngspice.log'})")
    if count is not None:
        return read_samples(log, count, job)
    return ngspice.parse(log, keys, job)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arnica_cells.study.park", description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=Path("build/study/park"))
    parser.add_argument("--jobs", type=ngspice.positive, default=3)
    arguments = parser.parse_args(argv)
    try:
        park = params.load_park()
        measured = extracted.read(arguments.netlist)
        schematic = open_loop(netlist.park_gen())
        spiceinit, library = ngspice.spiceinit(), hold.models()
        arguments.out.mkdir(parents=True, exist_ok=True)
        jobs = [(f"level_{name}", measured, deck("park level", CORNERS[name], library, FOLLOWER,
                                                 level_control(park.ratio)), ("error_mv", "imbalance_mv"), None)
                for name in CORNERS]
        jobs += [(f"gain_{name}", schematic, deck("park open loop", CORNERS[name], library, OPEN_LOOP, gain_control()),
                  ("gm_input", "gm_mirror", "gain"), None) for name in CORNERS]
        for label, mismatch in (("all", (True, True)), ("mos", (True, False)), ("resistors", (False, True))):
            jobs.append((f"samples_{label}", measured, deck(f"park samples, {label}", CORNERS["tt"], library, FOLLOWER,
                                                           samples_control(park.ratio, SAMPLES, SEED), mismatch),
                         None, SAMPLES))
        results = dict(zip([job[0] for job in jobs], ngspice.run_all(
            jobs, lambda job: run_job(job[0], arguments.out, spiceinit, job[1], job[2], job[3], job[4]),
            arguments.jobs)))
    except (StudyError, extracted.ExtractedError, params.ParameterError, netlist.NetlistError) as error:
        print(f"park: {error}", file=sys.stderr)
        return 1

    rows, failures = [], []
    for name in CORNERS:
        level, gain = results[f"level_{name}"], results[f"gain_{name}"]
        hand_mean = level["imbalance_mv"] / gain["gain"]
        row = {"corner": name, "error_mv": level["error_mv"], "imbalance_mv": level["imbalance_mv"],
               "gain": gain["gain"], "gm_ratio": gain["gm_mirror"] / gain["gm_input"], "hand_mean_mv": hand_mean}
        try:
            row["mean_ratio"] = ratio_check(f"{name} systematic error", level["error_mv"], hand_mean)
        except StudyError as error:
            failures.append(str(error))
        rows.append(row)

    tt = next(row for row in rows if row["corner"] == "tt")
    hand = hand_sigma(park, CORNERS["tt"].vdd, tt["gm_ratio"])
    sigmas = {}
    for label, term in (("all", "total"), ("mos", "mos"), ("resistors", "string")):
        mean, sigma = spread(results[f"samples_{label}"])
        expected = math.hypot(hand["pair"], hand["mirror"]) if term == "mos" else hand[term]
        sigmas[label] = {"mean_mv": mean, "sigma_mv": sigma, "hand_mv": expected}
        try:
            sigmas[label]["ratio"] = ratio_check(f"sigma, {label} varying", sigma, expected)
        except StudyError as error:
            failures.append(str(error))

    with open(arguments.out / "results.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]) + ["mean_ratio"], restval="")
        writer.writeheader()
        writer.writerows(rows)
    print("\n".join(ngspice.markdown(
        ["Corner", "Error (mV)", "D1 - VPARK (mV)", "Gain", "Hand (mV)", "Ratio"],
        [[row["corner"], f"{row['error_mv']:.3f}", f"{row['imbalance_mv']:.1f}", f"{row['gain']:.1f}",
          f"{row['hand_mean_mv']:.3f}", f"{row.get('mean_ratio', math.nan):.2f}"] for row in rows])))
    print()
    print(f"hand terms at tt (mV): " + ", ".join(f"{key} {value:.2f}" for key, value in hand.items())
          + f"; gm(mirror) / gm(input) {tt['gm_ratio']:.3f}")
    print("\n".join(ngspice.markdown(
        ["Varying", "Mean (mV)", "Sigma (mV)", "Hand (mV)", "Ratio"],
        [[label, f"{value['mean_mv']:.3f}", f"{value['sigma_mv']:.3f}", f"{value['hand_mv']:.3f}",
          f"{value.get('ratio', math.nan):.2f}"] for label, value in sigmas.items()])))
    if failures:
        print("park: cross-check failed: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
