// Q straight from the input
module input_output (
    input  wire       PCLK,
    input  wire [1:0] D,
    output wire [1:0] Q
);
    assign Q = D;
endmodule
