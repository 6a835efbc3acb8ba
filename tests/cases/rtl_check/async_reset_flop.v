// Q from flip-flops on PCLK with an asynchronous reset, one bit resetting high, and an enable
module async_reset_flop (
    input  wire       PCLK,
    input  wire       RST_N,
    input  wire       EN,
    input  wire [1:0] D,
    output reg  [1:0] Q
);
    always @(posedge PCLK or negedge RST_N)
        if (!RST_N)
            Q <= 2'b10;
        else if (EN)
            Q <= D;
endmodule
