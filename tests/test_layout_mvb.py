import copy
import json
import os
import subprocess
from pathlib import Path

import pytest

from sentick.cells import MVB_PORTS, Device
from sentick.layout.floorplan import finger_size, mvb_area_um2, mvb_plan, pair_order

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
    fingers = sum(sizes[name].get("ng", 1) for name in ("M1", "M2", "M3", "M4", "M9")) + 4  # two dummies a pair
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
