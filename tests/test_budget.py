import math

import pytest

from sentick.sizing.budget import Line, table, worst
from sentick.sizing import figures


@pytest.mark.parametrize("value, holds", [(-9.01, False), (-8.99, True), (8.99, True), (9.01, False)])
def test_both_limits_just_inside_and_past(value, holds):
    line = Line("drift", value, -9.0, 9.0, "%")
    assert line.holds is holds
    assert line.margin == pytest.approx(9.0 - abs(value))


@pytest.mark.parametrize("value, holds", [(-0.001, False), (0.001, True)])
def test_lower_limit_only(value, holds):
    assert Line("headroom", value, 0.0, None, "V").holds is holds


@pytest.mark.parametrize("value, holds", [(1.001, False), (0.999, True)])
def test_upper_limit_only(value, holds):
    assert Line("current", value, None, 1.0, "uA").holds is holds


def test_reported_line_has_no_margin():
    line = Line("slope", 0.5)
    assert line.margin is None and line.holds


@pytest.mark.parametrize("value", [float("nan"), None, "0.5", True])
def test_garbled_figure_fails(value):
    with pytest.raises(ValueError):
        Line("drift", value, -9.0, 9.0)


def test_limits_the_wrong_way_round_fail():
    with pytest.raises(ValueError):
        Line("drift", 1.0, 9.0, -9.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_picks_the_least_margin_in_both_orders(order):
    lines = [Line("a", 0.5, 0.0, None), Line("b", 0.1, 0.0, None), Line("c", 3.0)]
    assert worst([lines[k] for k in order]).name == "b"


def test_worst_of_reported_lines_only_fails():
    with pytest.raises(ValueError):
        worst([Line("slope", 0.5)])


def test_table_marks_an_unmet_line():
    text = table([Line("drift", 10.0, -9.0, 9.0, "%", "run a"), Line("slope", 0.5, run="run b")])
    assert "(unmet)" in text.splitlines()[1] and "run b" in text.splitlines()[2]


# SLOPES AND EQUATION (3)
def test_slope_hand_value_in_both_orders():
    # f doubles while I quadruples: s = 0.5
    low, high = {"f_mhz": 1.0, "i_ua": 1.0}, {"f_mhz": 2.0, "i_ua": 4.0}
    assert figures.slope(low, high) == pytest.approx(0.5)
    assert figures.slope(high, low) == pytest.approx(0.5)


@pytest.mark.parametrize("low, high", [
    ({"f_mhz": 1.0, "i_ua": 1.0}, {"f_mhz": 2.0, "i_ua": 1.0}),
    ({"f_mhz": 0.0, "i_ua": 1.0}, {"f_mhz": 2.0, "i_ua": 2.0}),
])
def test_slope_without_a_current_step_fails(low, high):
    with pytest.raises(ValueError):
        figures.slope(low, high)


def test_eq3_ratio_hand_value():
    # 0.8 x 1 uA / (4 x 0.4 pF x 0.25 V) = 2.0 MHz
    assert figures.eq3_ratio({"f_mhz": 2.4, "i_ua": 1.0, "vc_v": 0.25}, 0.4e-12) == pytest.approx(1.2)
    assert figures.eq3_ratio({"f_mhz": 1.0, "i_ua": 1.0, "vc_v": 0.25}, 0.4e-12) == pytest.approx(0.5)


def test_scaled_r_and_tail():
    design = {"ptat": {"devices": {"R": {"w_um": 0.5, "l_um": 50.0, "count": 4}}},
              "mvb": {"devices": {"M9": {"w_um": 2.0, "l_um": 10.0, "ng": 4}}}}
    assert figures.scaled_r(design, 1.05)["ptat"]["devices"]["R"]["l_um"] == pytest.approx(52.5)
    assert figures.scaled_tail(design, 0.9)["mvb"]["devices"]["M9"]["w_um"] == pytest.approx(1.8)
    assert design["mvb"]["devices"]["M9"]["w_um"] == 2.0
    assert not math.isnan(figures.scaled_r(design, 0.95)["ptat"]["devices"]["R"]["l_um"])
