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


def pair_devices(devices, pair, load):
    """The pair NMOS (MN1, MN2) and their common source. MN1 is the pair NMOS whose drain is the diode of a load
    PMOS, MN2 the other pair NMOS on the same source. pair and load are (w_um, l_um)."""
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
    return mn1, second[0], source


def drain_nets(devices, pair, load):
    """Nets (d1, d2) of the comparator's gates, those of MN1 and MN2."""
    mn1, mn2, _ = pair_devices(devices, pair, load)
    return mn1.g, mn2.g


def pmos_drain(devices, size, vdd, gate=None):
    """The drain of the one PMOS of size (w_um, l_um) with its source on vdd, and its gate on gate if given."""
    found = [device for device in devices if sized(device, PMOS, *size) and vdd in device.ends
             and len(device.ends) == 2 and gate in (None, device.g)]
    if len(found) != 1:
        names = ", ".join(device.name for device in found) or "none"
        gated = f" with its gate on {gate}" if gate else ""
        raise WiringError(f"{len(found)} PMOS {size[0]:g}/{size[1]:g} um on {vdd}{gated}, not one ({names})")
    (drain,) = found[0].ends - {vdd}
    return drain


def output_nets(devices, pair, load, stage, driver):
    """Nets (o2, clk). o2 is the drain of the PMOS of size stage (MP3) whose gate is the mirror output o1, which is
    MN2's drain. clk is the drain of the PMOS of size driver (MB3P). The supply is the source of the diode load."""
    mn1, mn2, source = pair_devices(devices, pair, load)
    diode = next(device for device in devices if sized(device, PMOS, *load) and device.g in device.ends
                 and device.g in mn1.ends)
    if len(diode.ends) != 2:
        raise WiringError(f"{diode.name} has both ends on its gate, so the supply is unknown")
    (vdd,) = diode.ends - {diode.g}
    (o1,) = mn2.ends - {source}
    return pmos_drain(devices, stage, vdd, o1), pmos_drain(devices, driver, vdd)


LIMIT_FF = 1.0  # the drains' wiring must match within this
COUPLE_LIMIT_FF = 0.5  # clk to o2, well below the 1.8 fF to 2.1 fF at which the cmp alone puts double edges on out


def between(capacitors, a, b):
    return sum(value for x, y, value in capacitors if {x, y} == {a, b})


def on(capacitors, net):
    return sum(value for x, y, value in capacitors if net in (x, y))


def totals(capacitors, d1, d2):
    """Total capacitance on d1 and on d2, and between them, in farads."""
    return {"d1": on(capacitors, d1), "d2": on(capacitors, d2), "between": between(capacitors, d1, d2)}


SIZED = ("MN1", "MP1", "MP3", "MB3P")  # pair, load, stage, driver


def record_sizes(design):
    """(w_um, l_um) of MN1, MP1, MP3 and MB3P in the design record."""
    devices = design.get("cmp", {}).get("devices", {})
    missing = [name for name in SIZED if name not in devices]
    if missing:
        raise WiringError(f"the design record has no cmp size for {', '.join(missing)}")
    return tuple((devices[name]["w_um"], devices[name]["l_um"]) for name in SIZED)


def measure(text, pair, load):
    devices, capacitors = read(text)
    d1, d2 = drain_nets(devices, pair, load)
    return {"nets": (d1, d2), **totals(capacitors, d1, d2)}


def measure_outputs(text, pair, load, stage, driver):
    """Capacitance on o2, on clk and between them, in farads."""
    devices, capacitors = read(text)
    o2, clk = output_nets(devices, pair, load, stage, driver)
    return {"nets": (o2, clk), "o2": on(capacitors, o2), "clk": on(capacitors, clk),
            "between": between(capacitors, o2, clk)}


def report(found):
    d1, d2 = found["nets"]
    return "\n".join([f"d1 = {found['d1'] * 1e15:.3f} fF ({d1})",
                      f"d2 = {found['d2'] * 1e15:.3f} fF ({d2})",
                      f"d2 - d1 = {(found['d2'] - found['d1']) * 1e15:+.3f} fF",
                      f"between = {found['between'] * 1e15:.3f} fF"])


def report_outputs(found):
    o2, clk = found["nets"]
    return "\n".join([f"o2 = {found['o2'] * 1e15:.3f} fF ({o2})",
                      f"clk = {found['clk'] * 1e15:.3f} fF ({clk})",
                      f"clk to o2 = {found['between'] * 1e15:.3f} fF"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sentick.layout.wiring",
                                     description="capacitance on d1 and d2, and from clk to o2, in a flat extraction "
                                                 "of fref2m")
    parser.add_argument("netlist", help="e.g. build/signoff/fref2m/cells/fref2m/flat.spice")
    parser.add_argument("--design", default="designs/fref2m.json", help="the record that sizes the comparator")
    parser.add_argument("--limit-ff", type=float, default=LIMIT_FF, help="largest difference of d1 and d2 that passes")
    parser.add_argument("--couple-limit-ff", type=float, default=COUPLE_LIMIT_FF,
                        help="largest capacitance from clk to o2 that passes")
    args = parser.parse_args(argv)
    try:
        pair, load, stage, driver = record_sizes(json.loads(Path(args.design).read_text()))
        text = Path(args.netlist).read_text()
        drains = measure(text, pair, load)
        outputs = measure_outputs(text, pair, load, stage, driver)
    except (OSError, ValueError) as err:
        print(f"wiring: {err}", file=sys.stderr)
        return 1
    print(report(drains))
    print(report_outputs(outputs))
    code = 0
    difference = abs(drains["d2"] - drains["d1"]) * 1e15
    if not difference <= args.limit_ff:
        print(f"wiring: d1 and d2 differ by {difference:.3f} fF, more than {args.limit_ff:g} fF", file=sys.stderr)
        code = 1
    coupling = outputs["between"] * 1e15
    if not coupling <= args.couple_limit_ff:
        print(f"wiring: clk couples {coupling:.3f} fF into o2, more than {args.couple_limit_ff:g} fF", file=sys.stderr)
        code = 1
    return code


if __name__ == "__main__":
    sys.exit(main())
