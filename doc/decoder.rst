=======
Decoder
=======

1. Design
=========

The decoder column drives the divided word line of the 16x16 tile, as in
Design and Implementation of an SRAM Layout Generator (section 2.1): one
local word line on each side of a clocked NOR local row decoder (section 3 of
that paper). A[3:0] picks one of 16 rows and A[4] the side, 0 for the left.
The column holds 16 ``row_decoder`` cells at the bitcell's row pitch, one
``decoder_timing`` cell and five ``address_latch`` cells, and is signed off
as the cell ``decoder_column``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - A0 to A3
     - in
     - row address
   * - A4
     - in
     - side: 0 left, 1 right
   * - CLK
     - in
     - a word line is high while CLK is high, after the NOR nodes have settled
   * - LWL_L0 to LWL_L15, LWL_R0 to LWL_R15
     - out
     - local word lines, each for 8 bitcells
   * - VDD, VSS
     - supply
     - 1.2 V

CLK must be driven with sharp edges. The figures of section 4 hold with the
50 ps edges of the decoder bench. At ss and -40 C a slow CLK edge fails: a
second word line rises with the addressed one, and CLK driven from the kit's
standard-cell clock buffers at 1.2 V raises no word line.

Every row holds a NOR node with a precharge pfet on PCH, a weak keeper
(pfet_01v8, 0.42/1.0 um) gated by the node's complement NORB, four address
nfets and a foot on CLKF. The address nfet of bit k is gated by the latched
Ak when the row's bit k is 0 and by its complement when it is 1, so only the
addressed row's node stays high while CLK is high. The node between the
address nfets and the foot is precharged on PCH as well. Without it, an
address nfet that turned on late in the precharge, in the row that had been
selected, shared the NOR node's charge with the discharged foot node, and the
node was 44 mV low at the next rising edge at ss and -40 C on the schematic.

Each local word line is driven from its side's enable line WLEN_L or WLEN_R
through a pfet gated by NORB. An nfet on NORB holds the word line of every
unselected row low, and an nfet on the side's WLENB pulls the selected line
down through the last threshold when its enable falls. Only the selected
row's driver conducts from the enable line, so that line, not the row,
supplies the word line's charge.

The timing cell makes these signals from CLK and the latched A4:

.. list-table::
   :header-rows: 1

   * - signal
     - logic
     - purpose
   * - CLKF
     - CLK, buffered
     - foot of all 16 NOR nodes
   * - CLKD_L, CLKD_R
     - CLK delayed by two stages, the second a NOR2 with the other side's
       select, so CLKD AND SEL
     - holds the enable back until the unselected NOR nodes have fallen
   * - WLEN_L, WLEN_R
     - CLK AND CLKD_s, buffered; the side NAND2 takes CLK itself
     - drives the selected word line
   * - PCH
     - CLK OR WLEN_L OR WLEN_R
     - precharges the NOR nodes
   * - LEN
     - NOT CLK
     - opens the address latches

On the rising edge each enable waits for the delayed clock, so every
unselected NOR node has fallen before a word line can rise. On the falling
edge the enables fall two gates after CLK, because the side NAND2s take CLK
straight from the pin, and PCH falls only once CLK is low
and both enable lines have fallen. No NOR node is therefore precharged while
an enable line is high, which was the failure of design review case C1. PCH
is read from the enable lines themselves rather than from the delayed clock,
as the plan has it, because with PCH = CLK OR CLKD the precharge began 0.3 ns
before WLEN_L had fallen at tt on the schematic.

Each address latch is a static latch, transparent while LEN is high: a
clocked inverter from D to M, an inverter to MB, a weak clocked inverter that
holds M while LEN is low, and an output inverter on each of M and MB for the
16 rows' address gates. The input's nfet takes LEN straight from the timing
cell's inverter of CLK, and its pfet a local inverter of LEN, so a rising D is
shut out one gate after CLK rises and a falling D two gates after. This sets
the hold time. LEN rises one gate after CLK falls; a new side select then
passes the latch and the chain's NOR2 before it reaches the side NAND2s,
which have seen the low CLK four gates earlier, so it cannot raise the other
side's enable. SEL_L and SEL_R are the latched A4 and its complement, and the
chain's NOR2 relies on their being complements.

The datasheet setup time is 1.0 ns and the hold time 0.3 ns, both from CLK at
50 %. The setup time is long because the latched address lines must settle
and the NOR nodes recover the charge that their address gates couple out of
them before CLK rises: with a setup of 0.6 ns the latched lines still moved
at the CLK rise and the lowest NOR node was 19 to 26 mV below VDD there, and
with 0.8 ns it was still 23 mV at ss_cold (section 4).

2. Devices
==========

The n devices are nfet_01v8 at L = 0.15 um. The p devices are pfet_01v8_lvt
at its 0.35 um minimum, because at 1.2 V a pfet_01v8 of 1 um gives 18 uA at
ss and -40 C against 37 uA for the lvt device (|VGS| = 1.2 V, |VDS| = 0.6 V).
The keeper is the one pfet_01v8, kept weak by its 1.0 um length. A device
wider than its row allows is drawn as equal fingers, each a device of its own
in both views.

3. Timing
=========

The figure below is cycle 3 of the decoder bench (row 1 on the left, after
row 14 on the right), drawn by
``python -m severn.views.decoder_cycle RUN_FOLDER OUT 3 1.2`` from a run of
the decoder bench by ``signoff sim signoff/sram16.toml decoder --corner tt``
on the extracted column. The NOR node of row 2 falls about 0.5 ns before
WLEN_L rises, and PCH falls only after WLEN_L has. The dip of row 1's NOR
node near 16 ns is the address change 2.5 ns after the rise, in the low
phase, coupled through its address gates while PCH restores it.

.. figure:: pictures/decoder_cycle.png
   :width: 90%

   One decoder cycle at tt on the extracted column

4. Results
==========

The decoder bench was run by ``signoff run signoff/sram16.toml`` at each
corner on the extracted decoder column, in the tree of the commit that added
the column's layout to the library. The limits are the project's own rows.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - lwl_glitch_mv
     - at most 120
     - 16.9
     - 18.3
     - 16.3
   * - decode_errors
     - at most 0
     - 0
     - 0
     - 0
   * - wl_width_ns
     - at least 1.0
     - 1.297
     - 1.158
     - 1.370
   * - wlen_margin_ns
     - at least 0.2
     - 0.339
     - 0.439
     - 0.264
   * - nor_restore_mv
     - at most 10
     - 0.00
     - 4.38
     - 0.00
   * - wl_delay_ns
     -
     - 1.209
     - 1.495
     - 1.048
   * - idd_ua
     -
     - 706
     - 637
     - 932

The column's layout met these rows only after five changes, each run by
``signoff sim`` on the freshly extracted column at the three corners:

* The first layout, with the latches clocked by LCK = CLK OR CLKD through a
  NAND2 and two inverters in each latch, missed every row (decode errors 4
  to 30 over the corners, no word line over VDD / 2 in the hold cycles): the
  latch shut 0.65 ns after CLK at ss_cold, after the 0.3 ns hold.
* LEN = NOR(CLK, CLKD) with the latch's input nfet on LEN shut the latch one
  gate after CLK, but LEN rose 0.9 to 1.4 ns after CLK fell, so a change
  before the setup time could not pass the latch (decode errors 8 to 10 at
  every corner). A gated set-reset latch of NAND2s and an inverter on D were
  tried as well and were slower still at 1.2 V (0.25 ns from D to M alone at
  tt).
* LEN = NOT CLK, safe because the side NAND2s now take CLK itself, opened the
  latch one gate after CLK fell.
* The side NAND2s on CLK instead of two inverters of it made the enables fall
  two gates earlier, so PCH fell 1.2 ns rather than 1.9 ns after CLK at
  ss_cold, and a stronger chain (3/12 um) and enable buffers (4/14 um) kept
  the pulse at least 1.13 ns wide.
* With a 0.6 ns setup the latched lines still moved at the CLK rise, and the
  NOR nodes were 19 to 26 mV below VDD there; with 0.8 ns, 15 to 23 mV at tt
  and ss_cold. The datasheet setup time is therefore 1.0 ns.

The drivers that meet the rows make the timing cell 74.9 um wide in two rows,
against the 40 um to which the logic generator folds a cell, and the row
``unbuilt:cell:decoder_timing:fold`` lists it.
