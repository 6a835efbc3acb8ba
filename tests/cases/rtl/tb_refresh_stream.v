// Writes offered in every cycle, so that each refresh falls due just after one is accepted and
// runs at once
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    localparam integer WRITES = 64;

    reg [15:0] reference [0:15];
    reg [15:0] data, old;
    reg [3:0]  row;
    reg        held, ok;
    integer    count, due_at, read_at, n, checked, bad_wait, bad_ready, bad_back, bad_land, lost;
    string     wait_case, ready_case, back_case, land_case, lost_case;

    initial begin
        checked = 0;
        bad_wait = 0;
        bad_ready = 0;
        bad_back = 0;
        bad_land = 0;
        held = 1'b0;
        reset;

        for (count = 0; count < WRITES; count = count + 1) begin
            // the write after one that ran just before a refresh fell due goes to the refreshed row
            row = held ? (due_at - interval + 2) / interval : count;
            old = reference[row];
            write(row, 16'ha000 + count);
            reference[row] = 16'ha000 + count;

            if (held) begin
                read_at = due_at;
                while (read_at < cycle && !refresh_read(read_at))
                    read_at = read_at + 1;
                ok = read_at == due_at && we_at[2 * read_at] === (holdoff > 0) && we_at[2 * read_at + 1] === (holdoff > 0);
                if (!ok && bad_wait == 0)
                    wait_case = $sformatf("refresh due in cycle %0d after a write, read in cycle %0d with WE %b and G %0d",
                                          due_at, read_at, we_at[2 * read_at], holdoff);
                bad_wait = bad_wait + !ok;

                ok = 1'b1;
                for (n = 2 * due_at - 2; n < 2 * read_at + 2; n = n + 1)
                    ok = ok && w_ready_at[n] === 1'b0;
                if (!ok && bad_ready == 0)
                    ready_case = $sformatf("W_READY high between cycles %0d and %0d", due_at - 1, read_at);
                bad_ready = bad_ready + !ok;

                ok = rwl_at[2 * read_at + 1] === 16'd1 << row && wwl_at[2 * read_at + 2] === 16'd1 << row
                    && din_at[2 * read_at + 2] === old;
                if (!ok && bad_back == 0)
                    back_case = $sformatf("row %0d holding %h: RWL_EN %h in cycle %0d, WWL_EN %h DIN %h in the next",
                                          row, old, rwl_at[2 * read_at + 1], read_at,
                                          wwl_at[2 * read_at + 2], din_at[2 * read_at + 2]);
                bad_back = bad_back + !ok;

                ok = write_cycle == read_at + 2;
                if (!ok && bad_land == 0)
                    land_case = $sformatf("refresh read in cycle %0d, held write in cycle %0d", read_at, write_cycle);
                bad_land = bad_land + !ok;
                checked = checked + 1;
            end

            held = falls_due(write_cycle + 1);
            if (held)
                due_at = write_cycle + 1;
        end

        check(bad_wait == 0, "a refresh falling due just after a write starts at once, keeping WE high when G > 0", wait_case);
        check(bad_ready == 0, "W_READY stays low from the cycle before the refresh falls due to its read", ready_case);
        check(bad_back == 0, "the refresh reads its row and writes the old data back", back_case);
        check(bad_land == 0, "the write held meanwhile runs in the cycle after the write-back", land_case);
        check(checked >= 3, $sformatf("%0d refreshes fall due just after a write", checked), "fewer than 3");

        // a held write that landed before its write-back would be overwritten
        lost = 0;
        for (count = 0; count < 16; count = count + 1) begin
            read(count, data);
            if (data !== reference[count]) begin
                if (lost == 0)
                    lost_case = $sformatf("row %0d reads %h, expected %h", count, data, reference[count]);
                lost = lost + 1;
            end
        end
        check(lost == 0, "every row holds its last write", lost_case);
        finish_bench;
    end
endmodule
