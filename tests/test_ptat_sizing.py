import json
import math
from pathlib import Path

import pytest

from sentick import kit, spice
from sentick.cells import PTAT_TOPOLOGY, ptat_devices
from sentick.netlist import plain
from sentick.sizing import passives, ptat

TABLE = ptat.nmos_table()
UNIT = {"w_um": 1.0, "l_um": 10.0}
SIZES = {
    "mirror": {"w_um": 1.0, "l_um": 4.0},
    "feed_count": 2,
    "replica": {"w_um": 0.15, "l_um": 8.0},
    "cascode": {"w_um": 2.0, "l_um": 1.0},
    "vcas_diode": {"w_um": 0.15, "l_um": 10.0},
    "vcas_feed": {"w_um": 1.0, "l_um": 4.0},
}


def test_un_cox_hand_value():
    # PSP's own beff gives 3.33e-4 to 3.47e-4 at L = 10 um over the same overdrives
    assert ptat.un_cox(TABLE, 10.0) == pytest.approx(3.20e-4, rel=0.01)


def test_eq4_hand_value_where_the_tables_agree():
    # 1/10 at 0.5 uA, gm/ID of M10 near 10.5: R = sqrt(2 / (3.2046e-4 * 0.1 * 0.5e-6)) * (1 - 1/2)
    r, report = ptat.size_r(0.5e-6, TABLE, 1.0, 10.0, 4)
    assert r == pytest.approx(176.65e3, rel=2e-3)
    assert report["used"] == "eq4"
    assert abs(report["eq4_error"]) < 0.02


def test_tables_take_over_in_weak_inversion():
    # the same unit at 0.25 uA sits near gm/ID 13.6, where equation (4) is 15 % off
    r, report = ptat.size_r(0.25e-6, TABLE, 1.0, 10.0, 4)
    assert report["used"] == "tables"
    assert report["eq4_error"] < -0.10
    assert ptat.iref_tables(TABLE, 1.0, 10.0, 4, r) == pytest.approx(0.25e-6, rel=1e-3)


@pytest.mark.parametrize("error, holds", [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False)])
def test_eq4_limit_edge(error, holds):
    assert ptat.eq4_holds(error) is holds


def test_rppd_hand_value():
    # 260 ohm/sq over 10 / 0.512 squares, and 35 ohm um at each end
    assert passives.rppd_ohm(0.5, 10.0) == pytest.approx(5078.125 + 140.0)


@pytest.mark.parametrize("r_ohm, count", [(353.3e3, 14), (20e3, 1)])
def test_rppd_segments(r_ohm, count):
    found, l_um = passives.rppd_segments(r_ohm)
    assert found == count
    assert l_um <= passives.RPPD_MAX_SEGMENT_UM
    assert found * passives.rppd_ohm(0.5, l_um) == pytest.approx(r_ohm, rel=1e-3)


def test_rppd_segment_against_ngspice(tmp_path):
    count, l_um = passives.rppd_segments(353.3e3)
    deck = (f"rppd segment\n{spice.corner_libs()}.temp 27\nV1 a 0 0.05\nXR a 0 0 rppd w=0.5u l={l_um:g}u m=1\n"
            ".control\nop\nlet r_ohm = -v(a) / i(v1)\nprint r_ohm\n.endc\n.end\n")
    found = spice.values(spice.run(deck, tmp_path, timeout=60), ["r_ohm"])["r_ohm"]
    assert passives.rppd_ohm(0.5, l_um) == pytest.approx(found, rel=0.01)


def test_filter_pole_hand_value():
    # 1 uS over 100 um2 at 10.7 fF/um2
    assert ptat.filter_pole_hz(1e-6, 10.0, 10.0) == pytest.approx(148.74e3, rel=1e-3)


def test_filter_is_held_to_five_picofarads():
    size, pole = ptat.size_filter(100e3, 20e-6)
    assert size["w_um"] * size["l_um"] * ptat.MOSCAP_F_PER_UM2 <= 5.01e-12
    assert size["w_um"] / size["ng"] <= ptat.MOS_MAX_FINGER_UM
    assert pole > 100e3


def part():
    return ptat.ptat_part(0.25e-6, 4, UNIT, **SIZES)


def test_part_has_every_device_and_its_counts():
    devices, report = part()
    sizes = devices["devices"]
    assert list(sizes) == [name for name, _, _ in PTAT_TOPOLOGY] + ["RT", "MB"]
    assert (sizes["M11"]["count"], sizes["MF"]["count"]) == (4, 2)
    assert sizes["R"]["count"] == report["r_segments"][0]
    # the fixed segments and 63 RT units, with one bypass switch for each of the six bits
    expanded = ptat_devices({"ptat": devices})
    assert len([d for d in expanded if d.type == "rppd"]) == sizes["R"]["count"] + 63
    assert len([d for d in expanded if d.name.startswith("MB")]) == 6


def test_tables_against_ngspice_operating_point(tmp_path):
    devices, report = part()
    probes = " + ".join(f"@n.xdut.xm11_{i}.nsg13_lv_nmos[ids]" for i in range(1, 5))
    deck = ("ptat operating point\n" + spice.corner_libs() + plain.ptat_netlist({"ptat": devices})
            + "Vdd vdd 0 1.2\nVen en 0 1.2\nXdut vdd 0 en 0 0 0 0 0 en nbias vcas lbias ptat\n.temp 27\n"
            f".control\nop\nlet i10 = @n.xdut.xm10.nsg13_lv_nmos[ids]\nlet i11 = {probes}\nprint i10 i11\n.endc\n.end\n")
    found = spice.values(spice.run(deck, tmp_path, timeout=60), ["i10", "i11"])
    expected = ptat.iref_tables(TABLE, 1.0, 10.0, 4, report["r_drawn_ohm"])
    assert found["i10"] == pytest.approx(expected, rel=0.05)
    assert found["i11"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("call", [
    lambda: ptat.ptat_part(0.0, 4, UNIT, **SIZES),
    lambda: ptat.ptat_part(0.25e-6, 1, UNIT, **SIZES),
    lambda: ptat.ptat_part(0.25e-6, 4, {"w_um": 0.0, "l_um": 10.0}, **SIZES),
    lambda: ptat.ptat_part(0.25e-6, 4, UNIT, **dict(SIZES, feed_count=0)),
    lambda: ptat.size_r(0.0, TABLE, 1.0, 10.0, 4),
    lambda: ptat.iref_tables(TABLE, 1.0, 10.0, 4, -1e5),
    lambda: ptat.iref_tables(TABLE, 1.0, 10.0, 1, 1e5),
    lambda: passives.rppd_segments(-1e5),
    lambda: passives.rppd_segments(1e5, w_um=0.3),
    lambda: ptat.eq4_holds(math.nan),
])
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_record_carries_the_start_up_of_the_sizing():
    record = json.loads((Path(__file__).parent.parent / "designs" / "fref2m.json").read_text())
    devices = record["ptat"]["devices"]
    for name, (w, l) in ptat.FIXED_SIZES.items():
        assert (devices[name]["w_um"], devices[name]["l_um"]) == (w, l), name
    side = kit.cmim_side_for(ptat.STARTUP_CAP_F)
    assert (devices["MS1"]["w_um"], devices["MS1"]["l_um"]) == (side, side)
