// PASS and FAIL reporting for the RTL testbenches, included inside module tb

integer passed = 0;
integer failed = 0;

task check(input ok, input string name, input string detail);
    begin
        if (ok === 1'b1) begin
            passed = passed + 1;
            $display("PASS %0s", name);
        end else begin
            failed = failed + 1;
            $display("FAIL %0s: %0s", name, detail);
        end
    end
endtask

task finish;
    begin
        $display("DONE %0d passed %0d failed", passed, failed);
        $finish(0);
    end
endtask
