import json
import math

import pytest

from conftest import ROOT
from sentick.cells import mvb_devices, ptat_devices
from sentick.sizing import mismatch

DESIGN = json.loads((ROOT / "designs" / "fref2m.json").read_text())
# the ladder's cases start from the search's feed, one unit of M10, whatever feed the record holds
SEARCHED = json.loads(json.dumps(DESIGN))
SEARCHED["ptat"]["devices"]["MF"] = dict(SEARCHED["ptat"]["devices"]["MF"], w_um=0.5, l_um=10.0, ng=1)
A_VT = {"nmos": 0.0039, "pmos": 0.0022}
LIMITS = (-0.15, 0.15)


# KIT AND SIGMA
def test_the_kit_gives_the_mismatch_of_both_mos_types():
    assert mismatch.vt_mismatch() == A_VT


def test_a_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatch.vt_mismatch(tmp_path / "none.lib")


@pytest.mark.parametrize("text", [".param sg13g2_lv_nmos_delvto_mm = 0.0039\n",
                                  ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_pmos_delvto_mm = x\n",
                                  ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_pmos_delvto_mm = 0\n"])
def test_a_garbled_or_missing_parameter_fails(tmp_path, text):
    path = tmp_path / "mm.lib"
    path.write_text(text)
    with pytest.raises(ValueError):
        mismatch.vt_mismatch(path)


def test_the_sigma_of_one_unit_is_the_hand_value():
    # M10 is 0.5/10 um: 3.9 mV um over sqrt(5 um2) is 1.744 mV
    m10 = mismatch.group_devices(ptat_devices(DESIGN), "M10")
    assert mismatch.group_sigma_v(m10, A_VT) == pytest.approx(0.0039 / math.sqrt(5.0), rel=1e-9)
    assert 1.74e-3 < mismatch.group_sigma_v(m10, A_VT) < 1.75e-3


def test_a_group_of_units_has_the_sigma_of_their_mean():
    units = mismatch.group_devices(ptat_devices(DESIGN), "M11")
    assert len(units) == 4
    assert mismatch.group_sigma_v(units, A_VT) == pytest.approx(0.0039 / math.sqrt(5.0) / 2.0, rel=1e-9)


def test_an_unknown_group_fails():
    with pytest.raises(ValueError):
        mismatch.group_devices(ptat_devices(DESIGN), "MX")


# NETLIST
def test_an_nmos_gate_is_lowered_and_a_pmos_gate_raised():
    deck = mismatch.offset_cells(DESIGN, {("ptat", "MF_1"): 0.001, ("mvb", "M5"): 0.002})
    lines = deck.splitlines()
    assert "Vmm_MF_1 g_mm_mf_1 nbias -0.001" in lines
    assert "Vmm_M5 g_mm_m5 lbias 0.002" in lines
    assert any(line.startswith("xMF_1 cf g_mm_mf_1 vss vss ") for line in lines)
    assert any(line.startswith("xM5 d1 g_mm_m5 vdd vdd ") for line in lines)
    # each source sits inside its own cell
    assert lines.index("Vmm_M5 g_mm_m5 lbias 0.002") < lines.index(".ends")


def test_an_offset_on_a_device_that_is_not_there_fails():
    with pytest.raises(ValueError):
        mismatch.offset_cells(DESIGN, {("ptat", "M99"): 0.001})


def test_every_group_runs_up_and_down_once():
    found, sigmas = mismatch.jobs(DESIGN, A_VT)
    assert found[0] == ("nominal", {})
    assert len(found) == 1 + 2 * len(mismatch.GROUPS) and len(sigmas) == len(mismatch.GROUPS)
    up, down = dict(found)["MF_up"], dict(found)["MF_down"]
    assert up == {key: -value for key, value in down.items()} and list(up.values())[0] > 0


def test_a_run_without_a_frequency_at_27_c_fails():
    with pytest.raises(ValueError):
        mismatch.drifts_of({"t_cold": 1.9, "t_room": 0.0, "t_hot": 2.1})


# SPREAD AND LINES
def test_the_spread_is_the_root_sum_of_squares_of_half_differences():
    results = {"A_up": {"cold": -0.10, "hot": 0.07}, "A_down": {"cold": -0.04, "hot": 0.05},
               "B_up": {"cold": -0.06, "hot": 0.06}, "B_down": {"cold": -0.10, "hot": 0.06}}
    table, total = mismatch.spread(results, {"A": 0.001, "B": 0.002})
    assert table["A"]["cold_per_sigma"] == pytest.approx(-0.03)
    assert table["B"]["cold_per_sigma"] == pytest.approx(0.02)
    assert total["cold"] == pytest.approx(math.sqrt(0.03 ** 2 + 0.02 ** 2))
    assert total["hot"] == pytest.approx(0.01)


def test_the_spread_of_no_group_fails():
    with pytest.raises(ValueError):
        mismatch.spread({}, {})


@pytest.mark.parametrize("cold, holds", [(-0.0674, True), (-0.0676, False)])
def test_the_cold_line_fails_just_past_the_margin_of_the_row(cold, holds):
    # -15 % times 0.85 is -12.75 %; 3 sigma of 2 % leaves the nominal -6.75 % at the edge
    lines = mismatch.mismatch_lines({"cold": cold, "hot": 0.05}, {"cold": 0.02, "hot": 0.01}, LIMITS)
    assert lines[0].holds is holds and lines[1].holds


@pytest.mark.parametrize("hot, holds", [(0.0674, True), (0.0676, False)])
def test_the_hot_line_fails_just_past_the_margin_of_the_row(hot, holds):
    lines = mismatch.mismatch_lines({"cold": -0.05, "hot": hot}, {"cold": 0.01, "hot": 0.02}, LIMITS)
    assert lines[1].holds is holds and lines[0].holds


def test_the_limits_are_the_specifications_row():
    assert mismatch.row_limits() == (-0.15, 0.15)


def test_a_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "freq_error"\nmin = -15\nmax = 15\nunit = "%"\n')
    with pytest.raises(ValueError):
        mismatch.row_limits(path)


# FEED LADDER
def stand_in(by_width):
    """A runner whose nominal cold drift follows the feed's width, and whose spread is the feed's alone."""
    def runner(design, folder, offsets):
        cold = by_width[design["ptat"]["devices"]["MF"]["w_um"]]
        if cold is None:
            raise mismatch.spice.SpiceError("ngspice printed no value for f_t_cold")
        shift = offsets.get(("ptat", "MF_1"), 0.0)  # 5 times one sigma of a 0.5/10 um feed is 0.87 %
        return {"cold": cold - 5 * shift, "hot": 0.05 + 5 * shift, "f_mhz": 2.0}
    return runner


def swing_of(by_width):
    return lambda design, folder, corners: by_width[design["ptat"]["devices"]["MF"]["w_um"]]


def stage(tmp_path, colds, swings=(0.14, 0.13, 0.12)):
    widths = (0.5, 0.75, 1.0)
    return mismatch.feed_stage(SEARCHED, tmp_path, {}, 1, lambda _: None, LIMITS, A_VT,
                               stand_in(dict(zip(widths, colds))), swing_of(dict(zip(widths, swings))))


def test_the_feed_steps_keep_its_w_l_up_to_the_length_of_mcb():
    sizes = mismatch.feed_sizes(SEARCHED["ptat"])
    assert [(s["w_um"], s["l_um"], s["ng"]) for s in sizes] == [(0.5, 10.0, 1), (0.75, 15.0, 1), (1.0, 20.0, 1)]
    short = dict(SEARCHED["ptat"], devices=dict(SEARCHED["ptat"]["devices"], MCB={"w_um": 0.15, "l_um": 15.0, "ng": 1}))
    assert [s["l_um"] for s in mismatch.feed_sizes(short)] == [10.0, 15.0]


def test_the_least_feed_that_holds_is_kept(tmp_path):
    design, lines, record = stage(tmp_path, (-0.12, -0.05, -0.02))
    assert design["ptat"]["devices"]["MF"]["w_um"] == 0.75 and record["kept"] == 1
    assert lines[0].holds and lines[1].holds and len(record["steps"]) == 2
    assert SEARCHED["ptat"]["devices"]["MF"]["w_um"] == 0.5  # the input is not changed


@pytest.mark.parametrize("colds, kept", [((-0.20, -0.16, -0.18), 1), ((-0.18, -0.20, -0.16), 2)])
def test_where_none_holds_the_largest_least_margin_is_kept_in_either_order(tmp_path, colds, kept):
    design, lines, record = stage(tmp_path, colds)
    assert record["kept"] == kept and not lines[0].holds and len(record["steps"]) == 3


def test_a_step_that_loses_the_cold_swing_is_not_kept(tmp_path):
    design, lines, record = stage(tmp_path, (-0.12, -0.05, -0.02), swings=(0.14, 0.104, 0.12))
    assert record["kept"] == 2 and record["steps"][1]["swing_holds"] is False


def test_a_step_whose_runs_fail_is_passed_over(tmp_path):
    design, lines, record = stage(tmp_path, (-0.12, None, -0.02))
    assert "failed" in record["steps"][1] and record["kept"] == 2


def test_a_ladder_that_never_runs_fails(tmp_path):
    with pytest.raises(RuntimeError):
        stage(tmp_path, (None, None, None))


def test_the_sigma_of_fingers_and_of_a_pmos_is_the_hand_value():
    # M9 is 2.5/10 um in five fingers, so 25 um2: 0.78 mV; MR is 0.8/21.32 um of PMOS: 2.2 mV um / 4.13 um
    m9 = mismatch.group_devices(mvb_devices(DESIGN), "M9")
    mr = mismatch.group_devices(ptat_devices(DESIGN), "MR")
    assert mismatch.group_sigma_v(m9, A_VT) == pytest.approx(0.78e-3, rel=1e-3)
    assert mismatch.group_sigma_v(mr, A_VT) == pytest.approx(0.533e-3, rel=2e-3)


@pytest.mark.parametrize("sigma, holds", [(0.00499, True), (0.00501, False)])
def test_the_window_line_fails_just_past_the_plans_share(sigma, holds):
    lines = mismatch.mismatch_lines({"cold": -0.05, "hot": 0.05}, {"cold": sigma, "hot": sigma / 2}, LIMITS)
    assert lines[2].holds is holds and lines[2].value == pytest.approx(300 * sigma)
