import copy
import json
import os
import subprocess
from pathlib import Path

import pytest

from sentick.cells import MVB_PORTS, Device
from sentick.layout.floorplan import (CAP_MARGIN, TAP_PSD, finger_shape, finger_size, mvb_area_um2, mvb_plan, nm,
                                      pair_order)
from sentick.sizing.block import SPACE
from sentick.sizing.mvb import core_part

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sentick" / "layout" / "mvb.py"
FACTS = ROOT / "tests" / "layout_mvb_facts.py"
CASE = ROOT / "tests" / "cases" / "layout_mvb_case.py"
RECORD = ROOT / "designs" / "fref2m.json"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def klayout(script, kit=True, **values):
    env = dict(os.environ)
    env.pop("KLAYOUT_PATH", None)
    if kit:
        env["KLAYOUT_PATH"] = str(KIT_KLAYOUT)
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)


def facts(gds):
    run = klayout(FACTS, gds=gds)
    assert run.returncode == 0, run.stdout + run.stderr
    return json.loads(run.stdout.strip().splitlines()[-1])


def record():
    return json.loads(RECORD.read_text())


def with_cap(design, side_um):
    design = copy.deepcopy(design)
    design["mvb"]["devices"]["C"] = {"w_um": side_um, "l_um": side_um}
    return design


def corner(ng, pair_end, load_end, side_um):
    """A design at one corner of the sizing space, with the sizing tool's own fixed devices."""
    pick = {key: span[load_end] for key, span in SPACE.items()}
    pair = (ng * SPACE["pair_finger_w"][pair_end], SPACE["pair_l"][pair_end], ng)
    choice = {"pair": pair, "load": (pick["load_w"], pick["load_l"]), "clamp": (pick["clamp_w"], pick["clamp_l"])}
    return {**record(), "mvb": core_part(choice, side_um)}


def placed(plan, tag):
    return [p for p in plan.placed if p.tag == tag]


def activ_top(device):
    _, _, band, _ = finger_shape(nm(float(device.params["w"][:-1])), nm(float(device.params["l"][:-1])))
    return device.y + band[1]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("mvb") / "mvb.gds"
    run = klayout(SCRIPT, design=RECORD, out=gds)
    assert run.returncode == 0, run.stdout + run.stderr
    return facts(gds)


# DRAWN CELL
def test_every_port_is_labelled_on_a_pin_shape(drawn):
    assert drawn["cell"] == "mvb"
    assert drawn["unlabelled_ports"] == []
    assert set(MVB_PORTS) <= set(drawn["labels"])


def test_every_nmos_gate_lies_within_reach_of_a_ptap(drawn):
    sizes = record()["mvb"]["devices"]
    fingers = sum(sizes[name].get("ng", 1) for name in ("M1", "M2", "M3", "M4", "M9", "M9C")) + 4  # two dummies a pair
    assert drawn["nmos_gates"] == fingers
    assert drawn["ptaps"] >= 1
    assert drawn["gates_beyond_reach"] == []


def test_area_is_the_floorplans(drawn):
    assert drawn["area_um2"] == pytest.approx(mvb_area_um2(record()), rel=1e-9)
    assert drawn["area_um2"] < 12000


# FACTS SCRIPT ON CASES
@pytest.mark.parametrize("reach_um, beyond", [(19.9, 0), (20.1, 1)])
def test_a_gate_just_past_20_um_is_found(tmp_path, reach_um, beyond):
    gds = tmp_path / "case.gds"
    assert klayout(CASE, kit=False, reach_um=reach_um, unpinned="none", out=gds).returncode == 0
    found = facts(gds)
    assert found["nmos_gates"] == 1
    assert len(found["gates_beyond_reach"]) == beyond


@pytest.mark.parametrize("unpinned", ["vdd", "d2"])
def test_a_label_without_its_pin_shape_is_found(tmp_path, unpinned):
    gds = tmp_path / "case.gds"
    assert klayout(CASE, kit=False, reach_um=1, unpinned=unpinned, out=gds).returncode == 0
    assert facts(gds)["unlabelled_ports"] == [unpinned]


def test_a_missing_gds_fails(tmp_path):
    run = klayout(FACTS, gds=tmp_path / "absent.gds")
    assert run.returncode != 0
    assert "absent.gds" in run.stdout + run.stderr


def test_a_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    run = klayout(FACTS, gds=gds)
    assert run.returncode != 0
    assert "{" not in run.stdout


def test_the_largest_corner_is_drawn_as_planned(tmp_path):
    design = corner(4, 1, 1, 70.0)
    path, gds = tmp_path / "design.json", tmp_path / "mvb.gds"
    path.write_text(json.dumps(design))
    run = klayout(SCRIPT, design=path, out=gds)
    assert run.returncode == 0, run.stdout + run.stderr
    found = facts(gds)
    assert found["unlabelled_ports"] == []
    assert found["gates_beyond_reach"] == []
    assert found["area_um2"] == pytest.approx(mvb_area_um2(design), rel=1e-9)


def test_the_script_fails_without_the_kit(tmp_path):
    gds = tmp_path / "mvb.gds"
    run = klayout(SCRIPT, kit=False, design=RECORD, out=gds)
    assert run.returncode != 0
    assert "KLAYOUT_PATH" in run.stdout + run.stderr
    assert not gds.exists()


# FLOORPLAN
def finger(w_um, ng, l_um=0.5):
    return Device("M1", "nmos", ("d1", "d2", "s1", "vss"), w_um, l_um, ng)


@pytest.mark.parametrize("w_um, ng, expected", [(0.58, 2, (290, 500)), (0.61, 2, (305, 500)), (0.16, 1, (160, 500))])
def test_finger_sizes_the_kit_draws(w_um, ng, expected):
    assert finger_size(finger(w_um, ng)) == expected


@pytest.mark.parametrize("w_um, ng", [(0.59, 2), (0.155, 1), (2.0, 3)])
def test_finger_sizes_the_kit_breaks_are_refused(w_um, ng):
    with pytest.raises(ValueError):
        finger_size(finger(w_um, ng))


@pytest.mark.parametrize("ng", [2, 4, 6])
def test_pair_order_is_common_centroid(ng):
    order = pair_order(ng)
    centre = {slot: sum(i for i, s in enumerate(order) if s == slot) / ng for slot in "AB"}
    assert order.count("A") == order.count("B") == ng
    assert centre["A"] == centre["B"]


@pytest.mark.parametrize("bigger", ["M1", "M2"])
def test_an_unmatched_pair_is_refused(bigger):
    design = copy.deepcopy(record())
    design["mvb"]["devices"][bigger]["w_um"] *= 2
    with pytest.raises(ValueError, match="M1 and M2"):
        mvb_plan(design)


def test_a_missing_device_is_refused():
    design = copy.deepcopy(record())
    del design["mvb"]["devices"]["C"]
    with pytest.raises(KeyError):
        mvb_plan(design)


def test_the_plan_labels_each_port_once():
    assert sorted(net for net, _, _ in mvb_plan(record()).labels) == sorted(MVB_PORTS)


def test_the_area_follows_the_capacitor():
    design = copy.deepcopy(record())
    small = mvb_area_um2(design)
    design["mvb"]["devices"]["C"]["w_um"] += 5
    design["mvb"]["devices"]["C"]["l_um"] += 5
    assert mvb_area_um2(design) > small


# CAPACITOR AND TAIL ROW
@pytest.mark.parametrize("side_um", [25.0, 70.0])
def test_the_capacitor_lies_below_the_ring(side_um):
    plan = mvb_plan(with_cap(record(), side_um))
    cap = placed(plan, "C")[0]
    ring = min(p.y for p in placed(plan, "ring"))
    assert cap.y - CAP_MARGIN == plan.bbox[1]
    assert cap.y + nm(side_um) + CAP_MARGIN <= ring - TAP_PSD


def test_the_cell_is_as_wide_as_the_rows_or_the_capacitor():
    assert mvb_plan(with_cap(record(), 25.0)).bbox[2] == mvb_plan(with_cap(record(), 40.0)).bbox[2]
    x1, _, x2, _ = mvb_plan(with_cap(record(), 70.0)).bbox
    assert x2 - x1 == nm(70.0) + 2 * CAP_MARGIN


def test_the_cascode_sits_next_to_the_tail_bus():
    plan = mvb_plan(record())
    assert max(p.x for p in placed(plan, "M9C")) < min(p.x for p in placed(plan, "M9"))


def test_tail_fingers_line_up_under_their_gate_bars():
    plan = mvb_plan(record())
    tops = {activ_top(p) for p in placed(plan, "M9") + placed(plan, "M9C")}
    assert len(tops) == 1


# SIZING SPACE
@pytest.mark.parametrize("side_um", [25.0, 70.0])
@pytest.mark.parametrize("load_end", [0, 1])
@pytest.mark.parametrize("pair_end", [0, 1])
@pytest.mark.parametrize("ng", SPACE["pair_ng"])
def test_every_corner_of_the_sizing_space_is_planned(ng, pair_end, load_end, side_um):
    plan = mvb_plan(corner(ng, pair_end, load_end, side_um))
    assert sorted(net for net, _, _ in plan.labels) == sorted(MVB_PORTS)
    assert len(placed(plan, "C")) == 1
