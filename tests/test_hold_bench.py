"""The hold bench's measures, run on a stand-in array whose storage nodes follow set waveforms."""

import re
import subprocess
from pathlib import Path

import pytest

from arnica_cells.study import hold
from arnica_cells.study.ngspice import Corner

CASES = Path(__file__).parent / "cases" / "hold"
CORNER = Corner("mos_tt", 1.2, 27)
THRESHOLD = 0.8         # 1.2 V less the stand-in replica's drop
RELEASE = {"r0c0": 20e-9, "r0c15": 20e-9, "r15c0": 40e-9, "r15c15": 40e-9}
STOP = 40e-9 + 60e-6
STEP = 60e-9            # the bench's largest time step
SAFE = {"r0c0": 1.25, "r0c15": 0.3, "r15c0": 0.3, "r15c15": 1.25}   # levels that hold for the whole window


def crossing(cell, level, at, final=None):
    """Waveform parameters of a node that leaves level 1 ns after release and crosses THRESHOLD at time at."""
    final = (0.0 if level > THRESHOLD else 1.2) if final is None else final
    start = RELEASE[cell] + 1e-9
    tfinal = start + (at - start) * (final - level) / (THRESHOLD - level)
    return {"before": level, "after": level, "final": final, "tfinal": tfinal}


def run(tmp_path, cells=None, drop=0.4, array=None):
    values = {cell: {"before": level, "after": level, "final": level, "tfinal": 1.0} for cell, level in SAFE.items()}
    for cell, waveform in (cells or {}).items():
        values[cell].update(waveform)
    parameters = " ".join(f"{cell}_{key}={value:.9g}" for cell, waveform in values.items()
                          for key, value in waveform.items())
    netlist = (array or (CASES / "standin_array.spice").read_text())
    (tmp_path / "cells.spice").write_text(f"{netlist}\n.param drop={drop} {parameters}\n")
    (tmp_path / "run.sp").write_text(hold.compose(hold.BENCH.read_text(), CORNER, 27, library=None, flat=False))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M):
        figures[name] = float(value)
    return figures, log


def test_the_stand_in_replica_sets_the_threshold(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["threshold_v"] == pytest.approx(THRESHOLD, abs=1e-6)


def test_a_node_past_the_threshold_when_the_hold_starts_gives_zero(tmp_path):
    figures, _ = run(tmp_path, {"r0c15": {"after": 0.9, "final": 0.9}})
    assert figures["r0c15_us"] == 0
    assert figures["retention_us"] == 0


def test_a_falling_one_past_the_threshold_gives_zero(tmp_path):
    figures, _ = run(tmp_path, {"r15c15": {"before": 1.2, "after": 0.75, "final": 0.75}})
    assert figures["r15c15_us"] == 0
    assert figures["retention_us"] == 0


def test_nodes_that_never_cross_give_the_window(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["r0c0_us"] == pytest.approx(60.02)
    assert figures["r15c15_us"] == pytest.approx(60.0)
    assert figures["retention_us"] == pytest.approx(60.0)


def test_a_crossing_just_inside_the_window_gives_its_time(tmp_path):
    at = STOP - 0.1e-6
    figures, _ = run(tmp_path, {"r15c15": crossing("r15c15", 1.25, at)})
    assert figures["r15c15_us"] == pytest.approx((at - RELEASE["r15c15"]) * 1e6, abs=STEP * 1e6)
    assert figures["r15c15_us"] < 60.0
    assert figures["retention_us"] == figures["r15c15_us"]


def test_a_crossing_just_past_the_window_gives_the_window(tmp_path):
    figures, _ = run(tmp_path, {"r15c0": crossing("r15c0", 0.3, STOP + 0.1e-6)})
    assert figures["r15c0_us"] == pytest.approx(60.0)


@pytest.mark.parametrize("first, second", [("r0c15", "r15c0"), ("r15c0", "r0c15")])
def test_the_least_retention_is_found_in_either_order(tmp_path, first, second):
    figures, _ = run(tmp_path, {first: crossing(first, 0.3, RELEASE[first] + 30e-6),
                                second: crossing(second, 0.3, RELEASE[second] + 40e-6)})
    assert figures[f"{first}_us"] == pytest.approx(30.0, abs=0.07)
    assert figures[f"{second}_us"] == pytest.approx(40.0, abs=0.07)
    assert figures["retention_us"] == figures[f"{first}_us"]


@pytest.mark.parametrize("larger, smaller", [("r0c0", "r15c15"), ("r15c15", "r0c0")])
def test_the_larger_step_is_found_in_either_order(tmp_path, larger, smaller):
    figures, _ = run(tmp_path, {larger: {"before": 1.2, "after": 1.28, "final": 1.28},
                                smaller: {"before": 1.2, "after": 1.24, "final": 1.24}})
    assert figures[f"{larger}_step_mv"] == pytest.approx(80.0, abs=0.01)
    assert figures[f"{smaller}_step_mv"] == pytest.approx(40.0, abs=0.01)
    assert figures["sn_step_mv"] == figures[f"{larger}_step_mv"]


def test_a_step_down_counts_as_a_step(tmp_path):
    figures, _ = run(tmp_path, {"r0c15": {"before": 0.3, "after": 0.2, "final": 0.2}})
    assert figures["sn_step_mv"] == pytest.approx(100.0, abs=0.01)


def test_a_missing_storage_node_fails_both_rows(tmp_path):
    array = (CASES / "standin_array.spice").read_text()
    array = "\n".join(line for line in array.splitlines() if not line.startswith("xr15c0 "))
    figures, log = run(tmp_path, array=array)
    assert re.search(r"\berror\b", log, re.I)
    assert "r15c0_us" not in figures
    assert figures["retention_us"] < hold.RETENTION_MINIMUM_US
    assert figures["sn_step_mv"] > hold.STEP_MAXIMUM_MV
