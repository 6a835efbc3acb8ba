Gain-cell tile and cell matrix
==============================

The tile
--------

Each bit is one gc_tile: the write transistor WT (0.15/0.13 um) and the read transistor RT
(0.3/0.3 um), both sg13_lv_pmos in the n-well at VDD, and the storage-node capacitor C_X. RT is
short so that it reads fast, and C_X gives the storage node SN its capacitance. C_X is wiring
only, so LVS sees the two transistors and extraction measures the capacitor (Gain-cell study,
section The capacitor).

The devices stand vertically along the bottom edge, with the channel along the bitlines, so that
their diffusion contacts fall on that edge and are shared with the row mirrored below. SN runs on
Metal1 from the WT drain to a poly contact on RT's gate, drawn out to the left of RT. The rest of
the tile, about three quarters of its height, holds C_X.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Where it is drawn
   * - WBL, RBL
     - Metal2, vertical
     - over the WT and RT columns, with Via1 on the shared diffusion contacts
   * - WWL, RWL
     - Metal3, horizontal
     - two tracks over the device band, with stacks on the tile's left and right edges
   * - SN
     - poly, Metal1 to Metal5
     - the WT drain, RT's gate, a Metal1 finger up the middle of the tile, a via stack between
       the bitlines near the top edge, and a comb of a spine and two teeth on Metal4 and Metal5
   * - VDD
     - Activ, Metal1 to Metal5
     - an NWell tie and Metal1 rail on the top edge; Metal1 fingers under both bitlines; a Metal3
       plate over the capacitor; on Metal4 and Metal5 a comb of three teeth and a plate over
       the device band; joined by a via stack on the top-left corner

The capacitor's other plate is VDD. The tile already carries VDD as its n-well, its bulk
terminals and its well tie, so it needs no new net, and every capacitance on SN (junctions, RT's
gate and the fingers) then refers to the one supply. A slow move of VDD moves SN with the n-well
and with the high level of RWL, so RT's gate drive on a read and the junction bias on a hold stay
as they were.

Each SN finger has VDD on both sides and VDD between it and the wordlines. The SN comb hangs from
its spine near the top edge and its teeth end above the Metal4 VDD plate, which covers both
wordline tracks with 0.18 um to spare. The Metal3 VDD plate lies between the combs and the
bitlines, with a closed hole around the SN pad. The VDD teeth on the left and right edges are
shared with the mirrored neighbours, so no SN finger faces another tile's SN.

The tile is drawn to be mirrored in both directions. The tile mirrored to the left shares the
WWL stack, the tile mirrored to the right shares the RWL stack, the row mirrored below shares the
bitline contacts, and the row mirrored above shares the NWell tie, the VDD rail and the top VDD
spine. The VDD via stack sits on the top-left corner and serves four tiles. The tile carries its
own NWell tie so that it also meets the kit's latch-up rule LU.a when it stands alone.

Sizes come from cells/gain_cell.toml, which both the layout generator and the netlist writer
read. Its tile height sets the length of the capacitor's teeth. The schematic is the hand-written
subcircuit cells/gc_tile.spice.

WT may also have several fingers (``fingers`` under [write_transistor], with ``w`` the total), which
the planted faults of the hold bench use. The fingers are stacked up the column under the WBL line.
Each WBL diffusion lands on that line through Via1, each SN diffusion reaches right on Metal1 to
the SN finger, and a poly spine on the left edge, shared with the mirrored neighbour, joins the
gates. A stack taller than the device band makes the tile taller, while the capacitor keeps the
length that the height key gives it, so C_X does not grow with WT (5.15 fF to 5.35 fF to VDD from
8 to 16 fingers, against 6.0 fF for the default). The tile refuses a stack that puts it more than
20 um from its well tie (rule LU.a) or a Metal3 plate over 30 um both ways (rule Slt.c). Fingers of
1 to 38 at 1 um each, narrow fingers down to 0.15 um and WT lengths of 0.13 um to 1.0 um were drawn
as 4 x 4 to 16 x 16 matrices and were clean in the kit's three KLayout decks, outside CI. The sizes
0.15 um in one finger, 2.0 um in 2 and 4, 8.0 um in 8, 14.4 um in 12 and 16 um in 16 also passed
signoff's drc, lvs and pex on a copy of the project.

The cell matrix
---------------

gc_matrix_16x16 holds 16 x 16 tiles, with odd columns mirrored about the vertical axis and odd rows
about the horizontal axis. It is a cell of its own, signed off on its own, and gc_array_16x16 places
it with its drivers and sense path (Periphery). One NWell covers the matrix, ringed by an NWell tie at VDD that takes
each row pair's VDD rail, and a substrate tie at VSS rings the well. WWL and RWL leave on Metal3 to
the left, WBL on Metal2 to the top and RBL on Metal2 to the bottom, where the drivers and the
sense path are placed. Each port is labelled on its metal at its end. Over the matrix, Metal4
and Metal5 belong to the capacitor and the VDD combs, joined from tile to tile across the shared
edges.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - WWL0 to WWL15
     - Metal3
     - write wordlines, one a row
   * - RWL0 to RWL15
     - Metal3
     - read wordlines, one a row
   * - WBL0 to WBL15
     - Metal2
     - write bitlines, one a column
   * - RBL0 to RBL15
     - Metal2
     - read bitlines, one a column
   * - VDD
     - Metal1
     - NWell tie ring and the row pairs' rails
   * - VSS
     - Metal1
     - substrate tie ring

Sizes
-----

The figures below come from ``python -m arnica_cells.build build``, run on
Tue Dec 22 01:04 UTC 2026, and from ``signoff run signoff/gc_array.toml`` on the same build at
01:05 UTC, which gives the area and passed drc, lvs and pex for both cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Tile pitch
     - 1.825 x 3.600 um, 6.57 um2 per bit
   * - Matrix with both tie rings
     - 32.90 x 62.14 um, 2044.4 um2, 7.99 um2 per bit
   * - Time to draw the matrix and its tile
     - 0.01 s

The first tile, with RT 0.4/4.0 um and no C_X, had a pitch of 1.725 x 4.635 um (8.00 um2 per
bit). The short RT makes the tile 0.10 um wider, because the SN contact now sits beside RT's gate
rather than above the write gate, and C_X sets its height.

Other sizes
-----------

The generator takes other device sizes and tile heights. Six of them were drawn as 2 x 2
matrices on Tue Dec 22 01:21 UTC 2026 and run through the kit's three KLayout decks with the
options that signoff uses, outside CI. All six were clean. Only the tile of cells/gain_cell.toml
is signed off.

.. list-table::
   :header-rows: 1

   * - WT W / L um
     - RT W / L um
     - Tile height um
     - Tile width um
   * - 0.15 / 0.13
     - 0.5 / 0.5
     - 3.6
     - 2.015
   * - 0.15 / 0.13
     - 0.3 / 0.13
     - 3.6
     - 1.840
   * - 0.15 / 0.13
     - 0.15 / 0.3
     - 3.6
     - 1.820
   * - 0.15 / 0.13
     - 0.3 / 0.3
     - 3.0
     - 1.825
   * - 0.15 / 0.13
     - 0.3 / 0.3
     - 4.5
     - 1.825
   * - 0.3 / 0.13
     - 0.4 / 0.3
     - 3.6
     - 2.000

The first runs of these sizes found three faults in the generator, all now mended: the bitline
landing was sized from WT alone and came within 0.165 um of a short RT's Metal1, a wider tile
gave the middle VDD tooth more than the 0.39 um up to which rule Mn.b alone spaces it, and a
narrow RT pulled the read bitline too close to fit the SN pad. A tile whose height leaves no room
for the comb, or whose devices need two contacts across, is refused with the rule named.
