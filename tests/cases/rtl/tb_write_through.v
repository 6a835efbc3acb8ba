// A read and a write of the same row in one cycle return the new data
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    reg [15:0] data;

    task through(input [15:0] held, input [15:0] written);
        begin
            write(2, held);
            write_read(2, written, 2, data);
            check(write_cycle == read_cycle, $sformatf("write of %h and read of row 2 run in one cycle", written),
                  $sformatf("write in cycle %0d, read in cycle %0d", write_cycle, read_cycle));
            check(data === written, $sformatf("row 2 holding %h, written %h and read in one cycle, returns %h", held, written, written),
                  $sformatf("read %h", data));
        end
    endtask

    initial begin
        reset;
        through(16'h0000, 16'hffff);
        through(16'hffff, 16'h0000);
        through(16'h1234, 16'hedcb);
        read(2, data);
        check(data === 16'hedcb, "row 2 keeps the new data", $sformatf("read %h", data));
        finish_bench;
    end
endmodule
