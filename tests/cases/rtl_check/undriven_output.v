// Q declared and never driven
module undriven_output (
    input  wire       PCLK,
    input  wire [1:0] D,
    output wire [1:0] Q
);
endmodule
