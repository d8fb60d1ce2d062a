# ----------------------------------------------------------------------------
# bench.py    What signoff hands a command bench
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

# ngspice reads .spiceinit from the folder that it runs in, which holds none
# of signoff's, so each run folder gets one for the kit's models and one thread.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class Unset(RuntimeError):
    pass


@dataclass(frozen=True)
class Environment:
    folder: Path
    netlist: Path
    header: Path
    vdd: float
    cap: str


def environment():
    """The run folder, netlist, header, VDD and cap setting of a run."""
    found = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise Unset(f"{name} is not set; the bench runs under signoff")
        found[name] = os.environ[name]
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        if not Path(found[name]).is_file():
            raise Unset(f"{name} names no file: {found[name]}")
    try:
        vdd = float(found["SIGNOFF_VDD"])
    except ValueError:
        raise Unset(f"SIGNOFF_VDD = {found['SIGNOFF_VDD']!r} is not a number") from None
    if vdd <= 0:
        raise Unset(f"SIGNOFF_VDD = {vdd} V")
    return Environment(Path(found["SIGNOFF_DIR"]), Path(found["SIGNOFF_NETLIST"]),
                       Path(found["SIGNOFF_HEADER"]), vdd, os.environ.get("SIGNOFF_CAP") or "typ")
