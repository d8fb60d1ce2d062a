# ----------------------------------------------------------------------------
# row_decoder.py    One row of the clocked NOR local row decoder
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params, plan
from severn.schematic.devices import mos


def generate(name, cell: params.RowDecoder):
    module = h.Module(name=name)
    for port in cell.ports:
        module.add(h.Port(name=port))
    for node in ("NOR", "NORB", "FOOT"):
        module.add(h.Signal(name=node))
    net = module.get

    devices = {"n": (cell.n_device, cell.n_l), "p": (cell.p_device, cell.p_l),
               "keeper": (cell.keeper_device, cell.keeper_l)}

    # NOR node: precharge on PCH, keeper on NORB, address pull-downs over a
    # foot on CLKF; NORB from the inverter, which the keeper and both word
    # lines' gates read; each word line driven from its side's enable line
    # through a pfet on NORB, held low by an nfet on NORB and released by an
    # nfet on WLENB. Every finger is a device of its own, as in the layout.
    for instance, kind, drain, gate, source, fingers in plan.decoder_devices(cell):
        device, l = devices[kind]
        body = "VSS" if kind == "n" else "VDD"
        size = mos(device, fingers.w, params.to_nm(l, "l"), 1)
        for each in plan.finger_names(instance, fingers.count):
            module.add(size(d=net(drain), g=net(gate), s=net(source), b=net(body)), name=each)
    return module
