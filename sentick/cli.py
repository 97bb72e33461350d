import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from . import design as records
from .benches import core_bench

ROOT = Path(__file__).resolve().parent.parent


def cmd_size(args):
    from .sizing import mvb
    spec = records.read_spec(args.spec)
    with tempfile.TemporaryDirectory(prefix="sentick-size-") as work:
        design = mvb.size(spec, args.work or work)
    design = {"note": records.NOTE.format(spec=args.spec), **design}
    records.write(design, args.out)
    print(f"wrote {args.out}")


def netlist_text(design, writer):
    if writer == "hdl21":
        from .netlist.hdl21_gen import mvb_netlist
    else:
        from .netlist.plain import mvb_netlist
    return mvb_netlist(design)


def cmd_netlist(args):
    design = records.read(args.design)
    texts = {"mvb": netlist_text(design, args.writer)}
    if "ptat" in design:
        if args.writer == "hdl21":
            from .netlist.hdl21_gen import ptat_netlist
        else:
            from .netlist.plain import ptat_netlist
        texts["ptat"] = ptat_netlist(design)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (out / f"{cell}.spice").write_text(text)
        print(f"wrote {out / cell}.spice ({args.writer})")


def cmd_bench(args):
    design = records.read(args.design)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "core.sp").write_text(core_bench(design, source=args.design))
    print(f"wrote {out / 'core.sp'}")


def cmd_layout(args):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not pdk.is_dir():
        raise SystemExit(f"kit KLayout folder not found: {pdk}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(pdk))
    script = ROOT / "sentick" / "layout" / "mvb.py"
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"design={args.design}",
               "-rd", f"out={out / 'mvb.gds'}"]
    result = subprocess.run(command, env=env)
    if result.returncode != 0 or not (out / "mvb.gds").is_file():
        raise SystemExit(f"layout of mvb failed (exit {result.returncode})")
    print(f"wrote {out / 'mvb.gds'}")


def locked_corners(path=ROOT / "signoff" / "fref2m.limits.toml"):
    import tomllib
    with open(path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {c["name"]: c for c in corners}


def cmd_sim(args):
    from .sizing.mvb import simulate_core
    design = records.read(args.design)
    corners = locked_corners()
    if args.corner not in corners:
        raise ValueError(f"unknown corner {args.corner!r}, one of {', '.join(corners)}")
    corner = corners[args.corner]
    temp = corner["temp"] if args.temp is None else args.temp
    vdd = corner["vdd"] if args.vdd is None else args.vdd
    with tempfile.TemporaryDirectory(prefix="sentick-sim-") as work:
        figures = simulate_core(design, Path(args.work or work), process=corner["process"], vdd=vdd,
                                temp=temp, res=corner.get("res", "typ"), cap=corner.get("cap", "typ"))
    print(f"core bench, schematic netlist, corner {args.corner}, {temp} C, {vdd} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sentick")
    sub = parser.add_subparsers(dest="command", required=True)

    size = sub.add_parser("size", help="size the block of a specification")
    size.add_argument("spec")
    size.add_argument("--out", default="designs/fref2m.json")
    size.add_argument("--work", help="keep the sizing runs in this folder")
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

    layout = sub.add_parser("layout", help="draw the cell layouts of a design")
    layout.add_argument("design")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(func=cmd_layout)

    sim = sub.add_parser("sim", help="run the core bench on the schematic netlist at one corner")
    sim.add_argument("design")
    sim.add_argument("--corner", default="tt")
    sim.add_argument("--temp", type=float)
    sim.add_argument("--vdd", type=float)
    sim.add_argument("--work", help="keep the run in this folder")
    sim.set_defaults(func=cmd_sim)

    args = parser.parse_args(argv)
    try:
        args.func(args)
    except (ValueError, FileNotFoundError, RuntimeError) as err:
        print(f"sentick: {err}", file=sys.stderr)
        return 1
    return 0
