import os
from pathlib import Path

KIT = "ihp-sg13g2"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CMIM = "cap_cmim"

# cap_cmim, cornerCAP.lib at cap_typ
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_FRINGE_F_PER_UM = 40e-18
CMIM_MIN_SIDE_UM = 1.14
CMIM_MAX_SIDE_UM = 75.0

MOS_MIN_W_UM = 0.15
GRID_UM = 0.005

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / KIT
    if not path.is_dir():
        raise FileNotFoundError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def check_kit(name):
    if name != KIT:
        raise ValueError(f"kit {name!r} is not supported, only {KIT}")
    return name


def cmim_capacitance(w_um, l_um):
    return CMIM_AREA_F_PER_UM2 * w_um * l_um + CMIM_FRINGE_F_PER_UM * 2 * (w_um + l_um)


def cmim_side_for(c_farad):
    """Side of a square cap_cmim of capacitance c_farad, on the grid."""
    if c_farad <= 0:
        raise ValueError("capacitance must be positive")
    a = CMIM_AREA_F_PER_UM2
    b = 4 * CMIM_FRINGE_F_PER_UM
    side = (-b + (b * b + 4 * a * c_farad) ** 0.5) / (2 * a)
    side = round(side / GRID_UM) * GRID_UM
    if not CMIM_MIN_SIDE_UM <= side <= CMIM_MAX_SIDE_UM:
        raise ValueError(f"cap_cmim side {side:.3f} um is outside {CMIM_MIN_SIDE_UM} to {CMIM_MAX_SIDE_UM} um")
    return round(side, 3)
