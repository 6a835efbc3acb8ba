// Behavioural gc_array_16x16 for the RTL testbenches, with checks of the port rules
`timescale 1ns/1ps

module gc_array_model (
    input  wire [15:0] WWL_EN,
    input  wire [15:0] RWL_EN,
    input  wire [15:0] DIN,
    input  wire        WE,
    input  wire        RBL_DIS,
    input  wire        PARK_EN,
    output wire [15:0] DOUT
);

    reg [15:0] rows [0:15];
    integer errors = 0;

    task flag(input string rule);
        begin
            errors = errors + 1;
            $display("MODEL ERROR at %0.3f ns: %0s", $realtime, rule);
        end
    endtask

    // Checks and stores. We look 1 ps after each change, once every flip-flop of the edge has
    // settled, and compare with the state after the previous edge.
    reg [15:0] wwl_before = 16'd0;
    reg [15:0] din_before;
    reg        we_before;
    reg        moved;
    integer    row;

    always @(WWL_EN or RWL_EN or DIN or WE or RBL_DIS) begin
        #0.001;
        moved = WE !== we_before || DIN !== din_before;

        if ($countones(WWL_EN) > 1)
            flag("more than one WWL_EN bit high");
        if ($countones(RWL_EN) > 1)
            flag("more than one RWL_EN bit high");
        if (WWL_EN != 0 && WE !== 1'b1)
            flag("WWL_EN high while WE is low");
        if (moved && wwl_before != 0)
            flag("WE or DIN moved while WWL_EN was high");
        if (moved && RBL_DIS !== 1'b1)
            flag("WE or DIN moved while RBL_DIS is low");
        if (RWL_EN != 0 && RBL_DIS !== 1'b0)
            flag("RWL_EN high while RBL_DIS is high");
        if ((WWL_EN & RWL_EN) != 0)
            flag("WWL_EN and RWL_EN of one row overlap");

        // a row written with WE low takes the park level, which we store as unknown
        for (row = 0; row < 16; row = row + 1)
            if (WWL_EN[row] === 1'b1)
                rows[row] = WE === 1'b1 ? DIN : 16'hxxxx;

        wwl_before = WWL_EN;
        din_before = DIN;
        we_before = WE;
    end

    // Read path: discharged read bitlines sense as '1' until one read wordline has been on for the
    // sense delay with RBL_DIS low
    wire sensing = RBL_DIS === 1'b0 && $onehot(RWL_EN);
    reg  sensed = 1'b0;
    always @(sensing)
        sensed <= #1 sensing;

    reg [3:0] read_row;
    integer   line;
    always @(RWL_EN)
        for (line = 0; line < 16; line = line + 1)
            if (RWL_EN[line] === 1'b1)
                read_row = line;

    assign DOUT = sensing && sensed ? rows[read_row] : 16'hffff;

endmodule
