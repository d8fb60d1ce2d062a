# ----------------------------------------------------------------------------
# bitcell_array.py    Rows and columns of bitcells
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params
from severn.schematic import bitcell


def generate(name, array: params.BitcellArray):
    module = h.Module(name=name)
    for port in array.ports:
        module.add(h.Port(name=port))
    net = module.get

    cell = bitcell.generate("bitcell", array.cell)
    for row in range(array.rows):
        for column in range(array.columns):
            module.add(cell(BL=net(f"BL{column}"), BLB=net(f"BLB{column}"), WL=net(f"WL{row}"),
                            VDD=net("VDD"), VSS=net("VSS")), name=f"XR{row}C{column}")
    return module
