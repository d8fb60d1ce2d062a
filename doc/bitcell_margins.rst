===============
Bitcell margins
===============

1. Bench
========

The bitcell's read stability and writability are measured by the command
bench ``bitcell_margins`` (``benches/bitcell_margins.py`` with the deck
template ``benches/bitcell_margins.sp``). It reads the netlist that signoff
gives it, finds the bitcell subcircuit and its two storage nets, and writes a
copy of the subcircuit with those nets added to its ports, because an ngspice
source cannot reach a net inside a subcircuit. A storage net is one that lies
on an access device gated by WL and gates both devices of the inverter that
drives the other storage net. The bench refuses to run when it finds other
than exactly two.

One instance of the cell serves every analysis of a run, so a mismatch sample
is one cell throughout. Each storage net is tied to a forcing source through a
resistor that the control block sets to 1 mOhm (forced) or 1 POhm (free).
ngspice runs with one thread.

The figures that the bench prints are given below.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - measurement
   * - ``hold_snm_mv``
     - mV
     - side of the largest square in the smaller lobe of the butterfly, WL at
       0 V, BL and BLB at VDD
   * - ``read_snm_mv``
     - mV
     - the same with WL, BL and BLB at VDD
   * - ``write_trip_bl_mv``
     - mV
     - BL voltage at which a stored 1 on Q falls below QB, with WL and BLB at
       VDD and BL ramped from VDD to 0 V in 4.8 us
   * - ``write_trip_blb_mv``
     - mV
     - the same for QB, ramping BLB
   * - ``write_trip_mv``
     - mV
     - the smaller of the two write trips
   * - ``hold_snm_direct_mv``, ``read_snm_direct_mv``
     - mV
     - the two SNMs by the second square search, for comparison

Each butterfly is made of two DC sweeps in 1 mV steps, one forcing Q and
reading QB and one forcing QB and reading Q. The starting 1 of a write is
written by the bench itself, with the other bitline held at 0 V for 5 ns. The
bench exits non-zero when ngspice reports an error or an aborted analysis,
when fewer than six analyses finish, when a curve file is missing or garbled,
when a forced node does not follow its source, or when the cell does not flip.

2. Square search
================

``severn.checks.snm`` finds the largest square in each lobe in two ways.
Seevinck's method turns both curves by 45 degrees and takes the longest
vertical distance between them on each side of the metastable crossing. The
direct search grows a square from every point of one curve, by bisection on
its side, until a corner leaves the lobe. The crossing nearest Q = QB splits
the lobes in both.

The two methods agree to within 0.01 mV on the nominal run and the 40 samples
at tt and at every corner of the crossing study. On the tt read butterfly (``tests/cases/read_butterfly_tt_*.txt``) both give 296.08 mV, and
``tests/test_snm.py`` holds them to that figure and to each other.

The write trip depends on the ramp because the cell takes time to flip. At tt
a ramp of 1.2 us gave 322.4 mV, 4.8 us gave 324.0 mV and 19.2 us gave
324.6 mV, so the bench's 4.8 us reads about 1 mV low.

3. Results
==========

The rows of ``signoff/sram16.toml`` hold the hold SNM to at least 350 mV, the
read SNM to at least 200 mV and the write trip to at least 150 mV at every
corner, and the read SNM and write trip of each of 40 fixed-seed mismatch
samples at tt to the same limits. The bitcell's layout is not drawn yet, so
every figure below is from its schematic (``signoff sim ... --schematic``).

The figures at the sign-off corners are given below, in mV. Both write trips
are equal without mismatch.

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM
     - read SNM
     - write trip
   * - tt, 27 C
     - 516.3
     - 296.1
     - 324.0
   * - ss_cold, -40 C
     - 513.2
     - 289.2
     - 305.5
   * - ff_hot, 125 C
     - 474.9
     - 282.0
     - 339.9

The 40 mismatch samples at tt are summarised below, in mV.

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - sample
     - greatest
     - sigma
   * - hold SNM
     - 489.4
     - 40
     - 525.2
     - 7.1
   * - read SNM
     - 257.5
     - 36
     - 324.8
     - 13.8
   * - write trip
     - 220.3
     - 15
     - 390.4
     - 36.4

In sample 15 the BL side trips at 220.3 mV and the BLB side at 308.5 mV. The
crossings of process, temperature and supply beyond these corners are in
``doc/crossings.rst``. There the hold SNM is 344.7 mV at ff, 125 C and 0.9 V,
under its limit, while every other crossing meets all three.

4. Corner names
===============

The kit's combined library names ``sf`` as slow-n fast-p and ``fs`` as
fast-n slow-p in the header comment of ``sky130.lib.spice``. One
nfet_01v8 and one pfet_01v8, each 1 um by 0.15 um, were simulated with gate
and drain 1.2 V from the source at 27 C, by ``signoff sim`` on a throwaway
configuration, so that each corner had the model includes of signoff's
header. Their drain currents are given below, in uA.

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

The n device is fast and the p device slow at ``sf``, and the reverse at
``fs``, which is the opposite of the header comment. In this project ``sf``
therefore stands for fast-n slow-p and ``fs`` for slow-n fast-p. At 1.2 V the
least read SNM of the crossing study is at ``sf`` and -40 C, and the least
write trip at ``fs`` and -40 C.
