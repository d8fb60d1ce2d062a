# ----------------------------------------------------------------------------
# matched_pair.py    Matched pair with a shared source
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params, plan
from severn.schematic.devices import mos


def generate(name, pair: params.MatchedPair):
    rail = pair.rail
    module = h.Module(name=name)
    for port in ("DA", "DB", "GA", "GB", "S", rail):
        module.add(h.Port(name=port))

    device = mos(pair.device, pair.w_nm, pair.l_nm, pair.fingers)
    for side in ("A", "B"):
        module.add(device(d=module.get("D" + side), g=module.get("G" + side),
                          s=module.get("S"), b=module.get(rail)), name="M" + side)

    # End dummies are kept as devices, gate on the rail and both strips on
    # the shared net; LVS then holds each one to the layout.
    for net, count in sorted(plan.dummies(plan.pair_rows(pair), rail).items()):
        dummy = mos(pair.device, pair.w_nm, pair.l_nm, count)
        module.add(dummy(d=module.get(net), g=module.get(rail), s=module.get(net), b=module.get(rail)),
                   name="MDUM" + net)
    return module
