import copy
import json
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from sentick.cells import FREF2M_PORTS
from sentick.layout.floorplan import TRACK_PITCH, WIRE, Plan
from sentick.layout.fref2m_plan import (INPUT_APART, SPACE, Fref2mPlan, check_spacing, escape, fref2m_area_um2,
                                        fref2m_plan)

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sentick" / "layout" / "fref2m.py"
FACTS = ROOT / "tests" / "layout_cell_facts.py"
CASE = ROOT / "tests" / "cases" / "cmp_design.json"
RECORD = ROOT / "designs" / "fref2m.json"
LIMITS = ROOT / "signoff" / "fref2m.limits.toml"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
MATCH_TOLERANCE = 200  # nm of wire on each metal, d1 and d2; their Metal3 ways out of mvb differ by 135 nm


def klayout(script, **values):
    env = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)


def case():
    return json.loads(CASE.read_text())


def area_limit():
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    return next(spec["max"] for spec in specs if spec["name"] == "area")


def run_fails(tmp_path, design, message):
    path, gds = tmp_path / "design.json", tmp_path / "fref2m.gds"
    path.write_text(json.dumps(design))
    run = klayout(SCRIPT, design=path, out=gds)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not gds.exists()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("fref2m") / "fref2m.gds"
    run = klayout(SCRIPT, design=CASE, out=gds)
    assert run.returncode == 0, run.stdout + run.stderr
    found = klayout(FACTS, gds=gds, ports=" ".join(FREF2M_PORTS))
    assert found.returncode == 0, found.stdout + found.stderr
    return json.loads(found.stdout.strip().splitlines()[-1])


# DRAWN BLOCK
def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    assert drawn["cell"] == "fref2m"
    assert drawn["unlabelled_ports"] == []
    assert drawn["labels"] == sorted(FREF2M_PORTS)  # the inner nets are labelled in the cells only


def test_the_three_cells_are_placed(drawn):
    assert drawn["children"] == ["cmp", "mvb", "ptat"]


def test_every_gate_lies_within_reach_of_its_tie(drawn):
    assert drawn["nmos_gates"] > 0 and drawn["pmos_gates"] > 0
    assert drawn["nmos_beyond_reach"] == []
    assert drawn["pmos_beyond_reach"] == []


def test_the_bounding_box_is_the_plans_and_within_the_area_row(drawn):
    assert drawn["bbox_um"][:2] == [0, 0]
    assert drawn["area_um2"] == pytest.approx(fref2m_area_um2(case()), rel=1e-9)
    assert drawn["area_um2"] <= 0.9 * area_limit()


# BAD INPUTS
def test_a_record_without_the_comparator_fails(tmp_path):
    design = case()
    del design["cmp"]
    run_fails(tmp_path, design, "the design record has no cmp devices")


def test_a_garbled_comparator_size_fails(tmp_path):
    design = case()
    design["cmp"]["devices"]["MN1"]["l_um"] = "1u"
    run_fails(tmp_path, design, "MN1: l_um is '1u', not a number")


def test_a_record_without_a_core_size_fails():
    design = case()
    del design["mvb"]["devices"]["M9"]
    with pytest.raises(KeyError, match="no size for M9"):
        fref2m_plan(design)


# PLAN
def test_ports_are_labelled_at_the_bottom_edge():
    plan = fref2m_plan(case())
    assert sorted(net for net, _, _ in plan.labels) == sorted(FREF2M_PORTS)
    for _, metal, box in plan.labels:
        assert metal == "Metal4" and box[1] == plan.bbox[1]


def test_metal5_lines_keep_apart():
    plan = fref2m_plan(case())
    lines = [box for layer, box, _ in plan.wires if layer == "Metal5"]
    assert len(lines) == len(plan.links) + len(plan.runs)
    for index, a in enumerate(lines):
        for b in lines[index + 1:]:
            if a[0] < b[2] and b[0] < a[2]:
                assert abs(a[1] - b[1]) >= TRACK_PITCH


def test_metal5_lines_keep_clear_of_the_start_up_cap():
    plan = fref2m_plan(case())
    assert len(plan.keepout) >= 3  # MS1's plate, the pads of its two stacks and any strap to the vss bus
    space = SPACE["Metal5"]
    for layer, box, _ in plan.wires:
        if layer == "Metal5":
            for other in plan.keepout:
                assert (box[2] + space <= other[0] or other[2] + space <= box[0]
                        or box[3] + space <= other[1] or other[3] + space <= box[1])


@pytest.mark.parametrize("apart, clash", [(SPACE["Metal5"], False), (SPACE["Metal5"] - 5, True)])
def test_a_line_near_a_cells_own_metal5_is_refused(apart, clash):
    plan = Fref2mPlan()
    plan.keepout.append((0, 0, 2000, 2000))
    plan.wire("Metal5", "vss", 2000 + apart, 500, 9000, 700)
    if clash:
        with pytest.raises(ValueError, match="Metal5 of vss .* a cell's own Metal5"):
            check_spacing(plan)
    else:
        check_spacing(plan)


def test_a_taller_comparator_sets_the_height():
    design = case()
    low = fref2m_plan(design)
    design["cmp"]["devices"] = {name: {"w_um": 10.0, "l_um": 10.0, "ng": 1} for name in design["cmp"]["devices"]}
    high = fref2m_plan(design)
    cmp = next(i for i in high.instances if i.cell == "cmp")
    assert high.bbox[3] == cmp.bbox[3] > low.bbox[3]
    assert high.area_um2 > low.area_um2


@pytest.mark.parametrize("apart, clash", [(SPACE["Metal4"], False), (SPACE["Metal4"] - 5, True)])
def test_wires_of_two_nets_keep_their_spacing(apart, clash):
    plan = Fref2mPlan()
    plan.wire("Metal4", "a", 0, 0, 200, 1000)
    plan.wire("Metal4", "a", 100, 900, 300, 2000)  # touches the first, one net
    plan.wire("Metal4", "b", 300 + apart, 0, 500 + apart, 1000)
    if clash:
        with pytest.raises(ValueError, match="Metal4 of a .* and of b"):
            check_spacing(plan)
    else:
        check_spacing(plan)


@pytest.mark.parametrize("apart, blocked", [(SPACE["Metal3"], False), (SPACE["Metal3"] - 5, True)])
def test_a_port_way_out_is_checked_against_the_cells_metal(apart, blocked):
    cell = Plan()
    label = (5000, 900, 5290, 1100)
    cell.label("inn", "Metal3", label)
    cell.add("Metal3", 5290, 900, 9000, 1100)  # the port's own track
    cell.add("Metal3", 1000, 1100 + apart, 2000, 1300 + apart)  # another net above the way out
    cell.add("Metal4", 0, 0, 200, 3000)
    if blocked:
        with pytest.raises(ValueError, match="inn port of cmp cannot leave the cell to the left"):
            escape(cell, "cmp", "inn", "Metal3", label, "left")
    else:
        assert escape(cell, "cmp", "inn", "Metal3", label, "left") == ("Metal3", 1000)


# THE COMPARATOR'S INPUTS
def wire_lengths(plan, net):
    """{metal: nm} of a net's wires of the level above, each wire by its long side."""
    lengths = {}
    for layer, box, owner in plan.wires:
        if owner == net and layer.startswith("Metal"):
            lengths[layer] = lengths.get(layer, 0) + max(box[2] - box[0], box[3] - box[1])
    return lengths


def unequal_metals(plan):
    d1, d2 = wire_lengths(plan, "d1"), wire_lengths(plan, "d2")
    return sorted(m for m in set(d1) | set(d2) if abs(d1.get(m, 0) - d2.get(m, 0)) > MATCH_TOLERANCE)


@pytest.fixture(scope="module")
def committed():
    return fref2m_plan(json.loads(RECORD.read_text()))


def test_d1_and_d2_carry_the_same_wiring(committed):
    assert sorted(wire_lengths(committed, "d1")) == sorted(wire_lengths(committed, "d2")) == ["Metal3", "Metal4",
                                                                                             "Metal5"]
    assert unequal_metals(committed) == []


@pytest.mark.parametrize("shift, equal", [(MATCH_TOLERANCE - 50, True), (MATCH_TOLERANCE + 50, False)])
def test_a_shortened_line_of_d2_is_caught(committed, shift, equal):
    plan = copy.deepcopy(committed)
    index = next(k for k, (layer, _, net) in enumerate(plan.wires) if layer == "Metal5" and net == "d2")
    layer, box, net = plan.wires[index]
    plan.wires[index] = (layer, (box[0] + shift, *box[1:]), net)
    assert unequal_metals(plan) == ([] if equal else ["Metal5"])


def test_d2_line_and_d1_run_lie_apart_over_mvb(committed):
    core = next(i for i in committed.instances if i.cell == "mvb")
    low, high = sorted((committed.links["d2"], committed.runs["d1"]))
    assert low - WIRE > core.bbox[3]
    assert high - low >= INPUT_APART


def test_d1_link_lies_one_track_above_the_vdd_line(committed):
    # about 11 um beside vdd make up the 1.4 fF that mvb and cmp draw more on d2
    lines = {net: box for layer, box, net in committed.wires if layer == "Metal5" and net in ("d1", "vdd")
             and (box[1] + box[3]) // 2 == committed.links[net]}
    assert committed.links["d1"] == committed.links["vdd"] + TRACK_PITCH
    assert min(lines["d1"][2], lines["vdd"][2]) - max(lines["d1"][0], lines["vdd"][0]) > 10000


def test_the_cells_set_the_height(committed):
    assert committed.bbox[3] == max(instance.bbox[3] for instance in committed.instances)


# CLK AND O2
CLK_APART = 2000  # nm, clk wiring of the level above to o2's bus


def o2_bus(plan):
    comparator = next(i for i in plan.instances if i.cell == "cmp")
    x = comparator.point(comparator.plan.buses["o2"], 0)[0]
    low, high = comparator.plan.spans["o2"]
    return x - WIRE, comparator.y + low, x + WIRE, comparator.y + high


def clk_beside_o2(plan):
    """clk wires of the level above that share o2's bus's y span and come within CLK_APART of it."""
    bus = o2_bus(plan)
    return [box for _, box, net in plan.wires if net == "clk" and box[1] < bus[3] and bus[1] < box[3]
            and box[0] < bus[2] + CLK_APART and bus[0] < box[2] + CLK_APART]


def test_clk_runs_clear_of_o2(committed):
    assert clk_beside_o2(committed) == []


def test_clk_comes_down_outside_the_comparator(committed):
    comparator = next(i for i in committed.instances if i.cell == "cmp")
    boxes = [box for net, _, box in committed.labels if net == "clk"]
    assert len(boxes) == 1
    assert boxes[0][0] >= comparator.bbox[2] or boxes[0][2] <= comparator.bbox[0]


@pytest.mark.parametrize("apart, beside", [(CLK_APART, False), (CLK_APART - 5, True)])
def test_a_clk_column_moved_next_to_o2_is_caught(committed, apart, beside):
    plan = copy.deepcopy(committed)
    bus = o2_bus(plan)
    index = next(k for k, (layer, box, net) in enumerate(plan.wires) if layer == "Metal4" and net == "clk" and box[1] == 0)
    layer, box, net = plan.wires[index]
    plan.wires[index] = (layer, (bus[2] + apart, box[1], bus[2] + apart + box[2] - box[0], box[3]), net)
    assert bool(clk_beside_o2(plan)) == beside
