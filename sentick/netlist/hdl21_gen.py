import io

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ

from ..cells import MVB_PORTS, PTAT_PORTS, mvb_devices, ptat_devices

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


def _netlist(module):
    ihp_hdl21.compile(module)
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return f"* {HEADER.format(cell=module.name)}\n" + text.getvalue()


def mvb_netlist(design):
    return _netlist(mvb_module(design))


def ptat_netlist(design):
    return _netlist(ptat_module(design))
