// RST_N pulsed RESET_AT ns into a refresh write-back
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    reg [15:0] data, old;
    reg [3:0]  row;
    realtime   fell, we_fell, din_moved;

    always @(negedge WE)
        we_fell = $realtime;
    always @(DIN)
        din_moved = $realtime;

    initial begin
        reset;
        for (row = 0; row < 15; row = row + 1)
            write(row, 16'h6000 + row * 16'h0101);
        write(15, 16'h6fff);

        // into the write-back that follows the next refresh read
        wait_refresh;
        row = refresh_row;
        old = row == 15 ? 16'h6fff : 16'h6000 + row * 16'h0101;
        #(`RESET_AT - 1.0);
        check_record("before the reset: ");
        check(WWL_EN === 16'd1 << row && WE === 1'b1 && DIN === old, "the write-back is under way",
              $sformatf("WWL_EN %h WE %b DIN %h", WWL_EN, WE, DIN));

        recording = 1'b0;
        RST_N = 1'b0;
        fell = $realtime;
        #0.001;
        check(WWL_EN === 16'd0 && RWL_EN === 16'd0, "WWL_EN and RWL_EN clear at once",
              $sformatf("WWL_EN %h RWL_EN %h", WWL_EN, RWL_EN));
        check(RBL_DIS === 1'b1 && PARK_EN === 1'b1 && W_READY === 1'b0 && R_READY === 1'b0,
              "RBL_DIS and PARK_EN are high and both readies low at once",
              $sformatf("RBL_DIS %b PARK_EN %b W_READY %b R_READY %b", RBL_DIS, PARK_EN, W_READY, R_READY));
        @(posedge PCLK);
        #0.001;
        check(WE === 1'b1 && DIN === old, "WE and DIN hold at the first PCLK edge", $sformatf("WE %b DIN %h", WE, DIN));
        @(posedge PCLK);
        #0.001;
        check(WE === 1'b0 && DIN === 16'd0, "WE and DIN clear at the second PCLK edge", $sformatf("WE %b DIN %h", WE, DIN));
        check(we_fell - fell >= 10.0 && din_moved - fell >= 10.0,
              "WE and DIN clear at least one PCLK period after the enables",
              $sformatf("RST_N fell at %0.3f ns, WE at %0.3f ns, DIN at %0.3f ns", fell, we_fell, din_moved));

        // A write offered as RST_N rises is held through cycle 0, which accepts nothing
        @(posedge PCLK);
        #2 RST_N = 1'b1;
        WEN = 1'b1;
        WADDR = 4'd12;
        WDATA = 16'hbeef;
        start_after_release;
        check(WE === 1'b0 && WWL_EN === 16'd0 && W_READY === 1'b1, "cycle 0 after the reset accepts nothing",
              $sformatf("WE %b WWL_EN %h W_READY %b", WE, WWL_EN, W_READY));
        next_cycle;
        check(WE === 1'b1 && WWL_EN === 16'h1000, "the held write runs in cycle 1",
              $sformatf("WE %b WWL_EN %h", WE, WWL_EN));
        WEN = 1'b0;
        note_write(12, 16'hbeef);

        read(row, data);
        check(data === old, "the row under write-back keeps its data", $sformatf("read %h", data));
        read(12, data);
        check(data === 16'hbeef, "the held write landed", $sformatf("read %h", data));
        finish_bench;
    end
endmodule
