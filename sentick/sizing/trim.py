import math

from .. import kit
from ..cells import C_BITS, HELD_CODES, R_BITS
from .decks import corner_margins
from .passives import INVERTER_N, INVERTER_P, c_matrix, held_capacitance, rppd_ohm

# C SWITCH TYPE
# The plates of C sit high (0.68 to 0.75 V at ss_cold), so each type is judged from the tables at the plate
# voltages of ss_cold and both temperature ends, then the choice is simulated at ss.
# The lag that 2 Ron adds to the switched C moves f by about RON_SHARE times Csw / C (under 0.4), and the trim at
# 27 C takes out most of it, so a few percent of the half period is small enough.
RON_SHARE = 0.03  # 2 Ron times the switched C, as a share of the half period
SWITCH_L_UM = 0.13
SWITCH_MAX_W_UM = 20.0
FINGER_MAX_UM = 4.0
RON_VDS_V = 0.02
TEMPS = (-40.0, 85.0)
R_NODE_CURRENT_A = 0.5e-6  # above IREF at every corner, for the highest node of the trim string


def _finger_grid(w_um, finger_max_um=FINGER_MAX_UM):
    ng = max(1, math.ceil(w_um / finger_max_um))
    finger = max(kit.MOS_MIN_W_UM, math.ceil(w_um / ng / 0.01 - 1e-9) * 0.01)
    return {"w_um": round(finger * ng, 2), "l_um": SWITCH_L_UM, "ng": ng}


def _conductance(table, vgs, vsb, temp, l_um=SWITCH_L_UM):
    """Channel conductance per um of width at RON_VDS_V. The NMOS tables end at VSB 0.4 V, so a larger VSB is
    read there, which is optimistic for the NMOS."""
    vsb = min(max(vsb, 0.0), table.axes["vsb_v"][-1])
    return table.id_per_w(l_um, vgs, RON_VDS_V, temp, vsb=vsb) / RON_VDS_V


def switch_conductances(plates, vdd, temps=TEMPS):
    """Least conductance per um of an NMOS, a PMOS and a transmission gate (one um of each) over the plates."""
    from .. import gmid
    nmos, pmos = gmid.load(kit.NMOS), gmid.load(kit.PMOS)
    found = {"nmos": math.inf, "pmos": math.inf, "tg": math.inf}
    for temp in temps:
        for v in plates:
            gn = _conductance(nmos, vdd - v, v, temp)
            gp = _conductance(pmos, v, vdd - v, temp)
            found["nmos"] = min(found["nmos"], gn)
            found["pmos"] = min(found["pmos"], gp)
            found["tg"] = min(found["tg"], gn + gp)
    return found


def choose_c_switch(plates, vdd, c_switched_f, f0_hz, temps=TEMPS):
    """Switch type and width of the larger switched C, least gate area first. Ron of each width holds
    2 Ron Csw within RON_SHARE of the half period. Returns the choice and every option."""
    if not (c_switched_f > 0 and f0_hz > 0 and plates):
        raise ValueError("the C switch needs plate voltages, a switched C and a frequency")
    ron_max = RON_SHARE / (2 * f0_hz) / (2 * c_switched_f)
    options = {}
    for kind, g in switch_conductances(plates, vdd, temps).items():
        if not g > 0:
            options[kind] = {"reason": "no conductance"}
            continue
        w = 1 / (ron_max * g)
        devices = 2 if kind == "tg" else 1
        inverter = 0.0 if kind == "nmos" else (INVERTER_N["w_um"] + INVERTER_P["w_um"]) * INVERTER_N["l_um"]
        option = {"w_um": w, "ron_max_ohm": ron_max, "gate_um2": 2 * devices * w * SWITCH_L_UM + inverter}
        if w > SWITCH_MAX_W_UM:
            option["reason"] = f"{w:.3g} um wide, beyond {SWITCH_MAX_W_UM:g} um"
        options[kind] = option
    return least_gate(options), options


def least_gate(options):
    """The usable switch type of least gate area."""
    usable = {kind: o for kind, o in options.items() if "reason" not in o}
    if not usable:
        raise ValueError("no switch type holds Ron of the C matrix: " + "; ".join(
            f"{kind} {o['reason']}" for kind, o in options.items()))
    return min(sorted(usable), key=lambda k: usable[k]["gate_um2"])


# RON AT SS
RON_DECK = """switch Ron at {process}
.lib cornerMOSlv.lib mos_{process}
.temp {temp:g}
{sources}.control
op
{prints}.endc
.end
"""


def ron_points(points, folder, process="ss", temp=-40.0):
    """Ron of each (name, model, size, vg, vs, vb) by one operating point at the MOS corner, 20 mV across."""
    from .. import spice
    sources, prints, names = "", "", []
    for k, (name, model, size, vg, vs, vb) in enumerate(points):
        sign = 1 if model == kit.NMOS else -1
        sources += (f"Vg{k} g{k} 0 {vg:g}\nVs{k} s{k} 0 {vs:g}\nVd{k} d{k} 0 {vs + sign * RON_VDS_V:g}\nVb{k} b{k} 0 {vb:g}\n"
                    f"X{k} d{k} g{k} s{k} b{k} {model} w={size['w_um']:g}u l={size['l_um']:g}u ng={size['ng']}\n")
        prints += f"let ron_{k} = {RON_VDS_V:g} / abs(i(vd{k}))\nprint ron_{k}\n"
        names.append(f"ron_{k}")
    log = spice.run(RON_DECK.format(process=process, temp=temp, sources=sources, prints=prints), folder)
    found = spice.values(log, names)
    return {point[0]: found[f"ron_{k}"] for k, point in enumerate(points)}


def c_switch_points(kind, size, plates, vdd):
    points = []
    for v in plates:
        if kind in ("nmos", "tg"):
            points.append((f"nmos at {v:.3f} V", kit.NMOS, size, vdd, v, 0.0))
        if kind in ("pmos", "tg"):
            points.append((f"pmos at {v:.3f} V", kit.PMOS, size, 0.0, v, vdd))
    return points


def c_switch_ron(kind, size, plates, vdd, folder):
    """Worst Ron of the switch (both devices in parallel for a gate) at ss over the plates and temperatures."""
    worst = 0.0
    for temp in TEMPS:
        found = ron_points(c_switch_points(kind, size, plates, vdd), f"{folder}/c_{temp:g}", temp=temp)
        for v in plates:
            g = sum(1 / ron for name, ron in found.items() if name.endswith(f"{v:.3f} V"))
            worst = max(worst, 1 / g)
    return worst


def r_switch_ron(size, nodes, vdd, folder):
    worst = 0.0
    for temp in TEMPS:
        points = [(f"at {v:.3f} V", kit.NMOS, size, vdd, v, 0.0) for v in nodes]
        worst = max(worst, max(ron_points(points, f"{folder}/r_{temp:g}", temp=temp).values()))
    return worst


def size_switches(design, plates, vdd, folder, log=print):
    """Choose the C switch type from the tables, size both switch sets and widen each until Ron holds at ss.
    Returns the report; the design's matrices are changed in place."""
    f0 = design["spec"]["f0_hz"]
    mvb = design["mvb"]["devices"]
    c1 = kit.cmim_capacitance(mvb["CT1"]["w_um"], mvb["CT1"]["l_um"])
    kind, options = choose_c_switch(plates, vdd, c1, f0)
    ron_c_max = options[kind]["ron_max_ohm"]
    # one finger each, because the C matrix column of the mvb layout draws each switch as a single finger
    size = _finger_grid(options[kind]["w_um"], SWITCH_MAX_W_UM)
    for attempt in range(4):
        ron = c_switch_ron(kind, size, plates, vdd, f"{folder}/c_switch{attempt}")
        if ron <= ron_c_max:
            break
        size = _finger_grid(size["w_um"] * ron / ron_c_max * 1.05, SWITCH_MAX_W_UM)
    else:
        raise ValueError(f"the {kind} switch of the C matrix keeps Ron {ron:.0f} ohm above {ron_c_max:.0f} ohm at ss")
    c0 = kit.cmim_capacitance(mvb["CT0"]["w_um"], mvb["CT0"]["l_um"])
    half = _finger_grid(size["w_um"] * c0 / c1, SWITCH_MAX_W_UM)
    for k, sized in ((0, half), (1, size)):
        for end in "AB":
            for name in (f"MT{k}{end}", f"MQ{k}{end}"):
                mvb.pop(name, None)
            mvb[f"MT{k}{end}"] = dict(sized)
            if kind == "tg":
                mvb[f"MQ{k}{end}"] = dict(sized)
        for name in (f"MI{k}N", f"MI{k}P"):
            mvb.pop(name, None)
        if kind != "nmos":
            mvb[f"MI{k}N"], mvb[f"MI{k}P"] = dict(INVERTER_N), dict(INVERTER_P)
    design["mvb"]["switch"] = kind
    log(f"C switch: {kind}, {size['w_um']:g}/{size['l_um']:g} um on CT1 and {half['w_um']:g} um on CT0, "
        f"Ron {ron:.0f} ohm at ss against {ron_c_max:.0f} ohm (plates {min(plates):.3f} to {max(plates):.3f} V at {vdd:g} V)")

    # R SWITCHES
    ptat = design["ptat"]["devices"]
    lsb = rppd_ohm(ptat["RT"]["w_um"], ptat["RT"]["l_um"])
    lsb_cold = min(rppd_ohm(ptat["RT"]["w_um"], ptat["RT"]["l_um"], t) for t in TEMPS)
    ron_r_max = lsb_cold / 20
    top = (2 ** R_BITS - 1) * lsb * R_NODE_CURRENT_A
    nodes = (0.0, round(top, 4))
    from .. import gmid
    g = min(_conductance(gmid.load(kit.NMOS), vdd - v, v, t) for v in nodes for t in TEMPS)
    r_size = _finger_grid(1 / (ron_r_max * g))
    for attempt in range(4):
        r_ron = r_switch_ron(r_size, nodes, vdd, f"{folder}/r_switch{attempt}")
        if r_ron <= ron_r_max:
            break
        r_size = _finger_grid(r_size["w_um"] * r_ron / ron_r_max * 1.05)
    else:
        raise ValueError(f"the R bypass switch keeps Ron {r_ron:.0f} ohm above {ron_r_max:.0f} ohm at ss")
    ptat["MB"] = dict(r_size)
    log(f"R switch: nmos {r_size['w_um']:g}/{r_size['l_um']:g} um ng {r_size['ng']}, Ron {r_ron:.0f} ohm at ss "
        f"against {ron_r_max:.0f} ohm (LSB/20)")
    return {"c_switch": kind, "c_options": options, "c_switch_size": size, "c_ron_ohm": ron, "c_ron_max_ohm": ron_c_max,
            "plates_v": list(plates), "r_switch_size": r_size, "r_ron_ohm": r_ron, "r_ron_max_ohm": ron_r_max,
            "lsb_ohm": lsb}



# TRIALS
# One transient at the given codes, started from the .ic kick of the held bench, with the bias at its operating
# point for the codes. It settles for one period of the trial before and then measures three periods.
TRIAL_STEP_NS = 2.0


def trial_deck(design, codes, stop_s, corner, temp=27.0, vdd=1.2):
    from .. import spice
    from ..benches import held_circuit
    from ..netlist.plain import mvb_netlist, ptat_netlist
    from .codes import MEASURED_PERIODS, SETTLE_PERIODS, SLOW_MARGIN
    settle_s = stop_s / (SETTLE_PERIODS + MEASURED_PERIODS) / SLOW_MARGIN
    coded = dict(design, trim={**design.get("trim", {}), "held": {"c": codes[0], "r": codes[1]}})
    ids = "@n.xdut.xm9.nsg13_lv_nmos[ids]"
    return (f"trim trial C {codes[0]} R {codes[1]}\n"
            f"{spice.corner_libs(corner['process'], corner.get('res', 'typ'), corner.get('cap', 'typ'))}"
            f".param vdd={vdd:g}\n.temp {temp:g}\n" + mvb_netlist(coded) + ptat_netlist(coded) + held_circuit(coded)
            + f".control\nsave v(d1) v(d2) v(xdut.s1) v(xdut.s2) {ids}\ntran {TRIAL_STEP_NS:g}n {stop_s * 1e6:.4f}u\n"
            f"let vd = v(d1) - v(d2)\nmeas tran ta when vd=0 rise=1 from={settle_s * 1e6:.4f}u\n"
            f"meas tran tb when vd=0 rise={MEASURED_PERIODS + 1} from={settle_s * 1e6:.4f}u\n"
            f"let f_hz = {MEASURED_PERIODS} / (tb - ta)\nmeas tran itail avg {ids} from=ta to=tb\n"
            "let i_tail_ua = itail * 1e6\n"
            "meas tran s1_low min v(xdut.s1) from=ta to=tb\nmeas tran s1_high max v(xdut.s1) from=ta to=tb\n"
            "print f_hz i_tail_ua s1_low s1_high\n.endc\n.end\n")


def trial(design, codes, stop_s, corner, folder, temp=27.0, vdd=1.2):
    from .. import spice
    log = spice.run(trial_deck(design, codes, stop_s, corner, temp, vdd), folder)
    return spice.values(log, ["f_hz", "i_tail_ua", "s1_low", "s1_high"])


def first_stop(design):
    from .codes import FIRST_TRIAL_SHARE, trial_stop
    return trial_stop(1 / (FIRST_TRIAL_SHARE * design["spec"]["f0_hz"]))


# SPREAD AND REACH
# At 27 C and 1.2 V, where the part is trimmed, at tt, sf_hot and fs_cold only; the design notes of the core,
# section Trim, say what that leaves out.
SPREAD_CORNERS = ("tt", "sf_hot", "fs_cold")
EXTRACTION_SHARE = 0.06  # f falls by up to this after extraction (4.7 % with the first mvb layout at tt)
TRIM_MARGIN = 0.03  # left at each end of the reach, for mismatch and the models
OVERLAP = 1.02  # the R range at one C code reaches this far past the next C code's


def reach_codes():
    top = 2 ** R_BITS - 1
    return [HELD_CODES["c"], HELD_CODES["r"]], [(c, r) for c in range(2 ** C_BITS) for r in (0, top)]


def _sweep_job(args):
    design, codes, corner, folder = args
    return corner["name"], tuple(codes), trial(design, codes, first_stop(design), corner, folder)


def sweep(design, folder, corners, codes, workers=7):
    from concurrent.futures import ProcessPoolExecutor
    jobs = [(design, list(c), corners[name], f"{folder}/{name}/c{c[0]}_r{c[1]}") for name in SPREAD_CORNERS for c in codes]
    found = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for name, code, result in pool.map(_sweep_job, jobs):
            found.setdefault(name, {})[code] = result
    return found


def spread_and_reach(found, f0_hz):
    """Untrimmed f at the held code as a share of f0, and the lowest and highest f that the codes reach, per corner,
    with the margins of the reach: high_margin and low_margin are at least one where the codes can bring the
    untrimmed parts at sf_hot and fs_cold to f0 with TRIM_MARGIN left and extraction allowed for."""
    held = (HELD_CODES["c"], HELD_CODES["r"])
    top = 2 ** R_BITS - 1
    lowest = (2 ** C_BITS - 1, 0)
    highest = (0, top)
    table = {}
    for name, points in found.items():
        f = {code: point["f_hz"] for code, point in points.items()}
        steps = [f[(c, 0)] / f[(c + 1, top)] for c in range(2 ** C_BITS - 1)]
        table[name] = {"untrimmed": f[held] / f0_hz, "low": f[lowest] / f0_hz, "high": f[highest] / f0_hz,
                       "gap": max(steps)}
    high_margin = (1 - TRIM_MARGIN) / table["sf_hot"]["low"]
    low_margin = table["fs_cold"]["high"] * (1 - EXTRACTION_SHARE) / (1 + TRIM_MARGIN)
    gap = max(row["gap"] for row in table.values())
    return {"corners": table, "high_margin": high_margin, "low_margin": low_margin, "gap": gap}


class ReachError(ValueError):
    pass


def check_reach(reach):
    """Stop, naming the shortfall, where the codes cannot cover the untrimmed spread."""
    sf, fs = reach["corners"]["sf_hot"], reach["corners"]["fs_cold"]
    if reach["high_margin"] * reach["low_margin"] < 1:
        raise ReachError(
            f"the untrimmed spread lies beyond the reach of the trim codes: sf_hot runs at {sf['untrimmed']:.3f} of f0 "
            f"and its lowest code at {sf['low']:.3f}, fs_cold at {fs['untrimmed']:.3f} and its highest code at "
            f"{fs['high']:.3f}, where {1 - TRIM_MARGIN:.2f} and {(1 + TRIM_MARGIN) / (1 - EXTRACTION_SHARE):.3f} are "
            f"needed")
    if reach["gap"] * OVERLAP > 1:
        raise ReachError(f"the R code does not span a C step: the R range at one C code ends {reach['gap'] - 1:+.1%} "
                         f"from the next, where it must overlap it by {OVERLAP - 1:.0%}")
    return reach


def reach_text(reach):
    lines = ["corner    untrimmed  lowest code  highest code  (share of f0 at 27 C and 1.2 V)"]
    for name, row in reach["corners"].items():
        lines.append(f"{name:9} {row['untrimmed']:9.3f}  {row['low']:11.3f}  {row['high']:12.3f}")
    lines.append(f"reach margin at the high end {reach['high_margin']:.3f}, at the low end {reach['low_margin']:.3f}, "
                 f"R range past the next C step {1 / reach['gap'] - 1:+.1%}")
    return "\n".join(lines)


def centred(design, reach, c_slope):
    """The design with C scaled so that both reach margins are equal. c_slope is -d ln f / d ln C."""
    k = math.sqrt(reach["low_margin"] / reach["high_margin"])
    scale = k ** (1 / c_slope)
    mvb = design["mvb"]["devices"]
    c_held = held_capacitance(mvb) * scale
    kind = design["mvb"]["switch"]
    switches = {name: size for name, size in mvb.items() if name[:2] in ("MT", "MQ", "MI")}
    fresh = c_matrix(c_held, switch=kind)
    fresh.update(switches)
    changed = dict(design, mvb={**design["mvb"], "devices": {**{n: s for n, s in mvb.items() if n not in fresh}, **fresh}})
    return changed, scale


def c_slope(design, points):
    """-d ln f / d ln C at tt between C codes 0 and 3, at both ends of the R range."""
    devices = design["mvb"]["devices"]
    top = 2 ** R_BITS - 1
    ratio = held_capacitance(devices, 2 ** C_BITS - 1) / held_capacitance(devices, 0)
    falls = [math.log(points[(0, r)]["f_hz"] / points[(2 ** C_BITS - 1, r)]["f_hz"]) for r in (0, top)]
    return sum(falls) / len(falls) / math.log(ratio)


# TRIMMED CODES AT EVERY CORNER
# The search runs at 27 C and 1.2 V with the corner's process, and the block is then checked at the corner's own
# temperature and supply with those codes.
SLOPE_CODES = 8  # R codes either side of the trimmed one for the local slope s


def _corner_job(args):
    from .codes import search
    design, corner, folder = args
    runs = {}

    def measure(c, r, stop_s):
        runs[c, r] = trial(design, (c, r), stop_s, corner, f"{folder}/trial_c{c}_r{r}")
        return runs[c, r]["f_hz"]

    found = search(measure, design["spec"]["f0_hz"])
    top = 2 ** R_BITS - 1
    low, high = max(0, found.r - SLOPE_CODES), min(top, found.r + SLOPE_CODES)
    ends = {r: trial(design, (found.c, r), first_stop(design), corner, f"{folder}/slope_r{r}") for r in (low, high)}
    s = math.log(ends[high]["f_hz"] / ends[low]["f_hz"]) / math.log(ends[high]["i_tail_ua"] / ends[low]["i_tail_ua"])
    coded = dict(design, trim={**design.get("trim", {}), "held": {"c": found.c, "r": found.r}})
    margins = corner_margins(coded, f"{folder}/margins", corner)
    return corner["name"], {"c": found.c, "r": found.r, "f_hz": found.f_hz, "saturation": found.saturation,
                            "trials": len(found.trials), "s": s, "margins": margins}


def corner_text(per_corner):
    lines = []
    for name, row in per_corner.items():
        m = row["margins"]
        lines.append(f"{name:13} C {row['c']} R {row['r']:2d}  f {row['f_hz'] / 1e6:.4f} MHz"
                     f"{' saturated ' + row['saturation'] if row['saturation'] else ''}  s {row['s']:.2f}  at its own "
                     f"point: I {m['i_tail_ua']:.3f} uA, VC {m['vc_v']:.3f} V, supply {m['idd_ua']:.2f} uA, "
                     f"M9 {m['tail_v']:+.3f} V, bias {m['beta_v']:+.3f} V, feed {m['feed_v']:+.3f} V, "
                     f"follower {m['follower_v']:+.3f} V, swing {m['swing_v']:.3f} V")
    return "\n".join(lines)


def trimmed_corners(design, folder, corners, workers=7):
    from concurrent.futures import ProcessPoolExecutor
    jobs = [(design, corner, f"{folder}/{name}") for name, corner in corners.items()]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(_corner_job, jobs))


# R CODE MODEL
def r_of_code(lsb_ohm, fixed_ohm, ron_ohm, code):
    """R of the trim string at a code: the fixed part, the segments left in, and Ron of each bypass switch that is
    on in place of its segment."""
    total = fixed_ohm
    for k in range(R_BITS):
        total += ron_ohm if code >> k & 1 else lsb_ohm * 2 ** k
    return total


def code_steps(lsb_ohm, fixed_ohm, ron_ohm, exponent):
    """Relative step of f from each R code to the next, with f following R to the power -exponent."""
    return [(r_of_code(lsb_ohm, fixed_ohm, ron_ohm, r) / r_of_code(lsb_ohm, fixed_ohm, ron_ohm, r + 1)) ** exponent - 1
            for r in range(2 ** R_BITS - 1)]


# BUDGET LINES AT THE TRIMMED CODES
TAIL_MAX_UA = 1.45  # tail current after trim, worst case of the plan's budget table
CORE_SUPPLY_MAX_UA = 3.2  # multivibrator and bias, worst case of the same table (85 C and 1.32 V)
STEP_MAX = 0.03
RESIDUAL_MAX = 0.015


def trimmed_lines(per_corner, steps, f0_hz, swing_min_v):
    from .budget import Line
    run = "sentick size, trim search at 27 C and 1.2 V, then the corner's own point (schematic)"

    def worst(key, pick):
        name = pick(per_corner, key=lambda n: per_corner[n]["margins"][key])
        return per_corner[name]["margins"][key], name

    lines = []
    for label, key, low, high, unit, pick in (
            ("tail current", "i_tail_ua", None, TAIL_MAX_UA, "uA", max),
            ("supply current of core and bias", "idd_ua", None, CORE_SUPPLY_MAX_UA, "uA", max),
            ("follower VGS less vdsat less the drain swing", "follower_v", 0.0, None, "V", min),
            ("M9 and M9C headroom", "tail_v", 0.0, None, "V", min),
            ("beta multiplier headroom", "beta_v", 0.0, None, "V", min),
            ("replica feed saturation margin", "feed_v", 0.0, None, "V", min),
            ("drain swing", "swing_v", swing_min_v, None, "V", min)):
        value, where = worst(key, pick)
        lines.append(Line(f"{label} at the trimmed code, worst corner", value, low, high, unit, f"{run}, worst {where}"))
    vc, where = worst("vc_v", max)
    lines.append(Line("VC at the trimmed code, highest", vc, None, None, "V", f"{run}, {where}"))
    residual = {n: row["f_hz"] / f0_hz - 1 for n, row in per_corner.items()}
    name = max(residual, key=lambda n: abs(residual[n]))
    lines.append(Line("trim residual at 27 C and 1.2 V, worst corner", 100 * residual[name], -100 * RESIDUAL_MAX,
                      100 * RESIDUAL_MAX, "%", f"sentick size, trim search (schematic), worst {name}"))
    saturated = sorted(n for n, row in per_corner.items() if row["saturation"])
    lines.append(Line("corners where the trim saturates", len(saturated), None, 0, "",
                      "sentick size, trim search" + (f" ({', '.join(saturated)})" if saturated else "")))
    lines.append(Line("largest step of f over the R code (model)", 100 * max(steps), None, 100 * STEP_MAX, "%",
                      "R(code) with Ron at ss and the simulated exponent of R at tt"))
    lines.append(Line("least step of f over the R code (model)", 100 * min(steps), 0, None, "%",
                      "R(code) with Ron at ss and the simulated exponent of R at tt"))
    for name, row in per_corner.items():
        lines.append(Line(f"slope s at the trimmed code, {name}", row["s"], None, None, "",
                          f"sentick size, R codes {SLOPE_CODES} either side at 27 C and 1.2 V"))
    return lines


# THE TRIM STAGE
def r_exponent(design, points):
    """-d ln f / d ln R at tt between R codes 0 and 63, switches taken as shorts."""
    ptat = design["ptat"]["devices"]
    fixed = ptat["R"]["count"] * rppd_ohm(ptat["R"]["w_um"], ptat["R"]["l_um"])
    lsb = rppd_ohm(ptat["RT"]["w_um"], ptat["RT"]["l_um"])
    top = 2 ** R_BITS - 1
    ratio = r_of_code(lsb, fixed, 0.0, 0) / r_of_code(lsb, fixed, 0.0, top)
    rises = [math.log(points[(c, top)]["f_hz"] / points[(c, 0)]["f_hz"]) for c in range(2 ** C_BITS)]
    return sum(rises) / len(rises) / math.log(ratio), fixed, lsb


def codes_and_lines(design, found, folder, corners, r_ron_ohm, workers=7, swing_min_v=0.105):
    """The codes of the search at every corner and the budget lines at them, with the R exponent from the sweep
    found at tt."""
    exponent, fixed, lsb = r_exponent(design, found["tt"])
    steps = code_steps(lsb, fixed, r_ron_ohm, exponent)
    per_corner = trimmed_corners(design, folder, corners, workers)
    return exponent, per_corner, trimmed_lines(per_corner, steps, design["spec"]["f0_hz"], swing_min_v)


def trim_stage(design, folder, corners, workers=7, log=print, swing_min_v=0.105):
    """Switches, spread and reach, the centred C, the codes at every corner and their checks. The design is
    changed in place; returns the record's trim part and the budget lines."""
    ss_cold = corners["ss_cold"]
    plate = trial(design, (HELD_CODES["c"], HELD_CODES["r"]), first_stop(design), ss_cold, f"{folder}/plates",
                  temp=ss_cold["temp"], vdd=ss_cold["vdd"])
    switches = size_switches(design, (round(plate["s1_low"], 3), round(plate["s1_high"], 3)), ss_cold["vdd"],
                             f"{folder}/switches", log)

    held, codes = reach_codes()
    codes = [tuple(held)] + codes
    for attempt in range(3):
        found = sweep(design, f"{folder}/reach{attempt}", corners, codes, workers)
        reach = spread_and_reach(found, design["spec"]["f0_hz"])
        log(reach_text(reach))
        check_reach(reach)
        if min(reach["high_margin"], reach["low_margin"]) >= 1:
            break
        if attempt == 2:
            raise ReachError("the reach could not be centred on the spread in three runs")
        changed, scale = centred(design, reach, c_slope(design, found["tt"]))
        log(f"C scaled by {scale:.4f} to centre the reach on the spread")
        design["mvb"] = changed["mvb"]

    exponent, per_corner, lines = codes_and_lines(design, found, f"{folder}/corners", corners, switches["r_ron_ohm"],
                                                  workers, swing_min_v)
    log(corner_text(per_corner))
    record = {
        "held": dict(HELD_CODES),
        "switches": {k: v for k, v in switches.items() if k != "c_options"},
        "c_switch_options": switches["c_options"],
        "reach": {"corners": reach["corners"], "high_margin": reach["high_margin"], "low_margin": reach["low_margin"],
                  "gap": reach["gap"], "extraction_share": EXTRACTION_SHARE, "margin": TRIM_MARGIN},
        "r_exponent": exponent,
        "codes": per_corner,
    }
    return record, lines
