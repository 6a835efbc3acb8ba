// Q selected between two registered words by a registered select
module mux_after_flop (
    input  wire       PCLK,
    input  wire       SEL,
    input  wire [1:0] A,
    input  wire [1:0] B,
    output wire [1:0] Q
);
    reg [1:0] a, b;
    reg       select;
    always @(posedge PCLK) begin
        a <= A;
        b <= B;
        select <= SEL;
    end
    assign Q = select ? a : b;
endmodule
