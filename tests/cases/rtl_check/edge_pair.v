// Q from a rising-edge and a falling-edge flip-flop, selected by PCLK
module edge_pair (
    input  wire       PCLK,
    input  wire [1:0] D,
    output wire [1:0] Q
);
    reg [1:0] rising, falling;
    always @(posedge PCLK)
        rising <= D;
    always @(negedge PCLK)
        falling <= D;
    assign Q = PCLK ? rising : falling;
endmodule
