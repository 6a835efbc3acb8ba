Park generator
==============

park_gen holds every write bitline at VPARK between accesses. A string of eight equal rppd units
runs from VDD to VSS and is tapped four units above VSS, so the park level is k VDD with k = 0.5,
0.6 V at 1.2 V. A 5-transistor OTA wired as a follower copies the tap onto VPARK, and VPARK feeds
the park switches of all 16 write bitline drivers. PARK_EN switches the OTA's bias on and off. The
string always draws its current.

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

park_gen is 48.96 um by 26.015 um inside one substrate guard ring. The OTA is stacked on the left
and its pins face a channel of vertical Metal3 trunks, one for each net. The two resistor arrays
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
output. PARK_EN drops on Metal2 to a Metal3 line that runs to its input pin at the left edge. The
block is now 69.15 um by 114.97 um.

drc, lvs and pex pass for park_gen alone and for gc_array_16x16 with park_gen inside, in the
signoff run of Tue Dec 22 18:17 UTC 2026.

Level and stress
----------------

benches/park.sp runs the extracted park_gen with its 16 write bitline drivers, each loaded with
10 fF of bitline. PARK_EN rises at 20 ns and the level is read at 1.5 us. ``error_mv`` is VPARK
minus k VDD there. The park_error row asks for its mean plus and minus three sigma of 30 samples
to lie within 15 mV at each corner. The figures below come from the signoff run of Tue Dec 22
18:17 UTC 2026.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal error (mV)
     - Sample mean (mV)
     - Sample sigma (mV)
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
     - Stress (V)
   * - tt, 1.2 V, 27 C
     - -0.43
     - -0.52
     - 1.25
     - -4.27
     - 3.23
     - 1.279
   * - ss, 1.08 V, 125 C
     - -1.47
     - -1.55
     - 1.20
     - -5.13
     - 2.04
     - 1.158
   * - ff, 1.32 V, -55 C
     - 1.35
     - 1.23
     - 1.31
     - -2.71
     - 5.17
     - 1.394

Both rows are met at every corner, park_error with 9.8 mV to spare and park_stress with 0.11 V.
The systematic error stays within the 2 mV budget at every corner. Signoff draws the same 30 seeds
at each corner, and that draw happens to give a low sigma. The study's 200 samples at tt give
1.91 mV (next section). With that sigma the worst corner would reach 7.3 mV, which
still leaves 7.7 mV to the limit.

Hand comparison
---------------

``python -m arnica_cells.study.park``, the last step of ``make study``, compares both parts of the
error with a hand estimate and fails when a ratio lies outside 0.67 to 1.5.

The mean is compared with the Vds imbalance of the input pair over the open-loop gain. The
imbalance is D1 minus VPARK at the operating point of the extracted follower. The gain is the AC
gain of the schematic with XM2's gate opened. The figures below come from the study run of
Tue Dec 22 18:43 UTC 2026.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error (mV)
     - D1 - VPARK (mV)
     - Gain
     - Imbalance over gain (mV)
     - Ratio
   * - tt
     - -0.434
     - -14.9
     - 35.0
     - -0.425
     - 1.02
   * - ss
     - -1.700
     - -47.9
     - 29.4
     - -1.632
     - 1.04
   * - ff
     - 1.347
     - 54.1
     - 39.8
     - 1.359
     - 0.99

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
     - -0.332
     - 1.913
     - 2.004
     - 0.95
   * - MOS only
     - -0.457
     - 1.475
     - 1.443
     - 1.02
   * - resistors only
     - -0.357
     - 1.295
     - 1.391
     - 0.93

The hand terms at tt are 1.38 mV for the pair, 0.43 mV for the mirror (gm(XM3) / gm(XM1) = 0.612)
and 1.39 mV for the string, 2.00 mV in all. The pair and the string weigh about the same, so a
smaller error would need both larger devices and longer or more units. The mean of each draw lies
within 0.11 mV of the nominal -0.43 mV, inside one standard error of the mean.

Step response
-------------

When WE falls after a write, 16 bitlines at VDD or at 0 are switched onto VPARK, which has little
capacitance of its own. The bench writes all '1' at 1.6 us and all '0' at 2.0 us and gives the
time from WE at 50 % to the last moment VPARK is more than 2 mV from its level, and the largest
excursion. Start-up is the same from PARK_EN at 50 %. The 1.2 V figures come from the signoff run
of Tue Dec 22 18:17 UTC 2026, and the 0.9 V figures from ``signoff sim signoff/gc_array.toml park
--at vdd=0.9 --samples 0`` of Tue Dec 22 18:37 UTC 2026, at each corner's temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Start-up (ns)
     - Settling after all '1' (ns)
     - Settling after all '0' (ns)
     - Largest step (mV)
     - Error (mV)
   * - tt
     - 1.2
     - 80
     - 87
     - 60
     - 492
     - -0.43
   * - ss
     - 1.08
     - 126
     - 97
     - 94
     - 439
     - -1.47
   * - ff
     - 1.32
     - 54
     - 65
     - 59
     - 549
     - 1.35
   * - tt
     - 0.9
     - 107
     - 88
     - 87
     - 368
     - -2.83
   * - ss
     - 0.9
     - 144
     - 118
     - 116
     - 366
     - -3.01
   * - ff
     - 0.9
     - 81
     - 65
     - 63
     - 368
     - -1.96

The bitlines pull VPARK by 0.37 V to 0.55 V, and the follower brings it back to 2 mV within 118 ns
in the worst case, ss at 0.9 V. Start-up takes up to 144 ns there. With the 20 ns cycle, the
sequencer's gap G must be 6 cycles or more after WE falls and 8 cycles or more after PARK_EN rises,
so G = 8 covers both at every corner and at 0.9 V. At 0.9 V the nominal error is -2.0 mV to
-3.0 mV, just past the 2 mV budget. No row of the specification is run at 0.9 V.

Open-loop gain
--------------

The design review budgets an open-loop gain of 80 or more at every corner, so that the systematic
error stays within 2 mV with a Vds imbalance of up to 0.2 V. The follower has a gain of 29 to 40,
and that budget is not met. The systematic error is still within 2 mV at every signed-off corner,
because the mirror's VSG sits near (1 - k) VDD and the imbalance is a few tens of mV rather than
the 0.2 V the budget assumed.

Three attempts were made to raise the gain, each by runs of the study's open-loop deck on the
schematic with the sizes edited (2026-12-22, not kept as scripts):

1. The channels of the pair and the mirror from 2 um to 16 um: 28.9 dB to 33.7 dB.
2. A grid over the pair's and mirror's width and length and the tail current: at most about 50
   (34 dB).
3. k = 0.6, which moves the input pair's operating point: 29 dB to 33 dB.

A gain of 80 needs a cascoded or two-stage OTA, which the plan's 5-transistor follower excludes.
The shortfall is recorded in the design review (row 4) and stays on signoff/pending as
unbuilt:cell:park_gen:open_loop_gain with its best figure, so every CI run prints it. No row of
the specification asks for the gain itself.
