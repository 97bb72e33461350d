import math
from pathlib import Path

from .. import kit, spice, theory
from ..benches import core_bench
from ..netlist.plain import mvb_netlist

# DEVICE RULES AT 1 uA OF TAIL CURRENT
# W/L per device at I = 1 uA, with the channel length held. Widths scale with I, so every
# device keeps its current density and its inversion level.
#   M1, M2   cross-coupled pair, W/L = 4, on in deep triode when its gate sees the high drain
#   M3, M4   switches, W/L = 4, triode when on
#   M5, M6   linear loads with the gate at vss
#   M7, M8   diode clamps, they set the drain swing at about one VSG
#   M9       tail, moderate inversion, vdss near 0.15 V at tt
REFERENCE_CURRENT_A = 1e-6
RULES = {
    "M1": (4.0, 0.5, 2),
    "M2": (4.0, 0.5, 2),
    "M3": (4.0, 0.5, 2),
    "M4": (4.0, 0.5, 2),
    "M5": (0.01875, 8.0, 1),
    "M6": (0.01875, 8.0, 1),
    "M7": (0.25, 4.0, 1),
    "M8": (0.25, 4.0, 1),
    "M9": (0.5, 2.0, 1),
}

VC_START_V = 0.30
EQ3_LIMIT = 0.15
FREQUENCY_TOLERANCE = 0.01
MAX_ITERATIONS = 6


def snap(value_um):
    return round(round(value_um / kit.GRID_UM) * kit.GRID_UM, 3)


def device_sizes(i_tail_a):
    """W, L and fingers of M1 to M9 at tail current i_tail_a."""
    if i_tail_a <= 0:
        raise ValueError("tail current must be positive")
    scale = i_tail_a / REFERENCE_CURRENT_A
    sizes = {}
    for name, (w_over_l, l_um, ng) in RULES.items():
        w = w_over_l * l_um * scale
        l = l_um
        if w / ng < kit.MOS_MIN_W_UM:
            # below the minimum finger the length grows instead, at the same W/L
            w = kit.MOS_MIN_W_UM * ng
            l = w / (w_over_l * scale)
        sizes[name] = {"w_um": snap(w), "l_um": snap(l), "ng": ng}
    return sizes


def eq3_ratio(f_sim_hz, i_a, c_f, vc_v):
    """Simulated frequency over the frequency of equation (3)."""
    return f_sim_hz / theory.f0_eq3(i_a, c_f, vc_v)


def eq3_holds(ratio, limit=EQ3_LIMIT):
    if not ratio > 0 or math.isnan(ratio):
        raise ValueError(f"bad equation (3) ratio {ratio!r}")
    return abs(ratio - 1.0) <= limit


def simulate_core(design, folder, process="tt", vdd=None, temp=27, res="typ", cap="typ"):
    """One transient of the core bench with the plain netlist, at one corner."""
    vdd = design["spec"]["vdd"] if vdd is None else vdd
    header = (f"core bench, sized design\n{spice.corner_libs(process, res, cap)}"
              f".param vdd={vdd:g}\n.temp {temp:g}\n")
    body = core_bench(design).split("\n", 1)[1]
    deck = header + mvb_netlist(design) + body
    log = spice.run(deck, folder)
    return spice.values(log, ["f_mhz", "vc_v", "i_ua", "swing_v", "eq3_ratio", "m9_headroom_v"])


def size(spec, workdir, log=print):
    """Size the core for spec, then correct C by ngspice at tt until f is within 1 %."""
    f0, i_tail = spec["f0_hz"], spec["i_tail_a"]
    design = {
        "block": spec["name"],
        "kit": spec["kit"],
        "spec": {"f0_hz": f0, "vdd": spec["vdd"], "i_tail_a": i_tail},
        "mvb": {"devices": device_sizes(i_tail)},
    }
    c_target = theory.c_eq3(f0, i_tail, VC_START_V)
    side = kit.cmim_side_for(c_target)
    log(f"equation (3): C = {c_target * 1e15:.1f} fF at VC = {VC_START_V} V, cap_cmim {side} um square")

    for iteration in range(1, MAX_ITERATIONS + 1):
        design["mvb"]["devices"]["C"] = {"w_um": side, "l_um": side}
        figures = simulate_core(design, Path(workdir) / f"size_{iteration}")
        f_sim = figures["f_mhz"] * 1e6
        log(f"run {iteration}: C {side} um, f {f_sim / 1e6:.4f} MHz, VC {figures['vc_v']:.3f} V, "
            f"I {figures['i_ua']:.3f} uA")
        if abs(f_sim / f0 - 1) <= FREQUENCY_TOLERANCE:
            break
        c_now = kit.cmim_capacitance(side, side)
        side = kit.cmim_side_for(c_now * f_sim / f0)
    else:
        raise RuntimeError(f"C did not converge to {f0 / 1e6} MHz within {MAX_ITERATIONS} runs")

    c_final = kit.cmim_capacitance(side, side)
    ratio = eq3_ratio(f_sim, figures["i_ua"] * 1e-6, c_final, figures["vc_v"])
    design["mvb"]["tt"] = {
        "f_hz": round(f_sim, 1),
        "vc_v": round(figures["vc_v"], 4),
        "i_tail_a": round(figures["i_ua"] * 1e-6, 10),
        "c_f": c_final,
        "eq3_ratio": round(ratio, 4),
        "eq3_holds": eq3_holds(ratio),
        "m9_headroom_v": round(figures["m9_headroom_v"], 4),
        "run": f"sentick size, ngspice core bench at tt, 27 C, {spec['vdd']} V, run {iteration}",
    }
    log(f"equation (3) against simulation: ratio {ratio:.3f}, "
        f"{'within' if eq3_holds(ratio) else 'outside'} +/-{EQ3_LIMIT:.0%}")
    return design
