Periphery
=========

The periphery turns the matrix into a block that a decoder can drive. Each row has a write
wordline driver and a read wordline driver on the left of the matrix, each column a write bitline
driver above it and a sense path below it. Row cells are one tile high and column cells one tile
wide, and both are mirrored as the tiles are, so every wordline and bitline runs straight from its
driver into the matrix. Every device is an sg13_lv MOS drawn by our own generator, and every cell
is signed off on its own (drc, lvs and pex) as well as inside gc_array_16x16.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Circuit
   * - wwl_driver
     - 22.645 x 3.600
     - input inverter (VDD/VSS), level shifter to VDD/VNEG with latch capacitors, output inverter
       driving WWL
   * - rwl_driver
     - 8.140 x 3.600
     - two-stage buffer from RWL_EN to RWL
   * - wbl_driver
     - 1.825 x 9.140
     - WE and DIN inverters, tristate inverter onto WBL, transmission gate from WBL to VPARK
   * - rbl_sense
     - 1.825 x 13.415
     - discharge NMOS on RBL, sense inverter with a weak long PMOS, two buffer inverters to DOUT
   * - gc_array_16x16
     - 69.15 x 124.73
     - the matrix (gc_matrix_16x16), 16 of each cell above and the park generator (park_gen) with
       its reservoir, 33.69 um2 per bit

The schematics are hand-written subcircuits in cells/, with their sizes in cells/periphery.toml.
Both the netlist writer and the layout generators read that file, so a change of size reaches the
layout and LVS together.

Circuits
--------

Write wordline driver
~~~~~~~~~~~~~~~~~~~~~

WWL idles at VDD and goes to VNEG while WWL_EN is high. An inverter between VDD and VSS makes
ENB. Two PMOS from VDD, gated by WWL_EN and ENB, set a cross-coupled NMOS latch whose sources sit
at VNEG, and the output inverter between VDD and VNEG drives WWL from the latch node XB. The
shifter never holds a static current, and no device sees more than VDD - VNEG (1.40 V) at rest.

The transitions are where the rating is at risk. When WWL_EN rises, XPS1 turns off before XPS2 has
pulled XB up, so X floats at VDD, and XB's rise lifts it through the gate capacitance of XNL2. The
first runs put X 0.36 V above VDD and XNL1 at 1.71 V to 1.75 V (design review, row P1). Two NMOS
capacitors (XC1, XC2, 2 um by 1 um) from X and XB to VNEG now hold the lift to under 0.1 V. A read
raises RWL beside the WWL of the same row, and the two lines share 7.0 fF on the extracted matrix,
half of WWL's wiring. A 1 um output PMOS let WWL overshoot VDD by 0.18 V, so XNO is 4.5 um wide in
three fingers (row P2).

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W/L (um), fingers
   * - XPI, XNI
     - input inverter, WWL_EN to ENB
     - 0.6/0.13, 0.3/0.13
   * - XPS1, XPS2
     - shifter PMOS, gates WWL_EN and ENB
     - 2.0/0.13 in 2
   * - XNL1, XNL2
     - latch NMOS at VNEG
     - 0.3/0.5
   * - XC1, XC2
     - latch capacitors at VNEG
     - 2.0/1.0 in 2
   * - XPO, XNO
     - output inverter, XB to WWL
     - 4.5/0.13 in 3, 1.0/0.13

Read wordline driver
~~~~~~~~~~~~~~~~~~~~

A two-stage buffer raises RWL to VDD while RWL_EN is high. The second stage (6.0/0.13 um PMOS in
four fingers, 3.0/0.13 um NMOS in two) sources the read current of the row and charges the
matrix's 18.7 fF of RWL wiring, so RWL is at 50 % 0.19 ns after RWL_EN at ss.

Write bitline driver
~~~~~~~~~~~~~~~~~~~~

While WE is high, a tristate inverter drives DIN onto WBL through the series pairs XPT1-XPT2
(1.0/0.13 um) and XNT2-XNT1 (0.6/0.13 um). While WE is low it is off, and a transmission gate
(0.6/0.13 um each) parks WBL at VPARK, which the block's park generator drives (Park generator).

Sense path
~~~~~~~~~~

XND (1.0/0.13 um) discharges RBL while RBL_DIS is high. The sense inverter has a weak long PMOS
(0.15/1.0 um) against a 1.0/0.13 um NMOS, which puts its trip point at 0.38 V to 0.46 V, below the
clamp of an all-zero column at every corner. Two inverters buffer S to DOUT, so DOUT follows S and
equals the stored bit: a read of '1' leaves RBL low and DOUT high, and a read of '0' charges RBL
past the trip point and DOUT falls.

Layout
------

Every cell keeps its shapes inside its frame. Shapes that stop short of an edge keep half the
widest space of their layer from it, so that a cell abuts its own mirror image. Each generator was
run through the kit's DRC decks, while it was drawn, with three frames placed as the array places
them (plain, mirrored, plain), and the block's own DRC covers the abutment in every signoff run.

The row cells carry their supplies on vertical Metal2 strips that join from row to row, and the
column cells on horizontal Metal1 rails that join from column to column. WWL and RWL leave the row
cells on the tile's Metal3 tracks, and WWL_EN and RWL_EN enter on two tracks above them. The
write driver's WWL passes over the read driver on its own track. WBL leaves the top cells and RBL
enters the bottom cells on Metal2, on the tile's bitline x.

The write bitline driver has its devices turned so that their gates run across the column, which
lets a PMOS and an NMOS of one inverter share a poly line as in a standard cell. Its gate nets run
up the column on Metal4, and WE and VPARK cross it side by side on Metal3 over the well edge.

Isolated p-well
~~~~~~~~~~~~~~~

Every NMOS of wwl_driver with a terminal on VNEG (XNL1, XNL2, XNO, XC1, XC2) sits in a p-well over
nBuLay, tied to VNEG through its own P+ tie. An NWell ring at VDD covers the nBuLay's edge. The
nBuLay and the ring run from the cell's bottom edge to its top, so the 16 drivers share one
nBuLay stripe, and each row's p-well is closed by the ring where the rows meet. The kit's rules
for it are nmosi.b (1.24 um of nBuLay around every Activ in the well, which fixes the widest NMOS
finger there at 1.025 um in the 3.6 um row), nmosi.c, nmosi.d and NBL.a to NBL.f.

Magic's extraction for this kit reads the nBuLay as its deep n-well and makes the p-well over it a
node of its own, so LVS finds the NMOS there with VNEG as their bulk and XNI with VSS. A copy of the
layout without the nBuLay fails LVS with VSS and VNEG shorted, which is the planted fault
isolated_well_removed that every ``signoff run`` checks.

Assembly
~~~~~~~~

The row cells stand 2.5 um apart and 2.5 um left of the matrix's substrate ring, and the column
cells 1 um beyond the ends of the bitline stubs. The row cells' supply strips run down and up past
the matrix to the column cells' rails, which are drawn out to the left to meet them, with Via1 where
two of one net cross. Metal2 jumpers join the corners of the matrix's two tie rings to the rails.
WE, VPARK and RBL_DIS run along their rows of column cells and are pinned at the left end.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where it is pinned
     - Requirement
   * - VDD, VSS, VNEG
     - Metal2
     - bottom end of the row cells' strips
     - VNEG = VDD - 1.40 V, and it must follow VDD over the whole supply range.
   * - WWL_EN0 to 15, RWL_EN0 to 15
     - Metal3
     - left edge, on each row's tracks
     - From 1.08 V to 1.32 V, WWL_EN must rise and fall no faster than the 0.1 ns edges of the
       block's checks. At 0.9 V these edges take the level shifter of the write wordline driver
       over the 1.5 V rating, and WWL_EN must rise and fall no faster than 0.2 ns edges. Both are
       linear ramps from rail to rail. A drive-1 flip-flop of the kit that drives the pin directly
       is faster, and the level shifter of the write wordline driver then exceeds the 1.5 V
       rating, so the wiring or a buffer must slow the edge.
   * - DIN0 to 15
     - Metal2
     - top edge of each write bitline driver
     -
   * - DOUT0 to 15
     - Metal2
     - bottom edge of each sense path
     -
   * - WE, VPARK, RBL_DIS
     - Metal3
     - left end of their lines
     -
   * - PARK_EN
     - Metal3
     - left edge, at the end of the line from park_gen
     -

Directed check
--------------

``python -m arnica_cells.study.periphery`` runs the netlist that ``signoff extract
signoff/gc_array.toml gc_array_16x16`` writes, at tt, ss and ff, from its pins only. The cycle is
20 ns. Its first half is the discharge phase, with RBL_DIS high and a write's WWL_EN high, and its
second half the sense phase, with a read's RWL_EN high. WE and DIN change only at a cycle's start.
Every edge takes 0.1 ns and VNEG is VDD - 1.40 V. PARK_EN is high from the start, so VPARK comes
from the block's park generator.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Discharge phase
     - Sense phase
   * - 0
     - idle
     - idle
   * - 1
     - write 0x0000 into rows 1 to 14 together
     -
   * - 2, 3
     - write 0x5555 into word 0, then word 15
     -
   * - 4, 5
     -
     - read word 0, then word 15
   * - 6, 7
     - write 0xAAAA into word 0, then word 15
     -
   * - 8, 9
     -
     - read word 0, then word 15

Every corner bit is thus written and read at both levels, and every read of '0' sees an all-zero
column. A bit counts as an error when DOUT, 0.2 ns before the end of the sense phase, is not past
70 % of VDD for a '1' or below 30 % for a '0'. The read time runs from RWL_EN at 50 % to DOUT at
50 % and the clamp is RBL at the same capture point, in the all-zero columns. The trip point comes
from a DC sweep of RBL on the extracted rbl_sense, and is RBL where DOUT crosses VDD/2. The stress
is benches/stress.py's figure over every device of the run.

The figures below come from the run of Tue Dec 22 18:41 UTC 2026, started as ``make study`` starts
it, on the extraction of the same build, with the park generator in the block.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point (V)
     - Clamp (V)
     - Margin (V)
     - Read of '0' (ns)
     - RBL on a read of '1' (V)
     - Bit errors
     - Stress (V)
   * - tt
     - 0.425
     - 0.848
     - 0.422
     - 1.91
     - 0.141
     - 0 of 64
     - 1.487
   * - ss
     - 0.378
     - 0.733
     - 0.355
     - 2.55
     - 0.117
     - 0 of 64
     - 1.486
   * - ff
     - 0.462
     - 0.918
     - 0.456
     - 1.24
     - 0.155
     - 0 of 64
     - 1.488

The slowest read at every corner is word 0, bit 14. At ss it takes 2.55 ns: RWL reaches 50 %
0.19 ns after RWL_EN, RBL reaches the trip point 1.51 ns after RWL, and the sense path takes the
remaining 0.85 ns. The trip point sits 0.35 V or more below the clamp, and 0.26 V or more above the
highest RBL on a read of '1' (0.12 V to 0.16 V).

The largest stress is at the latch capacitors and latch NMOS of the write wordline drivers, gate
on X against VNEG, as WWL_EN rises (1.486 V at ss in row 2, 1.487 V at tt in row 0, 1.488 V at ff
in row 3). That leaves 12 mV to 14 mV to the rating.

Two second estimates check these figures, and the check fails when one lies outside its bounds.
RBL at the moment DOUT crosses VDD/2 must lie between 0.9 and 1.6 times the DC trip point, since the
buffers add delay while RBL still rises; it is 1.34 to 1.49 times. And a lumped column at ss, with
16 kit RTs held at the storage-node levels that the run had when the slowest read began, the
selected RT's source stepped to VDD in 50 ps, the sense inverter's input devices and the discharge
NMOS, and the extracted 17.1 fF of RBL wiring, must give the block's RBL time to the trip point and
its clamp within 0.67 to 1.5 times. The block takes 1.31 times as long (1.51 ns against 1.15 ns),
and its RWL rises through the driver where the lumped column steps it in 50 ps. The clamps agree
to 0.1 %.

Edge row at 0.9 V
-----------------

``python -m arnica_cells.study.wwl_edge`` runs the wwl_driver and the gc_tile that ``signoff extract``
writes, with 16 tiles on the driver's WWL, at tt, ss and ff with VDD at 0.9 V. VNEG is VDD - 1.40 V,
WBL sits at VDD/2, and RBL and RWL at 0. WWL_EN rises at 1 ns and falls at 6 ns, once with 0.1 ns
edges and once with 0.2 ns edges, and no time step is longer than 5 ps. The stress is
benches/stress.py's figure over every device. The run fails when the 0.2 ns edges take any corner
over the 1.5 V rating. The 0.1 ns edges are not held, and their figures are the reason for the
0.9 V rule in the port table.

The figures below come from the run of Wed Dec 23 20:39 UTC 2026, on the extraction of the same
build.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stress, 0.1 ns edges (V)
     - Stress, 0.2 ns edges (V)
   * - tt, 27 C
     - 1.503
     - 1.472
   * - ss, 125 C
     - 1.509
     - 1.477
   * - ff, -55 C
     - 1.490
     - 1.463

The largest stress falls on XPS2, drain XB against gate ENB, in the first 0.14 ns of the
rising edge. As WWL_EN rises, the gate-drain capacitance of the input inverter lifts ENB above VDD
before the inverter pulls it down, while XB still sits at VNEG, so XPS2 sees VDD - VNEG plus that
lift. At 0.9 V the inverter is slower against the same edge and the lift is larger. Only at ff with
0.2 ns edges does the latch capacitor XC1 see more (gate X against VNEG, 1.463 V).

The hold bench
--------------

benches/hold.sp now drives the block through its own WWL_EN, WE and DIN and holds RBL_DIS high
(Hold bench). WWL_EN falls at mid-cycle and WE half a cycle later, as the sequencer will do it.
Every hold row kept its status (Hold bench, section Results), and hold_stress rose from 1.406 V
to 1.482 V, at the latch capacitor of a write wordline driver as in the directed check.

Not covered
-----------

- The counted pattern bench, with its access, bit-error and stress rows over mismatch samples,
  comes with the decoders and sequencer. gc_array:spec:access stays open until then.
- The directed check runs no mismatch samples and no crossings of the corners.
- The stress figures leave 12 mV to 18 mV to the rating. The check uses 0.1 ns edges on WWL_EN and
  the hold bench 0.2 ns. With edges faster than 0.1 ns the extracted driver exceeds the rating.
  At 0.9 V, 0.1 ns edges exceed it too.
- The cells have no LEF view yet, and the antenna and density rules were not run.
