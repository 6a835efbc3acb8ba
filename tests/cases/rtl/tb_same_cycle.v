// A write and a read of different rows accepted at the same cycle start
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    reg [15:0] data;

    task together(input [3:0] write_row, input [3:0] read_row);
        begin
            write_read(write_row, 16'hf0f0, read_row, data);
            check(write_cycle == read_cycle, $sformatf("write of row %0d and read of row %0d run in one cycle", write_row, read_row),
                  $sformatf("write in cycle %0d, read in cycle %0d", write_cycle, read_cycle));
            check(data === 16'h9999, $sformatf("the read of row %0d returns its own data", read_row), $sformatf("read %h", data));
            read(write_row, data);
            check(data === 16'hf0f0, $sformatf("row %0d took the write", write_row), $sformatf("read %h", data));
        end
    endtask

    initial begin
        reset;
        write(6, 16'h0f0f);
        write(9, 16'h9999);
        together(6, 9);

        write(9, 16'h0f0f);
        write(6, 16'h9999);
        together(9, 6);

        finish_bench;
    end
endmodule
