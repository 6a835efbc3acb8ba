// Reads wait HOLDOFF cycles after WE falls and after reset
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    reg [15:0] data;
    integer    fall;

    initial begin
        reset;

        // read offered from cycle 0, which accepts nothing
        read(0, data);
        check(read_cycle == (holdoff > 0 ? holdoff : 1), "after reset the first read runs in cycle G, or 1 when G is 0",
              $sformatf("read in cycle %0d with G %0d", read_cycle, holdoff));

        // read offered in the write's own cycle
        idle(holdoff + 2);
        write(1, 16'h1111);
        fall = write_cycle + 1;
        read(1, data);
        check(read_cycle == fall + holdoff, "after a write the first read runs in cycle m+G, WE falling at m.0",
              $sformatf("write in cycle %0d, read in cycle %0d with G %0d", write_cycle, read_cycle, holdoff));
        check(we_at[2 * fall - 1] === 1'b1 && we_at[2 * fall] === 1'b0, "WE falls at m.0",
              $sformatf("WE %b %b around cycle %0d", we_at[2 * fall - 1], we_at[2 * fall], fall));
        check(data === 16'h1111, "that read returns the written data", $sformatf("read %h", data));

        // back-to-back writes restart the wait
        idle(holdoff + 2);
        write(2, 16'h2222);
        write(3, 16'h3333);
        fall = write_cycle + 1;
        read(2, data);
        check(read_cycle == fall + holdoff, "after back-to-back writes the first read runs in cycle m+G",
              $sformatf("writes up to cycle %0d, read in cycle %0d with G %0d", write_cycle, read_cycle, holdoff));

        // after a quiet period a read can join a write
        idle(holdoff + 2);
        write_read(4, 16'h4444, 3, data);
        check(write_cycle == read_cycle && data === 16'h3333, "after G quiet cycles a read joins a write",
              $sformatf("write in cycle %0d, read in cycle %0d, read %h", write_cycle, read_cycle, data));
        finish_bench;
    end
endmodule
