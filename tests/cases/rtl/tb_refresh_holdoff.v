// No read of any kind in the hold-off after a write just before a refresh falls due
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    integer due_at, fall, reads, n;
    string  seen;

    initial begin
        reset;
        wait_refresh;
        due_at = next_due(cycle + 2);
        idle(due_at - 2 - cycle);
        write(5, 16'h5555);
        check(write_cycle == due_at - 1, "the write runs in the cycle before a refresh falls due",
              $sformatf("write in cycle %0d, refresh due in cycle %0d", write_cycle, due_at));

        fall = write_cycle + 1;
        idle(holdoff + 2);
        reads = 0;
        seen = "";
        for (n = fall; n < fall + holdoff; n = n + 1)
            if (rwl_at[2 * n + 1] != 16'd0) begin
                reads = reads + 1;
                seen = {seen, $sformatf(" row %0d in cycle %0d", row_of(rwl_at[2 * n + 1]), n)};
            end
        check(reads == 0, "no read runs in cycles m to m+G-1 after WE falls at m.0",
              $sformatf("WE fell at cycle %0d with G %0d, then read%0s", fall, holdoff, seen));
        check(refresh_read(fall + holdoff), "the refresh read runs in cycle m+G",
              $sformatf("WE fell at cycle %0d with G %0d, RWL_EN %h in cycle %0d", fall, holdoff,
                        rwl_at[2 * (fall + holdoff) + 1], fall + holdoff));

        // the next refresh, which the write-back's own hold-off may delay
        idle(2 * interval);
        finish_bench;
    end
endmodule
