import json
import os
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from sentick.cells import PTAT_PORTS, ptat_devices
from sentick.layout.floorplan import CAP_TM1_INSET, TM1_HALF, um_text
from sentick.layout.ptat_plan import REACH, ptat_area_um2, ptat_plan

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sentick" / "layout" / "ptat.py"
FACTS = ROOT / "tests" / "layout_ptat_facts.py"
CASE = ROOT / "tests" / "cases" / "ptat_layout_design.json"
RECORD = ROOT / "designs" / "fref2m.json"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def klayout(script, **values):
    env = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)


def case():
    return json.loads(CASE.read_text())


def nmos_fingers(design):
    devices = [d for d in ptat_devices(design) if d.type == "nmos"]
    return sum(d.ng for d in devices) + 4  # dummies at the ends of the mirror and feed rows


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("ptat") / "ptat.gds"
    run = klayout(SCRIPT, design=CASE, out=gds)
    assert run.returncode == 0, run.stdout + run.stderr
    found = klayout(FACTS, gds=gds)
    assert found.returncode == 0, found.stdout + found.stderr
    return json.loads(found.stdout.strip().splitlines()[-1])


# DRAWN CELL
def test_every_port_is_labelled_on_its_metal(drawn):
    assert drawn["cell"] == "ptat"
    assert drawn["unlabelled_ports"] == []


def test_every_nmos_gate_lies_within_reach_of_a_ptap(drawn):
    assert drawn["nmos_gates"] == nmos_fingers(case())
    assert drawn["ptaps"] >= 1
    assert drawn["gates_beyond_reach"] == []


def test_the_start_up_cap_is_one_mim(drawn):
    assert drawn["mims"] == 1


def test_area_is_the_plans(drawn):
    assert drawn["area_um2"] == pytest.approx(ptat_area_um2(case()), rel=1e-9)
    assert drawn["area_um2"] < 8000


# BAD INPUTS
def test_a_missing_design_file_fails(tmp_path):
    gds = tmp_path / "ptat.gds"
    run = klayout(SCRIPT, design=tmp_path / "absent.json", out=gds)
    assert run.returncode != 0
    assert "absent.json" in run.stdout + run.stderr
    assert not gds.exists()


def test_a_record_without_a_size_fails(tmp_path):
    design = case()
    del design["ptat"]["devices"]["MB"]
    path, gds = tmp_path / "design.json", tmp_path / "ptat.gds"
    path.write_text(json.dumps(design))
    run = klayout(SCRIPT, design=path, out=gds)
    assert run.returncode != 0
    assert "no size for MB" in run.stdout + run.stderr
    assert not gds.exists()
    with pytest.raises(KeyError, match="no size for MB"):
        ptat_area_um2(design)


def test_a_finger_off_the_grid_is_refused():
    design = case()
    design["ptat"]["devices"]["MCF"]["w_um"] = 14.095
    with pytest.raises(ValueError, match="MCF"):
        ptat_plan(design)


# PLAN
def test_every_device_is_placed_once():
    design = case()
    placed = Counter(p.tag for p in ptat_plan(design).placed if p.cell in ("nmos", "pmos", "rppd", "cmim"))
    expected = Counter({d.name: d.ng for d in ptat_devices(design)})
    assert placed.pop("dummy") == 6
    assert placed == expected


def test_the_start_up_cap_hangs_on_the_xs_and_vss_buses():
    design = case()
    plan = ptat_plan(design)
    cap = next(p for p in plan.placed if p.cell == "cmim")
    side = round(design["ptat"]["devices"]["MS1"]["w_um"] * 1000)
    assert cap.tag == "MS1" and cap.params == {"w": um_text(side), "l": um_text(side)}
    stacks = {p.tag: p for p in plan.placed if p.cell == "via_stack" and p.params["b_layer"] == "Metal4"}
    assert stacks["xs"].params["t_layer"] == "TopMetal1" and stacks["vss"].params["t_layer"] == "Metal5"
    assert stacks["xs"].x == plan.buses["xs"] and stacks["vss"].x == plan.buses["vss"]
    assert cap.y < stacks["xs"].y < cap.y + side and cap.y < stacks["vss"].y < cap.y + side
    strap = plan.shapes["TopMetal1"][0]
    assert strap[0] <= stacks["xs"].x - TM1_HALF and strap[2] > cap.x + CAP_TM1_INSET


@pytest.mark.parametrize("side_um, strapped", [(8.11, False), (4.32, True)])
def test_a_cap_short_of_the_vss_bus_is_strapped_to_it(side_um, strapped):
    design = case()
    design["ptat"]["devices"]["MS1"].update(w_um=side_um, l_um=side_um)
    plan = ptat_plan(design)
    cap = next(p for p in plan.placed if p.cell == "cmim")
    vss = next(p for p in plan.placed if p.tag == "vss" and p.cell == "via_stack")
    straps = plan.shapes.get("Metal5", [])
    assert len(straps) == strapped
    if strapped:
        assert straps[0][0] == cap.x + round(side_um * 1000) and straps[0][2] > vss.x
        assert straps[0][1] < vss.y < straps[0][3]


def test_the_plan_labels_each_port_once():
    assert sorted(net for net, _, _ in ptat_plan(case()).labels) == sorted(PTAT_PORTS)


@pytest.mark.parametrize("count, l_um", [(11, 48.77), (13, 52.0)])
def test_other_resistor_counts_are_planned(count, l_um):
    design = case()
    design["ptat"]["devices"]["R"].update(count=count, l_um=l_um)
    plan = ptat_plan(design)
    assert sum(p.cell == "rppd" for p in plan.placed) == count + 63
    assert sorted(net for net, _, _ in plan.labels) == sorted(PTAT_PORTS)


def test_a_wider_switch_grows_the_cell():
    design = case()
    small = ptat_area_um2(design)
    design["ptat"]["devices"]["MB"]["w_um"] = 24.0
    assert ptat_area_um2(design) > small


def test_each_nmos_row_has_a_ptap_strip_in_reach():
    plan = ptat_plan(case())
    taps = [row.y + row.height for row in plan.rows if row.kind == "ptap"]
    for row in plan.rows:
        if row.kind == "nmos":
            top = max(row.base(p) + p.finger.band[1] for p in row.fingers)
            assert any(0 < top - tap <= REACH for tap in taps)


# FACTS SCRIPT
@pytest.mark.parametrize("reach_um, beyond", [(19.9, 0), (20.1, 1)])
def test_the_facts_find_a_gate_just_past_20_um(tmp_path, reach_um, beyond):
    gds = tmp_path / "case.gds"
    assert klayout(ROOT / "tests" / "cases" / "layout_mvb_case.py", reach_um=reach_um, unpinned="none", well="tied", out=gds).returncode == 0
    run = klayout(FACTS, gds=gds)
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(json.loads(run.stdout.strip().splitlines()[-1])["gates_beyond_reach"]) == beyond
