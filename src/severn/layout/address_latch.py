# ----------------------------------------------------------------------------
# address_latch.py    Address latch, transparent while CK is low
# ----------------------------------------------------------------------------

from severn import params, plan
from severn.layout import logic


def build(name, cell: params.AddressLatch, kit="sky130A"):
    return logic.build(name, cell, plan.latch_gates(cell), kit)
