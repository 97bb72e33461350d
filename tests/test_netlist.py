import copy
import json

import pytest

from conftest import ROOT
from sentick.cells import mvb_devices, mvb_topology
from sentick.netlist import compare, hdl21_gen, plain

DESIGN = json.loads((ROOT / "designs" / "fref2m.json").read_text())


def test_writers_agree_device_by_device():
    assert compare.differences(hdl21_gen.mvb_netlist(DESIGN), plain.mvb_netlist(DESIGN), "mvb") == []


def test_every_paper_device_is_an_instance():
    _, devices = compare.read_subckt(hdl21_gen.mvb_netlist(DESIGN), "mvb")
    assert sorted(devices) == sorted(f"x{name}" for name, _, _ in mvb_topology(DESIGN))
    assert all(params.get("m", 1) == 1 for _, _, params in devices.values())


def test_committed_schematic_is_the_generator_output():
    assert (ROOT / "cells" / "mvb.spice").read_text() == hdl21_gen.mvb_netlist(DESIGN)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_size_difference_is_found_both_ways(first, second):
    a, b = copy.deepcopy(DESIGN), copy.deepcopy(DESIGN)
    a["mvb"]["devices"]["M9"]["w_um"] = first
    b["mvb"]["devices"]["M9"]["w_um"] = second
    found = compare.differences(plain.mvb_netlist(a), plain.mvb_netlist(b), "mvb")
    assert found == [f"xM9: w {first * 1e-6} against {second * 1e-6}"]


def test_swapped_nets_are_found():
    text = plain.mvb_netlist(DESIGN)
    swapped = text.replace("xM3 s1 d1 tail", "xM3 tail d1 s1")
    assert any("xM3: nets" in d for d in compare.differences(text, swapped, "mvb"))


@pytest.mark.parametrize("text", [
    "",
    ".subckt mvb vdd vss\nxM1 d g s b sg13_lv_nmos w='2q' l='1u'\n.ends\n",
    ".subckt mvb vdd vss\nxM1 d g s b sg13_lv_nmos w='2u'\n",
    ".subckt mvb vdd vss\nR1 a b 1k\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        compare.read_subckt(text, "mvb")


def test_missing_size_fails():
    broken = copy.deepcopy(DESIGN)
    del broken["mvb"]["devices"]["M5"]
    with pytest.raises(KeyError):
        mvb_devices(broken)
