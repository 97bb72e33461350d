import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import spice
from .benches import bias_loads, code_sources_following
from .cells import HELD_CODES, R_BITS
from .netlist.plain import ptat_netlist

# SLOW SUPPLY RAMPS
# ptat alone with the gates that it drives, en tied to the supply, on a slow supply ramp at the corners where the
# start-up is weakest and strongest. The start is timed from the end of the ramp, when vdd has settled. It runs
# outside CI, because the 10 ms ramp alone costs more than a whole corner of the bias bench.
RAMPS_MS = (1.0, 10.0)
CORNERS = ("ss_cold", "ff_hot")
CODES = (0, 2 ** R_BITS - 1)
TAIL_US = 100.0  # run past the end of the ramp
AVERAGE_US = 20.0  # the settled current, over the end of the run
MAX_STEP_US = 1.0
SETTLED = 0.01  # the supply current stays within this share of its settled value

DECK = """ptat on a slow supply ramp
{header}{netlist}
{codes}
Vb vddb 0 PWL(0 0 {ramp_s:g} {vdd:g})
Vsb vddb pb 0
Xb pb 0 pb trim0 trim1 trim2 trim3 trim4 trim5 nbias_b vcas_b lbias_b ptat
{loads}
.option method=gear
.control
tran 100n {stop_s:g} 0 {max_step_s:g}
let ib = i(vsb)
meas tran ib0 avg ib from={settled_from_s:g} to={stop_s:g}
let errb = abs(ib / ib0 - 1)
meas tran tb when errb={settled:g} cross=last from=0 to={stop_s:g}
let t_settled_us = (tb - {ramp_s:g}) * 1e6
let ib_ua = abs(ib0) * 1e6
let share = ib / ib0
meas tran t_half when share=0.5 rise=1
meas tran vdd_half_v find v(vddb) at=t_half
print t_settled_us
print ib_ua
print vdd_half_v
.endc
.end
"""


def codes(design, code):
    """The trim lines at the R code, following the ramping supply as a register on vdd would."""
    following = code_sources_following(design).replace(" vdd 0 ", " vddb 0 ")
    return f".param ccode={HELD_CODES['c']} rcode={code}\n{following}".strip()


def ramp_deck(design, corner, ramp_ms, code):
    """The deck of one run: ptat and its loads on a ramp of ramp_ms to the corner's supply, at the R code."""
    if ramp_ms <= 0:
        raise ValueError(f"ramp of {ramp_ms} ms")
    ramp_s = ramp_ms * 1e-3
    stop_s = ramp_s + TAIL_US * 1e-6
    header = (spice.corner_libs(corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"))
              + f".param vdd={corner['vdd']:g}\n.temp {corner['temp']:g}\n")
    return DECK.format(header=header, netlist=ptat_netlist(design), vdd=corner["vdd"], ramp_s=ramp_s, stop_s=stop_s,
                       codes=codes(design, code),
                       loads=bias_loads(design, "b", "vddb"), max_step_s=MAX_STEP_US * 1e-6,
                       settled_from_s=stop_s - AVERAGE_US * 1e-6, settled=SETTLED)


def run_one(args):
    design, corner, ramp_ms, code, folder = args
    found = spice.values(spice.run(ramp_deck(design, corner, ramp_ms, code), folder, timeout=3600),
                         ["t_settled_us", "ib_ua", "vdd_half_v"])
    return {"corner": corner["name"], "ramp_ms": ramp_ms, "code": code, **found}


def run_all(design, corners, folder, workers=4):
    jobs = [(design, corners[name], ramp, code, f"{folder}/{name}_{ramp:g}ms_r{code}")
            for name in CORNERS for ramp in RAMPS_MS for code in CODES]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_one, jobs))


def table(rows):
    lines = ["| corner | ramp (ms) | R code | vdd at half the current (V) | within 1 % after vdd settled (us) | "
             "supply current (uA) |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['ramp_ms']:g} | {row['code']} | {row['vdd_half_v']:.3f} | "
                     f"{row['t_settled_us']:.1f} | {row['ib_ua']:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    from .sizing.facts import locked_corners
    parser = argparse.ArgumentParser(prog="python -m sentick.ramp")
    parser.add_argument("design")
    parser.add_argument("--work", default="build/ramp")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    design = json.loads(Path(args.design).read_text())
    try:
        rows = run_all(design, locked_corners(), args.work, args.workers)
    except spice.SpiceError as err:
        print(f"ramp: {err}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
