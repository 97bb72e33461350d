import json
import math
import random
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import kit, spice
from .budget import table
from .cmp import size_cmp
from .currents import currents_stage
from .decks import area_um2, corner_drifts, corner_margins, drift_score, drifts, run_points
from .facts import DESIGN_MARGIN, SWING_MARGIN, SWING_MIN_V, TEMPS, locked_corners
from .figures import characterise
from .mismatch import feed_stage
from .mvb import (CASCODE, K, MIRROR, TAIL_UNITS, UNIT, VCAS_DIODE, VCAS_FEED, core_part, grid, mos,
                  with_fixed_parts)
from .passives import c_matrix, held_capacitance
from .ptat import ptat_part
from .trim import ReachError, trim_stage
from .vcmodel import loop_gain_tables

# SEARCH SPACE
# W per finger and L in um. Pair fingers stay wide so that the pair steers the tail current with a
# small VGS difference, and the loads and the replica stay long so that they run in strong inversion.
# Loads under W/L 0.2 put the pair in triode, so the ranges start there. The replica is fed by one unit of M10
# and has the loads' width, so that the narrow-width shift of its threshold matches theirs, and its length is
# the load's times replica_ratio.
SPACE = {
    "pair_finger_w": (1.0, 4.0),
    "pair_l": (0.5, 2.0),
    "pair_ng": (2, 4),
    "load_w": (0.6, 1.5),
    "load_l": (2.0, 5.0),
    "replica_ratio": (2.5, 7.5),
    "feed": (1,),
    "clamp_w": (0.15, 0.6),
    "clamp_l": (3.5, 10.0),
    "tail_units": (4, 5, 6),
}
C_START_UM = 20.0
TT_DECK = 2  # bumped when the held deck changes, so that results kept from an older deck are not read
VC_FOLLOWER_MAX = 0.12  # above this the conducting pair device sits in triode and VC follows its VGS


def _log_uniform(rng, low, high):
    return math.exp(rng.uniform(math.log(low), math.log(high)))


def replica(load, ratio):
    """The replica at the loads' width and ratio times their length."""
    return (load[0], grid(load[1] * ratio))


def candidates(seed, count):
    """Core and replica choices, drawn log-uniform from SPACE with a fixed seed, at N = 4. N is searched around
    the winner only, because a change of N moves the whole bias."""
    rng = random.Random(seed)
    found = []
    for _ in range(count):
        ng = rng.choice(SPACE["pair_ng"])
        load = (grid(_log_uniform(rng, *SPACE["load_w"])), grid(_log_uniform(rng, *SPACE["load_l"])))
        found.append({
            "pair": (round(ng * grid(_log_uniform(rng, *SPACE["pair_finger_w"])), 2), grid(_log_uniform(rng, *SPACE["pair_l"])), ng),
            "load": load,
            "replica": replica(load, _log_uniform(rng, *SPACE["replica_ratio"])),
            "feed": SPACE["feed"][0],
            "clamp": (grid(_log_uniform(rng, *SPACE["clamp_w"])), grid(_log_uniform(rng, *SPACE["clamp_l"]))),
            "tail_units": TAIL_UNITS,
        })
    return found


def candidates_near(seed, count, centre, spread=1.3):
    """Choices around a centre: every width and length moved by a log-uniform factor within 1/spread to spread,
    kept inside SPACE, with the pair's fingers and the feed count held and N drawn anew."""
    rng = random.Random(seed)

    def near(value, key):
        low, high = SPACE[key]
        return grid(min(high, max(low, value * _log_uniform(rng, 1 / spread, spread))))

    found = []
    for _ in range(count):
        w, l, ng = centre["pair"]
        load = (near(centre["load"][0], "load_w"), near(centre["load"][1], "load_l"))
        ratio = centre["replica"][1] / centre["load"][1]
        low, high = SPACE["replica_ratio"]
        found.append({
            "pair": (round(ng * near(w / ng, "pair_finger_w"), 2), near(l, "pair_l"), ng),
            "load": load,
            "replica": replica(load, min(high, max(low, ratio * _log_uniform(rng, 1 / spread, spread)))),
            "feed": centre["feed"],
            "clamp": (near(centre["clamp"][0], "clamp_w"), near(centre["clamp"][1], "clamp_l")),
            "tail_units": rng.choice(SPACE["tail_units"]),
        })
    return found


# ONE CANDIDATE

def side_for(side_um, f_mhz, f0_hz):
    """cap_cmim side that moves f to f0, taking f as inversely proportional to C, on the 10 nm grid."""
    return grid(kit.cmim_side_for(kit.cmim_capacitance(side_um, side_um) * f_mhz * 1e6 / f0_hz))


def ptat_for(base, choice):
    """The ptat part with the candidate's replica and feed."""
    devices = {name: dict(size) for name, size in base["devices"].items()}
    devices["MR"] = mos(*choice["replica"])
    devices["MF"]["count"] = choice["feed"]
    return {"devices": devices}


def evaluate(args):
    """Fit C at 27 C and 1.2 V, then run the nine points. Returns the record parts, figures and the reason for a reject.
    A result kept in the candidate's folder from an earlier run of the same candidate is read instead."""
    index, choice, ptats, spec, folder = args
    result = {"index": index, "choice": choice}
    ptat = ptat_for(ptats[str(choice["tail_units"])], choice)
    kept = Path(folder) / "result.json"
    key = json.loads(json.dumps({"choice": choice, "ptat": ptat, "spec": spec, "deck": TT_DECK}))
    if kept.is_file():
        earlier = json.loads(kept.read_text())
        if earlier.get("key") == key:
            return earlier["result"]
    try:
        side = C_START_UM
        for attempt in range(2):
            design = {"spec": spec, "mvb": core_part(choice, side), "ptat": ptat}
            first = run_points(design, Path(folder) / f"c{attempt}", points=(("p4", 27, 1.2),))
            if first["p4"]["vc_v"] > VC_FOLLOWER_MAX:
                raise ValueError(f"VC of {first['p4']['vc_v']:.3f} V: the pair is not in the follower regime")
            side = side_for(side, first["p4"]["f_mhz"], spec["f0_hz"])
        design = {"spec": spec, "mvb": core_part(choice, side), "ptat": ptat}
        nine = run_points(design, Path(folder) / "nine")
        lines = drifts(nine)
        result.update(mvb=design["mvb"], ptat=ptat, nine=nine, lines=lines, score=drift_score(lines), area_um2=area_um2(design))
    except (spice.SpiceError, ValueError) as err:
        result["reject"] = str(err).splitlines()[0][:160]
    result = json.loads(json.dumps(result))
    kept.parent.mkdir(parents=True, exist_ok=True)
    kept.write_text(json.dumps({"key": key, "result": result}))
    return result


def search(spec, ptats, folder, choices, first=0, workers=7, log=print):
    """The choices at tt, each with the ptat part of its N from ptats. Returns every result, best first: the least
    area among the points whose drift lines hold, then the rest by drift score."""
    jobs = [(k, choice, ptats, spec, str(Path(folder) / f"cand{k:03d}")) for k, choice in enumerate(choices, first)]
    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for result in pool.map(evaluate, jobs):
            if "reject" not in result:
                # the area comes from the present floorplan, also for a result kept from an earlier run
                result["area_um2"] = area_um2({"mvb": result["mvb"], "ptat": result["ptat"]})
            results.append(result)
            if "reject" in result:
                log(f"candidate {result['index']:3d}: rejected, {result['reject']}")
            else:
                t, s = result["lines"]["temperature"], result["lines"]["supply"]
                log(f"candidate {result['index']:3d}: temperature {t[0]:+.1%}/{t[1]:+.1%}, supply {s[0]:+.1%}/{s[1]:+.1%}, "
                    f"N {result['choice']['tail_units']}, C {result['mvb']['devices']['C']['w_um']} um, "
                    f"area {result['area_um2']:.0f} um2")
    return rank(results)


def rank(results, margin=DESIGN_MARGIN):
    """Least area first among the candidates whose drift lines hold within the design margin, then by drift score."""
    good = [r for r in results if "reject" not in r]
    passing = sorted((r for r in good if r["score"] <= margin), key=lambda r: r["area_um2"])
    failing = sorted((r for r in good if r["score"] > margin), key=lambda r: r["score"])
    return passing + failing + [r for r in results if "reject" in r]


# THE REQUEST
C_MIN_F = 0.2e-12  # C must stay well above the parasitic capacitance of s1 and s2
VC_RANGE_V = (0.02, 0.06)  # VC of the follower core over the search space


def frequency_range(i_tail_a):
    """Lowest and highest f0 that the topology reaches at this tail current, from equation (3)."""
    c_max = kit.cmim_capacitance(kit.CMIM_MAX_SIDE_UM, kit.CMIM_MAX_SIDE_UM)
    return (0.8 * i_tail_a / (4 * c_max * VC_RANGE_V[1]), 0.8 * i_tail_a / (4 * C_MIN_F * VC_RANGE_V[0]))


def check_request(spec):
    """Stop, naming the limit, on a request that the topology cannot meet. Nothing is simulated before this."""
    kit.check_kit(spec["kit"])
    for key in ("f0_hz", "vdd", "i_tail_a"):
        value = spec[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise ValueError(f"{key} must be a positive number, not {value!r}")
    low, high = frequency_range(spec["i_tail_a"])
    if not low <= spec["f0_hz"] <= high:
        raise ValueError(f"f0 = {spec['f0_hz'] / 1e6:g} MHz is outside the topology's range of {low / 1e6:.3g} to "
                         f"{high / 1e6:.3g} MHz at a tail current of {spec['i_tail_a'] * 1e6:g} uA "
                         f"(C of {C_MIN_F * 1e12:g} pF up to a {kit.CMIM_MAX_SIDE_UM:g} um cap_cmim, VC of "
                         f"{VC_RANGE_V[0]:g} to {VC_RANGE_V[1]:g} V)")
    loop_gain_check(spec)
    return spec


def favourable_choice():
    """The sizes of the search space that give the pair the most loop gain: widest pair, weakest loads and clamps,
    and the replica of the least overdrive."""
    load = (SPACE["load_w"][0], SPACE["load_l"][1])
    return {"pair": (round(SPACE["pair_ng"][-1] * SPACE["pair_finger_w"][1], 2), SPACE["pair_l"][0], SPACE["pair_ng"][-1]),
            "load": load, "replica": replica(load, SPACE["replica_ratio"][0]),
            "feed": SPACE["feed"][0], "clamp": (SPACE["clamp_w"][0], SPACE["clamp_l"][1]),
            "tail_units": SPACE["tail_units"][-1]}


def loop_gain_check(spec, temps=TEMPS):
    """The loop gain from the gm/ID tables at the requested current, with the most favourable sizes of the search,
    at every table temperature. A current at which the tables place no operating point (below the devices'
    leakage at VGS = 0) is too small as well."""
    choice = favourable_choice()
    ptat, _ = base_ptat({**spec, "i_tail_a": 1e-6}, choice["tail_units"])
    design = {"spec": spec, "mvb": core_part(choice, 30.0), "ptat": ptat_for(ptat, choice)}
    i_tail = spec["i_tail_a"]
    gains = {}
    for temp in temps:
        try:
            i_replica = choice["feed"] * i_tail / choice["tail_units"]
            gains[temp] = loop_gain_tables(design, i_tail, i_replica, temp, spec["vdd"])["gain"]
        except ValueError as err:
            raise ValueError(f"a tail current of {i_tail * 1e6:g} uA is too small for a loop gain above one: at {temp} C "
                             f"the gm/ID tables place no operating point of the core ({err})") from None
        if gains[temp] < 1:
            raise ValueError(f"a tail current of {i_tail * 1e6:g} uA is too small: the loop gain of the pair from the "
                             f"gm/ID tables is {gains[temp]:.3g} at {temp} C, below one, with the most favourable sizes")
    return gains


# CORNER STAGE
# The candidates that hold at tt are run at every locked corner: the held points and the margins. Among those
# whose drift lines hold at every corner, with every follower saturated, the least area wins.
CORNER_STAGE = 64
LOCAL_SEED = 21
LOCAL_COUNT = 48
MARGIN_DECK = 3  # bumped when the margin deck changes, so that results kept from an older deck are not read


def corner_job(args):
    index, design, corner, folder = args
    kept = Path(folder) / "result.json"
    key = json.loads(json.dumps({"design": design, "corner": corner, "deck": MARGIN_DECK}))
    if kept.is_file():
        earlier = json.loads(kept.read_text())
        if earlier.get("key") == key:
            return index, corner["name"], earlier["result"]
    try:
        result = {"drift": corner_drifts(design, Path(folder) / "drifts", corner),
                  "margins": corner_margins(design, Path(folder) / "margins", corner)}
    except (spice.SpiceError, ValueError) as err:
        result = {"reject": str(err).splitlines()[0][:160]}
    result = json.loads(json.dumps(result))
    kept.parent.mkdir(parents=True, exist_ok=True)
    kept.write_text(json.dumps({"key": key, "result": result}))
    return index, corner["name"], result


def corner_score(per_corner):
    """Worst drift line over the corners as a share of its budget, the least follower margin and the least
    drain swing, both in V."""
    score, follower, swing = 0.0, math.inf, math.inf
    for result in per_corner.values():
        if "reject" in result:
            return math.inf, -math.inf, 0.0
        score = max(score, drift_score(result["drift"]))
        follower = min(follower, result["margins"]["follower_v"])
        swing = min(swing, result["margins"]["swing_v"])
    return score, follower, swing


def corner_stage(ranked, spec, folder, workers=7, log=print, margin=DESIGN_MARGIN):
    chosen = [r for r in ranked if "reject" not in r and r["score"] <= margin][:CORNER_STAGE]
    corners = locked_corners()
    jobs = [(r["index"], {"spec": spec, "mvb": r["mvb"], "ptat": r["ptat"]}, corner,
             str(Path(folder) / f"cand{r['index']:03d}" / corner["name"])) for r in chosen for corner in corners.values()]
    found = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for index, name, result in pool.map(corner_job, jobs):
            found.setdefault(index, {})[name] = result
    for r in chosen:
        r["corners"] = found[r["index"]]
        r["corner_score"], r["follower_v"], r["swing_v"] = corner_score(r["corners"])
        log(f"candidate {r['index']:3d} at the corners: worst drift {r['corner_score']:.2f} of its budget, "
            f"least follower margin {r['follower_v']:+.3f} V, least swing {r['swing_v']:.3f} V")
    # a swing under the core bench's row is a gate that no pending row can hold, so it comes last whatever else
    swinging = [r for r in chosen if r["swing_v"] >= SWING_MIN_V * SWING_MARGIN]
    holding = sorted((r for r in swinging if r["corner_score"] <= 1.0 and r["follower_v"] >= 0), key=lambda r: r["area_um2"])
    rest = sorted((r for r in swinging if r not in holding), key=lambda r: (r["corner_score"], -r["follower_v"]))
    small = sorted((r for r in chosen if r not in swinging), key=lambda r: -r["swing_v"])
    return holding + rest + small + [r for r in ranked if r not in chosen]


# SIZING FLOW
SEED = 12
COUNT = 96
TRIM_TRIES = 4
FREQUENCY_TOLERANCE = 0.01


def _size_dict(pair):
    return {"w_um": pair[0], "l_um": pair[1]}


def base_ptat(spec, tail_units):
    return ptat_part(spec["i_tail_a"] / tail_units, K, _size_dict(UNIT), _size_dict(MIRROR), SPACE["feed"][0],
                     _size_dict((0.5, 8.0)), _size_dict(CASCODE), _size_dict(VCAS_DIODE), _size_dict(VCAS_FEED))


def fit_c(design, folder, log=print):
    """Correct C at tt, 27 C and 1.2 V until f is within 1 % of f0."""
    f0 = design["spec"]["f0_hz"]
    for attempt in range(1, 6):
        point = run_points(design, Path(folder) / f"fit{attempt}", points=(("p4", 27, 1.2),))["p4"]
        c_held = held_capacitance(design["mvb"]["devices"])
        log(f"C run {attempt}: {c_held * 1e12:.4f} pF at the held code, f {point['f_mhz']:.4f} MHz, VC {point['vc_v']:.4f} V")
        if abs(point["f_mhz"] * 1e6 / f0 - 1) <= FREQUENCY_TOLERANCE:
            return point
        design["mvb"]["devices"].update(c_matrix(c_held * point["f_mhz"] * 1e6 / f0, switch=design["mvb"]["switch"]))
    raise RuntimeError(f"C did not bring f within {FREQUENCY_TOLERANCE:.0%} of {f0 / 1e6:g} MHz in five runs")


def size(spec, work, seed=SEED, count=COUNT, workers=7, log=print):
    check_request(spec)
    work = Path(work)
    ptats, reports = {}, {}
    for tail_units in SPACE["tail_units"]:
        part, report = base_ptat(spec, tail_units)
        ptats[str(tail_units)], reports[str(tail_units)] = part, report
        log(f"ptat for N = {tail_units}: R {report['r_ohm'] / 1e3:.1f} kOhm from {report['used']} ({report['reason']}), "
            f"{report['r_segments'][0]} rppd segments of {report['r_segments'][1]} um, "
            f"filter pole {report['filter_pole_hz'] / 1e3:.0f} kHz")

    core_spec = {key: spec[key] for key in ("f0_hz", "vdd", "i_tail_a")}
    results = search(core_spec, ptats, work / "search", candidates(seed, count), workers=workers, log=log)
    results = corner_stage(results, core_spec, work / "corners", workers=workers, log=log)
    centre = results[0]
    if "reject" in centre:
        raise RuntimeError(f"no candidate of the {count} oscillates at all nine points")

    log(f"local search around candidate {centre['index']}")
    local = search(core_spec, ptats, work / "search", candidates_near(LOCAL_SEED, LOCAL_COUNT, centre["choice"]),
                   first=1000, workers=workers, log=log)
    results = corner_stage(rank(results + local), core_spec, work / "corners", workers=workers, log=log)
    # a candidate whose codes cannot cover its spread gives way to the next one of the ranking
    for best in results[:TRIM_TRIES]:
        if "reject" in best:
            raise RuntimeError(f"no candidate of the {count} oscillates at all nine points")
        log(f"chosen: candidate {best['index']}, drift score {best['score']:.2f} at tt and "
            f"{best.get('corner_score', math.inf):.2f} over the corners, area {best['area_um2']:.0f} um2")
        # the search may have read the candidate from a work folder made with other fixed parts of the core
        design = {"block": spec["name"], "kit": spec["kit"], "spec": core_spec, "mvb": with_fixed_parts(best["mvb"]),
                  "ptat": best["ptat"]}
        # the feed's size against the spread that threshold mismatch leaves in the trimmed drift
        design, mismatch_lines, mismatch_record = feed_stage(design, work / "mismatch" / f"cand{best['index']:03d}",
                                                             locked_corners(), workers, log)
        log(table(mismatch_lines))
        fit_c(design, work / "fit" / f"cand{best['index']:03d}", log)
        try:
            design["trim"], trim_lines = trim_stage(design, work / "trim" / f"cand{best['index']:03d}",
                                                    locked_corners(), workers, log, SWING_MIN_V * SWING_MARGIN)
            break
        except ReachError as err:
            log(f"candidate {best['index']}: {err}, so the next candidate is trimmed")
    else:
        raise RuntimeError(f"none of the first {TRIM_TRIES} candidates of the ranking can be trimmed")
    ptat_report = reports[str(best["choice"]["tail_units"])]
    design["figures"] = characterise(design, work / "figures", ptat_report, best, workers=workers, log=log)
    log(table(trim_lines))
    design["figures"]["budget"].update({line.name: line.as_record() for line in trim_lines})
    design["figures"]["budget"].update({line.name: line.as_record() for line in mismatch_lines})
    design["figures"]["mismatch"] = mismatch_record

    design["currents"], current_lines = currents_stage(design, work / "currents", locked_corners(), workers, log)
    log(table(current_lines))
    design["figures"]["budget"].update({line.name: line.as_record() for line in current_lines})

    design["cmp"], cmp_lines = size_cmp(design, work / "cmp", locked_corners(), workers=workers, log=log)
    log(table(cmp_lines))
    design["figures"]["budget"].update({line.name: line.as_record() for line in cmp_lines})
    design["search"] = {"seed": seed, "count": count, "local_seed": LOCAL_SEED, "local_count": LOCAL_COUNT,
                        "centre": centre["index"], "chosen": best["index"], "choice": best["choice"],
                        "passing": sum(1 for r in results if r.get("score", 9) <= DESIGN_MARGIN),
                        "holding_at_corners": sum(1 for r in results if r.get("corner_score", 9) <= 1.0
                                                  and r.get("follower_v", -1) >= 0
                                                  and r.get("swing_v", 0) >= SWING_MIN_V * SWING_MARGIN),
                        "oscillating": sum(1 for r in results if "reject" not in r)}
    return design
