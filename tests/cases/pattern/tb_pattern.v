// Pattern stimulus and checker driving the sequencer on the array model
`timescale 1ns/1ps

module tb #(
    parameter integer REFRESH_INTERVAL_PS = 300000,
    parameter integer HOLDOFF             = 0,
    parameter integer START_HOLDOFF_PS    = 210000
);

    reg         PCLK = 1'b0;
    wire        RST_N, WEN, REN, RVALID, W_READY, R_READY, WE, RBL_DIS, PARK_EN, DONE;
    wire [3:0]  WADDR, RADDR;
    wire [15:0] WDATA, RDATA, WWL_EN, RWL_EN, DIN, DOUT;

    // 10 ns PCLK, first rising edge at 5 ns
    always #5 PCLK = ~PCLK;

    pattern_stimulus #(
        .REFRESH_INTERVAL_PS(REFRESH_INTERVAL_PS), .HOLDOFF(HOLDOFF)
    ) stimulus (
        .PCLK(PCLK), .W_READY(W_READY), .R_READY(R_READY), .RVALID(RVALID), .RDATA(RDATA),
        .WE(WE), .WWL_EN(WWL_EN), .RWL_EN(RWL_EN),
        .RST_N(RST_N), .WEN(WEN), .WADDR(WADDR), .WDATA(WDATA), .REN(REN), .RADDR(RADDR), .DONE(DONE));

    gc_sequencer #(
        .REFRESH_INTERVAL_PS(REFRESH_INTERVAL_PS), .HOLDOFF(HOLDOFF), .START_HOLDOFF_PS(START_HOLDOFF_PS)
    ) sequencer (
        .PCLK(PCLK), .RST_N(RST_N),
        .WEN(WEN), .WADDR(WADDR), .WDATA(WDATA), .REN(REN), .RADDR(RADDR),
        .RDATA(RDATA), .RVALID(RVALID), .W_READY(W_READY), .R_READY(R_READY),
        .WWL_EN(WWL_EN), .RWL_EN(RWL_EN), .DIN(DIN), .WE(WE), .RBL_DIS(RBL_DIS), .PARK_EN(PARK_EN),
        .DOUT(DOUT));

    gc_array_model array (
        .WWL_EN(WWL_EN), .RWL_EN(RWL_EN), .DIN(DIN), .WE(WE), .RBL_DIS(RBL_DIS), .PARK_EN(PARK_EN),
        .DOUT(DOUT));

    // Our own cycle count, from the rising edges: the third after RST_N rises starts a cycle 0, which
    // after a later reset takes the number after the cycle that reset cut short
    integer  cycle = -1;
    integer  edges = 0;
    integer  busy = 0;
    reg      busy_now = 1'b0;
    reg      counting = 1'b0;
    reg      discharge = 1'b0;
    reg      written = 1'b0;
    realtime last_fall = -1.0;
    realtime reset_fell = 0.0;
    reg      reset_we;
    reg      reset_edge;
    reg [15:0] reset_wwl;
    reg [15:0] wwl_at_fall;
    reg        we_at_fall;

    always @(posedge RST_N) begin
        edges = 0;
        if (cycle >= 0)
            $display("reset cycle %0d we %b wwl %h edge %b low %0.3f", cycle, reset_we, reset_wwl, reset_edge,
                     $realtime - reset_fell);
    end

    always @(negedge RST_N)
        if (cycle >= 0) begin
            reset_fell = $realtime;
            reset_we = we_at_fall;
            reset_wwl = wwl_at_fall;
            reset_edge = counting && discharge && !written && $realtime == last_fall;
            busy = busy + (counting && busy_now);
            counting = 1'b0;
        end

    // accepted requests and the cycles that use the array
    always @(posedge PCLK) begin
        if (RST_N === 1'b1 && !counting) begin
            edges = edges + 1;
            if (edges == 3) begin
                counting = 1'b1;
                cycle = cycle + 1;
                discharge = 1'b1;
            end
        end else if (counting) begin
            discharge = !discharge;
            if (discharge)
                cycle = cycle + 1;
        end

        if (counting && discharge) begin
            if (sequencer.start !== 1'b1)
                $display("phase error cycle %0d", cycle);
            written = WEN === 1'b1 && W_READY === 1'b1;
            if (WEN === 1'b1 || REN === 1'b1)
                $display("start cycle %0d wen %b waddr %0d wdata %h w_ready %b ren %b raddr %0d r_ready %b",
                         cycle, WEN, WADDR, WDATA, W_READY, REN, RADDR, R_READY);
        end
    end

    // WE and the enables are sampled mid-phase, where the stimulus samples them
    always @(negedge PCLK) begin
        last_fall = $realtime;
        we_at_fall = WE;
        wwl_at_fall = WWL_EN;
        if (counting && !DONE) begin
            if (discharge) begin
                busy_now = WWL_EN !== 16'h0000;
            end else begin
                busy = busy + (busy_now || RWL_EN !== 16'h0000);
                busy_now = 1'b0;
            end
        end
    end

    // the end, or a guard against a program that never finishes
    localparam integer LIMIT = 4000;
    integer periods = 0;

    // the bench's transient must end between DONE and the next read, a refresh that nobody logs
    always @(posedge DONE) begin
        $display("done cycle %0d busy %0d at %0.3f ns", cycle, busy, $realtime);
        wait (RWL_EN !== 16'h0000);
        $display("next read at %0.3f ns", $realtime);
        repeat (4) @(posedge PCLK);
        $display("model errors %0d", array.errors);
        $finish(0);
    end

    always @(posedge PCLK) begin
        periods = periods + 1;
        if (periods == LIMIT) begin
            $display("watchdog after %0d PCLK periods", LIMIT);
            $display("model errors %0d", array.errors);
            $finish(0);
        end
    end

endmodule
