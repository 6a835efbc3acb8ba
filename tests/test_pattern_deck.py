import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pattern.sp"
SOURCES = [ROOT / "benches" / "pattern_top.v", ROOT / "benches" / "pattern_stimulus.v",
           *(ROOT / "rtl" / f"{name}.v" for name in ("gc_sequencer", "gc_write_decoder", "gc_read_decoder"))]
FLAGS = ["--timing", "--timescale", "1ps/1ps"]
PORT = re.compile(r"VL_(IN|OUT|INOUT)(?:8|16|32|64|W)?\(&(\w+),(\d+),(\d+)")


def model_ports(folder):
    """Input and output bits in the order that vlnggen's shim hands them to d_cosim."""
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed")
    result = subprocess.run(["verilator", "--cc", *FLAGS, "--prefix", "Vlng", "--Mdir", str(folder), *map(str, SOURCES)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    ports = {"IN": [], "OUT": []}
    for kind, name, msb, lsb in PORT.findall((folder / "Vlng.h").read_text()):
        assert kind != "INOUT", f"{name} is an inout, which the deck does not connect"
        msb, lsb = int(msb), int(lsb)
        if msb == lsb == 0:
            ports[kind].append(name.lower())
        else:
            ports[kind] += [f"{name.lower()}{bit}" for bit in range(msb, lsb - 1, -1)]
    return ports


def deck_ports(name):
    """The digital nets of one XSPICE instance of the deck, as two lists, with the d_ prefix removed."""
    text = re.sub(r"\n\+", " ", DECK.read_text())
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    groups = re.findall(r"\[([^\]]*)\]", line)
    assert len(groups) == 2, line
    stripped = []
    for group in groups:
        nets = group.split()
        assert all(net.startswith("d_") for net in nets), group
        stripped.append([net[2:] for net in nets])
    return stripped


def test_makefile_builds_with_the_same_flags():
    assert f"vlnggen -- {' '.join(FLAGS)} " in (ROOT / "Makefile").read_text()


def test_control_ports_match_the_model(tmp_path):
    ports = model_ports(tmp_path)
    inputs, outputs = deck_ports("actl")
    assert inputs == ports["IN"]
    assert outputs == ports["OUT"]


def test_every_model_output_reaches_an_analog_net():
    _, outputs = deck_ports("actl")
    text = DECK.read_text()
    for net in outputs:
        assert re.search(rf"^adac_{net} \[d_{net}\] \[{net}\] to_block$", text, re.MULTILINE), net


def test_every_sense_output_reaches_the_model():
    inputs, _ = deck_ports("actl")
    text = re.sub(r"\n\+", " ", DECK.read_text())
    line = next(line for line in text.splitlines() if line.startswith("aread "))
    sources, targets = (group.split() for group in re.findall(r"\[([^\]]*)\]", line))
    assert [f"d_{net}" for net in sources] == targets
    assert sorted(sources) == sorted(net for net in inputs if net.startswith("dout"))


def seconds(text):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def post_script():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import pattern
    finally:
        sys.path.pop(0)
    return pattern


def test_capture_lead_follows_the_deck():
    pattern = post_script()
    text = DECK.read_text()
    delay = seconds(re.search(r"d_cosim simulation=\S+ delay=(\S+)", text)[1])
    fall = seconds(re.search(r"dac_bridge\([^)]*t_fall=(\S+?)\)", text)[1])
    assert math.isclose(pattern.CAPTURE_LEAD, delay + fall / 2, rel_tol=1e-9)


def test_capture_thresholds_follow_the_deck():
    pattern = post_script()
    low, high = re.search(r"from_block adc_bridge\(in_low=\{(\S+) \* vdd\} in_high=\{(\S+) \* vdd\}",
                          DECK.read_text()).groups()
    assert (float(low), float(high)) == (pattern.LOW_FRACTION, pattern.HIGH_FRACTION)
