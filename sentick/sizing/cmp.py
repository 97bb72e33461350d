import json
import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, spice
from ..benches import held_circuit
from ..cells import cmp_topology
from ..netlist.plain import cmp_netlist, mvb_netlist, ptat_netlist

# DRAINS OF THE CORE
# One transient of core and bias at the corner's trimmed codes and a point of temperature and supply. Levels of
# each drain, the common mode and the slope of d1 - d2 where it crosses zero, averaged over two crossings of each
# direction, and the tail current.
DRAIN_STEP_NS = 1.0
DRAIN_SETTLE_PERIODS = 8
DRAIN_FIGURES = ("d_high", "d_low", "cm_v", "slope_v_per_ns", "f_mhz", "i_tail_ua", "core_duty_pct")
TAIL_IDS = "@n.xdut.xm9.n" + kit.NMOS + "[ids]"


def _corner_header(title, corner, seed=None):
    """Models, supply and temperature of a corner. With a seed, the MOS devices draw the kit's mismatch."""
    libs = spice.corner_libs(corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"), seed is not None)
    text = f"{title}\n{libs}.param vdd={corner['vdd']:g}\n.temp {corner['temp']:g}\n"
    return text if seed is None else text + f".option seed={int(seed)}\n"


def trimmed(design, name):
    """The design at the trimmed codes of one corner, from the record's trim stage."""
    try:
        codes = design["trim"]["codes"][name]
        held = {"c": int(codes["c"]), "r": int(codes["r"])}
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"the design record has no trimmed codes for {name}") from None
    return dict(design, trim={**design["trim"], "held": held})


def drain_deck(design, corner, seed=None):
    period_us = 1e6 / design["spec"]["f0_hz"]
    settle = DRAIN_SETTLE_PERIODS * period_us
    stop = settle + 2.5 * period_us
    coded = trimmed(design, corner["name"])
    text = _corner_header(f"drains of the core at {corner['name']}", corner, seed)
    text += mvb_netlist(coded) + ptat_netlist(coded) + held_circuit(coded)
    text += (f".control\nsave v(d1) v(d2) {TAIL_IDS}\ntran {DRAIN_STEP_NS:g}n {stop:g}u\nlet vd = v(d1) - v(d2)\n"
             "let dvd = deriv(vd)\n")
    for k in (1, 2):
        text += (f"meas tran tr{k} when vd=0 rise={k} from={settle:g}u\n"
                 f"meas tran tf{k} when vd=0 fall={k} from={settle:g}u\n"
                 f"meas tran cr{k} find v(d1) when vd=0 rise={k} from={settle:g}u\n"
                 f"meas tran cf{k} find v(d1) when vd=0 fall={k} from={settle:g}u\n"
                 f"meas tran sr{k} find dvd when vd=0 rise={k} from={settle:g}u\n"
                 f"meas tran sf{k} find dvd when vd=0 fall={k} from={settle:g}u\n")
    text += ("meas tran tq1 when vd=0 fall=1 from=tr1\nlet core_duty_pct = 100 * (tq1 - tr1) / (tr2 - tr1)\n"
             "let f_mhz = 1 / (tr2 - tr1) / 1e6\n"
             "meas tran d_high max v(d1) from=tr1 to=tr2\nmeas tran d_low min v(d1) from=tr1 to=tr2\n"
             "let cm_v = (cr1 + cr2 + cf1 + cf2) / 4\n"
             "let slope_v_per_ns = (sr1 + sr2 - sf1 - sf2) / 4 / 1e9\n"
             f"meas tran itail avg {TAIL_IDS} from=tr1 to=tr2\nlet i_tail_ua = itail * 1e6\n"
             "print " + " ".join(DRAIN_FIGURES) + "\n.endc\n.end\n")
    return text


def kept_values(deck, folder, names):
    """The deck's printed values, read back from an earlier run of the same deck in the same folder."""
    folder = Path(folder)
    kept = folder / "values.json"
    if kept.is_file() and (folder / "deck.sp").is_file() and (folder / "deck.sp").read_text() == deck:
        found = json.loads(kept.read_text())
        if all(name in found for name in names):
            return {name: found[name] for name in names}
    found = spice.values(spice.run(deck, folder), names)
    kept.write_text(json.dumps(found))
    return found


def drains_at(design, corner, folder):
    found = kept_values(drain_deck(design, corner), folder, DRAIN_FIGURES)
    found["amplitude_v"] = found["d_high"] - found["d_low"]
    return found


# THE COMPARATOR ALONE
# The cell between two PWL drains that copy the core's levels, common mode at the crossing and slope there, with
# nbias from a copy of M10 fed by the corner's reference current, into the 1 pF load.
CMP_STEP_NS = 0.2
CMP_PERIODS = 4  # the last period is measured
LOAD_F = 1e-12
CMP_FIGURES = ("d_rise_ns", "d_fall_ns", "duty_pct", "idd_ua", "cmp_ua", "t_out_rise_ns", "t_out_fall_ns",
               "pair_v", "tail1_v", "tail2_v")


def _drain_source(name, node, first, second, cm, edge_ns, half_ns, cycles):
    """PWL from first to second through cm at the middle of each edge, and back, flipping every half period."""
    points, t = [(0.0, first)], half_ns / 2
    low, high = first, second
    for _ in range(2 * cycles):
        points += [(t - edge_ns / 2, low), (t, cm), (t + edge_ns / 2, high)]
        low, high = high, low
        t += half_ns
    return f"V{name} {node} 0 PWL(" + " ".join(f"{p[0]:.4f}n {p[1]:.5f}" for p in points) + ")\n"


def cmp_deck(design, corner, drains, iref_a, seed=None, netlist=None, more=""):
    """One transient of the cell at the corner's own point. Delays run from the crossing of inp and inn to out at
    vdd/2, and the figures come from the last period. With a seed, the devices draw the kit's mismatch. netlist
    stands in for the cell's own, and more is control text after the figures."""
    period_ns = 1e9 / design["spec"]["f0_hz"]
    half = period_ns / 2
    edge = 2 * drains["amplitude_v"] / drains["slope_v_per_ns"]
    if not 0 < edge < half:
        raise ValueError(f"drain edge of {edge:.3g} ns at {corner['name']} does not fit the half period")
    unit = design["ptat"]["devices"]["M10"]
    vdd = corner["vdd"]
    text = _corner_header(f"cmp alone at {corner['name']}", corner, seed)
    text += cmp_netlist(design) if netlist is None else netlist
    text += (f"Vdd vdd 0 {vdd:g}\nIref vdd nbias {iref_a:.6g}\n"
             f"XM10 nbias nbias 0 0 {kit.NMOS} w={unit['w_um']:g}u l={unit['l_um']:g}u ng={unit.get('ng', 1)}\n"
             + _drain_source("inp", "inp", drains["d_low"], drains["d_high"], drains["cm_v"], edge, half, CMP_PERIODS)
             + _drain_source("inn", "inn", drains["d_high"], drains["d_low"], drains["cm_v"], edge, half, CMP_PERIODS)
             + f"Xcmp vdd 0 nbias inp inn out cmp\nCload out 0 {LOAD_F:g}\n")
    n = CMP_PERIODS
    start, stop = (n - 1) * period_ns, (n + 0.25) * period_ns
    tail = "@n.xcmp.x{}.n" + kit.NMOS + "[{}]"
    pair = "@n.xcmp.x{}.n" + kit.NMOS + "[{}]"
    text += (".control\n"
             f"save v(inp) v(inn) v(out) v(xcmp.o2) i(vdd) {tail.format('mt1', 'ids')} {tail.format('mt2', 'ids')}"
             + "".join(f" {pair.format(d, q)}" for d in ("mn1", "mt1", "mt2") for q in ("vds", "vdss")) + "\n"
             f"tran {CMP_STEP_NS:g}n {stop:.3f}n\nlet vd = v(inp) - v(inn)\n"
             f"meas tran d_rise trig vd val=0 rise={n} targ v(out) val={vdd / 2:g} rise={n}\n"
             f"meas tran d_fall trig vd val=0 fall={n} targ v(out) val={vdd / 2:g} fall={n}\n"
             f"meas tran t_high trig v(out) val={vdd / 2:g} rise={n} targ v(out) val={vdd / 2:g} fall={n}\n"
             f"meas tran t_out_r trig v(out) val={0.1 * vdd:g} rise={n} targ v(out) val={0.9 * vdd:g} rise={n}\n"
             f"meas tran t_out_f trig v(out) val={0.9 * vdd:g} fall={n} targ v(out) val={0.1 * vdd:g} fall={n}\n"
             f"meas tran idd avg i(vdd) from={start:.3f}n to={start + period_ns:.3f}n\n"
             f"let icmp_t = {tail.format('mt1', 'ids')} + {tail.format('mt2', 'ids')}\n"
             f"meas tran icmp avg icmp_t from={start:.3f}n to={start + period_ns:.3f}n\n")
    # MN2's drain is o1, which is still slewing at the crossing, so the pair is judged on MN1 beside the diode
    for d in ("mn1", "mt1", "mt2"):
        at = f"v(xcmp.o2)={vdd / 2:g}" if d == "mt2" else "vd=0"
        text += (f"let h_{d} = {pair.format(d, 'vds')} - {pair.format(d, 'vdss')}\n"
                 f"meas tran hr_{d} find h_{d} when {at} rise={n}\nmeas tran hf_{d} find h_{d} when {at} fall={n}\n")
    text += ("let d_rise_ns = d_rise * 1e9\nlet d_fall_ns = d_fall * 1e9\n"
             f"let duty_pct = 100 * t_high / {period_ns * 1e-9:g}\n"
             "let idd_ua = -idd * 1e6\nlet cmp_ua = icmp * 1e6\n"
             "let t_out_rise_ns = t_out_r * 1e9\nlet t_out_fall_ns = t_out_f * 1e9\n"
             "let pair_v = min(hr_mn1, hf_mn1)\n"
             "let tail1_v = min(hr_mt1, hf_mt1)\nlet tail2_v = min(hr_mt2, hf_mt2)\n"
             "print " + " ".join(CMP_FIGURES) + "\n" + more + ".endc\n.end\n")
    return text


def cmp_at(design, corner, drains, iref_a, folder):
    return kept_values(cmp_deck(design, corner, drains, iref_a), folder, CMP_FIGURES)


# CLEAN EDGES
# The cmp alone as above, with the layout's coupling from clk to o2 inside the cell. out is o2 inverted three
# times, so an edge of out kicks a slow o2 back across the first inverter's threshold, which put double edges on
# clk at fs_cold after extraction. The figure is the shortest high or low time of out over one and a half periods
# before the last quarter, as a share of the period.
COUPLE_F = 0.42e-15  # clk to o2 in the extracted fref2m at b1fd13e (1.52 fF at 988ebaa, before clk left o2's side)
COUPLE_MARGIN = 2.0  # the line runs at twice the extracted coupling
PULSE_MIN_PCT = 40.0


def edge_deck(design, corner, drains, iref_a, couple_f=COUPLE_MARGIN * COUPLE_F):
    netlist = cmp_netlist(design)
    cut = netlist.lower().rfind("\n.ends")
    if cut < 0:
        raise ValueError("the cmp netlist has no .ends")
    coupled = netlist[:cut] + f"\nCcouple o2 out {couple_f:.4g}" + netlist[cut:]
    period_ns = 1e9 / design["spec"]["f0_hz"]
    level = f"v(out)={corner['vdd'] / 2:g}"
    measures = (f"meas tran pr1 when {level} rise=1 from={(CMP_PERIODS - 2) * period_ns:.3f}n\n"
                f"meas tran pf1 when {level} fall=1 from=pr1\nmeas tran pr2 when {level} rise=1 from=pf1\n"
                f"meas tran pf2 when {level} fall=1 from=pr2\n"
                f"let pulse_min_pct = 100 * min(min(pf1 - pr1, pr2 - pf1), pf2 - pr2) / {period_ns * 1e-9:g}\n"
                "print pulse_min_pct\n")
    return cmp_deck(design, corner, drains, iref_a, netlist=coupled, more=measures)


def edge_runs(design, points, drains, iref, folder, workers):
    """The shortest pulse of out with the coupling, at every point by label."""
    labels = list(points)
    jobs = [(kept_values, edge_deck(design, points[p], drains[p], iref[p]), Path(folder) / p.replace(" ", "_"),
             ("pulse_min_pct",)) for p in labels]
    return {label: row["pulse_min_pct"] for label, row in zip(labels, _run_all(jobs, workers, most=None))}


def edge_line(pulses, couple_f=COUPLE_MARGIN * COUPLE_F):
    from .budget import Line
    if not pulses:
        raise ValueError("no pulse of out")
    name = min(pulses, key=pulses.get)
    return Line("shortest high or low time of out with twice the layout's clk to o2 coupling, share of the period, "
                "least", pulses[name], PULSE_MIN_PCT, None, "%",
                f"sentick size, cmp alone with {1e15 * couple_f:.2f} fF from out to o2 at -40, 27, 85 C by 1.08, 1.2, "
                f"1.32 V at each corner's trimmed codes (schematic), worst {name}")


# TABLE ESTIMATES
# The shared tables are tt only and their NMOS VSB stops at 0.4 V, while the pair's sources sit near 0.7 V to
# 0.9 V. Past 0.4 V the pair's VGS takes the table's own 0 to 0.4 V body step on by the square-root law.
VSB_TOP_V = 0.4
PHI2_V = 0.8
VDS_PAIR_V = 0.1  # pair VDS for the lookups, about what it has at the crossing
STEER_MIN = 0.9  # share of the tail current that the pair steers at the least drain amplitude


def tables():
    from .. import gmid
    return {"n": gmid.load(kit.NMOS), "p": gmid.load(kit.PMOS)}


def _body(vsb):
    root = math.sqrt(PHI2_V)
    return (math.sqrt(PHI2_V + vsb) - root) / (math.sqrt(PHI2_V + VSB_TOP_V) - root)


def nmos_vgs(table, l_um, id_per_w, vds, temp, vsb):
    """VGS of an NMOS at a current density, with VSB past the table's last point carried on by the body law."""
    if vsb <= VSB_TOP_V:
        return table.vgs_for(l_um, id_per_w, vds, temp, max(vsb, 0.0))
    low = table.vgs_for(l_um, id_per_w, vds, temp, 0.0)
    high = table.vgs_for(l_um, id_per_w, vds, temp, VSB_TOP_V)
    return high + (high - low) * (_body(vsb) - 1)


def source_voltage(table, l_um, id_per_w, gate, temp):
    """The common source of the pair: gate less VGS at VSB equal to that source."""
    cs = gate - 0.4
    for _ in range(30):
        cs = gate - nmos_vgs(table, l_um, id_per_w, VDS_PAIR_V, temp, cs)
    return cs


def mirror_current(table, unit, size, iref_a, vds, temp):
    """Drain current of a copy of the unit M10 at the unit's gate voltage for iref_a."""
    vgs = 0.4
    for _ in range(20):
        vgs = table.vgs_for(unit["l_um"], iref_a / unit["w_um"], vgs, temp)
    return size["w_um"] * table.id_per_w(size["l_um"], vgs, vds, temp)


def steering(table, l_um, w_um, i_a, amplitude, temp, vsb):
    """Share of the tail current that moves to one side of the pair for a difference of amplitude at the gates."""
    def total(vgs_low):
        return w_um * (table.id_per_w(l_um, vgs_low + amplitude, VDS_PAIR_V, temp, min(vsb, VSB_TOP_V))
                       + table.id_per_w(l_um, vgs_low, VDS_PAIR_V, temp, min(vsb, VSB_TOP_V)))
    lo, hi = table.axes["vgs_v"][0], table.axes["vgs_v"][-1] - amplitude
    if not total(lo) < i_a < total(hi):
        raise ValueError(f"the pair at L = {l_um:g} um cannot carry {i_a:.3g} A in the tables")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if total(mid) < i_a else (lo, mid)
    high = w_um * table.id_per_w(l_um, lo + amplitude, VDS_PAIR_V, temp, min(vsb, VSB_TOP_V))
    return (2 * high - i_a) / i_a


def pair_figures(t, pair, mirror, i1_a, corner, drains):
    """Headroom of the pair beside the diode at the crossing and the pair's steering at the corner's amplitude,
    from the tables at the corner's temperature."""
    temp, vdd = corner["temp"], corner["vdd"]
    half = i1_a / 2
    cs = source_voltage(t["n"], pair["l_um"], half / pair["w_um"], drains["cm_v"], temp)
    vgs = drains["cm_v"] - cs
    vsg = t["p"].vgs_for(mirror["l_um"], half / mirror["w_um"], 0.3, temp)
    vds = vdd - vsg - cs
    vdsat = t["n"].vdsat(pair["l_um"], min(vgs, 1.2), min(max(vds, 0.02), 1.2), temp, min(cs, VSB_TOP_V))
    share = steering(t["n"], pair["l_um"], pair["w_um"], i1_a, drains["amplitude_v"], temp, cs)
    return {"cs_v": cs, "pair_vgs_v": vgs, "mirror_vsg_v": vsg, "pair_headroom_v": vds - vdsat, "steering": share}


# SIZING CHOICES
# Both tails are copies of the unit M10 at its own L, tried from the least current up until the delay mismatch
# holds. They grow together: with MT1 at two units and the sink MT2 at one, the cmp alone held its lines on the
# schematic, but after extraction o2's wiring made its falling edge so slow that the duty fell to 44.6 % at
# ff_hot_low and 1.5 fF from clk put double edges on clk; a second sink unit gave 50.3 % on the same netlist.
TAIL_OPTIONS = ({"MT1": 1, "MT2": 1}, {"MT1": 2, "MT2": 2})
PAIR_TRIES = 3  # pairs of the ladder tried for the duty's mismatch line
MISMATCH_DESIGN = 0.8  # share of the mismatch budget for the schematic, extraction adds wiring to o1 and o2
PAIR_W_UM = (0.5, 1.0, 2.0)
PAIR_L_UM = (0.5, 1.0, 2.0)
MIRROR_W_UM = (2.0, 4.0, 8.0, 16.0)
MIRROR_L_UM = (0.5, 1.0)
MP3_L_UM = 0.5  # at 0.13 um the PMOS threshold left MP3 unable to lift o2 at ss_cold
MP3_RATIO = 3.0  # MP3's on-current over the sink current at tt, where the sweep starts
MP3_STEPS = (0.5, 0.7, 1.0, 1.4, 2.0)
MP3_FINE = (0.85, 1.0, 1.18)
# MB1 is longer than the rest, so the slow o2 edge draws little crowbar current, but short enough to keep o2 light.
# At 1 um its gates on o2 left 33 ns between the extreme delay mismatches over the nine points of every corner.
MB1_N = {"w_um": 0.15, "l_um": 0.5, "ng": 1}
MB_L_UM = 0.13
TAPER = 4.0
EDGE_DESIGN = 0.01  # output edge, 10 % to 90 %, as a share of the period that the tables size MB3 for
W_GRID_UM = 0.01

# BUDGET LIMITS
# The duty row allows +/-5 %. The comparator's systematic delay mismatch gets half, and the rest is left to
# the core's own mismatch and the comparator's random offset.
MISMATCH_MAX = 0.025
EDGE_MAX = 0.02  # output edge as a share of the period, so that clk stays square into 1 pF
# The idd row's 8 uA less core and bias (2.4 uA at tt) and the load's C V f (2.4 uA) leaves about 3.2 uA at tt.
# The comparator and buffer, less the load, are held to 1 uA there, because their current follows IREF and
# doubles at ff_hot.
OWN_MAX_UA = 1.0


def _grid(w_um):
    return max(kit.MOS_MIN_W_UM, round(math.ceil(w_um / W_GRID_UM - 1e-9) * W_GRID_UM, 2))


def _mos(w_um, l_um):
    return {"w_um": _grid(w_um), "l_um": l_um, "ng": 1}


def m9_units(design):
    unit = design["ptat"]["devices"]["M10"]
    m9 = design["mvb"]["devices"]["M9"]
    if m9["l_um"] != unit["l_um"]:
        raise ValueError("M9 and M10 differ in length, so M9 is no count of M10 units")
    return m9["w_um"] / unit["w_um"]


def check_drains(drains):
    for name, row in drains.items():
        for key in DRAIN_FIGURES + ("amplitude_v",):
            value = row.get(key) if isinstance(row, dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"{name}: the drains have no figure {key}")
        if not row["amplitude_v"] > 0 or not row["slope_v_per_ns"] > 0:
            raise ValueError(f"{name}: the drains do not switch (amplitude {row['amplitude_v']:g} V)")
    return drains


def choose_pair(t, corners, drains, i1):
    """Pair and mirror of least gate area whose steering and headroom hold at every corner by the tables, or,
    where none holds, the one with the greatest worst headroom among those that steer."""
    return choose_pairs(t, corners, drains, i1)[0]


def choose_pairs(t, corners, drains, i1):
    """Every pair and mirror of the grid that steers, in the order of pair_ladder."""
    options = []
    for pw in PAIR_W_UM:
        for pl in PAIR_L_UM:
            for mw in MIRROR_W_UM:
                for ml in MIRROR_L_UM:
                    pair, mirror = _mos(pw, pl), _mos(mw, ml)
                    try:
                        per = {name: pair_figures(t, pair, mirror, i1[name], corner, drains[name])
                               for name, corner in corners.items()}
                    except ValueError:
                        # a pair that cannot carry its tail current within the tables at some corner is no option
                        continue
                    options.append({"pair": pair, "mirror": mirror, "corners": per,
                                    "headroom": min(p["pair_headroom_v"] for p in per.values()),
                                    "steering": min(p["steering"] for p in per.values()),
                                    "area": 2 * (pw * pl + mw * ml)})
    return pair_ladder(options)


def pick_pair(options):
    return pair_ladder(options)[0]


def pair_ladder(options):
    """Options that steer, those whose headroom holds first by least area, then the rest by greatest headroom."""
    if not options:
        raise ValueError("no pair of the grid carries its tail current within the tables at every corner")
    steering = [o for o in options if o["steering"] >= STEER_MIN]
    if not steering:
        best = max(options, key=lambda o: o["steering"])
        raise ValueError(f"no pair of the grid steers {STEER_MIN:.0%} of the tail at the least drain amplitude "
                         f"(best {best['steering']:.1%})")
    holding = sorted((o for o in steering if o["headroom"] >= 0), key=lambda o: (o["area"], -o["headroom"]))
    rest = sorted((o for o in steering if o["headroom"] < 0), key=lambda o: (-o["headroom"], o["area"]))
    return holding + rest


def mp3_start(t, pair, i1, i2, corner, drains):
    """MP3 width whose on-current, with o1 down at the pair's common source, is MP3_RATIO times the sink."""
    temp, vdd = corner["temp"], corner["vdd"]
    cs = source_voltage(t["n"], pair["l_um"], i1 / pair["w_um"], drains["d_high"], temp)
    per_w = t["p"].id_per_w(MP3_L_UM, vdd - cs, vdd / 2, temp)
    return MP3_RATIO * i2 / per_w


def buffer_sizes(t, vdd, f0_hz, temp=85.0):
    """Inverters tapered by TAPER from a small long first one. MB3 gives the load an edge of EDGE_DESIGN of the
    period at the lowest supply and hot, and each PMOS matches its NMOS's saturation current."""
    def ratio(l_um):
        return (t["n"].id_per_w(l_um, vdd, vdd / 2, 27.0) / t["p"].id_per_w(l_um, vdd, vdd / 2, 27.0))

    low = 0.9 * vdd
    current = 0.8 * low * LOAD_F / (EDGE_DESIGN / f0_hz)
    n3 = current / t["n"].id_per_w(MB_L_UM, low, low / 2, temp)
    n2 = max(kit.MOS_MIN_W_UM, n3 / TAPER)
    short, long_ = ratio(MB_L_UM), ratio(MB1_N["l_um"])
    return {"MB1N": dict(MB1_N), "MB1P": _mos(MB1_N["w_um"] * long_, MB1_N["l_um"]),
            "MB2N": _mos(n2, MB_L_UM), "MB2P": _mos(n2 * short, MB_L_UM),
            "MB3N": _mos(n3, MB_L_UM), "MB3P": _mos(n3 * short, MB_L_UM)}


def gate_area_um2(devices):
    return sum(d["w_um"] * d["l_um"] for d in devices.values())


# CHECKS BY SIMULATION
def _run_all(jobs, workers, most=3):
    """Each job (function, arguments...) on its own thread, at most most of them at a time (None: workers)."""
    with ThreadPoolExecutor(max_workers=max(1, workers if most is None else min(workers, most))) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


def simulate(design, points, drains, iref, folder, workers=3):
    names = list(points)
    found = _run_all([(cmp_at, design, points[n], drains[n], iref[n], Path(folder) / n.replace(" ", "_"))
                      for n in names], workers)
    for name, row in zip(names, found):
        row["mismatch_ns"] = row["d_rise_ns"] - row["d_fall_ns"]
    return dict(zip(names, found))


def worst(per_corner, key, pick):
    """The corner whose figure pick (min or max) chooses, with the figure. A corner without it fails."""
    for name, row in per_corner.items():
        if key not in row:
            raise ValueError(f"{name}: no figure {key}")
    name = pick(per_corner, key=lambda n: per_corner[n][key])
    return name, per_corner[name][key]


def worst_mismatch(sim):
    return max(abs(row["mismatch_ns"]) for row in sim.values())


def with_mp3(design, cmp_part, w_um):
    devices = dict(cmp_part["devices"], MP3=_mos(w_um, MP3_L_UM))
    return dict(design, cmp={**cmp_part, "devices": devices})


def sweep_mp3(design, cmp_part, w_start, points, drains, iref, folder, workers, log):
    """MP3 widths around w_start, each at every point. Returns the width of the least worst mismatch and every run."""
    runs = {}
    for stage, steps in (("coarse", MP3_STEPS), ("fine", MP3_FINE)):
        for step in steps:
            w = _grid(w_start * step)
            if w in runs:
                continue
            runs[w] = simulate(with_mp3(design, cmp_part, w), points, drains, iref, Path(folder) / f"mp3_{w:g}", workers)
            spread = [row["mismatch_ns"] for row in runs[w].values()]
            log(f"MP3 {w:g}/{MP3_L_UM:g} um: delay mismatch {min(spread):+.1f} ns to {max(spread):+.1f} ns")
        w_start = min(runs, key=lambda w: worst_mismatch(runs[w]))
    return w_start, runs


# MISMATCH LINE
# A short Monte Carlo at the corner and temperatures of the duty_mc row, with the kit's mismatch and its fixed
# seeds: the core and bias alone at the corner's trimmed codes (duty of d1 - d2) and the cmp alone between copies
# of the nominal drains (duty on out). The two are independent devices, so their sigmas add as squares.
MC_ROW = "duty_mc"
MC_CORNER = "tt"
# The layout's shift is the extracted block's duty less the schematic's, each trimmed by signoff's clock bench, at
# tt and 1.2 V: extracted at 988ebaa 49.59 % (-40 C) and 49.19 % (85 C) at C 1 R 40, schematic 52.20 % and 50.41 %
# at C 1 R 12. The schematic runs had the trial length raised from 5.75 to 8 periods, because at 5.75 their trials
# at C codes 1 and 2 measured no period and the search ended at C 3, R 63. The shift belongs to the cell of
# LAYOUT_SHIFT_CELL, and a ladder step of other sizes takes it as an estimate.
LAYOUT_DUTY_SHIFT_PCT = {-40.0: -2.60, 85.0: -1.21}
LAYOUT_SHIFT_CELL = {"MN1": "0.5/0.5", "MP1": "8/0.5", "MT1": "1/10", "MT2": "1/10", "MP3": "5.59/0.5"}


def mc_plan(row, corners):
    """Temperatures, seeds and duty limits of the mismatch row, at its corner."""
    try:
        temps = [float(t) for t in row["at"]["temp"]]
        seeds = list(range(1, int(row["samples"]) + 1))
        limits = float(row["min"]), float(row["max"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"the row {row.get('name', '?')} has no temperatures, samples or limits") from None
    if MC_CORNER not in corners or len(seeds) < 2:
        raise ValueError(f"the mismatch line needs the corner {MC_CORNER} and at least two samples")
    return temps, seeds, limits


def duty_spread(values):
    """Mean and sample sigma of a list of duty figures."""
    values = list(values)
    if len(values) < 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"no spread from {values!r}")
    return statistics.mean(values), statistics.stdev(values)


def mismatch_duty(core, cmp, shift_pct=None):
    """Per temperature, the block's duty from the core's duty, the cmp's own shift from 50 % and the layout's shift,
    with the sigma of both. core and cmp map each temperature to the duty of every seed."""
    if set(core) != set(cmp) or not core:
        raise ValueError("the core and cmp runs are not at the same temperatures")
    shift_pct = LAYOUT_DUTY_SHIFT_PCT if shift_pct is None else shift_pct
    missing = [f"{temp:g} C" for temp in core if temp not in shift_pct]
    if missing:
        raise ValueError(f"no layout shift of the duty at {', '.join(missing)}")
    found = {}
    for temp in core:
        core_mean, core_sigma = duty_spread(core[temp])
        cmp_mean, cmp_sigma = duty_spread(cmp[temp])
        mean = core_mean + cmp_mean - 50 + shift_pct[temp]
        sigma = math.hypot(core_sigma, cmp_sigma)
        found[temp] = {"mean": mean, "sigma": sigma, "shift": shift_pct[temp], "core_mean": core_mean,
                       "core_sigma": core_sigma, "cmp_mean": cmp_mean, "cmp_sigma": cmp_sigma,
                       "low": mean - 3 * sigma, "high": mean + 3 * sigma}
    return found


def mismatch_lines(found, limits):
    from .budget import Line
    run = (f"sentick size, {MC_CORNER} at the {MC_ROW} row's temperatures, core and bias alone and cmp alone with the "
           f"kit's mismatch, fixed seeds (schematic), with the layout's shift")
    low = min(found, key=lambda t: found[t]["low"])
    high = max(found, key=lambda t: found[t]["high"])
    wide = max(found, key=lambda t: found[t]["sigma"])
    return [Line("duty less 3 sigma of mismatch, least", found[low]["low"], limits[0], None, "%", f"{run}, {low:g} C"),
            Line("duty plus 3 sigma of mismatch, greatest", found[high]["high"], None, limits[1], "%",
                 f"{run}, {high:g} C"),
            Line("duty sigma of mismatch, cmp alone", found[wide]["cmp_sigma"], None, None, "%", f"{run}, {wide:g} C"),
            Line("duty sigma of mismatch, core alone", found[wide]["core_sigma"], None, None, "%",
                 f"{run}, {wide:g} C")]


def mismatch_runs(design, corners, drains, iref, core_folder, cmp_folder, workers, row=None):
    """Duty of the core alone and of the cmp alone for every seed at each temperature of the row."""
    from .facts import locked_row
    row = locked_row(MC_ROW) if row is None else row
    temps, seeds, limits = mc_plan(row, corners)
    corner = corners[MC_CORNER]
    jobs, keys = [], []
    for temp in temps:
        label = point_label(MC_CORNER, temp, corner["vdd"])
        if label not in drains:
            raise ValueError(f"no drains at {label} for the mismatch line")
        point = dict(corner, temp=temp)
        for seed in seeds:
            jobs.append((kept_values, drain_deck(design, point, seed), Path(core_folder) / f"{temp:g}C_{seed}",
                         ("core_duty_pct",)))
            jobs.append((kept_values, cmp_deck(design, point, drains[label], iref[label], seed),
                         Path(cmp_folder) / f"{temp:g}C_{seed}", ("duty_pct",)))
            keys += [("core", temp), ("cmp", temp)]
    duties = {"core": {t: [] for t in temps}, "cmp": {t: [] for t in temps}}
    for (part, temp), result in zip(keys, _run_all(jobs, workers, most=None)):
        duties[part][temp].append(result["core_duty_pct" if part == "core" else "duty_pct"])
    return duties, limits


def holds_all(lines):
    return all(line.holds for line in lines)


def climb(ladder, attempt, count=PAIR_TRIES):
    """Tries the first count options of the ladder in order, each by attempt(step, option), which returns a record
    with its lines. Returns the first whose lines hold, or else the first tried, and every try."""
    if not ladder:
        raise ValueError("the pair ladder is empty")
    tries = []
    for step, option in enumerate(ladder[:count]):
        tries.append(attempt(step, option))
        if holds_all(tries[-1]["lines"]):
            return tries[-1], tries
    return tries[0], tries


# THE DUTY ROW'S POINTS
# The duty row holds at every corner and at every point of temperature and supply, so the cell is run at the nine
# points of each corner with that corner's trimmed codes, and IREF from the core's own tail there.
NINE = tuple((temp, vdd) for temp in (-40, 27, 85) for vdd in (1.08, 1.2, 1.32))


def point_label(name, temp, vdd):
    return f"{name} {temp:g} C {vdd:g} V"


def duty_points(corners):
    """Every corner at the nine points, by label, and the label of each corner's own point."""
    points = {point_label(name, temp, vdd): dict(corner, temp=temp, vdd=vdd)
              for name, corner in corners.items() for temp, vdd in NINE}
    own = {name: point_label(name, corner["temp"], corner["vdd"]) for name, corner in corners.items()}
    missing = [label for label in own.values() if label not in points]
    if missing:
        raise ValueError(f"the own point of {', '.join(missing)} is none of the nine points")
    return points, own


# BUDGET LINES
def cmp_lines(sim, pairs, f0_hz, vdd_tt=1.2, load_f=LOAD_F, nine=None):
    from .budget import Line
    period_ns = 1e9 / f0_hz
    run = "sentick size, cmp alone between copies of the drains at every locked corner (schematic)"
    lines = []

    name = max(sim, key=lambda n: abs(sim[n]["mismatch_ns"]))
    lines.append(Line("cmp delay mismatch (rise less fall) over the period, worst corner",
                      100 * sim[name]["mismatch_ns"] / period_ns, -100 * MISMATCH_MAX, 100 * MISMATCH_MAX, "%",
                      f"{run}, worst {name}"))
    if nine is not None:
        name = max(nine, key=lambda n: abs(nine[n]["mismatch_ns"]))
        lines.append(Line("cmp delay mismatch (rise less fall) over the period, nine points of every corner, worst",
                          100 * nine[name]["mismatch_ns"] / period_ns, -100 * MISMATCH_MAX, 100 * MISMATCH_MAX, "%",
                          f"sentick size, cmp alone at -40, 27, 85 C by 1.08, 1.2, 1.32 V at each corner's trimmed "
                          f"codes (schematic), worst {name}"))
    name = max(sim, key=lambda n: abs(sim[n]["duty_pct"] - 50))
    lines.append(Line("duty on out of the cmp alone, furthest from 50 %", sim[name]["duty_pct"], None, None, "%",
                      f"{run}, {name}"))
    name, edge = worst({n: {"edge": max(r["t_out_rise_ns"], r["t_out_fall_ns"])} for n, r in sim.items()}, "edge", max)
    lines.append(Line("output edge 10 % to 90 % into 1 pF over the period, worst corner", 100 * edge / period_ns,
                      None, 100 * EDGE_MAX, "%", f"{run}, worst {name}"))

    load_ua = {n: load_f * r["vdd"] * f0_hz * 1e6 for n, r in sim.items()}
    buffer_own = {n: {"own": r["idd_ua"] - r["cmp_ua"] - load_ua[n]} for n, r in sim.items()}
    both_own = {n: {"own": r["idd_ua"] - load_ua[n]} for n, r in sim.items()}
    if "tt" not in sim:
        raise ValueError("the cmp figures have no tt corner")
    lines.append(Line("cmp and buffer supply current less the load's C V f, tt", both_own["tt"]["own"], None,
                      OWN_MAX_UA, "uA", f"{run}, tt"))
    name, value = worst(both_own, "own", max)
    lines.append(Line("cmp and buffer supply current less the load's C V f, highest", value, None, None, "uA",
                      f"{run}, {name}"))
    lines.append(Line("comparator tails (MT1, MT2), tt", sim["tt"]["cmp_ua"], None, None, "uA", f"{run}, tt"))
    lines.append(Line("buffer crowbar and internal (less the load), tt", buffer_own["tt"]["own"], None, None, "uA",
                      f"{run}, tt"))
    name, value = worst(buffer_own, "own", max)
    lines.append(Line("buffer crowbar and internal (less the load), highest", value, None, None, "uA", f"{run}, {name}"))
    lines.append(Line("load C V f at 1.2 V and f0", load_f * vdd_tt * f0_hz * 1e6, None, None, "uA",
                      "1 pF, hand value"))

    for label, key in (("input pair MN1 VDS less vdsat at the crossing", "pair_v"),
                       ("tail MT1 VDS less vdsat at the crossing", "tail1_v"),
                       ("sink MT2 VDS less vdsat with o2 at vdd/2", "tail2_v")):
        name, value = worst(sim, key, min)
        lines.append(Line(f"{label}, worst corner", value, 0.0, None, "V", f"{run}, worst {name}"))
    name, value = worst({n: {"h": p["pair_headroom_v"]} for n, p in pairs.items()}, "h", min)
    lines.append(Line("input pair VDS less vdsat at the crossing (tables), worst corner", value, 0.0, None, "V",
                      f"gm/ID tables at the corner's temperature, drains and IREF, worst {name}"))
    name, value = worst({n: {"s": p["steering"]} for n, p in pairs.items()}, "s", min)
    lines.append(Line("share of the tail that the pair steers at the drains' amplitude (tables), least",
                      value, STEER_MIN, None, "", f"gm/ID tables, {name}"))
    return lines


# THE STAGE
def size_cmp(design, folder, corners, workers=3, log=print):
    """Sizes of the comparator and buffer from the tables, MP3 from a sweep at the nine points of every corner, and
    the budget lines. Reads the trimmed codes of design["trim"]. Returns the record's cmp part and the lines."""
    folder = Path(folder)
    f0 = design["spec"]["f0_hz"]
    units_m9 = m9_units(design)
    points, own = duty_points(corners)
    labels = list(points)
    found = _run_all([(drains_at, design, points[p], folder / "drains" / p.replace(" ", "_")) for p in labels], workers)
    drains = check_drains(dict(zip(labels, found)))
    iref = {p: drains[p]["i_tail_ua"] * 1e-6 / units_m9 for p in labels}
    names = list(corners)
    for name in names:
        row = drains[own[name]]
        log(f"drains at {name}: {row['d_low']:.3f} V to {row['d_high']:.3f} V, crossing at {row['cm_v']:.3f} V "
            f"with {1e3 * row['slope_v_per_ns']:.1f} mV/ns, IREF {1e6 * iref[own[name]]:.3f} uA")

    t = tables()
    unit = design["ptat"]["devices"]["M10"]
    limit_ns = MISMATCH_MAX * MISMATCH_DESIGN * 1e9 / f0
    for units in TAIL_OPTIONS:
        tails = {name: _mos(unit["w_um"] * count, unit["l_um"]) for name, count in units.items()}
        i1 = {n: units["MT1"] * iref[own[n]] for n in names}
        i2 = {n: units["MT2"] * iref[own[n]] for n in names}
        ladder = choose_pairs(t, corners, {n: drains[own[n]] for n in names}, i1)
        pair = ladder[0]
        log(f"tails of {units['MT1']} and {units['MT2']} M10 units: pair {pair['pair']['w_um']:g}/"
            f"{pair['pair']['l_um']:g} um, mirror {pair['mirror']['w_um']:g}/{pair['mirror']['l_um']:g} um, least "
            f"steering {pair['steering']:.1%}, worst headroom {pair['headroom']:+.3f} V (tables)")
        devices = {"MN1": pair["pair"], "MN2": dict(pair["pair"]), "MP1": pair["mirror"], "MP2": dict(pair["mirror"]),
                   **tails, **buffer_sizes(t, design["spec"]["vdd"], f0)}
        part = {"devices": devices}
        w3 = mp3_start(t, pair["pair"], i1["tt"], i2["tt"], corners["tt"], drains[own["tt"]])
        tag = f"t{units['MT1']}{units['MT2']}"
        w3, runs = sweep_mp3(design, part, w3, points, drains, iref, folder / tag, workers, log)
        nine = runs[w3]
        if worst_mismatch(nine) <= limit_ns and edge_line(
                edge_runs(with_mp3(design, part, w3), points, drains, iref, folder / tag / "edges", workers)).holds:
            break
    else:
        # the last option stays, and its delay mismatch line stands unmet
        name = max(nine, key=lambda n: abs(nine[n]["mismatch_ns"]))
        log(f"no tail and MP3 of the options hold the delay mismatch within {limit_ns:.1f} ns: the last, MP3 "
            f"{w3:g} um, leaves {nine[name]['mismatch_ns']:+.1f} ns at {name}, and is kept")

    # MISMATCH LADDER
    # Where the duty's mismatch line fails, the pair and mirror grow along the ladder and MP3 is swept again.
    def attempt(step, option):
        from .budget import Line
        part_here, w_here, runs_here = part, w3, runs
        if step:
            devices = dict(part["devices"], MN1=option["pair"], MN2=dict(option["pair"]), MP1=option["mirror"],
                           MP2=dict(option["mirror"]))
            part_here = {"devices": devices}
            start = mp3_start(t, option["pair"], i1["tt"], i2["tt"], corners["tt"], drains[own["tt"]])
            w_here, runs_here = sweep_mp3(design, part_here, start, points, drains, iref, folder / tag / f"pair{step}",
                                          workers, log)
        coded = with_mp3(design, part_here, w_here)
        duties, limits = mismatch_runs(coded, corners, drains, iref, folder / "mc_core", folder / tag / f"mc{step}",
                                       workers)
        found = mismatch_duty(duties["core"], duties["cmp"])
        mc_lines = mismatch_lines(found, limits)
        # step 0 is the cell of the tail search, whose edge runs may already stand in its folder
        pulses = edge_runs(coded, points, drains, iref, folder / tag / (f"edges{step}" if step else "edges"), workers)
        # a larger pair may not hold the delay line either, but it must not make the delay mismatch worse
        delay = Line("delay mismatch against the least pair's", worst_mismatch(runs_here[w_here]), None,
                     max(limit_ns, worst_mismatch(runs[w3])), "ns")
        log(f"pair {option['pair']['w_um']:g}/{option['pair']['l_um']:g} um, mirror {option['mirror']['w_um']:g}/"
            f"{option['mirror']['l_um']:g} um: duty with mismatch {mc_lines[0].value:.2f} % to "
            f"{mc_lines[1].value:.2f} %"
            + "".join(f", {temp:g} C mean {row['mean']:.2f} % sigma {row['sigma']:.2f} % "
                      f"(cmp {row['cmp_sigma']:.2f} %, core {row['core_sigma']:.2f} %)" for temp, row in found.items())
            + f", shortest pulse {min(pulses.values()):.2f} %, worst delay mismatch {delay.value:.1f} ns")
        return {"option": option, "part": part_here, "w3": w_here, "runs": runs_here, "found": found,
                "mc_lines": mc_lines, "pulses": pulses, "lines": mc_lines[:2] + [edge_line(pulses), delay]}

    kept, tries = climb(ladder, attempt)
    if kept is tries[0] and not holds_all(kept["lines"]):
        log(f"no pair of the first {len(tries)} on the ladder holds the duty's mismatch, edge and delay lines: the "
            "first is kept")
    pair, part, w3, runs, pulses = kept["option"], kept["part"], kept["w3"], kept["runs"], kept["pulses"]
    nine = runs[w3]

    part["devices"]["MP3"] = _mos(w3, MP3_L_UM)
    part["devices"] = {name: part["devices"][name] for name, _, _ in cmp_topology()}
    sim = {name: nine[own[name]] for name in names}
    for name, row in sim.items():
        row["vdd"] = corners[name]["vdd"]
        row["i_tails_table_ua"] = 1e6 * sum(
            mirror_current(t["n"], unit, part["devices"][k], iref[own[name]], corners[name]["vdd"] / 2,
                           corners[name]["temp"]) for k in units)
        log(f"{name:13} rise {row['d_rise_ns']:.1f} ns, fall {row['d_fall_ns']:.1f} ns, mismatch "
            f"{row['mismatch_ns']:+.1f} ns, duty {row['duty_pct']:.2f} %, supply {row['idd_ua']:.2f} uA "
            f"(tails {row['cmp_ua']:.3f} uA, tables {row['i_tails_table_ua']:.3f} uA)")
    for label, row in nine.items():
        log(f"{label:26} rise {row['d_rise_ns']:.1f} ns, fall {row['d_fall_ns']:.1f} ns, mismatch "
            f"{row['mismatch_ns']:+.1f} ns, duty {row['duty_pct']:.2f} %")
    name = min(pulses, key=pulses.get)
    log(f"shortest pulse of out with {1e15 * COUPLE_MARGIN * COUPLE_F:.2f} fF from out to o2: {pulses[name]:.2f} % of "
        f"the period at {name}")
    lines = (cmp_lines(sim, pair["corners"], f0, design["spec"]["vdd"], nine=nine) + kept["mc_lines"]
             + [edge_line(pulses)])
    record = {"devices": part["devices"], "tail_units": dict(units), "mp3_l_um": MP3_L_UM,
              "iref_ua": {p: 1e6 * iref[p] for p in labels}, "drains": drains,
              "tables": pair["corners"], "figures": sim,
              "nine": {label: {k: row[k] for k in ("d_rise_ns", "d_fall_ns", "mismatch_ns", "duty_pct", "idd_ua")}
                       for label, row in nine.items()},
              "mp3_sweep": {f"{w:g}": [min(r["mismatch_ns"] for r in run.values()),
                                       max(r["mismatch_ns"] for r in run.values())] for w, run in runs.items()},
              "mismatch": {f"{temp:g}": row for temp, row in kept["found"].items()},
              "pulse_min_pct": pulses,
              "mismatch_ladder": [{"pair": f"{r['option']['pair']['w_um']:g}/{r['option']['pair']['l_um']:g}",
                                   "mirror": f"{r['option']['mirror']['w_um']:g}/{r['option']['mirror']['l_um']:g}",
                                   "low_pct": r["mc_lines"][0].value, "high_pct": r["mc_lines"][1].value,
                                   "pulse_min_pct": r["lines"][2].value, "delay_ns": r["lines"][3].value}
                                  for r in tries],
              "gate_area_um2": gate_area_um2(part["devices"])}
    return json.loads(json.dumps(record)), lines


def main(argv=None):
    import argparse
    from .facts import locked_corners
    from .budget import table
    parser = argparse.ArgumentParser(prog="python -m sentick.sizing.cmp")
    parser.add_argument("design", type=Path)
    parser.add_argument("--work", type=Path, default=Path("build/cmp"))
    parser.add_argument("--out", type=Path, help="writes the cmp part of the record here as JSON")
    args = parser.parse_args(argv)
    design = json.loads(args.design.read_text())
    record, lines = size_cmp(design, args.work, locked_corners(), log=lambda text: print(text, flush=True))
    print(table(lines))
    print(json.dumps(record["devices"]))
    if args.out:
        args.out.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
