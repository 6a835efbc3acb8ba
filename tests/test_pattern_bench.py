import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_pattern_deck import post_script as pattern_module

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pattern_post"
FIGURE = re.compile(r"(\w+) = (\S+)")

# In reads.sp, read 0 (row 0) rises RWL_EN at 11.05 ns and captures at 15 ns, read 1 (row 15) rises
# at 31.05 ns and captures at 35 ns. Both expect 0x0002 with mask 0x0003. In run_log.txt, which each
# case saves as run.log, the checker's lines are lines 9 to 14.
ENABLE_NS = (11.05, 31.05)
EXTRA_PULSE = "pwl(0 0 21n 0 21.1n {vdd} 25.1n {vdd} 25.2n 0)"
READ_B = "vrwl_en15 rwl_en15 0 pwl(0 0 31n 0 31.1n {vdd} 35.1n {vdd} 35.2n 0)"


def deck(text=None, **values):
    """The deck with the given .param values, each of which must be there exactly once."""
    text = text if text is not None else (CASES / "reads.sp").read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert count == 1, name
    return text


def edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def log(*edits):
    text = (CASES / "run_log.txt").read_text()
    for old, new in edits:
        text = edit(text, old, new)
    return text


def write_log(folder, checker):
    path = folder / "run.log"
    path.write_bytes(checker if isinstance(checker, bytes) else checker.encode())


def simulate(folder, text=None, checker=None):
    """The deck saved as run.sp and run through ngspice, which writes pattern.raw, with the run log."""
    (folder / "run.sp").write_text(text if text is not None else deck())
    write_log(folder, checker if checker is not None else log())
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    assert (folder / "pattern.raw").is_file()
    return folder


def post(folder, *arguments, vdd="1.2", environment=True):
    """The script run the way the sign-off tool runs a post command."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if environment:
        env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, "benches/pattern.py", "pattern.raw", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def judged(result):
    """The figures in order and the plain lines after them."""
    assert result.returncode == 0, result.stderr
    figures, notes = {}, []
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        if match and not notes:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert " = " not in line, line
            notes.append(line)
    return figures, notes


def note(notes, start):
    found = [line for line in notes if line.startswith(start)]
    assert len(found) == 1, notes
    return found[0]


def errors(notes):
    return [line for line in notes if line.startswith("bit error: ")]


def assert_fails(result, message):
    assert result.returncode != 0
    assert not any(FIGURE.fullmatch(line) for line in result.stdout.splitlines()), result.stdout
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert re.search(message, lines[0]), lines[0]


# figures

def test_zero_errors(tmp_path):
    # the user read's rdata differs from the word on bit 15, which the mask leaves out
    figures, notes = judged(post(simulate(tmp_path)))
    assert list(figures) == ["bit_errors", "access_ns", "stress_v", "rbl_disturbance_mv"]
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(34 - ENABLE_NS[1], abs=1e-6)
    assert figures["stress_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["rbl_disturbance_mv"] == pytest.approx(200, abs=1e-3)
    assert note(notes, "reads judged") == "reads judged: 2 (1 user, 1 refresh), 4 known bits, VDD 1.2 V, corner tt"
    assert note(notes, "slowest") == ("slowest read of '0': read 1 cycle 1 row 15 refresh, bit 0, "
                                      "2.95 ns from RWL_EN15 rising at 31.05 ns")
    assert note(notes, "highest") == "highest RBL on a read of '1': read 0 cycle 0 row 0 user, xdut.rbl1 at 200 mV"
    assert note(notes, "stress device") == "stress device: xs sg13_lv_nmos, g (sb) to d (sa), 1.4 V at 20 ns"
    assert errors(notes) == []
    assert not (tmp_path / "pattern.raw").exists()


def test_one_error(tmp_path):
    figures, notes = judged(post(simulate(tmp_path, deck(high_b=0.5))))
    assert figures["bit_errors"] == 1
    assert errors(notes) == ["bit error: read 1 cycle 1 row 15 refresh, bit 1 expects 1, DOUT 0.6 V at 35 ns"]


@pytest.mark.parametrize("high, count", [(0.69, 1), (0.71, 0)])
def test_one_level(tmp_path, high, count):
    figures, notes = judged(post(simulate(tmp_path, deck(high_a=high))))
    assert figures["bit_errors"] == count
    expected = ["bit error: read 0 cycle 0 row 0 user", " bit 1 expects 1"]
    assert [line.split(",")[:2] for line in errors(notes)] == [expected] * count


@pytest.mark.parametrize("low, count", [(0.29, 0), (0.31, 1)])
def test_zero_level(tmp_path, low, count):
    figures, notes = judged(post(simulate(tmp_path, deck(low_a=low))))
    assert figures["bit_errors"] == count
    expected = ["bit error: read 0 cycle 0 row 0 user", " bit 0 expects 0"]
    assert [line.split(",")[:2] for line in errors(notes)] == [expected] * count
    assert figures["access_ns"] == pytest.approx(34 - ENABLE_NS[1], abs=1e-6)


def test_fall_just_before_capture(tmp_path):
    figures, notes = judged(post(simulate(tmp_path, deck(fall_a="14.95n", fall_b="33n"))))
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(14.95 - ENABLE_NS[0], abs=1e-6)
    assert note(notes, "slowest").startswith("slowest read of '0': read 0 cycle 0 row 0 user, bit 0, 3.9 ns")


def test_fall_just_after_capture(tmp_path):
    # DOUT falls before RWL_EN does, but after the PCLK edge that captured it
    figures, notes = judged(post(simulate(tmp_path, deck(fall_a="15.05n", fall_b="33n"))))
    assert figures["bit_errors"] == 1
    assert errors(notes) == ["bit error: read 0 cycle 0 row 0 user, bit 0 expects 0, DOUT 1.2 V at 15 ns, "
                             "DOUT never falls through VDD/2 before the capture"]
    assert figures["access_ns"] == pytest.approx(33 - ENABLE_NS[1], abs=1e-6)
    assert note(notes, "slowest").startswith("slowest read of '0': read 1 ")


def test_no_read_of_zero_falls(tmp_path):
    figures, notes = judged(post(simulate(tmp_path, deck(fall_a="15.05n", fall_b="35.05n"))))
    assert list(figures) == ["bit_errors", "stress_v", "rbl_disturbance_mv"]
    assert figures["bit_errors"] == 2
    assert note(notes, "access not measured") == ("access not measured: no read of '0' took DOUT through VDD/2 "
                                                  "before its capture")


def test_zero_already_low_at_enable(tmp_path):
    # DOUT is at the '0' level when RWL_EN rises, so nothing times this read
    figures, notes = judged(post(simulate(tmp_path, deck(fall_a="10n"))))
    assert figures["bit_errors"] == 1
    assert errors(notes) == ["bit error: read 0 cycle 0 row 0 user, bit 0 expects 0, "
                             "DOUT never falls through VDD/2 before the capture"]
    assert figures["access_ns"] == pytest.approx(34 - ENABLE_NS[1], abs=1e-6)


@pytest.mark.parametrize("fall_a, fall_b, slowest", [
    ("14n", "33n", "read 0 cycle 0 row 0 user, bit 0, 2.95 ns"),
    ("13n", "34n", "read 1 cycle 1 row 15 refresh, bit 0, 2.95 ns"),
])
def test_slowest_in_either_order(tmp_path, fall_a, fall_b, slowest):
    figures, notes = judged(post(simulate(tmp_path, deck(fall_a=fall_a, fall_b=fall_b))))
    assert figures["access_ns"] == pytest.approx(2.95, abs=1e-6)
    assert note(notes, "slowest").startswith(f"slowest read of '0': {slowest}")


@pytest.mark.parametrize("peak_a, peak_b, highest", [
    (0.3, 0.25, "read 0 cycle 0 row 0 user"),
    (0.25, 0.3, "read 1 cycle 1 row 15 refresh"),
])
def test_highest_bitline_in_either_order(tmp_path, peak_a, peak_b, highest):
    figures, notes = judged(post(simulate(tmp_path, deck(peak_a=peak_a, peak_b=peak_b))))
    assert figures["rbl_disturbance_mv"] == pytest.approx(300, abs=1e-3)
    assert note(notes, "highest") == f"highest RBL on a read of '1': {highest}, xdut.rbl1 at 300 mV"


def test_rdata_mismatch_alone(tmp_path):
    figures, notes = judged(post(simulate(tmp_path, checker=log(("rdata 8002", "rdata 8003")))))
    assert figures["bit_errors"] == 1
    assert errors(notes) == ["bit error: read 0 cycle 0 row 0 user, bit 0 expects 0, rdata 1"]


def test_pulse_on_wrong_row(tmp_path):
    figures, notes = judged(post(simulate(tmp_path, checker=log(("cycle 1 row 15", "cycle 1 row 14")))))
    assert figures["bit_errors"] == 2
    assert errors(notes) == [f"bit error: read 1 cycle 1 row 14 refresh, bit {bit} expects {bit}, RWL_EN15 pulsed"
                             for bit in (0, 1)]


def test_two_reads_on_one_row(tmp_path):
    # each read captures before its own RWL_EN fall, not the first one of the row
    text = edit(deck(), READ_B, "vrwl_en15 rwl_en15 0 0")
    text = edit(text, "{vdd} 15.1n {vdd} 15.2n 0)", "{vdd} 15.1n {vdd} 15.2n 0 31n 0 31.1n {vdd} 35.1n {vdd} 35.2n 0)")
    figures, notes = judged(post(simulate(tmp_path, text, log(("cycle 1 row 15", "cycle 1 row 0")))))
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(34 - ENABLE_NS[1], abs=1e-6)
    assert note(notes, "slowest") == ("slowest read of '0': read 1 cycle 1 row 0 refresh, bit 0, "
                                      "2.95 ns from RWL_EN0 rising at 31.05 ns")


def test_error_list_capped(tmp_path):
    text = edit(deck(), "vrwl_en7 rwl_en7 0 0", "vrwl_en7 rwl_en7 0 " + EXTRA_PULSE)
    checker = "".join(f"checker: read {index} cycle {index} row 3 refresh expect 0002 mask ffff rdata none\n"
                      for index in range(3))
    checker += "checker: end reads 3 user 0 refresh 3 issued 0 planned 0 writes 0 cycles 3\n"
    figures, notes = judged(post(simulate(tmp_path, text, checker)))
    assert figures["bit_errors"] == 48
    assert len(errors(notes)) == 32
    assert errors(notes)[-1].startswith("bit error: read 1 cycle 1 row 3 refresh, bit 15 expects 0, RWL_EN7 pulsed")
    assert note(notes, "bit errors not listed") == "bit errors not listed: 16"


def test_deck_at_lower_supply(tmp_path):
    figures, notes = judged(post(simulate(tmp_path, deck(vdd=0.9)), vdd="0.9"))
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(34 - ENABLE_NS[1], abs=1e-6)
    assert figures["rbl_disturbance_mv"] == pytest.approx(200, abs=1e-3)


@pytest.mark.parametrize("vdd, error", [
    ("1.2", "bit error: read 0 cycle 0 row 0 user, bit 1 expects 1, DOUT 0.816 V at 15 ns"),
    ("0.9", "bit error: read 0 cycle 0 row 0 user, bit 0 expects 0, DOUT 0.3 V at 15.0125 ns"),
])
def test_thresholds_follow_supply(tmp_path, vdd, error):
    # '1' at 0.816 V and '0' at 0.3 V: under 0.7 VDD at 1.2 V, over 0.3 VDD at 0.9 V. The 1.2 V
    # RWL_EN ramp crosses 0.45 V later than 0.6 V, which moves the capture too.
    simulate(tmp_path, deck(high_a=0.68, low_a=0.25))
    figures, notes = judged(post(tmp_path, "--vdd", vdd, vdd="1.5"))
    assert figures["bit_errors"] == 1
    assert errors(notes) == [error]
    assert note(notes, "reads judged").endswith(f"VDD {vdd} V, corner tt")


def test_all_bitlines_missing(tmp_path):
    text = deck()
    for bit in range(16):
        text = re.sub(rf"^vrbl{bit} .*\n(\+.*\n)*", "", text, flags=re.M)
    assert "rbl" not in text.split(".subckt block")[1].split(".ends")[0]
    figures, notes = judged(post(simulate(tmp_path, text)))
    assert list(figures) == ["bit_errors", "access_ns", "stress_v"]
    assert figures["bit_errors"] == 0
    assert note(notes, "RBL disturbance not measured").startswith(
        "RBL disturbance not measured: the raw file holds no xdut.rbl node")


def test_keep_option(tmp_path):
    judged(post(simulate(tmp_path), "--keep"))
    assert (tmp_path / "pattern.raw").is_file()


def test_folder_and_supply_options(tmp_path):
    simulate(tmp_path)
    figures, _ = judged(post(tmp_path, "--dir", str(tmp_path), "--vdd", "1.2", environment=False))
    assert figures["bit_errors"] == 0


# run log

def same_as_clean(folder, checker):
    """The script's output on the given run log, after checking it against the clean log's."""
    simulate(folder)
    clean = post(folder, "--keep")
    judged(clean)
    write_log(folder, checker)
    result = post(folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout == clean.stdout
    return result


def test_progress_text_before_prefix(tmp_path):
    # ngspice redraws its progress line in place, and the checker's lines land in the middle
    checker = log(
        ("checker: step reset released\n", " Reference value :  0.00000e+00\rchecker: step reset released\n"),
        ("checker: read 0", " Reference value :  1.44995e-06\r Reference value :  1.45990e-06checker: read 0"),
        ("rdata none\n", "rdata none\r Reference value :  2.10000e-06\r"),
        ("cycles 2\n", "cycles 2\r\n"))
    same_as_clean(tmp_path, checker)


def test_lines_not_from_checker(tmp_path):
    checker = log(
        ("\nDoing analysis", "\nbit_errors = 3\naccess_ns = 0.5\nd_cosim: checker model loaded\nDoing analysis"),
        ("checker: step refresh row 15\n", "checker: step refresh row 15\nrwl_en15 = 1.2\n"),
        ("No. of Data Rows : 4012\n", "No. of Data Rows : 4012\nbit_errors = 3\n"))
    same_as_clean(tmp_path, checker.encode().replace(b"model loaded", b"model loaded \xb5s"))


# failures

def test_missing_log(tmp_path):
    simulate(tmp_path)
    (tmp_path / "run.log").unlink()
    assert_fails(post(tmp_path), r"run\.log: cannot read")


@pytest.mark.parametrize("checker", [
    "".join(line + "\n" for line in (CASES / "run_log.txt").read_text().splitlines() if "checker: " not in line),
    "",
])
def test_log_without_checker_lines(tmp_path, checker):
    assert_fails(post(simulate(tmp_path, checker=checker)), r"run\.log: no checker line$")


@pytest.mark.parametrize("edits, message", [
    ((("mask 0003 rdata 8002", "mask 003 rdata 8002"),), r"run\.log:11: not a checker line"),
    ((("expect 0002 mask 0003 rdata 8002", "expect 000A mask 0003 rdata 8002"),), r":11: not a checker line"),
    ((("read 1 cycle", "read 2 cycle"),), r":13: read 2 where read 1 was due"),
    ((("read 1 cycle", "read 0 cycle"),), r":13: read 0 where read 1 was due"),
    ((("checker: end reads 2 user 1 refresh 1 issued 1 planned 1 writes 2 cycles 2\n", ""),), r"no end line"),
    ((("checker: end", "end"),), r"no end line"),
    ((("user 1 refresh 1 issued 1 planned 1", "user 1 refresh 1 issued 2 planned 2"),),
     r"the checker saw 1 user reads, the stimulus issued 2"),
    ((("issued 1 planned 1", "issued 1 planned 2"),), r"issued 1 user reads of 2 planned"),
    ((("end reads 2", "end reads 3"),), r"3 reads in all, not 1 user plus 1 refresh"),
    ((("rdata 8002", "rdata none"),), r":11: user read with rdata none"),
    ((("refresh expect 0002 mask 0003 rdata none", "refresh expect 0002 mask 0003 rdata 0002"),),
     r":13: refresh read with rdata 0002"),
    ((("cycle 1 row 15", "cycle 1 row 16"),), r":13: row 16 outside the array"),
    ((("cycles 2\n", "cycles 2\nchecker: step after the end\n"),), r":15: line after the end line"),
    ((("checker: step refresh row 15\n", "checker: \n"),), r":12: not a checker line"),
])
def test_garbled_log(tmp_path, edits, message):
    assert_fails(post(simulate(tmp_path, checker=log(*edits))), message)


@pytest.mark.parametrize("edits, message", [
    ((("row 0 user expect", "row 0 us\n Reference value :  1.44995e-06\rer expect"),),
     r"run\.log:11: not a checker line: 'read 0 cycle 0 row 0 us'"),
    # a cut in the prefix hides read 0, which the next read's index shows
    ((("checker: read 0", "chec\n Reference value :  1.44995e-06\rker: read 0"),),
     r"run\.log:14: read 1 where read 0 was due"),
])
def test_cut_checker_line(tmp_path, edits, message):
    assert_fails(post(simulate(tmp_path, checker=log(*edits))), message)


def test_log_without_reads(tmp_path):
    checker = ("checker: step reset released\n"
               "checker: end reads 0 user 0 refresh 0 issued 0 planned 0 writes 0 cycles 0\n")
    text = deck()
    for row in (0, 15):
        text = re.sub(rf"^vrwl_en{row} .*$", f"vrwl_en{row} rwl_en{row} 0 0", text, flags=re.M)
    assert_fails(post(simulate(tmp_path, text, checker)), r"no read to judge")


def test_pulse_count_below_reads(tmp_path):
    text = edit(deck(), READ_B, "vrwl_en15 rwl_en15 0 0")
    assert_fails(post(simulate(tmp_path, text)), r"1 RWL_EN pulses in the raw file, 2 reads in the log")


def test_pulse_count_above_reads(tmp_path):
    text = edit(deck(), "vrwl_en7 rwl_en7 0 0", "vrwl_en7 rwl_en7 0 " + EXTRA_PULSE)
    assert_fails(post(simulate(tmp_path, text)), r"3 RWL_EN pulses in the raw file, 2 reads in the log")


@pytest.mark.parametrize("stop", ["35n", "35.14n"])
def test_enable_never_falls(tmp_path, stop):
    # read B's RWL_EN passes VDD/2 on its way down at 35.15 ns
    text = edit(deck(), "tran 10p 40n", f"tran 10p {stop}")
    assert_fails(post(simulate(tmp_path, text)),
                 rf"read 1 cycle 1 row 15 refresh: RWL_EN15 rises at 31.05 ns and never falls, "
                 rf"the run ends at {stop[:-1]} ns$")


def test_enable_falls_just_before_end(tmp_path):
    text = edit(deck(), "tran 10p 40n", "tran 10p 35.16n")
    figures, _ = judged(post(simulate(tmp_path, text)))
    assert figures["bit_errors"] == 0


@pytest.mark.parametrize("fall, count", [("31.1n 31.2n", None), ("31.2n 31.3n", 1)])
def test_pulse_against_capture_lead(tmp_path, fall, count):
    # RWL_EN high for 0.1 ns leaves its capture before its rise, 0.2 ns puts it 0.05 ns after
    start, stop = fall.split()
    text = edit(deck(), READ_B, f"vrwl_en15 rwl_en15 0 pwl(0 0 31n 0 31.1n {{vdd}} {start} {{vdd}} {stop} 0)")
    result = post(simulate(tmp_path, text))
    if count is None:
        assert_fails(result, r"read 1 cycle 1 row 15 refresh: RWL_EN15 rising at 31.05 ns is high for 0.1 ns, "
                             r"not longer than the capture lead$")
    else:
        figures, notes = judged(result)
        assert figures["bit_errors"] == count
        assert errors(notes) == ["bit error: read 1 cycle 1 row 15 refresh, bit 0 expects 0, DOUT 1.2 V at 31.1 ns, "
                                 "DOUT never falls through VDD/2 before the capture"]


def test_missing_raw(tmp_path):
    (tmp_path / "run.sp").write_text(deck())
    write_log(tmp_path, log())
    assert_fails(post(tmp_path), r"pattern\.raw: raw file is missing")


def test_garbled_raw(tmp_path):
    simulate(tmp_path)
    (tmp_path / "pattern.raw").write_bytes(b"junk\x00\x01\x02")
    assert_fails(post(tmp_path), r"pattern\.raw: ")


@pytest.mark.parametrize("line, node", [
    ("vrwl_en7 rwl_en7 0 0", "rwl_en7"),
    ("vdout9 dout9 0 {vdd/2}", "dout9"),
])
def test_missing_top_node(tmp_path, line, node):
    text = edit(deck(), line + "\n", "")
    assert_fails(post(simulate(tmp_path, text)), rf"the raw file holds no voltage of {node}$")
    assert (tmp_path / "pattern.raw").is_file()


def test_one_bitline_missing(tmp_path):
    text = edit(deck(), "vrbl9 rbl9 0 0\n", "")
    assert_fails(post(simulate(tmp_path, text)), r"holds some read bitlines but not xdut\.rbl9$")


def test_missing_deck(tmp_path):
    simulate(tmp_path)
    (tmp_path / "run.sp").unlink()
    assert_fails(post(tmp_path), r"run\.sp: cannot read")


@pytest.mark.parametrize("vdd, message", [
    ("", r"no supply"),
    ("1.2V", r"supply '1\.2V' is not a voltage"),
    ("-0.9", r"supply '-0\.9' is not a voltage"),
    ("nan", r"supply 'nan' is not a voltage"),
])
def test_bad_supply(tmp_path, vdd, message):
    assert_fails(post(simulate(tmp_path), vdd=vdd), message)


def test_no_folder(tmp_path):
    assert_fails(post(tmp_path, environment=False), r"no run folder")


# hold-off cases

def case(step, expect, rows=(0, 0), mask=0xFFFF, start=0):
    pattern = pattern_module()
    return [pattern.Read(start + index, 10 + index, row, "user", expect, mask, expect, step)
            for index, row in enumerate(rows)]


def test_holdoff_figures_of_both_cases():
    pattern = pattern_module()
    zeros_case = case("g", 0xFFFF)
    ones_case = case("h", 0x0000, start=2)
    ones = [(0.030, zeros_case[0], 3), (0.045, zeros_case[0], 7), (0.020, zeros_case[1], 3), (0.012, zeros_case[1], 7)]
    zeros = [(2.1e-9, ones_case[0], 0, 0, 0.0), (1.9e-9, ones_case[0], 1, 0, 0.0),
             (1.7e-9, ones_case[1], 0, 0, 0.0), (1.8e-9, ones_case[1], 1, 0, 0.0)]
    figures, notes = pattern.holdoff_figures(zeros_case + ones_case, zeros, ones, [])
    assert figures == pytest.approx({"rbl_after_write_mv": 45.0, "rbl_after_idle_mv": 20.0,
                                     "access_after_write_ns": 2.1, "access_after_idle_ns": 1.8})
    assert notes == []


@pytest.mark.parametrize("first, second", [(0.010, 0.050), (0.050, 0.010)], ids=["idle_higher", "write_higher"])
def test_holdoff_figures_keep_each_read_apart_in_either_order(first, second):
    pattern = pattern_module()
    reads = case("g", 0xFFFF)
    figures, _ = pattern.holdoff_figures(reads, [], [(first, reads[0], 0), (second, reads[1], 0)], [])
    assert figures == pytest.approx({"rbl_after_write_mv": first * 1e3, "rbl_after_idle_mv": second * 1e3})


def test_holdoff_figures_without_cases_are_noted():
    pattern = pattern_module()
    figures, notes = pattern.holdoff_figures(case("f", 0xFFFF), [], [], [])
    assert figures == {}
    assert notes == ["RBL after a write not measured: the log has no step g",
                     "access after a write not measured: the log has no step h"]


def test_holdoff_figures_without_bitlines_are_noted():
    pattern = pattern_module()
    reads = case("g", 0xFFFF)
    figures, notes = pattern.holdoff_figures(reads, [], [(0.01, reads[0], 0)], ["xdut.rbl0"])
    assert figures == {}
    assert "RBL after a write not measured: the raw file holds no xdut.rbl node" in notes


def test_holdoff_read_of_zero_that_never_trips_is_noted():
    pattern = pattern_module()
    reads = case("h", 0x0000)
    figures, notes = pattern.holdoff_figures(reads, [(1.5e-9, reads[1], 0, 0, 0.0)], [], [])
    assert figures == pytest.approx({"access_after_idle_ns": 1.5})
    assert "access_after_write_ns not measured: no bit of read 0 cycle 10 row 0 user took DOUT through VDD/2" in notes


@pytest.mark.parametrize("reads", [
    case("g", 0xFFFF, rows=(0,)),
    case("g", 0xFFFF, rows=(0, 0, 0)),
    case("g", 0xFFFF, rows=(0, 15)),
    case("g", 0xFFFE),
    case("g", 0xFFFF, mask=0x00FF),
], ids=["one_read", "three_reads", "other_row", "other_word", "partial_mask"])
def test_holdoff_case_of_another_shape_fails(reads):
    pattern = pattern_module()
    with pytest.raises(pattern.PatternError, match="step g holds"):
        pattern.holdoff_figures(reads, [], [], [])


def test_log_reads_carry_their_step(tmp_path):
    pattern = pattern_module()
    text = log(("checker: step write row 0 data 0002, row 15 data 0002\n", "checker: step g cycle 0\n"))
    path = tmp_path / "run.log"
    path.write_text(text)
    reads = pattern.read_log(path)
    assert [read.step for read in reads] == ["g", None]
