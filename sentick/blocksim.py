import itertools
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .benches import STARTUP_MAY_FAIL, TRIAL_MAY_FAIL, clock_bench, startup_bench, supply_bench
from .netlist import plain

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "fref2m.limits.toml"
BENCHES = {"clock": (clock_bench, TRIAL_MAY_FAIL), "startup": (startup_bench, STARTUP_MAY_FAIL),
           "supply": (supply_bench, TRIAL_MAY_FAIL)}
PARAMETERS = ("ramp", "cload")  # at keys that the decks take as .param; temp and vdd set the point itself


@dataclass
class Result:
    row: str
    figure: str
    value: float
    low: float = None
    high: float = None
    unit: str = ""
    where: str = ""

    @property
    def holds(self):
        if self.value is None or math.isnan(self.value):
            return False
        return (self.low is None or self.value >= self.low) and (self.high is None or self.value <= self.high)


def limit_rows(path=LIMITS):
    """The specification's rows that the block benches print, without the mismatch rows."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    found = []
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        if bench in BENCHES and "samples" not in row:
            found.append(row)
    if not found:
        raise ValueError(f"{path}: no row of the clock, startup or supply bench")
    return found


def area_row(area_um2, path=LIMITS):
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    if "area" not in rows:
        raise ValueError(f"{path}: no area row")
    row = rows["area"]
    return Result("area", row["figure"], area_um2, row.get("min"), row.get("max"), row.get("unit", ""), "layout plan")


def points(row, corner):
    """Every combination of the row's at, each with the corner's temperature and supply where the row sets none."""
    at = {key: (value if isinstance(value, list) else [value]) for key, value in row.get("at", {}).items()}
    at.setdefault("temp", [corner["temp"]])
    at.setdefault("vdd", [corner["vdd"]])
    keys = sorted(at)
    return [dict(zip(keys, values)) for values in itertools.product(*(at[key] for key in keys))]


def point_name(point):
    return "_".join(f"{key}{point[key]:g}" for key in sorted(point))


def deck(design, bench, corner, point):
    make, _ = BENCHES[bench]
    title, rest = make(design).split("\n", 1)
    cells = plain.mvb_netlist(design) + plain.ptat_netlist(design) + plain.cmp_netlist(design) + plain.fref2m_netlist(design)
    params = "".join(f".param {key}={point[key]:g}\n" for key in PARAMETERS if key in point)
    for key in PARAMETERS:
        rest = _drop_default(rest, key)
    return (f"{title}\n{spice.corner_libs(corner['process'], corner.get('res', 'typ'), corner.get('cap', 'typ'))}"
            f".param vdd={point['vdd']:g}\n.temp {point['temp']:g}\n{params}{cells}{rest}")


def _drop_default(text, key):
    """The deck's own default of a parameter that the point sets, so that the point's value holds."""
    lines = []
    for line in text.splitlines(keepends=True):
        if line.startswith(".param "):
            words = [word for word in line.split()[1:] if not word.startswith(f"{key}=")]
            line = (".param " + " ".join(words) + "\n") if words else ""
        lines.append(line)
    return "".join(lines)


def run_rows(design, corner, work, workers=4, rows=None):
    """Each row's figure at every point of the corner, on the schematic netlists."""
    rows = rows or limit_rows()
    jobs = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        for point in points(row, corner):
            jobs.setdefault((bench, point_name(point)), (bench, point, set()))[2].add(figure)

    def one(key):
        bench, point, figures = jobs[key]
        log = spice.run(deck(design, bench, corner, point), Path(work) / bench / key[1], timeout=3600)
        return key, spice.values(log, sorted(figures), BENCHES[bench][1])

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = dict(pool.map(one, list(jobs)))

    results = []
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        for point in points(row, corner):
            results.append(Result(row["name"], row["figure"], found[bench, point_name(point)][figure], row.get("min"),
                                  row.get("max"), row.get("unit", ""), point_name(point)))
    return results


def worst(results):
    """Per row, the result nearest its limit, or past it furthest."""
    def margin(result):
        sides = [result.value - result.low] if result.low is not None else []
        sides += [result.high - result.value] if result.high is not None else []
        return min(sides) if sides else math.inf

    chosen = {}
    for result in results:
        if result.row not in chosen or margin(result) < margin(chosen[result.row]):
            chosen[result.row] = result
    return list(chosen.values())


def table(results):
    lines = [f"{'row':20s}{'figure':>12s}  {'limit':18s}{'where':40s}status"]
    for result in worst(results):
        if result.low is not None and result.high is not None:
            limit = f"{result.low:g} to {result.high:g}"
        elif result.high is not None:
            limit = f"at most {result.high:g}"
        else:
            limit = f"at least {result.low:g}"
        lines.append(f"{result.row:20s}{result.value:12.4g}  {(limit + ' ' + result.unit):18s}{result.where:28s}"
                     f"{'met' if result.holds else 'MISSED'}")
    return "\n".join(lines)
