import functools
import math

import numpy as np

from .. import gmid, kit, theory
from ..cells import PTAT_TOPOLOGY, R_BITS
from .passives import HELD, _positive, r_matrix, rppd_ohm, snap

# UN COX FIT
FIT_VDS_V = 0.6
FIT_OVERDRIVES_V = (0.2, 0.25, 0.3, 0.35, 0.4)

# BETA MULTIPLIER
M11_VDS_V = 0.2
EQ4_LIMIT = 0.10
STEPS = 60

# MOS CAPACITORS
# PSP gives 15.4 fF/um2 from toxo, but a 10/10 NMOS with its gate at 0.4 V shows only
# 10.7 fF/um2 of cgg in ngspice at tt (the inversion layer's own capacitance and poly
# depletion). Between 0.35 and 0.5 V it moves by less than 6 %, so the measured value is used.
MOSCAP_F_PER_UM2 = 10.7e-15
MOS_MAX_FINGER_UM = 10.0
MOS_MAX_L_UM = 10.0
FILTER_POLE_HZ = 100e3
FILTER_MIN_F = 0.2e-12
FILTER_MAX_F = 5e-12

# START-UP AND POWER-DOWN
# MS1 is a cap_cmim. A MOS capacitor of 0.2 pF leaked 32 nA of gate current at ff, 85 C and 1.32 V, more than
# MS2 can supply, so xs sat 0.18 V under vdd and MS3 fed 69 nA into M10. MS3 and MS4 are long for the same
# reason: at 0.13 um they still leaked 2 nA each at VSG = 0 there, at 1 um 0.12 nA.
STARTUP_CAP_F = 0.1e-12
FIXED_SIZES = {
    "MS2": (0.15, 10.0),
    "MU": (0.5, 0.13),
    "MS3": (0.5, 1.0),
    "MS4": (0.5, 1.0),
    "MD1": (0.5, 0.13),
    "MD2": (0.5, 0.13),
    "MD3": (0.5, 0.13),
    "MD4": (0.5, 0.13),
    "MD5": (0.5, 0.13),
    "MIN": (0.5, 0.13),
    "MIP": (1.0, 0.13),
}


def _count(name, value, least):
    if isinstance(value, bool) or int(value) != value or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)


def _bisect(f, lo, hi, steps=STEPS):
    """Root of f, positive at lo and negative at hi, on a log scale."""
    a, b = math.log(lo), math.log(hi)
    for _ in range(steps):
        mid = 0.5 * (a + b)
        if f(math.exp(mid)) > 0:
            a = mid
        else:
            b = mid
    return math.exp(0.5 * (a + b))


@functools.lru_cache(maxsize=None)
def nmos_table():
    return gmid.load(kit.NMOS)


# UN COX
def un_cox(table, l_um, temp=27.0):
    """un Cox (A/V^2) from the slope of sqrt(ID) over VGS at VDS = 0.6 V and VGS - VTH of 0.2 to 0.4 V."""
    vth = table.vth(l_um, 0.5, FIT_VDS_V, temp)
    vgs = [vth + v for v in FIT_OVERDRIVES_V]
    roots = [math.sqrt(table.id_per_w(l_um, v, FIT_VDS_V, temp)) for v in vgs]
    slope = np.polyfit(vgs, roots, 1)[0]
    # ID/W is per um of width, so W/L is 1/L with L in um
    return float(2.0 * l_um * slope ** 2)


# REFERENCE CURRENT FROM THE TABLES
def _diode_vgs(table, l_um, id_per_w, temp):
    """VGS of a diode-connected device at id_per_w, its VDS equal to its VGS."""
    vds_lo, vds_hi = table.axes["vds_v"][0], table.axes["vds_v"][-1]
    ln_id = lambda v: math.log(table.id_per_w(l_um, v, min(max(v, vds_lo), vds_hi), temp))
    lo, hi = table.axes["vgs_v"][0], table.axes["vgs_v"][-1]
    target = math.log(id_per_w)
    if not ln_id(lo) <= target <= ln_id(hi):
        raise ValueError(f"diode of L = {l_um:g} um cannot carry {id_per_w:.4g} A/um within the table")
    for _ in range(48):
        mid = 0.5 * (lo + hi)
        if ln_id(mid) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def _m11_current(table, w_um, l_um, vgs10, iref, r_ohm, temp):
    """Current of one M11 unit with its gate at vgs10 and its source at IREF R."""
    vs = iref * r_ohm
    if vs > table.axes["vsb_v"][-1] + 1e-9:
        raise ValueError(f"source of M11 at {vs:.3f} V is above the table's VSB span")
    if vgs10 - vs <= table.axes["vgs_v"][0]:
        return 0.0
    return w_um * table.id_per_w(l_um, vgs10 - vs, M11_VDS_V, temp, vsb=vs)


def _check_unit(w_um, l_um, k):
    _positive(unit_w_um=w_um, unit_l_um=l_um)
    if not k >= 2:
        raise ValueError(f"K must be 2 or more, got {k!r}")


def iref_tables(table, unit_w_um, unit_l_um, k, r_ohm, temp=27.0):
    """IREF of the beta multiplier from the gm/ID tables, by bisection on IREF."""
    # The tables hold at W = 1 um. Keep the unit near 1 um per finger, because ID/W runs
    # a few per cent higher at 0.5 and 2 um and 20 to 40 % higher at 0.15 and 5 um.
    _check_unit(unit_w_um, unit_l_um, k)
    _positive(r_ohm=r_ohm)
    vgs10 = lambda i: _diode_vgs(table, unit_l_um, i / unit_w_um, temp)

    def excess(i):
        m11 = _m11_current(table, unit_w_um, unit_l_um, vgs10(i), i, r_ohm, temp)
        return math.log(m11 / (i / k)) if m11 > 0 else -math.inf

    hi = table.axes["vsb_v"][-1] / r_ohm
    lo = 1e-3 * hi
    if excess(hi) > 0:
        raise ValueError(f"R = {r_ohm:.4g} ohm puts the source of M11 above the table's VSB span")
    if not excess(lo) > 0:
        raise ValueError(f"R = {r_ohm:.4g} ohm gives no reference current within the table")
    return _bisect(excess, lo, hi)


def operating_point(table, unit_w_um, unit_l_um, k, r_ohm, iref, temp=27.0):
    """Gate voltages, source voltage and gm/ID of M10 and M11 at IREF."""
    vgs10 = _diode_vgs(table, unit_l_um, iref / unit_w_um, temp)
    vs = iref * r_ohm
    vgs11 = vgs10 - vs
    return {
        "vgs10_v": float(vgs10),
        "vgs11_v": float(vgs11),
        "vs_v": float(vs),
        "gm_id_m10": float(table.gm_id(unit_l_um, vgs10, vgs10, temp)),
        "gm_id_m11": float(table.gm_id(unit_l_um, vgs11, M11_VDS_V, temp, vsb=vs)),
    }


def eq4_error(table, unit_w_um, unit_l_um, k, r_ohm, temp=27.0):
    """IREF of equation (4) over IREF of the tables, less one."""
    i4 = theory.iref_eq4(un_cox(table, unit_l_um, temp), unit_w_um / unit_l_um, r_ohm, k)
    return i4 / iref_tables(table, unit_w_um, unit_l_um, k, r_ohm, temp) - 1.0


def eq4_holds(error, limit=EQ4_LIMIT):
    if math.isnan(error):
        raise ValueError("bad equation (4) error nan")
    return abs(error) <= limit


def r_tables(target_iref_a, table, unit_w_um, unit_l_um, k, temp=27.0):
    """R at which the tables give the target IREF, by bisection on R."""
    _check_unit(unit_w_um, unit_l_um, k)
    _positive(target_iref_a=target_iref_a)
    vgs10 = _diode_vgs(table, unit_l_um, target_iref_a / unit_w_um, temp)
    share = target_iref_a / k

    def excess(r):
        m11 = _m11_current(table, unit_w_um, unit_l_um, vgs10, target_iref_a, r, temp)
        return math.log(m11 / share) if m11 > 0 else -math.inf

    hi = min(table.axes["vsb_v"][-1], vgs10) / target_iref_a
    if excess(hi) > 0:
        raise ValueError(f"no R within the table's VSB span gives {target_iref_a:.4g} A")
    return _bisect(excess, hi * 1e-6, hi)


def size_r(target_iref_a, table, unit_w_um, unit_l_um, k, temp=27.0):
    """R for the target IREF, from equation (4) where it is within 10 % of the tables."""
    _check_unit(unit_w_um, unit_l_um, k)
    _positive(target_iref_a=target_iref_a)
    k_n = un_cox(table, unit_l_um, temp)
    r4 = theory.r_eq4(target_iref_a, k_n, unit_w_um / unit_l_um, k)
    r_tab = r_tables(target_iref_a, table, unit_w_um, unit_l_um, k, temp)
    # equation (4) gives the target at r4, so this is eq4_error at r4
    i_at_r4 = iref_tables(table, unit_w_um, unit_l_um, k, r4, temp)
    error = target_iref_a / i_at_r4 - 1.0
    if eq4_holds(error):
        r, used = r4, "eq4"
        reason = f"equation (4) is within {EQ4_LIMIT:.0%} of the tables ({error:+.1%})"
    else:
        r, used = r_tab, "tables"
        reason = f"equation (4) is {error:+.1%} off the tables, beyond {EQ4_LIMIT:.0%}"
    iref = target_iref_a if used == "tables" else i_at_r4
    point = operating_point(table, unit_w_um, unit_l_um, k, r, iref, temp)
    report = {
        "r_ohm": r,
        "r_eq4_ohm": r4,
        "r_tables_ohm": r_tab,
        "eq4_error": error,
        "un_cox": k_n,
        "iref_a": iref,
        "gm_id_m10": point["gm_id_m10"],
        "gm_id_m11": point["gm_id_m11"],
        "vgs10_v": point["vgs10_v"],
        "vs_v": point["vs_v"],
        "used": used,
        "reason": reason,
    }
    return r, report


# FILTER ON NBIAS
def nbias_conductance(table, unit_w_um, unit_l_um, k, r_ohm, iref, temp=27.0):
    """Small-signal conductance of nbias, gm of M10 less the degenerated gm of the K M11 units."""
    point = operating_point(table, unit_w_um, unit_l_um, k, r_ohm, iref, temp)
    gm10 = point["gm_id_m10"] * iref
    gm11 = point["gm_id_m11"] * iref
    # the table holds VSB at 0 and 0.4 V only, so gmb is the chord of ln ID between them
    span = table.axes["vsb_v"][-1]
    vgs11 = point["vgs11_v"]
    gmb11 = iref * (math.log(table.id_per_w(unit_l_um, vgs11, M11_VDS_V, temp))
                    - math.log(table.id_per_w(unit_l_um, vgs11, M11_VDS_V, temp, vsb=span))) / span
    # the mirror closes a positive loop through M11, so nbias is far less stiff than 1/gm10
    conductance = gm10 - gm11 / (1.0 + (gm11 + gmb11) * r_ohm)
    if not conductance > 0:
        raise ValueError("the beta multiplier loop gain reaches one, nbias has no stable point")
    return conductance, gm10


def filter_pole_hz(conductance_s, w_um, l_um, gates_um2=0.0):
    """Pole of nbias, its conductance over the gate capacitance of MCF and of the gates on nbias."""
    _positive(conductance_s=conductance_s, w_um=w_um, l_um=l_um)
    return conductance_s / (2.0 * math.pi * MOSCAP_F_PER_UM2 * (w_um * l_um + gates_um2))


def mos_capacitor(c_f):
    """W, L and fingers of a MOS capacitor of about c_f, L at most 10 um and fingers at most 10 um."""
    _positive(c_f=c_f)
    area = c_f / MOSCAP_F_PER_UM2
    l_um = snap(min(MOS_MAX_L_UM, math.sqrt(area)))
    w_um = max(snap(area / l_um), kit.MOS_MIN_W_UM)
    ng = math.ceil(w_um / MOS_MAX_FINGER_UM - 1e-9)
    # every finger on the grid, because the PCell rounds a finger that is not
    return {"w_um": round(ng * snap(w_um / ng), 3), "l_um": l_um, "ng": ng}


def size_filter(pole_hz, conductance_s, gates_um2=0.0, max_c_f=FILTER_MAX_F):
    """MCF for a pole near pole_hz, held to max_c_f, and the pole it gives."""
    _positive(pole_hz=pole_hz, conductance_s=conductance_s, max_c_f=max_c_f)
    c_f = conductance_s / (2.0 * math.pi * pole_hz) - MOSCAP_F_PER_UM2 * gates_um2
    size = mos_capacitor(min(max(c_f, FILTER_MIN_F), max_c_f))
    return size, filter_pole_hz(conductance_s, size["w_um"], size["l_um"], gates_um2)


# PTAT PART
def _size(name, size):
    w, l = float(size["w_um"]), float(size["l_um"])
    if not (w > 0 and l > 0):
        raise ValueError(f"{name}: bad size w={w} l={l}")
    return {"w_um": w, "l_um": l, "ng": _count(f"{name} ng", size.get("ng", 1), 1)}


def ptat_part(iref_a, k, unit, mirror, feed_count, replica, cascode, vcas_diode, vcas_feed, temp=27.0):
    """The "ptat" part of a design record and the sizing report."""
    _positive(iref_a=iref_a)
    k = _count("K", k, 2)
    feed_count = _count("feed count", feed_count, 1)
    unit = _size("unit", unit)
    mirror = _size("mirror", mirror)
    sizes = {
        "M10": unit,
        "M11": dict(unit, count=k),
        "MC11": _size("cascode", cascode),
        "MP1": mirror,
        "MP2": dict(mirror),
        "MF": dict(unit, count=feed_count),
        "MFC": _size("cascode", cascode),
        "MP3": _size("vcas feed", vcas_feed),
        "MCB": _size("vcas diode", vcas_diode),
        "MR": _size("replica", replica),
    }

    table = nmos_table()
    r, report = size_r(iref_a, table, unit["w_um"], unit["l_um"], k, temp)
    sizes.update(r_matrix(r))
    count, l_r = sizes["R"]["count"], sizes["R"]["l_um"]
    report["r_segments"] = (count, l_r)
    lsb_in = 2 ** R_BITS - 1 - HELD["r"]
    report["r_drawn_ohm"] = count * rppd_ohm(0.5, l_r) + lsb_in * rppd_ohm(sizes["RT"]["w_um"], sizes["RT"]["l_um"])

    conductance, gm10 = nbias_conductance(table, unit["w_um"], unit["l_um"], k, report["r_drawn_ohm"],
                                          report["iref_a"], temp)
    # M10 and MF load nbias with about 2/3 of their channel, M11 hardly at all because its source follows
    gates = 2.0 / 3.0 * (1 + feed_count) * unit["w_um"] * unit["l_um"]
    sizes["MCF"], report["filter_pole_hz"] = size_filter(FILTER_POLE_HZ, conductance, gates)
    report["nbias_conductance_s"] = conductance
    report["gm10_s"] = gm10
    side = kit.cmim_side_for(STARTUP_CAP_F)
    sizes["MS1"] = {"w_um": side, "l_um": side, "ng": 1}
    for name, (w, l) in FIXED_SIZES.items():
        sizes[name] = {"w_um": w, "l_um": l, "ng": 1}

    devices = {name: dict(sizes[name]) for name in [row[0] for row in PTAT_TOPOLOGY] + ["RT", "MB"]}
    return {"devices": devices}, report
