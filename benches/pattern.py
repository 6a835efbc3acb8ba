"""Bit errors, access time, RBL disturbance and device stress of one pattern bench run."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stress import StressError, describe, parse, read_voltages, stress

LOG = "run.log"
PREFIX = "checker: "
SIZE = 16
HIGH_FRACTION = 0.7      # of VDD, the least DOUT level at the capture that reads as '1'
LOW_FRACTION = 0.3       # of VDD, the greatest DOUT level at the capture that reads as '0'
ERRORS_SHOWN = 32

# PCLK lives inside the model, so we place the capture by the end of the RWL_EN pulse. RWL_EN
# falls on the PCLK edge that captures DOUT, late by the d_cosim output delay (0.1 ns) and half
# of the 0.1 ns ramp of the to_block DAC.
CAPTURE_LEAD = 0.15e-9

READ = re.compile(r"read (\d+) cycle (\d+) row (\d+) (user|refresh) "
                  r"expect ([0-9a-f]{4}) mask ([0-9a-f]{4}) rdata ([0-9a-f]{4}|none)")
STEP = re.compile(r"step ([a-z]+) cycle \d+")

# Cases of the program whose two reads of word 0, one in the first sense phase after a write of word
# 15 and one after idle cycles, size the hold-off G: a read of '1' after an all-'0' write, and a read
# of '0' after an all-'1' write.
AFTER_ZEROS = "g"
AFTER_ONES = "h"
END = re.compile(r"end reads (\d+) user (\d+) refresh (\d+) issued (\d+) planned (\d+) writes (\d+) cycles (\d+)")


class PatternError(RuntimeError):
    """A run folder that the measures cannot use."""


@dataclass(frozen=True)
class Read:
    index: int
    cycle: int
    row: int
    kind: str
    expect: int
    mask: int
    rdata: int | None
    step: str | None = None

    def __str__(self):
        return f"read {self.index} cycle {self.cycle} row {self.row} {self.kind}"


def checker_lines(text):
    """Each checker line of the run log with its line number, the text before the prefix dropped."""
    # ngspice redraws its progress line with carriage returns, so those end a line too
    for number, physical in enumerate(text.split("\n"), 1):
        for line in physical.split("\r"):
            if PREFIX in line:
                yield number, line.split(PREFIX, 1)[1]


def read_log(path):
    """The reads of the checker, from the run log, after checking its counts against each other."""
    # ngspice echoes deck text in any encoding, and a bad byte in a checker line still fails its parse
    try:
        text = path.read_bytes().decode("utf-8", "replace")
    except OSError as error:
        raise PatternError(f"{path}: cannot read ({error.strerror or error})") from None

    reads = []
    end = None
    lines = 0
    step = None
    for number, line in checker_lines(text):
        lines += 1
        where = f"{path.name}:{number}"
        if end is not None:
            raise PatternError(f"{where}: line after the end line")
        if line == "step" or line.startswith("step "):
            match = STEP.fullmatch(line)
            step = match.group(1) if match else None
            continue

        match = READ.fullmatch(line)
        if match:
            index, cycle, row = (int(value) for value in match.group(1, 2, 3))
            kind, expect, mask, rdata = match.group(4, 5, 6, 7)
            if index != len(reads):
                raise PatternError(f"{where}: read {index} where read {len(reads)} was due")
            if row >= SIZE:
                raise PatternError(f"{where}: row {row} outside the array")
            if (kind == "user") != (rdata != "none"):
                raise PatternError(f"{where}: {kind} read with rdata {rdata}")
            reads.append(Read(index, cycle, row, kind, int(expect, 16), int(mask, 16),
                              None if rdata == "none" else int(rdata, 16), step))
            continue

        match = END.fullmatch(line)
        if match:
            end = [int(value) for value in match.groups()]
            continue
        raise PatternError(f"{where}: not a checker line: {line[:80]!r}")

    # counts
    if not lines:
        raise PatternError(f"{path.name}: no checker line")
    if end is None:
        raise PatternError(f"{path.name}: no end line")
    total, user, refresh, issued, planned = end[:5]
    if user != issued:
        raise PatternError(f"{path.name}: the checker saw {user} user reads, the stimulus issued {issued}")
    if issued != planned:
        raise PatternError(f"{path.name}: the stimulus issued {issued} user reads of {planned} planned")
    if total != user + refresh:
        raise PatternError(f"{path.name}: {total} reads in all, not {user} user plus {refresh} refresh")
    if len(reads) != total:
        raise PatternError(f"{path.name}: {len(reads)} read lines, the end line counts {total}")
    if sum(read.kind == "user" for read in reads) != user:
        raise PatternError(f"{path.name}: the user read lines do not add up to {user}")
    if not reads:
        raise PatternError(f"{path.name}: no read to judge")
    return reads


def crossings(time, wave, level, rising):
    """Every time at which the wave crosses the level in the given sense, interpolated."""
    above = wave > level
    steps = np.flatnonzero(above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:])
    fraction = (level - wave[steps]) / (wave[steps + 1] - wave[steps])
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def first_between(times, start, stop):
    index = np.searchsorted(times, start)
    if index < len(times) and times[index] <= stop:
        return float(times[index])
    return None


def peak_between(time, wave, start, stop):
    """Highest level of the wave from start to stop, the interpolated ends included."""
    inside = wave[np.searchsorted(time, start, "right"):np.searchsorted(time, stop)]
    return float(max(np.max(inside, initial=-math.inf), *np.interp([start, stop], time, wave)))


def measure(reads, time, voltages, vdd):
    """Bit errors, reads of '0' with their access time and reads of '1' with their RBL peak."""
    def wave(node):
        if node not in voltages:
            raise PatternError(f"the raw file holds no voltage of {node}")
        values = voltages[node]
        if not np.all(np.isfinite(values)):
            raise PatternError(f"voltage of {node} in the raw file not finite")
        return values

    if time.size < 2 or np.any(np.diff(time) < 0):
        raise PatternError("the raw file's time does not run forward")
    half = vdd / 2
    enables = [wave(f"rwl_en{row}") for row in range(SIZE)]
    douts = [wave(f"dout{bit}") for bit in range(SIZE)]

    # bitlines, which a layout fault can take out of the raw file
    names = [f"xdut.rbl{bit}" for bit in range(SIZE)]
    missing = [name for name in names if name not in voltages]
    if 0 < len(missing) < SIZE:
        raise PatternError(f"the raw file holds some read bitlines but not {', '.join(missing)}")
    bitlines = [wave(name) for name in names] if not missing else None

    # pulses and captures
    pulses = sorted((float(rise), row) for row in range(SIZE)
                    for rise in crossings(time, enables[row], half, True))
    if len(pulses) != len(reads):
        raise PatternError(f"{len(pulses)} RWL_EN pulses in the raw file, {len(reads)} reads in the log")
    ends = [crossings(time, enable, half, False) for enable in enables]
    falls = [crossings(time, dout, half, False) for dout in douts]

    errors, zeros, ones = [], [], []
    for read, (enable, row) in zip(reads, pulses):
        end = np.searchsorted(ends[row], enable, "right")
        if end == len(ends[row]):
            raise PatternError(f"{read}: RWL_EN{row} rises at {enable * 1e9:.6g} ns and never falls, "
                               f"the run ends at {time[-1] * 1e9:.6g} ns")
        capture = float(ends[row][end]) - CAPTURE_LEAD
        if capture <= enable:
            raise PatternError(f"{read}: RWL_EN{row} rising at {enable * 1e9:.6g} ns is high for "
                               f"{(capture + CAPTURE_LEAD - enable) * 1e9:.6g} ns, "
                               f"not longer than the capture lead")

        for bit in range(SIZE):
            if not read.mask >> bit & 1:
                continue
            expected = read.expect >> bit & 1
            level = float(np.interp(capture, time, douts[bit]))
            reasons = []
            if row != read.row:
                reasons.append(f"RWL_EN{row} pulsed")
            if expected and level < HIGH_FRACTION * vdd or not expected and level > LOW_FRACTION * vdd:
                reasons.append(f"DOUT {level:.4g} V at {capture * 1e9:.6g} ns")

            if expected:
                if bitlines is not None:
                    ones.append((peak_between(time, bitlines[bit], enable, capture), read, bit))
            else:
                fall = first_between(falls[bit], enable, capture)
                if fall is None:
                    reasons.append("DOUT never falls through VDD/2 before the capture")
                else:
                    zeros.append((fall - enable, read, bit, row, enable))

            if read.rdata is not None and (read.rdata >> bit & 1) != expected:
                reasons.append(f"rdata {read.rdata >> bit & 1}")
            if reasons:
                errors.append((read, bit, expected, reasons))
    return errors, zeros, ones, missing


def case_reads(reads, step, expect):
    """The two user reads of a hold-off case, the one after the write first, or None where the log
    has no such step."""
    found = [read for read in reads if read.step == step and read.kind == "user"]
    if not found and not any(read.step == step for read in reads):
        return None
    if len(found) != 2 or any(read.row != 0 or read.expect != expect or read.mask != 0xFFFF for read in found):
        raise PatternError(f"step {step} holds {len(found)} user reads, not two of row 0 expecting {expect:04x}")
    return found


def worst_of(entries, read):
    """The largest figure over the bits of one read, or None where no bit gave one."""
    return max((entry[0] for entry in entries if entry[1] is read), default=None)


def holdoff_figures(reads, zeros, ones, missing):
    """Figures of the hold-off cases by name, and notes on those not measured."""
    figures, notes = {}, []
    after_zeros = case_reads(reads, AFTER_ZEROS, 0xFFFF)
    after_ones = case_reads(reads, AFTER_ONES, 0x0000)
    if after_zeros is None:
        notes.append(f"RBL after a write not measured: the log has no step {AFTER_ZEROS}")
    elif missing:
        notes.append("RBL after a write not measured: the raw file holds no xdut.rbl node")
    else:
        for name, read in zip(("rbl_after_write_mv", "rbl_after_idle_mv"), after_zeros):
            peak = worst_of(ones, read)
            if peak is not None:
                figures[name] = peak * 1e3
    if after_ones is None:
        notes.append(f"access after a write not measured: the log has no step {AFTER_ONES}")
    else:
        for name, read in zip(("access_after_write_ns", "access_after_idle_ns"), after_ones):
            access = worst_of(zeros, read)
            if access is None:
                notes.append(f"{name} not measured: no bit of {read} took DOUT through VDD/2")
            else:
                figures[name] = access * 1e9
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file name inside the run folder")
    parser.add_argument("--dir", help="run folder, in place of SIGNOFF_DIR")
    parser.add_argument("--vdd", help="supply in volts, in place of SIGNOFF_VDD")
    parser.add_argument("--keep", action="store_true", help="keep the raw file")
    args = parser.parse_args(argv)

    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PatternError("no run folder, set SIGNOFF_DIR or give --dir")
        folder = Path(folder)
        text = args.vdd or os.environ.get("SIGNOFF_VDD")
        if not text:
            raise PatternError("no supply, set SIGNOFF_VDD or give --vdd")
        try:
            vdd = float(text)
        except ValueError:
            vdd = math.nan
        if not math.isfinite(vdd) or vdd <= 0:
            raise PatternError(f"supply {text!r} is not a voltage")

        reads = read_log(folder / LOG)
        raw = folder / args.raw
        time, voltages = read_voltages(raw)
        errors, zeros, ones, missing = measure(reads, time, voltages, vdd)
        holdoff, holdoff_notes = holdoff_figures(reads, zeros, ones, missing)
        device, volts, low, high, index = stress(parse(folder / "run.sp"), voltages)
    except (PatternError, StressError) as error:
        sys.exit("pattern: " + str(error).replace("\n", " "))

    slowest = max(zeros, key=lambda entry: entry[0], default=None)
    highest = max(ones, key=lambda entry: entry[0], default=None)

    # figures
    print(f"bit_errors = {len(errors)}")
    if slowest:
        print(f"access_ns = {slowest[0] * 1e9:.6g}")
    print(f"stress_v = {volts:.6g}")
    if highest:
        print(f"rbl_disturbance_mv = {highest[0] * 1e3:.6g}")
    for name, value in holdoff.items():
        print(f"{name} = {value:.6g}")

    # notes for post.log
    users = sum(read.kind == "user" for read in reads)
    bits = sum(bin(read.mask).count("1") for read in reads)
    corner = os.environ.get("SIGNOFF_CORNER")
    print(f"reads judged: {len(reads)} ({users} user, {len(reads) - users} refresh), {bits} known bits, "
          f"VDD {vdd:g} V" + (f", corner {corner}" if corner else ""))
    if slowest:
        access, read, bit, row, enable = slowest
        print(f"slowest read of '0': {read}, bit {bit}, {access * 1e9:.6g} ns from RWL_EN{row} "
              f"rising at {enable * 1e9:.6g} ns")
    else:
        print("access not measured: no read of '0' took DOUT through VDD/2 before its capture")
    if missing:
        print("RBL disturbance not measured: the raw file holds no xdut.rbl node, "
              "as when a layout fault leaves the bitlines unlabelled")
    elif highest:
        peak, read, bit = highest
        print(f"highest RBL on a read of '1': {read}, xdut.rbl{bit} at {peak * 1e3:.6g} mV")
    else:
        print("RBL disturbance not measured: no read expects a known '1'")
    for line in holdoff_notes:
        print(line)
    print(describe(device, volts, low, high, time[index]))
    for read, bit, expected, reasons in errors[:ERRORS_SHOWN]:
        print(f"bit error: {read}, bit {bit} expects {expected}, {', '.join(reasons)}")
    if len(errors) > ERRORS_SHOWN:
        print(f"bit errors not listed: {len(errors) - ERRORS_SHOWN}")

    # the raw file is hundreds of MB a run
    if not args.keep:
        try:
            raw.unlink()
        except OSError as error:
            print(f"{raw} not deleted: {error.strerror or error}")


if __name__ == "__main__":
    main()
