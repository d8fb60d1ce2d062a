# ----------------------------------------------------------------------------
# current_mirror.py    One-row 1:N current mirror
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params, plan
from severn.schematic.devices import mos


def generate(name, mirror: params.CurrentMirror):
    rail = mirror.rail
    module = h.Module(name=name)
    for port in mirror.ports:
        module.add(h.Port(name=port))

    w, l = mirror.w_nm, mirror.l_nm
    reference = mos(mirror.device, w, l, 2)
    output = mos(mirror.device, w, l, 2 * mirror.ratio)
    module.add(reference(d=module.get("REF"), g=module.get("REF"), s=module.get("S"), b=module.get(rail)),
               name="MREF")
    module.add(output(d=module.get("OUT"), g=module.get("REF"), s=module.get("S"), b=module.get(rail)),
               name="MOUT")

    # End dummies stay in as devices, gate on the rail and both strips on
    # one net, because LVS drops only those shorted on all three.
    row, _ = plan.mirror_row(mirror)
    for net, count in sorted(plan.dummies([row], rail).items()):
        dummy = mos(mirror.device, w, l, count)
        module.add(dummy(d=module.get(net), g=module.get(rail), s=module.get(net), b=module.get(rail)),
                   name="MDUM" + net)
    return module
