"""Collects the printed figures of a finished `signoff run signoff/fref2m.toml` into the text files of doc/runs."""
import argparse
import re
import statistics
import sys
from pathlib import Path

VALUE = re.compile(r"^(?:[a-z]+[0-9]*\.)?([a-z][a-z0-9_]*) += +([-+0-9.eE]+)\s*$")
HERE = Path(__file__).resolve().parent


def printed(log):
    """Every name = value line of an ngspice log, in order, as (name, value)."""
    found = [(m.group(1), float(m.group(2))) for m in map(VALUE.match, log.read_text().splitlines()) if m]
    if not found:
        raise ValueError(f"{log}: no printed figure")
    return found


def last(found, name):
    values = [v for n, v in found if n == name]
    if not values:
        raise ValueError(f"no figure {name}")
    return values[-1]


def every(found, name):
    return [v for n, v in found if n == name]


def runs(spec, bench):
    folders = sorted(p for p in (spec / bench).iterdir() if (p / "run.log").is_file())
    if not folders:
        raise ValueError(f"{spec / bench}: no run")
    return folders


def clock_lines(spec):
    lines = []
    corners = sorted({p.name.split("_cload")[0] for p in runs(spec, "clock") if "_sample_" not in p.name})
    for corner in corners:
        rows = [printed(p / "run.log") for p in runs(spec, "clock")
                if p.name.startswith(corner + "_cload") and "_sample_" not in p.name]
        codes = sorted({(int(last(r, "c_code_found")), int(last(r, "r_code_found"))) for r in rows})
        parts = [f"{corner}: codes " + ", ".join(f"C {c} R {r}" for c, r in codes)]
        for name in ("error_pct", "idd_ua", "duty_pct"):
            values = [last(r, name) for r in rows]
            parts.append(f"{name} {min(values):+.2f} to {max(values):+.2f}")
        lines.append(", ".join(parts) + f" ({len(rows)} points)")
    return lines


def mismatch_lines(spec):
    """Mean and sample sigma of each figure over the mismatch samples of one point of the clock bench."""
    groups = {}
    for p in runs(spec, "clock"):
        if "_sample_" in p.name:
            groups.setdefault(p.name.rsplit("_sample_", 1)[0], []).append(printed(p / "run.log"))
    if not groups:
        raise ValueError(f"{spec / 'clock'}: no mismatch sample")
    lines = []
    for point, rows in sorted(groups.items()):
        if len(rows) < 2:
            raise ValueError(f"{point}: one mismatch sample")
        parts = []
        for name in ("error_pct", "idd_ua", "duty_pct"):
            values = [last(r, name) for r in rows]
            parts.append(f"{name} mean {statistics.mean(values):+.3f} sigma {statistics.stdev(values):.3f}")
        lines.append(f"{point}: {len(rows)} samples, " + ", ".join(parts))
    return lines


def figure_text(found):
    """name=value for a figure printed once and name=least..greatest for one printed more often, in print order."""
    values = {}
    for name, value in found:
        values.setdefault(name, []).append(value)
    return ", ".join(f"{name}={v[0]:.5g}" if len(v) == 1 else f"{name}={min(v):.5g}..{max(v):.5g}"
                     for name, v in values.items())


def held_lines(spec):
    return [f"held {p.name}: {figure_text(printed(p / 'run.log'))}" for p in runs(spec, "held")]


def core_lines(spec):
    return [f"core {p.name}: {figure_text(printed(p / 'run.log'))}" for p in runs(spec, "core")]


def bias_lines(spec):
    lines = []
    for p in runs(spec, "bias"):
        found = printed(p / "run.log")
        starts = " ".join(f"{v:.3f}" for v in every(found, "t_en_us"))
        restarts = " ".join(f"{v:+.4f}" for v in every(found, "restart_pct"))
        lines.append(f"bias {p.name}: t_en_us {starts}, restart_pct {restarts}, t_ramp_us {last(found, 't_ramp_us'):.3f}")
    return lines


def release_lines(spec):
    """The largest start-up current of each point as a share of M10, from the currents that ngspice printed."""
    lines = []
    for p in runs(spec, "release"):
        found = dict(printed(p / "run.log"))
        points = sorted({int(n.rsplit("_", 1)[1]) for n in found if n.startswith("i_m10_")})
        if not points:
            raise ValueError(f"{p}: no current of M10")
        parts = []
        for point in points:
            m10 = found[f"i_m10_{point}"]
            roles = {n[2:].rsplit("_", 1)[0]: v for n, v in found.items()
                     if n.startswith("i_") and n.endswith(f"_{point}") and not n.startswith("i_m10_")}
            worst = max(roles, key=roles.get)
            parts.append(f"point {point}: M10 {m10 * 1e9:.2f} nA, {worst} {roles[worst] * 1e9:.3f} nA, "
                         f"{100 * roles[worst] / m10:.4f} %")
        lines.append(f"release {p.name}: " + "; ".join(parts))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/runs/collect.py")
    parser.add_argument("commit", help="the commit that the signoff run was made at")
    parser.add_argument("--spec", default="build/signoff/fref2m/spec", help="the spec folder of the signoff run")
    args = parser.parse_args(argv)
    spec = Path(args.spec)
    head = f"# collected by doc/runs/collect.py from {spec}/*/run.log of signoff run signoff/fref2m.toml at {args.commit}"
    try:
        files = {"clock_corners.txt": clock_lines(spec), "clock_mismatch.txt": mismatch_lines(spec),
                 "held_code.txt": held_lines(spec), "core_corners.txt": core_lines(spec),
                 "bias_start.txt": bias_lines(spec), "release.txt": release_lines(spec)}
        table = (spec / "table.md").read_text()
    except (OSError, ValueError) as err:
        print(f"collect: {err}", file=sys.stderr)
        return 1
    for name, lines in files.items():
        (HERE / name).write_text("\n".join([head, *lines]) + "\n")
    (HERE / "signoff_block.md").write_text(f"# spec/table.md of signoff run signoff/fref2m.toml at {args.commit}\n"
                                           + table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
