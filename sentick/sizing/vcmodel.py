import argparse
import functools
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import gmid, kit, spice
from ..benches import HELD_CIRCUIT, HELD_POINT, code_sources, held_circuit, held_timing
from ..cells import C_BITS, HELD_CODES, MVB_PORTS, PTAT_PORTS, mvb_devices, ptat_devices
from ..netlist.plain import subckt
from .decks import check_sizes
from .facts import NINE, REFERENCE, TEMPS, locked_corners

LIMIT = 0.03
VSB_TOP_V = 0.4  # last point of the shared NMOS table's VSB axis
VDS_LOW_V = 0.02  # first point of the VDS axis
PHI2_V = 0.8  # 2 phiF of the body law past the shared table

# CORE DEVICES
# one name stands for each matched pair, with its cell and model
CORE = {"M1": ("mvb", kit.NMOS), "M3": ("mvb", kit.NMOS), "M5": ("mvb", kit.PMOS),
        "M7": ("mvb", kit.PMOS), "MR": ("ptat", kit.PMOS)}
MATCHED = (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"))
OWN_VSB_V = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
NODE_RANGE_F = (3e-15, 300e-15)  # drain node capacitance that the fit may choose
CMIM_AREA_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


@functools.cache
def tables():
    return {model: gmid.load(model) for model in gmid.MODELS}


def _size(design, cell, name):
    try:
        size = design[cell]["devices"][name]
    except KeyError:
        raise KeyError(f"design record has no size for {name}") from None
    w, l = float(size["w_um"]), float(size["l_um"])
    if not (w > 0 and l > 0):
        raise ValueError(f"{name}: bad size w={w} l={l}")
    return w, l


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return float(value)


def _root(f, lo, hi, what):
    """Root of a monotonic f between lo and hi, by regula falsi with the Illinois step."""
    f_lo, f_hi = f(lo), f(hi)
    if f_lo * f_hi > 0:
        raise ValueError(f"{what} has no solution between {lo:.4g} and {hi:.4g}")
    tolerance = 1e-10 * (hi - lo)
    side = 0
    x = lo
    for _ in range(80):
        x = (lo * f_hi - hi * f_lo) / (f_hi - f_lo)
        fx = f(x)
        if fx == 0 or hi - lo < tolerance:
            return x
        if fx * f_hi > 0:
            hi, f_hi = x, fx
            if side == -1:
                f_lo /= 2
            side = -1
        else:
            lo, f_lo = x, fx
            if side == 1:
                f_hi /= 2
            side = 1
    return x


def _body(vsb):
    """Share of the table's 0 to 0.4 V body step at vsb, by the square-root law."""
    root = math.sqrt(PHI2_V)
    return (math.sqrt(PHI2_V + vsb) - root) / (math.sqrt(PHI2_V + VSB_TOP_V) - root)


# DEVICE LOOKUP

class Devices:
    """Drain current, gm/ID and gds/ID of the core devices at their own widths.

    By default from the shared W = 1 um tables scaled by W. Their NMOS VSB stops at 0.4 V, while the pair
    and the switches sit near 0.8 V, so VSB is held at 0.4 V there. With extend, VSB past 0.4 V shifts
    VGS by the table's own 0 to 0.4 V step carried on by the square-root body law, which keeps the
    slope factor of the 0.4 V table. With own tables (own_tables) the devices are looked up at their
    own W, corner and VSB."""

    def __init__(self, design, own=None, extend=False):
        for first, second in MATCHED:
            _size(design, "mvb", first), _size(design, "mvb", second)
            if design["mvb"]["devices"][first] != design["mvb"]["devices"][second]:
                raise ValueError(f"{first} and {second} differ, and the model needs a matched core")
        self.sizes = {name: _size(design, cell, name) for name, (cell, _) in CORE.items()}
        self.own = own
        self.extend = extend

    def _map(self, name, vgs, vds, temp, vsb):
        """Table and the (VGS, VSB) to look it up at."""
        if self.own is not None:
            return self.own[name], vgs, vsb
        table = tables()[CORE[name][1]]
        if CORE[name][1] == kit.PMOS or vsb <= VSB_TOP_V:
            return table, vgs, max(vsb, 0.0)
        if not self.extend:
            return table, vgs, VSB_TOP_V
        l = self.sizes[name][1]
        low = math.log(table.id_per_w(l, vgs, vds, temp, 0.0))
        high = math.log(table.id_per_w(l, vgs, vds, temp, VSB_TOP_V))
        step = (low - high) / table.gm_id(l, vgs, vds, temp, VSB_TOP_V)
        return table, max(vgs - step * (_body(vsb) - 1), 0.0), VSB_TOP_V

    def ln_current(self, name, vgs, vds, temp, vsb=0.0):
        """ln ID. Below the table's VDS the current is taken as linear in VDS."""
        w, l = self.sizes[name]
        scale = math.log(w)
        if vds < VDS_LOW_V:
            scale += math.log(_positive("VDS", vds) / VDS_LOW_V)
            vds = VDS_LOW_V
        table, vgs, vsb = self._map(name, vgs, vds, temp, vsb)
        return scale + math.log(table.id_per_w(l, vgs, vds, temp, vsb))

    def current(self, name, vgs, vds, temp, vsb=0.0):
        return math.exp(self.ln_current(name, vgs, vds, temp, vsb))

    def gm_id(self, name, vgs, vds, temp, vsb=0.0):
        l = self.sizes[name][1]
        vds = max(vds, VDS_LOW_V)
        table, vgs, vsb = self._map(name, vgs, vds, temp, vsb)
        return table.gm_id(l, vgs, vds, temp, vsb)

    def gds_id(self, name, vgs, vds, temp, vsb=0.0):
        l = self.sizes[name][1]
        vds = max(vds, VDS_LOW_V)
        table, vgs, vsb = self._map(name, vgs, vds, temp, vsb)
        return table.gds_per_w(l, vgs, vds, temp, vsb) / table.id_per_w(l, vgs, vds, temp, vsb)


def _own_sweep(model, devices, temp, vsb, corner, folder):
    """ln(ID/W), gm/ID, gds/W, vdsat and vth of each device, by VDS and VGS on the shared tables' grid."""
    s = 1.0 if model == kit.NMOS else -1.0
    names = list(devices)
    parameters = ("ids", "gm", "gds", "vdss", "vth")
    probes = " ".join(f"@n.x{n.lower()}.n{model}[{p}]" for n in names for p in parameters)
    lines = "".join(f"x{n.lower()} d g 0 b {model} w={w:g}u l={l:g}u ng={ng}\n" for n, (w, l, ng) in devices.items())
    sweeps = "".join(f"alter vd dc = {s * vds:g}\ndc vg 0 {s * gmid.VGS_MAX_V:g} {s * gmid.VGS_STEP_V:g}\n"
                     f"wrdata sweep{k} {probes}\n" for k, vds in enumerate(gmid.VDS_V))
    deck = (f"own sizes {model} {temp:g} C vsb {vsb:g}\n{spice.corner_libs(*corner)}.temp {temp:g}\n"
            f"vg g 0 0\nvd d 0 {s * gmid.VDS_V[0]:g}\nvb b 0 {-s * vsb:g}\n" + lines
            + f".control\nsave {probes}\n{sweeps}.endc\n.end\n")
    spice.values(spice.run(deck, folder), [])

    vgs = np.round(np.arange(round(gmid.VGS_MAX_V / gmid.VGS_STEP_V) + 1) * gmid.VGS_STEP_V, 6)
    found = {n: np.empty((len(gmid.VDS_V), len(vgs), len(parameters))) for n in names}
    for k in range(len(gmid.VDS_V)):
        data = np.loadtxt(Path(folder) / f"sweep{k}", ndmin=2)
        if data.shape != (len(vgs), 2 * len(parameters) * len(names)):
            raise spice.SpiceError(f"unexpected sweep {k} in {folder}")
        values = data[:, 1::2].reshape(len(vgs), len(names), len(parameters))
        for j, n in enumerate(names):
            found[n][k] = values[:, j, :]
    for n, (w, _, _) in devices.items():
        ids, gm, gds = np.abs(found[n][..., 0]), found[n][..., 1], found[n][..., 2]
        if not (ids > 0).all() or not (gds > 0).all():
            raise spice.SpiceError(f"{n} at {temp:g} C, VSB {vsb:g} V: zero current or gds in {folder}")
        found[n] = np.stack([ids / w, gm / ids, gds / w, found[n][..., 3], found[n][..., 4]], axis=-1)
    return found


def own_tables(design, folder, temps=TEMPS, process="tt", res="typ", cap="typ", workers=4):
    """Tables of the core devices at their own W, L and fingers, for Devices(own=...).
    One ngspice run per temperature and NMOS VSB, so 3 x 7 + 3 runs for the three temperatures."""
    sizes = {}
    for name, (cell, model) in CORE.items():
        size = design[cell]["devices"][name]
        sizes[name] = (float(size["w_um"]), float(size["l_um"]), int(size.get("ng", 1)))
    corner = (process, res, cap)
    runs = [(model, temp, vsb) for model in gmid.MODELS for temp in temps
            for vsb in (OWN_VSB_V if model == kit.NMOS else (0.0,))]

    def one(run):
        model, temp, vsb = run
        devices = {n: sizes[n] for n, (_, m) in CORE.items() if m == model}
        return run, _own_sweep(model, devices, temp, vsb, corner, Path(folder) / f"{model}_{temp:g}_{vsb:g}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        swept = dict(pool.map(one, runs))

    own = {}
    vgs = np.round(np.arange(round(gmid.VGS_MAX_V / gmid.VGS_STEP_V) + 1) * gmid.VGS_STEP_V, 6)
    for name, (_, model) in CORE.items():
        vsbs = OWN_VSB_V if model == kit.NMOS else (0.0,)
        axes = {"temp_c": np.array(temps, dtype=float), "vsb_v": np.array(vsbs), "l_um": np.array([sizes[name][1]]),
                "vds_v": np.array(gmid.VDS_V), "vgs_v": vgs}
        grid = np.stack([np.stack([swept[(model, t, b)][name] for b in vsbs]) for t in temps])[:, :, None]
        data = {q: grid[..., k] for k, q in enumerate(gmid.QUANTITIES)}
        own[name] = gmid.Table(f"{model} {name}", axes, data)
    return own


def _devices(design, devices):
    return Devices(design) if devices is None else devices


# SWING

def replica_vsg(design, i_replica_a, temp, devices=None):
    """VSG of the diode-connected replica MR at its current."""
    devices = _devices(design, devices)
    target = math.log(_positive("replica current", i_replica_a))
    return _root(lambda v: devices.ln_current("MR", v, v, temp) - target, VDS_LOW_V, 1.2, "replica VSG")


def load_current(devices, vsg, vsd, temp):
    """Current of one load with its clamp at drop vsd."""
    return devices.current("M5", vsg, vsd, temp) + devices.current("M7", vsd, vsd, temp)


def drop(devices, i_a, vsg, temp, vdd):
    """VSD at which one load and its clamp carry i_a."""
    target = math.log(_positive("drain current", i_a))
    return _root(lambda v: math.log(load_current(devices, vsg, v, temp)) - target, 1e-7, min(vdd, 1.2), "load drop")


def swing(design, i_tail_a, i_replica_a, temp, vdd, devices=None):
    """Drain swing of the conducting side: the drop of load and clamp at the whole tail current."""
    devices = _devices(design, devices)
    return drop(devices, _positive("tail current", i_tail_a), replica_vsg(design, i_replica_a, temp, devices),
                temp, vdd)


# PAIR

def pair_vgs(devices, i_a, vds, temp, vsb):
    """VGS at which M1 carries i_a. Below the current at VGS = 0 (hot, wide pairs leak a few nA) VGS goes negative
    along the subthreshold slope at VGS = 0, since the tables start there."""
    target = math.log(_positive("pair current", i_a))
    at_zero = devices.ln_current("M1", 0.0, vds, temp, vsb)
    if at_zero > target:
        return (target - at_zero) / devices.gm_id("M1", 0.0, vds, temp, vsb)
    return _root(lambda v: devices.ln_current("M1", v, vds, temp, vsb) - target, 0.0, 1.2, f"M1 VGS at {i_a:.3g} A")


def vc_model(design, i_tail_a, i_replica_a, temp, vdd, turn_on, devices=None):
    """VC as the swing less the VGS step of the pair from the turn-on current (turn_on times I) to I.
    Both devices see the source voltage vdd less swing less VGS as VSB, which the shared tables hold at
    0.4 V (see Devices)."""
    if not 0 < turn_on < 1:
        raise ValueError(f"turn-on fraction must lie between 0 and 1, not {turn_on!r}")
    devices = _devices(design, devices)
    s = swing(design, i_tail_a, i_replica_a, temp, vdd, devices)
    vgs_on = vgs_full = 0.35
    for _ in range(3):
        vsb = vdd - s - vgs_on
        vgs_full = pair_vgs(devices, i_tail_a, vgs_full - s, temp, vsb)
        vgs_on = pair_vgs(devices, turn_on * i_tail_a, s + vgs_on, temp, vsb)
    return s - (vgs_full - vgs_on)


def capacitance(design, cap="typ"):
    """C of the matrix at the held code at a cap corner. cornerCAP.lib scales the area term only, by 0.9 at bcs
    and 1.1 at wcs."""
    if cap not in CMIM_AREA_SCALE:
        raise ValueError(f"unknown passive corner {cap!r}")
    total = 0.0
    for name in ["C"] + [f"CT{k}" for k in range(C_BITS) if HELD_CODES["c"] >> k & 1]:
        w, l = _size(design, "mvb", name)
        fringe = kit.cmim_capacitance(w, l) - kit.CMIM_AREA_F_PER_UM2 * w * l
        total += CMIM_AREA_SCALE[cap] * kit.CMIM_AREA_F_PER_UM2 * w * l + fringe
    return total


def f_model(design, i_tail_a, vc_v, k, cap="typ"):
    """Equation (3) with k in place of 0.8, in Hz."""
    return k * _positive("tail current", i_tail_a) / (4 * capacitance(design, cap) * _positive("VC", vc_v))


# QUASI-STATIC BRANCH

def branch_point(devices, i_tail_a, vsg, temp, vdd, share):
    """Settled core with M2 carrying share of the tail current and M1 the rest, at a held VC."""
    i1, i2 = (1 - share) * i_tail_a, share * i_tail_a
    d1 = vdd - drop(devices, i1, vsg, temp, vdd)
    d2 = vdd - drop(devices, i2, vsg, temp, vdd)

    # pair, gates on the opposite drains
    vgs1 = vgs2 = 0.35
    for _ in range(3):
        vgs1 = pair_vgs(devices, i1, d1 - d2 + vgs1, temp, d2 - vgs1)
        vgs2 = pair_vgs(devices, i2, d2 - d1 + vgs2, temp, d1 - vgs2)
    s1, s2 = d2 - vgs1, d1 - vgs2

    # switches into the tail
    def switches(t):
        return (devices.current("M3", d1 - t, s1 - t, temp, t), devices.current("M3", d2 - t, s2 - t, temp, t))

    tail = _root(lambda t: math.log(i_tail_a) - math.log(sum(switches(t))),
                 max(0.0, d1 - 1.2, d2 - 1.2), min(s1, s2) - 1e-6, "tail voltage")
    i3 = switches(tail)[0]

    gm1 = i1 * devices.gm_id("M1", vgs1, d1 - s1, temp, s1)
    gm2 = i2 * devices.gm_id("M1", vgs2, d2 - s2, temp, s2)
    return {"share": share, "d1": d1, "d2": d2, "s1": s1, "s2": s2, "tail": tail, "vc": s1 - s2,
            "x": d2 - d1, "i_c": i1 - i3, "gm_d": 2 * gm1 * gm2 / (gm1 + gm2)}


def _golden(f, lo, hi, count):
    """Maximum of f between lo and hi by golden section."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = hi - ratio * (hi - lo), lo + ratio * (hi - lo)
    fa, fb = f(a), f(b)
    for _ in range(count):
        if fa > fb:
            hi, b, fb = b, a, fa
            a = hi - ratio * (hi - lo)
            fa = f(a)
        else:
            lo, a, fa = a, b, fb
            b = lo + ratio * (hi - lo)
            fb = f(b)
    return 0.5 * (lo + hi)


BRANCH_SHARES = tuple(np.concatenate([np.geomspace(0.003, 0.1, 16, endpoint=False), np.linspace(0.1, 0.5, 25)]))


def branch(design, i_tail_a, i_replica_a, temp, vdd, devices=None):
    """The settled states of the core over the share of M2, from M1 alone up to the balanced point,
    with the fold: the largest VC at which the drains can settle."""
    devices = _devices(design, devices)
    i_tail_a = _positive("tail current", i_tail_a)
    vsg = replica_vsg(design, i_replica_a, temp, devices)
    point = functools.lru_cache(maxsize=None)(lambda share: branch_point(devices, i_tail_a, vsg, temp, vdd, share))
    states = [point(a) for a in BRANCH_SHARES]
    values = [state["vc"] for state in states]
    best = max(range(len(values)), key=values.__getitem__)
    if best in (0, len(values) - 1):
        raise ValueError("the branch has no fold, so the core does not switch (loop gain below one?)")
    share = _golden(lambda a: point(a)["vc"], BRANCH_SHARES[best - 1], BRANCH_SHARES[best + 1], 12)
    return {"i_tail_a": i_tail_a, "states": states, "fold": point(share), "vsg": vsg}


def _rates(found, cap_f, node_f):
    """dx/dt and dVC/dt off the branch, x = d2 - d1.
    The drains are one node each, of capacitance node_f. The pair's differential current D follows its
    input x - VC as on the branch, the loads draw the imbalance of the branch state at the same x, and
    M3 passes the current of that state."""
    i_tail = found["i_tail_a"]
    states = found["states"]
    x = np.array([s["x"] for s in states])
    u = np.array([s["x"] - s["vc"] for s in states])
    imbalance = np.array([(1 - 2 * s["share"]) * i_tail for s in states])
    i3 = np.array([(1 - s["share"]) * i_tail - s["i_c"] for s in states])

    # the other half by symmetry, ascending for interpolation
    x_all = np.concatenate([-x, x[::-1][1:]])
    u_all = np.concatenate([-u, u[::-1][1:]])
    d_all = np.concatenate([-imbalance, imbalance[::-1][1:]])
    i3_all = np.concatenate([i_tail - i3, i3[::-1][1:]])

    def rates(xv, vc):
        pair = np.interp(xv - vc, u_all, d_all)
        return ((pair - np.interp(xv, x_all, d_all)) / node_f,
                ((i_tail + pair) / 2 - np.interp(xv, x_all, i3_all)) / cap_f)
    return rates


def _to_peak(rates, x, vc, x_fold, step, limit):
    """RK4 from (x, vc) over the outer branch (x past x_fold) to the next maximum of VC and the flip.
    Returns the state at the maximum and the time taken to it."""
    t = 0.0
    best = (x, vc, 0.0)
    settled = False
    while t < limit:
        k1 = rates(x, vc)
        k2 = rates(x + step / 2 * k1[0], vc + step / 2 * k1[1])
        k3 = rates(x + step / 2 * k2[0], vc + step / 2 * k2[1])
        k4 = rates(x + step * k3[0], vc + step * k3[1])
        x += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        vc += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        t += step
        settled = settled or x > x_fold
        if vc > best[1]:
            best = (x, vc, t)
        elif settled and x < 0:
            return best
    raise ValueError("the drains did not flip within the time limit")


def cycle(design, found, node_f, cap="typ"):
    """VC and the half period of the core from the two-node model, started on the branch well
    below the fold and run for two half periods, the second of which is timed."""
    cap_f = capacitance(design, cap)
    rates = _rates(found, cap_f, _positive("node capacitance", node_f))
    fold_state = found["fold"]
    step = 0.05 * node_f / fold_state["gm_d"]
    limit = 50 * cap_f * fold_state["vc"] / fold_state["i_c"] + 1000 * step
    start = next(s for s in reversed(found["states"]) if s["share"] < 0.5 * fold_state["share"])
    x, vc, _ = _to_peak(rates, start["x"], start["vc"], fold_state["x"], step, limit)
    x, vc, half = _to_peak(rates, -x, -vc, fold_state["x"], step, limit)
    return {"vc": vc, "half_period": half, "fold_vc": fold_state["vc"]}


# LOOP GAIN

def loop_gain_tables(design, i_tail_a, i_replica_a, temp, vdd, devices=None):
    """gm of M1 at I/2 over the conductance at its drain, at the balanced point."""
    devices = _devices(design, devices)
    half = _positive("tail current", i_tail_a) / 2
    vsg = replica_vsg(design, i_replica_a, temp, devices)
    vsd = drop(devices, half, vsg, temp, vdd)
    d = vdd - vsd
    vgs = 0.35
    for _ in range(3):
        vgs = pair_vgs(devices, half, vgs, temp, d - vgs)
    gm = half * devices.gm_id("M1", vgs, vgs, temp, d - vgs)
    gds = half * devices.gds_id("M1", vgs, vgs, temp, d - vgs)
    load = devices.current("M5", vsg, vsd, temp) * devices.gds_id("M5", vsg, vsd, temp)
    clamp_current = devices.current("M7", vsd, vsd, temp)
    clamp = clamp_current * (devices.gm_id("M7", vsd, vsd, temp) + devices.gds_id("M7", vsd, vsd, temp))
    return {"gain": gm / (load + clamp + gds), "gm": gm, "g_load": load, "g_clamp": clamp, "gds": gds,
            "d": d, "s": d - vgs}


OP_PARAMETERS = {"gm": ("xm1", kit.NMOS, "gm"), "gds": ("xm1", kit.NMOS, "gds"),
                 "g_load": ("xm5", kit.PMOS, "gds"), "clamp_gm": ("xm7", kit.PMOS, "gm"),
                 "clamp_gds": ("xm7", kit.PMOS, "gds")}


def _sensed(design, header):
    """mvb and ptat with zero-volt sources in series with the tail M9 and the replica MR."""
    check_sizes(design)
    mvb = [replace(d, nets=("tail_sense",) + d.nets[1:]) if d.name == "M9" else d for d in mvb_devices(design)]
    ptat = [replace(d, nets=("lbias_sense",) + d.nets[1:]) if d.name == "MR" else d for d in ptat_devices(design)]
    mvb_text = subckt("mvb", MVB_PORTS, mvb, (f"mvb, {header}",)).replace(".ends", "Vtail t9 tail_sense 0\n.ends")
    ptat_text = subckt("ptat", PTAT_PORTS, ptat, (f"ptat, {header}",)).replace(
        ".ends", "Vreplica lbias_sense lbias 0\n.ends")
    return mvb_text + ptat_text


def op_deck(design, process="tt", res="typ", cap="typ", temp=27, vdd=1.2):
    probes = {name: f"@n.xdut.{x}.n{model}[{p}]" for name, (x, model, p) in OP_PARAMETERS.items()}
    lets = "".join(f"let {name} = {probe}\n" for name, probe in probes.items())
    return (f"balanced point of the core\n{spice.corner_libs(process, res, cap)}.temp {temp:g}\n"
            + _sensed(design, "with tail and replica senses")
            + f"Vdd vdd 0 {vdd:g}\n" + code_sources(design, f"{vdd:g}") + HELD_CIRCUIT.split(".nodeset")[0]
            + ".nodeset v(nbias)=0.4 v(vcas)=0.5 v(lbias)=0.5 v(xbias.pbias)=0.65\n"
            + ".control\nop\n" + lets
            + "let d1 = v(d1)\nlet d2 = v(d2)\nlet i_tail = i(v.xdut.vtail)\nlet i_replica = i(v.xbias.vreplica)\n"
            + f"print {' '.join(probes)} d1 d2 i_tail i_replica\n.endc\n.end\n")


def loop_gain_op(design, folder, process="tt", res="typ", cap="typ", temp=27, vdd=1.2):
    """The loop gain from an ngspice operating point. Without .ic the symmetric core settles at d1 = d2."""
    log = spice.run(op_deck(design, process, res, cap, temp, vdd), folder)
    found = spice.values(log, list(OP_PARAMETERS) + ["d1", "d2", "i_tail", "i_replica"])
    if abs(found["d1"] - found["d2"]) > 1e-4:
        raise spice.SpiceError(f"operating point off balance, d1 = {found['d1']:.4f} V and d2 = {found['d2']:.4f} V")
    clamp = found["clamp_gm"] + found["clamp_gds"]
    return {"gain": found["gm"] / (found["g_load"] + clamp + found["gds"]), "gm": found["gm"],
            "g_load": found["g_load"], "g_clamp": clamp, "gds": found["gds"], "d": found["d1"],
            "i_tail_a": found["i_tail"], "i_replica_a": found["i_replica"]}


# DECK WITH THE TAIL AND REPLICA CURRENTS

def current_deck(design, points, process="tt", res="typ", cap="typ", temp=27, vdd=1.2):
    """The held deck of decks.tt_deck, with the tail and replica currents of each point."""
    header = (f"core with tail and replica currents\n{spice.corner_libs(process, res, cap)}"
              f".param vdd={vdd:g}\n.temp {temp:g}\n")
    step, settle, stop = held_timing(design)
    control = ".control\n"
    for name, t, v in points:
        control += HELD_POINT.format(label=name, name=name, vset=v, temp="" if t is None else f"option temp={t:g}\n",
                                     step=step, settle=settle, stop=stop)
        control += ("meas tran itail avg i(v.xdut.vtail) from=ta to=tb\n"
                    "meas tran ireplica avg i(v.xbias.vreplica) from=ta to=tb\n"
                    f"let it_{name} = itail\nlet ir_{name} = ireplica\nprint it_{name} ir_{name}\n")
    return (header + _sensed(design, "with tail and replica senses") + held_circuit(design) + control
            + ".endc\n.end\n")


def run_currents(design, folder, points=NINE, **corner):
    """f, VC, supply current and the tail and replica currents of each point."""
    log = spice.run(current_deck(design, points, **corner), folder)
    names = [f"{q}_{name}" for name, _, _ in points for q in ("f", "vc", "i", "it", "ir")]
    values = spice.values(log, names)
    default = {"temp": corner.get("temp", 27), "vdd": corner.get("vdd", 1.2)}
    return {name: {"f_mhz": values[f"f_{name}"], "vc_v": values[f"vc_{name}"], "i_ua": values[f"i_{name}"],
                   "i_tail_a": values[f"it_{name}"], "i_replica_a": values[f"ir_{name}"],
                   "temp": default["temp"] if t is None else t, "vdd": v or default["vdd"],
                   "cap": corner.get("cap", "typ")}
            for name, t, v in points}


# FIT AT THE REFERENCE POINT

def _reference(points):
    if REFERENCE not in points:
        raise ValueError(f"no reference point {REFERENCE} (27 C, 1.2 V) among {', '.join(points) or 'none'}")
    return points[REFERENCE]


FIGURES = ("f_mhz", "vc_v", "i_tail_a", "i_replica_a", "temp", "vdd")


def _simulated(point):
    missing = [key for key in FIGURES if key not in point]
    if missing:
        raise ValueError(f"simulated point has no {', '.join(missing)}")
    values = [point[key] for key in FIGURES]
    for key, value in zip(FIGURES, values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{key} {value!r} is not a number")
        if key != "temp" and value <= 0:
            raise ValueError(f"{key} must be positive, not {value!r}")
    return values


def _rows(points, f_hz, vcs):
    return {name: {"f_mhz": point["f_mhz"], "f_model_mhz": f_hz[name] / 1e6, "vc_v": point["vc_v"],
                   "vc_model_v": vcs[name], "error": f_hz[name] / (point["f_mhz"] * 1e6) - 1}
            for name, point in points.items()}


def fit(design, points, devices=None):
    """Equation (3) with k and the turn-on fraction fitted at 27 C and 1.2 V, then every point."""
    devices = _devices(design, devices)
    f_mhz, vc_v, i_tail, i_replica, temp, vdd = _simulated(_reference(points))
    cap = _reference(points).get("cap", "typ")
    k = f_mhz * 1e6 * 4 * capacitance(design, cap) * vc_v / i_tail
    turn_on = _root(lambda a: vc_model(design, i_tail, i_replica, temp, vdd, a, devices) - vc_v, 0.002, 0.999,
                    "turn-on fraction")
    vcs, f_hz = {}, {}
    for name, point in points.items():
        _, _, i_tail, i_replica, temp, vdd = _simulated(point)
        vcs[name] = vc_model(design, i_tail, i_replica, temp, vdd, turn_on, devices)
        f_hz[name] = f_model(design, i_tail, vcs[name], k, point.get("cap", "typ"))
    return {"k": k, "turn_on": turn_on, "points": _rows(points, f_hz, vcs)}


def _branch_at(design, point, devices):
    _, _, i_tail, i_replica, temp, vdd = _simulated(point)
    return branch(design, i_tail, i_replica, temp, vdd, devices)


def predict(design, point, node_f, k, devices=None, found=None):
    """VC, f and the fold of the dynamic model at one point, from its tail and replica currents."""
    found = found or _branch_at(design, point, _devices(design, devices))
    result = cycle(design, found, node_f, point.get("cap", "typ"))
    return {"vc_v": result["vc"], "f_hz": k / (2 * result["half_period"]), "fold_v": result["fold_vc"]}


def fit_dynamic(design, points, devices=None):
    """The branch with its two-node dynamics. The drain node capacitance is fitted so that VC matches at
    27 C and 1.2 V, and k so that f matches there, f = k / (2 half period)."""
    devices = _devices(design, devices)
    found = {name: _branch_at(design, point, devices) for name, point in points.items()}

    f_mhz, vc_v, *_ = _simulated(_reference(points))
    reference = found[REFERENCE]
    if not vc_v > reference["fold"]["vc"]:
        raise ValueError(f"simulated VC {vc_v:.4g} V lies below the fold at {reference['fold']['vc']:.4g} V")
    cap = _reference(points).get("cap", "typ")
    node_f = math.exp(_root(lambda c: cycle(design, reference, math.exp(c), cap)["vc"] - vc_v,
                            math.log(NODE_RANGE_F[0]), math.log(NODE_RANGE_F[1]), "drain node capacitance"))
    k = f_mhz * 1e6 * 2 * cycle(design, reference, node_f, cap)["half_period"]

    model = {name: predict(design, points[name], node_f, k, found=found[name]) for name in points}
    rows = _rows(points, {n: m["f_hz"] for n, m in model.items()}, {n: m["vc_v"] for n, m in model.items()})
    for name in rows:
        rows[name]["fold_v"] = model[name]["fold_v"]
    return {"k": k, "node_f": node_f, "points": rows}


def worst(rows):
    """Name and error of the point with the largest frequency error."""
    if not rows:
        raise ValueError("no points")
    name = max(rows, key=lambda n: abs(rows[n]["error"]))
    return name, rows[name]["error"]


def within(rows, limit=LIMIT):
    return abs(worst(rows)[1]) <= limit


# CHECK

def _print_fit(title, result, points, log):
    log(title)
    for name, row in result["points"].items():
        point = points[name]
        log(f"  {name} {point['temp']:g} C {point['vdd']:g} V: f {row['f_mhz']:.4f} MHz, "
            f"model {row['f_model_mhz']:.4f} MHz, error {row['error']:+.2%}, "
            f"VC {row['vc_v'] * 1e3:.2f} mV, model {row['vc_model_v'] * 1e3:.2f} mV")
    name, error = worst(result["points"])
    log(f"  worst {name} {error:+.2%}, {'within' if abs(error) <= LIMIT else 'past'} the {LIMIT:.0%} limit")


def _print_gain(title, found, log):
    log(f"  {title}: {found['gain']:.3f} (gm {found['gm'] * 1e6:.2f} uS, load {found['g_load'] * 1e6:.2f} uS, "
        f"clamp {found['g_clamp'] * 1e6:.3f} uS, gds {found['gds'] * 1e6:.3f} uS)")


def _locked(name):
    """A locked corner as the keywords of loop_gain_op."""
    corner = locked_corners()[name]
    return {"process": corner["process"], "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
            "temp": corner["temp"], "vdd": corner["vdd"]}


def check(design, folder, extend=False, log=print):
    """The models against the nine transients at tt, and the loop gain at tt and ss_cold."""
    folder = Path(folder)
    cold_corner, tt_corner = _locked("ss_cold"), _locked("tt")
    points = run_currents(design, folder / "nine")
    own = own_tables(design, folder / "own_tt")
    shared = Devices(design, extend=extend)
    kind = "extended" if extend else "held"
    results = {"turn_on": fit(design, points, shared), "dynamic": fit_dynamic(design, points, shared),
               "dynamic_own": fit_dynamic(design, points, Devices(design, own=own))}
    _print_fit(f"swing less VGS step, turn-on fraction {results['turn_on']['turn_on']:.4f}, "
               f"k {results['turn_on']['k']:.4f}, shared tables", results["turn_on"], points, log)
    for key, tables_name in (("dynamic", f"shared tables, VSB past 0.4 V {kind}"), ("dynamic_own", "own-size tables")):
        found = results[key]
        _print_fit(f"branch and two-node dynamics, node {found['node_f'] * 1e15:.1f} fF, k {found['k']:.4f}, "
                   f"{tables_name}", found, points, log)

    ss_cold = run_currents(design, folder / "ss_cold", points=(("ss_cold", cold_corner["temp"], cold_corner["vdd"]),),
                           **{key: cold_corner[key] for key in ("process", "res", "cap")})["ss_cold"]
    own_ss = own_tables(design, folder / "own_ss_cold", temps=(cold_corner["temp"],),
                        **{key: cold_corner[key] for key in ("process", "res", "cap")})
    fitted = results["dynamic_own"]
    at_ss = predict(design, ss_cold, fitted["node_f"], fitted["k"], Devices(design, own=own_ss))
    results["ss_cold"] = dict(at_ss, simulated=ss_cold)
    log(f"ss_cold with the tt fit, own-size tables at ss: f {ss_cold['f_mhz']:.4f} MHz, "
        f"model {at_ss['f_hz'] / 1e6:.4f} MHz, error {at_ss['f_hz'] / (ss_cold['f_mhz'] * 1e6) - 1:+.2%}, "
        f"VC {ss_cold['vc_v'] * 1e3:.2f} mV, "
        f"model {at_ss['vc_v'] * 1e3:.2f} mV")

    log("loop gain at the balanced point")
    for name, corner in (("tt", tt_corner), ("ss_cold", cold_corner)):
        op = loop_gain_op(design, folder / f"op_{name}", **corner)
        own_corner = own if name == "tt" else own_ss
        args = (design, op["i_tail_a"], op["i_replica_a"], corner["temp"], corner["vdd"])
        results[f"gain_{name}"] = {"op": op, "tables": loop_gain_tables(*args, shared),
                                   "own": loop_gain_tables(*args, Devices(design, own=own_corner))}
        _print_gain(f"{name} operating point", op, log)
        _print_gain(f"{name} shared tt tables", results[f"gain_{name}"]["tables"], log)
        _print_gain(f"{name} own-size tables", results[f"gain_{name}"]["own"], log)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sentick.sizing.vcmodel")
    parser.add_argument("design", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="folder for the ngspice runs")
    parser.add_argument("--extend", action="store_true", help="carry VSB past the shared table by the body law")
    args = parser.parse_args(argv)
    check(json.loads(args.design.read_text()), args.out, args.extend)


if __name__ == "__main__":
    main()
