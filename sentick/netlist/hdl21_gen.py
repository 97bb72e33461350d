import io

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ

from ..cells import CMP_PORTS, FREF2M_PORTS, MVB_PORTS, PTAT_PORTS, cmp_devices, fref2m_instances, mvb_devices, ptat_devices

HEADER = "{cell}, written by sentick.netlist.hdl21_gen (Hdl21 with ihp-hdl21) from the design record"


def _mos(device):
    kind = h.MosType.NMOS if device.type == "nmos" else h.MosType.PMOS
    # ihp-hdl21 finds no device unless the family is given
    return h.Mos(tp=kind, family=h.MosFamily.CORE, w=device.w_um * µ, l=device.l_um * µ,
                 nf=device.ng)


def cell_module(name, ports, devices):
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Port(name=port))
    for device in devices:
        for net in device.nets:
            if net not in module.ports and net not in module.signals:
                module.add(h.Signal(name=net))
        nets = [getattr(module, n) for n in device.nets]
        if device.type == "cmim":
            cap = h.primitives.PhysicalCapacitor(model="cap_cmim", w=device.w_um * µ, l=device.l_um * µ)
            module.add(cap(p=nets[0], n=nets[1]), name=device.name)
        elif device.type == "rppd":
            res = h.ThreeTerminalResistor(model="rppd", w=device.w_um * µ, l=device.l_um * µ)
            module.add(res(p=nets[0], n=nets[1], b=nets[2]), name=device.name)
        else:
            d, g, s, b = nets
            module.add(_mos(device)(d=d, g=g, s=s, b=b), name=device.name)
    return module


def mvb_module(design):
    return cell_module("mvb", MVB_PORTS, mvb_devices(design))


def ptat_module(design):
    return cell_module("ptat", PTAT_PORTS, ptat_devices(design))


def cmp_module(design):
    return cell_module("cmp", CMP_PORTS, cmp_devices(design))


def fref2m_module(design):
    cells = {"mvb": mvb_module(design), "ptat": ptat_module(design), "cmp": cmp_module(design)}
    module = h.Module(name="fref2m")
    for port in FREF2M_PORTS:
        module.add(h.Port(name=port))
    for name, cell, nets in fref2m_instances():
        for net in nets:
            if net not in module.ports and net not in module.signals:
                module.add(h.Signal(name=net))
        child = cells[cell]
        connections = {port: getattr(module, net) for port, net in zip(child.ports, nets)}
        module.add(child(**connections), name=name)
    return module


def _netlist(module):
    ihp_hdl21.compile(module)
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return f"* {HEADER.format(cell=module.name)}\n" + text.getvalue()


def mvb_netlist(design):
    return _netlist(mvb_module(design))


def ptat_netlist(design):
    return _netlist(ptat_module(design))


def cmp_netlist(design):
    return _netlist(cmp_module(design))


def fref2m_netlist(design):
    """The top level alone: its cells' subcircuits are in their own files, so Hdl21's copies of them are left out."""
    text = _netlist(fref2m_module(design))
    kept, inside = [], None
    for line in text.splitlines(keepends=True):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = words[1] if len(words) > 1 else "?"
        if inside in (None, "fref2m"):
            kept.append(line)
        if words[:1] and words[0].lower() == ".ends":
            inside = None
    return "".join(kept)
