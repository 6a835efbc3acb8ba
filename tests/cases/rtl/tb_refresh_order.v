// Every row is read and written back in turn, and the array keeps its contents
`timescale 1ns/1ps
`define WATCHDOG_NS 300000

module tb;
    `include "bench.vh"

    reg [15:0] data;
    integer    row, n, lost, wrong_back, filled;
    string     lost_case, back_case;

    function [15:0] pattern(input integer row);
        pattern = {row[3:0], ~row[3:0], row[3:0], ~row[3:0]};
    endfunction

    initial begin
        reset;
        for (row = 0; row < 16; row = row + 1)
            write(row, pattern(row));
        filled = cycle;
        idle(33 * interval);

        lost = 0;
        for (row = 0; row < 16; row = row + 1) begin
            read(row, data);
            if (data !== pattern(row)) begin
                if (lost == 0)
                    lost_case = $sformatf("row %0d reads %h, expected %h", row, data, pattern(row));
                lost = lost + 1;
            end
        end
        check(lost == 0, "every row keeps its data through the refreshes", lost_case);

        // write-backs once every row holds its pattern
        wrong_back = 0;
        for (n = filled; n + 1 < cycle; n = n + 1)
            if (refresh_read(n) && din_at[2 * n + 2] !== pattern(row_of(rwl_at[2 * n + 1]))) begin
                if (wrong_back == 0)
                    back_case = $sformatf("cycle %0d wrote %h back to row %0d", n + 1, din_at[2 * n + 2],
                                          row_of(rwl_at[2 * n + 1]));
                wrong_back = wrong_back + 1;
            end
        check(wrong_back == 0, "each write-back writes the row's own data", back_case);

        check_bench;
        check(refreshes >= 32, "rows 0 to 15 are each refreshed at least twice",
              $sformatf("%0d refreshes", refreshes));
        check(first_refresh >= interval - 2 && first_refresh <= interval - 2 + holdoff,
              "the first refresh starts within G cycles of cycle INTERVAL-2",
              $sformatf("first refresh read in cycle %0d with interval %0d and G %0d", first_refresh, interval, holdoff));
        finish;
    end
endmodule
