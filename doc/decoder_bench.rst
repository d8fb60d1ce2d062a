=============
Decoder bench
=============

1. Design
=========

The decoder bench drives the decoder column (``decoder_column``) through all
32 words at a 4 ns cycle and measures every local word line over whole
cycles. It is the command bench ``decoder`` of ``signoff/sram16.toml``. At
each corner signoff runs ``benches/decoder.py``, which writes the parts of
the deck that depend on the netlist beside the plain ngspice deck
``benches/decoder.sp``, runs ngspice and prints the figures. Every local
word line carries the load of 8 bitcells and the met1 line between them.

The cell is read only through its ports, with three exceptions that the
generator finds in the netlist itself: the NOR node of each row, the enable
line of each side (WLEN_L and WLEN_R) and the precharge clock PCH. It starts
at each word-line port, takes the p device on it (the word-line pull-up), its
gate (NORB) and its other end (the side's enable line), then the inverter
that drives NORB, whose input is the row's NOR node. The NOR node must have a
p device to VDD that is not gated by NORB, and the gate of that precharge
device is PCH. Each of these must be exactly one net, both sides of a row
must share one NOR node, the 16 NOR nodes must differ, and all rows must
share one PCH, or the command stops with status 1. Subcircuits are expanded
first, so the same code reads the hierarchical schematic (``xxrow5.nor``) and
a flat extracted netlist with any inner net names.

2. Word-line load
=================

A local word line crosses 8 bitcells at the 5.0 um column pitch. The bench
models it as 8 segments, each a 5.0 um by 0.23 um met1 resistor of the kit's
``sky130_fd_pr__res_generic_m1`` (so its resistance follows the corner and
the temperature, about 2.7 ohm a segment) followed by a capacitor to ground.

The capacitance is measured at each corner in a short run of the bitcell
from the bench's own netlist (``wordline.sp``). Eight bitcells hold
alternate data, with BL and BLB at VDD as after a precharge, and their WL
rises from 0 to VDD in 50 ps. The charge that the WL source delivers until
1 ns later, over VDD, is the cells' capacitance. The run stops unless every
storage node starts within 10 % of VDD of its rail and every cell still holds
its data at the end. Where the bitcell carries no wiring capacitor on WL (the
schematic), the met1 line's capacitance to substrate is added from the area
and perimeter values of the kit's Magic extraction rules at the corner's cap
setting. An extracted bitcell already holds its piece of the word line in its
own capacitors, so nothing is added for it. The total is spread evenly over
the 8 segments.

The loads on the schematic were these:

.. list-table::
   :header-rows: 1

   * - corner
     - cap setting
     - 8 bitcells (fF)
     - met1 line (fF)
     - load (fF)
   * - tt
     - typical
     - 7.86
     - 3.48
     - 11.35
   * - ss_cold
     - high
     - 7.67
     - 4.30
     - 11.97
   * - ff_hot
     - low
     - 8.10
     - 2.94
     - 11.04

The extracted bitcell gives 18.4 to 18.8 fF for the same line, because its
word line couples about 1.0 fF a cell to the VSS rail beside it. The met1
estimate leaves that coupling out, so the schematic load is light by about
40 %. ``signoff run`` uses the extracted bitcell, which has a layout, even
while the decoder column is still a schematic.

3. Clock and address
====================

CLK has a 4 ns cycle, is high for 2 ns between its 50 % points and has 50 ps
edges. Its first rise passes 50 % at 1 ns. Cycle k runs from the k-th rise to
the next one, and the run ends 0.1 ns after the 33rd rise, which closes cycle
32. The time before the first rise is cycle 0, in which no line is addressed.

The address must be steady from 1.0 ns before to 0.3 ns after each rise
(setup and hold, both from CLK at 50 % to the start or end of the address's
50 ps edge). The change that follows cycle k is placed, in turn, just after
the hold time, 2.5 ns after the rise (0.5 ns into the low phase, while the
feet may still be on), or just before the setup time of the next rise.
Cycles 4, 7, 10 and so on to 31 therefore see their address only for the
1.3 ns of the setup-and-hold window.

The 32 words run in the order below (side and row, A[4] = 1 on the right).
The left rows follow a Gray code and each is paired with its complement on
the right, so every second change flips all five address bits and the others
move one row bit on one side.

    L0 R15 R14 L1 L3 R12 R13 L2 L6 R9 R8 L7 L5 R10 R11 L4
    L12 R3 R2 L13 L15 R0 R1 L14 L10 R5 R4 L11 L9 R6 R7 L8

4. Figures
==========

Every word-line figure is read at the far end of the line, and the glitch
also at the port. The bench prints the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - lwl_glitch_mv
     - highest voltage of any unaddressed local word line in any cycle, cycle 0
       included, over the whole cycle with both CLK edges; never below 0
   * - decode_errors
     - cycles in which the set of lines above VDD / 2 is not exactly the
       addressed line (a wrong line, a second line or none)
   * - wl_delay_ns
     - CLK at 50 % to the addressed line's first rise through 50 %, the
       slowest cycle
   * - wl_width_ns
     - narrowest pulse of the addressed line at 50 %; a cycle whose line does
       not rise counts as 0
   * - wlen_margin_ns
     - the earliest enable line (either side) rising through 50 % minus the
       slowest unaddressed NOR node falling through 50 %, the least over the
       cycles; a NOR node that does not fall counts as falling at the end of
       the cycle
   * - nor_restore_mv
     - VDD minus the lowest NOR node at each CLK rise, the largest
   * - wl_stage_ns
     - the addressed side's enable at 50 % to the line at 50 %, the slowest
   * - pch_delay_ns
     - CLK rising at 50 % to PCH rising at 50 %, the slowest; the latches
       cannot close before it
   * - idd_ua
     - mean current from VDD over cycles 1 to 32, word-line loads included
       and the ideal CLK and address sources excluded
   * - wl_load_ff, wl_line_ff, driver_ua, wl_estimate_ns, wl_step_ns
     - the load and the hand estimate of section 7

The rows below hold the decoder column at every corner. They are the
project's own and are never eased.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - lwl_glitch
     - lwl_glitch_mv
     - at most 120 mV (10 % of VDD)
   * - decode_errors
     - decode_errors
     - at most 0
   * - wl_width
     - wl_width_ns
     - at least 1.0 ns
   * - wlen_margin
     - wlen_margin_ns
     - at least 0.2 ns
   * - nor_restore
     - nor_restore_mv
     - at most 10 mV

Glitch and restore can be microvolts, and decode_errors is a count, so the
bench lists all three in ``as_printed``.

5. Results
==========

The figures of the current decoder are in the decoder datasheet, section 4.
The first netlist, at commit be2617d, missed every row: its address latches
were clocked by PCH, which rose 0.59 to 0.70 ns after CLK against the 0.3 ns
hold, and its NOR nodes were left 54 to 96 mV low at the rising edge. The
latches now open on LEN, an inverter of CLK, and the foot node is
precharged.

The bench's [[bench]] and [[spec]] entries are in ``signoff/sram16.toml``,
and CI runs them on the extracted decoder column at every corner.

6. Netlists
===========

The bench needs ``decoder_column`` with the ports A0 to A4, CLK, LWL_L0 to
LWL_L15, LWL_R0 to LWL_R15, VDD and VSS in that order, and ``bitcell`` with
BL, BLB, WL, VDD and VSS. Its [[bench]] entry lists both cells. With
``--schematic`` both are schematics. In ``signoff run`` the bitcell is
extracted, and the decoder column will be once its layout is drawn. The rows
of section 4 are then judged on the extracted netlist, and their items
``ROW/schematic`` hold the schematic.

7. Hand estimate
================

The hand estimate is the time for one left word line to rise from 0 to
VDD / 2: C times VDD / 2 over I. C is the bench's load of the line plus the
junction and overlap of the three devices on it, counted at zero bias with
the coefficients that the write bench uses. I is the harmonic mean of the
current from the line's pull-up in a DC sweep of the line from 0 to VDD / 2,
with its enable at VDD and its gate at 0. The same devices and load are then
simulated with a 50 ps step on the enable. The estimate step of
``benches/decoder.py`` prints both, at every corner, and
``test_hand_estimate_is_within_a_factor_of_two_of_the_driven_stage`` keeps
them within a factor of 2 on the schematic at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - line capacitance, hand count (fF)
     - 14.55
     - 15.18
     - 14.25
   * - pull-up current (uA)
     - 167
     - 129
     - 195
   * - estimate (ns)
     - 0.052
     - 0.071
     - 0.044
   * - stage with an enable step (ns)
     - 0.073
     - 0.071
     - 0.064
   * - stage in the column, wl_stage_ns
     - 0.168
     - 0.219
     - 0.140

The step simulation is within 1.5 times of the estimate. In the column the
stage takes 3.2 times the estimate at tt, because the enable line is itself
slow: it is loaded by the sources of all 16 pull-ups on its side and rises
over about 0.2 ns, and a pull-up conducts only once its enable has passed
about 0.7 V. A stronger word-line pull-up will therefore do little for
``wl_delay``. The enable buffer and its input, the side NAND, set it.

8. Run time
===========

One corner of ``signoff sim signoff/sram16.toml decoder --schematic`` took
42 to 45 s of wall time, nearly all of it the 129.1 ns transient of the
column's 358 devices and the 32 word-line ladders. The three corners with
``-j 2`` took 1 min 42 s. The bench's tests take about 5 s, four short
ngspice runs of the schematic at tt included.
