import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = Path(__file__).parent / "cases" / "rtl"
SOURCES = [ROOT / "rtl" / f"{name}.v" for name in ("gc_write_decoder", "gc_read_decoder", "gc_sequencer")]
MODEL = BENCHES / "gc_array_model.v"

# a guard against a hang, never a limit on the work
TIMEOUT = 300

# The RTL takes its time unit from the bench, which Icarus reports in two lines per module
INHERITED = re.compile(r": warning: timescale for \w+ inherited from another file\.$"
                       r"|: \.\.\.: The inherited timescale is here\.$")
DONE = re.compile(r"DONE (\d+) passed (\d+) failed")

QUIET = {"INTERVAL_PS": 10_000_000}
SHORT = {"INTERVAL_PS": 100_000, "START_HOLDOFF_PS": 40_000}
MIXES = {
    "defaults": {},
    "short_holdoff_2": {**SHORT, "HOLDOFF": 2},
    "short_holdoff_0": {**SHORT, "HOLDOFF": 0},
}


class BenchError(Exception):
    """A bench that can't be built or run, or whose log can't be read."""


def tool(command):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, check=False)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {TIMEOUT} s") from error


def build(bench, folder, defines=None):
    program = folder / "bench.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "tb", "-I", str(BENCHES), "-o", str(program)]
    command += [f"-D{name}={value}" for name, value in (defines or {}).items()]
    command += [str(bench), *map(str, SOURCES), str(MODEL)]
    return tool(command), program


def parse(log, model_errors=0):
    """The FAIL lines of a bench log, and its MODEL ERROR lines unless there are exactly as many as
    expected. A log must end in a DONE line whose counts match its PASS and FAIL lines."""
    lines = log.splitlines()
    passes = [line for line in lines if line.startswith("PASS ")]
    failures = [line for line in lines if line.startswith("FAIL ")]
    errors = [line for line in lines if line.startswith("MODEL ERROR ")]
    match = DONE.fullmatch(lines[-1]) if lines else None
    if not match:
        raise BenchError("the log does not end in a DONE line")
    unknown = [line for line in lines[:-1] if line not in passes + failures + errors]
    if unknown:
        raise BenchError(f"unknown lines in the log: {unknown[:3]}")
    if not passes + failures:
        raise BenchError("the log holds no check")
    if (int(match[1]), int(match[2])) != (len(passes), len(failures)):
        raise BenchError(f"'{lines[-1]}' after {len(passes)} PASS and {len(failures)} FAIL lines")
    if len(errors) == model_errors:
        return failures
    return failures + (errors or [f"{model_errors} MODEL ERROR lines expected, none seen"])


def simulate(bench, folder, defines=None, model_errors=0):
    """Problems found by one bench: its FAIL lines and any MODEL ERROR lines it was not meant to
    give."""
    result, program = build(bench, folder, defines)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {bench.name}:\n{result.stderr}")
    warnings = [line for line in result.stderr.splitlines() if not INHERITED.search(line)]
    if warnings:
        raise BenchError(f"iverilog warned on {bench.name}:\n" + "\n".join(warnings))
    run = tool(["vvp", "-n", str(program)])
    if run.returncode != 0 or run.stderr:
        raise BenchError(f"vvp exited with {run.returncode} on {bench.name}:\n{run.stderr}")
    return parse(run.stdout, model_errors)


# decoders and the array model

def test_decoders_give_one_hot_for_every_address(tmp_path):
    assert simulate(BENCHES / "tb_decoders.v", tmp_path) == []


def test_array_model_flags_each_broken_port_rule(tmp_path):
    assert simulate(BENCHES / "tb_model.v", tmp_path, model_errors=9) == []


# cycle and data path

@pytest.mark.parametrize("defines", [{}, {**QUIET, "HOLDOFF": 2}, {**QUIET, "HOLDOFF": 0}],
                         ids=["defaults", "holdoff_2", "holdoff_0"])
def test_edges_follow_phase_table(tmp_path, defines):
    assert simulate(BENCHES / "tb_phases.v", tmp_path, defines) == []


@pytest.mark.parametrize("defines", MIXES.values(), ids=MIXES.keys())
def test_random_mix_keeps_we_and_din_still_while_rbl_dis_low(tmp_path, defines):
    assert simulate(BENCHES / "tb_random.v", tmp_path, defines) == []


@pytest.mark.parametrize("defines", [{}, {**QUIET, "HOLDOFF": 2}, {**SHORT, "HOLDOFF": 2}],
                         ids=["defaults", "quiet_holdoff_2", "short_holdoff_2"])
def test_back_to_back_opposite_writes_read_back(tmp_path, defines):
    assert simulate(BENCHES / "tb_back_to_back.v", tmp_path, defines) == []


@pytest.mark.parametrize("defines", MIXES.values(), ids=MIXES.keys())
def test_write_and_read_of_different_rows_in_one_cycle(tmp_path, defines):
    assert simulate(BENCHES / "tb_same_cycle.v", tmp_path, defines) == []


@pytest.mark.parametrize("defines", MIXES.values(), ids=MIXES.keys())
def test_write_through_returns_new_data(tmp_path, defines):
    assert simulate(BENCHES / "tb_write_through.v", tmp_path, defines) == []


# refresh

@pytest.mark.parametrize("offer", [-1, 0, 1], ids=["before_refresh_read", "during_refresh_read", "during_write_back"])
def test_write_to_refreshed_row_lands_after_write_back(tmp_path, offer):
    defines = {"INTERVAL_PS": 200_000, "HOLDOFF": 2, "START_HOLDOFF_PS": 60_000, "OFFER": offer}
    assert simulate(BENCHES / "tb_refresh_write.v", tmp_path, defines) == []


@pytest.mark.parametrize("defines", [{"INTERVAL_PS": 60_000, "HOLDOFF": 0, "START_HOLDOFF_PS": 0},
                                     {"INTERVAL_PS": 80_000, "HOLDOFF": 0, "START_HOLDOFF_PS": 20_000},
                                     {**SHORT, "HOLDOFF": 2}, {}],
                         ids=["interval_3_holdoff_0", "interval_4_holdoff_0", "interval_5_holdoff_2", "defaults"])
def test_every_row_refreshed_in_turn(tmp_path, defines):
    assert simulate(BENCHES / "tb_refresh_order.v", tmp_path, defines) == []


# 1 ps short of HOLDOFF + 3 cycles floors to HOLDOFF + 2
@pytest.mark.parametrize("holdoff", [0, 2, 8])
@pytest.mark.parametrize("spare_ps, elaborates", [(-1, False), (0, True)], ids=["holdoff_plus_2_cycles", "holdoff_plus_3_cycles"])
def test_refresh_interval_below_holdoff_plus_three_cycles_fails_elaboration(tmp_path, holdoff, spare_ps, elaborates):
    defines = {"INTERVAL_PS": (holdoff + 3) * 20_000 + spare_ps, "HOLDOFF": holdoff, "START_HOLDOFF_PS": 0}
    result, program = build(BENCHES / "tb_phases.v", tmp_path, defines)
    assert (result.returncode == 0) == elaborates, result.stderr
    assert program.is_file() == elaborates
    assert ("gc_sequencer_refresh_interval_shorter_than_holdoff_plus_three_cycles" in result.stderr) != elaborates


@pytest.mark.parametrize("holdoff, elaborates", [(-1, False), (0, True)])
def test_negative_holdoff_fails_elaboration(tmp_path, holdoff, elaborates):
    result, program = build(BENCHES / "tb_phases.v", tmp_path, {"HOLDOFF": holdoff})
    assert (result.returncode == 0) == elaborates, result.stderr
    assert program.is_file() == elaborates
    assert ("gc_sequencer_holdoff_below_zero" in result.stderr) != elaborates


@pytest.mark.parametrize("start_ps, elaborates", [(-1, False), (0, True)])
def test_negative_start_holdoff_fails_elaboration(tmp_path, start_ps, elaborates):
    result, program = build(BENCHES / "tb_phases.v", tmp_path, {"START_HOLDOFF_PS": start_ps})
    assert (result.returncode == 0) == elaborates, result.stderr
    assert program.is_file() == elaborates
    assert ("gc_sequencer_start_holdoff_below_zero" in result.stderr) != elaborates


@pytest.mark.parametrize("start_holdoff", [0, 8])
@pytest.mark.parametrize("spare_ps, elaborates", [(-1, False), (0, True)],
                         ids=["start_holdoff_plus_2_cycles", "start_holdoff_plus_3_cycles"])
def test_refresh_interval_below_start_holdoff_plus_three_cycles_fails_elaboration(tmp_path, start_holdoff, spare_ps,
                                                                                    elaborates):
    defines = {"INTERVAL_PS": (start_holdoff + 3) * 20_000 + spare_ps, "HOLDOFF": 0,
               "START_HOLDOFF_PS": start_holdoff * 20_000}
    result, program = build(BENCHES / "tb_phases.v", tmp_path, defines)
    assert (result.returncode == 0) == elaborates, result.stderr
    assert program.is_file() == elaborates
    assert ("gc_sequencer_refresh_interval_shorter_than_start_holdoff_plus_three_cycles" in result.stderr) != elaborates


# hold-off and reset

# G_START is a time rounded up to whole cycles of 20 ns
@pytest.mark.parametrize("holdoff", [0, 1, 3])
@pytest.mark.parametrize("start_ps, start_cycles", [(0, 0), (20_000, 1), (140_000, 7), (140_001, 8), (160_000, 8)])
def test_reads_wait_holdoff_after_write_and_after_reset(tmp_path, holdoff, start_ps, start_cycles):
    defines = {**QUIET, "HOLDOFF": holdoff, "START_HOLDOFF_PS": start_ps, "START_CYCLES": start_cycles}
    assert simulate(BENCHES / "tb_holdoff.v", tmp_path, defines) == []


@pytest.mark.parametrize("holdoff", [0, 2, 8])
def test_read_offered_in_write_stream_runs_at_next_cycle_start(tmp_path, holdoff):
    assert simulate(BENCHES / "tb_stream_read.v", tmp_path, {**QUIET, "HOLDOFF": holdoff}) == []


REFRESH_MIXES = {
    "interval_10_holdoff_2": {"INTERVAL_PS": 200_000, "HOLDOFF": 2, "START_HOLDOFF_PS": 60_000},
    "interval_5_holdoff_2": {**SHORT, "HOLDOFF": 2},
    "defaults": {},
}


@pytest.mark.parametrize("defines", REFRESH_MIXES.values(), ids=REFRESH_MIXES.keys())
def test_refresh_read_runs_after_write_and_waits_holdoff_after_we_falls(tmp_path, defines):
    assert simulate(BENCHES / "tb_refresh_holdoff.v", tmp_path, defines) == []


@pytest.mark.parametrize("defines", [*REFRESH_MIXES.values(), {"INTERVAL_PS": 60_000, "HOLDOFF": 0, "START_HOLDOFF_PS": 0}],
                         ids=[*REFRESH_MIXES.keys(), "interval_3_holdoff_0"])
def test_refresh_in_write_stream_runs_at_once_and_holds_writes(tmp_path, defines):
    assert simulate(BENCHES / "tb_refresh_stream.v", tmp_path, defines) == []


@pytest.mark.parametrize("reset_at", ["3.0", "9.5"], ids=["early_in_discharge", "just_before_sense"])
def test_reset_during_write_back_clears_wordline_first(tmp_path, reset_at):
    defines = {"INTERVAL_PS": 200_000, "HOLDOFF": 2, "START_HOLDOFF_PS": 60_000, "RESET_AT": reset_at}
    assert simulate(BENCHES / "tb_reset.v", tmp_path, defines) == []


# A listed miss, design review row H5 and rtl:sequencer:reset_refresh_order on signoff/pending:
# reset restarts the refresh at row 0, so row 15 waits about two periods
@pytest.mark.xfail(strict=True, reason="reset restarts the refresh at row 0 (design review, row H5)")
def test_reset_keeps_every_row_within_one_refresh_period(tmp_path):
    assert simulate(BENCHES / "tb_reset_refresh.v", tmp_path) == []


# the harness itself

GOOD = "PASS one\nPASS two\nDONE 2 passed 0 failed\n"


def test_parse_clean_log():
    assert parse(GOOD) == []


def test_parse_returns_fail_lines():
    assert parse("PASS one\nFAIL two: 3 cycles\nDONE 1 passed 1 failed\n") == ["FAIL two: 3 cycles"]


def test_parse_returns_model_errors():
    log = "MODEL ERROR at 5.001 ns: two WWL_EN bits\nPASS one\nDONE 1 passed 0 failed\n"
    assert parse(log) == ["MODEL ERROR at 5.001 ns: two WWL_EN bits"]


@pytest.mark.parametrize("expected, problems", [(1, []), (2, ["MODEL ERROR at 5.001 ns: x"])])
def test_parse_counts_expected_model_errors(expected, problems):
    assert parse("MODEL ERROR at 5.001 ns: x\nPASS one\nDONE 1 passed 0 failed\n", expected) == problems


def test_parse_missing_expected_model_errors():
    assert parse(GOOD, 2) == ["2 MODEL ERROR lines expected, none seen"]


@pytest.mark.parametrize("log", ["", "PASS one\nPASS two\n", GOOD + "PASS three\n", "PASS one\nDONE 1 passed\n"],
                         ids=["empty", "truncated", "after_done", "garbled_done"])
def test_parse_without_closing_done_fails(log):
    with pytest.raises(BenchError, match="does not end in a DONE line"):
        parse(log)


def test_parse_unknown_line_fails():
    with pytest.raises(BenchError, match="unknown lines"):
        parse("PASS one\nVCD info: dumpfile opened\nDONE 1 passed 0 failed\n")


def test_parse_counts_that_disagree_fail():
    with pytest.raises(BenchError, match="after 2 PASS and 0 FAIL lines"):
        parse("PASS one\nPASS two\nDONE 3 passed 0 failed\n")


def test_parse_log_without_checks_fails():
    with pytest.raises(BenchError, match="no check"):
        parse("DONE 0 passed 0 failed\n")


def bench(folder, body):
    path = folder / "tb.v"
    path.write_text("`timescale 1ns/1ps\nmodule tb;\n" + body + "\nendmodule\n")
    return path


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not installed"):
        simulate(BENCHES / "tb_decoders.v", tmp_path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed on tb.v"):
        simulate(bench(tmp_path, "initial begin $display(\"PASS x\") end"), tmp_path)


def test_compile_warning_fails(tmp_path):
    body = 'reg [3:0] value = 0;\ninitial begin $display("PASS %b", value[7]); $display("DONE 1 passed 0 failed"); end'
    with pytest.raises(BenchError, match="iverilog warned on tb.v"):
        simulate(bench(tmp_path, body), tmp_path)


def test_nonzero_exit_fails(tmp_path):
    body = 'initial begin $display("PASS x"); $display("DONE 1 passed 0 failed"); $fatal(1, "stop"); end'
    with pytest.raises(BenchError, match="vvp exited with"):
        simulate(bench(tmp_path, body), tmp_path)


def test_hang_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "TIMEOUT", 2)
    with pytest.raises(BenchError, match="vvp ran past 2 s"):
        simulate(bench(tmp_path, "reg clock = 0;\nalways #1 clock = ~clock;"), tmp_path)
