# Severn Sense

Severn Sense is a Python library of SKY130 layout primitives and the memory
blocks built from them, centred on a low-offset double-tail latch sense
amplifier at 1.2 V and a 16x16 SRAM tile with a divided word line. Every cell
is generated twice from one set of parameters in `src/severn/params.py`: as a
netlist by an Hdl21 generator (`src/severn/schematic/`) and as a layout by a
klayout.db generator (`src/severn/layout/`).

## 1. Set-up

Two commands are used:

    make          # venvs, netlists, layouts, then signoff run signoff/sram16.toml
    make test     # pytest, then the same sign-off run

`make` builds the venvs `.venv` (klayout, numpy, matplotlib, pytest) and
`.venv-hdl21` (hdl21 and sky130-hdl21, which pin an older pydantic), writes
`build/spice/CELL.spice` and `build/gds/CELL.gds` for every cell, and signs
them off. `.ci/run` runs `make test` on a clean checkout and prints the open
items. `make pictures` renders every signed-off cell to `doc/pictures/` with
KLayout, for the primitive catalogue. `make crossings` runs the bitcell
margins and write benches at the corner crossings that CI does not
reach and writes `doc/crossings.rst`, a section for each bench. It is not part
of CI.

## 2. Tools

The following tools must be on PATH. They are used where they lie, and only
the sky130A kit under `$PDK_ROOT` is read.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: the kit's KLayout DRC deck, Magic DRC, Magic extraction and netgen LVS, the benches on the extracted netlists, the specification and the lock |
| Python 3.11 | both venvs |
| ngspice 45, Magic 8.3, netgen, KLayout | called by `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints at the end of every run.

## 3. Layout

| path | contents |
|---|---|
| `src/severn/tech.py` | layers from the kit's KLayout layer map, rule values with their names, device limits |
| `src/severn/params.py` | device sizes of every signed-off cell |
| `src/severn/plan.py` | nets of every gate and strip, read by both views |
| `src/severn/layout/` | finger-row drawer (`mos.py`), guard ring, matched pair, cross-coupled pair, current mirror, dummy rows, the column cells (bitcell and its arrays, precharge, write driver), the row decoder and the decoder column that stacks 16 of them over the address latches and the timing cell, and the logic rows of the address latch and the decoder timing cell (`logic.py`) |
| `src/severn/schematic/` | Hdl21 generators |
| `src/severn/checks/` | own checks and measurements: capacitance balance, the butterfly's noise margins, the bitcell's storage nets and write trip, the ngspice raw reader, the junction hand count, and the decoder's traced nets and word-line figures |
| `benches/` | command benches that signoff runs at every corner on the extracted netlists: bitcell margins, the column write and the decoder column, each a Python generator beside its plain ngspice deck |
| `src/severn/views/` | pictures of the built cells for the documents (`make pictures`), the crossings document (`make crossings`) and the decoder's timing diagram |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | pytest; `tests/cases/` holds own inputs, `tests/fixtures/` files from elsewhere |
| `doc/` | design review, primitive catalogue, the bitcell, write bench, decoder and decoder bench datasheets, the crossings, and their pictures |
