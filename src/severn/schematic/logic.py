# ----------------------------------------------------------------------------
# logic.py    Logic cells from the gate lists of severn.plan
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params
from severn.schematic.devices import mos


def generate(name, cell, gates):
    """A module with cell's ports and one kit device for each finger of the
    gates' devices; n devices at cell.n_l, p devices at cell.p_l."""
    module = h.Module(name=name)
    for port in cell.ports:
        module.add(h.Port(name=port))

    def net(node):
        if module.get(node) is None:
            module.add(h.Signal(name=node))
        return module.get(node)

    for gate in gates:
        for instance, polarity, drain, gate_net, source, w in gate.devices():
            device, l, body = ((cell.n_device, cell.n_l, "VSS") if polarity == "n"
                               else (cell.p_device, cell.p_l, "VDD"))
            size = mos(device, params.to_nm(w, "w"), params.to_nm(l, "l"), 1)
            module.add(size(d=net(drain), g=net(gate_net), s=net(source), b=net(body)), name="M" + instance)
    return module
