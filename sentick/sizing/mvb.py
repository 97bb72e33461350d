from .. import kit
from .passives import c_matrix

# FIXED PARTS OF THE CORE AND ITS BIAS
SWITCH = {"w_um": 2.0, "l_um": 0.5, "ng": 2}  # M3, M4
UNIT = (0.5, 10.0)  # M10 unit, repeated in M11, MF and (as fingers) in M9
TAIL_UNITS = 4  # N where a choice names none
K = 4
MIRROR = (2.33, 7.8)  # MP1, MP2
VCAS_FEED = (1.165, 7.8)  # MP3, half the mirror's width, so that the vcas branch runs at IREF/2
CASCODE = (2.0, 1.0)  # MC11, MFC
TAIL_CASCODE = (8.0, 1.0, 2)  # M9C, wide enough that M9 under it stays in saturation at fs_cold
VCAS_DIODE = (0.15, 20.0)  # MCB, twice the length at half the current of the mirror, so vcas stays where the cascodes need it
GRID_UM = 0.01  # sizes of the search, so that every finger is drawn with contacts


def grid(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 2)


def mos(w, l, ng=1):
    if not (w > 0 and l > 0 and ng >= 1):
        raise ValueError(f"bad MOS size w={w} l={l} ng={ng}")
    return {"w_um": w, "l_um": l, "ng": ng}


def fixed_parts():
    """The core's devices that the search does not choose."""
    return {"M3": dict(SWITCH), "M4": dict(SWITCH), "M9C": mos(*TAIL_CASCODE)}


def with_fixed_parts(part):
    """A copy of an mvb part with the present fixed devices, for a part kept from an earlier run."""
    devices = {name: dict(size) for name, size in part["devices"].items()}
    devices.update(fixed_parts())
    return {**part, "devices": devices}


def core_part(choice, side_um):
    tail_units = choice.get("tail_units", TAIL_UNITS)
    pair = mos(*choice["pair"])
    load = mos(*choice["load"])
    clamp = mos(*choice["clamp"])
    fixed = fixed_parts()
    return {"devices": {
        "M1": pair, "M2": dict(pair), "M3": fixed["M3"], "M4": fixed["M4"],
        "M5": load, "M6": dict(load), "M7": clamp, "M8": dict(clamp),
        "M9": mos(grid(UNIT[0] * tail_units), UNIT[1], tail_units),
        "M9C": fixed["M9C"],
        **c_matrix(kit.cmim_capacitance(side_um, side_um)),
    }, "switch": "pmos"}


