import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "stress"
LIMIT = 1.5


def simulate(folder, deck, *includes, text=None):
    """The case saved as run.sp in the folder and run through ngspice, which writes hold.raw."""
    for name in includes:
        shutil.copy(CASES / name, folder / name)
    (folder / "run.sp").write_text(text if text is not None else (CASES / deck).read_text())
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    assert (folder / "hold.raw").is_file()
    return folder


def post(folder, *arguments, environment=True):
    """The script run the way the sign-off tool runs a post command."""
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if environment:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "benches/stress.py", "hold.raw", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figure(result):
    assert result.returncode == 0, result.stderr
    first, second = result.stdout.splitlines()
    match = re.fullmatch(r"stress_v = (\S+)", first)
    assert match, first
    assert " = " not in second
    return float(match.group(1)), second


def assert_fails(result, message):
    assert result.returncode != 0
    assert "stress_v" not in result.stdout
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert re.search(message, lines[0]), lines[0]


# figures

def test_unshared_pair_does_not_count(tmp_path):
    volts, device = figure(post(simulate(tmp_path, "apart.sp")))
    assert volts == pytest.approx(1.40, abs=1e-6)
    assert volts <= LIMIT
    assert device == "stress device: xp sg13_lv_pmos, g (b) to d (a), 1.4 V at 1 ns"


def test_device_over_limit(tmp_path):
    volts, device = figure(post(simulate(tmp_path, "over.sp")))
    assert volts == pytest.approx(1.51, abs=1e-6)
    assert volts > LIMIT
    assert device == "stress device: xwrite sg13_lv_pmos, g (wl) to d (sn), 1.51 V at 5.1 ns"


@pytest.mark.parametrize("peak_a, peak_b, worst, peak", [
    (1.45, 1.3, "xa sg13_lv_nmos, g (0) to d (a), 1.45 V at 2 ns", 1.45),
    (1.3, 1.45, "xb sg13_lv_nmos, d (0) to g (b), 1.45 V at 5 ns", 1.45),
])
def test_worst_in_either_order(tmp_path, peak_a, peak_b, worst, peak):
    text = (CASES / "order.sp").read_text().replace(".param peak_a=1.3 peak_b=1.45",
                                                    f".param peak_a={peak_a} peak_b={peak_b}")
    assert f"peak_a={peak_a} peak_b={peak_b}" in text
    volts, device = figure(post(simulate(tmp_path, None, text=text)))
    assert volts == pytest.approx(peak, abs=1e-6)
    assert device == f"stress device: {worst}"


def test_device_inside_subcircuits(tmp_path):
    volts, device = figure(post(simulate(tmp_path, "hierarchy.sp")))
    assert volts == pytest.approx(1.45, abs=1e-6)
    assert device == "stress device: xrow.xc1.xw sg13_lv_pmos, g (wwl1) to d (xrow.xc1.sn), 1.45 V at 2.5 ns"


@pytest.mark.parametrize("line", ['.include "include_cells.spice"', ".INCLUDE include_cells.spice"])
def test_include_followed(tmp_path, line):
    text = (CASES / "include.sp").read_text().replace('.include "include_cells.spice"', line)
    assert line in text
    volts, device = figure(post(simulate(tmp_path, None, "include_cells.spice", text=text)))
    assert volts == pytest.approx(1.3, abs=1e-6)
    assert device.startswith("stress device: xcell.xm sg13_lv_pmos, g (wl) to d (vdd), 1.3 V")


def test_kit_resistor_passed_over(tmp_path):
    volts, device = figure(post(simulate(tmp_path, "resistor.sp")))
    assert volts == pytest.approx(1.2, abs=1e-6)
    assert device.startswith("stress device: xn sg13_lv_nmos")


def test_folder_option(tmp_path):
    volts, _ = figure(post(simulate(tmp_path, "apart.sp"), "--dir", str(tmp_path), environment=False))
    assert volts == pytest.approx(1.40, abs=1e-6)


# failures

def test_missing_deck(tmp_path):
    simulate(tmp_path, "apart.sp")
    (tmp_path / "run.sp").unlink()
    assert_fails(post(tmp_path), r"run\.sp: cannot read")


def test_missing_include(tmp_path):
    simulate(tmp_path, "include.sp", "include_cells.spice")
    (tmp_path / "include_cells.spice").unlink()
    assert_fails(post(tmp_path), r"include_cells\.spice: cannot read")


@pytest.mark.parametrize("deck, message", [
    ("short_instance.sp", r"sg13_lv_nmos needs 4 nodes, not 3"),
    ("unknown_subckt.sp", r"nokit_cell is neither an lv model nor a \.subckt"),
    ("port_count.sp", r"pair has 2 ports, the instance gives 3"),
    ("open_subckt.sp", r"\.subckt pair has no \.ends"),
])
def test_garbled_deck(tmp_path, deck, message):
    simulate(tmp_path, "apart.sp")
    shutil.copy(CASES / deck, tmp_path / "run.sp")
    assert_fails(post(tmp_path), message)


def test_no_lv_device(tmp_path):
    assert_fails(post(simulate(tmp_path, "no_device.sp")), r"no sg13_lv_pmos or sg13_lv_nmos instance")


def test_missing_raw(tmp_path):
    shutil.copy(CASES / "apart.sp", tmp_path / "run.sp")
    assert_fails(post(tmp_path), r"hold\.raw: raw file is missing")


def test_garbled_raw(tmp_path):
    simulate(tmp_path, "apart.sp")
    (tmp_path / "hold.raw").write_bytes(b"junk\x00\x01\x02")
    assert_fails(post(tmp_path), r"hold\.raw: ")


def test_truncated_raw(tmp_path):
    simulate(tmp_path, "apart.sp")
    raw = (tmp_path / "hold.raw").read_bytes()
    (tmp_path / "hold.raw").write_bytes(raw[:len(raw) - 100])
    assert_fails(post(tmp_path), r"hold\.raw: cannot read the raw file")


def test_no_time_vector(tmp_path):
    assert_fails(post(simulate(tmp_path, "operating_point.sp")), r"hold\.raw: no time vector")


def test_terminal_not_saved(tmp_path):
    assert_fails(post(simulate(tmp_path, "saved.sp")), r"no voltage in the raw file for xn g \(b\)")


def test_no_folder(tmp_path):
    assert_fails(post(tmp_path, environment=False), r"no run folder")
