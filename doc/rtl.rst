Decoders and sequencer
======================

The block's digital control is plain Verilog in rtl/, written so that a product team can synthesise
it next to the macro with the kit's standard cells. gc_sequencer takes user writes and reads,
refreshes one row at a time and keeps the write bitlines parked between accesses. It drives the
array through two decoders, gc_write_decoder and gc_read_decoder, which turn a 4-bit address and an
enable into a one-hot WWL_EN or RWL_EN. Every output of all three is a single-edge flip-flop on the
phase clock PCLK, and no decoding gate stands between a WWL_EN or RWL_EN flip-flop and its port. A
buffer there is allowed, because it can't glitch.

From 1.08 V to 1.32 V, WWL_EN must rise and fall no faster than the 0.1 ns edges of the block's
checks. At 0.9 V these edges take the level shifter of the write wordline driver over the 1.5 V
rating, and WWL_EN must rise and fall no faster than 0.2 ns edges. A drive-1 flip-flop of the kit
that drives the pin directly is faster, and the level shifter of the write wordline driver then
exceeds the 1.5 V rating, so the wiring or a buffer must slow the edge.

The cycle
---------

PCLK runs at twice the cycle rate. The first rising edge of cycle n (n.0) starts its discharge
phase and the second (n.5) its sense phase. A write uses the discharge phase and a read the sense
phase, so both ports can work in one cycle.

.. list-table::
   :header-rows: 1

   * - Signal
     - n.0, discharge phase starts
     - n.5, sense phase starts
     - n+1.0
   * - RBL_DIS
     - rises (or stays high)
     - falls if the cycle reads, else stays high
     - rises
   * - WWL_EN
     - the written row rises
     - falls
     -
   * - RWL_EN
     - all low
     - the read row rises
     - falls
   * - WE, DIN
     - rise and take the data for a write, WE falls otherwise (but see held cycles below)
     - held
     - may change again
   * - RDATA, RVALID
     -
     -
     - DOUT of the read is taken, RVALID high for one cycle

WWL_EN falls at n.5, half a cycle before WE or DIN can move, so the bitlines never move while a
write wordline is on (design review, row 7). Back-to-back writes of opposite data to two rows
therefore leave the first row alone. No bitline moves in a sense phase, where it would couple into
a floating read bitline. A cycle without a read keeps RBL_DIS high throughout, so the read
bitlines stay discharged, and a cycle without an access keeps WE low, so the write bitlines stay at
VPARK. At 20 ns a cycle, the sense phase of 10 ns must hold the RWL driver, the access and the
capture of DOUT.

When G is above 0, a read that runs in the cycle right after a write, without a write of its own,
keeps WE high for that cycle. The write bitlines then stay on the last written data, with no
wordline on, and WE falls a cycle later. We call this a held cycle. It lets a read follow the last
write of a stream without running in the hold-off. With G = 0 no cycle is held.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - PCLK
     - input
     - phase clock, twice the cycle rate
   * - RST_N
     - input
     - asynchronous reset, active low
   * - WEN, WADDR[3:0], WDATA[15:0]
     - input
     - user write, held until accepted
   * - REN, RADDR[3:0]
     - input
     - user read, held until accepted
   * - W_READY
     - output
     - a write offered now is accepted at the next cycle start
   * - R_READY
     - output
     - a read offered now is accepted at the next cycle start. High in every write cycle, low during
       a refresh, for G_START after reset, for G cycles after WE falls and in a held cycle
   * - RDATA[15:0], RVALID
     - output
     - read data, valid while RVALID is high
   * - WWL_EN[15:0], RWL_EN[15:0]
     - output
     - one-hot row enables, to the block
   * - DIN[15:0], WE, RBL_DIS, PARK_EN
     - output
     - to the block
   * - DOUT[15:0]
     - input
     - from the block

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - CYCLE_PS
     - 20000
     - the cycle, two PCLK periods, in ps
   * - REFRESH_INTERVAL_PS
     - 300000
     - time from one row's refresh to the next row's, in ps
   * - HOLDOFF
     - 0
     - G, cycles without a read from the one in which WE falls
   * - START_HOLDOFF_PS
     - 210000
     - G_START, time without a read after reset, rounded up to whole cycles (11 at 20 ns)

The default interval refreshes each row every 4.8 us, inside the 5 us retention row of the
specification. G = 0 is the smallest value at which a read in the first sense phase after a write
meets both bounds of the architecture at tt, ss, ff and 0.9 V, with the park generator's reservoir
in place (Pattern bench, section Read after a write). G_START covers the park generator's start-up
to 2 mV, 202 ns at ss and 0.9 V (Park generator, section Step response).

Driving the macro without this RTL
----------------------------------

WWL_EN and RWL_EN must be free of glitches. A pulse on WWL_EN, however short, can pass the write
wordline driver and overwrite an unselected row, and a pulse on RWL_EN charges a floating read
bitline. A decoder built from gates glitches while its address changes, so whatever drives these
inputs must take each bit from a flip-flop, with no decoding gate after it. The limit on WWL_EN's
edges above holds too, and so does the rest of the cycle: WWL_EN must fall before WE falls or DIN
changes, WE and DIN must not move while RBL_DIS is low, and RWL_EN must not be high while RBL_DIS
is high.

A read and a write of the same row in one cycle return the new data, because the cell is written
in the discharge phase, before RWL rises. This write-through rule holds for the block itself and
must hold in any behavioural model of it.

Handshake
---------

A write is accepted at a cycle start when WEN and W_READY are both high just before that edge,
and it runs in the cycle that the edge starts. A read is accepted the same way with REN and
R_READY. A request that is not accepted must be held, with its address and data, until it is.
W_READY and R_READY are registered and change only at cycle starts. A read and a write may be
accepted at the same edge.

No read runs in the G cycles from the one in which WE falls, while VPARK and the parked bitlines
recover. Back-to-back writes keep WE high and park nothing, so R_READY stays high in every write
cycle and a read offered during a stream of writes is accepted at the next cycle start, beside the
next write. If the stream has ended there and G is above 0, that cycle is held (section The cycle),
R_READY is low in it, and the count starts when WE falls after it. A read and a write may be
accepted at the same edge whenever both readies are high.

A refresh falls due every INTERVAL = REFRESH_INTERVAL_PS / CYCLE_PS cycles, rounded down. The
sequencer then reads the next row (cycle A) and writes it back (cycle B), taking the rows in turn
from 0 to 15. The refresh read obeys the same wait as a user read, so that a write just before a
refresh can't turn a misread into a stored error (design review, row 18). A refresh that falls
due right after a write runs at once, in a held cycle when G is above 0, and one that falls due in
the hold-off waits for its end. A refresh therefore starts up to G cycles after it falls due, and
each row is refreshed every 16 INTERVAL cycles, give or take G. W_READY and R_READY are low in the cycle before a refresh falls due, in every cycle
while it waits and in A, so no request is accepted at the start of A or B and no new write
lengthens the wait. A user write to the refreshed row therefore lands after the write-back and is
never overwritten or lost. The write-back is a write, so it starts a new wait for reads only if WE
falls after it, and the refresh read does not raise RVALID. The interval must be G + 3 cycles or
more, so that a refresh, its wait and one user cycle fit, and G_START + 3 cycles or more, so that
the first refresh falls due after the start-up. A shorter one fails at elaboration.

Reset
-----

RST_N low clears WWL_EN and RWL_EN and sets RBL_DIS and PARK_EN at once. WE and DIN hold at the
first PCLK edge after RST_N falls and clear at the second, at least half a cycle after the
enables, so no row that was being written takes the park level. After RST_N rises, the third PCLK
edge starts the first cycle, which accepts nothing. Reads, the refresh read included, then wait
G_START, which has a counter of its own, and at least G cycles, since reset drops WE. PARK_EN stays
high, so the park generator runs from reset on.

Tests
-----

``make test`` runs the RTL's tests through pytest. tests/test_rtl.py compiles each testbench in
tests/cases/rtl/ with Icarus Verilog, together with the three RTL files and a behavioural model of
the array, and fails on a compile warning other than the inherited timescale, on any FAIL line, on
a log without its closing count, or on an error from the model. The model stores a row while its
WWL_EN and WE are both high, returns the row on DOUT 1 ns after RWL_EN rises, and flags every
break of the rules in the section above. Every sequencer testbench ends with checks against a
reference schedule of the phases, the readies, RVALID and the refreshes.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
   * - one-hot decoding
     - each decoder alone, all 16 addresses, with EN low and high
   * - edge order
     - RBL_DIS, WWL_EN, RWL_EN, WE and DIN of a write, a read and both in one cycle, against the
       cycle table
   * - random mix
     - 5000 random steps from a fixed seed, against a reference copy of the array, with no change of
       WE or DIN while RBL_DIS is low
   * - back-to-back writes
     - opposite data written to two rows in consecutive cycles, then read back
   * - same cycle
     - a write and a read of different rows in one cycle
   * - write-through
     - row 2 holds 0x0000, and 0xFFFF written and read in one cycle returns 0xFFFF
   * - refresh collision
     - a user write to the refreshed row offered in the cycle before the refresh, during its read
       and during its write-back, landing after the write-back each time
   * - hold-off
     - the first read after reset runs after G_START (0, 1, 7 and 8 cycles, from 0 ps to 160 ns,
       one just past a cycle) or G; a read offered in a write's cycle runs in the next, held when G
       is above 0; a read offered as WE falls runs G cycles later; for G = 0, 1 and 3
   * - reads in a write stream
     - a read offered during a 20-write stream is taken at the next cycle start, a read is taken in
       every cycle of a 10-write stream of opposite data, and a read after the last write is held
       and the next one waits G, for G = 0, 2 and 8
   * - refresh after a write
     - a refresh that falls due right after a write runs at once, held when G is above 0, and one
       that falls due as WE falls waits out the hold-off
   * - streamed writes
     - writes offered every cycle, each refresh running at once in the stream, with W_READY low
       from the cycle before it falls due to its read
   * - reset
     - RST_N during a write-back: the enables clear at once and WE and DIN a PCLK period later
   * - refresh order
     - rows refreshed in turn, each written back with its own data
   * - elaboration
     - an interval one cycle short of G + 3 or G_START + 3 fails to elaborate and one of exactly
       that elaborates, and a negative G or G_START fails

``python -m arnica_cells.rtl_check --top gc_sequencer --ports WWL_EN,RWL_EN --clock PCLK
rtl/*.v`` synthesises the RTL with Yosys into its generic cells and checks that every bit of the
named ports is driven by the Q output of a single-edge flip-flop clocked by PCLK, with nothing
between. tests/test_rtl_check.py runs it on both decoders and on gc_sequencer, and on two patched
copies in tests/faults/ that it must reject: a write decoder that registers the row and the
enable apart and ANDs them at the port, and a read decoder that ANDs its registered row with PCLK
to shape the pulse.

The first version of the sequencer let a refresh read run in the cycle after a user write, inside
the hold-off. The hold-off case found it, and the sequencer was changed (design review, row S1).
