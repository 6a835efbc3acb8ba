// A long random mix of writes and reads with a fixed seed, checked against a reference copy
`timescale 1ns/1ps
`define WATCHDOG_NS 150000

module tb;
    `include "bench.vh"

    localparam integer STEPS = 5000;

    reg [15:0] reference [0:15];
    reg [15:0] running_data, due_data, data;
    reg        take_write, take_read, running, due;
    integer    seed, step, mode, row, n;
    integer    writes, reads, joined, through, mismatches, moves_after_sense;
    string     mismatch_case;

    // A read returns in the cycle after the one it runs in, so results are checked one cycle late
    task collect;
        begin
            if (due && (RVALID !== 1'b1 || RDATA !== due_data)) begin
                if (mismatches == 0)
                    mismatch_case = $sformatf("cycle %0d: RVALID %b RDATA %h, expected %h",
                                              cycle, RVALID, RDATA, due_data);
                mismatches = mismatches + 1;
            end
            due = running;
            due_data = running_data;
            running = 1'b0;
        end
    endtask

    initial begin
        seed = 20240611;
        writes = 0;
        reads = 0;
        joined = 0;
        through = 0;
        mismatches = 0;
        running = 1'b0;
        due = 1'b0;
        reset;
        for (row = 0; row < 16; row = row + 1) begin
            reference[row] = $random(seed);
            write(row, reference[row]);
        end

        // Traffic comes in stretches of 50 cycles: reads alone, reads with rare or with frequent
        // writes, or a write and a read offered together whenever both ports are ready
        for (step = 0; step < STEPS; step = step + 1) begin
            if (step % 50 == 0)
                mode = $random(seed) & 3;

            collect;

            if (mode == 3) begin
                if (!WEN && !REN && W_READY && R_READY) begin
                    WEN = 1'b1;
                    WADDR = $random(seed);
                    WDATA = $random(seed);
                    REN = 1'b1;
                    RADDR = $random(seed) & 1 ? WADDR : $random(seed);
                end
            end else begin
                if (!WEN && ($random(seed) & 7) < (mode == 0 ? 0 : mode == 1 ? 1 : 4)) begin
                    WEN = 1'b1;
                    WADDR = $random(seed);
                    WDATA = $random(seed);
                end
                if (!REN && ($random(seed) & 1)) begin
                    REN = 1'b1;
                    RADDR = $random(seed);
                end
            end

            take_write = WEN && W_READY === 1'b1;
            take_read = REN && R_READY === 1'b1;
            next_cycle;

            if (take_write) begin
                reference[WADDR] = WDATA;
                note_write(WADDR, WDATA);
                WEN = 1'b0;
                writes = writes + 1;
            end
            if (take_read) begin
                running_data = reference[RADDR];
                note_read(RADDR);
                REN = 1'b0;
                running = 1'b1;
                reads = reads + 1;
                joined = joined + take_write;
                through = through + (take_write && WADDR == RADDR);
            end
        end
        WEN = 1'b0;
        REN = 1'b0;
        collect;
        next_cycle;
        collect;
        check(mismatches == 0, "every read returns the reference data",
              $sformatf("%0d of %0d reads differ, first %0s", mismatches, reads, mismatch_case));

        mismatches = 0;
        for (row = 0; row < 16; row = row + 1) begin
            read(row, data);
            if (data !== reference[row]) begin
                if (mismatches == 0)
                    mismatch_case = $sformatf("row %0d reads %h, expected %h", row, data, reference[row]);
                mismatches = mismatches + 1;
            end
        end
        check(mismatches == 0, "the array holds the reference data at the end", mismatch_case);

        // WE or DIN moves right after a sense phase, where the model's RBL_DIS rule applies
        moves_after_sense = 0;
        for (n = 0; n + 1 < cycle; n = n + 1)
            if (rwl_at[2 * n + 1] != 0 && (we_at[2 * n + 2] !== we_at[2 * n + 1] || din_at[2 * n + 2] !== din_at[2 * n + 1]))
                moves_after_sense = moves_after_sense + 1;

        check_bench;
        check(writes >= 300 && reads >= 200 && joined >= 20 && through >= 10 && moves_after_sense >= 100
              && refreshes >= STEPS / interval,
              $sformatf("the mix has %0d writes, %0d reads, %0d together, %0d of one row, %0d moves after a sense phase, %0d refreshes",
                        writes, reads, joined, through, moves_after_sense, refreshes),
              "too little of something");
        finish;
    end
endmodule
