import pytest

from conftest import ROOT, listed_miss
from sentick.sizing import drift

REPORT = ROOT / "doc" / "runs" / "core_held_bias.txt"
PTAT_STRONG = {-40.0: 0.70, 27.0: 1.0, 85.0: 1.28}


def test_reads_the_committed_report():
    points = drift.read_sim_lines(REPORT.read_text())
    assert len(points) == 11
    assert drift.pick(points, temp=27.0, vdd=1.2)["f_mhz"] == pytest.approx(1.9365)


def test_garbled_report_fails():
    with pytest.raises(ValueError, match="unreadable figure"):
        drift.read_sim_lines((ROOT / "tests" / "cases" / "core_sim_garbled.txt").read_text())


@pytest.mark.parametrize("text", ["", "# only a comment\n", "core tt: f_mhz=1.9\n"])
def test_empty_or_foreign_report_fails(text):
    with pytest.raises(ValueError):
        drift.read_sim_lines(text)


def test_missing_point_fails():
    points = drift.read_sim_lines(REPORT.read_text())
    with pytest.raises(ValueError):
        drift.pick(points, temp=0.0, vdd=1.2)


def test_slope_hand_value():
    # f doubles while I quadruples: s = 0.5
    assert drift.slope({"f_mhz": 1.0, "i_ua": 1.0}, {"f_mhz": 2.0, "i_ua": 4.0}) == pytest.approx(0.5)
    assert drift.slope({"f_mhz": 2.0, "i_ua": 4.0}, {"f_mhz": 1.0, "i_ua": 1.0}) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        drift.slope({"f_mhz": 1.0, "i_ua": 1.0}, {"f_mhz": 2.0, "i_ua": 1.0})


@pytest.mark.parametrize("ratios", [[0.95, 1.0, 1.08], [1.08, 1.0, 0.95]])
def test_excursion_in_both_orders(ratios):
    assert drift.excursion(ratios) == pytest.approx((-0.05, 0.08))


@pytest.mark.parametrize("high, inside", [(1.0899, True), (1.0901, False)])
def test_temperature_budget_edge(high, inside):
    assert drift.within(drift.excursion([0.95, 1.0, high]), drift.TEMPERATURE_BUDGET) is inside


@pytest.mark.parametrize("low, inside", [(0.9101, True), (0.9099, False)])
def test_temperature_budget_low_edge(low, inside):
    assert drift.within(drift.excursion([low, 1.0, 1.05]), drift.TEMPERATURE_BUDGET) is inside


def test_held_code_hand_value():
    # the core alone +10 % at 85 C, the tail +21 % at s = 0.5 (1.1 x 1.1)
    ratios = drift.held_code_ratios({27.0: 2.0, 85.0: 2.2}, {27.0: 1.0, 85.0: 1.21}, 0.5)
    assert ratios[85.0] == pytest.approx(1.21)


def test_held_code_needs_matching_temperatures():
    with pytest.raises(ValueError):
        drift.held_code_ratios({27.0: 2.0, 85.0: 2.2}, {27.0: 1.0, -40.0: 0.7}, 0.5)


def measured():
    points = drift.read_sim_lines(REPORT.read_text())
    s = drift.slope(drift.pick(points, ib=8e-07), drift.pick(points, ib=1.25e-06))
    return points, s


def test_measured_slope():
    _, s = measured()
    assert 0.7 < s < 0.9


@listed_miss("sentick:miss:held_code_drift")
def test_held_code_temperature_drift_within_budget():
    points, s = measured()
    f = {t: drift.pick(points, temp=t, vdd=1.2)["f_mhz"] for t in PTAT_STRONG}
    ratios = drift.held_code_ratios(f, PTAT_STRONG, s)
    assert drift.within(drift.excursion(ratios.values()), drift.TEMPERATURE_BUDGET)


@listed_miss("sentick:miss:held_bias_supply_drift")
def test_supply_drift_within_budget():
    points, _ = measured()
    f = [drift.pick(points, temp=27.0, vdd=v)["f_mhz"] for v in (1.08, 1.2, 1.32)]
    assert drift.within(drift.excursion([x / f[1] for x in f]), drift.SUPPLY_BUDGET)
