import copy
import json
import math

import pytest

from conftest import ROOT
from sentick import cli, spice
from sentick.cells import ptat_devices
from sentick.netlist import compare, hdl21_gen, plain

CASE = ROOT / "tests" / "cases" / "ptat_design.json"
DESIGN = json.loads(CASE.read_text())

# EXPECTED INSTANCES
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
EXPECTED = {
    "xM10": (NMOS, ("nbias", "nbias", "vss", "vss")),
    **{f"xM11_{i}": (NMOS, ("c11", "nbias", "rs", "vss")) for i in range(1, 5)},
    "xMC11": (NMOS, ("pbias", "vcas", "c11", "vss")),
    "xMP1": (PMOS, ("nbias", "pbias", "vdd", "vdd")),
    "xMP2": (PMOS, ("pbias", "pbias", "vdd", "vdd")),
    "xR_1": ("rppd", ("rs", "r1", "vss")),
    "xR_2": ("rppd", ("r1", "r2", "vss")),
    "xR_3": ("rppd", ("r2", "r3", "vss")),
    "xR_4": ("rppd", ("r3", "r4", "vss")),
    "xR_5": ("rppd", ("r4", "r5", "vss")),
    "xR_6": ("rppd", ("r5", "rt6", "vss")),
    "xMF_1": (NMOS, ("cf", "nbias", "vss", "vss")),
    "xMF_2": (NMOS, ("cf", "nbias", "vss", "vss")),
    "xMFC": (NMOS, ("lbias", "vcas", "cf", "vss")),
    "xMP3": (PMOS, ("vcas", "pbias", "vdd", "vdd")),
    "xMCB": (NMOS, ("vcas", "vcas", "vss", "vss")),
    "xMS4": (PMOS, ("vcas", "xs", "su", "vdd")),
    "xMD5": (NMOS, ("vcas", "enb", "vss", "vss")),
    "xMR": (PMOS, ("lbias", "lbias", "vdd", "vdd")),
    "xMCF": (NMOS, ("vss", "nbias", "vss", "vss")),
    "xMS1": ("cap_cmim", ("xs", "vss")),
    "xMS2": (PMOS, ("xs", "pbias", "vdd", "vdd")),
    "xMU": (PMOS, ("su", "enb", "vdd", "vdd")),
    "xMS3": (PMOS, ("nbias", "xs", "su", "vdd")),
    "xMD1": (NMOS, ("xs", "enb", "vss", "vss")),
    "xMD2": (NMOS, ("nbias", "enb", "vss", "vss")),
    "xMD3": (PMOS, ("pbias", "en", "vdd", "vdd")),
    "xMD4": (PMOS, ("lbias", "en", "vdd", "vdd")),
    "xMIN": (NMOS, ("enb", "en", "vss", "vss")),
    "xMIP": (PMOS, ("enb", "en", "vdd", "vdd")),
}
# TRIM STRING: bit k has 2^k units between rt(k+1) and rtk, rt0 being vss, and a bypass switch across them
for k in range(6):
    top, bottom = f"rt{k + 1}", ("vss" if k == 0 else f"rt{k}")
    units = 2 ** k
    for i in range(1, units + 1):
        first = top if i == 1 else f"rt{k}_{i - 1}"
        second = bottom if i == units else f"rt{k}_{i}"
        EXPECTED[f"xRT{k}_{i}"] = ("rppd", (first, second, "vss"))
    EXPECTED[f"xMB{k}"] = (NMOS, (top, f"trim{k}", bottom, "vss"))
PORTS = ("vdd", "vss", "en", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "nbias", "vcas", "lbias")


def with_size(name, key, value):
    design = copy.deepcopy(DESIGN)
    design["ptat"]["devices"][name][key] = value
    return design


def test_writers_agree_device_by_device():
    assert compare.differences(hdl21_gen.ptat_netlist(DESIGN), plain.ptat_netlist(DESIGN), "ptat") == []


@pytest.mark.parametrize("writer", [hdl21_gen, plain])
def test_every_instance_is_there_with_its_nets(writer):
    ports, devices = compare.read_subckt(writer.ptat_netlist(DESIGN), "ptat")
    assert ports == PORTS
    assert {inst: (model, nets) for inst, (model, nets, _) in devices.items()} == EXPECTED
    assert all(params.get("m", 1) == 1 for _, _, params in devices.values())


def test_resistor_segments_carry_their_size():
    _, devices = compare.read_subckt(hdl21_gen.ptat_netlist(DESIGN), "ptat")
    assert devices["xR_4"][2] == pytest.approx({"w": 0.5e-6, "l": 60e-6, "m": 1})


def test_count_of_one_is_still_numbered():
    segments = [d for d in ptat_devices(with_size("R", "count", 1)) if d.name.startswith("R_")]
    assert [(d.name, d.nets) for d in segments] == [("R_1", ("rs", "rt6", "vss"))]


def test_device_without_count_keeps_its_name():
    design = copy.deepcopy(DESIGN)
    del design["ptat"]["devices"]["R"]["count"]
    segments = [d for d in ptat_devices(design) if d.name == "R"]
    assert [(d.name, d.nets) for d in segments] == [("R", ("rs", "rt6", "vss"))]


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_size_difference_is_found_both_ways(first, second):
    a, b = with_size("M10", "w_um", first), with_size("M10", "w_um", second)
    found = compare.differences(plain.ptat_netlist(a), hdl21_gen.ptat_netlist(b), "ptat")
    assert found == [f"xM10: w {first * 1e-6} against {second * 1e-6}"]


def test_swapped_resistor_nets_are_found():
    text = plain.ptat_netlist(DESIGN)
    swapped = text.replace("xR_3 r2 r3 vss", "xR_3 r3 r2 vss")
    assert compare.differences(text, swapped, "ptat") == [
        "xR_3: nets ('r2', 'r3', 'vss') against ('r3', 'r2', 'vss')"]


@pytest.mark.parametrize("name, key, value", [
    ("M10", "w_um", 0.0),
    ("MS1", "l_um", -1.0),
    ("MIP", "ng", 0),
    ("M11", "count", 0),
    ("R", "count", -1),
    ("MF", "count", 1.5),
])
def test_bad_size_fails(name, key, value):
    with pytest.raises(ValueError):
        ptat_devices(with_size(name, key, value))


def test_missing_device_fails():
    broken = copy.deepcopy(DESIGN)
    del broken["ptat"]["devices"]["MD3"]
    with pytest.raises(KeyError):
        ptat_devices(broken)


@pytest.mark.parametrize("writer", ["hdl21", "plain"])
def test_cli_writes_both_cells(tmp_path, writer):
    assert cli.main(["netlist", str(CASE), "--out", str(tmp_path), "--writer", writer]) == 0
    assert sorted(p.name for p in tmp_path.iterdir()) == ["mvb.spice", "ptat.spice"]


def test_cli_writes_nothing_for_a_zero_width(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(with_size("MU", "w_um", 0.0)))
    assert cli.main(["netlist", str(path), "--out", str(tmp_path / "cells")]) == 1
    assert not (tmp_path / "cells").exists()


# NGSPICE OPERATING POINT
def supply_current(en_v, folder):
    deck = ("ptat operating point\n" + spice.corner_libs() + plain.ptat_netlist(DESIGN)
            + f"Vdd vdd 0 1.2\nVen en 0 {en_v}\nXdut vdd 0 en 0 0 0 0 0 en nbias vcas lbias ptat\n.temp 27\n"
            ".control\nop\nlet idd_a = -i(vdd)\nprint idd_a\n.endc\n.end\n")
    return spice.values(spice.run(deck, folder, timeout=60), ["idd_a"])["idd_a"]


def test_enabled_cell_has_an_operating_point(tmp_path):
    assert math.isfinite(supply_current(1.2, tmp_path))


def test_disabled_cell_draws_no_current(tmp_path):
    assert abs(supply_current(0.0, tmp_path)) < 1e-9
