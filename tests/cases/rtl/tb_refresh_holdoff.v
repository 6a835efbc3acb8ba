// A refresh read in the cycle after a write runs at once, and one after WE falls waits out the hold-off
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    integer due_at, fall, start, reads, n;
    string  seen;

    initial begin
        reset;

        // write in the cycle before a refresh falls due
        wait_refresh;
        due_at = next_due(cycle + 2);
        idle(due_at - 2 - cycle);
        write(5, 16'h5555);
        check(write_cycle == due_at - 1, "the write runs in the cycle before a refresh falls due",
              $sformatf("write in cycle %0d, refresh due in cycle %0d", write_cycle, due_at));
        idle(3);
        check(refresh_read(due_at), "the refresh read runs in the cycle it falls due",
              $sformatf("RWL_EN %h in cycle %0d", rwl_at[2 * due_at + 1], due_at));
        check(we_at[2 * due_at] === (holdoff > 0) && wwl_at[2 * due_at] === 16'd0,
              "that cycle keeps WE high without a wordline when G > 0, and parks when G is 0",
              $sformatf("WE %b, WWL_EN %h in cycle %0d with G %0d", we_at[2 * due_at], wwl_at[2 * due_at], due_at, holdoff));

        // write two cycles before, so that WE falls in the cycle before the refresh falls due
        wait_refresh;
        due_at = next_due(cycle + 3 + holdoff);
        idle(due_at - 3 - cycle);
        write(6, 16'h6666);
        check(write_cycle == due_at - 2, "the write runs two cycles before a refresh falls due",
              $sformatf("write in cycle %0d, refresh due in cycle %0d", write_cycle, due_at));
        fall = write_cycle + 1;
        start = fall + holdoff > due_at ? fall + holdoff : due_at;
        idle(holdoff + 3);
        reads = 0;
        seen = "";
        for (n = fall; n < fall + holdoff; n = n + 1)
            if (rwl_at[2 * n + 1] != 16'd0) begin
                reads = reads + 1;
                seen = {seen, $sformatf(" row %0d in cycle %0d", row_of(rwl_at[2 * n + 1]), n)};
            end
        check(reads == 0, "no read runs in cycles m to m+G-1 after WE falls at m.0",
              $sformatf("WE fell at cycle %0d with G %0d, then read%0s", fall, holdoff, seen));
        check(refresh_read(start), "the refresh read runs once it is due and the hold-off has run out",
              $sformatf("WE fell at cycle %0d with G %0d, refresh due in cycle %0d, RWL_EN %h in cycle %0d",
                        fall, holdoff, due_at, rwl_at[2 * start + 1], start));

        // the next refresh, which the write-back's own hold-off may delay
        idle(2 * interval);
        finish_bench;
    end
endmodule
