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
     - CLK AND CLKD_s, buffered
     - drives the selected word line
   * - PCH
     - CLK OR WLEN_L OR WLEN_R
     - precharges the NOR nodes
   * - LCK
     - CLK OR CLKD
     - clocks the address latches

On the rising edge each enable waits for the delayed clock, so every
unselected NOR node has fallen before a word line can rise. On the falling
edge the enables fall two gates after CLK, and PCH falls only once CLK is low
and both enable lines have fallen. No NOR node is therefore precharged while
an enable line is high, which was the failure of design review case C1. PCH
is read from the enable lines themselves rather than from the delayed clock,
as the plan has it, because with PCH = CLK OR CLKD the precharge began 0.3 ns
before WLEN_L had fallen at tt on the schematic.

The address latches are transparent while LCK is low. LCK has a driver and an
inverter of its own, so it rises about two gates after CLK, well before PCH,
which carries the 32 precharge gates, and sets the hold time. It falls once
CLKD has fallen, when the falling CLK has already closed both side NANDs, so a
new side select cannot raise the other side's enable. SEL_L and SEL_R are the
latched A4 and its complement, and the chain's NOR2 relies on their being
complements.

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
the decoder bench by ``signoff sim signoff/decoder.toml decoder --corner tt
--schematic`` on the netlist of this library. The NOR node of row 2 falls about 0.3 ns before WLEN_L
rises, and PCH falls only after WLEN_L has.

.. figure:: pictures/decoder_cycle.png
   :width: 90%

   One decoder cycle at tt on the netlist

4. Results
==========

The decoder bench was run by ``signoff sim`` at each corner on the netlist
(``--schematic``) at commit f05d396, whose decoder netlist is the one of this
library. The limits are those the project's own rows will hold once the
column's layout is in the library.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - lwl_glitch_mv
     - at most 120
     - 5.27
     - 4.53
     - 7.91
   * - decode_errors
     - at most 0
     - 0
     - 0
     - 0
   * - wl_width_ns
     - at least 1.0
     - 1.487
     - 1.353
     - 1.544
   * - wlen_margin_ns
     - at least 0.2
     - 0.361
     - 0.347
     - 0.330
   * - nor_restore_mv
     - at most 10
     - 0.00
     - 0.94
     - 4.99
   * - wl_delay_ns
     -
     - 1.129
     - 1.367
     - 1.006
   * - idd_ua
     -
     - 313
     - 275
     - 447

With the extracted bitcell's load on every word line (18.4 to 18.8 fF against
11.0 to 12.0 fF from the netlist) and the decoder still on its netlist, the
same bench gave a width of 1.336 ns at ss_cold and 1.521 ns at ff_hot, and
every other row was met as well.

A first layout of the decoder column passed drc, lvs and pex but, extracted,
missed every row at every corner (decode errors 6 to 31 and no selected pulse
over VDD / 2). With only the three extracted leaf cells in the netlist column
the bench still failed at the hold edge (6 errors at tt), so the cause lies in
the cells, not the column's routing. The latches and the timing cell carry
43 fF of wiring on LCK, which then rises 0.39 to 0.59 ns after CLK against the
0.3 ns hold, and each latched address line carries 24 to 30 fF, which delays
the latched address past the 0.3 ns setup. The LCK driver and the latch
outputs must be made stronger before the column's layout is added to the
library, and the row ``unbuilt:cell:decoder_column`` stays listed until then.
