Pattern bench
=============

The pattern bench runs the extracted gc_array_16x16, with its periphery and park generator, under
the RTL that a product team would place beside it. benches/pattern.sp instantiates the block and a
single d_cosim model, build/rtl/pattern_top.so, which ``make`` compiles from benches/pattern_top.v,
benches/pattern_stimulus.v and the three files of rtl/ with ngspice's vlnggen script (Verilator).
The model holds the phase clock, gc_sequencer with both decoders, and our stimulus and checker. The
stimulus drives the sequencer's user ports, and the sequencer drives the block's pins. The deck
reads only top-cell pins for its figures, with one exception noted under RBL disturbance.

How the two sides meet
----------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Setting
     - Why
   * - PCLK
     - 10 ns period inside the model, first rising edge at 5 ns
     - With an analog clock source, whose edges are breakpoints, an idle cycle took 55 time points
       and a write cycle 82. With PCLK inside the model they take 4 and 40.
   * - Outputs to the block
     - d_cosim output delay 0.1 ns, one dac_bridge a net with 0.1 ns edges
     - The delay stands in for a flip-flop's clock to Q. One bridge a net gives the raw file one
       current vector each, which spicelib needs.
   * - DOUT to the model
     - adc_bridge with thresholds at 0.3 and 0.7 of VDD
     - A level between the two is unknown, and the shim keeps the last known value, so the post
       script judges the analog level as well.
   * - Sequencer parameters
     - 20 ns cycle, HOLDOFF 0, START_HOLDOFF_PS 210000, refresh every 1 us
     - G and G_START are the product's values. The refresh interval is longer than the
       sequencer's 0.3 us so that the run holds four refreshes instead of 14 (Run time).
   * - Transient
     - ``tran 10p 4.32u 0 5n``, KLU, ``xtrtol=7``
     - XSPICE drops trtol to 1 for every deck with a code model. xtrtol keeps ngspice's usual 7,
       as the hold and park benches have it. Time-step check below. The run ends 20 ns after the
       program's end line and 735 ns before the next refresh, which nobody logs, and
       tests/test_pattern_stimulus.py checks that it falls between the two.

Both Verilog parts are compiled into one model, because two Verilator models loaded into one
ngspice share the Vlng class names and the second crashed it. The checker prints its lines with
``$display``, because vlnggen's shim frees the Verilator context at set-up and ``$fopen`` then
crashed ngspice. Each line starts with ``checker:`` and reaches run.log.

The stimulus
------------

The stimulus holds RST_N low for a few PCLK periods, then runs a fixed program. Each request is
held until the sequencer accepts it. R_READY is high in every write cycle, so a read offered
beside a stream of writes is taken at the next cycle start (case i), and with G = 0 a read offered
right after a write runs in the next cycle, in the first sense phase after WE falls. The start cycles below are those of every run
of the bench, since the digital schedule does not depend on the analog side.

.. list-table::
   :header-rows: 1

   * - Step
     - Start cycle
     - Requests
   * - init
     - 1
     - W1 to W14, all 0000, so every read of '0' in words 0 and 15 sees an all-zero column
   * - counted
     - 15
     - W0 0000, W15 0000, R0, R15, W0 FFFF, W15 0000, R0, R15, W15 FFFF, W0 0000, R15, R0,
       W0 5555, idle, R0, W15 AAAA, idle, R15, W0 AAAA, W15 5555, R0, R15, W0 FFFF, W15 FFFF,
       R15, R0, W0 0000, W15 0000, R15, R0, idle, idle
   * - a
     - 47
     - W5 FFFF and W6 0000 in consecutive cycles, then R5 and R6 (design review, row 16)
   * - b
     - 55
     - W8 AAAA with R5 offered from the next cycle on, then R8 (row 16)
   * - c
     - 59
     - W9 FFFF as the last write accepted before a refresh falls due, the refresh reading row 1,
       which holds a known 0000, in the next cycle, then a read of that row, then R9 (rows 18
       and 24)
   * - d
     - 103
     - W2 FFFF and R2 accepted at one edge with row 2 at 0000, FFFF expected (row 19)
   * - e
     - 105
     - RST_N pulled low on the falling PCLK edge inside a refresh write-back, held 20 ns, then a
       read of that row after G_START (row 20)
   * - f
     - 163
     - R9 and W10 AAAA accepted at one edge, then R10 (the read during a write of another row)
   * - g
     - 166
     - W0 FFFF, W15 0000, R0 in the next cycle, and R0 again once WE has been low for 8 cycles
       (rows 22 and 24)
   * - h
     - 178
     - W0 0000, W15 FFFF, R0 in the next cycle, and R0 again once WE has been low for 8 cycles
       (row 24)
   * - i
     - 190
     - ten writes of opposite data to rows 11 to 14, each with a read of another row in its cycle,
       the last five of the row written the cycle before, offered once no refresh can fall due in
       the ten cycles (row 23)

The program ends in cycle 210 at 4.30 us, against 271 cycles and 5.49 us with G = 8. In 211
cycles the array is written in 48 and read in 42: 38 user reads and 4 refresh reads, and 82
cycles use the array, against 66 with G = 8. Every user write of cases g and h that precedes a
read is offered only where the next two cycle starts are free of a refresh, so that its read
follows it at once. Every corner bit (bits 0 and 15 of words 0 and 15) is
written and read at both levels in the counted steps, and word 0 holds while the write bitlines
carry word 15's opposite data.

The checker keeps a reference copy of the rows, updated at each accepted write, with write-through
for a read accepted at the same edge as a write of its row. It prints one line for every read the
array makes, user or refresh, with the expected word and the mask of rows written since power-up,
and an end line with the counts. tests/test_pattern_stimulus.py runs the same Verilog under Icarus
with the sequencer and the behavioural array model, at the sequencer's interval and at the
bench's, and checks each case, the order of the program and the corner bits.

The measures
------------

benches/pattern.py runs after each run. It pairs the k-th checker line with the k-th RWL_EN pulse
and fails the run, printing no figure, when the log has no end line, a gap or a garbled line, when
the checker saw fewer user reads than the stimulus issued or planned, or when the pulses in the
raw file and the reads in the log differ in number.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - bit_errors
     - Known bits of every read whose DOUT at the capture point is below 0.7 VDD for a '1' or above
       0.3 VDD for a '0', whose RDATA bit differs from the expected one, or whose read of '0'
       never takes DOUT through VDD/2. A pulse on another row counts every known bit.
   * - access_ns
     - RWL_EN at VDD/2 to DOUT falling through VDD/2, the slowest read of '0' of the run
   * - stress_v
     - benches/stress.py over every lv device of the deck
   * - rbl_disturbance_mv
     - The highest RBL level between RWL_EN rising and the capture point, over every read of '1'
   * - rbl_after_write_mv, rbl_after_idle_mv
     - The same over the 16 bits of case g's first read (after the all-'0' write) and its second
       (after idle)
   * - access_after_write_ns, access_after_idle_ns
     - access_ns over the 16 bits of case h's first read (after the all-'1' write) and its second

The capture point is RWL_EN falling through VDD/2 less 0.15 ns. RWL_EN falls on the PCLK edge on
which the sequencer takes DOUT, 0.1 ns of model delay and half a 0.1 ns ramp later. The script
finds the reads of cases g and h by the step line before them and fails when either case holds
other than two reads of word 0 with the expected word. A log without those steps, as in the unit
tests' small decks, gives a note in place of those four figures.

Results
-------

The figures come from ``signoff run signoff/gc_array.toml`` on a clean clone of 514d42a (Wed Dec
23 06:45 UTC 2026), whose spec check made the 26 pattern runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit errors
     - Access (ns)
     - Slowest read of '0'
     - Stress (V)
     - RBL on '1' (mV)
   * - tt
     - 0 of 672
     - 2.284
     - refresh read of word 0, bit 0, cycle 198
     - 1.483
     - 139.9
   * - ss
     - 0 of 672
     - 2.709
     - word 11, bit 0, cycle 205 (case i)
     - 1.485
     - 118.1
   * - ff
     - 0 of 672
     - 1.386
     - word 0, bit 14, cycle 35
     - 1.478
     - 160.3
   * - tt, 20 samples
     - 0 in every sample
     - 1.896 to 2.444
     - sample 2: word 0, bit 8, cycle 35
     - 1.481 to 1.486
     - 139.7 to 142.6
   * - tt at 0.9 V
     - 0 of 672
     - 2.585
     - word 0, bit 14, cycle 35
     - 1.488
     - 87.8
   * - ss at 0.9 V
     - 0 of 672
     - 3.181
     - word 11, bit 15, cycle 205 (case i)
     - 1.492
     - 85.7
   * - ff at 0.9 V
     - 0 of 672
     - 2.064
     - word 0, bit 15, cycle 17
     - 1.477
     - 85.5

Every row of the pattern is met: bit_errors, bit_errors_mc, access (2.709 ns at ss against
10 ns), access_mc (2.444 ns), pattern_stress (1.485 V at ss against 1.5 V), pattern_stress_mc
(1.486 V), pattern_stress_0v9 (1.492 V at ss) and the stretch row bit_errors_0v9. The largest
stress at the three corners is on a write wordline driver (an NMOS from VNEG to its gate node x),
and at 0.9 V on its level shifter's PMOS from xb to enb. With fine time steps the ff run reaches
1.511 V on a sense inverter's PMOS instead (section Time step), so the rating holds at ff only as
the bench resolves it. The slowest reads at ss are now the reads of case i, each in a cycle that
also writes, and the worst access of all, 3.181 ns at ss and 0.9 V, is 6 % below the 3.399 ns of
the program with G = 8.

The directed check of the periphery, with PWL sources in place of the sequencer, gave 2.55 ns at
ss for its slowest read of '0' (Periphery, section Directed check), 6 % below the pattern bench's
2.709 ns, on another word and cycle.

Read after a write
------------------

G is the smallest hold-off at which two reads in the first sense phase after a write meet their
bounds (architecture, Decoders and sequencer). The read of '1' of word 0 right after W15 0000
(case g) may rise at most 20 mV above the same read after 8 idle cycles, and the read of '0' of
word 0 right after W15 FFFF (case h) may not raise the worst access over the three corners and
0.9 V by more than 10 %. Case g is the harder one. When WE falls, the 16 bitlines at 0 V are
switched onto VPARK, which dips and then recovers through the sense phase, and the rising bitlines
lift every floating RBL beside them.

We ran the program with G = 0 first on the block as it was (``signoff sim signoff/gc_array.toml
pattern --samples 0``, Wed Dec 23 05:47 UTC 2026), where VPARK had about 40 fF of its own:

.. list-table::
   :header-rows: 1

   * - Corner
     - RBL, '1' after the write (mV)
     - RBL, '1' after idle (mV)
     - Rise (mV)
     - Access, '0' after the write (ns)
     - Access, '0' after idle (ns)
   * - tt
     - 6.63
     - -15.55
     - +22.2
     - 1.646
     - 1.631
   * - ss
     - -5.76
     - -16.43
     - +10.7
     - 2.368
     - 2.482
   * - ff
     - 18.14
     - -14.23
     - +32.4
     - 1.043
     - 1.022
   * - tt at 0.9 V
     - -7.85
     - -15.74
     - +7.9
     - 1.856
     - 1.857
   * - ss at 0.9 V
     - -10.36
     - -15.80
     - +5.4
     - 2.506
     - 2.513
   * - ff at 0.9 V
     - -2.38
     - -15.70
     - +13.3
     - 1.491
     - 1.677

Case g missed at tt and ff. At ff VPARK stood at 0.334 V, half its level, when RWL rose 10 ns
after WE fell, and the bitlines were still rising at 25 mV/ns. Following the architecture, a
reservoir on VPARK came before a larger G. Runs of the same decks with an ideal capacitor on
VPARK gave a rise of -0.4 mV at tt and 3.3 mV at ff with 1 pF, and less with 2 pF, so the park
generator gained about 1.5 pF of MOS capacitors (Park generator, section Circuit). With it, in
the run named under Results:

.. list-table::
   :header-rows: 1

   * - Corner
     - RBL, '1' after the write (mV)
     - RBL, '1' after idle (mV)
     - Rise (mV)
     - Access, '0' after the write (ns)
     - Access, '0' after idle (ns)
   * - tt
     - -16.51
     - -15.54
     - -1.0
     - 1.647
     - 1.645
   * - ss
     - -16.39
     - -16.42
     - +0.0
     - 2.482
     - 2.482
   * - ff
     - -12.70
     - -14.23
     - +1.5
     - 1.376
     - 1.023
   * - tt at 0.9 V
     - -15.72
     - -15.74
     - +0.0
     - 1.857
     - 1.857
   * - ss at 0.9 V
     - -15.78
     - -15.80
     - +0.0
     - 2.510
     - 2.511
   * - ff at 0.9 V
     - -15.73
     - -15.70
     - -0.0
     - 1.495
     - 1.885

The read of '1' after a write now rises at most 1.5 mV above the read after idle, against 20 mV
allowed, and in the 20 mismatch samples by -1.7 mV to 0.5 mV. The worst access after the write,
2.510 ns at ss and 0.9 V, is the worst after idle, 2.511 ns. The ff figures of case h, 1.376 ns
against 1.023 ns, and the ff 0.9 V ones, 1.495 ns against 1.885 ns, differ by more than the time
steps let us resolve, and the fine-step runs below put the read after the write 1.9 % slower at ff.
G = 0 therefore meets both bounds, and it is the sequencer's default. The bench runs with G = 0,
so every read that follows a write in the program runs in the first sense phase after WE falls.

RBL disturbance
---------------

The plan expects WWL release and WBL edges to move a floating RBL by a few mV. The figure here is
far larger, 118 mV to 160 mV at the corners, 140 mV to 143 mV over the samples and 86 mV to 88 mV
at 0.9 V (88 mV to 149 mV before the reservoir and cases g to i, and 168 mV at one crossing). The
architecture budgets 50 mV, which stands open as margins:rbl_disturbance. In every run the highest
level falls on a read of a checkerboard word: the counted read of 5555 at tt, case f's read of
AAAA in the cycle after its write at ss, ff and at tt and ff at 0.9 V, and a read of AAAA beside a
write in case i at ss and 0.9 V. The reads of case g, whose word holds FFFF, stay 12 mV to 17 mV
below ground. In a checkerboard read both
neighbours of a column that reads '1' read '0', so their RBLs rise to the clamp, 0.73 V to 0.92 V
over the corners (Periphery, section Directed check). The read of word 0 holding FFFF at tt, where
no neighbour rises, peaks at -15 mV (the time-step run below). This points at coupling between
neighbouring read bitlines rather than at the write side. We have not split the coupling into its
paths. DOUT stays at VDD, because the sense inverter trips at 0.38 V to 0.46 V, more than 220 mV
above the highest level seen (Periphery, section Sense path).

This figure reads the RBL nets inside the block. Under a planted layout fault those nets are not
labelled in the top cell, and the post script then prints that it did not measure the figure.

Time step
---------

The bench lets ngspice choose its steps, with trtol at 7 and no small limit on the largest step.
To see what that costs in accuracy we ran the first 1.2 us of the tt deck twice by hand (Wed Dec 23
00:10 UTC 2026), once as the bench has it and once with XSPICE's trtol of 1 and a largest step of
0.05 ns. The second run took 24,886 time points and 803 s against 1,654 and 84 s. It holds five
reads, four of them of '0'.

.. list-table::
   :header-rows: 1

   * - Read
     - Bench settings (ns)
     - Fine steps (ns)
     - Difference
   * - 0, word 0, 0000
     - 1.964
     - 1.761
     - +11.5 %
   * - 1, word 15, 0000
     - 1.653
     - 1.761
     - -6.1 %
   * - 3, word 15, 0000
     - 1.658
     - 1.672
     - -0.9 %
   * - 4, refresh of word 0, 0000
     - 2.001
     - 1.806
     - +10.8 %

The values are for bit 0. Both runs read every bit right, the slowest read is read 4 in both, and
the bench's figure for it is 11 % high. A single read can come out 6 % low, so access figures here
carry about 12 % either way, which is far inside the 10 ns row. The peak of RBL on the read of
FFFF agrees within 0.3 mV (-15.7 mV against -15.5 mV).

The G = 0 program raised the question why its ff read of word 0 in cycle 44, three cycles after
W0 0000 and two after W15 0000, took 1.42 ns, 16 % more than any ff read with G = 8. We ran the
first 1.1 us of that ff deck, without the reservoir, with the fine settings (Wed Dec 23 05:54 UTC
2026, 23,167 time points and 11 minutes):

.. list-table::
   :header-rows: 1

   * - Cycle of the read of '0', bit 0
     - Bench settings (ns)
     - Fine steps (ns)
     - Difference
   * - 17, word 0
     - 0.667
     - 0.657
     - +1.5 %
   * - 26, word 0
     - 1.008
     - 1.192
     - -15.4 %
   * - 35, word 0
     - 1.200
     - 1.251
     - -4.1 %
   * - 44, word 0
     - 1.422
     - 1.177
     - +20.8 %
   * - 48, refresh of word 0
     - 1.418
     - 1.187
     - +19.5 %

With fine steps the read of cycle 44 takes 1.177 ns, within 1 % of the refresh read of the same
word 110 ns later, and every read of a '0' written over a '1' takes 1.18 ns to 1.25 ns, as with
G = 8. The RBL waveforms of cycle 44 and of case h's read after idle are within 16 mV of each
other, and the bench's steps span DOUT's whole edge in one or two points, so its interpolated
crossing lands anywhere on that edge. The slower read was therefore the bench's time steps and
not the write before it. The one real difference between reads is the stored '0': one written
over a '1' sits at 0.39 V at ff and takes about 1.2 ns, one left from the operating point at
0.06 V takes 0.66 ns.

We then ran the whole program of 514d42a with the fine settings at tt, ff and ss at 0.9 V (Wed Dec
23 06:10 UTC 2026, 88,000 time points and about 35 minutes each), against the bench's runs of the
same corners under Results. Each cell gives the bench's figure first.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
     - ss at 0.9 V
   * - Worst access (ns)
     - 2.284, 1.948
     - 1.386, 1.257
     - 3.181, 3.072
   * - Case g, RBL after the write and after idle (mV)
     - -16.5, -15.5; -16.2, -15.7
     - -12.7, -14.2; -15.0, -14.7
     - -15.8, -15.8; -15.6, -15.6
   * - Case h, access after the write and after idle (ns)
     - 1.647, 1.645; 1.832, 1.816
     - 1.376, 1.023; 1.195, 1.173
     - 2.510, 2.511; 2.952, 2.930
   * - Stress (V)
     - 1.483, 1.489
     - 1.478, 1.511
     - 1.492, 1.494

With fine steps the read of '1' after a write stays within 0.5 mV of the read after idle and the
read of '0' after a write is 0.8 % to 1.9 % slower, so G = 0 holds with room. The bench's access
figures run 4 % to 17 % high at these corners. The stress at ff, however, comes out 33 mV higher
with fine steps, 1.511 V on the sense inverter's PMOS of column 11 (drain S, source VDD) at the
start of cycle 45, as the discharge of its RBL from the clamp drives S below ground. That is over
the 1.5 V rating, and it stands on signoff/pending under margins:stress (design review, row H9).

Planted fault
-------------

tests/faults/sn_rbl_short.patch widens the Metal2 storage-node pad of r0c0 onto RBL0 in the layout
code only, so the schematic still has the two nets apart. On a patched copy, ``signoff run
signoff/gc_array.toml --only =spec --items=bit_errors`` (Wed Dec 23 00:01 UTC 2026) gave 3 bit
errors at each of tt, ss and ff, every one a '1' of word 0, bit 0 returned as '0' (for example
FFFE for FFFF). The cell can't hold a level apart from its bitline, and the discharge phase takes
both to ground. The [[fault]] entry sn_rbl_short names spec:bit_errors, and the patched layout
also fails lvs on gc_matrix_16x16 and gc_array_16x16.

Crossings
---------

signoff/crossings.toml holds the four crossings that the corner ranges allow, with stretch rows
only, and ``signoff sim signoff/crossings.toml pattern`` ran the pattern bench at each of them
(Tue Dec 22 23:54 UTC 2026). The park bench ran there too, without mismatch (Wed Dec 23 00:03 UTC
2026), since it is the park generator's shortest bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, resistors, VDD, temperature
     - Bit errors
     - Access (ns)
     - Stress (V)
     - Park error (mV)
   * - slow_cold
     - ss, wcs, 1.08 V, -55 C
     - 0 of 464
     - 6.074 (word 15, bit 15, cycle 125)
     - 1.5007
     - -1.97
   * - fast_hot_low_supply
     - ff, bcs, 1.08 V, 125 C
     - 0 of 464
     - 1.132
     - 1.475
     - 3.84
   * - slow_passives_fast
     - ss, bcs, 1.08 V, 125 C
     - 0 of 464
     - 2.791
     - 1.482
     - -2.02
   * - fast_passives_slow
     - ff, wcs, 1.32 V, -55 C
     - 0 of 464
     - 1.454
     - 1.5095
     - 1.90

The slow and cold crossing is the slowest read, as the column read of the extracted tile
predicted: 6.07 ns against 2.79 ns at ss and 125 C, still inside the 10 ns row, and every read of
'0' trips and every read of '1' holds at the capture. Two crossings pass the 1.5 V rating, and
neither is mended:

- slow_cold, 1.5007 V: the level shifter of row 15's write wordline driver, PMOS source xb to gate
  enb, while WWL_EN15 falls. At the corners the same stage reaches 1.48 V.
- fast_passives_slow, 1.5095 V: the sense inverter's PMOS of column 5, drain S to source VDD, as S
  is driven below ground at a cycle edge. With bcs resistors at the same MOS corner, supply and
  temperature the block stays at 1.478 V, so the resistor corner moves this node by about 30 mV,
  which we have not traced.

At fast_hot_low_supply VPARK settled 380 ns after the park bench's second bitline step, against
at most 118 ns at ss and 0.9 V, from which G = 8 (160 ns) was sized, and the row stayed open for
that. G is now sized from the read after a write, so this crossing was run again with the
reservoir and G = 0 (``signoff sim signoff/crossings.toml pattern`` and ``park`` at
fast_hot_low_supply, Wed Dec 23 06:22 UTC 2026). It reads every bit right, with 1.130 ns of access
and 1.476 V of stress, the read of '1' after the all-'0' write rises 0.4 mV above the same read
after idle, and the park level is 3.76 mV off with 1.154 V of stress. Every crossing row is met there,
and the row has left signoff/pending. The other two crossings were not run again, and their rows
stand with the figures above, taken before the reservoir.

Run time
--------

The architecture asks for the spec check of ``signoff run signoff/gc_array.toml`` at 0.7 or less
of 77dd5d9's and the fault check at 0.6 or less, on one machine in one session. We timed clean
clones of 77dd5d9 and of the new design (514d42a, whose later commits change no bench, cell or
RTL logic) on the 8-core machine of this session, with nothing else running, three times each in
turn. The machine's speed drifted by a third over those hours: the same commit's spec check took
552 s to 784 s. The last pair, run back to back, is the one we compare. Times are in seconds and
of Wed Dec 23 2026 (UTC).

.. list-table::
   :header-rows: 1

   * - Clean clone
     - Start
     - Spec check
     - Fault check
     - Whole signoff run
   * - 77dd5d9
     - 05:10
     - 671
     - 518
     - 1,189
   * - 514d42a
     - 06:46
     - 879
     - 589
     - 1,468
   * - 77dd5d9
     - 07:14
     - 784
     - 557
     - 1,342
   * - 99fdfe6, inside its .ci/run
     - 07:40
     - 633
     - 548, the study's runs beside it
     - not timed apart
   * - 514d42a
     - 08:01
     - 559
     - 423
     - 982
   * - 77dd5d9
     - 08:24
     - 552
     - 480
     - 1,033

In the last pair the new design's spec check is 1.01 times 77dd5d9's and its fault check 0.88
times, against the aims of 0.7 and 0.6, so neither aim is met. The whole .ci/run of 99fdfe6 took
1,257 s (21 minutes), with the study's runs beside the fault check.

.. list-table::
   :header-rows: 1

   * - Bench, last pair
     - Runs, 77dd5d9
     - Median run, 77dd5d9
     - Core time, 77dd5d9
     - Runs, 514d42a
     - Median run, 514d42a
     - Core time, 514d42a
   * - pattern
     - 26
     - 111 s
     - 2,879 s
     - 26
     - 135 s
     - 3,630 s
   * - hold
     - 46
     - 21 s
     - 1,001 s
     - 26
     - 26 s
     - 684 s
   * - park
     - 93
     - 4.9 s
     - 482 s
     - 93
     - 1.0 s
     - 120 s

The spec check is bound by its core time, eight runs at a time, and the pattern runs are four
fifths of it. A park run takes a fifth of its time (1.04 s against 6.0 s side by side on the quiet
machine, 0.17), and the hold runs are 26 instead of 46, which together save 680 core seconds. The
pattern runs gave 750 back. Two runs of the tt pattern deck of each commit side by side on the
quiet machine took 128 s and 153 s, with 16,352 and 18,677 Newton iterations and 3,854 and 4,245
time points. G = 0 removed the idle cycles of the hold-off and the transient now ends with the
program, 1.3 us sooner, but cases g, h and i, which the architecture asks for, add 16 cycles that
use the array, 82 against 66, and one refresh. At about 40 time points for such a cycle against 4
for an idle one, that is 14 % more iterations, and the median pattern run in the last pair is 21 %
longer. A hold run is also 22 % longer in that pair (26 s against 21 s), which we have not traced.

.. list-table::
   :header-rows: 1

   * - Fault, last pair
     - 77dd5d9
     - 514d42a
   * - ota_finger_offset, 93 park runs in a row
     - 477 s
     - 139 s
   * - sn_rbl_short, build and 3 pattern runs
     - 359 s
     - 419 s
   * - wide_write_transistor, 3 hold runs
     - 265 s
     - 272 s
   * - wide_write_transistor_step, 3 hold runs
     - 89 s
     - 87 s

The fault check is as long as its slowest fault. The park fault's 93 runs in a row now take 139 s
against 477 s, and the storage-node short, whose three pattern runs go two at once and then one,
leads it at 419 s. A pattern run alone on the machine takes 130 s to 150 s, so the short cannot come
below about 300 s while its bench runs this program, and 0.6 of the fault check, 288 s, is out of
its reach. No program, sample or corner was cut to save time.

Not covered
-----------

- The bench refreshes every 1 us. The sequencer's 0.3 us interval is covered by the Icarus tests
  only.
- Fine time steps were run at tt, ff and ss at 0.9 V only, and the bench's own steps under-resolve
  both its access figures and the undershoot of a sense node, as section Time step shows.
- With G = 0 no cycle is held, so the bench never runs a read in a held cycle. That case, with
  G above 0, is covered by the Icarus tests only.
- signoff notes that the pattern deck's operating point needed ngspice's fallback. Verilator
  starts every register at 0, and the sequencer's reset acts on the first PCLK edge at 5 ns, so at
  time 0 RBL_DIS and PARK_EN are low and the read bitlines and VPARK have no DC path. From 5 ns on
  the block is in its reset state, 0.5 us before the first read. Verilator's ``--x-initial-edge``
  did not change the operating point, and we left the RTL as it is.
- vlnggen's shim keeps a pointer to a Verilator context that it has freed. The model runs
  without touching it beyond ``$display``, and the post script's counts would catch a checker
  that stopped or lost reads, but the defect is in ngspice's shim and is not mended here.
