import argparse
import os
import sys
from pathlib import Path

from . import spice

# START-UP DEVICES
# Found by their nets, which the extracted netlist keeps, because extraction renumbers the devices and may swap
# drain and source. Each role is the sum of its instances, since a device may be drawn as several.
ROLES = {
    "MS2": ("sg13_lv_pmos", "pbias", ("xs", "vdd")),
    "MS3": ("sg13_lv_pmos", "xs", ("nbias", "su")),
    "MS4": ("sg13_lv_pmos", "xs", ("vcas", "su")),
    "MU": ("sg13_lv_pmos", "enb", ("su", "vdd")),
}
REFERENCE = ("M10", ("sg13_lv_nmos", "nbias", ("nbias", "vss")))
SHARE_MAX_PCT = 1.0
INSTANCE = "xbias"
PROBES = "* START-UP PROBES"


class ReleaseError(RuntimeError):
    pass


def subckt_devices(netlist, cell="ptat"):
    """(name, model, (d, g, s, b)) of every MOS instance of the cell's subcircuit, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    devices = []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("x"):
            models = [k for k, word in enumerate(words) if word.lower() in ("sg13_lv_nmos", "sg13_lv_pmos")]
            if models:
                if models[0] != 5:
                    raise ReleaseError(f"MOS instance with {models[0] - 1} nets: {line[:80]}")
                devices.append((words[0], words[5].lower(), tuple(w.lower() for w in words[1:5])))
    if not found:
        raise ReleaseError(f"no subcircuit {cell} in the netlist")
    return devices


def matches(device, role):
    _, model, (d, g, s, _) = device
    kind, gate, ends = role
    return model == kind and g == gate and sorted((d, s)) == sorted(ends)


def find_roles(devices):
    """Instance names of each start-up role and of the diode M10. A role that no instance fills fails."""
    found = {}
    for name, role in (*ROLES.items(), REFERENCE):
        found[name] = [device[0] for device in devices if matches(device, role)]
        if not found[name]:
            raise ReleaseError(f"no instance of {name} (gate {role[1]}, drain and source on {' and '.join(role[2])})")
    return found


def probe(instance, model):
    return f"@n.{INSTANCE}.{instance.lower()}.n{model}[ids]"


def probe_lines(found, devices, point):
    models = {name: model for name, model, _ in devices}
    text = ""
    for role, names in found.items():
        terms = " + ".join(f"abs({probe(n, models[n])})" for n in names)
        text += f"let i_{role.lower()}_{point} = {terms}\nprint i_{role.lower()}_{point}\n"
    return text


def share_pct(currents):
    """Largest start-up current as a share of the current of M10, and the device that carries it."""
    reference = currents.get("m10")
    if reference is None or not reference > 0:
        raise ReleaseError(f"M10 carries no current ({reference!r}): the bias has not started")
    worst = max(ROLES, key=lambda role: currents[role.lower()])
    return 100.0 * currents[worst.lower()] / reference, worst


def deck_with_probes(bench, netlist, header=""):
    """The release bench with the probes of the netlist's start-up devices at each of its PROBES lines, and the
    header and the netlist in front of it. Returns the deck, the roles found and the number of points."""
    devices = subckt_devices(netlist)
    found = find_roles(devices)
    lines = bench.splitlines()
    points = [k for k, line in enumerate(lines) if line.strip() == PROBES]
    if not points:
        raise ReleaseError(f"the release bench has no line {PROBES!r}")
    for point, k in enumerate(points):
        lines[k] = probe_lines(found, devices, point).rstrip("\n")
    return f"{lines[0]}\n{header}{netlist}\n" + "\n".join(lines[1:]) + "\n", found, len(points)


def measure(bench, netlist, folder, header=""):
    """The largest share over the bench's points, with the share and the currents of each point."""
    deck, found, count = deck_with_probes(bench, netlist, header)
    names = [f"i_{role.lower()}_{point}" for point in range(count) for role in found]
    values = spice.values(spice.run(deck, folder), names)
    points = []
    for point in range(count):
        currents = {role.lower(): values[f"i_{role.lower()}_{point}"] for role in found}
        share, worst = share_pct(currents)
        points.append({"share_pct": share, "worst": worst, "currents": currents})
    top = max(points, key=lambda p: p["share_pct"])
    return {"share_pct": top["share_pct"], "worst": top["worst"], "points": points}


# SIGNOFF COMMAND
# signoff runs this once for each corner and point, with its header and the cell netlists in files.
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sentick.release")
    parser.add_argument("bench", help="the release deck, benches/release.sp")
    args = parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = os.environ["SIGNOFF_DIR"]
        result = measure(Path(args.bench).read_text(), netlist, folder, header)
    except KeyError as err:
        print(f"release: {err.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, ReleaseError, spice.SpiceError) as err:
        print(f"release: {err}", file=sys.stderr)
        return 1
    for point, found in enumerate(result["points"]):
        for role, current in found["currents"].items():
            print(f"i_{role}_{point}_na = {current * 1e9:.6g}")
    print(f"startup_share_pct = {result['share_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
