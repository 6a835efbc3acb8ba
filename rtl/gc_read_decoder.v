// Read row decoder: one-hot RWL_EN from a 4-bit address, each bit straight from a flip-flop on PCLK
`default_nettype none

module gc_read_decoder (
    input  wire        PCLK,
    input  wire        RST_N,
    input  wire        EN,
    input  wire [3:0]  ADDR,
    output reg  [15:0] RWL_EN
);

    // No gate may follow these flip-flops: a decoding glitch on RWL_EN would charge a floating read bitline
    always @(posedge PCLK or negedge RST_N)
        if (!RST_N)
            RWL_EN <= 16'b0;
        else
            RWL_EN <= EN ? 16'b1 << ADDR : 16'b0;

endmodule

`default_nettype wire
