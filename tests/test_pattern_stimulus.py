"""Pattern-bench stimulus and read checker, run under Icarus with the sequencer on the array model."""

import contextlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from test_rtl import INHERITED, MODEL, ROOT, SOURCES, BenchError, tool

CASES = Path(__file__).parent / "cases" / "pattern"
BENCH = CASES / "tb_pattern.v"
STIMULUS = ROOT / "benches" / "pattern_stimulus.v"
LOG = "checker.txt"
PREFIX = "checker: "

# the sequencer's defaults, and the longer refresh interval that the bench's top level sets
CYCLE_PS = 20_000
SEQUENCER_INTERVAL_PS = 300_000
TOP = (ROOT / "benches" / "pattern_top.v").read_text()
BENCH_INTERVAL_PS = int(re.search(r"REFRESH_INTERVAL_PS\s*=\s*(\d+)", TOP)[1])
HOLDOFF = int(re.search(r"HOLDOFF\s*=\s*(\d+)", TOP)[1])
START_HOLDOFF_PS = int(re.search(r"START_HOLDOFF_PS\s*=\s*(\d+)", TOP)[1])
QUIET = 8
STREAM = 10

INIT = [("W", row, 0x0000) for row in range(1, 15)]
COUNTED = [
    ("W", 0, 0x0000), ("W", 15, 0x0000), ("R", 0), ("R", 15), ("W", 0, 0xFFFF), ("W", 15, 0x0000),
    ("R", 0), ("R", 15), ("W", 15, 0xFFFF), ("W", 0, 0x0000), ("R", 15), ("R", 0), ("W", 0, 0x5555),
    ("I",), ("R", 0), ("W", 15, 0xAAAA), ("I",), ("R", 15), ("W", 0, 0xAAAA), ("W", 15, 0x5555),
    ("R", 0), ("R", 15), ("W", 0, 0xFFFF), ("W", 15, 0xFFFF), ("R", 15), ("R", 0), ("W", 0, 0x0000),
    ("W", 15, 0x0000), ("R", 15), ("R", 0), ("I",), ("I",),
]
STREAM_STEPS = [
    (11, 0xFFFF, 0), (12, 0x0000, 15), (13, 0xFFFF, 5), (14, 0x0000, 6), (11, 0x0000, 8),
    (12, 0xFFFF, 11), (13, 0x0000, 12), (14, 0xFFFF, 13), (11, 0xFFFF, 14), (12, 0x0000, 11),
]
# the init writes, the counted steps, then cases a to i
PLANNED = 0 + 14 + 2 + 2 + 2 + 1 + 1 + 2 + 2 + 2 + STREAM
WRITES = 14 + 14 + 2 + 1 + 1 + 1 + 0 + 1 + 2 + 2 + STREAM
STEPS = ["init", "counted", "a", "b", "c", "d", "e", "f", "g", "h", "i"]


# checker log

HEX = "[0-9a-f]{4}"
READ_LINE = re.compile(rf"read (\d+) cycle (\d+) row (\d+) (user|refresh) expect ({HEX}) mask ({HEX}) rdata ({HEX}|none)")
STEP_LINE = re.compile(r"step (init|counted|a|b|c|d|e|f|g|h|i) cycle (\d+)")
END_LINE = re.compile(r"end reads (\d+) user (\d+) refresh (\d+) issued (\d+) planned (\d+) writes (\d+) cycles (\d+)")
END_FIELDS = ("reads", "user", "refresh", "issued", "planned", "writes", "cycles")


class CheckerLogError(Exception):
    """A checker log that is cut short or holds a line we can't read."""


@dataclass(frozen=True)
class Read:
    index: int
    cycle: int
    row: int
    kind: str
    expect: int
    mask: int
    rdata: int | None
    step: str | None


@dataclass
class CheckerLog:
    reads: list
    steps: dict
    end: dict


def checker_lines(output):
    """The checker's lines of a run's output, without their prefix."""
    return "".join(line[len(PREFIX):] + "\n" for line in output.splitlines() if line.startswith(PREFIX))


def parse_checker(text):
    """Reads, step starts and end counts of the checker's lines, prefix removed. The log must end in
    its end line, number its reads from 0 without a gap and hold nothing else."""
    lines = text.splitlines()
    end = END_LINE.fullmatch(lines[-1]) if lines else None
    if not end:
        raise CheckerLogError("the log does not end in an end line")
    reads, steps = [], {}
    for number, line in enumerate(lines[:-1], 1):
        if match := READ_LINE.fullmatch(line):
            index, cycle, row = int(match[1]), int(match[2]), int(match[3])
            if index != len(reads):
                raise CheckerLogError(f"line {number}: read {index} after {len(reads)} reads")
            if row > 15:
                raise CheckerLogError(f"line {number}: row {row}")
            if (match[4] == "user") == (match[7] == "none"):
                raise CheckerLogError(f"line {number}: a {match[4]} read with rdata {match[7]}")
            rdata = None if match[7] == "none" else int(match[7], 16)
            step = list(steps)[-1] if steps else None
            reads.append(Read(index, cycle, row, match[4], int(match[5], 16), int(match[6], 16), rdata, step))
        elif match := STEP_LINE.fullmatch(line):
            if match[1] in steps:
                raise CheckerLogError(f"line {number}: step {match[1]} again")
            steps[match[1]] = int(match[2])
        else:
            raise CheckerLogError(f"line {number} can't be read: {line!r}")
    return CheckerLog(reads, steps, dict(zip(END_FIELDS, map(int, end.groups()))))


def mismatches(log):
    """User reads whose rdata differs from the expected word in a known bit."""
    return [read for read in log.reads
            if read.kind == "user" and (read.rdata ^ read.expect) & read.mask]


# testbench output

START_LINE = re.compile(r"start cycle (\d+) wen ([01]) waddr (\d+) wdata ([0-9a-f]{4}) w_ready ([01]) "
                        r"ren ([01]) raddr (\d+) r_ready ([01])")
RESET_LINE = re.compile(r"reset cycle (\d+) we ([01]) wwl ([0-9a-f]{4}) edge ([01]) low ([\d.]+)")
DONE_LINE = re.compile(r"done cycle (\d+) busy (\d+) at ([\d.]+) ns")
NEXT_LINE = re.compile(r"next read at ([\d.]+) ns")
ERRORS_LINE = re.compile(r"model errors (\d+)")
PROBLEM = re.compile(r"MODEL ERROR .*|phase error cycle \d+|watchdog after \d+ PCLK periods")


@dataclass
class Events:
    offers: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    resets: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    done: int | None = None
    busy: int | None = None
    done_ns: float | None = None
    next_read_ns: float | None = None
    model_errors: int | None = None


def parse_events(text):
    """Accepted requests, offers, resets and problems that the testbench printed. Its output must end
    in the model's error count."""
    events = Events()
    lines = text.splitlines()
    for line in lines:
        if match := START_LINE.fullmatch(line):
            cycle, wen, waddr, wdata, w_ready, ren, raddr, r_ready = (int(value, 16 if index == 3 else 10)
                                                                     for index, value in enumerate(match.groups()))
            events.offers.append((cycle, wen, waddr, ren, raddr))
            if wen and w_ready:
                events.writes.append((cycle, waddr, wdata))
            if ren and r_ready:
                events.reads.append((cycle, raddr))
        elif match := RESET_LINE.fullmatch(line):
            events.resets.append((int(match[1]), int(match[2]), int(match[3], 16), int(match[4]), float(match[5])))
        elif match := DONE_LINE.fullmatch(line):
            events.done, events.busy, events.done_ns = int(match[1]), int(match[2]), float(match[3])
        elif match := NEXT_LINE.fullmatch(line):
            events.next_read_ns = float(match[1])
        elif match := ERRORS_LINE.fullmatch(line):
            events.model_errors = int(match[1])
        elif PROBLEM.fullmatch(line):
            events.problems.append(line)
        elif not line.startswith(PREFIX):
            raise BenchError(f"unknown line from the testbench: {line!r}")
    if not lines or not ERRORS_LINE.fullmatch(lines[-1]):
        raise BenchError("the testbench output does not end in the model's error count")
    return events


# runs

def simulate_pattern(folder, model=MODEL, interval_ps=SEQUENCER_INTERVAL_PS):
    """Testbench events and the checker log of one run in folder."""
    program = folder / "pattern.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "tb", "-P", f"tb.REFRESH_INTERVAL_PS={interval_ps}",
               "-P", f"tb.HOLDOFF={HOLDOFF}", "-P", f"tb.START_HOLDOFF_PS={START_HOLDOFF_PS}", "-o", str(program),
               str(BENCH), str(STIMULUS), *map(str, SOURCES), str(model)]
    result = tool(command)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr}")
    warnings = [line for line in result.stderr.splitlines() if not INHERITED.search(line)]
    if warnings:
        raise BenchError("iverilog warned:\n" + "\n".join(warnings))

    # the checker prints its log among the testbench's lines; it is kept as a file for the tests
    with contextlib.chdir(folder):
        run = tool(["vvp", "-n", str(program)])
    if run.returncode != 0 or run.stderr:
        raise BenchError(f"vvp exited with {run.returncode}:\n{run.stderr}")
    events = parse_events(run.stdout)
    stuck = [line for line in events.problems if line.startswith("watchdog")]
    if stuck:
        raise BenchError(stuck[0])
    text = checker_lines(run.stdout)
    if not text:
        raise BenchError("the checker printed nothing")
    (folder / LOG).write_text(text)
    return events, parse_checker(text)


@pytest.fixture(scope="module", params=[SEQUENCER_INTERVAL_PS, BENCH_INTERVAL_PS],
                ids=["sequencer_interval", "bench_interval"])
def interval_ps(request):
    return request.param


@pytest.fixture(scope="module")
def folder(tmp_path_factory, interval_ps):
    return tmp_path_factory.mktemp(f"pattern_{interval_ps}")


@pytest.fixture(scope="module")
def run(folder, interval_ps):
    return simulate_pattern(folder, interval_ps=interval_ps)


@pytest.fixture(scope="module")
def log_text(run, folder):
    return (folder / LOG).read_text()


def section(log, events, name):
    """Log reads and testbench events of one step, from its start to the next step's."""
    names = list(log.steps)
    first = log.steps[name]
    last = log.steps[names[names.index(name) + 1]] if name != names[-1] else events.done + 1
    return (
        [read for read in log.reads if read.step == name],
        [write for write in events.writes if first <= write[0] < last],
        [read for read in events.reads if first <= read[0] < last],
    )


def user_reads(reads):
    return [read for read in reads if read.kind == "user"]


# whole run

def test_run_ends_with_end_line_and_done(run):
    events, log = run
    assert events.done is not None
    assert log.end["cycles"] == events.done + 1
    assert list(log.steps) == STEPS


def test_bench_transient_ends_between_done_and_next_read(run, interval_ps):
    events, _ = run
    text = (ROOT / "benches" / "pattern.sp").read_text()
    tstop = re.search(r"^\.csparam\s+tstop=([\d.]+)u\s*$", text, re.M)
    assert tstop, "no .csparam tstop in microseconds"
    if interval_ps == BENCH_INTERVAL_PS:
        assert events.done_ns < float(tstop[1]) * 1000 < events.next_read_ns


def test_no_model_error(run):
    events, _ = run
    assert events.problems == []
    assert events.model_errors == 0


def test_reads_add_up(run):
    _, log = run
    kinds = [read.kind for read in log.reads]
    assert log.end["reads"] == len(log.reads) == log.end["user"] + log.end["refresh"]
    assert (kinds.count("user"), kinds.count("refresh")) == (log.end["user"], log.end["refresh"])


def test_user_reads_issued_and_planned_agree(run):
    events, log = run
    assert log.end["user"] == log.end["issued"] == log.end["planned"] == PLANNED
    assert len(events.reads) == log.end["issued"]
    assert len(events.writes) == log.end["writes"] == WRITES


def test_post_script_reads_the_same_log(run, log_text, tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import pattern
    finally:
        sys.path.pop(0)
    _, log = run
    path = tmp_path / "run.log"
    path.write_text("".join(PREFIX + line + "\n" for line in log_text.splitlines()))
    reads = pattern.read_log(path)
    assert [(read.index, read.cycle, read.row, read.kind, read.expect, read.mask, read.rdata) for read in reads] == \
        [(read.index, read.cycle, read.row, read.kind, read.expect, read.mask, read.rdata) for read in log.reads]


def test_user_reads_return_expected_words(run):
    _, log = run
    assert mismatches(log) == []
    assert all(read.mask == 0xFFFF for read in user_reads(log.reads))


def test_reads_logged_in_cycle_order_at_accepted_cycles(run):
    events, log = run
    cycles = [read.cycle for read in log.reads]
    assert cycles == sorted(set(cycles))
    assert [(read.cycle, read.row) for read in user_reads(log.reads)] == events.reads


def test_program_runs_in_order(run):
    events, log = run
    init = [("W", row, data) for _, row, data in section(log, events, "init")[1]]
    assert init == INIT

    _, writes, reads = section(log, events, "counted")
    accepted = sorted([(cycle, ("W", row, data)) for cycle, row, data in writes]
                      + [(cycle, ("R", row)) for cycle, row in reads])
    assert [request for _, request in accepted] == [step for step in COUNTED if step[0] != "I"]


def test_every_corner_bit_read_at_both_levels_in_counted_steps(run):
    events, log = run
    reads = user_reads(section(log, events, "counted")[0])
    for row in (0, 15):
        for bit in (0, 15):
            levels = {read.rdata >> bit & 1 for read in reads if read.row == row and read.mask >> bit & 1}
            assert levels == {0, 1}, f"row {row} bit {bit}"


# design-review cases

def test_case_a_back_to_back_opposite_writes(run):
    events, log = run
    reads, writes, _ = section(log, events, "a")
    first = writes[0][0]
    assert writes == [(first, 5, 0xFFFF), (first + 1, 6, 0x0000)]
    assert [(read.row, read.expect) for read in user_reads(reads)] == [(5, 0xFFFF), (6, 0x0000)]


def test_case_b_read_offered_in_cycle_after_write(run):
    events, log = run
    reads, writes, accepted = section(log, events, "b")
    assert len(writes) == 1 and writes[0][1:] == (8, 0xAAAA)
    write = writes[0][0]
    read = accepted[0][0]
    assert accepted == [(read, 5), (read + 1, 8)]
    offers = [(cycle, ren, raddr) for cycle, _, _, ren, raddr in events.offers if write < cycle <= read]
    assert offers == [(cycle, 1, 5) for cycle in range(write + 1, read + 1)]
    assert [(read.row, read.expect) for read in user_reads(reads)] == [(5, 0xFFFF), (8, 0xAAAA)]


def test_case_c_refresh_read_right_after_all_one_write(run, interval_ps):
    events, log = run
    reads, writes, accepted = section(log, events, "c")
    assert len(writes) == 1 and writes[0][1:] == (9, 0xFFFF)
    write = writes[0][0]

    # no reset yet, so the sequencer's tick still counts from the first cycle 0
    assert all(reset[0] > write for reset in events.resets)
    assert (write + 1 + 2) % (interval_ps // CYCLE_PS) == 0, "the write runs in the cycle before a refresh falls due"

    # with G = 0 the refresh reads in the cycle after the write, and with G above 0 that cycle keeps WE high
    refresh = next(read for read in log.reads if read.kind == "refresh" and read.cycle > write)
    assert refresh.cycle == write + 1
    assert (refresh.expect, refresh.mask) == (0x0000, 0xFFFF), "the refreshed row holds a known 0000"
    between = [request for request in events.writes + events.reads if write < request[0] <= refresh.cycle]
    assert between == []
    assert [(read.row, read.expect) for read in user_reads(reads)] == [(refresh.row, refresh.expect), (9, 0xFFFF)]
    assert all(read.cycle > refresh.cycle for read in user_reads(reads))


def test_case_d_write_through(run):
    events, log = run
    reads, writes, accepted = section(log, events, "d")
    assert len(writes) == 1 and writes[0][1:] == (2, 0xFFFF)
    cycle = writes[0][0]
    assert accepted == [(cycle, 2)]
    before = [data for when, row, data in events.writes if row == 2 and when < cycle]
    assert before[-1] == 0x0000
    assert [(read.cycle, read.row, read.expect) for read in user_reads(reads)] == [(cycle, 2, 0xFFFF)]


def test_case_e_reset_during_write_back(run):
    events, log = run
    reads, writes, accepted = section(log, events, "e")
    assert writes == []
    assert len(events.resets) == 1
    cycle, we, wwl, edge, low = events.resets[0]
    assert log.steps["e"] <= cycle < log.steps["f"]
    assert we == 1 and wwl != 0 and wwl & (wwl - 1) == 0, "RST_N fell while WE and one WWL_EN bit were high"
    assert edge == 1, "RST_N fell on a falling edge in a discharge phase without a user write"
    assert low == pytest.approx(20.0)

    row = wwl.bit_length() - 1
    refresh = [read for read in log.reads if read.cycle == cycle - 1]
    assert [(read.kind, read.row) for read in refresh] == [("refresh", row)]
    own = [data for when, written, data in events.writes if written == row and when < cycle][-1]
    assert [(read.row, read.expect) for read in user_reads(reads)] == [(row, own)]
    assert all(read.cycle > cycle for read in user_reads(reads))


def test_case_f_read_during_write_of_another_row(run):
    events, log = run
    reads, writes, accepted = section(log, events, "f")
    assert len(writes) == 1 and writes[0][1:] == (10, 0xAAAA)
    cycle = writes[0][0]
    assert accepted[0] == (cycle, 9)
    assert [(read.cycle, read.row, read.expect) for read in user_reads(reads)][0] == (cycle, 9, 0xFFFF)
    assert [(read.row, read.expect) for read in user_reads(reads)][1:] == [(10, 0xAAAA)]


@pytest.mark.parametrize("name, old, new", [("g", 0xFFFF, 0x0000), ("h", 0x0000, 0xFFFF)])
def test_cases_g_and_h_read_after_write_and_after_idle(run, name, old, new):
    events, log = run
    reads, writes, accepted = section(log, events, name)
    assert [write[1:] for write in writes] == [(0, old), (15, new)]
    write = writes[1][0]
    first, second = user_reads(reads)
    assert (first.row, first.expect, second.row, second.expect) == (0, old, 0, old)
    assert first.cycle == write + 1, "the first read runs in the first sense phase after the write"

    # the second read follows QUIET cycles without a write, user or refresh
    refreshes = [read.cycle for read in log.reads if read.kind == "refresh"]
    busy = [cycle for cycle, _, _ in events.writes] + [cycle + 1 for cycle in refreshes]
    assert second.cycle - first.cycle >= QUIET
    assert [cycle for cycle in busy if second.cycle - QUIET <= cycle < second.cycle] == []


def test_case_i_read_in_every_cycle_of_write_stream(run):
    events, log = run
    reads, writes, accepted = section(log, events, "i")
    first = writes[0][0]
    assert [(cycle - first, row, data) for cycle, row, data in writes] == \
        [(step, row, data) for step, (row, data, _) in enumerate(STREAM_STEPS)]
    assert [(cycle - first, row) for cycle, row in accepted] == \
        [(step, row) for step, (_, _, row) in enumerate(STREAM_STEPS)]
    assert [read.kind for read in log.reads if first <= read.cycle < first + STREAM] == ["user"] * STREAM

    # the rows written the cycle before return their new data
    assert [(read.row, read.expect) for read in user_reads(reads)][5:] == \
        [(11, 0x0000), (12, 0xFFFF), (13, 0x0000), (14, 0xFFFF), (11, 0xFFFF)]


# planted bug and broken logs

def test_flipped_stored_bit_gives_mismatch(tmp_path):
    model = tmp_path / MODEL.name
    shutil.copy(MODEL, model)
    subprocess.run(["patch", "--batch", "--quiet", str(model), "-i", str(ROOT / "tests" / "faults" / "model_bit_flip.patch")],
                   check=True)
    assert model.read_text() != MODEL.read_text()
    events, log = simulate_pattern(tmp_path, model)
    found = mismatches(log)
    assert found
    assert all(read.row == 0 and read.rdata ^ read.expect == 0x0001 for read in found)


def test_cut_log_fails(log_text):
    lines = log_text.splitlines()
    with pytest.raises(CheckerLogError, match="does not end in an end line"):
        parse_checker("\n".join(lines[:-1]) + "\n")


@pytest.mark.parametrize("old, new", [("rdata ", "rdata 0x"), (" mask ", " mask  "), ("row ", "row -")],
                         ids=["rdata_prefix", "double_space", "negative_row"])
def test_garbled_line_fails(log_text, old, new):
    lines = log_text.splitlines()
    target = next(index for index, line in enumerate(lines) if line.startswith("read ") and " user " in line)
    lines[target] = lines[target].replace(old, new, 1)
    with pytest.raises(CheckerLogError, match=f"line {target + 1} can't be read"):
        parse_checker("\n".join(lines))


GOOD = """step init cycle 1
read 0 cycle 21 row 0 refresh expect 0000 mask 0000 rdata none
read 1 cycle 55 row 15 user expect 0000 mask ffff rdata 0001
end reads 2 user 1 refresh 1 issued 1 planned 1 writes 15 cycles 60
"""


def test_parse_small_log():
    log = parse_checker(GOOD)
    assert log.steps == {"init": 1}
    assert log.reads[1] == Read(1, 55, 15, "user", 0x0000, 0xFFFF, 0x0001, "init")
    assert log.end["cycles"] == 60
    assert mismatches(log) == [log.reads[1]]


@pytest.mark.parametrize("log, message", [
    ("", "does not end in an end line"),
    (GOOD + "read 2 cycle 61 row 0 refresh expect 0000 mask ffff rdata none\n", "does not end in an end line"),
    (GOOD.replace("read 1 ", "read 2 "), "read 2 after 1 reads"),
    (GOOD.replace("row 15", "row 16"), "row 16"),
    (GOOD.replace("rdata 0001", "rdata none"), "a user read with rdata none"),
    (GOOD.replace("mask 0000 rdata none", "mask 0000 rdata 0000"), "a refresh read with rdata 0000"),
    (GOOD.replace("step init", "step z"), "can't be read"),
    ("step init cycle 1\n" + GOOD, "step init again"),
    (GOOD.replace("expect 0000 mask ffff", "expect 00FF mask ffff"), "can't be read"),
    (GOOD.replace(" cycles 60", ""), "does not end in an end line"),
], ids=["empty", "line_after_end", "gap", "row_past_15", "user_without_rdata", "refresh_with_rdata",
        "unknown_step", "repeated_step", "upper_case_hex", "short_end"])
def test_parse_bad_log_fails(log, message):
    with pytest.raises(CheckerLogError, match=message):
        parse_checker(log)


def test_mismatch_outside_mask_is_ignored():
    log = parse_checker(GOOD.replace("mask ffff rdata 0001", "mask fffe rdata 0001"))
    assert mismatches(log) == []


def test_events_without_error_count_fail():
    with pytest.raises(BenchError, match="does not end in the model's error count"):
        parse_events("done cycle 10 busy 3 at 250.000 ns\n")


def test_events_unknown_line_fails():
    with pytest.raises(BenchError, match="unknown line"):
        parse_events("VCD info: dumpfile opened\nmodel errors 0\n")


def test_silent_checker_fails(tmp_path, monkeypatch):
    fake_tools(monkeypatch, FakeRun(), FakeRun(stdout="done cycle 10 busy 3 at 250.000 ns\nmodel errors 0\n"))
    with pytest.raises(BenchError, match="the checker printed nothing"):
        simulate_pattern(tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not installed"):
        simulate_pattern(tmp_path)


class FakeRun:
    def __init__(self, stdout="", stderr="", returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, stderr, returncode


def fake_tools(monkeypatch, compile_run, simulation):
    runs = iter([compile_run, simulation])
    monkeypatch.setattr(sys.modules[__name__], "tool", lambda command: next(runs))


def test_compile_warning_fails(tmp_path, monkeypatch):
    fake_tools(monkeypatch, FakeRun(stderr="tb_pattern.v:9: warning: implicit definition of wire 'X'.\n"), FakeRun())
    with pytest.raises(BenchError, match="iverilog warned"):
        simulate_pattern(tmp_path)


def test_watchdog_fails(tmp_path, monkeypatch):
    fake_tools(monkeypatch, FakeRun(), FakeRun("watchdog after 4000 PCLK periods\nmodel errors 0\n"))
    with pytest.raises(BenchError, match="watchdog after 4000 PCLK periods"):
        simulate_pattern(tmp_path)


def test_simulator_error_fails(tmp_path, monkeypatch):
    fake_tools(monkeypatch, FakeRun(), FakeRun("model errors 0\n", "ERROR: bad\n", 1))
    with pytest.raises(BenchError, match="vvp exited with 1"):
        simulate_pattern(tmp_path)
