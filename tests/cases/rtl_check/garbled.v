// Q from a flip-flop, with the process cut off
module garbled (
    input  wire       PCLK,
    input  wire [1:0] D,
    output reg  [1:0] Q
);
    always @(posedge PCLK
        Q <= D
endmodule
