from .. import spice
from ..benches import DRIFT_POINTS, held_circuit, held_control, held_timing
from ..cells import mvb_devices, ptat_devices
from ..layout.floorplan import mvb_area_um2
from ..layout.ptat_plan import ptat_area_um2
from ..netlist.plain import mvb_netlist, ptat_netlist
from .facts import NINE, SUPPLIES, SUPPLY_BUDGET, TEMPERATURE_BUDGET, TEMPS


# DECKS

def check_sizes(design):
    """Every device of both cells has a positive size. ngspice crashes on w=0, so this runs before any deck."""
    for device in mvb_devices(design) + ptat_devices(design):
        if not (device.w_um > 0 and device.l_um > 0 and device.ng >= 1):
            raise ValueError(f"{device.name}: zero or negative size w={device.w_um} l={device.l_um} ng={device.ng}")
    return design


def tt_deck(design, points, process="tt", res="typ", cap="typ", temp=27, vdd=1.2, cells=None):
    """The held bench at the points; cells is the netlist text of mvb and ptat where it is not the design's own."""
    check_sizes(design)
    header = (f"held-code points of a sized design\n{spice.corner_libs(process, res, cap)}"
              f".param vdd={vdd:g}\n.temp {temp:g}\n")
    cells = mvb_netlist(design) + ptat_netlist(design) if cells is None else cells
    return header + cells + held_circuit(design) + held_control(design, points)


def run_points(design, folder, points=NINE, cells=None, **corner):
    log = spice.run(tt_deck(design, points, cells=cells, **corner), folder)
    names = [f"{q}_{name}" for name, _, _ in points for q in ("f", "vc", "i")]
    values = spice.values(log, names)
    return {name: {"f_mhz": values[f"f_{name}"], "vc_v": values[f"vc_{name}"], "i_ua": values[f"i_{name}"]}
            for name, _, _ in points}


# DRIFT LINES

def drifts(nine):
    """Temperature drift at 1.2 V and supply drift at each temperature, as (low, high) fractions."""
    f = {name: nine[name]["f_mhz"] for name, _, _ in NINE}
    at = {(t, v): f[name] for name, t, v in NINE}
    reference = at[(27, 1.2)]
    temperature = [at[(t, 1.2)] / reference - 1 for t in TEMPS]
    supply = [at[(t, v)] / at[(t, 1.2)] - 1 for t in TEMPS for v in SUPPLIES]
    return {
        "temperature": (min(min(temperature), 0.0), max(max(temperature), 0.0)),
        "supply": (min(min(supply), 0.0), max(max(supply), 0.0)),
        "nine": (min(f.values()) / reference - 1, max(f.values()) / reference - 1),
    }


def drift_score(lines):
    """Worst drift line as a share of its budget: at most 1 where both lines hold."""
    return max(max(-lines["temperature"][0], lines["temperature"][1]) / TEMPERATURE_BUDGET,
               max(-lines["supply"][0], lines["supply"][1]) / SUPPLY_BUDGET)


# AREA

def area_um2(design):
    return mvb_area_um2(design) + ptat_area_um2(design)


# MARGINS AT ONE CORNER
# One transient at the corner's own temperature and supply, with the devices' operating points saved. VDS less
# vdsat of each device named below, the pair's only while it carries most of the tail current.
MARGIN_DEVICES = {
    "tail": ("xdut.xm9", "xdut.xm9c"),
    "beta": ("xbias.xm10", "xbias.xm11_1", "xbias.xmc11", "xbias.xmp1", "xbias.xmp2"),
    "feed": ("xbias.xmf_1", "xbias.xmfc"),
}


def _param(device, name):
    model = "nsg13_lv_pmos" if device.split(".")[-1].startswith("xmp") or device.endswith(".xmr") else "nsg13_lv_nmos"
    return f"@n.{device}.{model}[{name}]"


def margin_control(design):
    step, settle, stop = held_timing(design)
    probes = [_param(d, q) for group in MARGIN_DEVICES.values() for d in group for q in ("vds", "vdss")]
    probes += [_param(f"xdut.xm{k}", q) for k in (1, 2) for q in ("vds", "vdss", "ids")]
    probes += ["v(xdut.s1)", "v(xdut.s2)", _param("xdut.xm9", "ids"), "i(vdd)"]
    text = (".control\nsave v(d1) v(d2) " + " ".join(probes) + "\n"
            f"tran {step:g}n {stop:g}u\nlet vd = v(d1) - v(d2)\n"
            f"meas tran ta when vd=0 rise=1 from={settle:g}u\nmeas tran tb when vd=0 rise=6 from={settle:g}u\n"
            "let f_mhz = 5 / (tb - ta) / 1e6\nprint f_mhz\n"
            "meas tran vd_top max vd from=ta to=tb\nmeas tran vd_bottom min vd from=ta to=tb\n"
            "let swing_v = (vd_top - vd_bottom) / 2\nprint swing_v\n"
            "let vc = v(xdut.s1) - v(xdut.s2)\nmeas tran vc_top max vc from=ta to=tb\nmeas tran vc_bottom min vc from=ta to=tb\n"
            "let vc_v = (vc_top - vc_bottom) / 2\nprint vc_v\n"
            f"meas tran itail avg {_param('xdut.xm9', 'ids')} from=ta to=tb\nlet i_tail_ua = itail * 1e6\nprint i_tail_ua\n"
            "meas tran idd avg i(vdd) from=ta to=tb\nlet idd_ua = -idd * 1e6\nprint idd_ua\n")
    text += "\n* FOLLOWERS, WHILE EACH CARRIES MOST OF THE TAIL CURRENT\n"
    for k in (1, 2):
        ids, vds, vdss = (_param(f"xdut.xm{k}", q) for q in ("ids", "vds", "vdss"))
        text += (f"meas tran ipeak{k} max {ids} from=ta to=tb\n"
                 f"let follower{k} = {vds} - {vdss} + 10 * ({ids} lt 0.8 * ipeak{k})\n"
                 f"meas tran follower_m{k} min follower{k} from=ta to=tb\n")
    text += "let follower_v = min(follower_m1, follower_m2)\nprint follower_v\n"
    for group, devices in MARGIN_DEVICES.items():
        text += f"\n* {group.upper()} HEADROOM\n"
        names = []
        for device in devices:
            name = f"m_{device.split('.')[-1]}"
            text += f"let {name}_t = {_param(device, 'vds')} - {_param(device, 'vdss')}\nmeas tran {name} min {name}_t from=ta to=tb\n"
            names.append(name)
        text += f"let {group}_v = " + names[0] + "".join(f"\nlet {group}_v = min({group}_v, {n})" for n in names[1:]) + f"\nprint {group}_v\n"
    return text + ".endc\n.end\n"


MARGIN_FIGURES = ["f_mhz", "swing_v", "follower_v", "tail_v", "beta_v", "feed_v", "vc_v", "i_tail_ua", "idd_ua"]


def corner_margins(design, folder, corner):
    check_sizes(design)
    header = (f"margins at one corner\n{spice.corner_libs(corner['process'], corner.get('res', 'typ'), corner.get('cap', 'typ'))}"
              f".param vdd={corner['vdd']:g}\n.temp {corner['temp']:g}\n")
    deck = header + mvb_netlist(design) + ptat_netlist(design) + held_circuit(design) + margin_control(design)
    return spice.values(spice.run(deck, folder), MARGIN_FIGURES)


def corner_drifts(design, folder, corner):
    """The held bench's six points at one corner: drift over temperature at the corner's supply and over supply at
    its temperature, as (low, high) fractions, with the frequencies."""
    points = run_points(design, folder, points=DRIFT_POINTS, process=corner["process"], res=corner.get("res", "typ"),
                        cap=corner.get("cap", "typ"), temp=corner["temp"], vdd=corner["vdd"])
    f = {name: points[name]["f_mhz"] for name in points}
    temperature = [f["t_cold"] / f["t_room"] - 1, f["t_hot"] / f["t_room"] - 1]
    supply = [f["v_low"] / f["v_mid"] - 1, f["v_high"] / f["v_mid"] - 1]
    return {"temperature": (min(min(temperature), 0.0), max(max(temperature), 0.0)),
            "supply": (min(min(supply), 0.0), max(max(supply), 0.0)), "f_mhz": f}
