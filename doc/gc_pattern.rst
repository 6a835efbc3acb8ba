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
held until the sequencer accepts it. With G = 0 a read offered right after a write runs in the
next cycle, in the first sense phase after WE falls. The start cycles below are those of every run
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

The figures come from ``signoff sim signoff/gc_array.toml pattern`` of Tue Dec 22 23:29 UTC 2026,
which made the same 26 runs that ``signoff run`` makes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit errors
     - Access (ns)
     - Slowest read of '0'
     - Stress (V)
     - RBL on '1' (mV)
   * - tt
     - 0 of 464
     - 2.001
     - refresh read of word 0, bit 0, cycle 49
     - 1.481
     - 144.9
   * - ss
     - 0 of 464
     - 2.785
     - word 15, bit 1, cycle 92
     - 1.482
     - 123.4
   * - ff
     - 0 of 464
     - 1.228
     - word 0, bit 1, cycle 70
     - 1.478
     - 128.0
   * - tt, 20 samples
     - 0 in every sample
     - 1.961 to 2.411
     - sample 13: word 15, bit 9, cycle 92
     - 1.481 to 1.485
     - 145.7 to 149.0
   * - tt at 0.9 V
     - 0 of 464
     - 2.349
     - word 9, bit 1, cycle 260
     - 1.488
     - 90.6
   * - ss at 0.9 V
     - 0 of 464
     - 3.399
     - word 10, bit 14, cycle 269
     - 1.494
     - 89.2
   * - ff at 0.9 V
     - 0 of 464
     - 1.985
     - word 15, bit 0, cycle 26
     - 1.475
     - 87.9

Every row of the pattern is met: bit_errors, bit_errors_mc, access (2.785 ns at ss against
10 ns), access_mc (2.411 ns), pattern_stress (1.482 V at ss against 1.5 V) and the stretch row
bit_errors_0v9. The largest stress at the three corners is on the write wordline driver of row 0
(xwwl0, an NMOS from VNEG to its gate node x) while WWL0 is at VNEG. At 0.9 V VNEG still follows
VDD - 1.40 V, and the level shifter of the write wordline driver reaches 1.494 V at ss, 6 mV
inside the rating. No row judges stress at 0.9 V.

The directed check of the periphery, with PWL sources in place of the sequencer, gave 2.55 ns at
ss for its slowest read of '0' (Periphery, section Directed check). The pattern bench's 2.785 ns
at ss is 9 % slower, on another word and cycle, after reads and writes that the directed check
does not make.

RBL disturbance
---------------

The plan expects WWL release and WBL edges to move a floating RBL by a few mV. The figure here is
far larger, 88 mV to 149 mV at the corners and 168 mV at one crossing. In every one of the 30 runs
the highest level falls on a read of a checkerboard word (5555 or AAAA) in a cycle that writes
nothing, and never on case f with its opposite write-bitline edges. In a checkerboard read both
neighbours of a column that reads '1' read '0', so their RBLs rise to the clamp, 0.73 V to 0.92 V
over the corners (Periphery, section Directed check). The read of word 0 holding FFFF at tt, where
no neighbour rises, peaks at -15 mV (the time-step run below). This points at coupling between
neighbouring read bitlines rather than at the write side. We have not split the coupling into its
paths. DOUT stays at VDD, because the sense inverter trips at 0.38 V to 0.46 V, more than 230 mV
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

At fast_hot_low_supply VPARK settles 380 ns after the park bench's second bitline step, against
at most 118 ns at ss and 0.9 V, from which G = 8 (160 ns) was sized. The pattern bench shows no
error there. The three misses stand under their crossings rows on signoff/pending with these
figures.

Run time
--------

``signoff run`` makes 26 pattern runs: the three corners, 20 mismatch samples at tt and the three
corners at 0.9 V for the stretch row. The rows bit_errors, access and pattern_stress share the
corner runs, and bit_errors_mc and access_mc the samples. In the spec check of the clean-clone CI
run of Wed Dec 23 00:20 UTC 2026 on the 8-core machine, with eight runs at a time, each pattern run
took 292 s to 370 s (median 314 s), against 56 s to 67 s for a hold run and 12 s to 25 s for a
park run. The pattern runs took 8,450 of the spec check's 13,000 core seconds, and the spec check
took 1,648 s, against 627 s before the pattern bench. The planted short adds three pattern runs
in a row to the fault checks, 1,030 s, which stay shorter than the 1,417 s of the park
generator's dropped-finger fault with its 93 runs. An early run with the sequencer's refresh of
0.3 us, beside one other run, took 505 s for 7,553 time points and 26,988 iterations, about 19 ms
an iteration, and 406 s of it went to loading the matrix, that is to evaluating the kit's PSP
models.

.. list-table::
   :header-rows: 1

   * - Runs
     - Planned (architecture, section Run budget)
     - Measured
   * - pattern
     - 26 runs of 90 s
     - 26 runs of 292 s to 370 s, 1,274 s for all of them
   * - spec check
     - about 15 minutes with every bench
     - 1,648 s without the vmin and sweep benches
   * - fault checks
     - 10 minutes for 7 faults
     - 1,425 s for the 6 built, in parallel, the short's 3 runs taking 1,030 s
   * - CI
     - within 60 minutes
     - 3,689 s with the study before ``signoff run`` (see below)

The plan's 90 s assumed 32 cycles, while the G hold-off makes the program 271 cycles long. The
costly part is the 68 cycles in which the array is written or read, about 40 time points each,
against 4 for an idle cycle.

That CI run went 1.5 minutes over the hour. Its ``make study`` took 8.2 minutes before
``signoff run`` began, while the fault checks, which run one job each, left two to six of the
eight cores idle for most of their 24 minutes. .ci/run therefore starts the study's runs once the
fault checks have begun, and waits for both.

Not covered
-----------

- The bench refreshes every 1 us. The sequencer's 0.3 us interval is covered by the Icarus tests
  only.
- With G = 8 no read follows a write in the next cycle, so the hazard of design-review row 16 in
  which WE falls in a read's sense phase can't occur in the bench. The read of case b is offered
  at once and runs G cycles later.
- signoff notes that the pattern deck's operating point needed ngspice's fallback. Verilator
  starts every register at 0, and the sequencer's reset acts on the first PCLK edge at 5 ns, so at
  time 0 RBL_DIS and PARK_EN are low and the read bitlines and VPARK have no DC path. From 5 ns on
  the block is in its reset state, 0.5 us before the first read. Verilator's ``--x-initial-edge``
  did not change the operating point, and we left the RTL as it is.
- vlnggen's shim keeps a pointer to a Verilator context that it has freed. The model runs
  without touching it beyond ``$display``, and the post script's counts would catch a checker
  that stopped or lost reads, but the defect is in ngspice's shim and is not mended here.
