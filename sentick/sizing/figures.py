import copy
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import spice, theory
from ..benches import held_circuit, held_timing
from ..netlist.plain import mvb_netlist, ptat_netlist
from .budget import Line, table, worst
from .decks import area_um2, check_sizes, corner_drifts, corner_margins, drifts, run_points
from .facts import SUPPLY_BUDGET, SWING_MARGIN, SWING_MIN_V, TEMPERATURE_BUDGET, locked_corners
from .passives import held_capacitance

EQ3_LIMIT = 0.15
EQ4_LIMIT = 0.10
VC_MODEL_LIMIT = 0.03
STEP = 0.05  # relative change of R and of the tail width for the slopes


# ONE POINT WITH THE TAIL CURRENT
def tail_point(design, folder):
    """f, VC and the mean drain current of M9 at tt, 27 C and 1.2 V."""
    step, settle, stop = held_timing(design)
    ids = "@n.xdut.xm9.nsg13_lv_nmos[ids]"
    control = (f".control\nsave v(d1) v(d2) v(xdut.s1) v(xdut.s2) {ids}\ntran {step:g}n {stop:g}u\n"
               "let vd = v(d1) - v(d2)\nlet vc = v(xdut.s1) - v(xdut.s2)\n"
               f"meas tran ta when vd=0 rise=1 from={settle:g}u\nmeas tran tb when vd=0 rise=6 from={settle:g}u\n"
               "let f_mhz = 5 / (tb - ta) / 1e6\nmeas tran vc_top max vc from=ta to=tb\n"
               "meas tran vc_bottom min vc from=ta to=tb\nlet vc_v = (vc_top - vc_bottom) / 2\n"
               f"meas tran itail avg {ids} from=ta to=tb\nlet i_ua = itail * 1e6\nprint f_mhz vc_v i_ua\n.endc\n.end\n")
    check_sizes(design)
    deck = (f"tail point\n{spice.corner_libs()}.param vdd=1.2\n.temp 27\n" + mvb_netlist(design)
            + ptat_netlist(design) + held_circuit(design) + control)
    return spice.values(spice.run(deck, folder), ["f_mhz", "vc_v", "i_ua"])


def scaled_r(design, factor):
    changed = copy.deepcopy(design)
    segment = changed["ptat"]["devices"]["R"]
    segment["l_um"] = round(segment["l_um"] * factor / 0.005) * 0.005
    return changed


def scaled_tail(design, factor):
    changed = copy.deepcopy(design)
    m9 = changed["mvb"]["devices"]["M9"]
    m9["w_um"] = round(m9["w_um"] * factor / m9["ng"], 2) * m9["ng"]
    return changed


def slope(low, high):
    """d ln f / d ln I between two points, each {f_mhz, i_ua}."""
    for point in (low, high):
        if not (point["f_mhz"] > 0 and point["i_ua"] > 0):
            raise ValueError(f"non-positive figure in {point}")
    if math.isclose(low["i_ua"], high["i_ua"], rel_tol=1e-6):
        raise ValueError("both points carry the same current")
    return math.log(high["f_mhz"] / low["f_mhz"]) / math.log(high["i_ua"] / low["i_ua"])


def eq3_ratio(point, c_f):
    return point["f_mhz"] * 1e6 / theory.f0_eq3(point["i_ua"] * 1e-6, c_f, point["vc_v"])


# JOBS
def _job(args):
    kind, design, folder, extra = args
    if kind == "nine":
        return kind, extra, run_points(design, folder)
    if kind == "drifts":
        return kind, extra["name"], corner_drifts(design, folder, extra)
    if kind == "margins":
        return kind, extra["name"], corner_margins(design, folder, extra)
    if kind == "tail":
        return kind, extra, tail_point(design, folder)
    raise ValueError(f"unknown job {kind}")


def simulate(design, folder, workers=7):
    corners = locked_corners()
    jobs = [("nine", design, folder / "nine", None)]
    for corner in corners.values():
        jobs.append(("drifts", design, folder / f"drifts_{corner['name']}", corner))
        jobs.append(("margins", design, folder / f"margins_{corner['name']}", corner))
    for name, changed in (("nominal", design), ("r_low", scaled_r(design, 1 - STEP)), ("r_high", scaled_r(design, 1 + STEP)),
                          ("tail_low", scaled_tail(design, 1 - STEP)), ("tail_high", scaled_tail(design, 1 + STEP))):
        jobs.append(("tail", changed, folder / f"tail_{name}", name))
    found = {"nine": None, "drifts": {}, "margins": {}, "tail": {}}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for kind, key, value in pool.map(_job, jobs):
            if kind == "nine":
                found["nine"] = value
            else:
                found[kind][key] = value
    return found


# BUDGET LINES
def budget_lines(design, sims, ptat_report, model=None, loop_gain=None):
    corners = locked_corners()
    lines = []
    nine = drifts(sims["nine"])
    run_tt = "sentick size, nine points at tt (schematic)"
    lines.append(Line("drift over temperature at a held code, tt, low", 100 * nine["temperature"][0],
                      -100 * TEMPERATURE_BUDGET, 100 * TEMPERATURE_BUDGET, "%", run_tt))
    lines.append(Line("drift over temperature at a held code, tt, high", 100 * nine["temperature"][1],
                      -100 * TEMPERATURE_BUDGET, 100 * TEMPERATURE_BUDGET, "%", run_tt))
    lines.append(Line("drift over supply at a held code, tt, low", 100 * nine["supply"][0],
                      -100 * SUPPLY_BUDGET, 100 * SUPPLY_BUDGET, "%", run_tt))
    lines.append(Line("drift over supply at a held code, tt, high", 100 * nine["supply"][1],
                      -100 * SUPPLY_BUDGET, 100 * SUPPLY_BUDGET, "%", run_tt))

    for key, budget, what in (("temperature", TEMPERATURE_BUDGET, "temperature"), ("supply", SUPPLY_BUDGET, "supply")):
        values = [(name, side, d[key][side]) for name, d in sims["drifts"].items() for side in (0, 1)]
        name, side, value = max(values, key=lambda v: abs(v[2]))
        lines.append(Line(f"drift over {what} at a held code, worst corner", 100 * value,
                          -100 * budget, 100 * budget, "%", f"sentick size, held points at every locked corner (worst {name})"))

    follower = min(((name, m["follower_v"]) for name, m in sims["margins"].items()), key=lambda v: v[1])
    lines.append(Line("follower VGS less vdsat less the drain swing, worst corner", follower[1],
                      0.0, None, "V", f"sentick size, margins at every locked corner (worst {follower[0]})"))
    swing = min(((name, m["swing_v"]) for name, m in sims["margins"].items()), key=lambda v: v[1])
    lines.append(Line("drain swing, worst corner", swing[1], SWING_MIN_V * SWING_MARGIN, None, "V",
                      f"sentick size, margins at every locked corner (worst {swing[0]})"))
    lines.append(Line("M9 and M9C headroom at ss_cold", sims["margins"]["ss_cold"]["tail_v"], 0.0, None, "V",
                      "sentick size, margins at ss_cold"))
    lines.append(Line("beta multiplier headroom at ss_cold", sims["margins"]["ss_cold"]["beta_v"], 0.0, None, "V",
                      "sentick size, margins at ss_cold"))
    for name in ("sf_hot", "ff_hot_low"):
        lines.append(Line(f"replica feed saturation margin at {name}", sims["margins"][name]["feed_v"], 0.0, None, "V",
                          f"sentick size, margins at {name}"))
    if loop_gain is not None:
        lines.append(Line("loop gain of the pair with its loads at ss_cold", loop_gain["ss_cold"], 1.0, None, "",
                          "sentick size, operating point at ss_cold (schematic)"))

    lines.append(Line("error of equation (4) against the gm/ID tables", 100 * ptat_report["eq4_error"],
                      -100 * EQ4_LIMIT, 100 * EQ4_LIMIT, "%", f"sentick size, gm/ID tables (R from {ptat_report['used']})"))
    c_f = held_capacitance(design["mvb"]["devices"])
    tail = sims["tail"]
    lines.append(Line("f over equation (3) with the simulated VC and tail current", eq3_ratio(tail["nominal"], c_f),
                      1 - EQ3_LIMIT, 1 + EQ3_LIMIT, "", "sentick size, tail point at tt"))
    lines.append(Line("slope s = d ln f / d ln I (R trimmed)", slope(tail["r_high"], tail["r_low"]), None, None, "",
                      f"sentick size, R at {1 - STEP:g} and {1 + STEP:g} of its value, tt"))
    lines.append(Line("tail-only sensitivity d ln f / d ln I (M9 width, replica feed held)",
                      slope(tail["tail_low"], tail["tail_high"]), None, None, "",
                      f"sentick size, M9 at {1 - STEP:g} and {1 + STEP:g} of its width, tt"))
    if model is not None:
        where = f"at {model['worst_point']}" if model["worst_point"] else f"could not run: {model['reason'][:60]}"
        lines.append(Line("VC model against the core transients, worst frequency error", 100 * model["worst_error"],
                          -100 * VC_MODEL_LIMIT, 100 * VC_MODEL_LIMIT, "%",
                          f"sentick size, VC model with own-size tables at the nine points ({where})"))
    lines.append(Line("VC at tt", sims["nine"]["p4"]["vc_v"], None, None, "V", run_tt))
    lines.append(Line("supply current of core and bias at tt", sims["nine"]["p4"]["i_ua"], None, None, "uA", run_tt))
    lines.append(Line("area of mvb and ptat as drawn", area_um2(design), None, None, "um2",
                      "layout plans of mvb and ptat"))
    return lines


def vc_model_check(design, folder, log=print):
    """The VC model with the two-node dynamics on tables of the design's own devices, fitted at 27 C and 1.2 V,
    against the core transients at the nine points. A model that cannot run gives an infinite error."""
    from . import vcmodel
    try:
        points = vcmodel.run_currents(design, folder / "nine")
        own = vcmodel.own_tables(design, folder / "own_tt")
        fitted = vcmodel.fit_dynamic(design, points, vcmodel.Devices(design, own=own))
        name, error = vcmodel.worst(fitted["points"])
    except (ValueError, spice.SpiceError) as err:
        log(f"the VC model could not run: {err}")
        return {"worst_point": None, "worst_error": math.inf, "reason": str(err)}
    return {"worst_point": name, "worst_error": error, "k": fitted["k"], "node_f": fitted["node_f"],
            "points": fitted["points"]}


def characterise(design, folder, ptat_report, best, workers=7, log=print):
    folder = Path(folder)
    sims = simulate(design, folder, workers)
    model = loop_gain = None
    from . import vcmodel
    model = vc_model_check(design, folder / "model", log)
    corners = locked_corners()
    loop_gain = {}
    for name in ("tt", "ss_cold"):
        corner = corners[name]
        loop_gain[name] = vcmodel.loop_gain_op(design, folder / f"loop_{name}", corner["process"], corner.get("res", "typ"),
                                               corner.get("cap", "typ"), corner["temp"], corner["vdd"])["gain"]
    lines = budget_lines(design, sims, ptat_report, model, loop_gain)
    log(table(lines))
    unmet = [line.name for line in lines if not line.holds]
    log(f"{len(unmet)} budget lines unmet" + (": " + "; ".join(unmet) if unmet else ""))
    return {
        "budget": {line.name: line.as_record() for line in lines},
        "nine": sims["nine"],
        "corners": {name: {"drift": sims["drifts"][name], "margins": sims["margins"][name]} for name in sims["drifts"]},
        "tail_points": sims["tail"],
        "ptat": {k: (float(v) if isinstance(v, (int, float)) else v) for k, v in ptat_report.items()},
        "worst": worst(lines).name,
        "vc_model": {k: v for k, v in model.items() if k != "points"},
    }


# HALF-WIDTH TAIL FAULT
def halved_tail(design):
    """The design with M9 at half its width, as tests/faults/half_width_tail.patch draws it."""
    return scaled_tail(design, 0.5)


def _fault_job(args):
    name, design, corner, folder = args
    from . import vcmodel
    found = {"f_mhz": None, "swing_v": None, "loop_gain": None}
    try:
        margins = corner_margins(design, Path(folder) / "margins", corner)
        found.update(f_mhz=margins["f_mhz"], swing_v=margins["swing_v"])
    except (spice.SpiceError, ValueError) as err:
        found["error"] = str(err).splitlines()[0][:120]
    op = vcmodel.loop_gain_op(design, Path(folder) / "op", corner["process"], corner.get("res", "typ"),
                              corner.get("cap", "typ"), corner["temp"], corner["vdd"])
    found["loop_gain"] = op["gain"]
    return name, corner["name"], found


def fault_table(design, folder, workers=7):
    """f, drain swing and loop gain of the healthy and the faulted block at a held code, at every locked corner."""
    corners = locked_corners()
    jobs = [(name, changed, corner, str(Path(folder) / name / corner["name"]))
            for name, changed in (("healthy", design), ("faulted", halved_tail(design))) for corner in corners.values()]
    table = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for name, corner, found in pool.map(_fault_job, jobs):
            table.setdefault(corner, {})[name] = found
    return table
