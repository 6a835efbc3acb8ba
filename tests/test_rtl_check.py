"""Structural check of the wordline-enable outputs, on the RTL, patched copies and small cases."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from arnica_cells import rtl_check
from arnica_cells.rtl_check import CheckError

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.v"))
CASES = ROOT / "tests" / "cases" / "rtl_check"
FAULTS = ROOT / "tests" / "faults"


def case(name, ports=("Q",), clock="PCLK"):
    return rtl_check.check([CASES / f"{name}.v"], name, list(ports), clock)


def patched(tmp_path, patch, module):
    """Copies of the RTL with patch applied to module's file."""
    for source in RTL:
        shutil.copy(source, tmp_path / source.name)
    target = tmp_path / f"{module}.v"
    subprocess.run(["patch", "--batch", "--quiet", str(target), "-i", str(FAULTS / patch)], check=True)
    assert target.read_text() != (ROOT / "rtl" / target.name).read_text()
    return sorted(tmp_path.glob("*.v"))


def bits(port):
    return [f"{port}[{index}]" for index in range(16)]


# real RTL

@pytest.mark.parametrize("top, ports", [
    ("gc_write_decoder", ["WWL_EN"]),
    ("gc_read_decoder", ["RWL_EN"]),
    ("gc_sequencer", ["WWL_EN", "RWL_EN"]),
])
def test_rtl_passes(top, ports):
    assert rtl_check.check(RTL, top, ports, "PCLK") == []


def test_rtl_on_another_clock_fails():
    failures = rtl_check.check(RTL, "gc_write_decoder", ["WWL_EN"], "RST_N")
    assert [line.split(":")[0] for line in failures] == bits("WWL_EN")
    assert all("clocked by PCLK instead of RST_N" in line for line in failures)


# planted faults

@pytest.mark.parametrize("patch, top, port", [
    ("decoder_output_gate.patch", "gc_write_decoder", "WWL_EN"),
    ("read_decoder_clock_gate.patch", "gc_read_decoder", "RWL_EN"),
])
def test_gated_decoder_fails(tmp_path, patch, top, port):
    failures = rtl_check.check(patched(tmp_path, patch, top), top, [port], "PCLK")
    assert [line.split(":")[0] for line in failures] == bits(port)
    assert all("$_AND_" in line for line in failures)


def test_gated_decoder_fails_in_the_sequencer(tmp_path):
    files = patched(tmp_path, "decoder_output_gate.patch", "gc_write_decoder")
    failures = rtl_check.check(files, "gc_sequencer", ["WWL_EN", "RWL_EN"], "PCLK")
    assert [line.split(":")[0] for line in failures] == bits("WWL_EN")


# small cases

@pytest.mark.parametrize("name", ["assign_from_flop", "async_reset_flop", "sync_reset_flop", "falling_edge_flop"])
def test_flop_outputs_pass(name):
    assert case(name) == []


@pytest.mark.parametrize("name, driver", [
    ("latch_output", "$_DLATCH_P_"),
    ("edge_pair", "$_MUX_"),
    ("mux_after_flop", "$_MUX_"),
    ("other_clock", "clocked by SCLK instead of PCLK"),
    ("undriven_output", "driven by nothing"),
])
def test_other_drivers_fail(name, driver):
    failures = case(name)
    assert [line.split(":")[0] for line in failures] == ["Q[0]", "Q[1]"]
    assert all(driver in line for line in failures)


def test_input_output_fails():
    assert case("input_output") == ["Q[0]: driven by input port D[0]", "Q[1]: driven by input port D[1]"]


def test_constant_bit_fails_alone():
    assert case("constant_output") == ["Q[1]: driven by constant 0"]


# runs and inputs the check can't judge

def test_missing_yosys(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="cannot start yosys"):
        case("assign_from_flop")


def test_missing_top():
    with pytest.raises(CheckError, match="yosys exited with 1: .*nosuch"):
        rtl_check.check(RTL, "nosuch", ["WWL_EN"], "PCLK")


@pytest.mark.parametrize("ports, clock, message", [
    (["WWL_EN", "NOPORT"], "PCLK", "no output port NOPORT"),
    (["ADDR"], "PCLK", "no output port ADDR"),
    (["WWL_EN"], "NOCLOCK", "no one-bit input port NOCLOCK"),
    (["WWL_EN"], "ADDR", "no one-bit input port ADDR"),
])
def test_missing_port(ports, clock, message):
    with pytest.raises(CheckError, match=message):
        rtl_check.check(RTL, "gc_write_decoder", ports, clock)


def test_garbled_verilog():
    with pytest.raises(CheckError, match="yosys exited with 1: .*syntax error"):
        case("garbled")


def test_top_that_is_no_module_name():
    with pytest.raises(CheckError, match="not a module name"):
        rtl_check.check(RTL, "gc_sequencer; stat", ["WWL_EN"], "PCLK")


def test_file_name_with_semicolon(tmp_path):
    source = tmp_path / "a;b.v"
    shutil.copy(CASES / "assign_from_flop.v", source)
    with pytest.raises(CheckError, match="quote or semicolon"):
        rtl_check.check([source], "assign_from_flop", ["Q"], "PCLK")


def test_missing_file(tmp_path):
    with pytest.raises(CheckError, match="no such Verilog file"):
        rtl_check.check([tmp_path / "absent.v"], "absent", ["Q"], "PCLK")


def fake_yosys(monkeypatch, netlist=None, returncode=0, timeout=False):
    def run(command, **options):
        if timeout:
            raise subprocess.TimeoutExpired(command, options["timeout"])
        if netlist is not None:
            Path(command[-1].rsplit("write_json ", 1)[1].strip('"')).write_text(netlist)
        return subprocess.CompletedProcess(command, returncode, "", "")
    monkeypatch.setattr(rtl_check.subprocess, "run", run)


@pytest.mark.parametrize("outcome, message", [
    ({"timeout": True}, "did not finish within 300 s"),
    ({"returncode": 3}, "yosys exited with 3"),
    ({}, "cannot read the yosys netlist"),
    ({"netlist": '{"modules": {'}, "cannot read the yosys netlist"),
    ({"netlist": '{"modules": {}}'}, "the netlist has no module assign_from_flop"),
])
def test_failed_run(monkeypatch, outcome, message):
    fake_yosys(monkeypatch, **outcome)
    with pytest.raises(CheckError, match=message):
        case("assign_from_flop")


def module(ports, cells=None):
    ports = {"PCLK": {"direction": "input", "bits": [2]}} | ports
    return {"modules": {"top": {"ports": ports, "cells": cells or {}}}}


def flop(q, clock=2):
    return {"type": "$_DFF_P_", "port_directions": {"C": "input", "D": "input", "Q": "output"},
            "connections": {"C": [clock], "D": [3], "Q": [q]}}


def test_zero_width_port():
    with pytest.raises(CheckError, match="has width 0"):
        rtl_check.check_netlist(module({"Q": {"direction": "output", "bits": []}}), "top", ["Q"], "PCLK")


def test_two_drivers_fail():
    netlist = module({"Q": {"direction": "output", "bits": [4, 5]}}, {"a": flop(4), "b": flop(5), "c": flop(5)})
    assert rtl_check.check_netlist(netlist, "top", ["Q"], "PCLK") == ["Q[1]: driven by 2 drivers"]


def test_flop_input_pin_fails():
    netlist = module({"Q": {"direction": "output", "bits": [3]}}, {"a": flop(4)})
    assert rtl_check.check_netlist(netlist, "top", ["Q"], "PCLK") == ["Q: driven by nothing"]


def test_malformed_netlist():
    netlist = module({"Q": {"direction": "output"}})
    with pytest.raises(CheckError, match="malformed netlist"):
        rtl_check.check_netlist(netlist, "top", ["Q"], "PCLK")


@pytest.mark.parametrize("kind, passes", [
    ("$_DFF_N_", True),
    ("$_DFFE_PN0P_", True),
    ("$_SDFFCE_PP1N_", True),
    ("$_DFFSR_PNN_", True),
    ("$_DFFSRE_PPPP_", True),
    ("$_DLATCH_P_", False),
    ("$_DLATCHSR_PPP_", False),
    ("$_ALDFF_PP_", False),
    ("$_SR_PP_", False),
    ("$_FF_", False),
    ("$dff", False),
    ("$_DFF_P", False),
])
def test_cell_types(kind, passes):
    cell = flop(4) | {"type": kind}
    failures = rtl_check.check_netlist(module({"Q": {"direction": "output", "bits": [4]}}, {"a": cell}),
                                       "top", ["Q"], "PCLK")
    assert failures == ([] if passes else [f"Q: driven by {kind} a (not a single-edge flip-flop)"])


# command line

def command_line(*arguments, path=None):
    environment = None if path is None else {"PATH": path}
    return subprocess.run([sys.executable, "-m", "arnica_cells.rtl_check", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def test_command_line_passes():
    result = command_line("--top", "gc_sequencer", "--ports", "WWL_EN,RWL_EN", "--clock", "PCLK", *map(str, RTL))
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "rtl_check: gc_sequencer: every bit of WWL_EN, RWL_EN comes from a flip-flop on PCLK"]


def test_command_line_names_failing_bits():
    result = command_line("--top", "constant_output", "--ports", "Q", "--clock", "PCLK",
                          str(CASES / "constant_output.v"))
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["Q[1]: driven by constant 0", "rtl_check: constant_output: 1 bit fails in Q"]


def test_command_line_without_yosys(tmp_path):
    result = command_line("--top", "gc_write_decoder", "--ports", "WWL_EN", "--clock", "PCLK", *map(str, RTL),
                          path=str(tmp_path))
    assert result.returncode == 2
    assert "rtl_check: error: cannot start yosys" in result.stdout

