==========
Primitives
==========

1. Design
=========

Every primitive is drawn by one finger-row drawer, ``severn.layout.mos``. A
row places its gates on a fixed contacted pitch (0.64 um at L = 0.35 um, 0.79 um
at L = 0.5 um), with shared source and drain strips between them. Each strip
carries a column of licon and mcon at a 0.36 um pitch under a li1 strip and a
0.26 um met1 strip, which also holds a via1. A contacted gate end holds licon,
a li1 pad, mcon and a 0.26 um by 0.32 um met1 pad, under a shared npc band. At
L = 0.15 um the pitch is 0.52 um, and the strip met1 of an n row stops 10 nm
short of the diffusion edge to keep 0.14 um from the pads. The row draws its
own nsdm or psdm (0.125 um past the diffusion), lvtn for lvt devices (0.18 um
past the gates) and, for p devices, an nwell. The guard ring draws the nwell
around the whole of a p cell.

Every row ends in a dummy gate on each side. A dummy's gate is on the rail
(VSS for n, VDD for p), tied on met1 to the guard ring, and both of its strips
are on the net of the strip that it shares. The schematic view holds these
dummies as devices, because signoff's LVS drops a dummy only when its gate,
source and drain are one net. A dummy row, whose gates and strips are all on
the rail, is the exception: LVS drops it, and the schematic leaves it out.

Each generator takes one frozen parameter record from ``severn.params`` and
writes both views from it: ``python -m severn.schematic OUT`` and
``python -m severn.layout OUT``. Sizes are in um, W per finger.

2. Matched pair
===============

The pair has a shared source S, drains DA and DB, gates GA and GB and the rail
as its bulk. Its parameters are given below.

.. list-table::
   :header-rows: 1

   * - parameter
     - values
   * - device
     - nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt
   * - w, l
     - finger width and length, each a multiple of 10 nm, at or above the
       device minimum
   * - fingers
     - per device; 2 for the common-centroid style
   * - style
     - common_centroid or interdigitated
   * - order
     - interdigitated gate order such as ABBA; the two gates beside a drain
       strip belong to one device
   * - dummies
     - dummy gates at each end of a row, at least 1

The pair's ports are given below.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - DA, DB
     - drains
   * - GA, GB
     - gates
   * - S
     - common source
   * - VSS or VDD
     - bulk and guard ring

The two styles are drawn as follows.

.. list-table::
   :header-rows: 1

   * - style
     - rows
     - routing
   * - common_centroid
     - AB over BA, one finger a row for each device
     - Drains on met2 over each row. Between the rows a point-symmetric window
       crosses gate A in poly and gate B in li1, drain A on met2 and drain B
       on met3. The source runs straight through on met1.
   * - interdigitated
     - one row in the given order, such as ABBA
     - Drains and source joined by met2 tracks over the row, gates by two
       met2 tracks in each contacted end band.

Each gate of the interdigitated pair is contacted at both ends. In the
common-centroid pair each finger is contacted at its outer end. Gate B is also
contacted at its inner ends inside the window, and gate A runs through the
window in poly from one finger to the other, so both gate straps are contacted
at both of their ends.

3. Cross-coupled pair
=====================

Device A has its drain on X and its gate on Y, and device B the reverse. The
pair's parameters are those of the matched pair without the order, with these
styles and finger counts.

.. list-table::
   :header-rows: 1

   * - style
     - fingers a device
     - rows
     - symmetry
   * - common_centroid
     - 2
     - AB over BA, one finger a row
     - equals its 180 degree rotation
   * - interdigitated
     - 1
     - one AB row
     - equals its mirror image outside its window
   * - interdigitated
     - 2
     - one ABBA row
     - equals its mirror image, with no window
   * - stacked
     - 1
     - A over B, each on its own source
     - equals its 180 degree rotation with X and Y exchanged

The ports are X, Y and the rail, with the common source S, or SA and SB for
the stacked style.

In the common-centroid pair both gates are contacted at their inner ends,
inside a window between the rows. X crosses the window on met1 from B's pads
to a bar on the centre line and drops to met2 1.25 pitches out, on its way to
the outer X drain strips. Y leaves A's pads on via1 and runs on met2 to the
outer Y strips, with a met2 link through the centre from row to row. The
source passes over both on met3. The window is part of the generator's record
(``canvas.window``), and outside it each row is the mirror image of the other
with X and Y exchanged. Because met1 carries more capacitance than met2, the
outer Y drain strip runs on 0.16 um into the window as a balancing stub.

The one-row AB pair is the upper half of the common-centroid crossing, drawn
under its row. Its ring keeps 0.4 um more from X's bar, which would otherwise
couple to the ring alone, and its Y stub is 0.75 um long.

In an ABBA row each device maps onto itself in the mirror, so no crossing is
needed. B's gates are joined over the row to A's drains on met2, A's gates
under the row to B's drain, and the source runs over the row on met3. X then
holds four drain strips against Y's one (X carries 1770 aF of wiring against
Y's 1274 aF in the extraction of the ``make test`` run of 2026-12-24), so this
style suits a pair whose drains are not a latch's balanced nodes.

The stacked pair is the series-switch form of design review V5. A row holding
both devices would need a gate between two different nets, so each device has
a row of its own with its end dummies. Each gate leaves its pad on met1 to one
side and drops into the other row's drain strip, and the cell equals its 180
degree rotation with X and Y exchanged, which makes the two nets' wiring equal.

A window must lie inside the cell and be centred on its vertical axis;
``check_window`` refuses any other.

4. Current mirror
=================

The reference R has its gate and drain on REF, and the output O its drain on
OUT. A unit is two fingers that share a drain strip, so R has two fingers and
O has 2N. The devices are interleaved in one row on a common source, with R
in the centre for an even N and split over the two ends of the row for an odd
N, so R's centroid lies on O's. The parameters are device, w, l, ratio (N, a
whole number of at least 1) and dummies. The ports are REF, OUT, S and the
rail.

.. list-table::
   :header-rows: 1

   * - N
     - gate order
     - row starts on
   * - 1
     - ROOR
     - REF
   * - 2
     - OORROO
     - S
   * - 3
     - ROOOOOOR
     - REF
   * - 4
     - OOOORROOOO
     - S

Every gate is contacted at its top end, and the active pads are joined on a
met1 bar. The source strips run down out of the diffusion onto a met1 bar
below the row, the OUT strips are joined by a met2 track over the row, and
each REF strip rises on met2 to a via1 on the gate bar. For an odd N that via
lands on the nearest active pad, because the end REF strip is only 0.135 um
from a dummy pad. The cell equals its mirror image about its vertical axis.

5. Dummy rows
=============

A dummy row is a full row of dummy gates beside a device group, at the group's
poly pitch and finger width, with as many gates as the group's row, so it spans
the group. It stands on its own diffusion island, with every gate and strip on
the group's rail. The gates are contacted on the side away from the group, and
one met1 plate joins the strips and the pads to the guard ring.

The helper ``WithDummyRows`` takes a matched pair and draws it with a dummy row
above, below or both (0 or 1 on each side) inside one guard ring. A dummy row
stands clear of the group's gate contacts by poly.2 from its end caps, by m1.2
from its strips and by licon.14 from its diffusion. The group's own end dummies,
whose outer pads then face a dummy row, are tied to the ring's sides instead.

6. Guard ring
=============

A ring is a closed band of tap 0.29 um wide with li1 and met1 over its whole
length, contacted along every side, in psdm (p-tap, on VSS) or in nsdm and
nwell (n-tap, on VDD). Its parameters are the kind and the clear opening. A
bare ring holds no device, which signoff's LVS refuses, so the rings are
written and tested but signed off only inside the other cells.

7. Signed-off instances
=======================

The cells below are listed in ``signoff/sram16.toml`` with the sizes of
``severn.params``. Width and height are the cell's bounding box, implants and
nwell included, from ``make layouts``. The area and the extracted wiring are
the figures of the ``signoff run`` of ``make test`` on 2026-12-24, in which
every cell passed both DRC engines, LVS with pins and sizes, and extraction.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - W a finger, L (um)
     - fingers a device
     - width x height (um)
     - area (um^2)
     - wiring (fF)
   * - matched_pair_cc_n
     - nfet_01v8_lvt
     - 1.25, 0.35
     - 2
     - 4.37 x 6.19
     - 27.05
     - 5.25
   * - matched_pair_cc_p
     - pfet_01v8_lvt
     - 1.25, 0.35
     - 2
     - 4.48 x 6.46
     - 28.94
     - 10.33
   * - matched_pair_id_n
     - nfet_01v8_lvt
     - 1.0, 0.35
     - 2 (ABBA)
     - 5.65 x 3.93
     - 22.20
     - 4.25
   * - matched_pair_cc_n_std
     - nfet_01v8
     - 0.84, 0.15
     - 2
     - 3.89 x 5.17
     - 20.11
     - 4.33
   * - matched_pair_id_p_std
     - pfet_01v8
     - 1.0, 0.15
     - 2 (ABBA)
     - 5.04 x 4.14
     - 20.87
     - 7.91
   * - cross_coupled_cc_n
     - nfet_01v8_lvt
     - 0.5, 0.35
     - 2
     - 4.37 x 4.47
     - 19.53
     - 3.73
   * - cross_coupled_cc_p
     - pfet_01v8_lvt
     - 0.5, 0.35
     - 2
     - 4.48 x 4.76
     - 21.32
     - 7.57
   * - cross_coupled_id_n
     - nfet_01v8_lvt
     - 0.5, 0.35
     - 2 (ABBA)
     - 5.65 x 2.53
     - 14.29
     - 3.11
   * - cross_coupled_ab_n
     - nfet_01v8_lvt
     - 1.0, 0.35
     - 1 (AB)
     - 4.37 x 3.85
     - 16.82
     - 2.11
   * - cross_coupled_split_n
     - nfet_01v8_lvt
     - 1.0, 0.35
     - 1 (stacked)
     - 3.73 x 5.23
     - 19.51
     - 2.50
   * - current_mirror_n_1to2
     - nfet_01v8_lvt
     - 1.0, 0.5
     - R 2, O 4
     - 8.13 x 3.03
     - 24.63
     - 5.09
   * - current_mirror_p_1to4
     - pfet_01v8_lvt
     - 1.0, 0.5
     - R 2, O 8
     - 11.40 x 3.22
     - 36.71
     - 14.38
   * - input_pair_rows
     - nfet_01v8_lvt
     - 1.25, 0.35
     - 2, with a dummy row above and below
     - 4.37 x 10.25
     - 44.79
     - 5.24

The pictures below are rendered by KLayout from the built GDS with the kit's
layer colours, by ``make pictures``, which writes ``doc/pictures``. The
implant, lvtn and npc layers are hidden so that the devices show.

.. figure:: pictures/cross_coupled_cc_n.png
   :width: 50%

   cross_coupled_cc_n

.. figure:: pictures/cross_coupled_cc_p.png
   :width: 50%

   cross_coupled_cc_p

.. figure:: pictures/cross_coupled_id_n.png
   :width: 60%

   cross_coupled_id_n

.. figure:: pictures/cross_coupled_ab_n.png
   :width: 50%

   cross_coupled_ab_n

.. figure:: pictures/cross_coupled_split_n.png
   :width: 50%

   cross_coupled_split_n

.. figure:: pictures/current_mirror_n_1to2.png
   :width: 80%

   current_mirror_n_1to2

.. figure:: pictures/current_mirror_p_1to4.png
   :width: 100%

   current_mirror_p_1to4

.. figure:: pictures/input_pair_rows.png
   :width: 50%

   input_pair_rows

.. figure:: pictures/matched_pair_cc_n.png
   :width: 50%

   matched_pair_cc_n

.. figure:: pictures/matched_pair_cc_p.png
   :width: 50%

   matched_pair_cc_p

.. figure:: pictures/matched_pair_id_n.png
   :width: 60%

   matched_pair_id_n

.. figure:: pictures/matched_pair_cc_n_std.png
   :width: 50%

   matched_pair_cc_n_std

.. figure:: pictures/matched_pair_id_p_std.png
   :width: 60%

   matched_pair_id_p_std

8. Column pitch
===============

The common-centroid pairs, the cross-coupled pairs in common-centroid, AB and
stacked form, and the input pair with its dummy rows all fit the 5.0 um column
pitch. The cells below do not, and each is listed on the pending row
``unbuilt:layout:sense_amp``. ``tests/test_pitch.py`` holds every listed cell
to the pitch and marks these as expected misses.

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - reason
   * - matched_pair_id_n, cross_coupled_id_n
     - 5.65
     - an ABBA row of two fingers a device with its end dummies, in a ring of
       its own
   * - matched_pair_id_p_std
     - 5.04
     - the same row at L = 0.15 um, in an n-tap ring
   * - current_mirror_n_1to2
     - 8.13
     - eight gates at L = 0.5 um
   * - current_mirror_p_1to4
     - 11.40
     - twelve gates at L = 0.5 um

A tail or precharge pair of the ABBA form must therefore share a ring with its
neighbours in the sense amplifier, or use one finger a device.

9. Capacitance balance
======================

The drains of a common-centroid pair and the two nodes of a cross-coupled pair
must carry equal capacitance. The own check ``severn.checks.capacitance`` (run
by ``make test`` as ``make balance``) reads the netlists that
``signoff extract`` writes and fails when the two totals differ by more than
10 aF. It counts the wiring capacitors of the extraction, not the junctions of
the devices. The ABBA cross-coupled pair is left out, because its X and Y are
not drawn to match. The table gives the totals of the ``make test`` run of
2026-12-24.

.. list-table::
   :header-rows: 1

   * - cell
     - nets
     - totals (aF)
     - difference (aF)
   * - matched_pair_cc_n
     - DA, DB
     - 1780.4, 1777.9
     - +2.5
   * - matched_pair_cc_p
     - DA, DB
     - 1814.0, 1818.2
     - -4.1
   * - matched_pair_cc_n_std
     - DA, DB
     - 1443.1, 1441.2
     - +1.9
   * - input_pair_rows
     - DA, DB
     - 1787.1, 1794.5
     - -7.4
   * - cross_coupled_cc_n
     - X, Y
     - 2128.9, 2131.2
     - -2.3
   * - cross_coupled_cc_p
     - X, Y
     - 2168.6, 2166.4
     - +2.2
   * - cross_coupled_ab_n
     - X, Y
     - 1184.9, 1184.8
     - +0.0
   * - cross_coupled_split_n
     - X, Y
     - 1036.5, 1036.5
     - +0.0

In the matched pairs drain B's met3 crossing and via2 stacks carried 71 aF more
than drain A's met2 one in matched_pair_cc_n, so a met2 stub of 0.34 um on the
outer end of each of drain A's row segments makes it up. In
cross_coupled_cc_n X carried 94 aF more than Y while its met1 bar ran the full
two pitches each side to the outer X strips, and 35 aF more once the bar
dropped to met2 1.25 pitches out. The 0.16 um stub on Y's outer strip makes up
the rest. The planted faults
``drain_stub_removed`` and ``y_stub_removed`` take each stub away, and the
check must then fail. The gates are not balanced. GA carries 30 aF more than
GB in matched_pair_cc_n, and GB 88 aF more than GA in matched_pair_cc_n_std,
which is small against a bitline but is listed with the sense amplifier
layout.

10. Column cells
================

The precharge and the write driver sit at the ends of a bitline column. Each
is exactly the 5.0 um pitch wide, from -2.5 um to +2.5 um about the column
centre, with BL and BLB on 0.20 um met2 at -1.10 um and +1.10 um over the whole
height, so that they abut the bitcell column without a jog. The rails and the
control lines PCHB and WE are met1 across the whole width and join in the next
column. Each cell ties its own wells under its rails. Every shape but the
bitlines stays 0.17 um inside the top and bottom edges, and on the side that
faces the array (PCHB's side of the precharge, WE's side of the write driver)
the nwell stays 0.635 um inside, half of nwell.2a.

The ports are given below.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - function
   * - precharge
     - BL, BLB, PCHB, VDD
     - PCHB low pulls BL and BLB to VDD and joins them
   * - write_driver
     - BL, BLB, WE, D, VDD, VSS
     - WE high pulls BLB low for D = 1 and BL low for D = 0

The precharge is one p row of 1.0/0.15 um fingers, three for each pull-up and
one for the equaliser. Two fingers a pull-up left the extracted bitline 13.6 mV
below VDD after a 1 ns restore at ss_cold, against the 10 mV of the
bitline_restore row (the write bench datasheet, section 5). Each finger is a
device of its own in the schematic, because ngspice bins an nf = 2 device on
its total width unless wnflag is set, which gave it a third less current than
the two fingers that Magic extracts. The write driver holds two 2.0/0.15 um n
devices in series from each bitline to VSS, WE's next to the bitline, and a
0.42/0.84 um inverter that makes DB. D must settle 0.3 ns before WE rises at
ss -40 C, because the inverter's pull-up is slow there (the write bench
datasheet, section 7). The write time and restore of the column are in the
write bench datasheet. The footprints and the wiring capacitance below are the
figures of a ``signoff run`` of the drawn cells at commit 3c49912.

.. list-table::
   :header-rows: 1

   * - cell
     - width x height (um)
     - wiring (fF)
   * - precharge
     - 5.0 x 2.795
     - 5.37
   * - write_driver
     - 5.0 x 6.825
     - 8.42

.. figure:: pictures/precharge.png
   :width: 60%

   precharge

.. figure:: pictures/write_driver.png
   :width: 60%

   write_driver

11. Logic cells
===============

The address latch and the decoder timing cell are drawn by one generator,
``severn.layout.logic``, from the gate lists of ``severn.plan``
(``latch_gates`` and ``timing_gates``), which also give their netlists. A gate
list may hold inverters, NAND2, NOR2 and clocked inverters of any size, so a
change of stage count or widths needs no new layout code.

Gates are placed left to right in the order of the list, in rows of the
bitcell's 3.82 um pitch between the centres of a VSS rail below and a VDD rail
above. Each rail is 0.48 um of met1 over a tap strip that ties its well. The n
diffusions hang from one top edge and the p diffusions stand on one bottom
edge, so every gate's poly runs from the n device to the p device through a
single row of contacted heads between them. A device wider than 1.0 um (n) or
1.25 um (p) is split into the fewest equal fingers on the 10 nm grid, and each
finger is also a device of its own in the netlist, for the reason given for
the precharge in section 10. The 6.0 um pull-ups of the timing cell's buffers
are five fingers of 1.2 um.

Strips lie on a 0.64 um pitch, so that a met2 riser and its via fit on every
strip. The inputs of a gate are joined on met1 bars over their heads, and
every strip of a routed net rises on met2 into a channel beside the row, where
one horizontal met1 track for each net joins the risers at a 0.40 um track
pitch. A series stack of several fingers repeats its inner node, which is then
joined in the channel like any other net. A NAND2 or NOR2 keeps a free slot at
each end for its input vias, and a clocked inverter draws its n and p halves
side by side.

A cell wider than 40 um is folded into two rows that face one channel, the
upper row mirrored so that its p devices are next to the channel. The timing
cell's drivers need more than two such rows hold, so it is 74.9 um wide; the
generator folds into no more than two rows yet, and the open list names it. Where a
riser of the lower row meets one of the upper row, the lower net's track is
placed below the upper net's. The rails of the two rows are joined by met2
straps at the left end of the cell. Every signal port leaves on met2 up to the
cell's top edge, so that the decoder column above can continue it, and a port
of the lower row crosses the upper row in a column where it holds no met2. The
rails are labelled on the lower row's met1. The decoder's cells stand beside
the array, so ``tests/test_pitch.py`` does not hold them to the 5.0 um column
pitch.

The two cells are given below. Width and height are the bounding box, implants
and wells included. The area and the extracted wiring are the figures of
``signoff run signoff/sram16.toml`` in the tree of the commit that added the
decoder column's layout, in which both cells passed the KLayout and Magic
DRC, LVS with pins and sizes, and extraction.

.. list-table::
   :header-rows: 1

   * - cell
     - rows
     - gates
     - devices
     - tracks
     - width x height (um)
     - area (um^2)
     - wiring (fF)
   * - address_latch
     - 1
     - 6
     - 46
     - 4
     - 33.29 x 6.07
     - 202.07
     - 57.24
   * - decoder_timing
     - 2
     - 12
     - 275
     - 10
     - 74.89 x 12.80
     - 958.59
     - 302.21

The ports are at the positions below, in um from the centre of the lower VSS
rail at the first strip, so that each bounding box starts at (-0.325, -0.27).
Signal ports are labelled on their met2 line 0.16 um below the top edge.

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - layer
     - x (um)
     - y (um)
   * - address_latch
     - EN, D, Q, QB
     - met2
     - 0.64, 7.68, 26.88, 30.08
     - 5.64
   * - address_latch
     - VSS, VDD
     - met1
     - 16.32
     - 0.00, 3.82
   * - decoder_timing
     - WLENB_R, CLK, CLKF, WLEN_R, SEL_R
     - met2
     - 2.56, 3.20, 12.16, 13.44, 20.48
     - 12.37
   * - decoder_timing
     - WLEN_L, WLENB_L, PCH, SEL_L, LEN
     - met2
     - 38.40, 42.24, 46.72, 63.36, 67.84
     - 12.37
   * - decoder_timing
     - VSS, VDD
     - met1
     - 37.12
     - 0.00, 3.82

.. figure:: pictures/address_latch.png
   :width: 80%

   address_latch

.. figure:: pictures/decoder_timing.png
   :width: 100%

   decoder_timing

12. Row decoder
===============

The row decoder is one row of the clocked NOR local decoder, drawn at the
bitcell's row height of 3.82 um so that 16 rows stack beside the two arrays
and mirror about their rails as the bitcell rows do. VSS runs on met1 along
the bottom edge and VDD along the top one, each 0.30 um inside the cell, over
a p-tap strip and an n-tap strip that tie the wells. The n devices stand in a
row above VSS and the p devices in one nwell below VDD, which runs to both
sides and merges with the bitcells' nwell. The gate contacts of both rows
share one band between them. LWL_L and LWL_R leave on met1 at the bitcell's
word line, 0.44 um to 0.67 um from the VSS edge, at the left and the right
side.

From left to right the cell holds the left word-line driver, the inverter,
the foot and the four address devices, and the right driver, which is the
left one mirrored. Each driver's pfets share their first gates with its NORB
nfets, and its release nfets are contacted inside the n row, under the pfets.
Each address device sits under its bit's two address tracks, 0.8 um from the
next, and its gate contact is the X stub of its bit. Because the band is full
of stubs there, the p devices between the inverter and the right driver stand
in a low row that is contacted at its top end, which limits it to 0.42 um. The
row holds the foot precharge MPF, the precharge MPRE on the same diffusion
and the keeper MKEEP on one of its own. Source and drain strips carry licon
and li1 only. They join on horizontal met1 lanes through mcons, and li1
columns carry LWL, NORB, NOR and FOOT through the band. Note that the 0.8 um
pitch gives NOR 1.56 um^2 of drain, about 0.56 um^2 more than the contacted
pitch would.

MPF opens the low row, right of the inverter, and its VDD strip is the first
strip of the precharge. FOOT rises to its drain on an li1 column from lane
T0, in the gap between the inverter and the foot, where the band holds no
gate contact. The column keeps li.3 and ct.2 from the foot's first strip, so
the foot and the address devices stand at least 0.36 um right of it. The
generator shifts them further in 10 nm steps over one period of the address
strips (1.6 um) and keeps the narrowest cell. At the default sizes they stand
0.52 um right of MPF's drain, which brings the NOR column from the drain of
MA2 and MA3 directly under the keeper's drain strip, so the keeper needs no
gap for it. PCH reaches the gates of MPF and MPRE on one met1 bar at their
contacts.

The ports are given below, with x from the cell's left edge at the default
sizes. The address tracks are drawn by the decoder column, and the cell
leaves their region free of met2. Each X stub is 0.66 um by 0.32 um of met1
centred at y = 1.865 um across both tracks of its bit, so that the column
picks a row's literal with one via1 at either track.
``severn.layout.row_decoder.tracks`` and ``stub_y`` return these positions
for any sizes.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - x (um)
     - tied to
   * - WLEN_L, WLEN_R
     - met2 track, full height
     - 1.14, 11.71
     - the drivers' pfet sources
   * - WLENB_L, WLENB_R
     - met2 track, full height
     - 1.96, 10.89
     - the release gates
   * - CLKF
     - met2 track, full height
     - 5.32
     - the foot gates
   * - PCH
     - met2 track, full height
     - 5.90
     - the precharge and foot precharge gates
   * - A0, AB0 ... A3, AB3
     - met2 tracks of the column
     - 6.30 to 9.10, 0.40 apart
     - X0 to X3 by one via1 a bit
   * - X0 to X3
     - met1 stub
     - 6.17 to 6.83 for X0, then 0.80 apart
     - the address gates
   * - LWL_L, LWL_R
     - met1 at the word line
     - left and right edge
     - the drivers' drains
   * - VSS, VDD
     - met1 rail on the edge
     - full width
     - the taps and sources

Each device is split into the fewest equal fingers that its row holds, and
each finger is a device of its own in both views
(``severn.plan.decoder_fingers``), because ngspice bins an nf > 1 device on
its total width. The rows allow fingers of up to 1.0 um in the n row,
1.03 um in the p row, 0.42 um in the low p row and 0.45 um for the release
devices. The default sizes split as shown below.

.. list-table::
   :header-rows: 1

   * - device
     - W (um)
     - fingers
   * - MDPL, MDPR (driver pfets)
     - 3.0
     - 3 of 1.0
   * - MFOOT
     - 2.0
     - 2 of 1.0
   * - MPRE
     - 1.68
     - 4 of 0.42
   * - MRNL, MRNR (release nfets)
     - 0.84
     - 2 of 0.42
   * - MA0 to MA3, MDNL, MDNR
     - 1.0
     - 1
   * - MINVN, MINVP
     - 0.84
     - 1
   * - MPF, MKEEP
     - 0.42
     - 1

The generator refuses an address device wider than the n row, a size that
does not split into fingers of at least the device minimum on the 10 nm grid,
and more driver or inverter nfet fingers than pfet fingers, whose gates they
share. The cell is 12.85 um by 3.82 um (49.09 um^2) at the default sizes,
0.16 um wider than it was without MPF.

The cell was signed off with ``signoff run --only drc,lvs,pex -j 2 -v`` on a
configuration that includes ``signoff/sram16.limits.toml`` and lists this
cell alone. It passed the KLayout and Magic DRC, LVS with 26 devices and 14
ports, and extraction with 19.39 fF of wiring (5.10 fF on NORB, 2.72 fF on
NOR, 2.21 fF on FOOT, 1.65 fF on each word line). ``tests/test_row_decoder.py``
places it between two bitcells in two rows mirrored about their VDD rail,
with the address tracks and one via1 a bit and row, and the kit's KLayout
deck finds nothing there. Magic's full rules found nothing in the same
assembly. Ten other sizings, among them two MPF fingers, four driver
fingers, three foot fingers, a foot narrower than the address devices and
two keeper fingers, passed DRC, LVS and extraction in the same way.

.. figure:: pictures/row_decoder.png
   :width: 100%

   row_decoder
