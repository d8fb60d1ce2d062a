# ----------------------------------------------------------------------------
# write_driver.py    Bitline write driver with its data inverter
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params
from severn.schematic.devices import mos


def generate(name, cell: params.WriteDriver):
    module = h.Module(name=name)
    for port in cell.ports:
        module.add(h.Port(name=port))
    for node in ("DB", "NL", "NR"):
        module.add(h.Signal(name=node))
    net = module.get

    l = params.to_nm(cell.l, "l")
    series = mos(cell.n_device, params.to_nm(cell.series_w, "w"), l, 1)
    pull_down = mos(cell.n_device, params.to_nm(cell.inverter_pull_down_w, "w"), l, 1)
    pull_up = mos(cell.p_device, params.to_nm(cell.inverter_pull_up_w, "w"), l, 1)

    # WE sits next to the bitline, so that with WE low the bitline sees one
    # drain and no charge from the stack's inner node.
    for side, bitline, data, inner in (("L", "BL", "DB", "NL"), ("R", "BLB", "D", "NR")):
        module.add(series(d=net(bitline), g=net("WE"), s=net(inner), b=net("VSS")), name="MWE" + side)
        module.add(series(d=net(inner), g=net(data), s=net("VSS"), b=net("VSS")), name="MD" + side)

    # data inverter
    module.add(pull_down(d=net("DB"), g=net("D"), s=net("VSS"), b=net("VSS")), name="MINVN")
    module.add(pull_up(d=net("DB"), g=net("D"), s=net("VDD"), b=net("VDD")), name="MINVP")
    return module
