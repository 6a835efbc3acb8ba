// Edge order within a cycle for a write, a read, and a write and a read together
`timescale 1ns/1ps

module tb;
    `include "bench.vh"

    reg [15:0] data;
    integer    n;

    // WWL_EN must fall a PCLK period before WE, so we also time both edges directly
    realtime wwl_fell, we_fell;
    always @(negedge WWL_EN[5])
        wwl_fell = $realtime;
    always @(negedge WE)
        we_fell = $realtime;

    initial begin
        reset;

        // write of row 5
        write(5, 16'ha5a5);
        n = write_cycle;
        idle(3);
        expect_trace("write: WE high from n.0 to (n+1).0", S_WE, n, 8'b00110000, 1, 0);
        expect_trace("write: DIN takes WDATA at n.0", S_DIN, n, 8'b00111111, 16'ha5a5, 16'h0000);
        expect_trace("write: WWL_EN[5] high from n.0 to n.5", S_WWL_EN, n, 8'b00100000, 16'h0020, 0);
        expect_trace("write: no RWL_EN", S_RWL_EN, n, 8'b00000000, 0, 0);
        expect_trace("write: RBL_DIS stays high", S_RBL_DIS, n, 8'b11111111, 1, 0);
        check(we_fell - wwl_fell == 10.0, "write: WE falls one PCLK period after WWL_EN",
              $sformatf("WWL_EN fell at %0.3f ns, WE at %0.3f ns", wwl_fell, we_fell));

        // read of row 5, at least three cycles clear of the write and clear of a refresh
        wait_refresh;
        idle(2);
        read(5, data);
        n = read_cycle;
        idle(2);
        check(n >= write_cycle + 4, "read: traced clear of the write", $sformatf("read in cycle %0d", n));
        expect_trace("read: RBL_DIS falls at n.5 and rises at (n+1).0", S_RBL_DIS, n, 8'b11101111, 1, 0);
        expect_trace("read: RWL_EN[5] high from n.5 to (n+1).0", S_RWL_EN, n, 8'b00010000, 16'h0020, 0);
        expect_trace("read: no WWL_EN", S_WWL_EN, n, 8'b00000000, 0, 0);
        expect_trace("read: WE stays low", S_WE, n, 8'b00000000, 1, 0);
        expect_trace("read: RVALID high in cycle n+1", S_RVALID, n, 8'b00001100, 1, 0);
        expect_trace("read: RDATA takes DOUT at (n+1).0", S_RDATA, n, 8'b00001111, 16'ha5a5, 16'h0000);

        // write and read of row 9 accepted together, clear of a refresh write-back
        wait_refresh;
        idle(2);
        write_read(9, 16'h3c3c, 9, data);
        n = read_cycle;
        idle(2);
        check(write_cycle == read_cycle, "together: both accepted at one edge",
              $sformatf("write in cycle %0d, read in cycle %0d", write_cycle, read_cycle));
        expect_trace("together: WE high from n.0 to (n+1).0", S_WE, n, 8'b00110000, 1, 0);
        // a refresh may have moved DIN since the first write
        check(din_at[2 * n - 1] !== 16'h3c3c, "together: DIN differs before the write", "DIN already 3c3c");
        expect_trace("together: DIN takes WDATA at n.0", S_DIN, n, 8'b00111111, 16'h3c3c, din_at[2 * n - 1]);
        expect_trace("together: WWL_EN[9] high from n.0 to n.5", S_WWL_EN, n, 8'b00100000, 16'h0200, 0);
        expect_trace("together: RWL_EN[9] high from n.5 to (n+1).0", S_RWL_EN, n, 8'b00010000, 16'h0200, 0);
        expect_trace("together: RBL_DIS falls at n.5 and rises at (n+1).0", S_RBL_DIS, n, 8'b11101111, 1, 0);
        expect_trace("together: RVALID high in cycle n+1", S_RVALID, n, 8'b00001100, 1, 0);
        expect_trace("together: RDATA takes DOUT at (n+1).0", S_RDATA, n, 8'b00001111, 16'h3c3c, 16'ha5a5);

        finish_bench;
    end
endmodule
