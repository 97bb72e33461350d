from ..cells import MVB_PORTS, PTAT_PORTS, mvb_devices, ptat_devices


def _um(value):
    return f"{value:g}u"


def device_line(device):
    if device.type in ("cmim", "rppd"):
        params = f"w='{_um(device.w_um)}' l='{_um(device.l_um)}' m='1'"
    else:
        params = f"w='{_um(device.w_um)}' l='{_um(device.l_um)}' ng='{device.ng}' m='1'"
    return f"x{device.name} {' '.join(device.nets)} {device.model} {params}"


def subckt(name, ports, devices, header):
    lines = [f"* {line}" if line else "*" for line in header]
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines += [device_line(d) for d in devices]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def mvb_netlist(design, header=("mvb, written by sentick.netlist.plain from the design record",)):
    return subckt("mvb", MVB_PORTS, mvb_devices(design), header)


def ptat_netlist(design, header=("ptat, written by sentick.netlist.plain from the design record",)):
    return subckt("ptat", PTAT_PORTS, ptat_devices(design), header)
