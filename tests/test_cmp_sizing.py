import copy
import json

import pytest

from conftest import ROOT
from sentick import gmid, spice
from sentick.sizing import cmp
from sentick.sizing.facts import locked_corners

CASES = ROOT / "tests" / "cases"
F0 = 2e6
PERIOD_NS = 500.0


def design():
    return json.loads((CASES / "cmp_design.json").read_text())


def row(**changes):
    figures = {"d_rise_ns": 30.0, "d_fall_ns": 30.0, "mismatch_ns": 0.0, "duty_pct": 50.0, "idd_ua": 3.3,
               "cmp_ua": 0.4, "t_out_rise_ns": 3.0, "t_out_fall_ns": 3.0, "pair_v": 0.01, "tail1_v": 0.3,
               "tail2_v": 0.3, "vdd": 1.2}
    figures.update(changes)
    return figures


def pair(headroom=0.01, steering=0.95):
    return {"pair_headroom_v": headroom, "steering": steering}


class Lines(dict):
    def __getitem__(self, start):
        hits = [line for name, line in self.items() if name.startswith(start)]
        assert len(hits) == 1, f"{len(hits)} lines start with {start!r}"
        return hits[0]


def lines(sim, pairs=None):
    found = cmp.cmp_lines(sim, pairs or {name: pair() for name in sim}, F0)
    return Lines((line.name, line) for line in found)


# BUDGET LINES
@pytest.mark.parametrize("mismatch_ns, holds", [(12.4, True), (12.6, False), (-12.4, True), (-12.6, False)])
def test_mismatch_line_edges(mismatch_ns, holds):
    line = lines({"tt": row(), "ss_cold": row(mismatch_ns=mismatch_ns)})["cmp delay mismatch"]
    assert line.value == pytest.approx(100 * mismatch_ns / PERIOD_NS)
    assert line.holds is holds


@pytest.mark.parametrize("order", [("tt", "a", "b"), ("b", "a", "tt")])
def test_mismatch_worst_in_both_orders_keeps_its_sign(order):
    values = {"tt": 1.0, "a": -9.0, "b": 6.0}
    line = lines({name: row(mismatch_ns=values[name]) for name in order})["cmp delay mismatch"]
    assert line.value == pytest.approx(-1.8)
    assert line.run.endswith("worst a")


@pytest.mark.parametrize("edge_ns, holds", [(9.9, True), (10.1, False)])
def test_output_edge_edges(edge_ns, holds):
    assert lines({"tt": row(t_out_fall_ns=edge_ns)})["output edge 10 % to 90 % into 1 pF over the period"].holds is holds


def test_own_current_hand_value_and_edges():
    # the load takes C V f = 1 pF x 1.2 V x 2 MHz = 2.4 uA
    found = lines({"tt": row(idd_ua=3.3)})
    assert found["load C V f at 1.2 V and f0"].value == pytest.approx(2.4)
    assert found["cmp and buffer supply current less the load's C V f, tt"].value == pytest.approx(0.9)
    assert found["buffer crowbar and internal (less the load), tt"].value == pytest.approx(0.5)
    assert lines({"tt": row(idd_ua=3.39)})["cmp and buffer supply current less the load's C V f, tt"].holds
    assert not lines({"tt": row(idd_ua=3.41)})["cmp and buffer supply current less the load's C V f, tt"].holds


@pytest.mark.parametrize("key, label", [("pair_v", "input pair MN1 VDS less vdsat at the crossing"),
                                        ("tail1_v", "tail MT1 VDS less vdsat at the crossing"),
                                        ("tail2_v", "sink MT2 VDS less vdsat with o2 at vdd/2")])
@pytest.mark.parametrize("value, holds", [(0.001, True), (-0.001, False)])
def test_headroom_edges(key, label, value, holds):
    assert lines({"tt": row(), "ss_cold": row(**{key: value})})[label + ","].holds is holds


@pytest.mark.parametrize("order", [("tt", "a", "b"), ("b", "a", "tt")])
def test_least_headroom_in_both_orders(order):
    values = {"tt": 0.02, "a": -0.03, "b": 0.01}
    line = lines({name: row(pair_v=values[name]) for name in order})["input pair MN1 VDS less vdsat at the crossing,"]
    assert line.value == pytest.approx(-0.03)
    assert line.run.endswith("worst a")


@pytest.mark.parametrize("steering, holds", [(0.901, True), (0.899, False)])
def test_steering_edges(steering, holds):
    found = lines({"tt": row(), "a": row()}, {"tt": pair(), "a": pair(steering=steering)})
    assert found["share of the tail that the pair steers at the drains' amplitude"].holds is holds


@pytest.mark.parametrize("value, holds", [(0.001, True), (-0.001, False)])
def test_table_headroom_edges(value, holds):
    found = lines({"tt": row()}, {"tt": pair(headroom=value)})
    assert found["input pair VDS less vdsat at the crossing (tables)"].holds is holds


@pytest.mark.parametrize("mismatch_ns, holds", [(12.4, True), (-12.6, False)])
def test_nine_point_mismatch_edges_and_worst_in_both_orders(mismatch_ns, holds):
    values = {"tt 27 C 1.2 V": 1.0, "fs_cold -40 C 1.08 V": mismatch_ns, "ff_hot 85 C 1.32 V": -5.0}
    for order in (list(values), list(values)[::-1]):
        nine = {label: row(mismatch_ns=values[label]) for label in order}
        line = cmp.cmp_lines({"tt": row()}, {"tt": pair()}, F0, nine=nine)[1]
        assert line.name.startswith("cmp delay mismatch (rise less fall) over the period, nine points")
        assert line.value == pytest.approx(100 * mismatch_ns / PERIOD_NS)
        assert line.holds is holds
        assert line.run.endswith("worst fs_cold -40 C 1.08 V")


def test_m9_of_another_length_fails():
    record = design()
    record["mvb"]["devices"]["M9"]["l_um"] = 5.0
    with pytest.raises(ValueError, match="differ in length"):
        cmp.m9_units(record)


def test_a_corner_without_a_figure_fails():
    broken = row()
    del broken["tail2_v"]
    with pytest.raises(ValueError, match="b: no figure tail2_v"):
        lines({"tt": row(), "b": broken})


def test_figures_without_tt_fail():
    with pytest.raises(ValueError, match="no tt corner"):
        lines({"ss_cold": row()})


# INPUTS
def test_drains_missing_or_garbled_fail():
    good = {"d_high": 1.2, "d_low": 1.05, "cm_v": 1.13, "slope_v_per_ns": 0.01, "f_mhz": 2.0, "i_tail_ua": 0.94,
            "core_duty_pct": 50.1, "amplitude_v": 0.15}
    cmp.check_drains({"tt": good})
    for key, value in (("cm_v", None), ("slope_v_per_ns", "fast"), ("d_high", float("nan"))):
        broken = dict(good, **{key: value})
        with pytest.raises(ValueError, match=f"ss_cold: the drains have no figure {key}"):
            cmp.check_drains({"tt": good, "ss_cold": broken})
    with pytest.raises(ValueError, match="do not switch"):
        cmp.check_drains({"tt": dict(good, amplitude_v=0.0)})


def test_m9_units_hand_value():
    # M9 is 2.0/10 um and M10 0.5/10 um, so four units
    assert cmp.m9_units(design()) == pytest.approx(4.0)


def test_duty_points_hold_every_own_point():
    points, own = cmp.duty_points(locked_corners())
    assert len(points) == 63
    assert own["ss_cold"] == "ss_cold -40 C 1.08 V" and points[own["ss_cold"]]["process"] == "ss"
    odd = {"odd": {"name": "odd", "process": "tt", "temp": 0, "vdd": 1.2}}
    with pytest.raises(ValueError, match="none of the nine points"):
        cmp.duty_points(odd)


def test_trimmed_codes_missing_fail():
    record = design()
    record["trim"]["codes"]["tt"].pop("r")
    with pytest.raises(ValueError, match="no trimmed codes for tt"):
        cmp.trimmed(record, "tt")


def test_table_without_the_body_axis_fails():
    # the pair's source sits near 0.8 V, and the small case table holds VSB = 0 only
    small = gmid.read(CASES / "gmid_small.csv")
    with pytest.raises(ValueError, match="VSB = 0.4 V is outside the table"):
        cmp.nmos_vgs(small, 1.0, 3e-6, 0.1, 27.0, 0.8)


# TABLE ESTIMATES
def test_mirror_copy_of_the_unit_carries_iref():
    n = cmp.tables()["n"]
    unit = {"w_um": 0.5, "l_um": 10.0}
    i = cmp.mirror_current(n, unit, {"w_um": 1.0, "l_um": 10.0}, 0.25e-6, 0.4, 27.0)
    assert i == pytest.approx(0.5e-6, rel=0.03)


def test_steering_hand_values():
    n = cmp.tables()["n"]
    assert cmp.steering(n, 1.0, 1.0, 0.2e-6, 0.0, 27.0, 0.4) == pytest.approx(0.0, abs=1e-6)
    # weak inversion: tanh(a / (2 n UT)) with gm/ID = 1 / (n UT) of about 30 S/A at 27 C
    share = cmp.steering(n, 1.0, 1.0, 0.2e-6, 0.05, 27.0, 0.4)
    assert 0.55 < share < 0.7


def options(*rows):
    return [{"pair": {"w_um": w}, "mirror": {}, "corners": {}, "headroom": h, "steering": s, "area": a}
            for w, h, s, a in rows]


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_pair_least_area_among_holding_in_both_orders(reverse):
    found = options((1, 0.01, 0.95, 4.0), (2, 0.02, 0.95, 2.0), (3, 0.03, 0.85, 1.0), (4, -0.01, 0.99, 0.5))
    assert cmp.pick_pair(found[::-1] if reverse else found)["pair"]["w_um"] == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_pair_greatest_headroom_where_none_holds_in_both_orders(reverse):
    found = options((1, -0.02, 0.95, 1.0), (2, -0.01, 0.95, 4.0), (3, 0.01, 0.85, 1.0))
    assert cmp.pick_pair(found[::-1] if reverse else found)["pair"]["w_um"] == 2


def test_pick_pair_with_no_steering_fails():
    with pytest.raises(ValueError, match="steers"):
        cmp.pick_pair(options((1, 0.01, 0.85, 1.0)))


def test_pick_pair_with_no_option_fails():
    with pytest.raises(ValueError, match="carries its tail current"):
        cmp.pick_pair([])


def test_a_pair_that_cannot_carry_its_tail_is_no_option(monkeypatch):
    def figures(t, pair, mirror, i1_a, corner, drains):
        if pair["w_um"] == 0.5:
            raise ValueError(f"the pair at L = {pair['l_um']:g} um cannot carry {i1_a:.3g} A in the tables")
        return {"pair_headroom_v": 0.01, "steering": 0.95}

    monkeypatch.setattr(cmp, "pair_figures", figures)
    chosen = cmp.choose_pair({}, {"tt": {}}, {"tt": {}}, {"tt": 0.287e-6})
    assert chosen["pair"]["w_um"] == 1.0


# DECK
DRAINS_TT = {"d_high": 1.199408, "d_low": 1.05215, "cm_v": 1.135724, "slope_v_per_ns": 0.010208, "f_mhz": 2.002896,
             "i_tail_ua": 0.942, "amplitude_v": 0.147258}


def test_drain_source_crosses_at_the_common_mode():
    text = cmp._drain_source("inp", "inp", 1.05, 1.2, 1.13, 20.0, 250.0, 1)
    assert "115.0000n 1.05000 125.0000n 1.13000 135.0000n 1.20000" in text
    assert "365.0000n 1.20000 375.0000n 1.13000 385.0000n 1.05000" in text


def test_a_drain_edge_longer_than_half_the_period_fails():
    slow = dict(DRAINS_TT, slope_v_per_ns=0.001)
    with pytest.raises(ValueError, match="does not fit the half period"):
        cmp.cmp_deck(sized(), locked_corners()["tt"], slow, 0.24e-6)


def sized():
    record = design()
    record["cmp"] = json.loads((CASES / "cmp_sized.json").read_text())
    return record


def test_simulated_tails_against_the_tables_at_tt(tmp_path):
    # the one simulated run of the suite: the sized cell at tt between the recorded drains
    record = sized()
    corner = locked_corners()["tt"]
    iref = DRAINS_TT["i_tail_ua"] * 1e-6 / cmp.m9_units(record)
    found = cmp.cmp_at(record, corner, DRAINS_TT, iref, tmp_path)
    n = cmp.tables()["n"]
    unit = record["ptat"]["devices"]["M10"]
    table = sum(cmp.mirror_current(n, unit, record["cmp"]["devices"][name], iref, 0.6, 27.0) for name in ("MT1", "MT2"))
    assert found["cmp_ua"] == pytest.approx(1e6 * table, rel=0.25)
    assert abs(found["d_rise_ns"] - found["d_fall_ns"]) < cmp.MISMATCH_MAX * PERIOD_NS
    assert abs(found["duty_pct"] - 50) < 100 * cmp.MISMATCH_MAX


def test_a_kept_run_is_read_back_only_for_the_same_deck(tmp_path):
    deck = "not a deck that ngspice could run\n"
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / "values.json").write_text(json.dumps({"d_rise_ns": 27.0}))
    assert cmp.kept_values(deck, tmp_path, ["d_rise_ns"]) == {"d_rise_ns": 27.0}
    # a figure missing from the kept run reruns the deck, which fails here
    with pytest.raises(spice.SpiceError):
        cmp.kept_values(deck, tmp_path, ["d_rise_ns", "d_fall_ns"])


def test_the_sink_grows_with_the_first_tail():
    assert all(units["MT2"] == units["MT1"] for units in cmp.TAIL_OPTIONS)
    assert [units["MT1"] for units in cmp.TAIL_OPTIONS] == sorted(units["MT1"] for units in cmp.TAIL_OPTIONS)


# MISMATCH LINE
ROW = {"name": "duty_mc", "min": 45, "max": 55, "samples": 20, "at": {"temp": [-40, 85], "cload": 1e-12}}
SHIFT = {-40.0: -1.0, 85.0: 0.0}


def test_duty_spread_hand_value():
    mean, sigma = cmp.duty_spread([49.0, 51.0])
    assert mean == pytest.approx(50.0)
    assert sigma == pytest.approx(2 ** 0.5)


@pytest.mark.parametrize("values", [[50.0], [], [50.0, float("nan")], [50.0, "51"]])
def test_duty_spread_of_too_few_or_garbled_values_fails(values):
    with pytest.raises(ValueError, match="no spread"):
        cmp.duty_spread(values)


def test_mismatch_duty_hand_value():
    found = cmp.mismatch_duty({-40.0: [49.5, 50.5]}, {-40.0: [51.0, 53.0]}, SHIFT)[-40.0]
    # 50 from the core, +2 from the cmp, -1 from the layout; sigmas 0.707 and 1.414 add as squares
    assert found["mean"] == pytest.approx(51.0)
    assert found["sigma"] == pytest.approx(1.5811, abs=1e-4)
    assert found["low"] == pytest.approx(51.0 - 3 * 1.5811, abs=1e-3)
    assert found["high"] == pytest.approx(51.0 + 3 * 1.5811, abs=1e-3)


def test_mismatch_duty_without_a_shift_or_with_other_temperatures_fails():
    with pytest.raises(ValueError, match="no layout shift of the duty at 27 C"):
        cmp.mismatch_duty({27.0: [50, 51]}, {27.0: [50, 51]}, SHIFT)
    with pytest.raises(ValueError, match="not at the same temperatures"):
        cmp.mismatch_duty({-40.0: [50, 51]}, {85.0: [50, 51]}, SHIFT)


def spread(mean, sigma):
    return [mean - sigma, mean + sigma]  # sample sigma of these two is sigma * sqrt(2)


@pytest.mark.parametrize("order", [(-40.0, 85.0), (85.0, -40.0)])
def test_mismatch_lines_take_the_least_low_and_greatest_high_in_both_orders(order):
    core = {t: spread(50.0, 0.1) for t in order}
    cmp_runs = {-40.0: spread(52.0, 0.1), 85.0: spread(48.0, 0.1)}
    found = cmp.mismatch_duty({t: core[t] for t in order}, {t: cmp_runs[t] for t in order}, SHIFT)
    low, high = cmp.mismatch_lines(found, (45.0, 55.0))[:2]
    assert low.value == pytest.approx(found[85.0]["low"]) and "85 C" in low.run
    assert high.value == pytest.approx(found[-40.0]["high"]) and "-40 C" in high.run


@pytest.mark.parametrize("mean, holds_low", [(45.0 + 3 * 0.2 + 0.01, True), (45.0 + 3 * 0.2 - 0.01, False)])
def test_mismatch_low_line_edges(mean, holds_low):
    sigma = 0.2 / 2 ** 0.5  # the two samples' sample sigma is 0.2
    found = cmp.mismatch_duty({-40.0: [50.0, 50.0]}, {-40.0: spread(mean, sigma)}, {-40.0: 0.0})
    low, high = cmp.mismatch_lines(found, (45.0, 55.0))[:2]
    assert low.holds == holds_low and high.holds


@pytest.mark.parametrize("mean, holds_high", [(55.0 - 3 * 0.2 - 0.01, True), (55.0 - 3 * 0.2 + 0.01, False)])
def test_mismatch_high_line_edges(mean, holds_high):
    sigma = 0.2 / 2 ** 0.5
    found = cmp.mismatch_duty({85.0: [50.0, 50.0]}, {85.0: spread(mean, sigma)}, {85.0: 0.0})
    low, high = cmp.mismatch_lines(found, (45.0, 55.0))[:2]
    assert high.holds == holds_high and low.holds


def test_mc_plan_reads_the_row_and_fails_without_it():
    corners = locked_corners()
    temps, seeds, limits = cmp.mc_plan(ROW, corners)
    assert temps == [-40.0, 85.0] and seeds == list(range(1, 21)) and limits == (45.0, 55.0)
    for key in ("samples", "at", "min"):
        broken = {k: v for k, v in ROW.items() if k != key}
        with pytest.raises(ValueError, match="no temperatures, samples or limits"):
            cmp.mc_plan(broken, corners)
    with pytest.raises(ValueError, match="at least two samples"):
        cmp.mc_plan(dict(ROW, samples=1), corners)


def test_mc_plan_follows_the_locked_row():
    from sentick.sizing.facts import locked_row
    temps, seeds, limits = cmp.mc_plan(locked_row(cmp.MC_ROW), locked_corners())
    assert set(temps) == set(cmp.LAYOUT_DUTY_SHIFT_PCT)


def test_seeded_decks_draw_the_kit_mismatch():
    corner = locked_corners()["tt"]
    plain = cmp.cmp_deck(sized(), corner, DRAINS_TT, 0.24e-6)
    seeded = cmp.cmp_deck(sized(), corner, DRAINS_TT, 0.24e-6, seed=7)
    assert "mos_tt\n" in plain and ".option seed" not in plain
    assert "mos_tt_mismatch\n" in seeded and ".option seed=7\n" in seeded
    assert seeded.replace("mos_tt_mismatch", "mos_tt").replace(".option seed=7\n", "") == plain


def tried(holding):
    from sentick.sizing.budget import Line
    return lambda step, option: {"option": option, "lines": [Line("x", 1.0, 0.0 if holding[step] else 2.0)]}


@pytest.mark.parametrize("holding, kept, count", [((True, True, True), 0, 1), ((False, True, True), 1, 2),
                                                  ((False, False, True), 2, 3), ((False, False, False), 0, 3),
                                                  ((False, False, False, True), 0, 3)])
def test_the_ladder_keeps_the_first_that_holds_or_else_the_first(holding, kept, count):
    ladder = [f"pair {k}" for k in range(len(holding))]
    found, tries = cmp.climb(ladder, tried(holding))
    assert found["option"] == ladder[kept]
    assert len(tries) == count


def test_an_empty_ladder_fails():
    with pytest.raises(ValueError, match="ladder is empty"):
        cmp.climb([], tried(()))


@pytest.mark.parametrize("reverse", [False, True])
def test_pair_ladder_order_in_both_orders(reverse):
    found = options((1, 0.01, 0.95, 4.0), (2, 0.02, 0.95, 2.0), (3, -0.03, 0.95, 1.0), (4, -0.01, 0.99, 0.5),
                    (5, 0.03, 0.85, 0.1))
    ladder = cmp.pair_ladder(found[::-1] if reverse else found)
    assert [o["pair"]["w_um"] for o in ladder] == [2, 1, 4, 3]


# CLEAN EDGES
def test_edge_deck_puts_the_coupling_inside_the_cell():
    deck = cmp.edge_deck(sized(), locked_corners()["tt"], DRAINS_TT, 0.24e-6, couple_f=2e-15)
    cell = deck[deck.lower().index(".subckt cmp"):]
    cell = cell[:cell.lower().index(".ends")]
    assert "Ccouple o2 out 2e-15" in cell
    assert deck.rstrip().endswith(".endc\n.end") and "print pulse_min_pct" in deck


def test_edge_deck_of_a_cell_without_ends_fails(monkeypatch):
    monkeypatch.setattr(cmp, "cmp_netlist", lambda design: ".subckt cmp vdd vss nbias inp inn out\n")
    with pytest.raises(ValueError, match="no .ends"):
        cmp.edge_deck(sized(), locked_corners()["tt"], DRAINS_TT, 0.24e-6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_edge_line_takes_the_shortest_pulse_in_both_orders(order):
    pulses = {"a": 47.0, "b": 12.0}
    line = cmp.edge_line({k: pulses[k] for k in order})
    assert line.value == 12.0 and line.run.endswith("worst b") and not line.holds


@pytest.mark.parametrize("pulse, holds", [(40.01, True), (39.99, False)])
def test_edge_line_edges(pulse, holds):
    assert cmp.edge_line({"tt -40 C 1.08 V": pulse, "tt 27 C 1.2 V": 49.0}).holds == holds


def test_edge_line_without_pulses_fails():
    with pytest.raises(ValueError, match="no pulse"):
        cmp.edge_line({})


def test_shortest_pulse_without_coupling_against_the_duty_of_the_same_cell(tmp_path):
    # a second simulation: without coupling the shortest pulse is the shorter of the high and the low time
    record = sized()
    corner = locked_corners()["tt"]
    iref = DRAINS_TT["i_tail_ua"] * 1e-6 / cmp.m9_units(record)
    duty = cmp.cmp_at(record, corner, DRAINS_TT, iref, tmp_path / "duty")["duty_pct"]
    deck = cmp.edge_deck(record, corner, DRAINS_TT, iref, couple_f=0.0)
    pulse = cmp.kept_values(deck, tmp_path / "edge", ("pulse_min_pct",))["pulse_min_pct"]
    assert pulse == pytest.approx(min(duty, 100 - duty), abs=0.3)


def test_mismatch_sigma_against_the_signoff_monte_carlo_at_tt_and_minus_40_c():
    # a second simulation: the line's sigma (schematic, core and cmp alone) against signoff's duty_mc samples of
    # the extracted block at the same point, within 30 %
    import re
    record = json.loads((ROOT / "designs" / "fref2m.json").read_text())["cmp"]["mismatch"]["-40"]
    text = (ROOT / "doc" / "runs" / "clock_mismatch.txt").read_text()
    found = re.search(r"^tt_cload_1e-12_temp_-40: 20 samples, .*duty_pct mean \S+ sigma (\S+)$", text, re.M)
    assert found, "no duty sigma at tt and -40 C in the collected signoff run"
    assert record["sigma"] == pytest.approx(float(found.group(1)), rel=0.3)


def test_the_layout_shift_belongs_to_the_committed_cell():
    devices = json.loads((ROOT / "designs" / "fref2m.json").read_text())["cmp"]["devices"]
    assert {name: f"{devices[name]['w_um']:g}/{devices[name]['l_um']:g}" for name in cmp.LAYOUT_SHIFT_CELL} \
        == cmp.LAYOUT_SHIFT_CELL


def test_a_step_that_holds_the_mismatch_line_but_breaks_another_is_passed_over():
    from sentick.sizing.budget import Line
    verdicts = [(True, False), (True, True)]  # mismatch line, edge or delay line

    def attempt(step, option):
        return {"option": option, "lines": [Line("mismatch", 1.0, 0.0 if ok else 2.0) for ok in verdicts[step]]}

    found, tries = cmp.climb(["least", "next"], attempt)
    assert found["option"] == "next" and len(tries) == 2
