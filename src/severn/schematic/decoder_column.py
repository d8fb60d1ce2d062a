# ----------------------------------------------------------------------------
# decoder_column.py    16 row decoders, the timing cell and the latches
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params
from severn.schematic import address_latch, decoder_timing, row_decoder


def generate(name, cell: params.DecoderColumn):
    module = h.Module(name=name)
    for port in cell.ports:
        module.add(h.Port(name=port))
    inner = ["CLKF", "PCH", "LEN", "WLEN_L", "WLENB_L", "WLEN_R", "WLENB_R"]
    # latched address: LAk follows Ak, LABk is its complement
    inner += [f"L{line}{bit}" for bit in range(params.ROW_BITS + 1) for line in ("A", "AB")]
    for node in inner:
        module.add(h.Signal(name=node))
    net = module.get

    latch = address_latch.generate("address_latch", cell.latch)
    for bit in range(params.ROW_BITS + 1):
        module.add(latch(D=net(f"A{bit}"), EN=net("LEN"), Q=net(f"LA{bit}"), QB=net(f"LAB{bit}"),
                         VDD=net("VDD"), VSS=net("VSS")), name=f"XLATCH{bit}")

    # A[4] = 0 selects the left side
    side = params.SIDE_BIT
    timing = decoder_timing.generate("decoder_timing", cell.timing)
    module.add(timing(CLK=net("CLK"), SEL_L=net(f"LAB{side}"), SEL_R=net(f"LA{side}"),
                      CLKF=net("CLKF"), PCH=net("PCH"), LEN=net("LEN"), WLEN_L=net("WLEN_L"),
                      WLENB_L=net("WLENB_L"),
                      WLEN_R=net("WLEN_R"), WLENB_R=net("WLENB_R"), VDD=net("VDD"), VSS=net("VSS")),
               name="XTIMING")

    row = row_decoder.generate("row_decoder", cell.row)
    for r in range(params.ROWS):
        literals = {f"X{bit}": net("L" + params.literal(r, bit)) for bit in range(params.ROW_BITS)}
        module.add(row(**literals, CLKF=net("CLKF"), PCH=net("PCH"), WLEN_L=net("WLEN_L"),
                       WLENB_L=net("WLENB_L"), WLEN_R=net("WLEN_R"), WLENB_R=net("WLENB_R"),
                       LWL_L=net(f"LWL_L{r}"), LWL_R=net(f"LWL_R{r}"),
                       VDD=net("VDD"), VSS=net("VSS")), name=f"XROW{r}")
    return module
