# ----------------------------------------------------------------------------
# guard_ring.py    Guard ring, a tap on one rail
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params


def generate(name, ring: params.GuardRing):
    module = h.Module(name=name)
    module.add(h.Port(name=ring.rail))
    return module
