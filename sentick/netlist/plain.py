from ..cells import CMP_PORTS, FREF2M_PORTS, MVB_PORTS, PTAT_PORTS, cmp_devices, fref2m_instances, mvb_devices, ptat_devices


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


def cmp_netlist(design, header=("cmp, written by sentick.netlist.plain from the design record",)):
    return subckt("cmp", CMP_PORTS, cmp_devices(design), header)


def fref2m_netlist(design=None, header=("fref2m, written by sentick.netlist.plain",)):
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt fref2m {' '.join(FREF2M_PORTS)}")
    lines += [f"x{name} {' '.join(nets)} {cell}" for name, cell, nets in fref2m_instances()]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
