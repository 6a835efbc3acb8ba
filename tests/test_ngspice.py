import subprocess
from pathlib import Path

import pytest

from arnica_cells.study import cell, ngspice, read_column
from arnica_cells.study.ngspice import CORNERS, StudyError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def parse_cell(text, name):
    return cell.parse(text, name)


def parse_column(text, name):
    return read_column.parse(text, name, "0")


CELL_LOG = (parse_cell, "cell/good.txt")
COLUMN_HIT = (parse_column, "read_column/hit.txt")
COLUMN_MISS = (parse_column, "read_column/miss.txt")


def test_one_error_for_both_studies():
    assert cell.StudyError is read_column.StudyError is StudyError


# the kit's .spiceinit

def test_spiceinit_found(monkeypatch, tmp_path):
    path = tmp_path / ngspice.SPICEINIT
    path.parent.mkdir(parents=True)
    path.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert ngspice.spiceinit() == path


def test_spiceinit_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StudyError, match="^PDK_ROOT is not set$"):
        ngspice.spiceinit()


def test_spiceinit_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StudyError, match=r"ngspice/\.spiceinit: the kit's \.spiceinit is missing$"):
        ngspice.spiceinit()


# netlists

@pytest.mark.parametrize("load, name", [(cell.load_tile, "gc_tile.spice"), (read_column.load_array, "array.spice")])
def test_missing_netlist_fails(tmp_path, load, name):
    with pytest.raises(StudyError, match=rf"^{tmp_path / name}: cannot read the extracted netlist"):
        load(tmp_path / name, "extracted", 0.5)


# corner

TEMPLATE = """* deck
.param vdd=1.2 stored=0
.param half={vdd/2}
.lib cornerMOSlv.lib mos_tt
.temp 27
"""


def test_corner_set():
    text, problems = ngspice.set_corner(TEMPLATE, CORNERS["ff"], stored="1")
    assert problems == []
    assert text.splitlines() == ["* deck", ".param vdd=1.32 stored=1", ".param half={vdd/2}",
                                 ".lib cornerMOSlv.lib mos_ff", ".temp -55"]


@pytest.mark.parametrize("template, problem", [
    (TEMPLATE.replace(".temp 27\n", ""), ".temp appears 0 times"),
    (TEMPLATE + ".temp 27\n", ".temp appears 2 times"),
    (TEMPLATE + ".lib cornerMOSlv.lib mos_tt\n", ".lib cornerMOSlv.lib appears 2 times"),
    (TEMPLATE.replace(" stored=0", ""), ".param stored appears 0 times"),
    (TEMPLATE + ".param vdd=1.2\n", ".param vdd appears 2 times"),
])
def test_corner_problems(template, problem):
    _, problems = ngspice.set_corner(template, CORNERS["tt"], stored="0")
    assert problems == [problem]


def render_cell(job, template):
    tile = cell.load_tile(CASES / "cell" / "tile.spice", "extracted", 0.5)
    return cell.render(job, template, tile)


def render_column(job, template):
    array = read_column.load_array(CASES / "read_column" / "array.spice", "extracted", 0.5)
    deck, _ = read_column.render(job, template, array)
    return deck


@pytest.mark.parametrize("render, job, deck, corner", [
    (render_cell, cell.Job("ss", "openrcx"), cell.DECK,
     [".param vdd=1.08", ".lib cornerMOSlv.lib mos_ss", ".temp 125"]),
    (render_column, read_column.Job("extracted", "ff", "1", 0), read_column.DECK,
     [".param vdd=1.32 stored=1", ".lib cornerMOSlv.lib mos_ff", ".temp -55"]),
])
def test_deck_set_up_for_corner(render, job, deck, corner):
    lines = render(job, deck.read_text()).splitlines()
    assert lines[0].startswith("*")
    assert set(corner) <= set(lines)
    assert "set num_threads=1" in lines


@pytest.mark.parametrize("render, job, deck", [
    (render_cell, cell.Job("ff", "extracted"), cell.DECK),
    (render_column, read_column.Job("extracted", "tt", "0", 15), read_column.DECK),
])
def test_deck_without_temperature_is_refused(render, job, deck):
    template = deck.read_text().replace(".temp 27\n", "")
    with pytest.raises(StudyError, match=rf"^{job.name}: .*\.temp appears 0 times"):
        render(job, template)


# log parsing

def test_parse_with_miss():
    text = "a = 1.5\nb = miss\nc=-2e-3\n"
    assert ngspice.parse(text, ("a", "b", "c"), "job", missable=("b",)) == {"a": 1.5, "b": None, "c": -0.002}


def test_miss_of_a_figure_that_cannot_miss():
    with pytest.raises(StudyError, match=r"^job: a = 'miss' is not a number$"):
        ngspice.parse("a = miss\n", ("a",), "job", missable=("b",))


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_parse_refuses_non_finite(value):
    with pytest.raises(StudyError, match=rf"^job: a = '{value}' is not a number$"):
        ngspice.parse(f"a = {value}\n", ("a",), "job")


@pytest.mark.parametrize("parse, log, key, name", [
    *((*CELL_LOG, key, "ss_openrcx") for key in cell.FIGURES),
    *((*COLUMN_HIT, key, "ss_job") for key in read_column.FIGURES + read_column.ZERO_FIGURES),
])
def test_missing_figure_names_job_and_figure(parse, log, key, name):
    text = "".join(line for line in read(log).splitlines(keepends=True) if not line.startswith(f"{key} = "))
    with pytest.raises(StudyError, match=rf"^{name}: the log has no {key}$"):
        parse(text, name)


@pytest.mark.parametrize("parse, name, key", [
    (parse_cell, "tt_extracted", "sn1_v"),
    (parse_column, "openrcx_tt_stored1_word15", "window_ns"),
])
def test_empty_log_names_first_figure(parse, name, key):
    with pytest.raises(StudyError, match=rf"^{name}: the log has no {key}$"):
        parse("", name)


@pytest.mark.parametrize("parse, log, key, old, new, name", [
    (*CELL_LOG, "alpha1", "0.0200967", "0.02x0967", "ff_extracted"),
    (*COLUMN_HIT, "sn_rbl_v", "0.825493", "0.82x5493", "ff_job"),
])
def test_garbled_number(parse, log, key, old, new, name):
    text = read(log).replace(f"{key} = {old}", f"{key} = {new}")
    with pytest.raises(StudyError, match=rf"^{name}: {key} = '{new}' is not a number$"):
        parse(text, name)


# ngspice exits 0 and echoes an empty value when a measure finds nothing
@pytest.mark.parametrize("parse, log, old, key", [
    (*CELL_LOG, "alpha0 = 0.0550041", "alpha0"),
    (*COLUMN_HIT, "t_rbl_ns = 12.6824", "t_rbl_ns"),
])
def test_empty_value_after_failed_measure(parse, log, old, key):
    with pytest.raises(StudyError, match=f"{key} = '' is not a number"):
        parse(read(log).replace(old, f"{key} = "), "tt_extracted")


@pytest.mark.parametrize("parse, log, extra, key", [
    (*CELL_LOG, "alpha1 = 0.05\n", "alpha1"),
    (*COLUMN_HIT, "t_rbl_ns = 1.5\n", "t_rbl_ns"),
    (*COLUMN_MISS, "t_rbl_ns = miss\n", "t_rbl_ns"),
])
def test_figure_printed_twice(parse, log, extra, key):
    with pytest.raises(StudyError, match=f"prints {key} 2 times"):
        parse(read(log) + extra, "ff_job")


# runs

def fake_ngspice(monkeypatch, outcome, log="", calls=None):
    def run(command, stdout, **options):
        if calls is not None:
            calls.append((command, options))
        if isinstance(outcome, Exception):
            raise outcome
        stdout.write(log)
        return subprocess.CompletedProcess(command, outcome)
    monkeypatch.setattr(ngspice.subprocess, "run", run)


def test_run_in_its_folder(monkeypatch, tmp_path):
    (tmp_path / "kit").write_text("* kit settings\n")
    folder = tmp_path / "job"
    folder.mkdir()
    calls = []
    fake_ngspice(monkeypatch, 0, "a = 1\n", calls)
    log, seconds = ngspice.run(folder, "deck.sp", tmp_path / "kit", 42, "job")
    assert log == "a = 1\n"
    assert seconds >= 0
    assert (folder / ".spiceinit").read_text() == "* kit settings\n"
    assert (folder / "ngspice.log").read_text() == "a = 1\n"
    (command, options), = calls
    assert command == ["ngspice", "-b", "deck.sp"]
    assert options["cwd"] == folder and options["timeout"] == 42
    assert options["env"]["PDK"] == "ihp-sg13g2" and options["env"]["OMP_NUM_THREADS"] == "1"


def run_cell(folder, job):
    tile = cell.load_tile(CASES / "cell" / "tile.spice", "extracted", 0.5)
    return cell.run_job(job, folder, cell.DECK.read_text(), folder / ".spiceinit", tile)


def run_column(folder, job):
    array = read_column.load_array(CASES / "read_column" / "array.spice", "extracted", 0.5)
    return read_column.run_job(job, folder, read_column.DECK.read_text(), folder / ".spiceinit", array)


TIME_OUT = subprocess.TimeoutExpired("ngspice", 1)
MISSING = FileNotFoundError(2, "No such file or directory")


@pytest.mark.parametrize("run, job, outcome, message", [
    (run_cell, cell.Job("tt", "extracted"), TIME_OUT, r"^tt_extracted: ngspice did not finish"),
    (run_cell, cell.Job("ss", "openrcx"), 1, r"^ss_openrcx: ngspice exited with 1"),
    (run_cell, cell.Job("tt", "extracted"), MISSING, r"^tt_extracted: cannot start ngspice"),
    (run_cell, cell.Job("tt", "extracted"), 0, r"^tt_extracted: the log has no sn1_v"),
    (run_column, read_column.Job("extracted", "ss", "0", 0), TIME_OUT,
     r"^extracted_ss_stored0_word0: ngspice did not finish"),
    (run_column, read_column.Job("openrcx", "ff", "1", 15), 1, r"^openrcx_ff_stored1_word15: ngspice exited with 1"),
    (run_column, read_column.Job("extracted", "tt", "0", 0), MISSING,
     r"^extracted_tt_stored0_word0: cannot start ngspice"),
    (run_column, read_column.Job("extracted", "tt", "0", 0), 0,
     r"^extracted_tt_stored0_word0: the log has no window_ns"),
])
def test_failed_run_is_an_error(monkeypatch, tmp_path, run, job, outcome, message):
    (tmp_path / ".spiceinit").write_text("")
    fake_ngspice(monkeypatch, outcome)
    with pytest.raises(StudyError, match=message):
        run(tmp_path, job)


def test_pool_keeps_job_order():
    assert ngspice.run_all([3, 1, 2], lambda job: job * 10, 3) == [30, 10, 20]


def test_pool_collects_every_failure():
    def work(job):
        if job % 2:
            raise StudyError(f"job {job} failed")
        return job

    with pytest.raises(StudyError, match="^job 1 failed\njob 3 failed$"):
        ngspice.run_all([1, 2, 3, 4], work, 2)


# command line

@pytest.mark.parametrize("main, netlist", [
    (cell.main, "cell/tile.spice"),
    (read_column.main, "read_column/array.spice"),
])
def test_ratio_is_required(capsys, main, netlist):
    with pytest.raises(SystemExit):
        main(["--netlist", str(CASES / netlist)])
    assert "--openrcx-ratio" in capsys.readouterr().err


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_jobs_must_be_a_positive_count(capsys, jobs):
    with pytest.raises(SystemExit):
        cell.main(["--openrcx-ratio", "0.5", "--jobs", jobs])
    assert "--jobs" in capsys.readouterr().err


def test_deviations_text_gives_each_deviation_in_percent_and_the_limit():
    assert ngspice.deviations_text({"extracted": 0.055, "openrcx": -0.067}, 0.3) == \
        "extracted +5.5%, openrcx -6.7% (limit 30%)"
