// Digital side of the pattern bench: the stimulus and checker driving gc_sequencer, with the phase
// clock. Both are compiled into one model for d_cosim, since two models loaded into one ngspice
// share the Vlng class names.
`timescale 1ps/1ps
`default_nettype none

// The bench refreshes a row every 1 us rather than the sequencer's 0.3 us, which holds five
// refreshes in the run instead of 27 and keeps the transient within the run budget.
module pattern_top #(
    parameter integer CYCLE_PS            = 20000,
    parameter integer REFRESH_INTERVAL_PS = 1000000,
    parameter integer HOLDOFF             = 0,
    parameter integer START_HOLDOFF_PS    = 210000
) (
    input  wire [15:0] DOUT,
    output wire [15:0] WWL_EN,
    output wire [15:0] RWL_EN,
    output wire [15:0] DIN,
    output wire        WE,
    output wire        RBL_DIS,
    output wire        PARK_EN,
    output wire        RST_N,
    output wire        DONE
);

    // PCLK stays inside the model: an analog clock would put four breakpoints into every cycle
    // of the transient, which more than doubles its time points.
    reg PCLK;
    initial PCLK = 1'b0;
    always #(CYCLE_PS / 4) PCLK = ~PCLK;

    wire        wen, ren, w_ready, r_ready, rvalid;
    wire [3:0]  waddr, raddr;
    wire [15:0] wdata, rdata;

    pattern_stimulus #(
        .CYCLE_PS(CYCLE_PS), .REFRESH_INTERVAL_PS(REFRESH_INTERVAL_PS), .HOLDOFF(HOLDOFF)
    ) stimulus (
        .PCLK(PCLK), .W_READY(w_ready), .R_READY(r_ready), .RVALID(rvalid), .RDATA(rdata),
        .WE(WE), .WWL_EN(WWL_EN), .RWL_EN(RWL_EN),
        .RST_N(RST_N), .WEN(wen), .WADDR(waddr), .WDATA(wdata), .REN(ren), .RADDR(raddr), .DONE(DONE));

    gc_sequencer #(
        .CYCLE_PS(CYCLE_PS), .REFRESH_INTERVAL_PS(REFRESH_INTERVAL_PS), .HOLDOFF(HOLDOFF),
        .START_HOLDOFF_PS(START_HOLDOFF_PS)
    ) sequencer (
        .PCLK(PCLK), .RST_N(RST_N),
        .WEN(wen), .WADDR(waddr), .WDATA(wdata), .REN(ren), .RADDR(raddr),
        .RDATA(rdata), .RVALID(rvalid), .W_READY(w_ready), .R_READY(r_ready),
        .WWL_EN(WWL_EN), .RWL_EN(RWL_EN), .DIN(DIN), .WE(WE), .RBL_DIS(RBL_DIS), .PARK_EN(PARK_EN),
        .DOUT(DOUT));

endmodule

`default_nettype wire
