# ----------------------------------------------------------------------------
# decoder_timing.py    CLKF, CLKD, WLEN, PCH and the side enables
# ----------------------------------------------------------------------------

from severn import params, plan
from severn.layout import logic


def build(name, cell: params.DecoderTiming, kit="sky130A"):
    return logic.build(name, cell, plan.timing_gates(cell), kit)
