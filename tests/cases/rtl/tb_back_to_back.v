// Back-to-back writes of opposite data to two rows, then reads of both
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    reg [15:0] data;
    integer    first;

    task pair(input [3:0] row, input [15:0] pattern);
        begin
            write(row, pattern);
            write(row + 1, ~pattern);
            idle(2);

            // W_READY drops in the cycle before a refresh falls due, so we offer the pair where
            // W_READY is high and no refresh falls due in the cycle after the second write.
            while (!(W_READY === 1'b1 && !falls_due(cycle + 2)))
                next_cycle;
            write(row, ~pattern);
            first = write_cycle;
            write(row + 1, pattern);
            check(write_cycle == first + 1, $sformatf("rows %0d and %0d written in consecutive cycles", row, row + 1),
                  $sformatf("writes in cycles %0d and %0d", first, write_cycle));
            idle(1);
            check(we_at[2 * first] && we_at[2 * first + 1] && we_at[2 * first + 2] && we_at[2 * first + 3],
                  $sformatf("WE stays high across the writes of rows %0d and %0d", row, row + 1),
                  $sformatf("WE %b%b %b%b in cycles %0d and %0d", we_at[2 * first], we_at[2 * first + 1],
                            we_at[2 * first + 2], we_at[2 * first + 3], first, first + 1));

            read(row, data);
            check(data === ~pattern, $sformatf("row %0d reads back %h", row, ~pattern), $sformatf("read %h", data));
            read(row + 1, data);
            check(data === pattern, $sformatf("row %0d reads back %h", row + 1, pattern), $sformatf("read %h", data));
        end
    endtask

    initial begin
        reset;
        pair(3, 16'h5a5a);
        pair(10, 16'h0000);
        finish_bench;
    end
endmodule
