# ----------------------------------------------------------------------------
# row_decoder.py    One row of the clocked NOR local row decoder
# ----------------------------------------------------------------------------

import hdl21 as h

from severn import params
from severn.schematic.devices import mos


def generate(name, cell: params.RowDecoder):
    module = h.Module(name=name)
    for port in cell.ports:
        module.add(h.Port(name=port))
    for node in ("NOR", "NORB", "FOOT"):
        module.add(h.Signal(name=node))
    net = module.get

    devices = {"n": (cell.n_device, cell.n_l), "p": (cell.p_device, cell.p_l),
               "keeper": (cell.keeper_device, cell.keeper_l)}

    def add(kind, w, d, g, s, instance):
        device, l = devices[kind]
        body = "VSS" if kind == "n" else "VDD"
        size = mos(device, params.to_nm(w, "w"), params.to_nm(l, "l"), 1)
        module.add(size(d=net(d), g=net(g), s=net(s), b=net(body)), name=instance)

    # NOR node: precharge on PCH, keeper on NORB, address pull-downs over a foot on CLKF
    add("p", cell.precharge_w, "NOR", "PCH", "VDD", "MPRE")
    add("keeper", cell.keeper_w, "NOR", "NORB", "VDD", "MKEEP")
    for bit in range(params.ROW_BITS):
        add("n", cell.address_w, "NOR", f"X{bit}", "FOOT", f"MA{bit}")
    add("n", cell.foot_w, "FOOT", "CLKF", "VSS", "MFOOT")

    # NORB, which the keeper and both word-line gates read
    add("n", cell.inverter_n_w, "NORB", "NOR", "VSS", "MINVN")
    add("p", cell.inverter_p_w, "NORB", "NOR", "VDD", "MINVP")

    # word lines: the enable line drives the selected one through a pfet on NORB
    for side in ("L", "R"):
        wordline = f"LWL_{side}"
        add("p", cell.driver_p_w, wordline, "NORB", f"WLEN_{side}", f"MDP{side}")
        add("n", cell.driver_n_w, wordline, "NORB", "VSS", f"MDN{side}")
        add("n", cell.release_n_w, wordline, f"WLENB_{side}", "VSS", f"MRN{side}")
    return module
