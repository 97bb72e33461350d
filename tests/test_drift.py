import pytest

from conftest import ROOT
from sentick.sizing import drift

REPORT = ROOT / "doc" / "runs" / "held_code.txt"
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_low", "ss_cold_high", "sf_hot", "fs_cold")


def recorded():
    return drift.read_held_lines(REPORT.read_text())


def test_reads_the_committed_report():
    corners = recorded()
    assert sorted(corners) == sorted(CORNERS)
    assert corners["tt"]["f_t_room"] == pytest.approx((2.0357, 2.0357))
    assert corners["tt"]["temp_drift_pct"] == pytest.approx((-0.040773, 1.6894))


def test_drift_hand_value_from_the_frequencies():
    # the bench's own drift against its own printed frequencies
    tt = recorded()["tt"]
    cold, room, hot = (tt[name][0] for name in ("f_t_cold", "f_t_room", "f_t_hot"))
    # the printed frequencies keep five digits, so the two agree to about 0.005 %
    assert tt["temp_drift_pct"] == pytest.approx((100 * (cold / room - 1), 100 * (hot / room - 1)), abs=0.01)


def test_garbled_report_fails():
    with pytest.raises(ValueError, match="unreadable figure"):
        drift.read_held_lines((ROOT / "tests" / "cases" / "held_sim_garbled.txt").read_text())


@pytest.mark.parametrize("text", ["", "# only a comment\n", "core tt: f_mhz=1.9\n",
                                  "held tt: f_mhz=1.9\nheld tt: f_mhz=2.0\n"])
def test_empty_foreign_or_doubled_report_fails(text):
    with pytest.raises(ValueError):
        drift.read_held_lines(text)


def test_missing_corner_or_figure_fails():
    corners = recorded()
    with pytest.raises(ValueError):
        drift.drift(corners, "nokit_corner", "temp_drift_pct")
    with pytest.raises(ValueError):
        drift.drift(corners, "tt", "no_such_figure")


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_worst_corner_in_both_orders(order):
    values = {"a": (-2.0, 1.0), "b": (-0.5, 7.5), "c": (-6.0, 3.0)}
    corners = {name: {"temp_drift_pct": values[name]} for name in order}
    assert drift.worst_corner(corners, "temp_drift_pct") == ("b", (-0.5, 7.5))


@pytest.mark.parametrize("low, high, inside", [(-8.99, 8.99, True), (-9.01, 5.0, False), (-5.0, 9.01, False)])
def test_temperature_budget_edges(low, high, inside):
    assert drift.within((low, high), drift.TEMPERATURE_BUDGET_PCT) is inside


@pytest.mark.parametrize("low, high, inside", [(-1.49, 1.49, True), (-1.51, 0.0, False), (0.0, 1.51, False)])
def test_supply_budget_edges(low, high, inside):
    assert drift.within((low, high), drift.SUPPLY_BUDGET_PCT) is inside


def test_held_code_temperature_drift_at_tt_within_budget():
    assert drift.within(drift.drift(recorded(), "tt", "temp_drift_pct"), drift.TEMPERATURE_BUDGET_PCT)


def test_held_code_supply_drift_at_tt_within_budget():
    assert drift.within(drift.drift(recorded(), "tt", "supply_drift_pct"), drift.SUPPLY_BUDGET_PCT)
