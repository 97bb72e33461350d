import copy
import json

import pytest

from conftest import ROOT, listed_miss, miss_marks
from sentick import cli, design, kit
from sentick.sizing import block, decks, facts, mvb

CASE = json.loads((ROOT / "tests" / "cases" / "ptat_design.json").read_text())
SPEC = 'name = "x"\nkit = "ihp-sg13g2"\nf0_hz = {f0}\nvdd = {vdd}\ni_tail_a = {i}\n'


def nine(values):
    """Nine points from {(temp, vdd): f}."""
    return {name: {"f_mhz": values[(t, v)], "vc_v": 0.05, "i_ua": 2.0} for name, t, v in facts.NINE}


def grid(cold=1.0, hot=1.0, low=1.0, high=1.0):
    """f(T, vdd) = 2 MHz times a factor of temperature times a factor of supply."""
    temperature = {-40: cold, 27: 1.0, 85: hot}
    supply = {1.08: low, 1.2: 1.0, 1.32: high}
    return {(t, v): 2.0 * temperature[t] * supply[v] for t in facts.TEMPS for v in facts.SUPPLIES}


# CANDIDATES
def test_candidates_repeat_with_their_seed():
    assert block.candidates(3, 5) == block.candidates(3, 5)
    assert block.candidates(3, 5) != block.candidates(4, 5)


def assert_replica_follows_the_loads(choice):
    """The replica has the loads' width and their length times a ratio inside the space, on the grid."""
    low, high = block.SPACE["replica_ratio"]
    assert choice["replica"][0] == choice["load"][0]
    assert low * choice["load"][1] - 0.005 <= choice["replica"][1] <= high * choice["load"][1] + 0.005
    assert round(choice["replica"][1] * 100) == pytest.approx(choice["replica"][1] * 100, abs=1e-6)


def test_candidates_stay_in_the_space_and_on_the_grid():
    for choice in block.candidates(1, 40):
        w, l, ng = choice["pair"]
        assert ng in block.SPACE["pair_ng"]
        assert block.SPACE["pair_finger_w"][0] - 0.005 <= w / ng <= block.SPACE["pair_finger_w"][1] + 0.005
        for key in ("load", "clamp"):
            low_w, high_w = block.SPACE[f"{key}_w"]
            assert low_w - 0.005 <= choice[key][0] <= high_w + 0.005
            assert round(choice[key][0] * 100) == pytest.approx(choice[key][0] * 100, abs=1e-6)
        assert_replica_follows_the_loads(choice)
        assert choice["feed"] == 1


def test_local_candidates_hold_fingers_and_feed_and_stay_in_the_space():
    centre = block.candidates(3, 1)[0]
    for choice in block.candidates_near(5, 30, centre):
        assert choice["pair"][2] == centre["pair"][2]
        assert choice["feed"] == centre["feed"]
        assert choice["tail_units"] in block.SPACE["tail_units"]
        for key in ("load", "clamp"):
            low, high = block.SPACE[f"{key}_w"]
            assert low <= choice[key][0] <= high
        assert_replica_follows_the_loads(choice)
    assert block.candidates_near(5, 3, centre) == block.candidates_near(5, 3, centre)


def test_tail_units_set_the_tail_and_the_reference_current():
    choice = dict(block.candidates(3, 1)[0], tail_units=6)
    assert mvb.core_part(choice, 30.0)["devices"]["M9"] == {"w_um": 3.0, "l_um": 10.0, "ng": 6}


def test_zero_width_is_refused_before_any_deck():
    broken = copy.deepcopy(CASE)
    broken["mvb"]["devices"]["M5"]["w_um"] = 0.0
    with pytest.raises(ValueError):
        decks.tt_deck(broken, facts.NINE)
    broken = copy.deepcopy(CASE)
    broken["ptat"]["devices"]["MR"]["w_um"] = 0.0
    with pytest.raises(ValueError):
        decks.tt_deck(broken, facts.NINE)
    with pytest.raises(ValueError):
        mvb.mos(0.0, 1.0)


# DRIFT LINES
def test_drift_hand_value():
    lines = decks.drifts(nine(grid(cold=0.9, hot=1.05, low=0.99, high=1.01)))
    assert lines["temperature"] == pytest.approx((-0.10, 0.05))
    assert lines["supply"] == pytest.approx((-0.01, 0.01))


@pytest.mark.parametrize("cold, hot", [(1.9, 2.2), (2.2, 1.9)])
def test_drift_picks_the_worst_in_both_orders(cold, hot):
    lines = decks.drifts(nine(grid(cold=cold / 2.0, hot=hot / 2.0)))
    assert lines["temperature"] == pytest.approx((-0.05, 0.10))


@pytest.mark.parametrize("high, inside", [(1.0899, True), (1.0901, False)])
def test_temperature_budget_edge(high, inside):
    lines = decks.drifts(nine(grid(hot=high)))
    assert (decks.drift_score(lines) <= 1.0) is inside


@pytest.mark.parametrize("low, inside", [(0.9851, True), (0.9849, False)])
def test_supply_budget_edge(low, inside):
    lines = decks.drifts(nine(grid(low=low)))
    assert (decks.drift_score(lines) <= 1.0) is inside


def test_missing_point_fails():
    points = nine(grid())
    del points["p6"]
    with pytest.raises(KeyError):
        decks.drifts(points)


# RANKING
def result(index, score, area):
    return {"index": index, "score": score, "area_um2": area}


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_rank_takes_the_least_area_that_holds(order):
    found = [result(0, 0.5, 9000), result(1, 0.8, 5000), result(2, 0.9, 3000), result(3, 2.0, 1000)]
    ranked = block.rank([found[k] for k in order] + [{"index": 4, "reject": "no oscillation"}])
    assert [r["index"] for r in ranked] == [1, 0, 2, 3, 4]


# C
def test_side_for_hand_value():
    # twice the frequency wants twice the capacitance
    side = block.side_for(20.0, 4.0, 2e6)
    assert kit.cmim_capacitance(side, side) == pytest.approx(2 * kit.cmim_capacitance(20.0, 20.0), rel=2e-3)


# THE REQUEST
def test_frequency_range_hand_value():
    # highest f0: 0.8 x 1 uA / (4 x 0.2 pF x 0.02 V) = 50 MHz
    assert block.frequency_range(1e-6)[1] == pytest.approx(50e6)


@pytest.mark.parametrize("text, message", [
    (SPEC.format(f0=60e6, vdd=1.2, i=1e-6), "outside the topology's range"),
    (SPEC.format(f0=1e4, vdd=1.2, i=1e-6), "outside the topology's range"),
    (SPEC.format(f0=2e6, vdd=1.2, i=0), "i_tail_a must be"),
    (SPEC.format(f0=0, vdd=1.2, i=1e-6), "f0_hz must be"),
    (SPEC.format(f0=2e6, vdd=-1.2, i=1e-6), "vdd must be"),
    (SPEC.format(f0=2e6, vdd=1.2, i=1e-6).replace("ihp-sg13g2", "nokit"), "nokit"),
    (SPEC.format(f0=2e6, vdd=1.2, i=1e-6).replace("1e-06", '"1u"'), "i_tail_a must be"),
    (SPEC.format(f0=2e3, vdd=1.2, i=1e-9), "too small for a loop gain above one"),
])
def test_impossible_request_stops_and_writes_nothing(tmp_path, capsys, text, message):
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    out = tmp_path / "design.json"
    assert cli.main(["size", str(spec), "--out", str(out)]) == 1
    assert message.replace(" must be", "") in capsys.readouterr().err
    assert not out.exists()


def test_garbled_spec_fails(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text("name = \n")
    with pytest.raises(Exception):
        design.read_spec(spec)


def test_committed_design_names_its_generator():
    record = json.loads((ROOT / "designs" / "fref2m.json").read_text())
    assert "Generated by `sentick size specs/fref2m.toml`" in record["note"]
    assert record["search"]["count"] == block.COUNT


# THE COMMITTED RECORD'S BUDGET LINES
RECORD = json.loads((ROOT / "designs" / "fref2m.json").read_text())
BUDGET_MISSES = {
    "drift over temperature at a held code, worst corner": "sentick:miss:corner_temperature_drift",
    "drift over supply at a held code, worst corner": "sentick:miss:corner_supply_drift",
    "follower VGS less vdsat less the drain swing, worst corner": "sentick:miss:follower_margin",
    "replica feed saturation margin at sf_hot": "sentick:miss:feed_margin",
    "tail current at the trimmed code, worst corner": "sentick:miss:trimmed_tail_current",
    "supply current of core and bias at the trimmed code, worst corner": "sentick:miss:trimmed_core_supply",
    "follower VGS less vdsat less the drain swing at the trimmed code, worst corner": "sentick:miss:follower_margin",
    "beta multiplier headroom at the trimmed code, worst corner": "sentick:miss:trimmed_bias_headroom",
    "replica feed saturation margin at the trimmed code, worst corner": "sentick:miss:feed_margin",
    "drain swing at the trimmed code, worst corner": "sentick:miss:trimmed_swing",
    "input pair MN1 VDS less vdsat at the crossing, worst corner": "sentick:miss:cmp_pair_headroom",
    "f over equation (3) with the simulated VC and tail current": "sentick:miss:eq3_ratio",
    "cmp delay mismatch (rise less fall) over the period, nine points of every corner, worst":
        "sentick:miss:cmp_delay_mismatch",
    "M9 and M9C headroom at the trimmed code, worst corner": "sentick:miss:trimmed_tail_headroom",
    "replica feed saturation margin at 85 C and 1.08 V, trimmed code, worst crossing":
        "sentick:miss:feed_margin_crossings",
    "replica feed saturation margin at 85 C and 1.08 V, R code 63, worst crossing": "sentick:miss:feed_margin_crossings",
    "corners where the trim saturates": "sentick:miss:trim_saturation",
    "supply current of core and bias at 85 C and 1.32 V, trimmed code, highest crossing": "sentick:miss:current_crossings",
    "3 sigma of the held-code drift from threshold mismatch, worse end, tt": "sentick:miss:mismatch_window",
}


@pytest.mark.parametrize("name", [pytest.param(name, marks=miss_marks(BUDGET_MISSES.get(name, "")))
                                  for name in RECORD["figures"]["budget"]])
def test_committed_budget_line_holds(name):
    line = RECORD["figures"]["budget"][name]
    assert line["holds"], f"{name}: {line['value']} {line['unit']}, margin {line['margin']}"


def test_committed_record_has_every_budget_line_of_the_sizing():
    names = set(RECORD["figures"]["budget"])
    for needed in ("drift over temperature at a held code, tt, low", "drift over supply at a held code, tt, high",
                   "M9 and M9C headroom at ss_cold", "beta multiplier headroom at ss_cold",
                   "replica feed saturation margin at ff_hot_low", "loop gain of the pair with its loads at ss_cold",
                   "error of equation (4) against the gm/ID tables", "slope s = d ln f / d ln I (R trimmed)",
                   "tail-only sensitivity d ln f / d ln I (M9 width, replica feed held)",
                   "VC model against the core transients, worst frequency error",
                   "largest step of f over the R code (model)", "least step of f over the R code (model)",
                   "trim residual at 27 C and 1.2 V, worst corner", "corners where the trim saturates",
                   "M9 and M9C headroom at the trimmed code, worst corner", *BUDGET_MISSES):
        assert needed in names


# KEPT RESULTS
@listed_miss("sentick:miss:search_cache_key")
def test_a_kept_candidate_is_run_again_when_a_fixed_part_of_the_core_changes(tmp_path, monkeypatch):
    choice = RECORD["search"]["choice"]
    ptats = {str(choice["tail_units"]): RECORD["ptat"]}
    args = (0, choice, ptats, RECORD["spec"], str(tmp_path))

    def run(*a, **kw):
        raise ValueError("run again")

    # a run writes its result with its key; a kept result under the same key is read back
    monkeypatch.setattr(block, "run_points", run)
    assert block.evaluate(args)["reject"] == "run again"
    kept = json.loads((tmp_path / "result.json").read_text())
    (tmp_path / "result.json").write_text(json.dumps({"key": kept["key"], "result": {"index": 0, "kept": True}}))
    assert block.evaluate(args) == {"index": 0, "kept": True}

    w, l, ng = mvb.TAIL_CASCODE
    monkeypatch.setattr(mvb, "TAIL_CASCODE", (w * 2, l, ng))
    assert block.evaluate(args).get("reject") == "run again"


def test_a_kept_part_takes_the_present_fixed_devices():
    kept = copy.deepcopy(RECORD["mvb"])
    kept["devices"]["M9C"] = {"w_um": 1.0, "l_um": 1.0, "ng": 1}
    part = mvb.with_fixed_parts(kept)
    assert part["devices"]["M9C"] == mvb.mos(*mvb.TAIL_CASCODE)
    assert part["devices"]["M1"] == RECORD["mvb"]["devices"]["M1"] and part["switch"] == RECORD["mvb"]["switch"]
    assert kept["devices"]["M9C"]["w_um"] == 1.0
