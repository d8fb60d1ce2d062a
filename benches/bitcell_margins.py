# ----------------------------------------------------------------------------
# bitcell_margins.py    Hold and read SNM and write trip bench
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

from severn.checks import bench, margins, snm

TEMPLATE   = Path(__file__).with_suffix(".sp")
STEP       = 1e-3            # V, forcing sweep
TRAN_STEP  = 0.5e-9          # s, largest time step
PRE_END    = 5e-9            # s, write of the starting 1
PRE_FALL   = 6e-9            # s
RAMP_START = 20e-9           # s
RAMP       = 4.8e-6          # s, bitline from VDD to 0
ANALYSES   = 6

NODES = {"BL": "bl", "BLB": "blb", "WL": "wl", "VDD": "vdd", "VSS": "0"}


class CannotRun(RuntimeError):
    pass


def fill(template, values):
    text = template
    for name, value in values.items():
        marker = f"@{name}@"
        if marker not in text:
            raise CannotRun(f"the deck template has no {marker}")
        text = text.replace(marker, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise CannotRun(f"the deck template still holds {' '.join(sorted(set(left)))}")
    return text


# ----------------------------------- deck -----------------------------------

def write_deck(cell, run, folder):
    ports, body = margins.subcircuit(run.netlist.read_text(), cell)
    storage = margins.storage_nets(ports, body)
    unknown = [p for p in ports if p.upper() not in NODES]
    if unknown or len(ports) != len(NODES):
        raise margins.NotABitcell(f"ports {' '.join(ports)} are not exactly {' '.join(NODES)}")

    probed_name = f"{cell}_probed"
    probed_path = folder / "probed.spice"
    probed_path.write_text(margins.probed(cell, ports, body, storage, probed_name))
    (folder / ".spiceinit").write_text(bench.SPICEINIT)

    deck = fill(TEMPLATE.read_text(), {
        "HEADER": run.header,
        "NETLIST": run.netlist,
        "PROBED": probed_path,
        "VDD": f"{run.vdd:g}",
        "STEP": f"{STEP:g}",
        "TRAN_STEP": f"{TRAN_STEP:g}",
        "PRE_END": f"{PRE_END:g}",
        "PRE_FALL": f"{PRE_FALL:g}",
        "RAMP_START": f"{RAMP_START:g}",
        "RAMP_END": f"{RAMP_START + RAMP:g}",
        "NODES": " ".join(NODES[p.upper()] for p in ports),
        "CELL": probed_name,
    })
    path = folder / "margins.sp"
    path.write_text(deck)
    return path, storage


def simulate(deck, folder):
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    if run.returncode != 0:
        raise margins.SimulationFailed(f"ngspice exited with {run.returncode}; see {folder / 'ngspice.log'}")
    margins.check_log(log, ANALYSES)


# --------------------------------- figures ----------------------------------

def butterfly(folder, mode, vdd):
    curves = []
    for forced, read in (("q", "qb"), ("qb", "q")):
        path = folder / f"{mode}_{forced}.txt"
        table = snm.read_table(path, ["v-sweep", "v(q)", "v(qb)"])
        sweep = table["v-sweep"]
        if abs(sweep[0]) > 1e-6 or abs(sweep[-1] - vdd) > 1e-6:
            raise snm.Garbled(f"{path} sweeps {sweep[0]:.4g} to {sweep[-1]:.4g} V, not 0 to {vdd:g} V")
        if abs(table[f"v({forced})"] - sweep).max() > 1e-3:
            raise snm.Garbled(f"{path}: {forced.upper()} did not follow the forcing source")
        curves.append((table["v(q)"], table["v(qb)"]))
    return curves


def trip(folder, side):
    path = folder / f"write_{side}.txt"
    table = snm.read_table(path, ["time", "v(bl)", "v(blb)", "v(q)", "v(qb)"])
    if table["time"][-1] < RAMP_START + RAMP - 1e-12:
        raise snm.Garbled(f"{path} stops at {table['time'][-1]:.4g} s")
    stored, other = ("v(q)", "v(qb)") if side == "bl" else ("v(qb)", "v(q)")
    return margins.write_trip(table["time"], table[f"v({side})"], table[stored], table[other], RAMP_START)


def main(argv):
    if len(argv) != 2:
        print("usage: bitcell_margins.py CELL", file=sys.stderr)
        return 2
    try:
        run = bench.environment()
        vdd, folder = run.vdd, run.folder
        deck, storage = write_deck(argv[1], run, folder)
        print(f"storage nets: BL to {storage['BL']}, BLB to {storage['BLB']}", file=sys.stderr)
        simulate(deck, folder)

        figures = {}
        for mode in ("hold", "read"):
            forward, backward = butterfly(folder, mode, vdd)
            figures[f"{mode}_snm_mv"] = min(snm.seevinck(forward, backward)) * 1e3
            figures[f"{mode}_snm_direct_mv"] = min(snm.direct(forward, backward)) * 1e3
        for side in ("bl", "blb"):
            figures[f"write_trip_{side}_mv"] = trip(folder, side) * 1e3
        figures["write_trip_mv"] = min(figures["write_trip_bl_mv"], figures["write_trip_blb_mv"])
    except (CannotRun, bench.Unset, margins.NotABitcell, margins.SimulationFailed, snm.Garbled,
            FileNotFoundError) as error:
        print(f"bitcell_margins: {error}", file=sys.stderr)
        return 1

    for name in ("hold_snm_mv", "read_snm_mv", "write_trip_mv", "write_trip_bl_mv",
                 "write_trip_blb_mv", "hold_snm_direct_mv", "read_snm_direct_mv"):
        print(f"{name} = {figures[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
