import copy
import json
import math
from pathlib import Path

import pytest

from conftest import ROOT
from sentick import gmid, kit
from sentick.sizing import block, decks, facts, passives, trim
from sentick.sizing.budget import worst

RECORD = json.loads((ROOT / "designs" / "fref2m.json").read_text())
TOP = 63


# MATRICES
def test_c_matrix_hand_value():
    devices = passives.c_matrix(2.0e-12, step=0.2)
    fixed = 2.0e-12 / 1.2
    assert passives.held_capacitance(devices) == pytest.approx(2.0e-12, rel=2e-3)
    assert passives.held_capacitance(devices, 0) == pytest.approx(fixed, rel=2e-3)
    assert passives.held_capacitance(devices, 3) == pytest.approx(fixed * 1.6, rel=2e-3)
    assert devices["MT1A"]["w_um"] == pytest.approx(2 * devices["MT0A"]["w_um"])
    assert {"MI0N", "MI0P", "MI1N", "MI1P"} <= set(devices)


def test_nmos_matrix_has_no_inverter():
    assert not any(name.startswith("MI") for name in passives.c_matrix(1e-12, switch="nmos"))


@pytest.mark.parametrize("c, step", [(0.0, 0.2), (1e-12, 0.0), (-1e-12, 0.2)])
def test_bad_c_matrix_request_fails(c, step):
    with pytest.raises(ValueError):
        passives.c_matrix(c, step=step)


def test_r_split_hand_value():
    fixed, lsb = passives.r_split(360e3, ratio=1.6)
    # R(32) = fixed + 31 LSB, R(0) = fixed + 63 LSB
    assert fixed + 31 * lsb == pytest.approx(360e3)
    assert (fixed + 63 * lsb) / fixed == pytest.approx(1.6)
    assert fixed == pytest.approx(360e3 / (1 + 31 * 0.6 / 63))


def test_r_of_code_hand_value():
    # code 5 bypasses bits 0 and 2: 100 + (2 + 8 + 16 + 32) x 10 + 2 x 1
    assert trim.r_of_code(10.0, 100.0, 1.0, 5) == pytest.approx(100 + 58 * 10 + 2)
    assert trim.r_of_code(10.0, 100.0, 0.0, TOP) == pytest.approx(100)


def test_code_steps_hand_value_and_monotonic_with_small_ron():
    steps = trim.code_steps(1000.0, 100e3, 50.0, 0.5)
    assert len(steps) == TOP
    # from code 0 to 1 the LSB is replaced by one Ron
    assert steps[0] == pytest.approx((163e3 / 162.05e3) ** 0.5 - 1)
    assert min(steps) > 0


def test_code_steps_catch_a_switch_as_large_as_the_lsb():
    # with Ron above the LSB, every step that turns the LSB switch on lowers f
    steps = trim.code_steps(1000.0, 100e3, 1500.0, 0.5)
    assert min(steps) < 0
    assert steps[0] < 0 and steps[1] > 0


def test_rt_length_gives_the_lsb():
    length = passives.rt_length_um(2000.0)
    assert passives.rppd_ohm(0.5, length) == pytest.approx(2000.0, rel=0.01)
    with pytest.raises(ValueError):
        passives.rt_length_um(100.0)


# C SWITCH TYPE
def test_high_plates_choose_pmos():
    kind, options = trim.choose_c_switch((0.68, 0.75), 1.08, 0.4e-12, 2e6)
    assert kind == "pmos"
    assert "reason" in options["nmos"]


def test_low_plates_choose_nmos():
    kind, _ = trim.choose_c_switch((0.1, 0.2), 1.08, 0.4e-12, 2e6)
    assert kind == "nmos"


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_least_gate_in_both_orders(first, second):
    options = {"nmos": {"gate_um2": first}, "pmos": {"gate_um2": second}, "tg": {"reason": "too wide"}}
    assert trim.least_gate(options) == ("nmos" if first < second else "pmos")


def test_no_usable_switch_fails():
    with pytest.raises(ValueError, match="no switch type"):
        trim.least_gate({"nmos": {"reason": "off"}, "pmos": {"reason": "off"}})


def test_missing_plates_fail():
    with pytest.raises(ValueError):
        trim.choose_c_switch((), 1.08, 0.4e-12, 2e6)


def test_ron_by_simulation_agrees_with_the_tables(tmp_path):
    # a second simulation: the op deck at tt against the gm/ID tables, one PMOS and one NMOS point
    size = {"w_um": 2.0, "l_um": 0.13, "ng": 1}
    points = [("p", kit.PMOS, size, 0.0, 0.7, 1.1), ("n", kit.NMOS, size, 1.1, 0.0, 0.0)]
    found = trim.ron_points(points, tmp_path, process="tt", temp=27.0)
    gp = trim._conductance(gmid.load(kit.PMOS), 0.7, 0.4, 27.0)
    gn = trim._conductance(gmid.load(kit.NMOS), 1.1, 0.0, 27.0)
    # the tables hold W = 1 um, so a 2 um device differs by a few percent
    assert found["p"] == pytest.approx(1 / (2.0 * gp), rel=0.1)
    assert found["n"] == pytest.approx(1 / (2.0 * gn), rel=0.1)


# SPREAD AND REACH
def reach_points(sf_low=0.87, fs_high=1.17, gap=0.95):
    """Sweep results with the given lowest f at sf_hot and highest at fs_cold, as shares of f0 = 1 Hz."""
    found = {}
    for name, untrimmed, low, high in (("tt", 1.03, 0.77, 1.32), ("sf_hot", 1.18, sf_low, 1.52),
                                       ("fs_cold", 0.91, 0.69, fs_high)):
        points = {(1, 32): {"f_hz": untrimmed}}
        tops = [high * (low / high) ** (c / 3) for c in range(4)]
        for c in range(4):
            points[(c, TOP)] = {"f_hz": tops[c]}
            # gap is f at R code 0 over f at the top R code of the next C code
            points[(c, 0)] = {"f_hz": tops[c + 1] * gap if c < 3 else low}
        found[name] = points
    return found


def test_reach_margins_hand_value():
    reach = trim.spread_and_reach(reach_points(0.87, 1.17), 1.0)
    assert reach["high_margin"] == pytest.approx(0.97 / 0.87)
    assert reach["low_margin"] == pytest.approx(1.17 * 0.94 / 1.03)
    assert reach["corners"]["sf_hot"]["untrimmed"] == pytest.approx(1.18)


def test_reach_just_enough_passes_and_just_short_stops():
    needed = (1 + trim.TRIM_MARGIN) / (1 - trim.EXTRACTION_SHARE)
    sf_low = 0.97 / 1.2
    inside = trim.spread_and_reach(reach_points(sf_low, needed / 1.2 * 1.001), 1.0)
    trim.check_reach(inside)
    short = trim.spread_and_reach(reach_points(sf_low, needed / 1.2 * 0.999), 1.0)
    with pytest.raises(ValueError, match="untrimmed spread lies beyond the reach"):
        trim.check_reach(short)


def test_a_gap_between_c_codes_stops():
    reach = trim.spread_and_reach(reach_points(gap=1.0 / trim.OVERLAP * 1.001), 1.0)
    with pytest.raises(ValueError, match="does not span a C step"):
        trim.check_reach(reach)
    trim.check_reach(trim.spread_and_reach(reach_points(gap=1.0 / trim.OVERLAP * 0.999), 1.0))


def test_missing_sweep_point_fails():
    found = reach_points()
    del found["fs_cold"][(0, TOP)]
    with pytest.raises(KeyError):
        trim.spread_and_reach(found, 1.0)


def test_centred_scale_hand_value():
    design = copy.deepcopy(RECORD)
    design["mvb"]["devices"].update(passives.c_matrix(2e-12, switch=design["mvb"]["switch"]))
    changed, scale = trim.centred(design, {"high_margin": 1.2, "low_margin": 0.9}, 0.8)
    # k = sqrt(0.9 / 1.2) raises f by 1 / k, so C scales by k^(1 / 0.8)
    assert scale == pytest.approx(math.sqrt(0.75) ** 1.25)
    assert passives.held_capacitance(changed["mvb"]["devices"]) == pytest.approx(2e-12 * scale, rel=3e-3)


# LINES AT THE TRIMMED CODES
def corner_row(idd, follower, f_hz=2.0e6, saturation=None):
    margins = {"i_tail_ua": idd / 2.5, "idd_ua": idd, "follower_v": follower, "tail_v": 0.05, "beta_v": 0.03,
               "feed_v": 0.02, "swing_v": 0.15, "vc_v": 0.05}
    return {"c": 1, "r": 20, "f_hz": f_hz, "saturation": saturation, "s": 0.25, "margins": margins}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_trimmed_lines_pick_the_worst_corner_in_both_orders(order):
    rows = {"a": corner_row(2.0, 0.05), "b": corner_row(3.3, -0.01)}
    per_corner = {name: rows[name] for name in order}
    lines = {line.name: line for line in trim.trimmed_lines(per_corner, [0.002, 0.004], 2.0e6, 0.105)}
    supply = lines["supply current of core and bias at the trimmed code, worst corner"]
    assert supply.value == 3.3 and supply.run.endswith("worst b") and not supply.holds
    follower = lines["follower VGS less vdsat less the drain swing at the trimmed code, worst corner"]
    assert follower.value == -0.01 and follower.run.endswith("worst b")


@pytest.mark.parametrize("idd_ua, holds", [(3.19, True), (3.21, False)])
def test_supply_line_edge(idd_ua, holds):
    lines = {line.name: line for line in trim.trimmed_lines({"a": corner_row(idd_ua, 0.05)}, [0.001], 2e6, 0.1)}
    assert lines["supply current of core and bias at the trimmed code, worst corner"].holds is holds


@pytest.mark.parametrize("step, holds", [(0.0299, True), (0.0301, False)])
def test_step_line_edge(step, holds):
    lines = {line.name: line for line in trim.trimmed_lines({"a": corner_row(2.0, 0.05)}, [0.001, step], 2e6, 0.1)}
    assert lines["largest step of f over the R code (model)"].holds is holds


@pytest.mark.parametrize("f_hz, holds", [(2.0299e6, True), (2.0301e6, False), (1.9701e6, True), (1.9699e6, False)])
def test_residual_line_edge(f_hz, holds):
    lines = {line.name: line for line in trim.trimmed_lines({"a": corner_row(2.0, 0.05, f_hz)}, [0.001], 2e6, 0.1)}
    assert lines["trim residual at 27 C and 1.2 V, worst corner"].holds is holds


def test_a_saturated_corner_is_a_failing_line():
    lines = {line.name: line for line in trim.trimmed_lines({"a": corner_row(2.0, 0.05, saturation="low")}, [0.001], 2e6, 0.1)}
    assert not lines["corners where the trim saturates"].holds


def test_missing_corner_figure_fails():
    row = corner_row(2.0, 0.05)
    del row["margins"]["feed_v"]
    with pytest.raises(KeyError):
        trim.trimmed_lines({"a": row}, [0.001], 2e6, 0.1)


# A TRIAL AGAINST THE HELD BENCH
def test_trial_agrees_with_the_held_deck(tmp_path):
    # a second simulation of the same point: the short trial against the held deck's five periods after settling
    corner = facts.locked_corners()["tt"]
    found = trim.trial(RECORD, (1, 32), trim.first_stop(RECORD), corner, tmp_path / "trial")
    held = decks.run_points(RECORD, tmp_path / "held", points=(("p4", 27, 1.2),))["p4"]
    assert found["f_hz"] / 1e6 == pytest.approx(held["f_mhz"], rel=0.003)


# A SPREAD BEYOND THE REACH STOPS THE SIZING
def test_spread_beyond_reach_stops_sentick_size(tmp_path, monkeypatch, capsys):
    from sentick import cli

    needed = (1 + trim.TRIM_MARGIN) / (1 - trim.EXTRACTION_SHARE)
    short = reach_points(0.97 / 1.2, needed / 1.2 * 0.99)
    # the search, the corner stage and the switches are passed by; the sweep returns a reach that falls short
    monkeypatch.setattr(block, "search", lambda *args, **kw: [{"index": 0, "choice": RECORD["search"]["choice"], "score": 0.5,
                                                                "mvb": copy.deepcopy(RECORD["mvb"]),
                                                                "ptat": copy.deepcopy(RECORD["ptat"]), "area_um2": 1.0}])
    monkeypatch.setattr(block, "corner_stage", lambda results, *args, **kw: results)
    monkeypatch.setattr(block, "fit_c", lambda *args, **kw: None)
    monkeypatch.setattr(trim, "trial", lambda *args, **kw: {"s1_low": 0.68, "s1_high": 0.75})
    monkeypatch.setattr(trim, "size_switches", lambda *args, **kw: {})
    monkeypatch.setattr(trim, "sweep", lambda *args, **kw: short)
    spec = ROOT / "specs" / "fref2m.toml"
    out = tmp_path / "design.json"
    assert cli.main(["size", str(spec), "--out", str(out), "--work", str(tmp_path / "work")]) == 1
    printed = capsys.readouterr()
    assert "untrimmed spread lies beyond the reach of the trim codes" in printed.out
    assert "none of the first" in printed.err
    assert not out.exists()


class Trimmed(Exception):
    pass


def test_a_candidate_that_cannot_be_trimmed_gives_way_to_the_next(tmp_path, monkeypatch):
    from sentick import design as records

    def candidate(index):
        return {"index": index, "choice": RECORD["search"]["choice"], "score": 0.5, "area_um2": 1.0,
                "mvb": copy.deepcopy(RECORD["mvb"]), "ptat": copy.deepcopy(RECORD["ptat"])}

    tried = []

    def stage(design, folder, *args, **kw):
        tried.append(Path(folder).name)
        if len(tried) == 1:
            raise trim.ReachError("the R code does not span a C step")
        raise Trimmed

    monkeypatch.setattr(block, "search", lambda *args, **kw: [candidate(7), candidate(3)])
    monkeypatch.setattr(block, "corner_stage", lambda results, *args, **kw: results)
    monkeypatch.setattr(block, "fit_c", lambda *args, **kw: None)
    monkeypatch.setattr(block, "trim_stage", stage)
    spec = records.read_spec(ROOT / "specs" / "fref2m.toml")
    with pytest.raises(Trimmed):
        block.size(spec, tmp_path, log=lambda text: None)
    assert tried == ["cand007", "cand003"]


@pytest.mark.parametrize("w_um, ng", [(3.99, 1), (4.01, 2)])
def test_r_switch_fingers_split_at_four_micrometres(w_um, ng):
    assert trim._finger_grid(w_um)["ng"] == ng


@pytest.mark.parametrize("w_um", [3.37, 6.72, 19.99])
def test_c_switch_is_one_finger_up_to_its_largest_width(w_um):
    size = trim._finger_grid(w_um, trim.SWITCH_MAX_W_UM)
    assert size["ng"] == 1 and size["w_um"] >= w_um
