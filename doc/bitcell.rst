=======
Bitcell
=======

1. Design
=========

The bitcell is an own 6T cell with nfet_01v8 and pfet_01v8 devices, drawn
under the ordinary logic rules of the kit (no SRAM core rules, no kit cell).
It is 5.00 um wide, the column pitch that the sense amplifier needs, and
3.82 um tall, so its area is 19.1 um^2 against the stretch row of 25 um^2.
Both views come from ``params.Bitcell``: ``severn.schematic.bitcell`` writes
the netlist and ``severn.layout.bitcell`` the layout.

The devices are given below. The pull-down and the pull-up of each inverter
share one vertical poly line, so they share a length.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W / L (um)
     - terminals (d, g, s)
   * - MPGL, MPGR (access)
     - nfet_01v8
     - 0.55 / 0.15
     - BL, WL, Q and BLB, WL, QB
   * - MPDL, MPDR (pull-down)
     - nfet_01v8
     - 1.26 / 0.18
     - Q, QB, VSS and QB, Q, VSS
   * - MPUL, MPUR (pull-up)
     - pfet_01v8
     - 0.42 / 0.18
     - Q, QB, VDD and QB, Q, VDD

The cell ratio (pull-down over access, in W/L) is 1.91 and the pull-up ratio
(pull-up over access) is 0.64. ``params.Bitcell`` refuses a cell ratio under
1.5 and a pull-up ratio over 1.0.

The ports are given below.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - BL, BLB
     - met2
     - bitlines, through the full height
   * - WL
     - met1
     - word line, through the full width
   * - VDD, VSS
     - met1
     - rails on the top and bottom edges

2. Column tracks
================

Every column cell reads the track plan ``params.COLUMN``, given below. The x
positions are taken from the column's centre line, where the sense
amplifier's INP and INN will land on BL and BLB.

.. list-table::
   :header-rows: 1

   * - track
     - value
   * - column pitch
     - 5.00 um
   * - BL, BLB
     - met2, 0.20 um wide, at -1.10 um and +1.10 um
   * - VDD, VSS rails
     - met1, 0.60 um wide, half in each of two mirrored rows
   * - word line
     - met1, 0.23 um wide, through the cell

The word line runs on met1 across the cell, and poly appears only inside it,
as the two access gates. A 40 um poly word line would add about 0.2 ns.

3. Layout
=========

The pictures below show the cell and the 2x2 array (``make pictures``).

.. image:: pictures/bitcell.png

.. image:: pictures/bitcell_array_2x2.png

From the VSS edge up, the cell holds the VSS rail, the word line, one n
diffusion, the cross-coupling contacts, one p diffusion and the VDD rail. The
n diffusion runs from BL through the left access gate, Q, the left pull-down,
VSS on the centre line, the right pull-down, QB and the right access gate to
BLB. It is 1.26 um tall under the pull-downs and 0.55 um under the access
gates, which are contacted to the word line below it. The pull-down gates
carry on up as the pull-up gates of the p row (Q, VDD, QB). Q and QB each join
their n and p strips on a met1 column, and each reaches the opposite gate by a
li1 wire, Q's at 2.365 um and QB's at 2.705 um above the VSS edge, so the two
wires cross without touching. VSS reaches its rail in li1 under the word line.
A p-tap beside the n row and an n-tap beside the p row stand on each side.

The layout is mirror-symmetric about the column's centre except for the two
cross-coupling wires (``tests/test_bitcell.py``). Rows mirror about their
rails, so neighbours share VDD and VSS by abutment. Every shape either runs
out to the top or bottom edge, where it meets its mirror image, or keeps half
of its spacing rule from it. The VSS rail's contacts sit 0.18 um from the
edge, half of ct.2 from their mirror images, which sets the rail at 0.60 um.

Two arrays prove the abutment before the tile. ``bitcell_array_2x2`` has two
rows that share a VDD rail, and ``bitcell_array_4x2`` adds rows that share a
VSS rail. The rails of one net in an array meet through a met2 strap beside
it. The first 4x2 run failed ct.2 and mcon.2 between VSS contacts facing
across the rail, which the 2x2 array could not show.

4. Margins
==========

The bench ``bitcell_margins`` (``benches/bitcell_margins.py`` with the deck
``benches/bitcell_margins.sp``) runs on the extracted cell. It finds the two
storage nets from the devices (each lies on an access device gated by WL and
gates the inverter that drives the other), brings them out as ports of a copy
of the subcircuit, and ties each to a forcing source through a resistor that
the control block sets to 1 mOhm or 1 POhm. One instance then serves every
analysis, so a mismatch sample is one cell throughout.

The hold SNM (WL at 0 V) and the read SNM (WL, BL and BLB at VDD) are each
the side of the largest square in the smaller lobe of a butterfly of two DC
sweeps in 1 mV steps. The write trip is the bitline voltage at which a stored
1 falls below its complement, with WL and the other bitline at VDD and the
bitline ramped from VDD to 0 V in 4.8 us. Both sides are ramped and the
smaller is the figure. At tt on the schematic a 1.2 us ramp gave 322.4 mV,
4.8 us gave 324.0 mV and 19.2 us gave 324.6 mV, so the bench reads about 1 mV
low.

The square search (``severn.checks.snm``) uses Seevinck's method, which turns
both curves by 45 degrees and takes the longest distance between them on each
side of the metastable crossing. A second method grows a square from every
point of one curve until a corner leaves the lobe. On the tt read butterfly
of the schematic at L = 0.15 um (``tests/cases/read_butterfly_tt_*.txt``)
both give 296.08 mV, and the two agreed within 0.01 mV on every run of the
study.

The rows of ``signoff/sram16.toml`` are given below. The limits are the
project's own.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - where
   * - hold_snm
     - hold SNM
     - at least 350 mV
     - every corner
   * - read_snm
     - read SNM
     - at least 200 mV
     - every corner
   * - write_trip
     - write trip
     - at least 150 mV
     - every corner
   * - read_snm_mismatch
     - read SNM of each sample
     - at least 200 mV
     - 40 fixed-seed samples at tt
   * - write_trip_mismatch
     - write trip of each sample
     - at least 150 mV
     - 40 fixed-seed samples at tt

The extracted figures per corner are given below, in mV, from
``signoff run signoff/sram16.toml --only spec -v`` at commit 9ca508d.

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM
     - read SNM
     - write trip
   * - tt, 27 C
     - 513.2
     - 288.8
     - 344.0
   * - ss_cold, -40 C
     - 506.3
     - 284.9
     - 320.0
   * - ff_hot, 125 C
     - 486.1
     - 270.3
     - 370.3

The 40 mismatch samples at tt of the same run are summarised below, in mV.

.. list-table::
   :header-rows: 1

   * - figure
     - least (sample)
     - greatest (sample)
     - mean
     - sigma
   * - read SNM
     - 236.3 (18)
     - 302.2 (1)
     - 275.3
     - 14.9
   * - write trip
     - 274.7 (11)
     - 399.5 (18)
     - 335.5
     - 29.4

5. Crossings
============

``make crossings`` ran the bench once on the extracted cell at each crossing
that the sign-off corners do not reach (``doc/crossings.rst``, at commit
9ca508d). Its least figures are given below, in mV.

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - crossing
   * - hold SNM
     - 371.9
     - ff, 125 C, 0.9 V
   * - read SNM
     - 220.6
     - ff, 125 C, 0.9 V
   * - write trip
     - 196.5
     - ff, 125 C, 0.9 V

At 1.2 V the least read SNM was 232.7 mV at sf and -40 C, and the least write
trip 222.4 mV at fs and -40 C.

6. Sizing
=========

The cell started at 1.26/0.15 um for the pull-down, 0.55/0.15 um for the
access device and 0.42/0.15 um for the pull-up. On the schematic that sizing
met every row at the sign-off corners and in the 40 samples, but its hold SNM
was 344.7 mV at ff, 125 C and 0.9 V, under the 350 mV limit. Wider devices
barely moved it: a 0.55 um pull-up gave 332.4 mV, a 1.0 um pull-down 336.3 mV
and a 1.5 um pull-down 348.5 mV. A longer inverter did: at L = 0.18 um the
schematic gave 372.2 mV there, with the read SNM at sf and -40 C down from
239.3 to 233.8 mV and the write trip at fs and -40 C up from 203.6 to
224.1 mV. The inverters were set to L = 0.18 um, and the extracted figures
above are for that sizing.

7. Corner names
===============

In the kit's combined library ``sf`` is the fast-n, slow-p corner and ``fs``
the slow-n, fast-p one, the reverse of the header comment of its library file.
One nfet_01v8 and one pfet_01v8 of 1 um by 0.15 um were simulated with gate
and drain at 1.2 V and 27 C through ``signoff sim`` on a scratch
configuration, so that each corner had signoff's own model includes. Their
drain currents are given below, in uA.

.. list-table::
   :header-rows: 1

   * - corner
     - nfet_01v8
     - pfet_01v8
   * - tt
     - 155.9
     - 50.5
   * - sf
     - 187.1
     - 37.3
   * - fs
     - 126.1
     - 64.0
   * - ss
     - 123.1
     - 37.6
   * - ff
     - 195.8
     - 63.2

8. Sign-off
===========

``bitcell``, ``bitcell_array_2x2`` and ``bitcell_array_4x2`` pass DRC (KLayout
and Magic), LVS and extraction in ``signoff run signoff/sram16.toml``. The
extracted cell carries 4.67 fF of wiring capacitance (``bash .ci/run`` on a
clean clone of commit 4959ad1).
