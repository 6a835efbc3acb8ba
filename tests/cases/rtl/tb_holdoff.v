// Reads wait G_START after reset and HOLDOFF cycles after WE falls
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    reg [15:0] data;
    integer    first, fall, wait_after;

    initial begin
        reset;
`ifdef START_CYCLES
        check(start_holdoff == `START_CYCLES, "G_START is START_HOLDOFF_PS rounded up to whole cycles",
              $sformatf("%0d cycles, expected %0d", start_holdoff, `START_CYCLES));
`endif
        first = start_holdoff > holdoff ? start_holdoff : holdoff;
        first = first > 1 ? first : 1;
        wait_after = holdoff > 0 ? holdoff : 1;

        // read offered from cycle 0, which accepts nothing
        read(0, data);
        check(read_cycle == first, "after reset the first read runs in cycle G_START, or G if larger, or 1",
              $sformatf("read in cycle %0d with G_START %0d and G %0d", read_cycle, start_holdoff, holdoff));

        // read offered in the write's own cycle runs in the next one
        idle(first + holdoff + 2);
        write(1, 16'h1111);
        read(1, data);
        check(read_cycle == write_cycle + 1, "a read offered in a write's cycle runs in the next cycle",
              $sformatf("write in cycle %0d, read in cycle %0d with G %0d", write_cycle, read_cycle, holdoff));
        check(we_at[2 * read_cycle] === (holdoff > 0) && we_at[2 * read_cycle + 1] === (holdoff > 0)
              && wwl_at[2 * read_cycle] === 16'd0 && din_at[2 * read_cycle] === 16'h1111,
              "that cycle keeps WE high on the written data without a wordline when G > 0, and parks when G is 0",
              $sformatf("WE %b %b, WWL_EN %h, DIN %h in cycle %0d with G %0d", we_at[2 * read_cycle],
                        we_at[2 * read_cycle + 1], wwl_at[2 * read_cycle], din_at[2 * read_cycle], read_cycle, holdoff));
        check(data === 16'h1111, "that read returns the written data", $sformatf("read %h", data));

        // a read offered as WE falls
        idle(holdoff + 2);
        write(2, 16'h2222);
        next_cycle;
        fall = write_cycle + 1;
        read(2, data);
        check(we_at[2 * fall - 1] === 1'b1 && we_at[2 * fall] === 1'b0, "WE falls at m.0 after a write and an idle cycle",
              $sformatf("WE %b %b around cycle %0d", we_at[2 * fall - 1], we_at[2 * fall], fall));
        check(read_cycle == fall + wait_after, "a read offered in cycle m runs in cycle m+G, or m+1 when G is 0",
              $sformatf("WE fell in cycle %0d, read in cycle %0d with G %0d", fall, read_cycle, holdoff));
        check(data === 16'h2222, "that read returns the written data", $sformatf("read %h", data));

        // back-to-back writes: the wait counts from the fall after the last
        idle(holdoff + 2);
        write(3, 16'h3333);
        write(4, 16'h4444);
        next_cycle;
        fall = write_cycle + 1;
        read(3, data);
        check(read_cycle == fall + wait_after, "after back-to-back writes the wait counts from the last",
              $sformatf("writes up to cycle %0d, read in cycle %0d with G %0d", write_cycle, read_cycle, holdoff));

        // after a quiet period a read joins a write
        idle(holdoff + 2);
        write_read(5, 16'h5555, 4, data);
        check(write_cycle == read_cycle && data === 16'h4444, "after G quiet cycles a read joins a write",
              $sformatf("write in cycle %0d, read in cycle %0d, read %h", write_cycle, read_cycle, data));
        finish_bench;
    end
endmodule
