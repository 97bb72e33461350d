import json
import os
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from sentick.cells import CMP_PORTS, cmp_devices
from sentick.layout.cmp_plan import BUS_SPACE, NTAP_REACH, bus_places, cmp_area_um2, cmp_plan, pmos_reach
from sentick.layout.floorplan import BUS_PITCH, NTAP, Finger
from sentick.layout.ptat_plan import Mos, Row

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sentick" / "layout" / "cmp.py"
FACTS = ROOT / "tests" / "layout_cell_facts.py"
CASE = ROOT / "tests" / "cases" / "cmp_design.json"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def klayout(script, **values):
    env = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)


def facts(gds, ports=CMP_PORTS):
    run = klayout(FACTS, gds=gds, ports=" ".join(ports))
    assert run.returncode == 0, run.stdout + run.stderr
    return json.loads(run.stdout.strip().splitlines()[-1])


def case():
    return json.loads(CASE.read_text())


def sized(w_um, l_um, ng):
    design = case()
    design["cmp"]["devices"] = {name: {"w_um": w_um, "l_um": l_um, "ng": ng} for name in design["cmp"]["devices"]}
    return design


def fingers(design, kind):
    return sum(d.ng for d in cmp_devices(design) if d.type == kind)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("cmp") / "cmp.gds"
    run = klayout(SCRIPT, design=CASE, out=gds)
    assert run.returncode == 0, run.stdout + run.stderr
    return facts(gds)


# DRAWN CELL
def test_every_port_is_labelled_on_its_metal(drawn):
    assert drawn["cell"] == "cmp"
    assert drawn["unlabelled_ports"] == []
    assert drawn["labels"] == sorted(CMP_PORTS)


def test_every_gate_lies_within_reach_of_its_tie(drawn):
    assert drawn["nmos_gates"] == fingers(case(), "nmos") + 2  # dummies beside the input pair
    assert drawn["pmos_gates"] == fingers(case(), "pmos")
    assert drawn["ptaps"] >= 1 and drawn["ntaps"] >= 1
    assert drawn["nmos_beyond_reach"] == []
    assert drawn["pmos_beyond_reach"] == []


def test_area_is_the_plans(drawn):
    assert drawn["area_um2"] == pytest.approx(cmp_area_um2(case()), rel=1e-9)
    assert drawn["area_um2"] < 1000


def test_a_tall_pmos_cell_is_drawn_with_its_ntaps_in_reach(tmp_path):
    path, gds = tmp_path / "design.json", tmp_path / "cmp.gds"
    path.write_text(json.dumps(sized(10.0, 0.5, 1)))
    run = klayout(SCRIPT, design=path, out=gds)
    assert run.returncode == 0, run.stdout + run.stderr
    found = facts(gds)
    assert found["ntaps"] == 2
    assert found["pmos_beyond_reach"] == [] and found["nmos_beyond_reach"] == []
    assert found["unlabelled_ports"] == []


# BAD INPUTS
def test_a_missing_design_file_fails(tmp_path):
    gds = tmp_path / "cmp.gds"
    run = klayout(SCRIPT, design=tmp_path / "absent.json", out=gds)
    assert run.returncode != 0
    assert "absent.json" in run.stdout + run.stderr
    assert not gds.exists()


def test_a_record_without_a_size_fails(tmp_path):
    design = case()
    del design["cmp"]["devices"]["MT2"]
    path, gds = tmp_path / "design.json", tmp_path / "cmp.gds"
    path.write_text(json.dumps(design))
    run = klayout(SCRIPT, design=path, out=gds)
    assert run.returncode != 0
    assert "no size for MT2" in run.stdout + run.stderr
    assert not gds.exists()
    with pytest.raises(KeyError, match="no size for MT2"):
        cmp_area_um2(design)


def test_a_garbled_size_fails(tmp_path):
    design = case()
    design["cmp"]["devices"]["MB2P"]["w_um"] = "1.0u"
    path, gds = tmp_path / "design.json", tmp_path / "cmp.gds"
    path.write_text(json.dumps(design))
    run = klayout(SCRIPT, design=path, out=gds)
    assert run.returncode != 0
    assert "MB2P: w_um is '1.0u', not a number" in run.stdout + run.stderr
    assert not gds.exists()


@pytest.mark.parametrize("change, message", [
    ({}, "the design record has no cmp devices"),
    ({"MP3": "0.15/10"}, "MP3: the size '0.15/10' is no table"),
    ({"MT1": {"w_um": float("nan"), "l_um": 10.0}}, "MT1: w_um is nan"),
    ({"MB1N": {"w_um": 0.15, "l_um": True}}, "MB1N: l_um is True"),
])
def test_a_size_that_is_no_number_is_refused(change, message):
    design = case()
    if change:
        design["cmp"]["devices"].update(change)
    else:
        del design["cmp"]
    with pytest.raises(ValueError, match=message):
        cmp_plan(design)


@pytest.mark.parametrize("w_um, l_um, refused", [(0.15, 0.13, False), (0.14, 0.13, True), (0.15, 0.125, True)])
def test_sizes_at_the_kits_least_are_drawn_and_below_refused(w_um, l_um, refused):
    design = case()
    design["cmp"]["devices"]["MB2N"] = {"w_um": w_um, "l_um": l_um, "ng": 1}
    if refused:
        with pytest.raises(ValueError, match="MB2N: a finger of w .* below the kit's"):
            cmp_plan(design)
    else:
        assert cmp_plan(design).area_um2 > 0


def test_a_finger_off_the_grid_is_refused():
    design = case()
    design["cmp"]["devices"]["MT1"].update(w_um=1.001, ng=2)
    with pytest.raises(ValueError, match="MT1"):
        cmp_plan(design)


def test_an_unmatched_pair_is_refused():
    design = case()
    design["cmp"]["devices"]["MN2"]["w_um"] = 2.5
    with pytest.raises(ValueError, match="MN1 and MN2 are matched"):
        cmp_plan(design)


# PLAN
def test_every_device_is_placed_once():
    design = case()
    placed = Counter(p.tag for p in cmp_plan(design).placed if p.cell in ("nmos", "pmos"))
    assert placed.pop("dummy") == 2
    assert placed == Counter({d.name: d.ng for d in cmp_devices(design)})


@pytest.mark.parametrize("w_um, l_um, ng", [(0.15, 0.13, 1), (10.0, 10.0, 1), (0.6, 0.13, 4), (40.0, 10.0, 4),
                                            (1.2, 2.0, 3)])
def test_the_corners_of_the_sizes_are_planned(w_um, l_um, ng):
    design = sized(w_um, l_um, ng)
    plan = cmp_plan(design)
    assert sorted(net for net, _, _ in plan.labels) == sorted(CMP_PORTS)
    placed = Counter(p.tag for p in plan.placed if p.cell in ("nmos", "pmos"))
    assert placed.pop("dummy") == 2
    assert placed == Counter({d.name: d.ng for d in cmp_devices(design)})


def test_a_longer_tail_grows_the_cell():
    design = case()
    small = cmp_area_um2(design)
    design["cmp"]["devices"]["MT1"]["l_um"] = 12.0
    assert cmp_area_um2(design) > small


def test_every_port_has_a_bus_of_its_own():
    plan = cmp_plan(case())
    ports = [plan.buses[net] for net in CMP_PORTS]
    others = [x for net, x in plan.buses.items() if net not in CMP_PORTS]
    assert len(set(ports)) == len(ports)
    assert not set(ports) & set(others)
    for net, metal, box in plan.labels:
        assert metal == "Metal3"
        assert (box[0] + box[2]) // 2 == plan.buses[net]
        assert plan.spans[net][0] <= (box[1] + box[3]) // 2 <= plan.spans[net][1]


@pytest.mark.parametrize("apart, shared", [(BUS_SPACE, True), (BUS_SPACE - 5, False)])
def test_buses_share_an_x_only_with_room_between(apart, shared):
    spans = {"a": (0, 5000), "b": (5000 + apart, 9000), "p": (0, 9000)}
    places = bus_places(spans, ("p",), 100)
    assert places["p"] == 100
    assert places["a"] == 100 + BUS_PITCH
    assert (places["b"] == places["a"]) is shared


def pmos_row(y, height):
    finger = Finger("MP3", 0, 1000, height, (0, height), (300, 700))
    return Row("pmos", [Mos(finger, ("o2", "o1", "vdd"), {"o2": "down", "vdd": "up"}, "down")], "vdd", y=y)


@pytest.mark.parametrize("gap, beyond", [(NTAP_REACH, False), (NTAP_REACH + 5, True)])
def test_a_pmos_row_just_past_the_ntaps_reach_is_found(gap, beyond):
    under = [pmos_row(0, 2000), Row("ntap", [], "vdd", y=gap)]
    over = [Row("ntap", [], "vdd", y=0), pmos_row(NTAP + gap - 2000, 2000)]
    assert pmos_reach(under) == (0 if beyond else None)
    assert pmos_reach(over) == (1 if beyond else None)
