==========
Primitives
==========

1. Design
=========

Every primitive is drawn by one finger-row drawer, ``severn.layout.mos``. A
row places its gates on a fixed contacted pitch (0.64 um at L = 0.35 um), with
shared source and drain strips between them. Each strip carries a column of
licon and mcon at a 0.36 um pitch under a li1 strip and a 0.26 um met1 strip,
which also holds a via1. A contacted gate end holds licon, a li1 pad, mcon and
a 0.26 um by 0.32 um met1 pad, under a shared npc band. At L = 0.15 um the pitch
is 0.52 um, and the strip met1 of an n row stops 10 nm short of the diffusion
edge to keep 0.14 um from the pads. The row draws its own
nsdm or psdm (0.125 um past the diffusion) and, for lvt devices, lvtn (0.18 um
past the gates). The guard ring draws the nwell of p devices.

Every row ends in a dummy gate on each side. A dummy's gate is on the rail
(VSS for n, VDD for p), tied on met1 to the guard ring, and both of its strips
are on the net of the strip that it shares. The schematic view holds these
dummies as devices, because signoff's LVS drops a dummy only when its gate,
source and drain are one net.

2. Matched pair
===============

The pair has a shared source S, drains DA and DB, gates GA and GB and the rail
as its bulk. It is drawn in one of two styles.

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

3. Signed-off instances
=======================

The pairs below are listed in ``signoff/sram16.toml``, with the sizes of
``severn.params``. The drawn widths and heights are the cell bounding boxes,
implants and nwell included, of ``make layouts`` on 2026-12-24. The areas and
extracted wiring capacitances are the figures of the ``signoff run`` of
``make test`` on the same day.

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
     - 5.18
   * - matched_pair_cc_p
     - pfet_01v8_lvt
     - 1.25, 0.35
     - 2
     - 4.48 x 6.46
     - 28.94
     - 10.25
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
     - 4.26
   * - matched_pair_id_p_std
     - pfet_01v8
     - 1.0, 0.15
     - 2 (ABBA)
     - 5.04 x 4.14
     - 20.87
     - 7.91

The five pairs, one or more of each of the drawer's four devices, pass both
DRC engines and LVS with pins and sizes. The bare
rings ``guard_ring_ptap`` and ``guard_ring_ntap`` (a 3.0 um by 2.0 um opening,
3.83 um by 2.83 um and 3.94 um by 2.94 um drawn) are written with the other
cells but are not listed for sign-off, because signoff's LVS refuses a
schematic with no device. The ring generator is signed off inside each pair,
and the tests hold the bare rings closed and contacted.

4. Column pitch
===============

The sense-amplifier-class pair (matched_pair_cc_n, 2.5 um a device in two
fingers at L = 0.35 um, in its p-tap ring) is 4.37 um wide against the 5.0 um
column pitch, and the p pair is 4.48 um. Both fit. An ABBA row of two fingers a
device in a ring of its own is 5.65 um wide and does not fit, so a tail or
precharge pair of that form must share a ring with its neighbours or use one
finger a device. This is listed with the sense amplifier layout.

5. Capacitance balance
======================

The drains of a common-centroid pair must carry equal capacitance, because the
pair integrates on them. The own check ``severn.checks.capacitance`` (run by
``make test`` as ``make balance``) reads the netlists that ``signoff extract``
writes and fails when the totals of DA and DB differ by more than 10 aF, the
bound that the sense amplifier places on DP and DN.

Without compensation, drain B carried 71 aF more than drain A in
matched_pair_cc_n, and swapping the two drains' metals moved the same
difference to drain A. It follows drain B's met3 crossing and via2 stacks. Two
via2 stacks on drain A at the mirrored places overshot to 37 aF the other way
and broke the met3 minimum area. A met2 stub of 0.34 um on the outer end of
each of drain A's row segments was kept. It leaves the cell point-symmetric.
The table gives the totals of the ``make test`` run of 2026-12-24.

.. list-table::
   :header-rows: 1

   * - cell
     - DA (aF)
     - DB (aF)
     - difference (aF)
   * - matched_pair_cc_n
     - 1780.4
     - 1777.9
     - +2.5
   * - matched_pair_cc_p
     - 1814.0
     - 1818.2
     - -4.1
   * - matched_pair_cc_n_std
     - 1443.1
     - 1441.2
     - +1.9

The planted fault ``drain_stub_removed`` takes the stub away, and the check
must then fail. The gates are not balanced. GA carries 30 aF more than GB in
matched_pair_cc_n, and GB 88 aF more than GA in matched_pair_cc_n_std, which
is small against a bitline but is listed with the sense amplifier layout.
