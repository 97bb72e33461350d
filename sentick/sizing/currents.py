import itertools
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import kit, release, spice
from ..benches import release_bench
from ..cells import R_BITS
from ..netlist.plain import ptat_netlist
from .budget import Line
from .codes import search
from .decks import corner_margins
from .trim import trial

# CROSSINGS
# The trimmed current goes as C^2/kp, so it is held where the process and the passives push it furthest: every MOS
# corner crossed with both rppd and both cap_cmim corners, trimmed at 27 C and 1.2 V, then at 85 C.
PASSIVES = ("wcs", "bcs")
HOT_C = 85.0
HIGH_V = 1.32
LOW_V = 1.08
TT_SUPPLY_MAX_UA = 2.0  # core and bias at tt, 27 C and 1.2 V, trimmed
HOT_SUPPLY_MAX_UA = 3.2  # core and bias at the highest trimmed current, 85 C and 1.32 V
HIGHEST_CODE = 2 ** R_BITS - 1  # the least R, so the most current


def crossings():
    return {f"{mos}_r{res}_c{cap}": {"name": f"{mos}_r{res}_c{cap}", "process": mos, "res": res, "cap": cap}
            for mos, res, cap in itertools.product(kit.MOS_CORNERS, PASSIVES, PASSIVES)}


def crossing_job(args):
    """Trim search at 27 C and 1.2 V, then the margins at 85 C and 1.32 V and at 85 C and 1.08 V at the trimmed
    code, and at 85 C and 1.08 V at the highest-current code."""
    design, corner, folder = args
    found = search(lambda c, r, stop_s: trial(design, (c, r), stop_s, corner, f"{folder}/trial_c{c}_r{r}")["f_hz"],
                   design["spec"]["f0_hz"])
    result = {"c": found.c, "r": found.r, "f_hz": found.f_hz, "saturation": found.saturation}
    for key, code, vdd in (("hot_high", found.r, HIGH_V), ("hot_low", found.r, LOW_V),
                           ("hot_low_highest", HIGHEST_CODE, LOW_V)):
        coded = dict(design, trim={**design.get("trim", {}), "held": {"c": found.c, "r": code}})
        result[key] = corner_margins(coded, f"{folder}/{key}", {**corner, "temp": HOT_C, "vdd": vdd})
    return corner["name"], result


def run_crossings(design, folder, workers=7):
    jobs = [(design, corner, f"{folder}/{name}") for name, corner in crossings().items()]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(crossing_job, jobs))


def crossing_text(per_crossing):
    lines = []
    for name, row in per_crossing.items():
        lines.append(f"{name:14} C {row['c']} R {row['r']:2d}{' saturated ' + row['saturation'] if row['saturation'] else ''}"
                     f"  85 C 1.32 V: core and bias {row['hot_high']['idd_ua']:.2f} uA, tail {row['hot_high']['i_tail_ua']:.3f} uA"
                     f"  85 C 1.08 V: feed {row['hot_low']['feed_v']:+.3f} V, at R {HIGHEST_CODE} "
                     f"{row['hot_low_highest']['feed_v']:+.3f} V")
    return "\n".join(lines)


def current_lines(tt_margins, per_crossing):
    """Core and bias at tt and 27 C at the trimmed code, the highest over the crossings at 85 C and 1.32 V, and the
    replica feed margin over the crossings at 85 C and 1.08 V at the trimmed and the highest-current code."""
    run = "sentick size, trim search at 27 C and 1.2 V at every MOS corner crossed with both rppd and cap_cmim corners"

    def pick(key, figure, choose):
        name = choose(per_crossing, key=lambda n: per_crossing[n][key][figure])
        return per_crossing[name][key][figure], name

    hot, hot_name = pick("hot_high", "idd_ua", max)
    feed, feed_name = pick("hot_low", "feed_v", min)
    highest, highest_name = pick("hot_low_highest", "feed_v", min)
    return [
        Line("supply current of core and bias at tt, 27 C and 1.2 V, trimmed code", tt_margins["idd_ua"], None,
             TT_SUPPLY_MAX_UA, "uA", "sentick size, trim search at tt (schematic)"),
        Line("supply current of core and bias at 85 C and 1.32 V, trimmed code, highest crossing", hot, None,
             HOT_SUPPLY_MAX_UA, "uA", f"{run}, then 85 C and 1.32 V, highest {hot_name}"),
        Line("replica feed saturation margin at 85 C and 1.08 V, trimmed code, worst crossing", feed, 0.0, None, "V",
             f"{run}, then 85 C and 1.08 V, worst {feed_name}"),
        Line(f"replica feed saturation margin at 85 C and 1.08 V, R code {HIGHEST_CODE}, worst crossing", highest, 0.0,
             None, "V", f"{run}, then R code {HIGHEST_CODE} at 85 C and 1.08 V, worst {highest_name}"),
    ]


# START-UP RELEASE
# The release bench on the schematic at every locked corner at the hot and cold ends of both supplies.
RELEASE_TEMPS = (-40.0, 85.0)
RELEASE_SUPPLIES = (1.08, 1.32)


def release_points(corners):
    return [(corner, temp, vdd) for corner in corners.values() for temp in RELEASE_TEMPS for vdd in RELEASE_SUPPLIES]


def release_job(args):
    design, corner, temp, vdd, folder = args
    header = (spice.corner_libs(corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"))
              + f".param vdd={vdd:g}\n.temp {temp:g}\n")
    found = release.measure(release_bench(design), ptat_netlist(design), folder, header)
    return (corner["name"], temp, vdd), found


def run_release(design, folder, corners, workers=7):
    jobs = [(design, corner, temp, vdd, f"{folder}/{corner['name']}_{temp:g}_{vdd:g}")
            for corner, temp, vdd in release_points(corners)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(release_job, jobs))


def release_text(found):
    return "\n".join(f"{name:13} {temp:+4.0f} C {vdd:.2f} V: {row['share_pct']:.3f} % of M10 in {row['worst']}"
                     for (name, temp, vdd), row in found.items())


def release_line(found):
    where = max(found, key=lambda point: found[point]["share_pct"])
    name, temp, vdd = where
    return Line("largest start-up device current after start, share of M10, worst corner", found[where]["share_pct"],
                None, release.SHARE_MAX_PCT, "%",
                f"sentick size, release bench at both ends of the R code (schematic), worst {name} at {temp:g} C and "
                f"{vdd:g} V in {found[where]['worst']}")


def currents_stage(design, folder, corners, workers=7, log=print):
    """The release line at every corner and the current and feed lines over the crossings."""
    folder = Path(folder)
    found = run_release(design, folder / "release", corners, workers)
    log(release_text(found))
    per_crossing = run_crossings(design, folder / "crossings", workers)
    log(crossing_text(per_crossing))
    tt = design["trim"]["codes"]["tt"]["margins"]
    lines = [release_line(found)] + current_lines(tt, per_crossing)
    record = {"release": [{"corner": n, "temp": t, "vdd": v, **row} for (n, t, v), row in found.items()],
              "crossings": per_crossing}
    return record, lines
