# ----------------------------------------------------------------------------
# precharge.py    Bitline precharge and equaliser
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params
from severn.schematic.devices import mos


def generate(name, cell: params.Precharge):
    module = h.Module(name=name)
    for port in cell.ports:
        module.add(h.Port(name=port))
    net = module.get

    w, l = params.to_nm(cell.w, "w"), params.to_nm(cell.l, "l")
    finger = mos(cell.device, w, l, 1)

    # Each pull-up finger is its own device. ngspice bins an nf = 2 device on
    # its total width unless wnflag is set, and then gives it a third less
    # current than the two fingers that the layout extracts to.
    for side, bitline in (("L", "BL"), ("R", "BLB")):
        for index in range(1, cell.fingers + 1):
            module.add(finger(d=net(bitline), g=net("PCHB"), s=net("VDD"), b=net("VDD")),
                       name=f"MPU{side}{index}")
    module.add(finger(d=net("BL"), g=net("PCHB"), s=net("BLB"), b=net("VDD")), name="MEQ")
    return module
