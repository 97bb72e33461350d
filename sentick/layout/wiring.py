import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?", re.IGNORECASE)
SIZE_TOLERANCE = 1e-3  # relative, on W and L


class WiringError(ValueError):
    pass


@dataclass
class Mos:
    name: str
    model: str
    d: str
    g: str
    s: str
    w: float  # m, summed over instances on the same nets
    l: float

    @property
    def ends(self):
        return {self.d, self.s}


def number(word, line):
    found = NUMBER.fullmatch(word)
    if not found:
        raise WiringError(f"unparsed value {word!r} in: {line}")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def cards(text):
    """The netlist's lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def read(text):
    """MOS devices and capacitors (a, b, farads) of a flat extracted netlist. Instances of one model on the same
    nets and length are taken as one device of their summed width, as extraction may split a device."""
    devices, capacitors = {}, []
    for line in cards(text):
        words = line.split()
        head = words[0][0].lower()
        if head == "c":
            if len(words) != 4:
                raise WiringError(f"unparsed capacitor line: {line}")
            capacitors.append((words[1], words[2], number(words[3], line)))
        elif head == "x" and len(words) > 5 and words[5] in (NMOS, PMOS):
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise WiringError(f"MOS line without w and l: {line}")
            d, g, s = words[1:4]
            w, l = number(params["w"], line), number(params["l"], line)
            key = (words[5], g, tuple(sorted((d, s))), round(l * 1e9))
            if key in devices:
                devices[key].w += w
            else:
                devices[key] = Mos(words[0], words[5], d, g, s, w, l)
    return list(devices.values()), capacitors


def sized(device, model, w_um, l_um):
    return (device.model == model and abs(device.w / (w_um * 1e-6) - 1) < SIZE_TOLERANCE
            and abs(device.l / (l_um * 1e-6) - 1) < SIZE_TOLERANCE)


def drain_nets(devices, pair, load):
    """Nets (d1, d2) of the comparator's gates. d1 is the gate of the pair NMOS whose drain is the diode of a load
    PMOS, d2 the gate of the other pair NMOS on the same source. pair and load are (w_um, l_um)."""
    diodes = {device.g for device in devices if sized(device, PMOS, *load) and device.g in device.ends}
    pairs = [device for device in devices if sized(device, NMOS, *pair) and len({device.d, device.g, device.s}) == 3]
    first = [device for device in pairs if device.ends & diodes]
    if len(first) != 1:
        found = ", ".join(device.name for device in first) or "none"
        raise WiringError(f"{len(first)} pair NMOS {pair[0]:g}/{pair[1]:g} um on the diode of a PMOS "
                          f"{load[0]:g}/{load[1]:g} um, not one ({found})")
    mn1 = first[0]
    if len(mn1.ends - diodes) != 1:
        raise WiringError(f"{mn1.name} has both ends on a diode, so its source is unknown")
    (source,) = mn1.ends - diodes
    second = [device for device in pairs if device is not mn1 and source in device.ends and device.g != mn1.g]
    if len(second) != 1:
        found = ", ".join(device.name for device in second) or "none"
        raise WiringError(f"{len(second)} pair NMOS on the source {source} of {mn1.name}, not one ({found})")
    return mn1.g, second[0].g


LIMIT_FF = 1.0  # the drains' wiring must match within this


def totals(capacitors, d1, d2):
    """Total capacitance on d1 and on d2, and between them, in farads."""
    found = {"d1": 0.0, "d2": 0.0, "between": 0.0}
    for a, b, value in capacitors:
        ends = {a, b}
        if d1 in ends:
            found["d1"] += value
        if d2 in ends:
            found["d2"] += value
        if ends == {d1, d2}:
            found["between"] += value
    return found


def pair_sizes(design):
    """(w_um, l_um) of the pair device MN1 and of its load MP1 in the design record."""
    devices = design.get("cmp", {}).get("devices", {})
    missing = [name for name in ("MN1", "MP1") if name not in devices]
    if missing:
        raise WiringError(f"the design record has no cmp size for {', '.join(missing)}")
    return tuple((devices[name]["w_um"], devices[name]["l_um"]) for name in ("MN1", "MP1"))


def measure(text, pair, load):
    devices, capacitors = read(text)
    d1, d2 = drain_nets(devices, pair, load)
    return {"nets": (d1, d2), **totals(capacitors, d1, d2)}


def report(found):
    d1, d2 = found["nets"]
    return "\n".join([f"d1 = {found['d1'] * 1e15:.3f} fF ({d1})",
                      f"d2 = {found['d2'] * 1e15:.3f} fF ({d2})",
                      f"d2 - d1 = {(found['d2'] - found['d1']) * 1e15:+.3f} fF",
                      f"between = {found['between'] * 1e15:.3f} fF"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sentick.layout.wiring",
                                     description="capacitance on d1 and d2 in a flat extraction of fref2m")
    parser.add_argument("netlist", help="e.g. build/signoff/fref2m/cells/fref2m/flat.spice")
    parser.add_argument("--design", default="designs/fref2m.json", help="the record that sizes the pair and its load")
    parser.add_argument("--limit-ff", type=float, default=LIMIT_FF, help="largest difference of d1 and d2 that passes")
    args = parser.parse_args(argv)
    try:
        pair, load = pair_sizes(json.loads(Path(args.design).read_text()))
        found = measure(Path(args.netlist).read_text(), pair, load)
    except (OSError, ValueError) as err:
        print(f"wiring: {err}", file=sys.stderr)
        return 1
    print(report(found))
    difference = abs(found["d2"] - found["d1"]) * 1e15
    if not difference <= args.limit_ff:
        print(f"wiring: d1 and d2 differ by {difference:.3f} fF, more than {args.limit_ff:g} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
