from dataclasses import dataclass, field

from . import kit

MVB_PORTS = ("vdd", "vss", "nbias", "lbias", "d1", "d2")

# MVB TOPOLOGY
# name, type, terminals (d g s b for MOS, plus minus for cmim)
MVB_TOPOLOGY = (
    ("M1", "nmos", ("d1", "d2", "s1", "vss")),
    ("M2", "nmos", ("d2", "d1", "s2", "vss")),
    ("M3", "nmos", ("s1", "d1", "tail", "vss")),
    ("M4", "nmos", ("s2", "d2", "tail", "vss")),
    ("M5", "pmos", ("d1", "lbias", "vdd", "vdd")),
    ("M6", "pmos", ("d2", "lbias", "vdd", "vdd")),
    ("M7", "pmos", ("d1", "d1", "vdd", "vdd")),
    ("M8", "pmos", ("d2", "d2", "vdd", "vdd")),
    ("M9", "nmos", ("tail", "nbias", "vss", "vss")),
    ("C", "cmim", ("s1", "s2")),
)

MODEL = {"nmos": kit.NMOS, "pmos": kit.PMOS, "cmim": kit.CMIM}


@dataclass
class Device:
    name: str
    type: str
    nets: tuple
    w_um: float
    l_um: float
    ng: int = 1
    params: dict = field(default_factory=dict)

    @property
    def model(self):
        return MODEL[self.type]


def mvb_devices(design):
    """The devices of the mvb cell, in the paper's order, sized from the design record."""
    sizes = design["mvb"]["devices"]
    devices = []
    for name, dtype, nets in MVB_TOPOLOGY:
        if name not in sizes:
            raise KeyError(f"design record has no size for {name}")
        size = sizes[name]
        w = float(size["w_um"])
        l = float(size["l_um"])
        ng = int(size.get("ng", 1))
        if w <= 0 or l <= 0 or ng < 1:
            raise ValueError(f"{name}: bad size w={w} l={l} ng={ng}")
        devices.append(Device(name, dtype, nets, w, l, ng))
    return devices
