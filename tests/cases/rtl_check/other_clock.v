// Q from flip-flops on a second clock
module other_clock (
    input  wire       PCLK,
    input  wire       SCLK,
    input  wire [1:0] D,
    output reg  [1:0] Q
);
    always @(posedge SCLK)
        Q <= D;
endmodule
