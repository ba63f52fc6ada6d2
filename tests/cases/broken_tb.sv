// ==============================================================================
// broken_tb.sv -- does not compile, for the Icarus runner's tests
// ==============================================================================
module broken_tb;
    initial $display("checks = %0d", missing_signal)
endmodule
