Gain-cell tile and cell matrix
==============================

The tile
--------

Each bit is one gc_tile: the write transistor WT (0.15/0.13 um) and the read transistor RT
(0.4/4.0 um), both sg13_lv_pmos in the n-well at VDD. RT is long because its gate is the storage
node. It must give C_SN of 2.5 fF or more with alpha, the share of a read edge that couples into
SN, at 0.05 or less (Gain-cell read transistor sizing, section Results). Both devices stand
vertically, with the channel along the bitlines, so that their diffusion contacts fall on the
tile's bottom edge.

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
     - across the tile, with contact stacks on its left and right edges
   * - SN
     - Metal1 and poly
     - from the WT drain to a poly contact on the RT gate, above the WT gate
   * - VDD
     - Metal1, horizontal
     - a rail across the tile over an NWell tie beside RT

The tile is drawn to be mirrored in both directions, and neighbours share what lies on its edges.
The tile mirrored to the left shares the WWL stack (poly contact, Via1, Via2), the tile mirrored to
the right shares the RWL stack, and the row mirrored below shares the WBL and RBL diffusion
contacts. Every other shape keeps half a spacing from the edges. The tile carries its own NWell tie
so that it also meets the kit's latch-up rule LU.a when it stands alone.

Sizes come from cells/gain_cell.toml, which both the layout generator and the netlist writer read.
The schematic is the hand-written subcircuit cells/gc_tile.spice.

The cell matrix
---------------

gc_array_16x16 holds 16 x 16 tiles, with odd columns mirrored about the vertical axis and odd rows
about the horizontal axis. One NWell covers the matrix, ringed by an NWell tie at VDD that takes
each row's VDD rail, and a substrate tie at VSS rings the well. WWL and RWL leave on Metal3 to the
left, WBL on Metal2 to the top and RBL on Metal2 to the bottom, where the drivers and the sense
path will be placed. Each port is labelled on its metal at its end.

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
     - NWell tie ring and the tiles' rails
   * - VSS
     - Metal1
     - substrate tie ring

Sizes
-----

The figures below come from ``python -m arnica_cells.build build``, run on
Mon Dec 21 23:22 UTC 2026, and from ``signoff run signoff/gc_array.toml`` on the same build, which
gives the area.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Tile pitch
     - 1.725 x 4.635 um, 8.00 um2 per bit
   * - Matrix with both tie rings
     - 31.13 x 78.70 um, 2449.9 um2, 9.57 um2 per bit
   * - Time to draw the matrix and its tile
     - 0.01 s

The long RT sets the tile's height, and so its area. A shorter RT with more capacitance from its
width would halve the area but raise alpha past 0.05.
