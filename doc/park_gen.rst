Park generator
==============

park_gen holds every write bitline at VPARK between accesses. A string of eight equal rppd units
runs from VDD to VSS and is tapped four units above VSS, so the park level is k VDD with k = 0.5,
0.6 V at 1.2 V. A 5-transistor OTA wired as a follower copies the tap onto VPARK, and VPARK feeds
the park switches of all 16 write bitline drivers. A reservoir of MOS capacitors on VPARK takes up
the charge of the bitlines that are parked when WE falls. PARK_EN switches the OTA's bias on and
off. The string always draws its current.

We chose k = 0.5 because the hold bench parked the bitlines at VDD/2 from a source and kept its
whole 60 us window at every corner, with a written '0' at 0.2 V to 0.3 V and a '1' at 1.1 V to
1.3 V on either side of it (Hold bench). The retention sweep against park level
(unbuilt:stretch:retention_ratio_park) will revisit it. A new k is a new tap in cells/park_gen.toml,
and the common-centroid order of the string follows from it.

Circuit
-------

The tap drives XM1, the non-inverting input. XM2 has gate and drain on VPARK, so the loop is
closed at the OTA's output. The mirror XM3-XM4 loads the pair, and XMT sets the tail current from
the diode XMB. XMB is fed from RTOP through a bias resistor of eight string units in series. While
PARK_EN is high, ENB is low, XPS joins RTOP to VDD and XNS is off. While PARK_EN is low, XPS opens
the bias resistor and XNS pulls BIAS to VSS, so the tail and the mirror carry no current and VPARK
floats. The sequencer keeps PARK_EN high while the bitlines are parked.

The reservoir is an NMOS (XCN) with its gate on VPARK over VSS and a PMOS (XCP) with its gate on
VPARK under VDD. At VPARK near VDD/2 both channels are inverted, and each gives about 0.75 pF. The
probe of the park study reads 1.37 pF to 1.71 pF on VPARK over the corners and 0.9 V, the follower
and the park switches included. Without it VPARK has about 40 fF of its own, so a write of all '1'
or all '0' pulled it by 0.37 V to 0.55 V, and the recovering bitlines lifted a floating read bitline
in the next sense phase by up to 32 mV more than after idle cycles (Pattern bench, section Read
after a write).

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W/L (um), fingers
     - Area per device (um2)
   * - XM1, XM2
     - NMOS input pair
     - 4.0/4.0 in 2
     - 16
   * - XM3, XM4
     - PMOS mirror load
     - 5.0/4.0 in 2
     - 20
   * - XMB, XMT
     - bias diode and tail
     - 2.0/2.0
     - 4
   * - XPI, XNI
     - inverter, PARK_EN to ENB
     - 0.5/0.13, 0.3/0.13
     -
   * - XPS, XNS
     - bias switch and clamp
     - 1.0/0.13, 0.3/0.13
     -
   * - XCN, XCP
     - reservoir on VPARK
     - 32/2 in 8, each
     - 64
   * - string
     - 8 rppd units, tapped at 4, 2 dummy units at each end
     - 0.5/20 each
     - 10
   * - bias resistor
     - 8 rppd units in series
     - 0.5/20 each
     - 10

The input and mirror devices are twice and 2.5 times the 8 um2 of the design review's budget, and
the string units twice its 5 um2. The input pair has 4 um channels, for the lower threshold of a long
NMOS as well as for area, since VPARK is only 0.54 V on the ss corner. The mirror's VSG sits near (1 - k) VDD, so both input devices see nearly the same Vds. The
OTA devices, rppd units and string order come from cells/park_gen.toml, which the layout generator
and the netlist writer both read. The schematic is cells/park_gen.spice.

A unit of rppd 0.5 um by 20 um is 10.4 kOhm at the typical sheet resistance of 260 Ohm per square,
with its heads. By hand, the string then draws 1.2 V / 83 kOhm = 14 uA, and the bias resistor about
9 uA into XMB at a VGS near 0.45 V, which XMT copies into the tail. The block thus takes about
14 uA with PARK_EN low and about 32 uA with it high.

Layout
------

park_gen is 48.96 um by 35.78 um inside one substrate guard ring (26.015 um before the
reservoir). The OTA is stacked on the left with the reservoir above it, and their pins face a
channel of vertical Metal3 trunks, one for each net. The two resistor arrays
stand on the right, turned over so that the ends of their chains face a band of Metal2 rows along
the top. The four ports come down to the bottom edge on Metal2.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn by
     - Order, left to right
   * - input pair
     - ``primitives.matched.pair``
     - D A B B A D, two fingers each
   * - mirror load
     - ``primitives.matched.mirror``
     - D A B B A D, two fingers each
   * - tail and bias diode
     - ``primitives.matched.mirror``
     - one finger each, a dummy at each end
   * - reservoir, PMOS then NMOS
     - ``primitives.matched.pair``
     - A B B A A B B A, no dummies, both gates on VPARK and every diffusion on the rail
   * - string
     - ``primitives.resistors.resistor_array``
     - D D A B B A A B B A D D
   * - bias resistor
     - ``primitives.resistors.resistor_array``
     - eight units in a chain
   * - ring
     - ``primitives.guard_ring.guard_ring``
     - substrate tie ring at VSS

In the string, A is a unit between VDD and the tap and B a unit between the tap and VSS. The order
is a palindrome, so both centroids sit at its middle. A tap for which no such order exists, such as
an odd tap of an even string, is refused by ``park_gen.string_order`` with a DrawError. A dummy
finger of a MOS strip has its diffusion on the net of the end column it shares and its gate on the
body, and each one is listed in the schematic (XDI, XDL, XDB, XDT), since LVS counts it.

In gc_array_16x16, park_gen stands 1.5 um above the top ends of the row drivers' supply strips,
mirrored so that its ports face down, with the ports centred over the widest gap between the
strips. VDD and VSS drop on Metal2 to the write bitline drivers' rails. VPARK drops on Metal2 to a
Metal3 line that joins the drivers' VPARK line, which is pinned at the left edge of the block as an
output. PARK_EN drops on Metal2 to a Metal3 line that runs to its input pin at the left edge. With
the reservoir the block is 69.15 um by 124.73 um (8,625 um2), against 114.97 um (7,950 um2) before.

drc, lvs and pex pass for park_gen alone and for gc_array_16x16 with park_gen inside, in
``signoff run signoff/gc_array.toml --only drc,lvs,pex`` of Wed Dec 23 06:04 UTC 2026.

Level and stress
----------------

benches/park.sp runs the extracted park_gen with its 16 write bitline drivers, each loaded with
10 fF of bitline. PARK_EN is high throughout, so the operating point is the settled level, and
``error_mv`` is VPARK minus k VDD there. A transient from that point then writes all '1' and all
'0', 100 ns apart, for the stress of the drivers and the follower as the bitlines are parked. The
park_error row asks for the mean plus and minus three sigma of 30 samples to lie within 15 mV at
each corner. The figures below come from ``signoff run signoff/gc_array.toml`` on a clean clone of
514d42a (Wed Dec 23 06:45 UTC 2026).

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal error (mV)
     - Sample mean (mV)
     - Sample sigma (mV)
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
     - Stress (V)
     - Stress, largest sample (V)
   * - tt, 1.2 V, 27 C
     - -0.44
     - -0.72
     - 1.48
     - -5.15
     - 3.71
     - 1.282
     - 1.289
   * - ss, 1.08 V, 125 C
     - -1.48
     - -1.77
     - 1.44
     - -6.10
     - 2.56
     - 1.159
     - 1.168
   * - ff, 1.32 V, -55 C
     - 1.33
     - 1.05
     - 1.52
     - -3.50
     - 5.60
     - 1.398
     - 1.403

park_error, park_stress and park_stress_mc are met at every corner, park_error with 8.9 mV to spare
and the stress with 0.1 V. The systematic error stays within the 2 mV budget at every corner.
Signoff draws the same 30 seeds at each corner. The reservoir's devices take part of that draw,
so the samples differ from those of the run before the reservoir, whose worst figure was 5.17 mV
at ff. The study's 200 samples at tt give a sigma of 1.87 mV (next section), against 1.48 mV here.

Until this change the bench ran 2.4 us of transient, from PARK_EN rising, and read the level at
1.5 us. With the reservoir the start-up takes up to 202 ns and the level settles to 0.1 mV only
several hundred ns later, so a short transient would have to run longer than before. The level
from the operating point agrees with the step bench's level at 1.5 us within 8 uV at every corner
and at 0.9 V, and the park study fails beyond 0.1 mV. A start near k VDD (``.nodeset``) spares the
operating point its gmin stepping, which took nine tenths of its Newton iterations. A run of the
bench takes 1.0 s in the median under the spec check's load, against 4.9 s for the bench before in
the run next to it, and 1.04 s against 6.0 s side by side on the quiet machine (Pattern bench,
section Run time).

Hand comparison
---------------

``python -m arnica_cells.study.park``, the last step of ``make study``, compares both parts of the
error with a hand estimate and fails when a ratio lies outside 0.67 to 1.5.

The mean is compared with the Vds imbalance of the input pair over the open-loop gain. The
imbalance is D1 minus VPARK at the operating point of the extracted follower. The gain is the AC
gain of the schematic with XM2's gate opened. The figures below come from the study run of
Wed Dec 23 06:19 UTC 2026.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error (mV)
     - D1 - VPARK (mV)
     - Gain
     - Imbalance over gain (mV)
     - Ratio
   * - tt
     - -0.443
     - -14.9
     - 34.8
     - -0.427
     - 1.04
   * - ss
     - -1.704
     - -47.9
     - 29.3
     - -1.637
     - 1.04
   * - ff
     - 1.325
     - 54.1
     - 39.3
     - 1.377
     - 0.96

The study runs park_gen alone at its operating point, and the bench runs it with its 16 bitline
drivers in a transient, which is why the ss error here differs from the bench's by 0.23 mV.

The sigma is compared with the sum in quadrature of three terms: the pair, sqrt(2) x 3.9 mV um /
sqrt(WL); the mirror, sqrt(2) x 2.2 mV um / sqrt(WL) referred to the input by gm(XM3) / gm(XM1);
and the string, VDD x sigma(unit) x sqrt(k (1 - k) / N), with the unit's sheet, width and length
terms from the kit's rppd mismatch parameters. The study draws 200 samples at tt three times, with
every device varying, with the MOS only and with the resistors only.

.. list-table::
   :header-rows: 1

   * - Varying
     - Mean (mV)
     - Sigma (mV)
     - Hand (mV)
     - Ratio
   * - every device
     - -0.393
     - 1.874
     - 2.004
     - 0.93
   * - MOS only
     - -0.212
     - 1.351
     - 1.443
     - 0.94
   * - resistors only
     - -0.366
     - 1.295
     - 1.391
     - 0.93

The hand terms at tt are 1.38 mV for the pair, 0.43 mV for the mirror (gm(XM3) / gm(XM1) = 0.612)
and 1.39 mV for the string, 2.00 mV in all. The pair and the string weigh about the same, so a
smaller error would need both larger devices and longer or more units. The means of the three
draws lie 0.05 mV to 0.23 mV from the nominal -0.44 mV, within 2.5 standard errors of the mean. The
reservoir's devices draw their own mismatch, so these samples are not those of the run before it,
and the MOS terms of the reservoir do not move the level, since no DC current flows through them.

Step response
-------------

When WE falls after a write, 16 bitlines at VDD or at 0 are switched onto VPARK. benches/park_step.sp
runs park_gen with its 16 drivers without mismatch. PARK_EN rises at 20 ns, the level is read at
1.5 us, all '1' is written at 1.6 us and all '0' at 2.0 us, and a stream of 16 writes of all '1',
one in every other 20 ns cycle, follows from 2.4 us. The bench gives the time from PARK_EN or WE at
50 % to the last moment VPARK is more than 2 mV from its level, the largest excursion after each
write, and VPARK's mean offset over the second half of the stream with its peak. ``python -m
arnica_cells.study.park`` runs it at each corner at the corner's supply and at 0.9 V, at the corner's
temperature, and the figures below come from its run of Wed Dec 23 06:19 UTC 2026.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Start-up (ns)
     - Settling after all '1' (ns)
     - Settling after all '0' (ns)
     - Step after all '1' (mV)
     - Step after all '0' (mV)
     - Stream offset (mV)
     - Stream peak (mV)
   * - tt
     - 1.2
     - 145
     - 120
     - 119
     - 94
     - 76
     - 86
     - 130
   * - ss
     - 1.08
     - 181
     - 199
     - 201
     - 92
     - 73
     - 119
     - 158
   * - ff
     - 1.32
     - 102
     - 77
     - 76
     - 99
     - 78
     - 65
     - 115
   * - tt
     - 0.9
     - 183
     - 157
     - 160
     - 76
     - 60
     - 85
     - 120
   * - ss
     - 0.9
     - 202
     - 235
     - 242
     - 80
     - 64
     - 117
     - 151
   * - ff
     - 0.9
     - 144
     - 106
     - 108
     - 70
     - 56
     - 61
     - 94

The reservoir cuts the step from 0.37 V to 0.55 V to 56 mV to 99 mV. The follower then takes
longer to bring VPARK back within 2 mV (up to 242 ns at ss and 0.9 V, against 118 ns before) and
to start up (202 ns against 144 ns), because it charges 1.5 pF with its tail current. The read
after a write does not wait for that. G is sized from what a write adds to the next read (Pattern
bench, section Read after a write), and it is 0. G_START covers the start-up, so the sequencer's
START_HOLDOFF_PS is 210000, 11 cycles at 20 ns, and the park study fails when the start-up at any
corner or at 0.9 V is longer.

In a stream of writes of all '1', one every other cycle, the follower must sink the bitlines'
charge, about 3.6 uA on average, which takes an input difference of tens of mV in a 5-transistor
OTA. VPARK then sits 61 mV to 119 mV above its level, slowest at ss, and comes back once the stream
ends. A stream of back-to-back writes parks nothing and adds no offset. No row of the specification
bounds this offset, and its effect on the retention of the parked cells is not measured.

The study compares each step with a hand value, the charge of the 16 bitlines against VPARK's
level shared with the capacitance on VPARK, and fails when a ratio lies outside 0.67 to 1.5. The
capacitance on VPARK is read at 1 GHz with every bitline driven, and that of a parked bitline at
1 MHz with its driver holding '1' or '0': 10 fF of the bench plus the driver's junctions and the
inner node that the data keeps joined to it, 14.5 fF to 15.1 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - VPARK (fF)
     - Bitline (fF)
     - Step after all '1' (mV)
     - Hand (mV)
     - Ratio
     - Step after all '0' (mV)
     - Hand (mV)
     - Ratio
   * - tt
     - 1.2
     - 1588
     - 15.0
     - 93.7
     - 78.9
     - 1.19
     - 75.6
     - 77.4
     - 0.98
   * - ss
     - 1.08
     - 1463
     - 15.0
     - 91.5
     - 76.4
     - 1.20
     - 73.3
     - 74.5
     - 0.98
   * - ff
     - 1.32
     - 1711
     - 15.1
     - 98.5
     - 81.2
     - 1.21
     - 77.9
     - 80.2
     - 0.97
   * - tt
     - 0.9
     - 1449
     - 14.8
     - 75.9
     - 63.8
     - 1.19
     - 60.2
     - 61.9
     - 0.97
   * - ss
     - 0.9
     - 1370
     - 14.9
     - 79.9
     - 67.3
     - 1.19
     - 63.6
     - 65.1
     - 0.98
   * - ff
     - 0.9
     - 1576
     - 14.8
     - 69.8
     - 59.1
     - 1.18
     - 55.9
     - 57.5
     - 0.97

The step after all '0' is the hand value within 3 %. After all '1' the bench sees about 20 % more,
which the charge that the park switches inject as WE falls would explain, since it adds to a
rising step and takes from a falling one. That is not traced further.

Open-loop gain
--------------

The first design review budgeted an open-loop gain of 80 or more at every corner, so that the
systematic error would stay within 2 mV with a Vds imbalance of up to 0.2 V. The architecture no
longer asks for it. The follower has a gain of 29 to 40, and its mean error, the budget that
counts, is 0.4 mV to 1.7 mV at the three corners, because the mirror's VSG sits near (1 - k) VDD
and the imbalance is 15 mV to 54 mV rather than the 0.2 V the first budget assumed (section Hand
comparison). At 0.9 V the mean error is -2.0 mV to -3.0 mV, just past 2 mV, and no row of the
specification is run there.

Three attempts were made to raise the gain, each by runs of the study's open-loop deck on the
schematic with the sizes edited (2026-12-22, not kept as scripts):

1. The channels of the pair and the mirror from 2 um to 16 um: 28.9 dB to 33.7 dB.
2. A grid over the pair's and mirror's width and length and the tail current: at most about 50
   (34 dB).
3. k = 0.6, which moves the input pair's operating point: 29 dB to 33 dB.

A gain of 80 would need a cascoded or two-stage OTA, which the 5-transistor follower excludes.
