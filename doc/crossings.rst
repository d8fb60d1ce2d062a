=========
Crossings
=========

1. Bitcell margins
==================

The bitcell margins bench (``bitcell_margins``) was run once at each crossing
of process, temperature, supply and passives that the sign-off corners do not
reach, and at the two extreme sign-off corners for comparison. The runs were
made by ``make crossings``, which calls ``signoff sim`` on
``signoff/crossings.toml`` (the project's configuration with these corners
added) on the extracted bitcell. No mismatch was drawn.

The figures of every corner are given below, in mV.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature (C)
     - VDD (V)
     - res, cap
     - hold SNM
     - read SNM
     - write trip
   * - sf_cold
     - sf
     - -40
     - 1.2
     - typ, typ
     - 429.9
     - 232.7
     - 488.9
   * - sf_hot
     - sf
     - 125
     - 1.2
     - typ, typ
     - 459.4
     - 240.3
     - 459.3
   * - fs_cold
     - fs
     - -40
     - 1.2
     - typ, typ
     - 547.2
     - 328.5
     - 222.4
   * - fs_hot
     - fs
     - 125
     - 1.2
     - typ, typ
     - 493.0
     - 336.3
     - 228.8
   * - ss_hot
     - ss
     - 125
     - 1.2
     - high, high
     - 512.0
     - 303.1
     - 317.3
   * - ff_cold
     - ff
     - -40
     - 1.2
     - low, low
     - 502.0
     - 266.8
     - 379.0
   * - ff_hot_0v9
     - ff
     - 125
     - 0.9
     - low, low
     - 371.9
     - 220.6
     - 196.5
   * - ss_cold_low_rc
     - ss
     - -40
     - 1.2
     - low, low
     - 506.3
     - 284.9
     - 320.0
   * - ff_hot_high_rc
     - ff
     - 125
     - 1.2
     - high, high
     - 486.1
     - 270.3
     - 370.3
   * - ss_cold
     - ss
     - -40
     - 1.2
     - high, high
     - 506.3
     - 284.9
     - 320.0
   * - ff_hot
     - ff
     - 125
     - 1.2
     - low, low
     - 486.1
     - 270.3
     - 370.3

The least hold SNM is 371.9 mV, at ``ff_hot_0v9``, which meets the limit of 350
mV. The least read SNM is 220.6 mV, at ``ff_hot_0v9``, which meets the limit of
200 mV. The least write trip is 196.5 mV, at ``ff_hot_0v9``, which meets the
limit of 150 mV. ``ss_cold_low_rc`` gives the same figures as ``ss_cold``, the
same process and temperature with the other res and cap. ``ff_hot_high_rc``
gives the same figures as ``ff_hot``, the same process and temperature with the
other res and cap. The bitcell holds no resistor or capacitor of the kit, and
its extracted wiring capacitance does not change with the res and cap corners.

2. Column write
===============

The write bench (``write``) was run by ``make crossings`` at the same corners,
on the extracted column that ``doc/write_bench.rst`` describes: the write
driver, the precharge and 16 bitcells on one bitline pair. Each run writes a 0
and then a 1, and the write time is the slower of the two writes. The bitline
restore is the larger distance of BL or BLB below VDD, 1 ns after PCHB falls.

The figures of every corner are given below.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature (C)
     - VDD (V)
     - res, cap
     - write time (ns)
     - bitline restore (mV)
   * - sf_cold
     - sf
     - -40
     - 1.2
     - typ, typ
     - 0.205
     - 1.4127
   * - sf_hot
     - sf
     - 125
     - 1.2
     - typ, typ
     - 0.249
     - 0.0029
   * - fs_cold
     - fs
     - -40
     - 1.2
     - typ, typ
     - 0.412
     - 0.0004
   * - fs_hot
     - fs
     - 125
     - 1.2
     - typ, typ
     - 0.485
     - 0.0005
   * - ss_hot
     - ss
     - 125
     - 1.2
     - high, high
     - 0.421
     - 0.0014
   * - ff_cold
     - ff
     - -40
     - 1.2
     - low, low
     - 0.214
     - 0.0003
   * - ff_hot_0v9
     - ff
     - 125
     - 0.9
     - low, low
     - 0.802
     - 0.0079
   * - ss_cold_low_rc
     - ss
     - -40
     - 1.2
     - low, low
     - 0.357
     - 0.4817
   * - ff_hot_high_rc
     - ff
     - 125
     - 1.2
     - high, high
     - 0.265
     - 0.0014
   * - ss_cold
     - ss
     - -40
     - 1.2
     - high, high
     - 0.357
     - 0.4817
   * - ff_hot
     - ff
     - 125
     - 1.2
     - low, low
     - 0.265
     - 0.0014

The greatest write time is 0.802 ns, at ``ff_hot_0v9``, which misses the limit
of 0.5 ns. The greatest bitline restore is 1.4127 mV, at ``sf_cold``, which
meets the limit of 10 mV. ``ss_cold_low_rc`` gives the same figures as
``ss_cold``, the same process and temperature with the other res and cap.
``ff_hot_high_rc`` gives the same figures as ``ff_hot``, the same process and
temperature with the other res and cap. The write driver, the precharge and the
bitcell hold no resistor or capacitor of the kit, and their extracted wiring
capacitance does not change with the res and cap corners.

3. Decoder column
=================

The decoder bench (``decoder``) was run by ``make crossings`` at the same
corners, on the extracted decoder column that ``doc/decoder_bench.rst``
describes, with 8 extracted bitcells' load on every local word line. Each run
addresses all 32 words at the 4 ns cycle, with the address changing just after
the 0.3 ns hold, in the low phase and just before the 1.0 ns setup.

The figures of every corner are given below.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature (C)
     - VDD (V)
     - res, cap
     - word-line glitch (mV)
     - decode errors (cycles)
     - word-line width (ns)
     - enable margin (ns)
     - NOR restore (mV)
   * - sf_cold
     - sf
     - -40
     - 1.2
     - typ, typ
     - 17.9
     - 0
     - 1.259
     - 0.375
     - 0.00
   * - sf_hot
     - sf
     - 125
     - 1.2
     - typ, typ
     - 15.1
     - 0
     - 1.252
     - 0.364
     - 0.00
   * - fs_cold
     - fs
     - -40
     - 1.2
     - typ, typ
     - 18.3
     - 0
     - 1.301
     - 0.327
     - 0.43
   * - fs_hot
     - fs
     - 125
     - 1.2
     - typ, typ
     - 19.7
     - 0
     - 1.220
     - 0.283
     - 13.22
   * - ss_hot
     - ss
     - 125
     - 1.2
     - high, high
     - 16.3
     - 0
     - 1.125
     - 0.392
     - 20.20
   * - ff_cold
     - ff
     - -40
     - 1.2
     - low, low
     - 17.1
     - 0
     - 1.455
     - 0.266
     - 0.00
   * - ff_hot_0v9
     - ff
     - 125
     - 0.9
     - low, low
     - 34.2
     - 2
     - 0.000
     - 0.328
     - 8.60
   * - ss_cold_low_rc
     - ss
     - -40
     - 1.2
     - low, low
     - 18.3
     - 0
     - 1.158
     - 0.439
     - 4.38
   * - ff_hot_high_rc
     - ff
     - 125
     - 1.2
     - high, high
     - 16.3
     - 0
     - 1.370
     - 0.264
     - 0.00
   * - ss_cold
     - ss
     - -40
     - 1.2
     - high, high
     - 18.3
     - 0
     - 1.158
     - 0.439
     - 4.38
   * - ff_hot
     - ff
     - 125
     - 1.2
     - low, low
     - 16.3
     - 0
     - 1.369
     - 0.264
     - 0.00

The greatest word-line glitch is 34.2 mV, at ``ff_hot_0v9``, which meets the
limit of 120 mV. The greatest decode errors is 2 cycles, at ``ff_hot_0v9``,
which misses the limit of 0 cycles. The least word-line width is 0.000 ns, at
``ff_hot_0v9``, which misses the limit of 1 ns. The least enable margin is
0.264 ns, at ``ff_hot_high_rc``, which meets the limit of 0.2 ns. The greatest
NOR restore is 20.20 mV, at ``ss_hot``, which misses the limit of 10 mV.
``ss_cold_low_rc`` gives other figures than ``ss_cold``, the same process and
temperature with the other res and cap. ``ff_hot_high_rc`` gives other figures
than ``ff_hot``, the same process and temperature with the other res and cap.
The decoder column and the bitcell hold no resistor or capacitor of the kit,
and their extracted wiring capacitance does not change with the res and cap
corners.
