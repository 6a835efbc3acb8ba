// Q from a latch that is transparent while PCLK is high
module latch_output (
    input  wire       PCLK,
    input  wire [1:0] D,
    output reg  [1:0] Q
);
    always @*
        if (PCLK)
            Q = D;
endmodule
