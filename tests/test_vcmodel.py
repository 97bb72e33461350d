import copy
import json
import math

import pytest

from conftest import ROOT
from sentick import kit
from sentick.sizing import vcmodel

CASES = ROOT / "tests" / "cases"
DESIGN = json.loads((CASES / "vcmodel_trial.json").read_text())
NINE = json.loads((CASES / "vcmodel_nine_tt.json").read_text())


def resized(**sizes):
    design = copy.deepcopy(DESIGN)
    for name, (w, l) in sizes.items():
        cell = "ptat" if name == "MR" else "mvb"
        design[cell]["devices"][name] = {"w_um": w, "l_um": l, "ng": 1}
    return design


def rows(*errors):
    return {f"p{i}": {"error": e} for i, e in enumerate(errors)}


# HAND VALUES

def test_swing_of_a_load_alone_against_the_square_law():
    # load and replica of the same L, load twice as wide, the clamp starved. With the slope factor n the
    # replica carries (beta/2n) Vdsat^2 n^2 and the load beta (Vov V - n V^2/2), so at equal currents
    # V = Vdsat (1 - sqrt(1 - 1/2)).
    design = resized(MR=(1.0, 2.0), M5=(2.0, 2.0), M6=(2.0, 2.0), M7=(0.15, 10.0), M8=(0.15, 10.0))
    vsg = vcmodel.replica_vsg(design, 2e-6, 27.0)
    vdsat = vcmodel.tables()[kit.PMOS].vdsat(2.0, vsg, vsg, 27.0)
    hand = vdsat * (1 - math.sqrt(0.5))
    assert vcmodel.swing(design, 2e-6, 2e-6, 27.0, 1.2) == pytest.approx(hand, rel=0.03)


def test_vc_rises_by_n_ut_ln2_when_the_turn_on_current_doubles():
    # weak inversion: the VGS step falls by ln 2 / (gm/ID). DIBL of the 20 mV higher VDS takes about 1 mV.
    low = vcmodel.vc_model(DESIGN, 0.97e-6, 0.72e-6, 27.0, 1.2, 0.1)
    high = vcmodel.vc_model(DESIGN, 0.97e-6, 0.72e-6, 27.0, 1.2, 0.2)
    devices = vcmodel.Devices(DESIGN)
    vgs = vcmodel.pair_vgs(devices, 0.14e-6, 0.4, 27.0, 0.4)
    assert high - low == pytest.approx(math.log(2) / devices.gm_id("M1", vgs, 0.4, 27.0, 0.4), rel=0.06)


def test_f_model_hand_value():
    # C of 20 um square: 600 fF of area and 3.2 fF of fringe, with CT0 of 10 um square at the held C code 1:
    # 150 fF of area and 1.6 fF of fringe, 754.8 fF together and 829.8 fF at wcs (area only scaled)
    design = resized()
    design["mvb"]["devices"]["C"] = {"w_um": 20.0, "l_um": 20.0}
    design["mvb"]["devices"]["CT0"] = {"w_um": 10.0, "l_um": 10.0}
    design["mvb"]["devices"]["CT1"] = {"w_um": 90.0, "l_um": 90.0}
    assert vcmodel.capacitance(design) == pytest.approx(754.8e-15, rel=1e-9)
    assert vcmodel.capacitance(design, "wcs") == pytest.approx(829.8e-15, rel=1e-9)
    assert vcmodel.f_model(design, 1e-6, 0.1, 0.8) == pytest.approx(0.8e-6 / (4 * 754.8e-15 * 0.1), rel=1e-9)


def test_fit_holds_the_reference_point():
    found = vcmodel.fit(DESIGN, NINE)
    p4 = NINE["p4"]
    k = p4["f_mhz"] * 1e6 * 4 * vcmodel.capacitance(DESIGN) * p4["vc_v"] / p4["i_tail_a"]
    assert found["k"] == pytest.approx(k)
    assert 0 < found["turn_on"] < 1
    assert found["points"]["p4"]["error"] == pytest.approx(0.0, abs=1e-6)
    assert found["points"]["p4"]["vc_model_v"] == pytest.approx(p4["vc_v"], rel=1e-6)


@pytest.fixture(scope="module")
def reference_branch():
    p4 = NINE["p4"]
    return vcmodel.branch(DESIGN, p4["i_tail_a"], p4["i_replica_a"], 27.0, 1.2)


def test_fold_lies_below_the_simulated_vc(reference_branch):
    fold = reference_branch["fold"]
    assert 0 < fold["vc"] < NINE["p4"]["vc_v"]
    assert 0 < fold["share"] < 0.5


def test_vc_leaves_the_fold_as_the_drains_slow_down(reference_branch):
    fold = reference_branch["fold"]["vc"]
    small = vcmodel.cycle(DESIGN, reference_branch, 3e-15)["vc"]
    large = vcmodel.cycle(DESIGN, reference_branch, 100e-15)["vc"]
    assert fold < small < 1.3 * fold
    assert large > small


# CHECK

@pytest.mark.parametrize("errors", [(0.01, -0.035, 0.02), (0.02, -0.035, 0.01)])
def test_worst_point_in_both_orders(errors):
    name, error = vcmodel.worst(rows(*errors))
    assert (name, error) == ("p1", -0.035)


@pytest.mark.parametrize("error, inside", [(0.0299, True), (0.0301, False), (-0.0299, True), (-0.0301, False)])
def test_limit_edge(error, inside):
    assert vcmodel.within(rows(0.01, error, -0.005)) is inside


# BAD INPUT

def test_no_reference_point_fails():
    with pytest.raises(ValueError, match="no reference point p4"):
        vcmodel.fit(DESIGN, {name: NINE[name] for name in ("p0", "p8")})


@pytest.mark.parametrize("key, value", [("vc_v", "n/a"), ("i_tail_a", -1e-6), ("f_mhz", math.nan)])
def test_garbled_point_fails(key, value):
    points = copy.deepcopy(NINE)
    points["p4"][key] = value
    with pytest.raises(ValueError, match=key):
        vcmodel.fit(DESIGN, points)


def test_missing_figure_fails():
    points = copy.deepcopy(NINE)
    del points["p4"]["i_replica_a"]
    with pytest.raises(ValueError, match="no i_replica_a"):
        vcmodel.fit(DESIGN, points)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="passive corner"):
        vcmodel.capacitance(DESIGN, "worst")
    with pytest.raises(ValueError, match="MOS corner"):
        vcmodel.loop_gain_op(DESIGN, tmp_path, process="slow")


def test_point_outside_the_tables_fails():
    with pytest.raises(ValueError, match="outside the table"):
        vcmodel.swing(DESIGN, 1e-6, 0.7e-6, 125.0, 1.2)
    with pytest.raises(ValueError, match="no solution"):
        vcmodel.replica_vsg(DESIGN, 1.0, 27.0)


def test_unmatched_core_fails():
    with pytest.raises(ValueError, match="M1 and M2 differ"):
        vcmodel.Devices(resized(M2=(4.0, 0.6)))
    design = resized()
    del design["mvb"]["devices"]["M7"]
    with pytest.raises(KeyError, match="M7"):
        vcmodel.Devices(design)


# NGSPICE

def test_loop_gain_from_the_operating_point_and_from_own_tables(tmp_path):
    op = vcmodel.loop_gain_op(DESIGN, tmp_path / "op")
    assert op["i_tail_a"] == pytest.approx(NINE["p4"]["i_tail_a"], rel=0.01)
    own = vcmodel.own_tables(DESIGN, tmp_path / "own", temps=(27.0,))
    args = (DESIGN, op["i_tail_a"], op["i_replica_a"], 27.0, 1.2)
    own_gain = vcmodel.loop_gain_tables(*args, vcmodel.Devices(DESIGN, own=own))["gain"]
    assert own_gain == pytest.approx(op["gain"], rel=0.01)
    assert vcmodel.loop_gain_tables(*args)["gain"] == pytest.approx(op["gain"], rel=0.05)
    assert op["gain"] > 1


def test_own_tables_reach_the_sources_of_the_pair(tmp_path):
    own = vcmodel.own_tables(DESIGN, tmp_path, temps=(27.0,))
    devices = vcmodel.Devices(DESIGN, own=own)
    shared = vcmodel.Devices(DESIGN)
    # both scale the same W at VSB 0.4 V within the width error of the shared table
    assert devices.current("M1", 0.35, 0.3, 27.0, 0.4) == pytest.approx(shared.current("M1", 0.35, 0.3, 27.0, 0.4),
                                                                       rel=0.3)
    assert devices.current("M1", 0.35, 0.3, 27.0, 0.9) < devices.current("M1", 0.35, 0.3, 27.0, 0.4)
    with pytest.raises(ValueError, match="outside the table"):
        devices.current("M1", 0.35, 0.3, -40.0, 0.4)
