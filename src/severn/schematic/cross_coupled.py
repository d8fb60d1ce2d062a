# ----------------------------------------------------------------------------
# cross_coupled.py    Cross-coupled pair, common or separate sources
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params, plan
from severn.schematic.devices import mos


def generate(name, pair: params.CrossCoupledPair):
    rail = pair.rail
    module = h.Module(name=name)
    for port in pair.ports:
        module.add(h.Port(name=port))

    sources = ("SA", "SB") if pair.separate_sources else ("S", "S")
    device = mos(pair.device, pair.w_nm, pair.l_nm, pair.fingers)
    for side, drain, gate, source in (("A", "X", "Y", sources[0]), ("B", "Y", "X", sources[1])):
        module.add(device(d=module.get(drain), g=module.get(gate), s=module.get(source), b=module.get(rail)),
                   name="M" + side)

    # end dummies, gate on the rail and both strips on one net
    for net, count in sorted(plan.dummies(plan.cross_rows(pair), rail).items()):
        dummy = mos(pair.device, pair.w_nm, pair.l_nm, count)
        module.add(dummy(d=module.get(net), g=module.get(rail), s=module.get(net), b=module.get(rail)),
                   name="MDUM" + net)
    return module
