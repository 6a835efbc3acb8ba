// Sequencer testbench body on the array model, included inside module tb
`include "checks.vh"

`ifndef WATCHDOG_NS
`define WATCHDOG_NS 200000
`endif

reg         PCLK = 1'b0;
reg         RST_N = 1'b1;
reg         WEN = 1'b0;
reg  [3:0]  WADDR = 4'd0;
reg  [15:0] WDATA = 16'd0;
reg         REN = 1'b0;
reg  [3:0]  RADDR = 4'd0;
wire [15:0] RDATA, WWL_EN, RWL_EN, DIN, DOUT;
wire        RVALID, W_READY, R_READY, WE, RBL_DIS, PARK_EN;

// 10 ns PCLK, 20 ns cycle
always #5 PCLK = ~PCLK;

gc_sequencer sequencer (
    .PCLK(PCLK), .RST_N(RST_N),
    .WEN(WEN), .WADDR(WADDR), .WDATA(WDATA), .REN(REN), .RADDR(RADDR),
    .RDATA(RDATA), .RVALID(RVALID), .W_READY(W_READY), .R_READY(R_READY),
    .WWL_EN(WWL_EN), .RWL_EN(RWL_EN), .DIN(DIN), .WE(WE), .RBL_DIS(RBL_DIS), .PARK_EN(PARK_EN),
    .DOUT(DOUT));

gc_array_model array (
    .WWL_EN(WWL_EN), .RWL_EN(RWL_EN), .DIN(DIN), .WE(WE), .RBL_DIS(RBL_DIS), .PARK_EN(PARK_EN),
    .DOUT(DOUT));

// Parameters come in as defines, and one left out keeps the RTL's default
`ifdef INTERVAL_PS
defparam sequencer.REFRESH_INTERVAL_PS = `INTERVAL_PS;
`endif
`ifdef HOLDOFF
defparam sequencer.HOLDOFF = `HOLDOFF;
`endif
`ifdef START_HOLDOFF_PS
defparam sequencer.START_HOLDOFF_PS = `START_HOLDOFF_PS;
`endif

integer interval;
integer holdoff;
integer start_holdoff;
initial begin
    interval = sequencer.INTERVAL;
    holdoff = sequencer.HOLDOFF;
    start_holdoff = sequencer.HOLDOFF_START;
end

initial begin
    #(`WATCHDOG_NS);
    check(1'b0, "watchdog", $sformatf("still running after %0d ns", `WATCHDOG_NS));
    finish;
end

// Cycle count

// Cycles count from the first cycle start after reset, which the bench finds from PCLK alone.
// Every task returns 1 ns into a cycle.
localparam integer CYCLES = 8192;
integer  cycle = -1;
realtime first_start = 0.0;
reg      recording = 1'b0;
reg      reset_seen = 1'b0;

// Accepted requests, by the cycle they run in
reg        user_write      [0:CYCLES-1];
reg [3:0]  user_write_row  [0:CYCLES-1];
reg [15:0] user_write_data [0:CYCLES-1];
reg        user_read       [0:CYCLES-1];
reg [3:0]  user_read_row   [0:CYCLES-1];
integer    write_cycle;
integer    read_cycle;

// Samples 5 ns into each half cycle, half 2n being the discharge phase of cycle n
reg        we_at      [0:2*CYCLES-1];
reg [15:0] din_at     [0:2*CYCLES-1];
reg [15:0] wwl_at     [0:2*CYCLES-1];
reg [15:0] rwl_at     [0:2*CYCLES-1];
reg        dis_at     [0:2*CYCLES-1];
reg [15:0] dout_at    [0:2*CYCLES-1];
reg        rvalid_at  [0:2*CYCLES-1];
reg [15:0] rdata_at   [0:2*CYCLES-1];
reg        w_ready_at [0:2*CYCLES-1];
reg        r_ready_at [0:2*CYCLES-1];

integer half;
always @(posedge PCLK) begin
    #5;
    half = $rtoi(($realtime - first_start) / 10.0);
    if (recording && half >= 0 && half < 2 * CYCLES) begin
        we_at[half] = WE;
        din_at[half] = DIN;
        wwl_at[half] = WWL_EN;
        rwl_at[half] = RWL_EN;
        dis_at[half] = RBL_DIS;
        dout_at[half] = DOUT;
        rvalid_at[half] = RVALID;
        rdata_at[half] = RDATA;
        w_ready_at[half] = W_READY;
        r_ready_at[half] = R_READY;
    end
end

// Edge monitors

// Enables and RBL_DIS may move at any PCLK rising edge, the rest only at cycle starts
realtime last_rise = -1.0;
integer  off_edge = 0;
integer  off_start = 0;
integer  park_low = 0;
always @(posedge PCLK)
    last_rise = $realtime;

function at_start(input realtime now);
    at_start = now == last_rise && $rtoi((now - first_start) / 10.0 + 0.5) % 2 == 0;
endfunction

always @(WWL_EN or RWL_EN or RBL_DIS or PARK_EN)
    if (recording && $realtime != last_rise)
        off_edge = off_edge + 1;

always @(WE or DIN or W_READY or R_READY or RVALID or RDATA)
    if (recording && !at_start($realtime))
        off_start = off_start + 1;

always @(PARK_EN)
    if (reset_seen && PARK_EN !== 1'b1)
        park_low = park_low + 1;

// Reset and cycle tasks

// RST_N low for four PCLK edges and released 2 ns after an edge
task reset;
    begin
        WEN = 1'b0;
        REN = 1'b0;
        recording = 1'b0;
        reset_seen = 1'b1;
        #1 RST_N = 1'b0;
        repeat (4) @(posedge PCLK);
        #2 RST_N = 1'b1;
        start_after_release;
    end
endtask

// Cycle 0 starts at the third PCLK edge after RST_N rises
task start_after_release;
    integer n;
    begin
        for (n = 0; n < CYCLES; n = n + 1) begin
            user_write[n] = 1'b0;
            user_read[n] = 1'b0;
        end
        repeat (3) @(posedge PCLK);
        first_start = $realtime;
        cycle = 0;
        recording = 1'b1;
        #1;
    end
endtask

task next_cycle;
    begin
        repeat (2) @(posedge PCLK);
        cycle = cycle + 1;
        #1;
    end
endtask

task idle(input integer count);
    repeat (count)
        next_cycle;
endtask

task note_write(input [3:0] row, input [15:0] data);
    begin
        user_write[cycle] = 1'b1;
        user_write_row[cycle] = row;
        user_write_data[cycle] = data;
        write_cycle = cycle;
    end
endtask

task note_read(input [3:0] row);
    begin
        user_read[cycle] = 1'b1;
        user_read_row[cycle] = row;
        read_cycle = cycle;
    end
endtask

// Request tasks

// Offers a write and holds it until accepted, returning in the cycle it runs in
task write(input [3:0] row, input [15:0] data);
    reg accepted;
    begin
        WEN = 1'b1;
        WADDR = row;
        WDATA = data;
        accepted = 1'b0;
        while (!accepted) begin
            accepted = W_READY === 1'b1;
            next_cycle;
        end
        WEN = 1'b0;
        note_write(row, data);
    end
endtask

// Offers a read and holds it until accepted, returning in the cycle after the one it runs in
task read(input [3:0] row, output [15:0] data);
    reg accepted;
    begin
        REN = 1'b1;
        RADDR = row;
        accepted = 1'b0;
        while (!accepted) begin
            accepted = R_READY === 1'b1;
            next_cycle;
        end
        REN = 1'b0;
        note_read(row);
        next_cycle;
        data = RDATA;
    end
endtask

// Write and read accepted at the same cycle start
task write_read(input [3:0] write_row, input [15:0] write_data, input [3:0] read_row,
                output [15:0] data);
    begin
        while (!(W_READY === 1'b1 && R_READY === 1'b1))
            next_cycle;
        WEN = 1'b1;
        WADDR = write_row;
        WDATA = write_data;
        REN = 1'b1;
        RADDR = read_row;
        next_cycle;
        WEN = 1'b0;
        REN = 1'b0;
        note_write(write_row, write_data);
        note_read(read_row);
        next_cycle;
        data = RDATA;
    end
endtask

// Refresh

// A refresh read is a read wordline in a sense phase without a user read
function refresh_read(input integer n);
    refresh_read = n >= 0 && (rwl_at[2 * n + 1] != 16'd0) === 1'b1 && user_read[n] !== 1'b1;
endfunction

function [3:0] row_of(input [15:0] enables);
    integer k;
    begin
        row_of = 4'd0;
        for (k = 0; k < 16; k = k + 1)
            if (enables[k] === 1'b1)
                row_of = k;
    end
endfunction

// A refresh falls due at cycle interval-2 and then every interval cycles
function falls_due(input integer n);
    falls_due = n >= interval - 2 && (n - interval + 2) % interval == 0;
endfunction

function integer next_due(input integer n);
    next_due = n <= interval - 2 ? interval - 2 : n + (interval - (n - interval + 2) % interval) % interval;
endfunction

// Steps to the cycle after the next refresh read
integer   refresh_cycle;
reg [3:0] refresh_row;
task wait_refresh;
    begin
        next_cycle;
        while (!refresh_read(cycle - 1))
            next_cycle;
        refresh_cycle = cycle - 1;
        refresh_row = row_of(rwl_at[2 * refresh_cycle + 1]);
    end
endtask

// Traces

localparam integer S_WE = 0, S_DIN = 1, S_WWL_EN = 2, S_RWL_EN = 3, S_RBL_DIS = 4, S_RVALID = 5,
                   S_RDATA = 6, S_W_READY = 7, S_R_READY = 8;

function [15:0] sample(input integer signal, input integer h);
    case (signal)
        S_WE:      sample = {15'd0, we_at[h]};
        S_DIN:     sample = din_at[h];
        S_WWL_EN:  sample = wwl_at[h];
        S_RWL_EN:  sample = rwl_at[h];
        S_RBL_DIS: sample = {15'd0, dis_at[h]};
        S_RVALID:  sample = {15'd0, rvalid_at[h]};
        S_RDATA:   sample = rdata_at[h];
        S_W_READY: sample = {15'd0, w_ready_at[h]};
        S_R_READY: sample = {15'd0, r_ready_at[h]};
        default:   sample = 16'hxxxx;
    endcase
endfunction

// Eight half cycles from cycle n-1 to cycle n+2, each expected at high where pattern has a 1 and
// at low where it has a 0
task expect_trace(input string name, input integer signal, input integer n, input [7:0] pattern,
                  input [15:0] high, input [15:0] low);
    integer k;
    reg     ok;
    string  seen;
    begin
        ok = 1'b1;
        seen = "";
        for (k = 0; k < 8; k = k + 1) begin
            if (sample(signal, 2 * n - 2 + k) !== (pattern[7 - k] ? high : low))
                ok = 1'b0;
            seen = {seen, $sformatf(" %h", sample(signal, 2 * n - 2 + k))};
            if (k % 2)
                seen = {seen, " |"};
        end
        check(ok, name, $sformatf("cycles %0d to %0d:%0s expected %b", n - 1, n + 2, seen, pattern));
    end
endtask

// Whole-record checks

// Reference schedule from the user requests alone. No read runs in the first start_holdoff cycles,
// nor with WE low in the holdoff cycles from the one in which WE falls; reset counts as WE falling
// in cycle 0. A read in the cycle after a write, without a write of its own, keeps WE high when
// holdoff is above 0. A refresh read starts at the first cycle, at or after it falls due, in which a
// read may run.
reg planned_read  [0:CYCLES-1];
reg planned_wait  [0:CYCLES-1];
reg planned_we    [0:CYCLES-1];
reg planned_held  [0:CYCLES-1];
reg planned_clear [0:CYCLES-1];     // the hold-off lets a read run in the next cycle
task plan_refreshes;
    integer n, clear;
    reg     waiting, wrote, we_before, writes;
    begin
        clear = holdoff;
        waiting = 1'b0;
        wrote = 1'b0;
        we_before = 1'b0;
        for (n = 0; n < cycle; n = n + 1) begin
            writes = user_write[n] || (n > 0 && planned_read[n - 1]);
            waiting = waiting || falls_due(n);
            planned_read[n] = waiting && !(n > 0 && planned_read[n - 1]) && n >= start_holdoff
                && (wrote || (!we_before && n >= clear));
            waiting = waiting && !planned_read[n];
            planned_wait[n] = waiting;
            planned_held[n] = holdoff > 0 && wrote && !writes && (planned_read[n] || user_read[n]);
            planned_we[n] = writes || planned_held[n];
            if (we_before && !planned_we[n])
                clear = n + holdoff;
            planned_clear[n] = writes || (!planned_we[n] && n + 1 >= clear);
            wrote = writes;
            we_before = planned_we[n];
        end
    end
endtask

// Phase table, handshake and refresh schedule
integer refreshes;
integer first_refresh;
task check_record(input string prefix);
    integer   n, due_cycle, bad_phase, bad_ready, bad_valid, bad_plan, bad_schedule;
    reg       writes, ready_w, ready_r, valid, ok;
    reg [15:0] write_bits, read_bits, data;
    string    phase_case, ready_case, valid_case, plan_case, schedule_case;
    begin
        plan_refreshes;

        bad_phase = 0;
        for (n = 0; n < cycle; n = n + 1) begin
            writes = user_write[n] || refresh_read(n - 1);
            write_bits = user_write[n] ? 16'd1 << user_write_row[n] : writes ? rwl_at[2 * n - 1] : 16'd0;
            data = user_write[n] ? user_write_data[n] : writes ? dout_at[2 * n - 1] : n > 0 ? din_at[2 * n - 1] : din_at[2 * n];
            read_bits = user_read[n] ? 16'd1 << user_read_row[n] : rwl_at[2 * n + 1];
            ok = !(user_write[n] && refresh_read(n - 1))
                && we_at[2 * n] === planned_we[n] && we_at[2 * n + 1] === planned_we[n]
                && din_at[2 * n] === data && din_at[2 * n + 1] === data
                && wwl_at[2 * n] === write_bits && wwl_at[2 * n + 1] === 16'd0
                && rwl_at[2 * n] === 16'd0 && rwl_at[2 * n + 1] === read_bits
                && $countones(read_bits) <= 1
                && dis_at[2 * n] === 1'b1 && dis_at[2 * n + 1] === (read_bits === 16'd0);
            if (!ok && bad_phase == 0)
                phase_case = $sformatf(
                    "cycle %0d: WE %b %b, DIN %h %h, WWL_EN %h %h, RWL_EN %h %h, RBL_DIS %b %b; expected write %h of %h, read %h",
                    n, we_at[2 * n], we_at[2 * n + 1], din_at[2 * n], din_at[2 * n + 1],
                    wwl_at[2 * n], wwl_at[2 * n + 1], rwl_at[2 * n], rwl_at[2 * n + 1],
                    dis_at[2 * n], dis_at[2 * n + 1], write_bits, data, read_bits);
            bad_phase = bad_phase + !ok;
        end
        check(bad_phase == 0, {prefix, "every cycle follows the phase table"},
              $sformatf("%0d cycles differ, first %0s", bad_phase, phase_case));

        // Both readies are low in the cycle before a refresh falls due, while it waits and during
        // its read. R_READY is also low where the next cycle may not read.
        bad_ready = 0;
        for (n = 0; n + 1 < cycle; n = n + 1) begin
            ready_w = !(falls_due(n + 1) || planned_wait[n] || planned_read[n]);
            ready_r = ready_w && n + 1 >= start_holdoff && planned_clear[n];
            ok = w_ready_at[2 * n] === ready_w && w_ready_at[2 * n + 1] === ready_w
                && r_ready_at[2 * n] === ready_r && r_ready_at[2 * n + 1] === ready_r;
            if (!ok && bad_ready == 0)
                ready_case = $sformatf("cycle %0d: W_READY %b, R_READY %b; expected %b, %b",
                                       n, w_ready_at[2 * n], r_ready_at[2 * n], ready_w, ready_r);
            bad_ready = bad_ready + !ok;
        end
        check(bad_ready == 0, {prefix, "W_READY and R_READY follow refreshes and the hold-off"},
              $sformatf("%0d cycles differ, first %0s", bad_ready, ready_case));

        bad_valid = 0;
        for (n = 0; n < cycle; n = n + 1) begin
            valid = n > 0 && user_read[n - 1];
            ok = rvalid_at[2 * n] === valid && rvalid_at[2 * n + 1] === valid;
            if (!ok && bad_valid == 0)
                valid_case = $sformatf("cycle %0d: RVALID %b %b, expected %b",
                                       n, rvalid_at[2 * n], rvalid_at[2 * n + 1], valid);
            bad_valid = bad_valid + !ok;
        end
        check(bad_valid == 0, {prefix, "RVALID is high for exactly the cycle after each user read"},
              $sformatf("%0d cycles differ, first %0s", bad_valid, valid_case));

        bad_plan = 0;
        for (n = 0; n + 1 < cycle; n = n + 1) begin
            ok = refresh_read(n) === planned_read[n];
            if (!ok && bad_plan == 0)
                plan_case = $sformatf("cycle %0d: refresh read %b, expected %b", n, refresh_read(n), planned_read[n]);
            bad_plan = bad_plan + !ok;
        end
        check(bad_plan == 0, {prefix, "each refresh read starts at the first cycle clear of the hold-off once due"},
              $sformatf("%0d cycles differ, first %0s", bad_plan, plan_case));

        // the k-th refresh falls due at cycle interval-2 + k*interval and reads row k mod 16
        bad_schedule = 0;
        refreshes = 0;
        first_refresh = -1;
        for (n = 0; n + 1 < cycle; n = n + 1)
            if (refresh_read(n)) begin
                due_cycle = interval - 2 + refreshes * interval;
                ok = row_of(rwl_at[2 * n + 1]) == refreshes % 16 && n >= due_cycle && n <= due_cycle + holdoff;
                if (!ok && bad_schedule == 0)
                    schedule_case = $sformatf("refresh %0d: row %0d in cycle %0d, due in cycle %0d",
                                              refreshes, row_of(rwl_at[2 * n + 1]), n, due_cycle);
                bad_schedule = bad_schedule + !ok;
                if (first_refresh < 0)
                    first_refresh = n;
                refreshes = refreshes + 1;
            end
        check(bad_schedule == 0,
              {prefix, $sformatf("refreshes fall due every %0d cycles, start within %0d cycles and take rows in turn",
                                 interval, holdoff)},
              schedule_case);
    end
endtask

task check_bench;
    begin
        check_record("");
        check(off_edge == 0, "enables and RBL_DIS move only at PCLK rising edges",
              $sformatf("%0d moves between edges", off_edge));
        check(off_start == 0, "WE, DIN, the readies and RDATA move only at cycle starts",
              $sformatf("%0d moves away from a cycle start", off_start));
        check(park_low == 0, "PARK_EN stays high", $sformatf("%0d drops", park_low));
        check(array.errors == 0, "the array model saw no port rule broken",
              $sformatf("%0d model errors", array.errors));
    end
endtask

task finish_bench;
    begin
        check_bench;
        finish;
    end
endtask
