"""The WWL_EN edge row at 0.9 V, on made-up runs and netlists."""

import numpy as np
import pytest

from arnica_cells.study import wwl_edge
from arnica_cells.study.ngspice import CORNERS, StudyError

DRIVER = ".subckt wwl_driver WWL_EN WWL VDD VSS VNEG\n.ends wwl_driver\n"
TILE = ".subckt gc_tile WBL RBL WWL RWL VDD\n.ends gc_tile\n"


def rows(stress=None):
    stress = stress or {}
    return [{"corner": name, "edge": edge, "stress_v": stress.get((name, edge), 1.45)}
            for name in CORNERS for edge in wwl_edge.EDGES]


def test_bench_ramps_both_edges_and_limits_the_step():
    deck = wwl_edge.bench(0.2)
    assert "ven WWL_EN 0 pwl(0 0 1n 0 1.2n {vdd} 6n {vdd} 6.2n 0)" in deck
    assert "tran 1p 11n 0 0.005n" in deck
    assert ".param vneg={vdd - 1.40}" in deck and "vwbl WBL 0 {vdd / 2}" in deck
    assert deck.count(" WBL RBL WWL RWL VDD gc_tile\n") == wwl_edge.TILES


def test_rule_edge_is_slower_than_the_checks():
    assert wwl_edge.EDGES == {"fast": 0.1, "rule": 0.2}


@pytest.mark.parametrize("stress, failed", [(1.4999, []), (1.5001, ["ss"])])
def test_rule_edge_just_inside_and_past_the_rating(stress, failed):
    worst, over = wwl_edge.verdict(rows({("ss", "rule"): stress}))
    assert worst["corner"] == "ss" and over == failed


def test_fast_edge_over_the_rating_is_printed_not_held():
    _, over = wwl_edge.verdict(rows({("tt", "fast"): 1.51, ("ss", "fast"): 1.52}))
    assert over == []


@pytest.mark.parametrize("first, second", [("tt", "ff"), ("ff", "tt")])
def test_worst_corner_in_either_order(first, second):
    worst, _ = wwl_edge.verdict(rows({(first, "rule"): 1.48, (second, "rule"): 1.47}))
    assert worst["corner"] == first and worst["stress_v"] == 1.48


def test_a_missing_case_fails():
    with pytest.raises(StudyError, match="ff rule"):
        wwl_edge.verdict([row for row in rows() if (row["corner"], row["edge"]) != ("ff", "rule")])


@pytest.mark.parametrize("step, passes", [(5.0e-12, True), (5.01e-12, False)])
def test_step_just_inside_and_past(step, passes):
    time = np.concatenate([np.arange(0, 11e-9, 1e-12), [11e-9 - 1e-12 + step]])
    if passes:
        assert wwl_edge.largest_step(time) == pytest.approx(step * 1e9)
    else:
        with pytest.raises(StudyError, match="step"):
            wwl_edge.largest_step(time)


@pytest.mark.parametrize("time", [np.array([]), np.arange(0, 10e-9, 1e-12)])
def test_a_short_run_fails(time):
    with pytest.raises(StudyError, match="ends"):
        wwl_edge.largest_step(time)


def write(tmp_path, driver=DRIVER, tile=TILE):
    (tmp_path / "driver.spice").write_text(driver)
    (tmp_path / "tile.spice").write_text(tile)
    return tmp_path / "driver.spice", tmp_path / "tile.spice"


def test_netlists_in_port_order_are_read(tmp_path):
    assert wwl_edge.cells(*write(tmp_path)) == DRIVER + "\n" + TILE


@pytest.mark.parametrize("driver, tile, match", [
    (DRIVER.replace("WWL_EN WWL", "WWL WWL_EN"), TILE, "has ports"),
    (DRIVER, TILE.replace("gc_tile", "gc_cell"), "no .subckt gc_tile"),
])
def test_garbled_netlists_fail(tmp_path, driver, tile, match):
    with pytest.raises(StudyError, match=match):
        wwl_edge.cells(*write(tmp_path, driver, tile))


def test_a_missing_netlist_fails(tmp_path):
    assert wwl_edge.main(["--driver-netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")]) == 1
