from pathlib import Path

import pytest

from arnica_cells.study import rt_sizing
from arnica_cells.study.rt_sizing import Job, StudyError, parse, render, verdicts

CASES = Path(__file__).parent / "cases" / "rt_sizing"


def read(name):
    return (CASES / name).read_text()


def row(corner, c_sn1, c_sn0, alpha1, width=0.4, length=4.0):
    return {"corner": corner, "rt_w_um": width, "rt_l_um": length,
            "c_sn1_ff": c_sn1, "c_sn0_ff": c_sn0, "alpha1": alpha1}


def test_good_log():
    figures = parse(read("good.txt"), "tt_w0.40_l4.0")
    assert figures == {
        "c_sn1_ff": 3.84074,
        "c_sn0_ff": 3.09921,
        "alpha1": 0.0437042,
        "alpha0": 0.320361,
        "i_read_ua": 1.29703,
        "i_read_floating_ua": 0.0996062,
        "c_sn0_step_ff": 3.10112,
    }


def test_charge_step_half_the_ac_capacitance_fails():
    with pytest.raises(StudyError, match=r"C_SN\('0'\) is 3.09921 fF by AC but 1.5496 fF"):
        parse(read("disagree.txt"), "tt_w0.40_l4.0")


def test_missing_figure_names_job_and_figure():
    with pytest.raises(StudyError, match=r"^ss_w0.35_l4.0: the log has no c_sn0_ff$"):
        parse(read("missing.txt"), "ss_w0.35_l4.0")


def test_garbled_number():
    with pytest.raises(StudyError, match=r"^ff_w1.00_l1.0: alpha1 = '0.04x7042' is not a number$"):
        parse(read("garbled.txt"), "ff_w1.00_l1.0")


def test_empty_value_after_failed_measure():
    # ngspice exits 0 and echoes an empty value when a .meas finds nothing
    text = read("good.txt").replace("alpha0 = 0.320361", "alpha0 = ")
    with pytest.raises(StudyError, match="alpha0 = '' is not a number"):
        parse(text, "tt_w0.40_l4.0")


def test_figure_printed_twice():
    text = read("good.txt") + "alpha1 = 0.05\n"
    with pytest.raises(StudyError, match="prints alpha1 2 times"):
        parse(text, "tt_w0.40_l4.0")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("levels", [
    [(3.0, 2.6), (2.7, 2.45)],      # worst is a stored '0'
    [(2.45, 2.6), (2.7, 2.8)],      # worst is a stored '1'
])
def test_worst_c_sn_in_either_order(order, levels):
    rows = [row(corner, *pair, 0.04) for corner, pair in zip(("tt", "ff"), levels)][::order]
    size = verdicts(rows)[(0.4, 4.0)]
    assert size["c_sn_ff"] == 2.45
    assert not size["meets_c_sn"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_alpha_in_either_order(order):
    rows = [row("ss", 3.0, 2.6, 0.041), row("ff", 3.0, 2.6, 0.055)][::order]
    size = verdicts(rows)[(0.4, 4.0)]
    assert size["alpha1"] == 0.055
    assert not size["meets_alpha"]


def test_sizes_are_judged_separately():
    rows = [row("tt", 3.0, 2.6, 0.04), row("tt", 1.0, 0.9, 0.12, width=0.3, length=1.0)]
    sizes = verdicts(rows)
    assert sizes[(0.4, 4.0)]["meets_c_sn"] and sizes[(0.4, 4.0)]["meets_alpha"]
    assert not sizes[(0.3, 1.0)]["meets_c_sn"] and not sizes[(0.3, 1.0)]["meets_alpha"]


@pytest.mark.parametrize("c_sn, alpha, meets_c_sn, meets_alpha", [
    (2.5, 0.05, True, True),
    (2.49, 0.04, False, True),
    (3.0, 0.0501, True, False),
])
def test_limits(c_sn, alpha, meets_c_sn, meets_alpha):
    size = verdicts([row("tt", 3.5, c_sn, alpha)])[(0.4, 4.0)]
    assert size["meets_c_sn"] is meets_c_sn
    assert size["meets_alpha"] is meets_alpha


def test_deck_set_up_for_corner():
    text = render(Job("ss", 0.35, 4.0), rt_sizing.DECK.read_text())
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert ".param vdd=1.08 rt_w=0.35u rt_l=4u" in lines
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".temp 125" in lines
    assert "set num_threads=1" in lines


def test_deck_without_temperature_is_refused():
    template = rt_sizing.DECK.read_text().replace(".temp 27\n", "")
    with pytest.raises(StudyError, match=r"^ff_w1.00_l1.0: .*\.temp appears 0 times"):
        render(Job("ff", 1.0, 1.0), template)


def test_job_list():
    assert len(rt_sizing.JOBS) == 15
    assert {job.corner for job in rt_sizing.JOBS} == {"tt", "ss", "ff"}
    assert len({job.name for job in rt_sizing.JOBS}) == 15


def fake_ngspice(monkeypatch, outcome):
    def run(command, **options):
        if isinstance(outcome, Exception):
            raise outcome
        return rt_sizing.subprocess.CompletedProcess(command, outcome)
    monkeypatch.setattr(rt_sizing.subprocess, "run", run)


def test_time_out_is_an_error(monkeypatch, tmp_path):
    (tmp_path / ".spiceinit").write_text("")
    fake_ngspice(monkeypatch, rt_sizing.subprocess.TimeoutExpired("ngspice", rt_sizing.TIMEOUT_SECONDS))
    with pytest.raises(StudyError, match=r"^tt_w0.40_l4.0: ngspice did not finish"):
        rt_sizing.run_job(Job("tt", 0.4, 4.0), tmp_path, rt_sizing.DECK.read_text(), tmp_path / ".spiceinit")


def test_failed_run_is_an_error(monkeypatch, tmp_path):
    (tmp_path / ".spiceinit").write_text("")
    fake_ngspice(monkeypatch, 1)
    with pytest.raises(StudyError, match=r"^ss_w1.00_l1.0: ngspice exited with 1"):
        rt_sizing.run_job(Job("ss", 1.0, 1.0), tmp_path, rt_sizing.DECK.read_text(), tmp_path / ".spiceinit")
