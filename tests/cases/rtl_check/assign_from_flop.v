// Q through a plain assign from flip-flops on PCLK, one of them on two bits
module assign_from_flop (
    input  wire       PCLK,
    input  wire [1:0] D,
    output wire [2:0] Q
);
    reg [1:0] held;
    always @(posedge PCLK)
        held <= D;
    assign Q = {held[1], held};
endmodule
