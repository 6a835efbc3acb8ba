// The array model's own checks: legal sequences pass, and each broken rule counts once
`timescale 1ns/1ps

module tb;
    `include "checks.vh"

    reg  [15:0] WWL_EN = 16'd0, RWL_EN = 16'd0, DIN = 16'd0;
    reg         WE = 1'b0, RBL_DIS = 1'b1, PARK_EN = 1'b1;
    wire [15:0] DOUT;

    gc_array_model array (
        .WWL_EN(WWL_EN), .RWL_EN(RWL_EN), .DIN(DIN), .WE(WE), .RBL_DIS(RBL_DIS), .PARK_EN(PARK_EN),
        .DOUT(DOUT));

    integer counted = 0;
    task expect_errors(input integer count, input string name);
        begin
            #2;
            check(array.errors - counted == count, name,
                  $sformatf("%0d model errors, expected %0d", array.errors - counted, count));
            counted = array.errors;
        end
    endtask

    initial begin
        #10;

        // legal sequences
        WE = 1'b1; DIN = 16'h1234; WWL_EN = 16'h0008;
        #10 WWL_EN = 16'd0;
        #10 WE = 1'b0;
        #10 RBL_DIS = 1'b0; RWL_EN = 16'h0008;
        #0.5 check(DOUT === 16'hffff, "DOUT reads all ones before the sense delay", $sformatf("DOUT %h", DOUT));
        #1 check(DOUT === 16'h1234, "DOUT gives the row after the sense delay", $sformatf("DOUT %h", DOUT));
        #8.5 RWL_EN = 16'd0; RBL_DIS = 1'b1;
        #0.01 check(DOUT === 16'hffff, "DOUT reads all ones as soon as RBL_DIS rises", $sformatf("DOUT %h", DOUT));
        expect_errors(0, "a write and then a read are legal");

        WE = 1'b1; DIN = 16'habcd; WWL_EN = 16'h0008;
        #10 WWL_EN = 16'd0; RBL_DIS = 1'b0; RWL_EN = 16'h0008;
        #2 check(DOUT === 16'habcd, "a write and a read of one row in one cycle return the new data",
                 $sformatf("DOUT %h", DOUT));
        #8 RWL_EN = 16'd0; RBL_DIS = 1'b1; WE = 1'b0;
        expect_errors(0, "a write and a read in one cycle are legal");

        WE = 1'b1; DIN = 16'h1111; WWL_EN = 16'h0010;
        #10 WWL_EN = 16'd0;
        #10 DIN = 16'h2222; WWL_EN = 16'h0020;
        #10 WWL_EN = 16'd0;
        #10 WE = 1'b0;
        check(array.rows[4] === 16'h1111 && array.rows[5] === 16'h2222, "back-to-back writes store both rows",
              $sformatf("rows 4 and 5 hold %h %h", array.rows[4], array.rows[5]));
        expect_errors(0, "back-to-back writes are legal");

        // one broken rule each
        WE = 1'b1; DIN = 16'h0001; WWL_EN = 16'h0006;
        #10 WWL_EN = 16'd0;
        #10 WE = 1'b0;
        expect_errors(1, "two WWL_EN bits are flagged");

        RBL_DIS = 1'b0; RWL_EN = 16'h0030;
        #2 check(DOUT === 16'hffff, "DOUT reads all ones with two read wordlines", $sformatf("DOUT %h", DOUT));
        #8 RWL_EN = 16'd0; RBL_DIS = 1'b1;
        expect_errors(1, "two RWL_EN bits are flagged");

        WWL_EN = 16'h0080;
        #10 WWL_EN = 16'd0;
        check(array.rows[7] === 16'hxxxx, "a row written with WE low holds the park level", "row 7 kept its data");
        expect_errors(1, "WWL_EN with WE low is flagged");

        WE = 1'b1; DIN = 16'h0001; WWL_EN = 16'h0100;
        #5 DIN = 16'h0002;
        #5 WWL_EN = 16'd0;
        #10 WE = 1'b0;
        expect_errors(1, "DIN moving while WWL_EN is high is flagged");

        WE = 1'b1; DIN = 16'h0003; WWL_EN = 16'h0200;
        #10 WWL_EN = 16'd0; WE = 1'b0;
        expect_errors(1, "WE falling with WWL_EN is flagged");

        RBL_DIS = 1'b0; RWL_EN = 16'h0001;
        #5 WE = 1'b1;
        #5 RWL_EN = 16'd0; RBL_DIS = 1'b1;
        #10 WE = 1'b0;
        expect_errors(1, "WE moving while RBL_DIS is low is flagged");

        RBL_DIS = 1'b0; RWL_EN = 16'h0002; DIN = 16'h0004;
        #10 RWL_EN = 16'd0; RBL_DIS = 1'b1;
        expect_errors(1, "DIN moving as RBL_DIS falls is flagged");

        RWL_EN = 16'h0004;
        #10 RWL_EN = 16'd0;
        expect_errors(1, "RWL_EN with RBL_DIS high is flagged");

        WE = 1'b1; DIN = 16'h0005; WWL_EN = 16'h0400;
        #5 RBL_DIS = 1'b0; RWL_EN = 16'h0400;
        #5 RWL_EN = 16'd0; WWL_EN = 16'd0;
        #5 RBL_DIS = 1'b1;
        #5 WE = 1'b0;
        expect_errors(1, "WWL_EN and RWL_EN of one row together are flagged");

        finish;
    end
endmodule
