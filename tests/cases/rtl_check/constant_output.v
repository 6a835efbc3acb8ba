// Q[0] from a flip-flop, Q[1] tied low
module constant_output (
    input  wire       PCLK,
    input  wire       D,
    output wire [1:0] Q
);
    reg held;
    always @(posedge PCLK)
        held <= D;
    assign Q = {1'b0, held};
endmodule
