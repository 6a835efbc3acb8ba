// A user write to the row under refresh, offered OFFER cycles from its refresh read
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    reg [15:0] data, old;
    reg [3:0]  row;
    integer    read_at, back_at, offered;

    initial begin
        reset;
        for (row = 0; row < 15; row = row + 1)
            write(row, 16'hc000 + row * 16'h0101);
        write(15, 16'hcfff);

        // A later refresh reads row as it falls due in cycle read_at. We skip a due that the last
        // write-back's hold-off would delay, and the k-th due reads row k mod 16.
        wait_refresh;
        read_at = next_due(cycle + 1 + holdoff);
        row = (read_at - interval + 2) / interval;
        old = row == 15 ? 16'hcfff : 16'hc000 + row * 16'h0101;
        back_at = read_at + 1;
        idle(read_at + `OFFER - cycle);
        offered = cycle;
        write(row, 16'h3a3a);

        check(offered - read_at == `OFFER, $sformatf("the write is offered %0d cycles from the refresh read", `OFFER),
              $sformatf("offered in cycle %0d, refresh read in cycle %0d", offered, read_at));
        check(rwl_at[2 * read_at + 1] === 16'd1 << row, "the refresh reads the row offered",
              $sformatf("RWL_EN %h in cycle %0d", rwl_at[2 * read_at + 1], read_at));
        check(wwl_at[2 * back_at] === 16'd1 << row && din_at[2 * back_at] === old,
              "the write-back writes the old data first",
              $sformatf("WWL_EN %h DIN %h in cycle %0d", wwl_at[2 * back_at], din_at[2 * back_at], back_at));
        check(write_cycle == back_at + 1, "the user write runs in the cycle after the write-back",
              $sformatf("write in cycle %0d, write-back in cycle %0d", write_cycle, back_at));
        read(row, data);
        check(data === 16'h3a3a, "the row then holds the user's data", $sformatf("read %h", data));
        finish_bench;
    end
endmodule
