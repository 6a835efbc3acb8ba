// Q from flip-flops on the falling edge of PCLK
module falling_edge_flop (
    input  wire       PCLK,
    input  wire [1:0] D,
    output reg  [1:0] Q
);
    always @(negedge PCLK)
        Q <= D;
endmodule
