import pytest

from sentick import kit
from sentick.sizing import currents


def crossing(idd_ua, feed_v, highest_feed_v):
    return {"c": 1, "r": 30, "f_hz": 2e6, "saturation": None, "hot_high": {"idd_ua": idd_ua, "i_tail_ua": idd_ua / 3},
            "hot_low": {"feed_v": feed_v}, "hot_low_highest": {"feed_v": highest_feed_v}}


def test_every_mos_corner_is_crossed_with_both_passive_corners():
    found = currents.crossings()
    assert len(found) == 4 * len(kit.MOS_CORNERS)
    assert found["ff_rbcs_cwcs"] == {"name": "ff_rbcs_cwcs", "process": "ff", "res": "bcs", "cap": "wcs"}


@pytest.mark.parametrize("tt_ua, holds", [(1.99, True), (2.01, False)])
def test_the_tt_current_line_fails_just_past_2_ua(tt_ua, holds):
    found = currents.current_lines({"idd_ua": tt_ua}, {"a": crossing(3.0, 0.05, 0.04)})
    assert found[0].value == tt_ua and found[0].holds is holds


@pytest.mark.parametrize("hot_ua, holds", [(3.19, True), (3.21, False)])
def test_the_hot_current_line_fails_just_past_3_2_ua(hot_ua, holds):
    found = currents.current_lines({"idd_ua": 1.9}, {"a": crossing(hot_ua, 0.05, 0.04)})
    assert found[1].value == hot_ua and found[1].holds is holds


@pytest.mark.parametrize("feed_v, holds", [(0.001, True), (-0.001, False)])
def test_the_feed_lines_fail_just_under_zero(feed_v, holds):
    found = currents.current_lines({"idd_ua": 1.9}, {"a": crossing(3.0, feed_v, feed_v)})
    assert found[2].holds is holds and found[3].holds is holds


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_each_line_takes_its_worst_crossing_in_either_order(order):
    rows = {"x": crossing(3.1, 0.02, 0.09), "y": crossing(2.8, 0.07, 0.01)}
    found = currents.current_lines({"idd_ua": 1.9}, {name: rows[name] for name in order})
    assert found[1].value == 3.1 and found[1].run.endswith("highest x")
    assert found[2].value == 0.02 and found[2].run.endswith("worst x")
    assert found[3].value == 0.01 and found[3].run.endswith("worst y")


def test_a_crossing_without_its_figure_fails():
    row = crossing(3.0, 0.05, 0.04)
    del row["hot_low"]["feed_v"]
    with pytest.raises(KeyError):
        currents.current_lines({"idd_ua": 1.9}, {"a": row})


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(ValueError, match="no figure"):
        currents.current_lines({"idd_ua": float("nan")}, {"a": crossing(3.0, 0.05, 0.04)})
