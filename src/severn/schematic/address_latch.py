# ----------------------------------------------------------------------------
# address_latch.py    Address latch, transparent while CK is low
# ----------------------------------------------------------------------------

from severn import params, plan
from severn.schematic import logic


def generate(name, cell: params.AddressLatch):
    return logic.generate(name, cell, plan.latch_gates(cell))
