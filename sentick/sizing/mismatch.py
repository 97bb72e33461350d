import copy
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, spice
from ..cells import mvb_devices, ptat_devices
from ..netlist.plain import mvb_netlist, ptat_netlist
from .budget import Line
from .decks import corner_margins, run_points
from .facts import CORNER_FILE, DESIGN_MARGIN, SWING_MARGIN, SWING_MIN_V, locked_row
from .mvb import grid

# GROUPS
# The devices that set the loads' drive against the tail current move the trimmed drift most. A group of several
# units gets the offset of their mean.
GROUPS = (("ptat", "MF"), ("ptat", "M10"), ("ptat", "M11"), ("ptat", "MP1"), ("ptat", "MP2"), ("ptat", "MR"),
          ("mvb", "M9"), ("mvb", "M5"), ("mvb", "M6"))
POINTS = (("t_cold", -40, 0), ("t_room", 27, 0), ("t_hot", 85, 0))
ROW = "freq_error_mc"
WINDOW = 0.015  # the plan's share of the frequency window for mismatch after trim, 3 sigma
# The feed MF grows at its W/L in steps, as long as it stays no longer than MCB beside it in the feed row, which sets
# that row's height. The feed's offset against M10 moves the trimmed drift most, because the loads' drive follows it.
FEED_SCALES = (1.0, 1.5, 2.0)
COLD_CORNERS = ("fs_cold", "ss_cold")
MISMATCH_FILE = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
RUN = "sentick size, held code at tt and 1.2 V, gate offsets of one sigma"


# KIT
def vt_mismatch(path=None):
    """A_VT (V um) of sg13_lv_nmos and sg13_lv_pmos, as the kit's mismatch models scale delvto: the parameter over
    the square root of W L in um2."""
    path = Path(path) if path is not None else kit.pdk_root() / MISMATCH_FILE
    text = path.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            raise ValueError(f"{path}: no delvto mismatch parameter for sg13_lv_{kind}")
        value = float(match.group(1))
        if not value > 0:
            raise ValueError(f"{path}: delvto mismatch of sg13_lv_{kind} is {value}")
        found[kind] = value
    return found


def group_devices(devices, prefix):
    """The devices of one group: the device of that name, or its numbered units."""
    found = [d for d in devices if d.name == prefix or re.fullmatch(rf"{re.escape(prefix)}_\d+", d.name)]
    if not found:
        raise ValueError(f"no device {prefix} in the cell")
    kinds = {d.type for d in found}
    if len(kinds) != 1 or not kinds <= {"nmos", "pmos"}:
        raise ValueError(f"{prefix}: the group's devices are not all of one MOS type ({sorted(kinds)})")
    return found


def group_sigma_v(devices, a_vt):
    """Sigma of the mean threshold of a group of units, each of sigma A_VT / sqrt(W L)."""
    units = [a_vt[d.type] / math.sqrt(d.w_um * d.l_um) for d in devices]
    return math.sqrt(sum(s * s for s in units)) / len(units)


# NETLISTS WITH GATE OFFSETS
def with_offsets(netlist, devices, volts):
    """The cell's netlist with the gate of each named device fed through a source: its threshold moves by volts
    (up for positive), so an NMOS gate is lowered and a PMOS gate is raised by that much."""
    kinds = {d.name: d.type for d in devices}
    left = set(volts)
    lines, sources = [], []
    for line in netlist.splitlines():
        parts = line.split()
        name = parts[0][1:] if parts and parts[0].startswith("x") else None
        if name in volts:
            if kinds.get(name) not in ("nmos", "pmos") or len(parts) < 6:
                raise ValueError(f"{name}: not a MOS line of the netlist")
            node = f"g_mm_{name.lower()}"
            sign = -1.0 if kinds[name] == "nmos" else 1.0
            sources.append(f"Vmm_{name} {node} {parts[2]} {sign * volts[name]:.6g}")
            parts[2] = node
            line = " ".join(parts)
            left.discard(name)
        if line.strip().lower() == ".ends":
            lines += sources
            sources = []
        lines.append(line)
    if left:
        raise ValueError(f"no device line for {', '.join(sorted(left))}")
    return "\n".join(lines) + "\n"


def offset_cells(design, offsets):
    """The netlists of mvb and ptat with offsets {(cell, device): volts} on the gates."""
    text = ""
    for cell, netlist, devices in (("mvb", mvb_netlist(design), mvb_devices(design)),
                                   ("ptat", ptat_netlist(design), ptat_devices(design))):
        volts = {name: v for (c, name), v in offsets.items() if c == cell}
        text += with_offsets(netlist, devices, volts) if volts else netlist
    return text


def drifts_of(f_mhz):
    room = f_mhz["t_room"]
    if not room > 0:
        raise ValueError(f"no frequency at 27 C ({room})")
    return {"cold": f_mhz["t_cold"] / room - 1.0, "hot": f_mhz["t_hot"] / room - 1.0, "f_mhz": room}


def run_offsets(design, folder, offsets):
    """The held bench at tt and 1.2 V at -40, 27 and 85 C with the offsets."""
    points = run_points(design, folder, POINTS, cells=offset_cells(design, offsets))
    return drifts_of({name: point["f_mhz"] for name, point in points.items()})


# THE SPREAD
def jobs(design, a_vt):
    """(label, offsets) of every run, the nominal one and then each group up and down by one sigma, and each
    group's sigma."""
    cells = {"mvb": mvb_devices(design), "ptat": ptat_devices(design)}
    found, sigmas = [("nominal", {})], {}
    for cell, prefix in GROUPS:
        devices = group_devices(cells[cell], prefix)
        sigmas[prefix] = group_sigma_v(devices, a_vt)
        for sign, tag in ((1, "up"), (-1, "down")):
            found.append((f"{prefix}_{tag}", {(cell, d.name): sign * sigmas[prefix] for d in devices}))
    return found, sigmas


def spread(results, sigmas):
    """Per group the drift's change per sigma at both ends, and their root sum of squares. results maps the labels
    of jobs() to their drifts."""
    table = {}
    for prefix, sigma in sigmas.items():
        up, down = results[f"{prefix}_up"], results[f"{prefix}_down"]
        table[prefix] = {"sigma_v": sigma,
                         "cold_per_sigma": (up["cold"] - down["cold"]) / 2.0,
                         "hot_per_sigma": (up["hot"] - down["hot"]) / 2.0}
    if not table:
        raise ValueError("no device group was run")
    total = {end: math.sqrt(sum(row[f"{end}_per_sigma"] ** 2 for row in table.values())) for end in ("cold", "hot")}
    return table, total


def row_limits(path=CORNER_FILE, row=ROW):
    """The specification's limits of the mismatch row, as fractions."""
    found = locked_row(row, path)
    low, high = found.get("min"), found.get("max")
    if low is None or high is None or found.get("unit") != "%" or not low < 0 < high:
        raise ValueError(f"{path}: row {row} has no two-sided percentage limit")
    return low / 100.0, high / 100.0


def mismatch_lines(nominal, total, limits, margin=DESIGN_MARGIN, run=RUN, window=WINDOW):
    low, high = limits
    return [
        Line("held-code drift to -40 C less 3 sigma of threshold mismatch, tt", 100 * (nominal["cold"] - 3 * total["cold"]),
             100 * low * margin, None, "%", run),
        Line("held-code drift to 85 C plus 3 sigma of threshold mismatch, tt", 100 * (nominal["hot"] + 3 * total["hot"]),
             None, 100 * high * margin, "%", run),
        Line("3 sigma of the held-code drift from threshold mismatch, worse end, tt",
             100 * 3 * max(total["cold"], total["hot"]), None, 100 * window, "%", run),
    ]


def evaluate(design, folder, workers, a_vt, runner=run_offsets):
    """Run every job of the design (in parallel) and return the nominal drifts, the per-group table and the totals."""
    todo, sigmas = jobs(design, a_vt)
    folder = Path(folder)
    with ThreadPoolExecutor(max(1, workers)) as pool:
        done = list(pool.map(lambda job: runner(design, folder / job[0], job[1]), todo))
    results = dict(zip((label for label, _ in todo), done))
    table, total = spread(results, sigmas)
    return results["nominal"], table, total


def cold_swing(design, folder, corners):
    """Least drain swing at the held code over the cold corners, where a stronger feed takes most off it."""
    return min(corner_margins(design, Path(folder) / name, corners[name])["swing_v"] for name in COLD_CORNERS)


def feed_sizes(ptat, scales=FEED_SCALES):
    """The feed MF at each scale of its W and L, of those no longer than MCB."""
    base, ceiling = ptat["devices"]["MF"], ptat["devices"]["MCB"]["l_um"]
    sizes = [dict(base, w_um=grid(base["w_um"] * k), l_um=grid(base["l_um"] * k), ng=1) for k in scales]
    return [size for size in sizes if size["l_um"] <= ceiling + 1e-9]


def feed_stage(design, folder, corners, workers=7, log=print, limits=None, a_vt=None, runner=run_offsets,
               swing=cold_swing, scales=FEED_SCALES, margin=DESIGN_MARGIN, swing_min_v=SWING_MIN_V * SWING_MARGIN):
    """The design with the least feed of the ladder that holds both drift lines and the cold swing, its lines and a
    record of every step. Where none holds, the step of the largest least margin among those that keep the swing is
    kept, and its lines stay unmet. A step whose runs fail is recorded and passed over."""
    limits = row_limits() if limits is None else limits
    a_vt = vt_mismatch() if a_vt is None else a_vt
    steps, kept = [], None
    for k, size in enumerate(feed_sizes(design["ptat"], scales)):
        trial = copy.deepcopy(design)
        trial["ptat"]["devices"]["MF"] = size
        step = {"feed": {key: size[key] for key in ("w_um", "l_um", "ng")}}
        try:
            nominal, table, total = evaluate(trial, Path(folder) / f"step{k}", workers, a_vt, runner)
            step["swing_v"] = swing(trial, Path(folder) / f"step{k}" / "swing", corners)
        except (spice.SpiceError, ValueError) as err:
            step["failed"] = str(err)
            log(f"feed {size['w_um']:g}/{size['l_um']:g} um: the runs failed ({err})")
            steps.append(step)
            continue
        lines = mismatch_lines(nominal, total, limits, margin)
        least = min(line.margin for line in lines[:2])
        step.update(nominal=nominal, groups=table, sigma=total, least_margin=least,
                    swing_holds=bool(step["swing_v"] >= swing_min_v))
        steps.append(step)
        log(f"feed {size['w_um']:g}/{size['l_um']:g} um: drift {100 * nominal['cold']:+.2f} % / "
            f"{100 * nominal['hot']:+.2f} %, three sigma {300 * total['cold']:.2f} % / {300 * total['hot']:.2f} %, "
            f"least margin {least:+.2f} %, cold swing {step['swing_v']:.3f} V")
        if not step["swing_holds"]:
            continue
        if kept is None or least > kept[0]:
            kept = (least, trial, lines, len(steps) - 1)
        if least >= 0:
            break
    if kept is None:
        raise RuntimeError("no step of the feed ladder ran and kept the cold swing")
    least, trial, lines, index = kept
    if least < 0:
        log(f"no feed of the ladder holds the mismatch lines; step {index} is kept")
    record = {"steps": steps, "kept": index, "a_vt": a_vt, "margin": margin, "limits_pct": [100 * x for x in limits]}
    return trial, lines, record
