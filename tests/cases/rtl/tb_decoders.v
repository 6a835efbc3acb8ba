// One-hot decoding of every address by each decoder on its own
`timescale 1ns/1ps

module tb;
    `include "checks.vh"

    reg        PCLK = 1'b0;
    reg        RST_N = 1'b1;
    reg        EN = 1'b0;
    reg  [3:0] ADDR = 4'd0;
    wire [15:0] WWL_EN, RWL_EN;

    always #5 PCLK = ~PCLK;

    gc_write_decoder write_decoder (.PCLK(PCLK), .RST_N(RST_N), .EN(EN), .ADDR(ADDR), .WWL_EN(WWL_EN));
    gc_read_decoder  read_decoder  (.PCLK(PCLK), .RST_N(RST_N), .EN(EN), .ADDR(ADDR), .RWL_EN(RWL_EN));

    // outputs may move only at a PCLK rising edge or as RST_N falls
    realtime last_rise = -1.0, last_reset = -1.0;
    integer  off_edge = 0;
    always @(posedge PCLK)
        last_rise = $realtime;
    always @(negedge RST_N)
        last_reset = $realtime;
    always @(WWL_EN or RWL_EN)
        if ($realtime > 0.0 && $realtime != last_rise && $realtime != last_reset)
            off_edge = off_edge + 1;

    // EN and ADDR change 2 ns after an edge, and the outputs must hold until the next one
    reg [15:0] held;
    integer    still_bad = 0;
    integer    write_bad [0:1];
    integer    read_bad [0:1];
    string     write_case [0:1];
    string     read_case [0:1];
    task apply(input enable, input [3:0] address);
        reg [15:0] expected;
        begin
            @(posedge PCLK);
            #2;
            held = WWL_EN;
            EN = enable;
            ADDR = address;
            #7;
            if (WWL_EN !== held || RWL_EN !== held)
                still_bad = still_bad + 1;
            @(posedge PCLK);
            #1;
            expected = enable ? 16'd1 << address : 16'd0;
            if (WWL_EN !== expected) begin
                if (write_bad[enable] == 0)
                    write_case[enable] = $sformatf("ADDR %0d gave %h", address, WWL_EN);
                write_bad[enable] = write_bad[enable] + 1;
            end
            if (RWL_EN !== expected) begin
                if (read_bad[enable] == 0)
                    read_case[enable] = $sformatf("ADDR %0d gave %h", address, RWL_EN);
                read_bad[enable] = read_bad[enable] + 1;
            end
        end
    endtask

    integer address;
    initial begin
        #1 RST_N = 1'b0;
        #1;
        check(WWL_EN === 16'd0 && RWL_EN === 16'd0, "reset clears both decoders",
              $sformatf("WWL_EN %h, RWL_EN %h", WWL_EN, RWL_EN));
        #10 RST_N = 1'b1;

        // every address with EN high and with EN low, each starting from another output
        write_bad[0] = 0;
        write_bad[1] = 0;
        read_bad[0] = 0;
        read_bad[1] = 0;
        for (address = 0; address < 16; address = address + 1) begin
            apply(1'b1, 15 - address);
            apply(1'b0, address);
            apply(1'b1, address);
        end
        check(write_bad[0] == 0, "write decoder: all zero with EN low, every address", write_case[0]);
        check(read_bad[0] == 0, "read decoder: all zero with EN low, every address", read_case[0]);
        check(write_bad[1] == 0, "write decoder: bit ADDR alone one edge after EN, every address", write_case[1]);
        check(read_bad[1] == 0, "read decoder: bit ADDR alone one edge after EN, every address", read_case[1]);
        check(still_bad == 0, "both decoders hold until the next PCLK edge",
              $sformatf("%0d changes before the edge", still_bad));

        // asynchronous reset between edges
        apply(1'b1, 4'd7);
        #3 RST_N = 1'b0;
        #0.001;
        check(WWL_EN === 16'd0 && RWL_EN === 16'd0, "reset clears both decoders at once",
              $sformatf("WWL_EN %h, RWL_EN %h 1 ps after RST_N fell", WWL_EN, RWL_EN));
        @(posedge PCLK);
        #1;
        check(WWL_EN === 16'd0 && RWL_EN === 16'd0, "both decoders stay clear while in reset",
              $sformatf("WWL_EN %h, RWL_EN %h", WWL_EN, RWL_EN));

        check(off_edge == 0, "decoder outputs move only at PCLK rising edges or reset",
              $sformatf("%0d moves between edges", off_edge));
        finish;
    end
endmodule
