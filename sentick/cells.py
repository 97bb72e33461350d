from dataclasses import dataclass, field

from . import kit

MVB_PORTS = ("vdd", "vss", "nbias", "vcas", "lbias", "ctrim0", "ctrim1", "d1", "d2")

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
    ("M9", "nmos", ("t9", "nbias", "vss", "vss")),
    ("M9C", "nmos", ("tail", "vcas", "t9", "vss")),
    ("C", "cmim", ("s1", "s2")),
)

# C MATRIX
# Each switched cap_cmim has a switch in series with both plates, so that C stays floating. The record's
# "switch" names the type: nmos switches take ctrim directly, pmos ones its inverse from an inverter of
# their own, and a transmission gate both.
C_BITS = 2
HELD_CODES = {"c": 1, "r": 32}  # the middle of both matrices, where the search starts and the held bench runs
SWITCH_TYPES = ("nmos", "pmos", "tg")


def c_matrix_topology(switch):
    if switch not in SWITCH_TYPES:
        raise ValueError(f"unknown C switch type {switch!r}, not one of {', '.join(SWITCH_TYPES)}")
    rows = []
    for k in range(C_BITS):
        a, b = f"c{k}a", f"c{k}b"
        rows.append((f"CT{k}", "cmim", (a, b)))
        if switch in ("nmos", "tg"):
            rows += [(f"MT{k}A", "nmos", (a, f"ctrim{k}", "s1", "vss")), (f"MT{k}B", "nmos", (b, f"ctrim{k}", "s2", "vss"))]
        if switch in ("pmos", "tg"):
            prefix = "MT" if switch == "pmos" else "MQ"
            rows += [(f"{prefix}{k}A", "pmos", (a, f"ctb{k}", "s1", "vdd")), (f"{prefix}{k}B", "pmos", (b, f"ctb{k}", "s2", "vdd")),
                     (f"MI{k}N", "nmos", (f"ctb{k}", f"ctrim{k}", "vss", "vss")),
                     (f"MI{k}P", "pmos", (f"ctb{k}", f"ctrim{k}", "vdd", "vdd"))]
    return tuple(rows)


def mvb_topology(design):
    return MVB_TOPOLOGY + c_matrix_topology(design["mvb"].get("switch", ""))

PTAT_PORTS = ("vdd", "vss", "en", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "nbias", "vcas", "lbias")

# PTAT TOPOLOGY
# name, type, terminals (d g s b for MOS, 1 2 bn for rppd, plus minus for cmim)
# A count in the record repeats the device, and rppd segments then run in series from 1 to 2.
PTAT_TOPOLOGY = (
    ("M10", "nmos", ("nbias", "nbias", "vss", "vss")),
    ("M11", "nmos", ("c11", "nbias", "rs", "vss")),
    ("MC11", "nmos", ("pbias", "vcas", "c11", "vss")),
    ("MP1", "pmos", ("nbias", "pbias", "vdd", "vdd")),
    ("MP2", "pmos", ("pbias", "pbias", "vdd", "vdd")),
    ("R", "rppd", ("rs", "rt6", "vss")),
    ("MF", "nmos", ("cf", "nbias", "vss", "vss")),
    ("MFC", "nmos", ("lbias", "vcas", "cf", "vss")),
    ("MP3", "pmos", ("vcas", "pbias", "vdd", "vdd")),
    ("MCB", "nmos", ("vcas", "vcas", "vss", "vss")),
    ("MR", "pmos", ("lbias", "lbias", "vdd", "vdd")),
    ("MCF", "nmos", ("vss", "nbias", "vss", "vss")),
    ("MS1", "cmim", ("xs", "vss")),
    ("MS2", "pmos", ("xs", "pbias", "vdd", "vdd")),
    ("MU", "pmos", ("su", "enb", "vdd", "vdd")),
    ("MS3", "pmos", ("nbias", "xs", "su", "vdd")),
    ("MS4", "pmos", ("vcas", "xs", "su", "vdd")),
    ("MD1", "nmos", ("xs", "enb", "vss", "vss")),
    ("MD2", "nmos", ("nbias", "enb", "vss", "vss")),
    ("MD3", "pmos", ("pbias", "en", "vdd", "vdd")),
    ("MD4", "pmos", ("lbias", "en", "vdd", "vdd")),
    ("MD5", "nmos", ("vcas", "enb", "vss", "vss")),
    ("MIN", "nmos", ("enb", "en", "vss", "vss")),
    ("MIP", "pmos", ("enb", "en", "vdd", "vdd")),
)

# R MATRIX
# Six binary segments under the fixed part R, from rt6 down to vss, bit k between rt(k+1) and rtk and made of
# 2^k repeated RT units. A high trim bit turns its bypass switch MBk on, which lowers R and raises f.
R_BITS = 6


def r_matrix_topology():
    rows = []
    for k in range(R_BITS):
        top, bottom = f"rt{k + 1}", ("vss" if k == 0 else f"rt{k}")
        rows.append((f"RT{k}", "rppd", (top, bottom, "vss"), 2 ** k))
        rows.append((f"MB{k}", "nmos", (top, f"trim{k}", bottom, "vss"), None))
    return tuple(rows)

CMP_PORTS = ("vdd", "vss", "nbias", "inp", "inn", "out")

# CMP TOPOLOGY
# name, type, terminals (d g s b)
# A two-stage comparator on the two drains of the core: an NMOS pair with a PMOS mirror, whose output o1 rises
# when inp is above inn, then a PMOS common-source stage with an NMOS sink. Both tails are mirrored from nbias,
# the gate of the core's tail. BUFFER_STAGES inverters of our own follow and drive the load on out, so out is
# high while inp is above inn.
CMP_CORE_TOPOLOGY = (
    ("MN1", "nmos", ("o1n", "inp", "cs", "vss")),
    ("MN2", "nmos", ("o1", "inn", "cs", "vss")),
    ("MP1", "pmos", ("o1n", "o1n", "vdd", "vdd")),
    ("MP2", "pmos", ("o1", "o1n", "vdd", "vdd")),
    ("MT1", "nmos", ("cs", "nbias", "vss", "vss")),
    ("MP3", "pmos", ("o2", "o1", "vdd", "vdd")),
    ("MT2", "nmos", ("o2", "nbias", "vss", "vss")),
)
BUFFER_STAGES = 3


def buffer_topology(stages=BUFFER_STAGES):
    rows = []
    for k in range(1, stages + 1):
        source = f"o{k + 1}"
        drain = "out" if k == stages else f"o{k + 2}"
        rows += [(f"MB{k}N", "nmos", (drain, source, "vss", "vss")), (f"MB{k}P", "pmos", (drain, source, "vdd", "vdd"))]
    return tuple(rows)


def cmp_topology():
    return CMP_CORE_TOPOLOGY + buffer_topology()

# TOP LEVEL
# The block as delivered: ptat biases the core and the comparator, and the comparator squares the drains into clk.
FREF2M_PORTS = ("vdd", "vss", "en", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "ctrim0", "ctrim1", "clk")
FREF2M_INSTANCES = (
    ("bias", "ptat", ("vdd", "vss", "en", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "nbias", "vcas", "lbias")),
    ("core", "mvb", ("vdd", "vss", "nbias", "vcas", "lbias", "ctrim0", "ctrim1", "d1", "d2")),
    ("cmp", "cmp", ("vdd", "vss", "nbias", "d1", "d2", "clk")),
)
CELL_PORTS = {"ptat": PTAT_PORTS, "mvb": MVB_PORTS, "cmp": CMP_PORTS}

MODEL = {"nmos": kit.NMOS, "pmos": kit.PMOS, "cmim": kit.CMIM, "rppd": "rppd"}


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


def _positive_int(name, key, value):
    if isinstance(value, bool) or int(value) != value or value < 1:
        raise ValueError(f"{name}: bad {key} {value!r}")
    return int(value)


def _segment_nets(nets, i, count, prefix="r"):
    """Nets of segment i of count resistor segments in series from nets[0] to nets[1]."""
    first = nets[0] if i == 1 else f"{prefix}{i - 1}"
    second = nets[1] if i == count else f"{prefix}{i}"
    return (first, second) + tuple(nets[2:])


def _size(sizes, name):
    if name not in sizes:
        raise KeyError(f"design record has no size for {name}")
    size = sizes[name]
    w = float(size["w_um"])
    l = float(size["l_um"])
    if not (w > 0 and l > 0):
        raise ValueError(f"{name}: bad size w={w} l={l}")
    return size, w, l, _positive_int(name, "ng", size.get("ng", 1))


def ptat_devices(design):
    """The devices of the ptat cell, counts expanded into repeated instances."""
    sizes = design["ptat"]["devices"]
    devices = []
    for name, dtype, nets in PTAT_TOPOLOGY:
        size, w, l, ng = _size(sizes, name)
        if "count" not in size:
            devices.append(Device(name, dtype, nets, w, l, ng))
            continue
        count = _positive_int(name, "count", size["count"])
        for i in range(1, count + 1):
            if dtype == "rppd":
                devices.append(Device(f"{name}_{i}", dtype, _segment_nets(nets, i, count), w, l, ng))
            else:
                devices.append(Device(f"{name}_{i}", dtype, nets, w, l, ng))
    for name, dtype, nets, count in r_matrix_topology():
        if dtype == "rppd":
            _, w, l, ng = _size(sizes, "RT")
            devices += [Device(f"{name}_{i}", dtype, _segment_nets(nets, i, count, f"{name.lower()}_"), w, l, ng)
                        for i in range(1, count + 1)]
        else:
            _, w, l, ng = _size(sizes, "MB")
            devices.append(Device(name, dtype, nets, w, l, ng))
    return devices


def mvb_devices(design):
    """The devices of the mvb cell, in the paper's order, sized from the design record."""
    sizes = design["mvb"]["devices"]
    devices = []
    for name, dtype, nets in mvb_topology(design):
        size, w, l, ng = _size(sizes, name)
        devices.append(Device(name, dtype, nets, w, l, ng))
    return devices


def cmp_devices(design):
    """The devices of the cmp cell, sized from the design record."""
    sizes = design["cmp"]["devices"]
    devices = []
    for name, dtype, nets in cmp_topology():
        size, w, l, ng = _size(sizes, name)
        devices.append(Device(name, dtype, nets, w, l, ng))
    return devices


def fref2m_instances():
    """The instances of the top level, each checked against its cell's ports."""
    for name, cell, nets in FREF2M_INSTANCES:
        if len(nets) != len(CELL_PORTS[cell]):
            raise ValueError(f"{name}: {len(nets)} nets for the {len(CELL_PORTS[cell])} ports of {cell}")
        for net in nets:
            if net in FREF2M_PORTS or net in ("nbias", "vcas", "lbias", "d1", "d2"):
                continue
            raise ValueError(f"{name}: net {net} is neither a port of fref2m nor an inner net")
    return FREF2M_INSTANCES
