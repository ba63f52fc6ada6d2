// ==============================================================================
// counts_tb.sv -- prints known counts for the Icarus runner's tests
// ==============================================================================
module counts_tb;
    initial begin
        $display("FAIL a line that is not a count");
        $display("failures = 3");
        $display("checks = 120");
        $finish;
    end
endmodule
