===========
Write bench
===========

1. Design
=========

The write bench drives one column of the tile through its extracted netlists:
the write driver, the precharge and 16 bitcells on one shared BL and BLB. Each
bitcell has its own word line, and every idle word line is held at 0 V. The
bench is the command bench ``write`` of ``signoff/sram16.toml``. It runs
``benches/write.py`` once for each corner, which writes the column beside the
plain ngspice deck ``benches/write.sp``, runs ngspice and prints the figures.

Row 5 starts at 1 and receives a 0, and row 10 starts at 0 and receives a 1.
The other 14 rows hold alternating data (row r holds r mod 2). Both written
cells therefore flip, and both write polarities are measured in one run.

2. Initial conditions
=====================

The generator finds the bitcell's storage nets from its devices. The net that
a device gated by WL joins to BL is Q, the one joined to BLB is QB, and each
must gate an n and a p device on the other. A netlist without a bitcell, with
a line cut short or with nets that break these rules is refused, and the
command exits with status 1. Each storage node then gets an ``.ic`` line at 0 V
or at the corner's VDD, named as in ``v(xcell3.q)`` with the netlist's own
net name. The transient runs without ``uic``, so the operating point holds the
nodes and solves every other node around them.

ngspice only warns about an ``.ic`` on a node that does not exist, and a cell
without its initial conditions sits at its metastable point (0.56 V on both
nodes at tt in the test that misnames one cell). The bench therefore reads all
32 storage nodes at the first time point and stops with status 1 unless each
is within 10 % of VDD of its rail. It also stops on ngspice's warning about a
dropped ``.ic``, because a cell that loses only one of its two conditions is
still set by the other and passes the first check. After each restore every
cell must hold its data within the same 10 %, or the run stops.

3. Timing
=========

The run holds two 4 ns cycles, a 0 written in the first and a 1 in the second,
driven by ideal sources with 50 ps edges. The events of the first cycle are
listed below. The second cycle repeats them 4 ns later, with D high from 4.5 ns.

.. list-table::
   :header-rows: 1

   * - time
     - event
   * - 0 to 1.0 ns
     - PCHB low, WE low: bitlines precharged
   * - 1.0 ns
     - PCHB rises
   * - 1.2 ns
     - word line of row 5 and WE rise together
   * - 2.2 ns
     - word line falls
   * - 2.3 ns
     - WE falls
   * - 2.45 to 3.5 ns
     - PCHB low: restore
   * - 3.475 ns
     - bitlines read, 1 ns after PCHB falls through 50 %

The bitlines are read before PCHB rises, because that edge couples about
0.12 V onto them through the precharge gates (1.32 V at tt on the schematic).

4. Figures
==========

The bench prints the figures below. The rows ``write_time`` (at most 0.5 ns)
and ``bitline_restore`` (at most 10 mV) hold ``write_time_ns`` and
``restore_mv`` for the cell ``write_driver`` at every corner.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - write_zero_ns, write_one_ns
     - word line at 50 % to the written cell's Q and QB crossing
   * - write_time_ns
     - the slower of the two
   * - fall_zero_ns, fall_one_ns
     - word line at 50 % to the pulled bitline at VDD / 2
   * - restore_zero_mv, restore_one_mv
     - the larger of VDD - BL and VDD - BLB at the read time of that cycle
   * - restore_mv
     - the larger of the two

The restore figure can be a few microvolts, which signoff would take for a
figure printed without its prefix, so the bench lists it in ``as_printed``.

5. Results
==========

The figures below were printed by
``signoff sim signoff/sram16.toml write --corner CORNER`` on the extracted
netlists at commit 3c49912.

.. list-table::
   :header-rows: 1

   * - corner
     - write 0 (ns)
     - write 1 (ns)
     - restore (mV)
     - rows
   * - tt
     - 0.302
     - 0.302
     - 0.0005
     - both met
   * - ss_cold
     - 0.356
     - 0.357
     - 0.48
     - both met
   * - ff_hot
     - 0.264
     - 0.265
     - 0.0014
     - both met

The first precharge had two 1.0/0.15 um fingers for each pull-up. It missed
the restore row at ss_cold by 3.6 mV, 13.6 mV below VDD after 1 ns, in the
same run at commit 1390f18. The extracted bitline carries about 26 fF, twice
the schematic's 12.2 fF by the hand count of section 6, and on the schematic
the same corner had restored to 0.02 mV. With three fingers a pull-up the
restore error at ss_cold is 0.48 mV. The precharge keeps its 2.795 um height,
and the write time at ss_cold grows from 0.353 to 0.357 ns.

6. Hand estimate
================

The hand estimate is the time for the driver to pull a bitline from VDD to
VDD / 2: C times VDD / 2 over I. C is counted from the extracted netlist as
the wiring capacitors on BL in 16 bitcells, the precharge and the write
driver, plus the junction and gate overlap of every device terminal on BL at
zero bias, with the coefficients of the kit's tt models. I is the harmonic
mean of the driver's current in a DC sweep of the bitline from VDD down to
VDD / 2, with WE high. Both come from ``PYTHONPATH=src .venv/bin/python benches/write.py estimate``
run in the tt folder of the run in section 5.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
   * - bitline capacitance, hand count
     - 26.1 fF
   * - driver current, each polarity
     - 167 uA
   * - estimate
     - 0.094 ns
   * - simulated bitline fall to VDD / 2
     - 0.111 ns (zero), 0.113 ns (one)
   * - simulated write time
     - 0.302 ns

The estimate is within 16 % of the simulated bitline fall. The write time is
3.2 times the estimate, because after the bitline has fallen the cell still
has to flip: the access device discharges the high node against the pull-up,
while the other bitline floats and, pulled down by the cell's low node, holds
that node low (Q and QB crossed at about 0.27 V on the schematic at tt). A
larger driver will therefore shorten only the bitline part. The test
``test_column_writes_both_polarities_and_meets_the_hand_estimate`` keeps the
estimate within a factor of 2 of the simulated fall, on the schematic at tt.

7. Data setup
=============

The write driver makes DB from D with a 0.84/0.15 um pull-up, which lifts the
gate of a 2.0 um series device, so a falling D reaches the BL side late. The
bench moves D 0.7 ns before WE. In copies of the ss_cold deck of section 5,
with only D's edge moved, the write times were these:

.. list-table::
   :header-rows: 1

   * - D's edge before WE rises
     - write 0, D falling (ns)
     - write 1, D rising (ns)
   * - 0.7 ns
     - 0.357
     - 0.357
   * - 0.3 ns
     - 0.437
     - not run
   * - 0.2 ns
     - 0.537
     - not run
   * - 0 ns
     - 0.768
     - 0.374
   * - 50 ps after
     - not run
     - cell left at 1.079 V, run stopped

So D must settle at least 0.3 ns before WE rises at ss -40 C. In a probe of
the same deck DB rose through VDD / 2 about 0.23 ns after D's edge began. A pull-up of 1.68 um shortened the
late-data write (D falling 0.2 ns before WE: 0.393 ns) but took the driver
from 6.825 to 7.665 um high, and it still missed with D falling together with
WE (0.596 ns), so the driver keeps 0.84 um. The data latch that drives D must
meet this setup, and its pending row says so.

8. Run time
===========

One corner of ``signoff sim signoff/sram16.toml write`` took 3.6 to 3.9 s of
wall time on the extracted netlists, of which the command itself (deck,
ngspice and figures) took 1.1 s at tt. ``signoff run --only spec`` with the
three corners took 4.8 s. The bench's tests take about 6 s, three ngspice runs
of the schematic column at tt included.
