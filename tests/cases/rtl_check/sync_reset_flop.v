// Q from flip-flops on PCLK with a synchronous reset and an enable
module sync_reset_flop (
    input  wire       PCLK,
    input  wire       CLEAR,
    input  wire       EN,
    input  wire [1:0] D,
    output reg  [1:0] Q
);
    always @(posedge PCLK)
        if (CLEAR)
            Q <= 2'b00;
        else if (EN)
            Q <= D;
endmodule
