// Reads offered during a stream of writes, taken at the next cycle start whatever G is
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    localparam integer WRITES = 20;
    localparam integer OFFER_AT = 5;      // write during which the single read is offered

    reg [15:0] reference [0:15];
    reg [15:0] data;
    reg [3:0]  row, read_row;
    reg        taken, ready_r, accepted, ok;
    integer    k, count, stream_start, stream_end, offered_cycle, fall, missed, wrong;
    string     miss_case, wrong_case;

    // one write of the stream, with a read offered beside it when offer is set
    task stream_write(input [3:0] write_row, input [15:0] write_data, input offer, input [3:0] from_row);
        begin
            WEN = 1'b1;
            WADDR = write_row;
            WDATA = write_data;
            REN = offer;
            RADDR = from_row;
            accepted = 1'b0;
            while (!accepted) begin
                accepted = W_READY === 1'b1;
                ready_r = R_READY === 1'b1;
                next_cycle;
            end
            WEN = 1'b0;
            REN = 1'b0;
            note_write(write_row, write_data);
            taken = offer && ready_r;
            if (taken)
                note_read(from_row);
        end
    endtask

    // RDATA of the read run in cycle n, taken at (n+1).0
    function [15:0] returned(input integer n);
        returned = rdata_at[2 * n + 2];
    endfunction

    initial begin
        for (k = 0; k < 16; k = k + 1)
            reference[k] = 16'hxxxx;
        reset;
        idle(start_holdoff + holdoff + 2);

        // fill rows 0 to 3 so the stream's reads have known data
        for (k = 0; k < 4; k = k + 1) begin
            write(k, 16'h1000 + k * 16'h0111);
            reference[k] = 16'h1000 + k * 16'h0111;
        end
        idle(holdoff + 2);

        // a read offered during the fifth write of a 20-write stream
        missed = 0;
        for (k = 0; k < WRITES; k = k + 1) begin
            row = 4 + k % 12;
            stream_write(row, 16'hd000 + k, k == OFFER_AT + 1, 4'd2);
            if (k == 0)
                stream_start = write_cycle;
            if (k == OFFER_AT)
                offered_cycle = write_cycle;
            if (k == OFFER_AT + 1) begin
                check(taken && read_cycle == offered_cycle + 1,
                      "a read offered in a write of the stream runs at the next cycle start",
                      $sformatf("offered in cycle %0d, taken %b, read in cycle %0d with G %0d",
                                offered_cycle, taken, read_cycle, holdoff));
                check(write_cycle == read_cycle, "it runs beside the next write of the stream",
                      $sformatf("write in cycle %0d, read in cycle %0d", write_cycle, read_cycle));
            end
            reference[row] = 16'hd000 + k;
        end
        stream_end = write_cycle;
        check(stream_end - stream_start == WRITES - 1, "the 20 writes run in consecutive cycles",
              $sformatf("cycles %0d to %0d", stream_start, stream_end));

        // a read offered in every cycle of a stream of ten writes
        missed = 0;
        wrong = 0;
        for (k = 0; k < 10; k = k + 1) begin
            row = 8 + k % 4;
            read_row = k % 4;
            stream_write(row, k % 2 ? 16'hffff : 16'h0000, 1'b1, read_row);
            if (!taken) begin
                if (missed == 0)
                    miss_case = $sformatf("read of row %0d offered beside write %0d not taken", read_row, k);
                missed = missed + 1;
            end
            reference[row] = k % 2 ? 16'hffff : 16'h0000;
        end
        idle(2);
        check(missed == 0, "a read is taken in every cycle of a ten-write stream", miss_case);
        stream_end = write_cycle;
        for (k = 0; k < 10; k = k + 1) begin
            ok = user_read[stream_end - 9 + k] === 1'b1
                && returned(stream_end - 9 + k) === reference[k % 4];
            if (!ok && wrong == 0)
                wrong_case = $sformatf("cycle %0d: read %b, RDATA %h, expected %h", stream_end - 9 + k,
                                       user_read[stream_end - 9 + k], returned(stream_end - 9 + k), reference[k % 4]);
            wrong = wrong + !ok;
        end
        check(wrong == 0, "each read of the stream returns its row", wrong_case);

        // the read offered in the last write's cycle ends the stream
        idle(holdoff + 2);
        write(12, 16'h0c0c);
        reference[12] = 16'h0c0c;
        read(12, data);
        check(read_cycle == write_cycle + 1 && data === 16'h0c0c,
              "a read offered in the last write of a stream runs in the next cycle",
              $sformatf("write in cycle %0d, read in cycle %0d, read %h", write_cycle, read_cycle, data));
        fall = holdoff > 0 ? read_cycle + 1 : read_cycle;

        // the next read, offered in the cycle after, waits G cycles from that fall
        offered_cycle = read_cycle + 1;
        read(3, data);
        check(read_cycle == (fall + holdoff > offered_cycle + 1 ? fall + holdoff : offered_cycle + 1)
              && data === reference[3],
              "the next read runs G cycles after WE falls",
              $sformatf("WE fell in cycle %0d, read in cycle %0d with G %0d, read %h", fall, read_cycle, holdoff, data));
        check(we_at[2 * fall - 1] === 1'b1 && we_at[2 * fall] === 1'b0,
              "WE falls after the read that ends a stream when G > 0, and with it when G is 0",
              $sformatf("WE %b %b around cycle %0d with G %0d", we_at[2 * fall - 1], we_at[2 * fall], fall, holdoff));
        finish_bench;
    end
endmodule
