import math

from .. import kit
from ..cells import C_BITS, HELD_CODES, R_BITS

# RPPD AT RES_TYP
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_OFFSET_UM = 0.012  # 0.006 in the subckt's weff, plus xw of res_rppd
RPPD_CONTACT_OHM_UM = 35.0  # rzspec per end
RPPD_TC = (170e-6, 0.4e-6)
RPPD_CONTACT_TC = -950e-6
RPPD_MIN_UM = 0.5
RPPD_MAX_SEGMENT_UM = 50.0

# MATRIX SHAPE
HELD = HELD_CODES
C_STEP = 0.20  # C0 as a share of the fixed C, C1 twice that
R_RATIO = 1.6  # R at code 0 over R at the highest code
RT_WIDTH_UM = 0.5

# SWITCHES
C_SWITCH = {"w_um": 1.0, "l_um": 0.13, "ng": 1}  # per unit of C0, widened with the switched C
INVERTER_N = {"w_um": 0.5, "l_um": 0.13, "ng": 1}
INVERTER_P = {"w_um": 1.0, "l_um": 0.13, "ng": 1}
R_SWITCH = {"w_um": 12.0, "l_um": 0.13, "ng": 4}


def _positive(**values):
    for name, v in values.items():
        if not v > 0:
            raise ValueError(f"{name} must be positive, got {v!r}")


def snap(value_um):
    return round(round(value_um / kit.GRID_UM) * kit.GRID_UM, 3)


# RPPD
def rppd_ohm(w_um, l_um, temp=27.0):
    """Resistance of one rppd segment at res_typ, from the kit's subckt and r3_cmc."""
    _positive(w_um=w_um, l_um=l_um)
    dt = temp - 27.0
    body = RPPD_SHEET_OHM * l_um / (w_um + RPPD_WIDTH_OFFSET_UM)
    contacts = 2.0 * RPPD_CONTACT_OHM_UM / w_um
    return body * (1.0 + dt * (RPPD_TC[0] + dt * RPPD_TC[1])) + contacts * (1.0 + dt * RPPD_CONTACT_TC)


def rppd_segments(r_ohm, w_um=0.5, max_l_um=RPPD_MAX_SEGMENT_UM):
    """Fewest equal segments of at most max_l_um in series for r_ohm, and the length of each."""
    _positive(r_ohm=r_ohm, max_l_um=max_l_um)
    if w_um < RPPD_MIN_UM:
        raise ValueError(f"rppd width {w_um:g} um is below {RPPD_MIN_UM:g} um")
    if r_ohm < rppd_ohm(w_um, RPPD_MIN_UM):
        raise ValueError(f"R = {r_ohm:.4g} ohm is below one rppd of the least length")
    count = math.ceil(r_ohm / rppd_ohm(w_um, max_l_um))
    each = r_ohm / count - 2.0 * RPPD_CONTACT_OHM_UM / w_um
    l_um = each * (w_um + RPPD_WIDTH_OFFSET_UM) / RPPD_SHEET_OHM
    return count, max(snap(l_um), RPPD_MIN_UM)


# TRIM MATRICES
def _cap(c_farad):
    side = kit.cmim_side_for(c_farad)
    return {"w_um": side, "l_um": side}


def c_matrix(c_held_f, step=C_STEP, switch="pmos", c_switch=C_SWITCH):
    """Fixed C and the two switched parts, so that the held code gives c_held_f of plate-to-plate capacitance."""
    if not c_held_f > 0 or not step > 0:
        raise ValueError(f"bad C matrix request: C {c_held_f!r} F, step {step!r}")
    fixed = c_held_f / (1 + step * HELD["c"])
    devices = {"C": _cap(fixed)}
    for k in range(C_BITS):
        devices[f"CT{k}"] = _cap(fixed * step * 2 ** k)
        size = dict(c_switch, w_um=round(c_switch["w_um"] * 2 ** k, 2))
        for end in "AB":
            if switch in ("nmos", "pmos"):
                devices[f"MT{k}{end}"] = dict(size)
            else:
                devices[f"MT{k}{end}"] = dict(size)
                devices[f"MQ{k}{end}"] = dict(size)
        if switch in ("pmos", "tg"):
            devices[f"MI{k}N"] = dict(INVERTER_N)
            devices[f"MI{k}P"] = dict(INVERTER_P)
    return devices


def held_capacitance(devices, code=None):
    """Plate-to-plate capacitance of the matrix at a C code (the held code by default), switches taken as shorts."""
    code = HELD["c"] if code is None else code
    total = kit.cmim_capacitance(devices["C"]["w_um"], devices["C"]["l_um"])
    for k in range(C_BITS):
        if code >> k & 1:
            total += kit.cmim_capacitance(devices[f"CT{k}"]["w_um"], devices[f"CT{k}"]["l_um"])
    return total


def r_split(r_held_ohm, ratio=R_RATIO):
    """Fixed part and LSB segment: R(held) = r_held_ohm and R(0) / R(63) = ratio, switches taken as shorts."""
    if not r_held_ohm > 0 or not ratio > 1:
        raise ValueError(f"bad R matrix request: R {r_held_ohm!r} ohm, ratio {ratio!r}")
    top = 2 ** R_BITS - 1
    below = top - HELD["r"]  # LSB segments left in at the held code
    fixed = r_held_ohm / (1 + below * (ratio - 1) / top)
    return fixed, fixed * (ratio - 1) / top


def rt_length_um(lsb_ohm, w_um=RT_WIDTH_UM):
    """Length of one RT unit of lsb_ohm, contacts included."""
    count, length = rppd_segments(lsb_ohm, w_um)
    if count != 1 or abs(rppd_ohm(w_um, length) / lsb_ohm - 1) > 0.02:
        raise ValueError(f"an LSB of {lsb_ohm:.0f} ohm gives no rppd unit of width {w_um} um")
    return length


def r_matrix(r_held_ohm, ratio=R_RATIO, r_switch=R_SWITCH):
    fixed, lsb = r_split(r_held_ohm, ratio)
    count, length = rppd_segments(fixed)
    return {"R": {"w_um": 0.5, "l_um": length, "count": count},
            "RT": {"w_um": RT_WIDTH_UM, "l_um": rt_length_um(lsb)},
            "MB": dict(r_switch)}
