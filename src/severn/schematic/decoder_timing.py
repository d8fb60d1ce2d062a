# ----------------------------------------------------------------------------
# decoder_timing.py    CLKF, CLKD, WLEN, PCH and the side enables
# ----------------------------------------------------------------------------

from severn import params, plan
from severn.schematic import logic


def generate(name, cell: params.DecoderTiming):
    return logic.generate(name, cell, plan.timing_gates(cell))
