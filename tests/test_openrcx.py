from pathlib import Path

import klayout.db as db
import pytest

from arnica_cells.study.openrcx import MagicSidewall, OpenRcx, RcxError, facing_edges, lateral

CASES = Path(__file__).parent / "cases" / "openrcx"
HEADING = "Metal 5 OVER 4 UNDER 6"


@pytest.fixture(scope="module")
def kit():
    return OpenRcx(), MagicSidewall()


def bar(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


def metal5(sn, supply, kit):
    openrcx, magic = kit
    return lateral({"Metal5": (sn, supply, HEADING)}, openrcx=openrcx, magic=magic)["Metal5"]


def test_bars_at_minimum_spacing(kit):
    result = metal5(bar(0, 0, 1000, 200), bar(0, 410, 1000, 610), kit)
    assert result["length_um"] == pytest.approx(1.0)
    assert result["openrcx_ff"] == pytest.approx(0.12, rel=0.02)
    assert result["magic_ff"] == pytest.approx(0.23, rel=0.02)


def test_distant_bars_give_nothing(kit):
    assert facing_edges(bar(0, 0, 1000, 200), bar(0, 800, 1000, 1000), 500) == []
    result = metal5(bar(0, 0, 1000, 200), bar(0, 800, 1000, 1000), kit)
    assert result == {"length_um": 0, "magic_ff": 0, "openrcx_ff": 0}


@pytest.mark.parametrize("swap", [False, True])
def test_offset_bars_count_the_facing_part(kit, swap):
    short, long = bar(0, 0, 1000, 200), bar(600, 410, 3000, 610)
    sn, supply = (long, short) if swap else (short, long)
    assert facing_edges(sn, supply, 500) == [(pytest.approx(0.4), pytest.approx(0.21))]
    assert metal5(sn, supply, kit)["openrcx_ff"] == pytest.approx(0.4 * 0.119921)


def test_interpolation(kit):
    openrcx = OpenRcx(CASES / "small.rules")
    assert openrcx.coupling(HEADING, 0.3) == pytest.approx(0.075)
    assert openrcx.coupling(HEADING, 0.6) == pytest.approx(0.025)
    assert kit[0].coupling(HEADING, 0.315) == pytest.approx(0.119921 / 2)


def test_spacing_outside_the_table(kit):
    with pytest.raises(RcxError, match=r"spacing 0.2 um lies outside the table \(0.21 to 2.52 um\)"):
        kit[0].coupling(HEADING, 0.2)
    with pytest.raises(RcxError, match="spacing 0.9 um lies outside"):
        OpenRcx(CASES / "small.rules").coupling(HEADING, 0.9)
    with pytest.raises(RcxError, match="metal5 spacing 0 um lies outside"):
        kit[1].coupling("Metal5", 0)


def test_missing_rules_file():
    with pytest.raises(RcxError, match=r"nokit\.rules: cannot read the rules"):
        OpenRcx(CASES / "nokit.rules")
    with pytest.raises(RcxError, match=r"nokit\.tech: cannot read the rules"):
        MagicSidewall(CASES / "nokit.tech")


def test_garbled_rows():
    with pytest.raises(RcxError, match=r"garbled\.rules:6: 'Metal 5 OVER 4 UNDER 6' row '0.42 0 8.8774e-05' "
                                       "is not four numbers"):
        OpenRcx(CASES / "garbled.rules")
    with pytest.raises(RcxError, match=r"count\.rules:4: 'Metal 5 OVER 4 UNDER 6' declares 3 rows but has 2"):
        OpenRcx(CASES / "count.rules")
    with pytest.raises(RcxError, match=r"garbled\.tech:7: sidewall cap '53\.1x9' is not a number"):
        MagicSidewall(CASES / "garbled.tech")


def test_unknown_heading_and_metal(kit):
    with pytest.raises(RcxError, match="no table 'Metal 5 OVER 9'"):
        kit[0].coupling("Metal 5 OVER 9", 0.21)
    with pytest.raises(RcxError, match=r"no defaultsidewall for metal5 in variant \(lvs\)"):
        MagicSidewall(variant="lvs").coupling("Metal5", 0.21)


@pytest.mark.parametrize("supply", [bar(900, 0, 2000, 200), bar(1000, 0, 2000, 200), bar(1000, 200, 2000, 400)])
def test_sn_touching_supply_fails(kit, supply):
    with pytest.raises(RcxError, match="SN touches or overlaps the supply"):
        metal5(bar(0, 0, 1000, 200), supply, kit)
