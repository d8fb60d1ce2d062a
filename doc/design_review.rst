=============
Design review
=============

1. Result
=========

The architecture was reviewed before any design work against the requirements
only. The faults below were each shown with a failing case, and every fix is in
the current architecture. No limit of the specification was changed. The
first eleven rows come from that review. Rows C1 to C3 are cases from a second
reading of the plan, found by reasoning and not yet simulated, which hold for
the plan as written. Rows T1 to T4 come from the review of those changes, and
rows V1 to V5 from the review of the regenerating double-tail that replaced
the plain one (design review, sections 5 and 6).

The table gives each failing case, its severity, the fix, and the test or run
that covers it. A test that is not built yet is named as such.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An exact mirror of the sense amplifier shorts OUTP to OUTN (or INP to
       INN), because the latch and the pair cross the axis.
     - high
     - Mirror outside declared crossover windows, point-symmetric twists
       inside them, the common-centroid group held to its 180 degree
       rotation, and a net-pair capacitance check (OUTP/OUTN and DP/DN within
       10 aF).
     - The rotation tests of the common-centroid matched and cross-coupled
       pairs (``tests/test_matched_pair.py``, ``tests/test_cross_coupled.py``),
       the mirror test of the one-row cross-coupled pair, equal outside its
       declared window and different inside it, with the window's own checks
       (``tests/test_cross_coupled.py``), and the capacitance check on DA/DB
       and X/Y (``make balance``) with its planted faults drain_stub_removed
       and y_stub_removed. The matching check and the sense amplifier layout
       are not built yet.
   * - R2
     - End dummies tied to the rail short DP, DN or the tail, or leave an
       extra device that LVS reports.
     - high
     - An end dummy has its gate on the rail and both strips on the shared
       terminal's net. Signoff's LVS drops a dummy only when gate, source and
       drain are one net, so the schematic holds these dummies as devices and
       LVS matches each of them.
     - ``signoff run`` LVS of every listed cell, with end dummies on drains,
       on X and Y, on SA and SB, on S and on REF; ``tests/test_mos.py`` (the
       drawer's record and the met1 tie to the ring),
       ``tests/test_cross_coupled.py`` (every end dummy shares one net),
       ``tests/test_schematic.py`` and ``tests/test_current_mirror.py``
       (dummy terminals). Dummy rows, whose gates and strips are all on the
       rail, are dropped by LVS: ``tests/test_dummy_rows.py`` and the LVS of
       input_pair_rows.
   * - R3
     - A StrongARM at a 1.15 V input common mode refers its latch mismatch to
       the input at a weight near 1 (15 to 22 mV sigma).
     - high
     - Double-tail latch, with each group's Pelgrom sigma weighted by a
       sensitivity measured on the schematic.
     - Not built yet: the sensitivity bench, the offset_sigma row and the
       sizing-against-Monte-Carlo cross-check.
   * - R4
     - The first sizing spent 54 to 127 fJ a decision at tt against 60 fJ.
     - high
     - No output inverters, the sense-enable charge counted, a pre-layout
       target of 48 fJ and one sizing study for offset, resolution and
       energy.
     - Not built yet: the energy row and its cross-check against a
       transistor sense-enable driver.
   * - R5
     - The slowest resolution point is ss at 125 C, not ss at -40 C.
     - medium
     - Size at the worst of the nine process and temperature points, with a
       pre-layout target of 0.80 ns.
     - Not built yet: the resolution row and the sizing-against-resolve
       cross-check.
   * - R6
     - The clocked NOR decoder raised every local word line in precharge.
     - high
     - Word-line enables wait for the delayed clock, and the NOR precharge
       waits for the enable lines to fall.
     - The decoder bench on the extracted decoder column, in CI at tt,
       ss_cold and ff_hot: the worst unselected word line was 16.3 to
       18.3 mV against 120 mV (decoder datasheet, section 4). Not built yet:
       the pattern row.
   * - R7
     - The sense-enable driver's energy was neither extracted nor a cell.
     - medium
     - The energy bench counts the charge into the extracted SAE and SAEB
       pins.
     - Not built yet: the energy row.
   * - R8
     - A CI pattern of rows 0 and 15 passes with row 5 missing its A[1]
       input.
     - medium
     - CI writes and reads all 32 words with data that differs between any
       two words of a column.
     - The decoder bench addresses all 32 words on the extracted column in
       CI, and the planted fault ``decoder_alias`` (row 5's A[1] gate on VSS
       in both views) gave 2 decode errors at tt, rows 5 and 7 together when
       row 7 is addressed, in a ``signoff sim`` run of the patched copy. Not
       built yet: the pattern row and its fault.
   * - R9
     - A 3.5 um column pitch cannot hold the sense amplifier.
     - medium
     - A 5.0 um pitch, set by the widest row of the sense amplifier.
     - ``tests/test_matched_pair.py`` holds the common-centroid pairs to
       5.0 um. DRC and LVS of the sense amplifier at pitch are not built
       yet.
   * - R10
     - Kickback on a floating bitline was 200 to 414 mV in the review's
       models.
     - medium
     - Floating bitlines in the kickback, swing and pattern benches.
     - Not built yet: the kickback row, the swing goal and the pattern row.
   * - R11
     - CI time is close to its limit.
     - medium
     - A 45 minute budget on 2 cores, with the wall time under a 2-core
       affinity recorded at every change to a bench or the tile.
     - The CI wall time in each closing note.
   * - C1
     - When CLK falls, every NOR node precharges high while the delayed CLK
       is still high, so all 16 word lines on the selected side rise and the
       written row is copied into all of them.
     - high
     - The word lines are gated by CLK and the delayed CLK together, and
       PCH = CLK OR WLEN_L OR WLEN_R, so the NOR precharge starts only after
       the enable lines are low. The glitch is measured over whole cycles,
       falling edge included.
     - The decoder bench on the extracted decoder column, in CI: 16.3 to
       18.3 mV at tt, ss_cold and ff_hot against 120 mV, over whole cycles
       (decoder datasheet, section 4). Not built yet: the pattern row, listed
       in ``signoff/pending``.
   * - C2
     - SAE and SAEB pass through the side gating and drive 8 columns. If SAEB
       falls after DP and DN have both dropped below the reset switches'
       threshold, the latch decides on its own mismatch. The offset and
       resolve benches drive the ports directly and still pass.
     - high
     - The side gating and sense-enable driver become a signed-off cell, and
       the offset and resolve benches drive SAE and SAEB through its
       extracted netlist with the tile's load.
     - Not built yet: the sense amplifier, its benches and the tile, listed
       in ``signoff/pending`` with this rule.
   * - C3
     - Each cell is written once from an undefined state, so a write driver
       that cannot write a 1 at ss_cold still reads back without error when
       the cells settle to 1.
     - medium
     - Initial conditions set every cell to the complement of the bit it will
       receive, so every one of the 256 writes must flip a cell.
     - The column write bench (``benches/write.py``), whose written cell
       starts at the complement of its new value for both polarities. Not
       built yet: the pattern bench, listed in ``signoff/pending`` with this
       rule.
   * - T1
     - ngspice only warns about an initial condition on a node that does not
       exist, and a cell left without one sits at its metastable point, where
       any write sets it. The extractor names the storage nodes, so a wrong
       name is likely.
     - high
     - The deck's generator reads the storage node names from the extracted
       netlist, and the bench measures every storage node at the first time
       point and aborts unless each is within 10 % of VDD of its intended
       rail.
     - The write bench and ``tests/test_write_bench.py``, in which one
       initial condition names a missing node and the run must fail. Not
       built yet: the same check in the pattern bench, listed in
       ``signoff/pending``.
   * - T2
     - A late SAEB reversed a 50 mV decision in the plain double-tail, and an
       early one costs energy through the reset switches.
     - high
     - The sense-enable driver delays the SAEB fall by a designed amount
       inside a lag window that the study measures, the sense benches print
       the lag, and an own row holds the extracted lag in the middle half of
       the window at every corner.
     - Not built yet: the driver, the study and the row, listed in
       ``signoff/pending`` with this rule.
   * - T3
     - The energy cross-check compared the pin charge with the driver's whole
       supply charge, which also holds its own nodes and crowbar current, so
       no driver came within 15 %.
     - medium
     - Compare with the driver's supply charge with its 8 columns minus
       without them, over 8.
     - Not built yet: the energy bench and its cross-check, listed in
       ``signoff/pending`` with this rule.
   * - T4
     - The offset Monte Carlo with 7 full columns as load took about 32
       minutes for 80 samples.
     - high
     - The other columns become an extracted stub cell of their SAE and SAEB
       gates and wire, the bisection uses 10 halvings, and the budget is
       restated from measured runs.
     - Not built yet: the offset bench, listed in ``signoff/pending`` with
       this rule. The CI wall time under a 2-core affinity is in every
       closing note.
   * - V1
     - A write swings one input gate by the full supply and couples its input
       drain up by about 55 mV, which shifted the next read's offset by 12 to
       39 mV.
     - high
     - An equaliser between XP and XN on SAE.
     - Not built yet: the sense amplifier and the swing bench's
       write-then-read case, listed in ``signoff/pending`` with this rule.
   * - V2
     - With junctions and the data latch, the outputs did not reset in a 1 ns
       SAE low phase at ss and sf -40 C, so every second decision repeated the
       first.
     - high
     - SAE stays low for at least 1.5 ns at the amplifier's pins, and the
       multi-decision benches print \|DP - DN\| and the higher output at the
       next SAE edge against an own row.
     - Not built yet: the energy and pattern benches, listed in
       ``signoff/pending`` with this rule.
   * - V3
     - Junctions and the real load took the held-out sizing from 50.9 to
       56.5 fJ and from 0.82 to 0.93 ns before any wiring.
     - high
     - The study sizes on the netlist with junctions and the real load, with a
       1 fF wiring allowance on each internal net that is checked against the
       extraction.
     - Not built yet: the sizing study, listed in ``signoff/pending`` with
       this rule.
   * - V4
     - In the regenerating double-tail 500 aF on OUTP moved the offset by
       nothing while 50 aF on XP moved it by 1.8 mV, so the capacitance check
       guarded the wrong nets.
     - medium
     - The check bounds XP/XN and DP/DN, restated from the measured
       sensitivities, and counts device junctions as well as wiring.
     - The check's tests on the primitives (``tests/test_capacitance.py``).
       Not built yet: the sense amplifier's nets and the junction count,
       listed on ``unbuilt:layout:sense_amp``.
   * - V5
     - The series switches share no terminal, so one row needs a gate between
       two nets, and a 0.7 um first tail split in two is under the 0.42 um
       minimum width.
     - medium
     - The separate-source pair is drawn one device a row with the rows
       stacked, and each tail half is at least 0.42 um.
     - DRC and LVS of cross_coupled_split_n in ``signoff run``. Not built
       yet: the sense amplifier, listed in ``signoff/pending`` with this
       rule.
