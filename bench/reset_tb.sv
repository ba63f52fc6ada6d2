// ==============================================================================
// reset_tb.sv -- unknown outputs of the synthesised logic after reset
// ==============================================================================
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD     = 1000.0;
    localparam real SAMPLE     = 300.0;
    localparam int  COPIES     = 3;
    localparam int  TARGET     = 23;
    localparam int  RUN_CLOCKS = 70;
    localparam int  SHOWN      = 20;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Copy 0 leaves reset between clock edges. Copies 1 and 2 leave it
    // exactly at a rising edge, copy 1 with rst_n changed ahead of clk in the
    // same time step and copy 2 behind it.
    logic             clk;
    logic [COPIES-1:0] rst_n;
    logic [3:0]       gain_set;
    bit               clock_on;
    bit               release_at_edge;

    always begin
        #(PERIOD / 2);
        if (clock_on) begin
            if (release_at_edge)
                rst_n[1] = 1'b1;
            clk = 1'b1;
            if (release_at_edge) begin
                rst_n[2]        <= 1'b1;
                release_at_edge  = 1'b0;
            end
        end
        #(PERIOD / 2);
        clk = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Netlist copies, each with its own comparator stand-in
    // ------------------------------------------------------------------------
    // The comparator is unknown while it auto-zeroes, as in the model, and
    // otherwise keeps every trial below TARGET.
    logic [3:0]  gain_code [COPIES];
    logic [5:0]  ib_code   [COPIES];
    logic [COPIES-1:0] cal, cmp_rst, settle, done, cal_err, comp;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        assign comp[copy] = cmp_rst[copy] ? 1'bx : (ib_code[copy] >= TARGET);

        linexa_cal dut (
            .clk       (clk),
            .rst_n     (rst_n[copy]),
            .comp      (comp[copy]),
            .gain_set  (gain_set),
            .gain_code (gain_code[copy]),
            .ib_code   (ib_code[copy]),
            .cal       (cal[copy]),
            .cmp_rst   (cmp_rst[copy]),
            .settle    (settle[copy]),
            .done      (done[copy]),
            .cal_err   (cal_err[copy])
        );
    end

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------
    int    unknowns;
    int    samples;
    string phase;

    function automatic int unknown_bits(logic [14:0] word);
        int count = 0;
        foreach (word[index])
            if ($isunknown(word[index]))
                count++;
        return count;
    endfunction

    function automatic void sample();
        logic [14:0] word;
        int          count;
        for (int copy = 0; copy < COPIES; copy++) begin
            word  = {cal_err[copy], done[copy], settle[copy], cmp_rst[copy], cal[copy], ib_code[copy],
                     gain_code[copy]};
            count = unknown_bits(word);
            samples++;
            if (count > 0 && unknowns < SHOWN)
                $display("unknown output at %0t ns, copy %0d, %s: %b", $realtime, copy, phase, word);
            unknowns += count;
        end
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        unknowns = 0;
        samples  = 0;
        gain_set = 4'd5;

        // Unknown start, then reset with the clock still unknown
        #50;
        rst_n = '0;
        #20;
        phase = "reset";
        sample();
        #30;
        clk      = 1'b0;
        clock_on = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #(SAMPLE);
            sample();
        end

        // Release between edges and at an edge
        @(posedge clk);
        #(0.37 * PERIOD);
        rst_n[0]        = 1'b1;
        release_at_edge = 1'b1;
        phase           = "search";
        repeat (RUN_CLOCKS) begin
            @(posedge clk);
            #(SAMPLE);
            sample();
        end

        // After done, with the clock stopped
        clock_on = 1'b0;
        phase    = "done, clock stopped";
        for (int code = 0; code < 16; code++) begin
            gain_set = code;
            #(PERIOD / 4);
            sample();
        end

        $display("finished = %0d", $countones(done));
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
