# ----------------------------------------------------------------------------
# devices.py    Kit devices from sky130-hdl21
# ----------------------------------------------------------------------------

import sky130_hdl21 as sky130

PRIMITIVES = {
    "nfet_01v8":     sky130.primitives.NMOS_1p8V_STD,
    "nfet_01v8_lvt": sky130.primitives.NMOS_1p8V_LOW,
    "pfet_01v8":     sky130.primitives.PMOS_1p8V_STD,
    "pfet_01v8_lvt": sky130.primitives.PMOS_1p8V_LOW,
}


def mos(device, w_nm, l_nm, fingers):
    """One kit transistor; w is the total of its fingers."""
    if device not in PRIMITIVES:
        raise ValueError(f"no sky130-hdl21 primitive for {device!r}")
    size = sky130.Sky130MosParams(w=w_nm * fingers / 1000, l=l_nm / 1000, nf=fingers)
    return PRIMITIVES[device](size)
