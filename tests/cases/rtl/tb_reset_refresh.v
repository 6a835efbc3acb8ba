// A reset between two refreshes, checked for the longest time any row then goes unrefreshed
`timescale 1ns/1ps
`define WATCHDOG_NS 1000000

module tb;
    `include "bench.vh"

    realtime last15, next15, period;

    initial begin
        reset;
        wait_refresh;
        while (refresh_row != 15)
            wait_refresh;
        last15 = first_start + 20.0 * refresh_cycle;

        // reset once row 14 has been refreshed, so that row 15 would be next
        while (refresh_row != 14)
            wait_refresh;
        idle(2);
        reset;
        wait_refresh;
        while (refresh_row != 15)
            wait_refresh;
        next15 = first_start + 20.0 * refresh_cycle;

        period = 16.0 * interval * 20.0;
        check(next15 - last15 <= period + 20.0 * (holdoff + start_holdoff + 6),
              "row 15 is refreshed again within one refresh period and the reset's own cycles",
              $sformatf("%0.0f ns between its refreshes, against a period of %0.0f ns", next15 - last15, period));
        check_bench;
        finish;
    end
endmodule
