import csv
import re
from pathlib import Path

import pytest

from arnica_cells.study import read_column
from arnica_cells.study.read_column import (Job, StudyError, check, load_array, parse, render, slower, summary,
                                            table, verdicts, write_csv)

CASES = Path(__file__).parent / "cases" / "read_column"


def read(name):
    return (CASES / name).read_text()


def figures(crossing, peak=0.45, window=19.98, start=-0.05):
    return {"window_ns": window, "rbl_start_v": start, "rbl_peak_v": peak, "t_rbl_ns": crossing,
            "rbl_clamp_v": peak, "rbl_drift_mv": 1.0, "sn_rbl_v": 1.4}


def row(variant, corner, stored, word, crossing=1.0, stress=1.4, peak=-0.04):
    return {"variant": variant, "corner": corner, "stored": stored, "word": word, "t_rbl_ns": crossing,
            "sn_rbl_v": stress, "rbl_peak_v": peak, "rbl_clamp_v": 0.6, "rbl_drift_mv": 0.5}


def complete(changes=None):
    """Rows of every read the verdict needs, with ss reads of '0' and ff reads of '1' set from changes."""
    changes = changes or {}
    rows = []
    for variant in read_column.VARIANTS:
        for word in read_column.WORDS:
            rows.append(row(variant, "ss", "0", word, crossing=changes.get((variant, word), 1.0)))
            rows.append(row(variant, "ff", "1", word, stress=changes.get((variant, "stress", word), 1.4)))
    return rows


@pytest.fixture
def array():
    return load_array(CASES / "array.spice", "extracted", 0.5)


# log parsing

def test_log_with_crossing():
    assert parse(read("hit.txt"), "extracted_ff_stored0_word0") == {
        "window_ns": 19.9651,
        "rbl_start_v": -0.0603622,
        "rbl_peak_v": 0.479778,
        "t_rbl_ns": 12.6824,
        "rbl_clamp_v": 0.479852,
        "rbl_drift_mv": 15.4041,
        "sn_rbl_v": 0.825493,
    }


def test_log_with_miss_gives_no_time():
    found = parse(read("miss.txt"), "extracted_ss_stored0_word0")
    assert found["t_rbl_ns"] is None
    assert found["rbl_peak_v"] < read_column.TRIP_V


def test_missing_log_names_first_figure():
    with pytest.raises(StudyError, match=r"^openrcx_tt_stored1_word15: the log has no window_ns$"):
        parse("", "openrcx_tt_stored1_word15")


@pytest.mark.parametrize("key", read_column.FIGURES)
def test_missing_figure(key):
    text = re.sub(rf"^{key} = .*\n", "", read("hit.txt"), flags=re.M)
    with pytest.raises(StudyError, match=rf"^ss_job: the log has no {key}$"):
        parse(text, "ss_job")


def test_figure_printed_twice():
    text = read("hit.txt") + "t_rbl_ns = 1.5\n"
    with pytest.raises(StudyError, match="prints t_rbl_ns 2 times"):
        parse(text, "ff_job")


def test_miss_printed_twice():
    text = read("miss.txt") + "t_rbl_ns = miss\n"
    with pytest.raises(StudyError, match="prints t_rbl_ns 2 times"):
        parse(text, "ss_job")


def test_garbled_number():
    text = read("hit.txt").replace("sn_rbl_v = 0.825493", "sn_rbl_v = 0.82x5493")
    with pytest.raises(StudyError, match=r"^ff_job: sn_rbl_v = '0.82x5493' is not a number$"):
        parse(text, "ff_job")


def test_garbled_miss():
    text = read("miss.txt").replace("t_rbl_ns = miss", "t_rbl_ns = mis")
    with pytest.raises(StudyError, match=r"t_rbl_ns = 'mis' is not a number"):
        parse(text, "ss_job")


def test_miss_word_counts_only_for_the_crossing():
    text = read("hit.txt").replace("rbl_clamp_v = 0.479852", "rbl_clamp_v = miss")
    with pytest.raises(StudyError, match=r"rbl_clamp_v = 'miss' is not a number"):
        parse(text, "ff_job")


def test_empty_value_after_failed_measure():
    # ngspice exits 0 and echoes an empty value when a measure finds nothing
    text = read("hit.txt").replace("t_rbl_ns = 12.6824", "t_rbl_ns = ")
    with pytest.raises(StudyError, match="t_rbl_ns = '' is not a number"):
        parse(text, "ff_job")


def test_truncated_log():
    text = read("hit.txt")
    text = text[:text.index("t_rbl_ns")]
    with pytest.raises(StudyError, match="the log has no t_rbl_ns"):
        parse(text, "ff_job")


# crossing against the window

def test_crossing_just_inside_window():
    check(figures(19.9799, window=19.98), "ss_job")


def test_crossing_at_window_end():
    check(figures(19.98, window=19.98), "ss_job")


def test_crossing_just_outside_window():
    with pytest.raises(StudyError, match=r"at 19.9801 ns, outside the 19.98 ns pulse"):
        check(figures(19.9801, window=19.98), "ss_job")


@pytest.mark.parametrize("crossing", [0.0, -0.2])
def test_crossing_before_the_edge(crossing):
    with pytest.raises(StudyError, match="outside the"):
        check(figures(crossing), "ss_job")


def test_miss_below_trip():
    check(figures(None, peak=0.2999), "ss_job")


def test_miss_with_rbl_above_trip():
    with pytest.raises(StudyError, match=r"reaches 0.3 V but the log gives no time"):
        check(figures(None, peak=0.3), "ss_job")


def test_time_with_rbl_below_trip():
    with pytest.raises(StudyError, match=r"peaks at 0.29 V but the log gives a time"):
        check(figures(5.0, peak=0.29), "ss_job")


def test_rbl_not_discharged():
    with pytest.raises(StudyError, match="not discharged"):
        check(figures(1.0, start=0.15), "ss_job")


def test_empty_window():
    with pytest.raises(StudyError, match="RWL pulse is 0 ns long"):
        check(figures(1.0, window=0.0), "ss_job")


# verdicts

@pytest.mark.parametrize("first, second, worst", [
    (1.2, 1.9, 1.9), (1.9, 1.2, 1.9), (None, 1.2, None), (1.2, None, None), (None, None, None),
])
def test_slower(first, second, worst):
    assert slower(first, second) == worst


@pytest.mark.parametrize("times", [(1.2, 1.9), (1.9, 1.2)])
def test_slowest_word_in_either_order(times):
    variants = verdicts(complete({("extracted", 0): times[0], ("extracted", 15): times[1]}))
    assert variants["extracted"]["t_rbl_ns"] == 1.9
    assert variants["extracted"]["meets"]


@pytest.mark.parametrize("times", [(1.2, 2.4), (2.4, 1.2)])
def test_slow_word_fails_in_either_order(times):
    variants = verdicts(complete({("openrcx", 0): times[0], ("openrcx", 15): times[1]}))
    assert variants["openrcx"]["t_rbl_ns"] == 2.4
    assert not variants["openrcx"]["meets"]
    assert variants["extracted"]["meets"]


@pytest.mark.parametrize("times, misses", [((None, 0.8), [0]), ((0.8, None), [15]), ((None, None), [0, 15])])
def test_miss_never_meets(times, misses):
    variants = verdicts(complete({("extracted", 0): times[0], ("extracted", 15): times[1]}))
    assert variants["extracted"]["t_rbl_ns"] is None
    assert variants["extracted"]["misses"] == misses
    assert variants["extracted"]["meets"] is False


@pytest.mark.parametrize("time, meets", [(2.0, True), (2.0001, False)])
def test_target(time, meets):
    assert verdicts(complete({("extracted", 15): time}))["extracted"]["meets"] is meets


@pytest.mark.parametrize("stress", [(1.42, 1.51), (1.51, 1.42)])
def test_largest_stress_in_either_order(stress):
    variants = verdicts(complete({("extracted", "stress", 0): stress[0], ("extracted", "stress", 15): stress[1]}))
    assert variants["extracted"]["sn_rbl_v"] == 1.51
    assert not variants["extracted"]["within_rating"]


def test_other_corners_do_not_count():
    rows = complete() + [row("extracted", "tt", "0", 0, crossing=None), row("extracted", "ff", "0", 15, crossing=3.0)]
    assert verdicts(rows)["extracted"]["meets"]


@pytest.mark.parametrize("peaks", [(-0.04, 0.31), (0.31, -0.04)])
def test_read_one_above_trip(peaks):
    rows = complete()
    ones = [entry for entry in rows if entry["variant"] == "extracted" and entry["stored"] == "1"]
    for entry, peak in zip(ones, peaks):
        entry["rbl_peak_v"] = peak
    variants = verdicts(rows)
    assert variants["extracted"]["rbl_one_v"] == 0.31
    assert not variants["extracted"]["ones_clear"]


def test_absent_read_is_an_error():
    rows = [entry for entry in complete() if not (entry["variant"] == "openrcx" and entry["word"] == 15
                                                  and entry["stored"] == "0")]
    with pytest.raises(StudyError, match=r"^openrcx: no ss read of '0' of word 15$"):
        verdicts(rows)


def test_summary_and_table_name_a_miss():
    rows = complete({("extracted", 0): None})
    text = summary(rows)
    assert "extracted: misses 2 ns at ss, RBL never reaches 0.3 V within the pulse for word 0\n" in text
    assert "openrcx: meets 2 ns at ss for words 0 and 15 (1.000 ns)" in text
    assert "| extracted | ss | '0' | 0 | miss |" in table(rows)
    assert "| extracted | miss | no |" in table(rows)


def test_csv_writes_miss(tmp_path):
    entry = {**row("extracted", "ss", "0", 0, crossing=None), "window_ns": 19.98, "rbl_start_v": -0.05,
             "run_s": 17.0}
    write_csv([entry], tmp_path / "results.csv")
    with open(tmp_path / "results.csv") as stream:
        written = list(csv.DictReader(stream))
    assert written[0]["t_rbl_ns"] == "miss"


# netlist and deck

def test_openrcx_scales_storage_node_to_vdd_only():
    array = load_array(CASES / "array.spice", "openrcx", 0.5)
    assert array.scaled == 16
    assert "Cw0 VDD xr0c0_sn 3.4e-16" in array.text
    assert "Cw1 RBL0 xr0c0_sn 5e-17" in array.text
    assert "Cw2 xr0c0_sn VSS 2e-17" in array.text
    assert "Cw48 RBL0 VDD 9.2085e-16" in array.text


def test_ratio_outside_range(tmp_path):
    with pytest.raises(StudyError, match=r"ratio = 1.5: a derating must lie in \(0, 1\]"):
        load_array(CASES / "array.spice", "openrcx", 1.5)


def test_missing_netlist(tmp_path):
    with pytest.raises(StudyError, match="cannot read the extracted netlist"):
        load_array(tmp_path / "gc_array_16x16.spice", "extracted", 0.5)


def test_netlist_without_word_15(tmp_path):
    path = tmp_path / "gc_array_16x16.spice"
    path.write_text(read("array.spice").replace("xr15c0_sn", "xr15c0_node"))
    with pytest.raises(StudyError, match="has no net xr15c0_sn"):
        load_array(path, "extracted", 0.5)


def test_netlist_with_a_missing_port(tmp_path):
    path = tmp_path / "gc_array_16x16.spice"
    path.write_text(read("array.spice").replace(" RWL7 ", " "))
    with pytest.raises(StudyError, match=r"lacks rwl7"):
        load_array(path, "extracted", 0.5)


def test_netlist_with_an_extra_port(tmp_path):
    path = tmp_path / "gc_array_16x16.spice"
    path.write_text(read("array.spice").replace(" VSS ", " VSS VNEG "))
    with pytest.raises(StudyError, match=r"has unexpected ports VNEG"):
        load_array(path, "extracted", 0.5)


def instance_nets(deck):
    match = re.search(r"^xarray ((?:.*\n\+ )*.*) gc_array_16x16$", deck, re.M)
    return match.group(1).replace("\n+ ", " ").split()


@pytest.mark.parametrize("word", read_column.WORDS)
def test_deck_follows_netlist_port_order(array, word):
    deck, netlist = render(Job("extracted", "ss", "1", word), read_column.DECK.read_text(), array)
    ports = read_column.ports_of(netlist)
    nets = dict(zip(ports, instance_nets(deck)))
    assert len(ports) == len(instance_nets(deck)) == 67
    assert nets[f"xr{word}c0_sn"] == "sn_read"
    assert nets[f"RWL{word}"] == "rwl_read"
    assert nets[f"RWL{15 - word}"] == "0"
    assert nets["WWL0"] == nets["WWL15"] == "wwl_word"
    assert nets["WWL7"] == "wwl_rest"
    assert nets["WBL0"] == "wbl0" and nets["WBL9"] == "wbl_rest"
    assert nets["RBL0"] == "rbl0" and nets["RBL12"] == "rbl12"
    assert nets["VDD"] == "vdd" and nets["VSS"] == "0"


def test_deck_set_up_for_corner(array):
    deck, _ = render(Job("extracted", "ff", "1", 0), read_column.DECK.read_text(), array)
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert ".param vdd=1.32 stored=1" in lines
    assert ".lib cornerMOSlv.lib mos_ff" in lines
    assert ".temp -55" in lines
    assert "set num_threads=1" in lines
    assert "<ports>" not in deck


def test_deck_without_instance_is_refused(array):
    template = read_column.DECK.read_text().replace("xarray <ports>", "xarray")
    with pytest.raises(StudyError, match=r"^extracted_tt_stored0_word15: .*xarray <ports> appears 0 times"):
        render(Job("extracted", "tt", "0", 15), template, array)


def test_job_list():
    assert len(read_column.JOBS) == 24
    assert len({job.name for job in read_column.JOBS}) == 24
    assert {(job.stored, job.word) for job in read_column.JOBS} == {("0", 0), ("0", 15), ("1", 0), ("1", 15)}


# runs

def fake_ngspice(monkeypatch, outcome, log=""):
    def run(command, stdout, **options):
        if isinstance(outcome, Exception):
            raise outcome
        stdout.write(log)
        return read_column.subprocess.CompletedProcess(command, outcome)
    monkeypatch.setattr(read_column.subprocess, "run", run)


def run_job(tmp_path, array, job):
    (tmp_path / ".spiceinit").write_text("")
    return read_column.run_job(job, tmp_path, read_column.DECK.read_text(), tmp_path / ".spiceinit", array)


def test_time_out_is_an_error(monkeypatch, tmp_path, array):
    fake_ngspice(monkeypatch, read_column.subprocess.TimeoutExpired("ngspice", read_column.TIMEOUT_SECONDS))
    with pytest.raises(StudyError, match=r"^extracted_ss_stored0_word0: ngspice did not finish"):
        run_job(tmp_path, array, Job("extracted", "ss", "0", 0))


def test_failed_run_is_an_error(monkeypatch, tmp_path, array):
    fake_ngspice(monkeypatch, 1)
    with pytest.raises(StudyError, match=r"^openrcx_ff_stored1_word15: ngspice exited with 1"):
        run_job(tmp_path, array, Job("openrcx", "ff", "1", 15))


def test_empty_log_is_an_error(monkeypatch, tmp_path, array):
    fake_ngspice(monkeypatch, 0)
    with pytest.raises(StudyError, match=r"^extracted_tt_stored0_word0: the log has no window_ns"):
        run_job(tmp_path, array, Job("extracted", "tt", "0", 0))


def test_missing_ngspice(monkeypatch, tmp_path, array):
    fake_ngspice(monkeypatch, FileNotFoundError(2, "No such file or directory"))
    with pytest.raises(StudyError, match="cannot start ngspice"):
        run_job(tmp_path, array, Job("extracted", "tt", "0", 0))


def test_run_gives_a_row(monkeypatch, tmp_path, array):
    fake_ngspice(monkeypatch, 0, read("miss.txt"))
    found = run_job(tmp_path, array, Job("extracted", "ss", "0", 0))
    assert found["t_rbl_ns"] is None
    assert (found["variant"], found["corner"], found["stored"], found["word"]) == ("extracted", "ss", "0", 0)
    assert (tmp_path / "extracted_ss_stored0_word0" / "gc_array_16x16.spice").is_file()
    assert (tmp_path / "extracted_ss_stored0_word0" / ".spiceinit").is_file()


# command line

def test_ratio_is_required(capsys):
    with pytest.raises(SystemExit):
        read_column.main(["--netlist", str(CASES / "array.spice")])
    assert "--openrcx-ratio" in capsys.readouterr().err


def test_missing_netlist_fails(capsys, tmp_path):
    code = read_column.main(["--openrcx-ratio", "0.5", "--netlist", str(tmp_path / "none.spice"),
                             "--out", str(tmp_path / "out")])
    assert code == 1
    assert "cannot read the extracted netlist" in capsys.readouterr().err
