import re

PARAM = re.compile(r"(\w+)\s*=\s*'?([^'\s]+)'?")


def _join_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _number(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "k": 1e3,
             "g": 1e9, "t": 1e12}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-zµ]*)", value.lower())
    if not match:
        raise ValueError(f"not a number: {value!r}")
    suffix = match.group(2)
    # ngspice reads meg as mega, so it must be caught before the m of milli
    if suffix.startswith("meg"):
        return float(match.group(1)) * 1e6
    if suffix and suffix[0] not in scale:
        raise ValueError(f"unknown scale in {value!r}")
    return float(match.group(1)) * (scale[suffix[0]] if suffix else 1.0)


def read_subckt(text, name):
    """Devices of subcircuit name as {instance: (model, nets, params)}, params as numbers."""
    devices, ports, inside = {}, None, False
    for line in _join_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            inside, ports = True, tuple(words[2:])
        elif head == ".ends" and inside:
            return ports, devices
        elif inside:
            if not head.startswith("x"):
                raise ValueError(f"unexpected statement in {name}: {line}")
            plain = [w for w in words[1:] if "=" not in w]
            params = {k.lower(): _number(v) for k, v in PARAM.findall(line)}
            if words[0] in devices:
                raise ValueError(f"instance {words[0]} appears twice")
            devices[words[0]] = (plain[-1], tuple(plain[:-1]), params)
    raise ValueError(f"no complete subcircuit {name}")


def differences(text_a, text_b, name, rel=1e-9):
    """Each way in which two netlists of subcircuit name differ, device by device."""
    ports_a, devs_a = read_subckt(text_a, name)
    ports_b, devs_b = read_subckt(text_b, name)
    found = []
    if ports_a != ports_b:
        found.append(f"ports {ports_a} against {ports_b}")
    for inst in sorted(set(devs_a) | set(devs_b)):
        if inst not in devs_a or inst not in devs_b:
            found.append(f"{inst} only in one netlist")
            continue
        (model_a, nets_a, par_a), (model_b, nets_b, par_b) = devs_a[inst], devs_b[inst]
        if model_a != model_b:
            found.append(f"{inst}: model {model_a} against {model_b}")
        if nets_a != nets_b:
            found.append(f"{inst}: nets {nets_a} against {nets_b}")
        for key in sorted(set(par_a) | set(par_b)):
            a, b = par_a.get(key), par_b.get(key)
            if a is None or b is None or abs(a - b) > rel * max(abs(a), abs(b)):
                found.append(f"{inst}: {key} {a} against {b}")
    return found
