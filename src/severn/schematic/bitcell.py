# ----------------------------------------------------------------------------
# bitcell.py    Own 6T bitcell
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params
from severn.schematic.devices import mos


def generate(name, cell: params.Bitcell):
    module = h.Module(name=name)
    for port in cell.ports:
        module.add(h.Port(name=port))
    for node in ("Q", "QB"):
        module.add(h.Signal(name=node))
    net = module.get

    w = {"down": params.to_nm(cell.pull_down_w, "w"), "access": params.to_nm(cell.access_w, "w"),
         "up": params.to_nm(cell.pull_up_w, "w")}
    l, access_l = params.to_nm(cell.l, "l"), params.to_nm(cell.access_l, "l")
    pull_down = mos(cell.n_device, w["down"], l, 1)
    access = mos(cell.n_device, w["access"], access_l, 1)
    pull_up = mos(cell.p_device, w["up"], l, 1)

    # left half stores Q, right half QB
    for side, node, other, bitline in (("L", "Q", "QB", "BL"), ("R", "QB", "Q", "BLB")):
        module.add(access(d=net(bitline), g=net("WL"), s=net(node), b=net("VSS")), name="MPG" + side)
        module.add(pull_down(d=net(node), g=net(other), s=net("VSS"), b=net("VSS")), name="MPD" + side)
        module.add(pull_up(d=net(node), g=net(other), s=net("VDD"), b=net("VDD")), name="MPU" + side)
    return module
