import re
from pathlib import Path

import pytest

from arnica_cells.gaincell import params

BENCHES = Path(__file__).resolve().parents[1] / "benches"
DECKS = [BENCHES / "park.sp", BENCHES / "park_step.sp"]


def lines(text):
    """The deck's lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def param(text, name):
    """The number given to name on a .param line of a deck."""
    for line in lines(text):
        if re.match(r"\s*\.param\s", line, re.I):
            for key, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", line):
                if key.lower() == name.lower():
                    return float(value)
    raise ValueError(f"no .param {name} in the deck")


def instances(text, subcircuit):
    """Names of the deck's X lines that call subcircuit."""
    found = []
    for line in lines(text):
        words = line.split()
        if words[0].lower().startswith("x") and words[-1].lower() == subcircuit.lower():
            found.append(words[0])
    return found


@pytest.mark.parametrize("bench", DECKS, ids=lambda path: path.stem)
def test_tap_ratio_of_the_bench_is_that_of_the_parameter_set(bench):
    assert param(bench.read_text(), "k") == pytest.approx(params.load_park().ratio, abs=1e-9)


@pytest.mark.parametrize("bench", DECKS, ids=lambda path: path.stem)
def test_one_write_driver_for_every_column(bench):
    assert len(instances(bench.read_text(), "wbl_driver")) == params.load().columns


def test_the_level_bench_keeps_the_generator_on_from_its_operating_point():
    text = (BENCHES / "park.sp").read_text()
    assert re.search(r"^vpark_en\s+park_en\s+0\s+\{vdd\}\s*$", text, re.M)
    control = text[text.index(".control"):]
    assert control.index("\nop\n") < control.index("error_mv") < control.index("\ntran ")


def test_a_deck_without_its_k_line_is_refused():
    deck = "* no tap\n.param tedge=0.2n\n.csparam target={k * vdd}\n* .param k=0.5\n.end\n"
    with pytest.raises(ValueError, match="no .param k"):
        param(deck, "k")
