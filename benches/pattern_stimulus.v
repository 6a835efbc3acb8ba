// Stimulus and read checker of the pattern bench, beside gc_sequencer.
//
// We hold RST_N low for a few PCLK periods and then run a fixed program of user writes and reads
// through the sequencer's handshake, ending with the design-review cases and the reads that size
// the hold-off G. Every output moves on a
// falling edge of PCLK, so d_cosim's output delay can never race a rising edge of the sequencer. A
// reference copy of the rows follows each accepted write, and every read the array makes is checked
// against it in a line that starts with "checker: ". The lines go to standard output, because
// $fopen crashes ngspice's d_cosim shim.
`default_nettype none

module pattern_stimulus #(
    parameter integer CYCLE_PS            = 20000,
    parameter integer REFRESH_INTERVAL_PS = 300000,
    parameter integer HOLDOFF             = 0
) (
    input  wire        PCLK,
    input  wire        W_READY,
    input  wire        R_READY,
    input  wire        RVALID,
    input  wire [15:0] RDATA,
    input  wire        WE,
    input  wire [15:0] WWL_EN,
    input  wire [15:0] RWL_EN,
    output reg         RST_N,
    output reg         WEN,
    output reg  [3:0]  WADDR,
    output reg  [15:0] WDATA,
    output reg         REN,
    output reg  [3:0]  RADDR,
    output reg         DONE
);

    // Refresh interval in cycles, as the sequencer rounds it
    localparam integer INTERVAL = REFRESH_INTERVAL_PS / CYCLE_PS;

    // A step that waits longer than this for a refresh, a gate or the return of the user reads is
    // dropped, so a stuck run still reaches its end line and shows the miss there. A refresh read
    // comes within INTERVAL + HOLDOFF cycles of the last, its write-back one cycle later, and the
    // reads return within two. A quiet read waits for QUIET cycles with WE low as well.
    localparam integer QUIET = 8;
    localparam integer PATIENCE = INTERVAL + HOLDOFF + QUIET + 4;

    // Writes of a stream in which every cycle also reads
    localparam integer STREAM = 10;

    // Falling edges with RST_N low at power-up and in case e
    localparam integer FIRST_RESET = 2;
    localparam integer PULSE = 1;

    // Operations
    localparam integer IDLE           = 0,
                       WRITE          = 1,
                       READ           = 2,
                       WRITE_PAIR     = 3,   // write offered only when the next two starts are free of a refresh
                       WRITE_DUE      = 4,   // write offered to land in the cycle before a refresh falls due
                       READ_REFRESHED = 5,   // read of the row the last refresh read
                       BOTH           = 6,   // write and read offered together once both readies are high
                       RESET          = 7,   // RST_N pulled low in a refresh write-back
                       READ_RESET_ROW = 8,   // read of the row under write-back at that reset
                       FINISH         = 9,
                       READ_QUIET     = 10,  // read offered once WE has been low for QUIET cycles
                       STREAM_START   = 11;  // write and read offered only when no refresh falls due
                                             // in the STREAM cycles that follow

    // Case names
    localparam integer UNNAMED = 0, INIT = 1, COUNTED = 2,
                       CASE_A = 3, CASE_B = 4, CASE_C = 5, CASE_D = 6, CASE_E = 7, CASE_F = 8,
                       CASE_G = 9, CASE_H = 10, CASE_I = 11;

    // Step: operation, name, write row, write data, read row
    localparam integer STEPS = 80;

    function [31:0] step(input integer op, input integer name, input [3:0] write_row, input [15:0] data,
                         input [3:0] read_row);
        step = op << 28 | name << 24 | {8'd0, write_row, data, read_row};
    endfunction

    function [31:0] write_step(input integer name, input [3:0] row, input [15:0] data);
        write_step = step(WRITE, name, row, data, 4'd0);
    endfunction

    function [31:0] read_step(input [3:0] row);
        read_step = step(READ, UNNAMED, 4'd0, 16'h0000, row);
    endfunction

    function [31:0] program_step(input integer index);
        if (index >= 0 && index < 14)
            program_step = write_step(index == 0 ? INIT : UNNAMED, index[3:0] + 4'd1, 16'h0000);
        else
            case (index)
                // counted steps on words 0 and 15
                14: program_step = write_step(COUNTED, 4'd0, 16'h0000);
                15: program_step = write_step(UNNAMED, 4'd15, 16'h0000);
                16: program_step = read_step(4'd0);
                17: program_step = read_step(4'd15);
                18: program_step = write_step(UNNAMED, 4'd0, 16'hffff);
                19: program_step = write_step(UNNAMED, 4'd15, 16'h0000);
                20: program_step = read_step(4'd0);
                21: program_step = read_step(4'd15);
                22: program_step = write_step(UNNAMED, 4'd15, 16'hffff);
                23: program_step = write_step(UNNAMED, 4'd0, 16'h0000);
                24: program_step = read_step(4'd15);
                25: program_step = read_step(4'd0);
                26: program_step = write_step(UNNAMED, 4'd0, 16'h5555);
                27: program_step = step(IDLE, UNNAMED, 4'd0, 16'h0000, 4'd0);
                28: program_step = read_step(4'd0);
                29: program_step = write_step(UNNAMED, 4'd15, 16'haaaa);
                30: program_step = step(IDLE, UNNAMED, 4'd0, 16'h0000, 4'd0);
                31: program_step = read_step(4'd15);
                32: program_step = write_step(UNNAMED, 4'd0, 16'haaaa);
                33: program_step = write_step(UNNAMED, 4'd15, 16'h5555);
                34: program_step = read_step(4'd0);
                35: program_step = read_step(4'd15);
                36: program_step = write_step(UNNAMED, 4'd0, 16'hffff);
                37: program_step = write_step(UNNAMED, 4'd15, 16'hffff);
                38: program_step = read_step(4'd15);
                39: program_step = read_step(4'd0);
                40: program_step = write_step(UNNAMED, 4'd0, 16'h0000);
                41: program_step = write_step(UNNAMED, 4'd15, 16'h0000);
                42: program_step = read_step(4'd15);
                43: program_step = read_step(4'd0);
                44: program_step = step(IDLE, UNNAMED, 4'd0, 16'h0000, 4'd0);
                45: program_step = step(IDLE, UNNAMED, 4'd0, 16'h0000, 4'd0);

                // a: back-to-back opposite writes
                46: program_step = step(WRITE_PAIR, CASE_A, 4'd5, 16'hffff, 4'd0);
                47: program_step = write_step(UNNAMED, 4'd6, 16'h0000);
                48: program_step = read_step(4'd5);
                49: program_step = read_step(4'd6);

                // b: write, then a read of another row offered at once
                50: program_step = write_step(CASE_B, 4'd8, 16'haaaa);
                51: program_step = read_step(4'd5);
                52: program_step = read_step(4'd8);

                // c: an all-'1' write just before the refresh of a row holding 0000
                53: program_step = step(WRITE_DUE, CASE_C, 4'd9, 16'hffff, 4'd0);
                54: program_step = step(READ_REFRESHED, UNNAMED, 4'd0, 16'h0000, 4'd0);
                55: program_step = read_step(4'd9);

                // d: write-through
                56: program_step = step(BOTH, CASE_D, 4'd2, 16'hffff, 4'd2);

                // e: reset in a write-back
                57: program_step = step(RESET, CASE_E, 4'd0, 16'h0000, 4'd0);
                58: program_step = step(READ_RESET_ROW, UNNAMED, 4'd0, 16'h0000, 4'd0);

                // f: a read of one row in a write of another
                59: program_step = step(BOTH, CASE_F, 4'd10, 16'haaaa, 4'd9);
                60: program_step = read_step(4'd10);

                // g: a read of '1' in the first sense phase after an all-'0' write, then after idle
                61: program_step = write_step(CASE_G, 4'd0, 16'hffff);
                62: program_step = step(WRITE_PAIR, UNNAMED, 4'd15, 16'h0000, 4'd0);
                63: program_step = read_step(4'd0);
                64: program_step = step(READ_QUIET, UNNAMED, 4'd0, 16'h0000, 4'd0);

                // h: a read of '0' in the first sense phase after an all-'1' write, then after idle
                65: program_step = write_step(CASE_H, 4'd0, 16'h0000);
                66: program_step = step(WRITE_PAIR, UNNAMED, 4'd15, 16'hffff, 4'd0);
                67: program_step = read_step(4'd0);
                68: program_step = step(READ_QUIET, UNNAMED, 4'd0, 16'h0000, 4'd0);

                // i: a read in every cycle of a stream of writes of opposite data, some of the row
                // written the cycle before
                69: program_step = step(STREAM_START, CASE_I, 4'd11, 16'hffff, 4'd0);
                70: program_step = step(BOTH, UNNAMED, 4'd12, 16'h0000, 4'd15);
                71: program_step = step(BOTH, UNNAMED, 4'd13, 16'hffff, 4'd5);
                72: program_step = step(BOTH, UNNAMED, 4'd14, 16'h0000, 4'd6);
                73: program_step = step(BOTH, UNNAMED, 4'd11, 16'h0000, 4'd8);
                74: program_step = step(BOTH, UNNAMED, 4'd12, 16'hffff, 4'd11);
                75: program_step = step(BOTH, UNNAMED, 4'd13, 16'h0000, 4'd12);
                76: program_step = step(BOTH, UNNAMED, 4'd14, 16'hffff, 4'd13);
                77: program_step = step(BOTH, UNNAMED, 4'd11, 16'hffff, 4'd14);
                78: program_step = step(BOTH, UNNAMED, 4'd12, 16'h0000, 4'd11);

                default: program_step = step(FINISH, UNNAMED, 4'd0, 16'h0000, 4'd0);
            endcase
    endfunction

    function integer planned_reads(input integer steps);
        integer index;
        integer op;
        begin
            planned_reads = 0;
            for (index = 0; index < steps; index = index + 1) begin
                op = program_step(index) >> 28;
                if (op == READ || op == READ_REFRESHED || op == BOTH || op == READ_RESET_ROW
                    || op == READ_QUIET || op == STREAM_START)
                    planned_reads = planned_reads + 1;
            end
        end
    endfunction

    localparam integer PLANNED = planned_reads(STEPS);

    function [3:0] row_of(input [15:0] enables);
        integer bit_index;
        begin
            row_of = 4'd0;
            for (bit_index = 15; bit_index >= 0; bit_index = bit_index - 1)
                if (enables[bit_index])
                    row_of = bit_index[3:0];
        end
    endfunction

    // Phase tracking. We keep our own copy of RST_N, since the sequencer takes it as an
    // asynchronous reset and a lint of both together flags a net flopped both ways.
    reg     resetting;
    integer hold;               // falling edges left with RST_N low
    integer warmup;             // falling edges left before cycle 0's discharge phase
    reg     running;            // cycles are counted
    reg     sense_next;         // the next falling edge is in a sense phase
    integer cycle;              // from the first cycle 0, kept through later resets
    integer tick;               // the sequencer's tick in this cycle; a refresh falls due at 0
    integer parked;             // cycles up to this one with WE low

    // Program state
    integer pc;
    integer waited;             // decision edges spent on this step
    reg     announced;
    reg     finished;
    reg     write_now;          // a user write was accepted at this cycle's start
    reg     read_now;
    reg     refresh_seen;       // a refresh read since the last accepted write
    reg [3:0] refreshed_row;
    reg [3:0] reset_row;

    // Reference rows
    reg [15:0] reference [0:15];
    reg [15:0] known;

    // User reads waiting for RVALID, by the parity of their cycle
    reg [3:0]  pending_row    [0:1];
    reg [15:0] pending_expect [0:1];
    reg [15:0] pending_mask   [0:1];
    integer    pending_cycle  [0:1];

    // Counts for the end line
    integer reads;
    integer user_reads;
    integer refresh_reads;
    integer issued;
    integer writes;

    integer row;

    initial begin
        RST_N = 1'b0;
        resetting = 1'b1;
        WEN = 1'b0;
        WADDR = 4'd0;
        WDATA = 16'h0000;
        REN = 1'b0;
        RADDR = 4'd0;
        DONE = 1'b0;
        hold = FIRST_RESET;
        warmup = 0;
        running = 1'b0;
        sense_next = 1'b0;
        cycle = 0;
        tick = 0;
        parked = 0;
        pc = 0;
        waited = 0;
        announced = 1'b0;
        finished = 1'b0;
        write_now = 1'b0;
        read_now = 1'b0;
        refresh_seen = 1'b0;
        refreshed_row = 4'd0;
        reset_row = 4'd0;
        known = 16'h0000;
        for (row = 0; row < 16; row = row + 1)
            reference[row] = 16'h0000;
        for (row = 0; row < 2; row = row + 1) begin
            pending_row[row] = 4'd0;
            pending_expect[row] = 16'h0000;
            pending_mask[row] = 16'h0000;
            pending_cycle[row] = 0;
        end
        reads = 0;
        user_reads = 0;
        refresh_reads = 0;
        issued = 0;
        writes = 0;
    end

    task log_step(input integer name, input integer at);
        begin
            case (name)
                INIT:    $display("checker: step init cycle %0d", at);
                COUNTED: $display("checker: step counted cycle %0d", at);
                CASE_A:  $display("checker: step a cycle %0d", at);
                CASE_B:  $display("checker: step b cycle %0d", at);
                CASE_C:  $display("checker: step c cycle %0d", at);
                CASE_D:  $display("checker: step d cycle %0d", at);
                CASE_E:  $display("checker: step e cycle %0d", at);
                CASE_F:  $display("checker: step f cycle %0d", at);
                CASE_G:  $display("checker: step g cycle %0d", at);
                CASE_H:  $display("checker: step h cycle %0d", at);
                CASE_I:  $display("checker: step i cycle %0d", at);
                default: ;
            endcase
        end
    endtask

    always @(negedge PCLK) begin : falling_edge
        reg [31:0] now;
        integer    op;
        integer    name;
        reg [3:0]  write_row;
        reg [3:0]  read_row;
        reg [15:0] data;
        reg        offer_write;
        reg        offer_read;
        reg        take_write;
        reg        take_read;
        reg        logged;
        reg        refreshed;
        reg [3:0]  refresh_row;
        reg [3:0]  seen_row;
        reg        free;
        reg        gated;
        reg        starting;
        integer    next_pc;
        reg        slot;
        integer    due_in_two;
        reg        stream_clear;
        integer    ahead;

        now = program_step(pc);
        op = now >> 28;
        name = (now >> 24) & 15;

        if (resetting) begin
            // reset pulse and its release
            if (hold == 0) begin
                RST_N <= 1'b1;
                resetting <= 1'b0;
                warmup <= 2;
            end else begin
                hold <= hold - 1;
            end

        end else if (!running) begin
            // The third rising edge after the release started cycle 0, just before this edge. The
            // sequencer's tick leaves reset at 1 and steps at that edge, so it reads 2 in cycle 0.
            if (warmup == 0) begin
                running <= 1'b1;
                sense_next <= 1'b1;
                tick <= 2 % INTERVAL;
            end else begin
                warmup <= warmup - 1;
            end

        end else if (!sense_next) begin
            // discharge phase: user read data, and the reset of case e
            sense_next <= 1'b1;

            // RVALID belongs to the read of the last cycle
            if (RVALID && !finished) begin
                slot = !cycle[0];
                $display("checker: read %0d cycle %0d row %0d user expect %h mask %h rdata %h",
                          reads, pending_cycle[slot], pending_row[slot], pending_expect[slot],
                          pending_mask[slot], RDATA);
                reads <= reads + 1;
                user_reads <= user_reads + 1;
            end

            // A write-back is a written row in a cycle without a user write. We pull RST_N low on
            // this very edge, so the reset lands in the middle of its wordline pulse.
            if (op == RESET && announced && WE && WWL_EN != 16'h0000 && !write_now && !finished) begin
                RST_N <= 1'b0;
                resetting <= 1'b1;
                hold <= PULSE;
                running <= 1'b0;
                sense_next <= 1'b0;
                cycle <= cycle + 1;
                write_now <= 1'b0;
                read_now <= 1'b0;
                reset_row <= row_of(WWL_EN);
                pc <= pc + 1;
                waited <= 0;
                announced <= 1'b0;
            end

        end else begin
            // sense phase: refresh reads, then the offers for the next cycle start
            sense_next <= 1'b0;
            cycle <= cycle + 1;
            tick <= (tick + 1) % INTERVAL;
            parked <= WE ? 0 : parked + (parked < QUIET);

            // A refresh read is a read wordline in a cycle without a user read
            logged = 1'b0;
            refreshed = refresh_seen;
            refresh_row = refreshed_row;
            if (RWL_EN != 16'h0000 && !read_now && !finished) begin
                seen_row = row_of(RWL_EN);
                $display("checker: read %0d cycle %0d row %0d refresh expect %h mask %h rdata none",
                          reads, cycle, seen_row, reference[seen_row], known[seen_row] ? 16'hffff : 16'h0000);
                logged = 1'b1;
                if (!refresh_seen) begin
                    refresh_row = seen_row;
                    refreshed_row <= seen_row;
                end
                refreshed = 1'b1;
                refresh_seen <= 1'b1;
            end
            reads <= reads + logged;
            refresh_reads <= refresh_reads + logged;

            // A named step, and the end, first wait until every user read has returned
            free = !finished && ((name == UNNAMED && op != FINISH) || issued == user_reads || waited >= PATIENCE);
            due_in_two = (tick + 2) % INTERVAL;
            stream_clear = 1'b1;
            for (ahead = 1; ahead <= STREAM; ahead = ahead + 1)
                if ((tick + ahead) % INTERVAL == 0)
                    stream_clear = 1'b0;
            write_row = now[23:20];
            read_row = now[3:0];
            data = now[19:4];
            offer_write = 1'b0;
            offer_read = 1'b0;
            next_pc = pc;
            gated = 1'b0;
            starting = free && name != UNNAMED && !announced;

            if (free) begin
                if (starting)
                    log_step(name, cycle + 1);

                case (op)
                    IDLE:
                        next_pc = pc + 1;
                    WRITE: begin
                        offer_write = 1'b1;
                        next_pc = W_READY ? pc + 1 : pc;
                    end
                    READ: begin
                        offer_read = 1'b1;
                        next_pc = R_READY ? pc + 1 : pc;
                    end
                    WRITE_PAIR: begin
                        offer_write = W_READY && due_in_two != 0;
                        gated = !offer_write;
                        next_pc = offer_write ? pc + 1 : pc;
                    end
                    WRITE_DUE: begin
                        offer_write = W_READY && due_in_two == 0;
                        gated = !offer_write;
                        next_pc = offer_write ? pc + 1 : pc;
                    end
                    READ_REFRESHED:
                        if (refreshed) begin
                            read_row = refresh_row;
                            offer_read = 1'b1;
                            next_pc = R_READY ? pc + 1 : pc;
                        end else begin
                            gated = 1'b1;
                        end
                    BOTH: begin
                        offer_write = W_READY && R_READY;
                        offer_read = offer_write;
                        gated = !offer_write;
                        next_pc = offer_write ? pc + 1 : pc;
                    end
                    RESET:
                        gated = 1'b1;
                    READ_RESET_ROW: begin
                        read_row = reset_row;
                        offer_read = 1'b1;
                        next_pc = R_READY ? pc + 1 : pc;
                    end
                    READ_QUIET: begin
                        // parked counts this cycle only after the edge
                        offer_read = R_READY && !WE && parked + 1 >= QUIET;
                        gated = !offer_read;
                        next_pc = offer_read ? pc + 1 : pc;
                    end
                    STREAM_START: begin
                        offer_write = W_READY && R_READY && stream_clear;
                        offer_read = offer_write;
                        gated = !offer_write;
                        next_pc = offer_write ? pc + 1 : pc;
                    end
                    default: begin
                        DONE <= 1'b1;
                        finished <= 1'b1;
                        $display("checker: end reads %0d user %0d refresh %0d issued %0d planned %0d writes %0d cycles %0d",
                                  reads + logged, user_reads, refresh_reads + logged, issued, PLANNED, writes,
                                  cycle + 1);
                    end
                endcase

                // nothing offered yet, so the step can go; a dropped reset takes its read along
                if (gated && !starting && waited >= PATIENCE)
                    next_pc = op == RESET ? pc + 2 : pc + 1;
            end

            // a named step counts its wait again from its start line
            if (!finished) begin
                pc <= next_pc;
                waited <= next_pc != pc ? 0 : starting ? 1 : waited + 1;
                announced <= next_pc == pc && (announced || starting);
            end

            // the offers, held until accepted at the coming cycle start
            WEN <= offer_write;
            REN <= offer_read;
            if (offer_write) begin
                WADDR <= write_row;
                WDATA <= data;
            end
            if (offer_read)
                RADDR <= read_row;

            take_write = offer_write && W_READY;
            take_read = offer_read && R_READY;
            write_now <= take_write;
            read_now <= take_read;

            if (take_write) begin
                reference[write_row] <= data;
                known[write_row] <= 1'b1;
                writes <= writes + 1;
                refresh_seen <= 1'b0;
            end

            // write-through: a read taken with a write of its row expects the new word
            if (take_read) begin
                slot = !cycle[0];
                pending_row[slot] <= read_row;
                pending_cycle[slot] <= cycle + 1;
                if (take_write && write_row == read_row) begin
                    pending_expect[slot] <= data;
                    pending_mask[slot] <= 16'hffff;
                end else begin
                    pending_expect[slot] <= reference[read_row];
                    pending_mask[slot] <= known[read_row] ? 16'hffff : 16'h0000;
                end
                issued <= issued + 1;
            end
        end
    end

endmodule

`default_nettype wire
