=========================
Bitcell margins crossings
=========================

1. Crossings
============

The bitcell margins bench (``bitcell_margins``) was run once at each crossing
of process, temperature, supply and passives that the sign-off corners do not
reach, and at the two extreme sign-off corners for comparison. The runs were
made by ``make crossings``, which calls ``signoff sim`` on
``signoff/crossings.toml`` (the project's configuration with these corners
added) with ``--schematic``, because the bitcell's layout is not drawn yet. No
mismatch was drawn.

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
     - 427.0
     - 239.3
     - 471.0
   * - sf_hot
     - sf
     - 125
     - 1.2
     - typ, typ
     - 462.1
     - 249.6
     - 441.5
   * - fs_cold
     - fs
     - -40
     - 1.2
     - typ, typ
     - 524.7
     - 340.3
     - 203.6
   * - fs_hot
     - fs
     - 125
     - 1.2
     - typ, typ
     - 462.2
     - 333.4
     - 213.1
   * - ss_hot
     - ss
     - 125
     - 1.2
     - high, high
     - 506.6
     - 305.0
     - 304.3
   * - ff_cold
     - ff
     - -40
     - 1.2
     - low, low
     - 512.0
     - 283.8
     - 341.6
   * - ff_hot_0v9
     - ff
     - 125
     - 0.9
     - low, low
     - 344.7
     - 220.5
     - 172.3
   * - ss_cold_low_rc
     - ss
     - -40
     - 1.2
     - low, low
     - 513.2
     - 289.2
     - 305.5
   * - ff_hot_high_rc
     - ff
     - 125
     - 1.2
     - high, high
     - 474.9
     - 282.0
     - 339.9
   * - ss_cold
     - ss
     - -40
     - 1.2
     - high, high
     - 513.2
     - 289.2
     - 305.5
   * - ff_hot
     - ff
     - 125
     - 1.2
     - low, low
     - 474.9
     - 282.0
     - 339.9

The least hold SNM is 344.7 mV, at ``ff_hot_0v9``, which misses the limit of
350 mV. The least read SNM is 220.5 mV, at ``ff_hot_0v9``, which meets the
limit of 200 mV. The least write trip is 172.3 mV, at ``ff_hot_0v9``, which
meets the limit of 150 mV. ``ss_cold_low_rc`` gives the same figures as
``ss_cold``, the same process and temperature with the other res and cap.
``ff_hot_high_rc`` gives the same figures as ``ff_hot``, the same process and
temperature with the other res and cap. The bitcell's schematic holds no
resistor or capacitor of the kit.
