import json

import pytest

from conftest import ROOT
from sentick import blocksim
from sentick.blocksim import Result

CORNER = {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs"}
DESIGN = json.loads((ROOT / "tests" / "cases" / "cmp_design.json").read_text())


# ROWS AND POINTS
def test_rows_of_the_block_benches_without_mismatch():
    names = [row["name"] for row in blocksim.limit_rows()]
    assert names == ["freq_error", "idd", "duty", "startup", "supply_sensitivity"]


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        blocksim.limit_rows(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(ValueError):
        blocksim.limit_rows(garbled)
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n')
    with pytest.raises(ValueError, match="no row"):
        blocksim.limit_rows(other)


def test_points_cross_the_at_and_fill_in_the_corner():
    clock = {"at": {"temp": [-40, 27, 85], "vdd": [1.08, 1.2, 1.32], "cload": 1e-12}}
    found = blocksim.points(clock, CORNER)
    assert len(found) == 9 and all(point["cload"] == 1e-12 for point in found)
    startup = blocksim.points({"at": {"ramp": [1e-6, 1e-4], "cload": 1e-12}}, CORNER)
    assert [(p["ramp"], p["temp"], p["vdd"]) for p in startup] == [(1e-6, -40, 1.08), (1e-4, -40, 1.08)]


def test_deck_sets_the_point_once():
    point = {"ramp": 1e-4, "cload": 2e-12, "temp": 85, "vdd": 1.32}
    text = blocksim.deck(DESIGN, "startup", CORNER, point)
    assert ".temp 85\n" in text and ".param vdd=1.32\n" in text
    assert text.count("ramp=") == 1 and ".param ramp=0.0001\n" in text
    assert text.count("cload=") == 1 and ".param cload=2e-12\n" in text
    assert ".lib cornerMOSlv.lib mos_ss" in text and "res_wcs" in text


# WORST AND LIMITS
def result(value, low=45, high=55, where="p"):
    return Result("duty", "clock.duty_pct", value, low, high, "%", where)


@pytest.mark.parametrize("value, holds", [(45, True), (44.99, False), (55, True), (55.01, False), (float("nan"), False)])
def test_limits_at_and_just_past_both_ends(value, holds):
    assert result(value).holds is holds


def test_worst_picks_the_nearest_limit_in_both_orders():
    low, high = result(46.0, where="low"), result(54.5, where="high")
    assert blocksim.worst([low, high])[0].where == "high"
    assert blocksim.worst([high, low])[0].where == "high"
    past = result(56.0, where="past")
    assert blocksim.worst([past, low])[0].where == "past"
    assert blocksim.worst([low, past])[0].where == "past"


def test_worst_of_a_one_sided_row_in_both_orders():
    a = Result("idd", "clock.idd_ua", 6.0, None, 8, "uA", "a")
    b = Result("idd", "clock.idd_ua", 7.5, None, 8, "uA", "b")
    assert blocksim.worst([a, b])[0].where == "b"
    assert blocksim.worst([b, a])[0].where == "b"


def test_table_marks_a_miss():
    text = blocksim.table([result(56.0)])
    assert "MISSED" in text and "45 to 55 %" in text


def test_area_row_just_inside_and_past():
    assert blocksim.area_row(12000).holds
    assert not blocksim.area_row(12000.5).holds
