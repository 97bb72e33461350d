import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from . import design as records
from .benches import (bias_bench, clock_bench, core_bench, held_bench, release_bench, startup_bench, supply_bench,
                      trim_bench)

ROOT = Path(__file__).resolve().parent.parent
STOPPED_SWING_V = 0.005


def cmd_size(args):
    from .sizing import block
    spec = records.read_spec(args.spec)
    with tempfile.TemporaryDirectory(prefix="sentick-size-") as work:
        design = block.size(spec, args.work or work, count=args.count or block.COUNT, workers=args.workers)
    design = {"note": records.NOTE.format(spec=args.spec), **design}
    records.write(design, args.out)
    print(f"wrote {args.out}")


def netlist_texts(design, writer):
    """The netlist of every cell that the record sizes, and of the top level once the comparator is sized."""
    if writer == "hdl21":
        from .netlist import hdl21_gen as module
    else:
        from .netlist import plain as module
    texts = {"mvb": module.mvb_netlist(design)}
    if "ptat" in design:
        texts["ptat"] = module.ptat_netlist(design)
    if "cmp" in design:
        texts["cmp"] = module.cmp_netlist(design)
        texts["fref2m"] = module.fref2m_netlist(design)
    return texts


def cmd_netlist(args):
    design = records.read(args.design)
    texts = netlist_texts(design, args.writer)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (out / f"{cell}.spice").write_text(text)
        print(f"wrote {out / cell}.spice ({args.writer})")


def cmd_bench(args):
    design = records.read(args.design)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    benches = {"core.sp": core_bench, "held.sp": held_bench, "trim.sp": trim_bench, "bias.sp": bias_bench,
               "release.sp": release_bench}
    if "cmp" in design:
        benches.update({"clock.sp": clock_bench, "startup.sp": startup_bench, "supply.sp": supply_bench})
    for name, bench in benches.items():
        text = bench(design, source=args.design)
        (out / name).write_text(text)
        print(f"wrote {out / name}")


def cmd_layout(args):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not pdk.is_dir():
        raise SystemExit(f"kit KLayout folder not found: {pdk}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(pdk))
    cells = ["mvb", "ptat"]
    if "cmp" in records.read(args.design):
        cells += ["cmp", "fref2m"]
    for cell in cells:
        script = ROOT / "sentick" / "layout" / f"{cell}.py"
        gds = out / f"{cell}.gds"
        command = ["klayout", "-zz", "-r", str(script), "-rd", f"design={args.design}", "-rd", f"out={gds}"]
        result = subprocess.run(command, env=env)
        if result.returncode != 0 or not gds.is_file():
            raise SystemExit(f"layout of {cell} failed (exit {result.returncode})")
        print(f"wrote {gds}")


def cmd_sim(args):
    from .sizing.decks import corner_drifts, corner_margins
    from .sizing.facts import locked_corners
    design = records.read(args.design)
    corners = locked_corners()
    if args.corner not in corners:
        raise ValueError(f"unknown corner {args.corner!r}, one of {', '.join(corners)}")
    corner = corners[args.corner]
    with tempfile.TemporaryDirectory(prefix="sentick-sim-") as work:
        drift = corner_drifts(design, Path(args.work or work) / "drifts", corner)
        margins = corner_margins(design, Path(args.work or work) / "margins", corner)
    print(f"held-code points, schematic netlists, corner {args.corner}")
    for name, value in drift["f_mhz"].items():
        print(f"f_{name}_mhz = {value:.6g}")
    for key in ("temperature", "supply"):
        low, high = drift[key]
        print(f"{key}_drift_pct = {100 * low:.4g} {100 * high:+.4g}")
    for name, value in margins.items():
        print(f"{name} = {value:.6g}")


def cmd_trim(args):
    from .sizing import trim
    from .sizing.budget import table
    from .sizing.facts import SWING_MARGIN, SWING_MIN_V, locked_corners
    design = records.read(args.design)
    corners = locked_corners()
    with tempfile.TemporaryDirectory(prefix="sentick-trim-") as work:
        work = Path(args.work or work)
        held, codes = trim.reach_codes()
        found = trim.sweep(design, work / "reach", corners, [tuple(held)] + codes, args.workers)
        print("spread and reach, schematic netlists")
        print(trim.reach_text(trim.spread_and_reach(found, design["spec"]["f0_hz"])))
        _, per_corner, lines = trim.codes_and_lines(design, found, work / "corners", corners,
                                                    design["trim"]["switches"]["r_ron_ohm"], args.workers,
                                                    SWING_MIN_V * SWING_MARGIN)
    print("codes from the search at 27 C and 1.2 V, then each corner at its own point")
    print(trim.corner_text(per_corner))
    print(table(lines))


def cmd_block(args):
    from . import blocksim
    from .sizing.facts import locked_corners
    design = records.read(args.design)
    if "cmp" not in design:
        raise ValueError(f"{args.design}: the record sizes no comparator, so there is no whole block to run")
    corners = locked_corners()
    if args.corner not in corners:
        raise ValueError(f"unknown corner {args.corner!r}, one of {', '.join(corners)}")
    with tempfile.TemporaryDirectory(prefix="sentick-block-") as work:
        results = blocksim.run_rows(design, corners[args.corner], args.work or work, args.workers)
    from .layout.fref2m_plan import fref2m_area_um2
    area = blocksim.area_row(fref2m_area_um2(design))
    print(f"whole block, schematic netlists, corner {args.corner}, each row at its worst point")
    print(blocksim.table(results + [area]))
    print("area from the layout plan, the bounding box that signoff measures on the drawn cell")
    print("not run here: the mismatch rows and the phase noise row")


def cmd_faults(args):
    from .sizing.figures import fault_table
    design = records.read(args.design)
    with tempfile.TemporaryDirectory(prefix="sentick-faults-") as work:
        table = fault_table(design, Path(args.work or work), workers=args.workers)
    print("half-width tail fault at a held code, schematic netlists")
    print(f"{'corner':14s}{'f healthy':>11s}{'f faulted':>11s}{'swing':>8s}{'faulted':>9s}{'loop gain':>11s}{'faulted':>9s}")
    for corner, row in table.items():
        healthy, faulted = row["healthy"], row["faulted"]

        def show(value, form):
            return format(value, form) if value is not None else "none"

        def frequency(found):
            # a core that has stopped still crosses zero on its noise, so its f is not shown
            if found["swing_v"] is not None and found["swing_v"] < STOPPED_SWING_V:
                return f"{'stopped':>11s}"
            return show(found["f_mhz"], "11.3f")

        print(f"{corner:14s}{frequency(healthy)}{frequency(faulted)}"
              f"{show(healthy['swing_v'], '8.3f')}{show(faulted['swing_v'], '9.3f')}"
              f"{show(healthy['loop_gain'], '11.2f')}{show(faulted['loop_gain'], '9.2f')}"
              + (f"  faulted: {faulted['error']}" if "error" in faulted else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sentick")
    sub = parser.add_subparsers(dest="command", required=True)

    size = sub.add_parser("size", help="size the block of a specification")
    size.add_argument("spec")
    size.add_argument("--out", default="designs/fref2m.json")
    size.add_argument("--work", help="keep the sizing runs in this folder")
    size.add_argument("--count", type=int, help="candidates of the search (default: the sizing code's own)")
    size.add_argument("--workers", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time")
    size.set_defaults(func=cmd_size)

    netlist = sub.add_parser("netlist", help="write the cell netlists of a design")
    netlist.add_argument("design")
    netlist.add_argument("--out", default="cells")
    netlist.add_argument("--writer", choices=("hdl21", "plain"), default="hdl21")
    netlist.set_defaults(func=cmd_netlist)

    bench = sub.add_parser("bench", help="write the benches of a design")
    bench.add_argument("design")
    bench.add_argument("--out", default="benches")
    bench.set_defaults(func=cmd_bench)

    trimming = sub.add_parser("trim", help="spread, reach and the trimmed codes of a design at every locked corner")
    trimming.add_argument("design")
    trimming.add_argument("--work", help="keep the runs in this folder")
    trimming.add_argument("--workers", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time")
    trimming.set_defaults(func=cmd_trim)

    layout = sub.add_parser("layout", help="draw the cell layouts of a design")
    layout.add_argument("design")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(func=cmd_layout)

    sim = sub.add_parser("sim", help="run the held-code points and the margins on the schematics at one corner")
    sim.add_argument("design")
    sim.add_argument("--corner", default="tt")
    sim.add_argument("--work", help="keep the run in this folder")
    sim.set_defaults(func=cmd_sim)

    whole = sub.add_parser("block", help="the whole block's clock, startup and supply rows on the schematics at one corner")
    whole.add_argument("design")
    whole.add_argument("--corner", default="tt")
    whole.add_argument("--work", help="keep the runs in this folder")
    whole.add_argument("--workers", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time")
    whole.set_defaults(func=cmd_block)

    faults = sub.add_parser("faults", help="the half-width tail fault at a held code at every locked corner")
    faults.add_argument("design")
    faults.add_argument("--work", help="keep the runs in this folder")
    faults.add_argument("--workers", type=int, default=os.cpu_count() or 2)
    faults.set_defaults(func=cmd_faults)

    args = parser.parse_args(argv)
    try:
        args.func(args)
    except (ValueError, FileNotFoundError, RuntimeError) as err:
        print(f"sentick: {err}", file=sys.stderr)
        return 1
    return 0
