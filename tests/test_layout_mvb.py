import copy
import json
import os
import subprocess
from pathlib import Path

import pytest

from sentick.cells import C_BITS, MVB_PORTS, Device, mvb_devices
from sentick.layout.floorplan import (CAP_MARGIN, TAP_PSD, finger_shape, finger_size, mvb_area_um2, mvb_plan, nm,
                                      pair_order)
from sentick.layout.fref2m_plan import metal5_boxes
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


def corner(ng, pair_end, load_end, side_um):
    """A design at one corner of the sizing space, with the sizing tool's own fixed devices."""
    pick = {key: SPACE[key][load_end] for key in ("load_w", "load_l", "clamp_w", "clamp_l")}
    pair = (ng * SPACE["pair_finger_w"][pair_end], SPACE["pair_l"][pair_end], ng)
    choice = {"pair": pair, "load": (pick["load_w"], pick["load_l"]), "clamp": (pick["clamp_w"], pick["clamp_l"])}
    return {**record(), "mvb": core_part(choice, side_um)}


def placed(plan, tag):
    return [p for p in plan.placed if p.tag == tag]


def count(design, kind):
    return sum(d.ng for d in mvb_devices(design) if d.type == kind)


def plates(plan):
    """Metal5 boxes of every cmim."""
    return [(p.x - CAP_MARGIN, p.y - CAP_MARGIN, p.x + nm(float(p.params["w"][:-1])) + CAP_MARGIN,
             p.y + nm(float(p.params["l"][:-1])) + CAP_MARGIN) for p in plan.placed if p.cell == "cmim"]


def widened(design, w_um):
    """The design with the switches of bit k 2^k w_um wide."""
    design = copy.deepcopy(design)
    for k in range(C_BITS):
        for end in "AB":
            design["mvb"]["devices"][f"MT{k}{end}"]["w_um"] = w_um * 2 ** k
    return design


def draw(tmp_path, design):
    path, gds = tmp_path / "design.json", tmp_path / "mvb.gds"
    path.write_text(json.dumps(design))
    run = klayout(SCRIPT, design=path, out=gds)
    assert run.returncode == 0, run.stdout + run.stderr
    return facts(gds)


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
    assert drawn["nmos_gates"] == count(record(), "nmos") + 4  # two dummies a pair
    assert drawn["ptaps"] >= 1
    assert drawn["gates_beyond_reach"] == []


def test_every_pmos_gate_lies_in_a_tied_well(drawn):
    assert drawn["pmos_gates"] == count(record(), "pmos")
    assert drawn["pmos_outside_wells"] == 0
    assert drawn["untied_wells"] == []
    assert drawn["pmos_beyond_reach"] == []


def test_every_capacitor_is_drawn(drawn):
    assert drawn["mims"] == 1 + C_BITS


def test_area_is_the_floorplans(drawn):
    assert drawn["area_um2"] == pytest.approx(mvb_area_um2(record()), rel=1e-9)
    assert drawn["area_um2"] < 12000


# FACTS SCRIPT ON CASES
@pytest.mark.parametrize("reach_um, beyond", [(19.9, 0), (20.1, 1)])
def test_a_gate_just_past_20_um_is_found(tmp_path, reach_um, beyond):
    gds = tmp_path / "case.gds"
    assert klayout(CASE, kit=False, reach_um=reach_um, unpinned="none", well="tied", out=gds).returncode == 0
    found = facts(gds)
    assert found["nmos_gates"] == 1
    assert len(found["gates_beyond_reach"]) == beyond


@pytest.mark.parametrize("unpinned", ["vdd", "ctrim1", "d2"])
def test_a_label_without_its_pin_shape_is_found(tmp_path, unpinned):
    gds = tmp_path / "case.gds"
    assert klayout(CASE, kit=False, reach_um=1, unpinned=unpinned, well="tied", out=gds).returncode == 0
    assert facts(gds)["unlabelled_ports"] == [unpinned]


@pytest.mark.parametrize("well, untied", [("tied", 0), ("untied", 1)])
def test_a_well_without_its_ntap_is_found(tmp_path, well, untied):
    gds = tmp_path / "case.gds"
    assert klayout(CASE, kit=False, reach_um=1, unpinned="none", well=well, out=gds).returncode == 0
    found = facts(gds)
    assert found["pmos_gates"] == 1
    assert found["pmos_outside_wells"] == 0
    assert len(found["untied_wells"]) == untied
    assert len(found["pmos_beyond_reach"]) == untied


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


@pytest.mark.parametrize("ng, pair_end, load_end, side_um", [(4, 1, 1, 70.0), (2, 0, 0, 25.0), (4, 0, 1, 40.0)])
def test_corners_are_drawn_as_planned(tmp_path, ng, pair_end, load_end, side_um):
    design = corner(ng, pair_end, load_end, side_um)
    found = draw(tmp_path, design)
    assert found["unlabelled_ports"] == []
    assert found["gates_beyond_reach"] == []
    assert found["untied_wells"] == []
    assert found["pmos_beyond_reach"] == []
    assert found["pmos_gates"] == count(design, "pmos")
    assert found["area_um2"] == pytest.approx(mvb_area_um2(design), rel=1e-9)


def test_widened_switches_are_drawn_as_planned(tmp_path):
    design = widened(record(), 3.0)
    found = draw(tmp_path, design)
    assert found["unlabelled_ports"] == []
    assert found["pmos_beyond_reach"] == []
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


def test_the_plan_draws_each_device_once():
    plan = mvb_plan(record())
    for device in mvb_devices(record()):
        assert len(placed(plan, device.name)) == (1 if device.type == "cmim" else device.ng), device.name


@pytest.mark.parametrize("switch", ["nmos", "tg"])
def test_a_switch_type_not_drawn_yet_is_refused(switch):
    design = copy.deepcopy(record())
    design["mvb"]["switch"] = switch
    if switch == "tg":
        for k in range(C_BITS):
            for end in "AB":
                design["mvb"]["devices"][f"MQ{k}{end}"] = dict(design["mvb"]["devices"][f"MT{k}{end}"])
    with pytest.raises(ValueError, match="pmos switches only"):
        mvb_plan(design)


@pytest.mark.parametrize("w_um", [0.3, 1.0, 3.0])
def test_widened_switches_are_planned(w_um):
    plan = mvb_plan(widened(record(), w_um))
    for k in range(C_BITS):
        for end in "AB":
            assert len(placed(plan, f"MT{k}{end}")) == 1


def test_switches_taller_than_c_are_refused():
    with pytest.raises(ValueError, match="cannot wire"):
        mvb_plan(widened(record(), 6.0))


def test_a_matrix_device_of_two_fingers_is_refused():
    design = copy.deepcopy(record())
    design["mvb"]["devices"]["MT1A"]["ng"] = 2
    with pytest.raises(ValueError, match="MT1A"):
        mvb_plan(design)


def test_the_area_follows_the_capacitor():
    design = copy.deepcopy(record())
    small = mvb_area_um2(design)
    design["mvb"]["devices"]["C"]["w_um"] += 5
    design["mvb"]["devices"]["C"]["l_um"] += 5
    assert mvb_area_um2(design) > small


# CAPACITORS AND TAIL ROW
@pytest.mark.parametrize("side_um", [25.0, 40.0, 70.0])
def test_the_capacitors_lie_below_the_ring(side_um):
    plan = mvb_plan(corner(4, 1, 1, side_um))
    ring = min(p.y for p in placed(plan, "ring"))
    boxes = plates(plan)
    assert len(boxes) == 1 + C_BITS
    assert min(box[1] for box in boxes) == plan.bbox[1]
    assert max(box[3] for box in boxes) <= ring - TAP_PSD


@pytest.mark.parametrize("side_um", [25.0, 40.0, 70.0])
def test_the_c_matrix_lies_left_of_c(side_um):
    plan = mvb_plan(corner(4, 1, 1, side_um))
    cap = placed(plan, "C")[0]
    switched = [box for box, p in zip(plates(plan), [p for p in plan.placed if p.cell == "cmim"]) if p.tag != "C"]
    matrix = [p for p in plan.placed if p.tag.startswith(("MT", "MI"))]
    assert len(matrix) == 4 * C_BITS
    assert all(box[2] < cap.x - CAP_MARGIN for box in switched)
    assert all(box[2] < p.x for box in switched for p in matrix)
    assert all(p.x < cap.x - CAP_MARGIN for p in matrix)


# WIDE-METAL SPACE
# The kit's M5.f: 0.6 um beside a Metal5 line wider than 10 um, where the two run side by side over more than
# 10 um. The kit's KLayout deck as installed (run_drc.py --table=metaln) passes this cell drawn with the switched
# caps' plates 0.4 um apart, so the plan's boxes are held to the rule here.
WIDE, RUN, WIDE_SPACE = 10000, 10000, 600  # nm


def wide_space_misses(boxes):
    """Pairs of boxes closer than M5.f allows, with their space and run in nm. Boxes that touch or overlap are one
    shape and are passed over."""
    for box in boxes:
        if box[2] <= box[0] or box[3] <= box[1]:
            raise ValueError(f"box {box} is empty or turned over")
    misses = []
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            if min(a[2] - a[0], a[3] - a[1]) <= WIDE and min(b[2] - b[0], b[3] - b[1]) <= WIDE:
                continue
            gap_x, gap_y = max(b[0] - a[2], a[0] - b[2]), max(b[1] - a[3], a[1] - b[3])
            if gap_x > 0 and gap_y < 0:
                space, run = gap_x, -gap_y
            elif gap_y > 0 and gap_x < 0:
                space, run = gap_y, -gap_x
            else:
                continue
            if space < WIDE_SPACE and run > RUN:
                misses.append((a, b, space, run))
    return misses


def beside(space, run, a_w=15000, b_w=15000):
    """Two boxes a_w and b_w tall, space apart along y, side by side over run."""
    return [(0, 0, 20000, a_w), (20000 - run, a_w + space, 40000 - run, a_w + space + b_w)]


@pytest.mark.parametrize("space, found", [(595, 1), (600, 0)])
def test_a_space_just_under_the_wide_metal_rule_is_found(space, found):
    assert len(wide_space_misses(beside(space, 15000))) == found


@pytest.mark.parametrize("run, found", [(10005, 1), (10000, 0)])
def test_a_run_just_past_10_um_is_found(run, found):
    assert len(wide_space_misses(beside(400, run))) == found


@pytest.mark.parametrize("a_w, b_w, found", [(10005, 300, 1), (300, 10005, 1), (10000, 10000, 0)])
def test_one_line_just_wider_than_10_um_is_enough(a_w, b_w, found):
    assert len(wide_space_misses(beside(400, 15000, a_w, b_w))) == found


def test_the_wide_metal_misses_do_not_depend_on_the_order():
    boxes = beside(400, 15000) + [(50000, 0, 70000, 20000), (70300, 0, 90000, 20000)]
    first = wide_space_misses(boxes)
    last = wide_space_misses(list(reversed(boxes)))
    assert sorted((space, run) for _, _, space, run in first) == sorted((space, run) for _, _, space, run in last)
    assert sorted((space, run) for _, _, space, run in first) == [(300, 20000), (400, 15000)]


def test_touching_boxes_are_one_shape():
    assert wide_space_misses([(0, 0, 20000, 20000), (20000, 0, 20300, 20000), (0, 20000, 20000, 20100)]) == []


@pytest.mark.parametrize("box", [(0, 0, 0, 20000), (20000, 0, 0, 20000), (0, 20000, 20000, 0)])
def test_an_empty_or_turned_box_is_refused(box):
    with pytest.raises(ValueError, match="empty or turned"):
        wide_space_misses([(0, 0, 20000, 20000), box])


@pytest.mark.parametrize("side_um", [25.0, 40.0, 70.0])
def test_the_cells_metal5_keeps_the_wide_metal_space(side_um):
    assert wide_space_misses(metal5_boxes(mvb_plan(corner(4, 1, 1, side_um)))) == []


def test_the_records_metal5_keeps_the_wide_metal_space():
    plan = mvb_plan(record())
    assert len([box for box in plates(plan) if min(box[2] - box[0], box[3] - box[1]) > WIDE]) == 1 + C_BITS
    assert wide_space_misses(metal5_boxes(plan)) == []


def test_the_cell_reaches_from_the_widest_switched_cap_or_the_labels():
    for side_um in (25.0, 40.0, 70.0):
        plan = mvb_plan(corner(4, 1, 1, side_um))
        lefts = [box[0] for box in plates(plan)] + [box[0] for _, _, box in plan.labels]
        assert plan.bbox[0] == min(lefts) == 0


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
