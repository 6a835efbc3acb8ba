// Refresh and park sequencer of gc_array_16x16.
//
// PCLK runs at twice the cycle rate: a cycle's first edge starts its discharge phase, in which a
// write's WWL_EN is high, and its second the sense phase, in which a read's RWL_EN is high. WE and
// DIN move only at a cycle's start, half a cycle after a write's wordline is released, and WE stays
// low between accesses so the bitlines are parked. One row is read and written back every
// REFRESH_INTERVAL_PS, in two cycles that no user access shares. No read, the refresh read too, runs
// in the HOLDOFF cycles from the one in which WE falls, nor for START_HOLDOFF_PS after reset while
// the park generator starts; reads go on in every cycle of a stream of writes.
`default_nettype none

module gc_sequencer #(
    parameter integer CYCLE_PS            = 20000,    // one cycle, two PCLK periods
    parameter integer REFRESH_INTERVAL_PS = 300000,   // from one row's refresh to the next row's
    parameter integer HOLDOFF             = 0,        // G, in cycles from WE falling
    parameter integer START_HOLDOFF_PS    = 210000    // G_START, from reset, rounded up to cycles
) (
    input  wire        PCLK,
    input  wire        RST_N,

    // user write and read, each held until accepted
    input  wire        WEN,
    input  wire [3:0]  WADDR,
    input  wire [15:0] WDATA,
    input  wire        REN,
    input  wire [3:0]  RADDR,
    output reg  [15:0] RDATA,
    output reg         RVALID,
    output reg         W_READY,
    output reg         R_READY,

    // array ports
    output wire [15:0] WWL_EN,
    output wire [15:0] RWL_EN,
    output reg  [15:0] DIN,
    output reg         WE,
    output reg         RBL_DIS,
    output reg         PARK_EN,
    input  wire [15:0] DOUT
);

    // Refresh interval in cycles, counting the two cycles of each refresh. The floor keeps the
    // interval short; a refresh may still wait up to HOLDOFF cycles after it falls due.
    localparam integer INTERVAL = REFRESH_INTERVAL_PS / CYCLE_PS;
    localparam integer HOLDOFF_START = (START_HOLDOFF_PS + CYCLE_PS - 1) / CYCLE_PS;
    localparam integer TICK_BITS = $clog2(INTERVAL);
    localparam integer HOLD_BITS = HOLDOFF > 0 ? $clog2(HOLDOFF + 1) : 1;
    localparam integer START_BITS = HOLDOFF_START > 0 ? $clog2(HOLDOFF_START + 1) : 1;
    localparam integer LAST_TICK = INTERVAL - 1;
    localparam integer AFTER_FALL = HOLDOFF > 0 ? HOLDOFF - 1 : 0;

    // A refresh, its longest wait and one user cycle must fit in the interval, and the first refresh
    // must fall due after the start-up wait; else elaboration fails
    generate
        if (HOLDOFF < 0) begin : holdoff_check
            gc_sequencer_holdoff_below_zero holdoff_negative ();
        end
        if (START_HOLDOFF_PS < 0) begin : start_check
            gc_sequencer_start_holdoff_below_zero start_negative ();
        end
        if (INTERVAL < HOLDOFF + 3) begin : interval_check
            gc_sequencer_refresh_interval_shorter_than_holdoff_plus_three_cycles interval_too_short ();
        end
        if (INTERVAL < HOLDOFF_START + 3) begin : start_interval_check
            gc_sequencer_refresh_interval_shorter_than_start_holdoff_plus_three_cycles start_too_long ();
        end
    endgenerate

    // Reset: asserted at once, released two PCLK edges after RST_N rises
    reg [1:0] reset_sync;
    always @(posedge PCLK or negedge RST_N)
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    wire running = reset_sync[1];

    // running one PCLK edge late, so that WE and DIN clear half a cycle after the enables
    reg running_late;
    always @(posedge PCLK)
        running_late <= running;

    // Phase: set while in the sense phase, so the next edge starts a cycle
    reg sense;
    always @(posedge PCLK or negedge running)
        if (!running)
            sense <= 1'b1;
        else
            sense <= ~sense;
    wire start = sense;

    // State of the cycle now running
    reg [TICK_BITS-1:0] tick;           // free-running; a refresh falls due as it wraps to 0
    reg                 pending;        // a refresh is due and waits for the hold-off to end
    reg                 refreshing;     // this cycle is a refresh read
    reg                 reading;
    reg [3:0]           read_row;
    reg [3:0]           refresh_row;
    reg                 writing;        // this cycle writes a row
    reg [HOLD_BITS-1:0] quiet;          // coming cycles in which WE falling bars a read
    reg [START_BITS-1:0] warming;       // coming cycles in which the start-up bars a read

    // Decisions at a cycle start
    wire [TICK_BITS-1:0] next_tick = tick == LAST_TICK[TICK_BITS-1:0] ? {TICK_BITS{1'b0}} : tick + 1'b1;
    wire [TICK_BITS-1:0] tick_after = next_tick == LAST_TICK[TICK_BITS-1:0] ? {TICK_BITS{1'b0}} : next_tick + 1'b1;
    wire due = pending || next_tick == 0;
    wire write_back = refreshing;
    wire take_write = start && W_READY && WEN;
    wire take_read = start && R_READY && REN;
    wire write_now = take_write || write_back;

    // A read may run right after a write, or once the hold-off since WE fell has run out
    wire clear = writing || (!WE && quiet == 0);
    wire refresh_read = due && !write_back && warming == 0 && clear;
    wire read_now = refresh_read || take_read;

    // A read that follows a write without one of its own keeps WE high, with the bitlines on the
    // last data, so that WE never falls at the start of a cycle that reads while G is above 0.
    wire hold_we = HOLDOFF > 0 && writing && !write_now && read_now;
    wire next_we = write_now || hold_we;
    wire [HOLD_BITS-1:0] next_quiet = WE && !next_we ? AFTER_FALL[HOLD_BITS-1:0] :
                                      quiet == 0 ? quiet : quiet - 1'b1;
    wire [START_BITS-1:0] next_warming = warming == 0 ? warming : warming - 1'b1;
    wire next_clear = write_now || (!next_we && next_quiet == 0);
    wire next_pending = due && !refresh_read;

    // No request may be taken at the next cycle start if a refresh may begin there or its write-back runs
    wire hold_next = next_pending || tick_after == 0 || refresh_read;

    always @(posedge PCLK or negedge running)
        if (!running) begin
            tick <= 1;
            pending <= 1'b0;
            refreshing <= 1'b0;
            reading <= 1'b0;
            read_row <= 4'd0;
            refresh_row <= 4'd0;
            writing <= 1'b0;
            quiet <= HOLDOFF[HOLD_BITS-1:0];
            warming <= HOLDOFF_START[START_BITS-1:0];
            W_READY <= 1'b0;
            R_READY <= 1'b0;
            RBL_DIS <= 1'b1;
            PARK_EN <= 1'b1;
            RDATA <= 16'd0;
            RVALID <= 1'b0;
        end else if (start) begin
            // the last cycle's read is captured as its sense phase ends
            if (reading && !refreshing)
                RDATA <= DOUT;
            RVALID <= reading && !refreshing;

            tick <= next_tick;
            pending <= next_pending;
            refreshing <= refresh_read;
            if (write_back)
                refresh_row <= refresh_row + 1'b1;
            reading <= read_now;
            read_row <= refresh_read ? refresh_row : RADDR;
            writing <= write_now;
            quiet <= next_quiet;
            warming <= next_warming;

            W_READY <= !hold_next;
            R_READY <= !hold_next && next_warming == 0 && next_clear;
            RBL_DIS <= 1'b1;
        end else begin
            RBL_DIS <= !reading;
        end

    // WE and DIN: they hold while reset is asserted and clear one PCLK edge later
    always @(posedge PCLK)
        if (!running_late) begin
            WE <= 1'b0;
            DIN <= 16'd0;
        end else if (running && start) begin
            WE <= next_we;
            if (write_back)
                DIN <= DOUT;
            else if (take_write)
                DIN <= WDATA;
        end

    // Wordline enables, each bit straight from a flip-flop
    gc_write_decoder write_decoder (
        .PCLK(PCLK), .RST_N(running), .EN(start && write_now),
        .ADDR(write_back ? refresh_row : WADDR), .WWL_EN(WWL_EN));

    gc_read_decoder read_decoder (
        .PCLK(PCLK), .RST_N(running), .EN(!start && reading),
        .ADDR(read_row), .RWL_EN(RWL_EN));

endmodule

`default_nettype wire
