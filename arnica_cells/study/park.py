"""Park generator: its level error against a hand estimate of offset and systematic error, and its
start-up and step response.

The extracted park_gen is run as a follower at each corner, and 200 mismatch samples at tt are
drawn three times: every device varying, the MOS only, and the resistors only. The hand estimate
takes the kit's mismatch coefficients with the drawn areas and the simulated gm ratio and gain.
The step bench runs at each corner and at 0.9 V, and its start-up must fit in the sequencer's
G_START.
"""

import argparse
import csv
import dataclasses
import math
import re
import sys
from pathlib import Path

from arnica_cells import netlist
from arnica_cells.gaincell import params
from arnica_cells.study import extracted, hold, ngspice
from arnica_cells.study.ngspice import CORNERS, StudyError

NETLIST = Path("build/extracted/park_gen.spice")
DRIVER_NETLIST = Path("build/extracted/wbl_driver.spice")
LEVEL_BENCH = Path("benches/park.sp")
STEP_BENCH = Path("benches/park_step.sp")
SEQUENCER = Path("rtl/gc_sequencer.v")
LOW_SUPPLY = 0.9
STEP_KEYS = ("error_mv", "startup_ns", "settle1_ns", "settle2_ns", "step1_mv", "step2_mv", "stream_mv",
             "stream_peak_mv")
LEVEL_AGREEMENT_MV = 0.1    # the level bench's operating point against the step bench's level after 1.5 us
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
# VPARK with every bitline driven (WE high), so that its capacitance is that of the follower, its
# reservoir and the park switches. The probes take the imaginary part of the admittance, which the
# follower's output conductance and the park switch leave out.
PROBE_HZ = 1e9
RESERVOIR = ["vvdd VDD 0 {vdd}", "vvss VSS 0 0", "vpark_en PARK_EN 0 {vdd}", "vwe WE 0 {vdd}", "vdin DIN 0 {vdd}",
             "xdut PARK_EN VPARK VDD VSS park_gen",
             *(f"xwbl{n} DIN WE VPARK WBL{n} VDD VSS wbl_driver" for n in range(16)),
             "iprobe 0 VPARK dc 0 ac 1"]


def bitline_body(ratio, din, bitline):
    """One parked bitline of a park bench, with its driver holding DIN, on an ideal VPARK at k VDD.

    The driver's inner node on the side that DIN turns on stays joined to the bitline once WE falls,
    so its charge goes to VPARK with the bitline's, and a probe at 1 MHz reads both through the
    driver's channel."""
    return ["vvdd VDD 0 {vdd}", "vvss VSS 0 0", f"vpark VPARK 0 {{{ratio:g} * vdd}}", "vwe WE 0 0",
            f"vdin DIN 0 {'{vdd}' if din else '0'}", "xwbl DIN WE VPARK WBL VDD VSS wbl_driver",
            f"cwbl WBL 0 {bitline:g}f", "iprobe 0 WBL dc 0 ac 1"]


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


def reservoir_control():
    return ["op", "let level_v = v(VPARK)", "echo \"level_v = $&level_v\"", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            f"let vpark_ff = 1e15 * imag(1 / v(VPARK)) / (2 * pi * {PROBE_HZ:g})", "echo \"vpark_ff = $&vpark_ff\""]


def bitline_control():
    return ["op", "ac lin 1 1meg 1meg", "let bitline_ff = 1e15 * imag(1 / v(WBL)) / (2 * pi * 1e6)",
            "echo \"bitline_ff = $&bitline_ff\""]


def bench_value(bench, name, unit):
    """A number of the bench's .param lines given in the unit's prefix, f or n, as that number."""
    found = re.findall(rf"^\.param\b.*?\b{name}\s*=\s*([\d.]+){unit}(?=\s|$)", bench, re.M | re.I)
    if len(found) != 1:
        raise StudyError(f"the step bench gives {name} {len(found)} times, not once in {unit}")
    return float(found[0])


def bitline_ff(bench):
    """The capacitance of one bitline in a park bench, from its .param cwbl, in fF."""
    return bench_value(bench, "cwbl", "f")


def hand_stream(one_ff, level_v, vdd, period_ns, gm_input, count=16):
    """VPARK's offset in mV while the follower sinks count bitlines at '1' parked once a period: their
    mean current over the input pair's gm, which a 5-transistor OTA needs to pass that current."""
    if one_ff <= 0 or period_ns <= 0 or gm_input <= 0:
        raise StudyError(f"a stream of {one_ff:g} fF bitlines every {period_ns:g} ns against a gm of {gm_input:g} S")
    current = count * one_ff * 1e-15 * (vdd - level_v) / (period_ns * 1e-9)
    return 1000 * current / gm_input


def hand_steps(vpark_ff, level_v, vdd, one_ff, zero_ff, count=16):
    """The steps in mV that count bitlines left at VDD and at 0 leave on VPARK once parked: their
    charge against VPARK's level over the capacitance of VPARK and the bitlines together. one_ff
    and zero_ff are a bitline's capacitance with its driver holding '1' and '0'."""
    if vpark_ff <= 0 or one_ff <= 0 or zero_ff <= 0:
        raise StudyError(f"capacitances of {vpark_ff:g} fF on VPARK and {one_ff:g} fF and {zero_ff:g} fF a bitline")
    return tuple(1000 * swing * count * bitline / (vpark_ff + count * bitline)
                 for swing, bitline in ((vdd - level_v, one_ff), (level_v, zero_ff)))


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


def sequencer_defaults(path=SEQUENCER):
    """The sequencer's default cycle and its G_START, both in ps."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read ({error.strerror or error})") from None
    values = {}
    for name in ("CYCLE_PS", "START_HOLDOFF_PS"):
        found = re.findall(rf"^\s*parameter\s+integer\s+{name}\s*=\s*(\d+)\s*(?:,|\)|//|$)", text, re.M)
        if len(found) != 1:
            raise StudyError(f"{path}: {len(found)} defaults of parameter {name}, not one")
        values[name] = int(found[0])
    if values["CYCLE_PS"] <= 0:
        raise StudyError(f"{path}: CYCLE_PS of {values['CYCLE_PS']} ps")
    return values["CYCLE_PS"], values["START_HOLDOFF_PS"]


def start_holdoff(startups, start_ps):
    """The slowest start-up by name and in ns, or a StudyError where the sequencer's G_START is
    shorter. The start-up counts from PARK_EN rising, which reset does before the first cycle, so
    G_START from that cycle covers it with room to spare."""
    if not startups:
        raise StudyError("no start-up was measured")
    where, worst = max(startups.items(), key=lambda item: item[1])
    if start_ps < worst * 1000:
        raise StudyError(f"G_START of {start_ps / 1000:g} ns is shorter than the start-up of {worst:.1f} ns at {where}")
    return where, worst


def level_agreement(level, settled, limit=LEVEL_AGREEMENT_MV):
    """The level bench's error less the step bench's, by run name, or a StudyError naming the worst
    where it exceeds limit."""
    if set(level) != set(settled) or not level:
        raise StudyError(f"level runs {sorted(level)} and step runs {sorted(settled)} differ")
    deviations = {name: level[name] - settled[name] for name in level}
    worst = max(deviations, key=lambda name: abs(deviations[name]))
    if abs(deviations[worst]) > limit:
        raise StudyError(f"the level bench at {worst} is {deviations[worst]:+.3f} mV from the step bench's "
                         f"settled level, beyond {limit:g} mV")
    return deviations


def supplies():
    """Each corner at its own VDD and at the low supply, by run name."""
    runs = {}
    for name, corner in CORNERS.items():
        runs[name] = corner
        runs[f"{name}_{LOW_SUPPLY:g}v"] = dataclasses.replace(corner, vdd=LOW_SUPPLY)
    return runs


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
    parser.add_argument("--driver-netlist", type=Path, default=DRIVER_NETLIST)
    parser.add_argument("--out", type=Path, default=Path("build/study/park"))
    parser.add_argument("--jobs", type=ngspice.positive, default=3)
    arguments = parser.parse_args(argv)
    try:
        park = params.load_park()
        measured = extracted.read(arguments.netlist)
        with_drivers = measured + "\n" + extracted.read(arguments.driver_netlist)
        schematic = open_loop(netlist.park_gen())
        cycle_ps, start_ps = sequencer_defaults()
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
        level_bench, step_bench = LEVEL_BENCH.read_text(), STEP_BENCH.read_text()
        bitline = bitline_ff(step_bench)
        period = bench_value(step_bench, "period", "n")
        for name, corner in supplies().items():
            jobs.append((f"bench_{name}", with_drivers, hold.compose(level_bench, corner, corner.temperature, library),
                         ("error_mv",), None))
            jobs.append((f"step_{name}", with_drivers, hold.compose(step_bench, corner, corner.temperature, library),
                         STEP_KEYS, None))
            jobs.append((f"reservoir_{name}", with_drivers,
                         deck("park reservoir", corner, library, RESERVOIR, reservoir_control()),
                         ("level_v", "vpark_ff"), None))
            for data in (1, 0):
                jobs.append((f"bitline_{data}_{name}", with_drivers,
                             deck("parked bitline", corner, library, bitline_body(park.ratio, data, bitline),
                                  bitline_control()), ("bitline_ff",), None))
        results = dict(zip([job[0] for job in jobs], ngspice.run_all(
            jobs, lambda job: run_job(job[0], arguments.out, spiceinit, job[1], job[2], job[3], job[4]),
            arguments.jobs)))
    except (StudyError, extracted.ExtractedError, params.ParameterError, netlist.NetlistError, OSError) as error:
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
    steps = {name: results[f"step_{name}"] for name in supplies()}
    for name, corner in supplies().items():
        probe = results[f"reservoir_{name}"]
        one, zero = (results[f"bitline_{data}_{name}"]["bitline_ff"] for data in (1, 0))
        steps[name].update(vpark_ff=probe["vpark_ff"], one_ff=one, zero_ff=zero)
        try:
            hand_one, hand_zero = hand_steps(probe["vpark_ff"], probe["level_v"], corner.vdd, one, zero)
            checks = [("step1_mv", hand_one), ("step2_mv", hand_zero)]
            if name in CORNERS:
                checks.append(("stream_mv", hand_stream(one, probe["level_v"], corner.vdd, period,
                                                        results[f"gain_{name}"]["gm_input"])))
        except StudyError as error:
            failures.append(f"{name}: {error}")
            checks = []
        for key, hand in checks:
            steps[name][f"hand_{key}"] = hand
            try:
                steps[name][f"{key.split('_')[0]}_ratio"] = ratio_check(f"{name} {key}", steps[name][key], hand)
            except StudyError as error:
                failures.append(str(error))
    level = {name: results[f"bench_{name}"]["error_mv"] for name in supplies()}
    with open(arguments.out / "steps.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        extra = ("vpark_ff", "one_ff", "zero_ff", "hand_step1_mv", "hand_step2_mv", "hand_stream_mv")
        writer.writerow(["run", *STEP_KEYS, *extra, "bench_error_mv"])
        writer.writerows([name, *(f"{figures.get(key, math.nan):.6g}" for key in STEP_KEYS + extra),
                          f"{level[name]:.6g}"] for name, figures in steps.items())
    print()
    print("\n".join(ngspice.markdown(
        ["Run", "Start-up (ns)", "Settling after all '1' (ns)", "Settling after all '0' (ns)",
         "Stream offset (mV)", "Stream peak (mV)", "Error at 1.5 us (mV)", "Error at the operating point (mV)"],
        [[name, f"{figures['startup_ns']:.0f}", f"{figures['settle1_ns']:.0f}", f"{figures['settle2_ns']:.0f}",
          f"{figures['stream_mv']:.1f}", f"{figures['stream_peak_mv']:.0f}", f"{figures['error_mv']:.3f}",
          f"{level[name]:.3f}"] for name, figures in steps.items()])))
    print()
    print("stream offset against the mean current of the parked bitlines over gm(XM1): " + ", ".join(
        f"{name} {steps[name]['stream_mv']:.1f} mV, hand {steps[name].get('hand_stream_mv', math.nan):.1f} mV, "
        f"ratio {steps[name].get('stream_ratio', math.nan):.2f}" for name in CORNERS))
    print(f"steps against charge sharing, the bench's bitlines being {bitline:g} fF and their drivers:")
    print("\n".join(ngspice.markdown(
        ["Run", "VPARK (fF)", "Bitline at '1', '0' (fF)", "After all '1' (mV)", "Hand (mV)", "Ratio",
         "After all '0' (mV)", "Hand (mV)", "Ratio"],
        [[name, f"{figures['vpark_ff']:.0f}", f"{figures['one_ff']:.1f}, {figures['zero_ff']:.1f}",
          f"{figures['step1_mv']:.1f}", f"{figures.get('hand_step1_mv', math.nan):.1f}",
          f"{figures.get('step1_ratio', math.nan):.2f}", f"{figures['step2_mv']:.1f}",
          f"{figures.get('hand_step2_mv', math.nan):.1f}", f"{figures.get('step2_ratio', math.nan):.2f}"]
         for name, figures in steps.items()])))
    try:
        deviations = level_agreement(level, {name: figures["error_mv"] for name, figures in steps.items()})
        print("level bench against the settled level (mV): "
              + ", ".join(f"{name} {value:+.3f}" for name, value in deviations.items()))
    except StudyError as error:
        failures.append(str(error))
    try:
        where, worst = start_holdoff({name: figures["startup_ns"] for name, figures in steps.items()}, start_ps)
        print(f"start-up: {worst:.1f} ns at {where}, within the sequencer's G_START of {start_ps / 1000:g} ns, "
              f"{math.ceil(start_ps / cycle_ps)} cycles of {cycle_ps / 1000:g} ns")
    except StudyError as error:
        failures.append(str(error))

    if failures:
        print("park: cross-check failed: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
