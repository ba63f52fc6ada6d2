// ==============================================================================
// logic_tb.sv -- self-checking bench of linexa_cal around the model
// ==============================================================================
`timescale 1ns / 1ps

module logic_tb;

    parameter real I0_OFFSET_DB = 0.0;
    parameter int  SEED         = 1;

    localparam real PERIOD      = 1000.0;
    localparam real SAMPLE      = 250.0;
    localparam real REFERENCE   = 12.6;
    localparam real IL          = 20e-9;
    localparam real IB          = 20e-9;
    localparam real VDD         = 1.8;
    localparam real VPTAT       = 0.25;
    localparam int  SYNC        = 2;
    localparam int  DONE_STATE  = 57;
    localparam int  CYCLE_LIMIT = 64;
    localparam int  SHOWN       = 20;
    localparam int  WATCHDOG_NS = 2_000_000;

    // ------------------------------------------------------------------------
    // Clock, stopped after done as on the sensor chip
    // ------------------------------------------------------------------------
    // A release that the clock process makes just before its rising edge
    // falls in the same time step as the edge, so the logic samples rst_n
    // high at that edge.
    logic clk = 1'b0;
    logic rst_n;
    bit   clock_on;
    bit   release_with_edge;

    always begin
        #(PERIOD / 2);
        if (clock_on) begin
            if (release_with_edge) begin
                rst_n             = 1'b1;
                release_with_edge = 1'b0;
            end
            clk = 1'b1;
        end
        #(PERIOD / 2);
        clk = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Logic and model
    // ------------------------------------------------------------------------
    logic [3:0] gain_set;
    logic [3:0] gain_code;
    logic [5:0] ib_code;
    logic       cal, cmp_rst, settle, done, cal_err;
    logic       comp, model_comp;
    int         comp_mode;

    real inp = 0.9, inn = 0.9, vdd = VDD, il = IL, ib = IB, vptat = VPTAT;
    real outp, outn, i0;

    assign comp = (comp_mode == 1) ? 1'b0 : (comp_mode == 2) ? 1'b1 : model_comp;

    linexa_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .comp      (comp),
        .gain_set  (gain_set),
        .gain_code (gain_code),
        .ib_code   (ib_code),
        .cal       (cal),
        .cmp_rst   (cmp_rst),
        .settle    (settle),
        .done      (done),
        .cal_err   (cal_err)
    );

    linexa_model #(.I0_OFFSET_DB(I0_OFFSET_DB)) channel (
        .inp       (inp),
        .inn       (inn),
        .vdd       (vdd),
        .il        (il),
        .ib        (ib),
        .vptat     (vptat),
        .gain_code (gain_code),
        .ib_code   (ib_code),
        .cal       (cal),
        .cmp_rst   (cmp_rst),
        .outp      (outp),
        .outn      (outn),
        .i0        (i0),
        .comp      (model_comp)
    );

    // The reference copy is stepped by the bench to find the code that a
    // perfect successive approximation reaches from I0.
    logic [5:0] reference_code;
    real        reference_outp, reference_outn, reference_i0;
    logic       reference_comp;

    linexa_model #(.I0_OFFSET_DB(I0_OFFSET_DB)) reference (
        .inp       (inp),
        .inn       (inn),
        .vdd       (vdd),
        .il        (il),
        .ib        (ib),
        .vptat     (vptat),
        .gain_code (4'd8),
        .ib_code   (reference_code),
        .cal       (1'b1),
        .cmp_rst   (1'b0),
        .outp      (reference_outp),
        .outn      (reference_outn),
        .i0        (reference_i0),
        .comp      (reference_comp)
    );

    // ------------------------------------------------------------------------
    // Check bookkeeping
    // ------------------------------------------------------------------------
    int    failures;
    int    checks;
    int    random_state;
    string scenario;

    function automatic void expect_value(string signal, int state, logic [7:0] got, logic [7:0] wanted);
        checks++;
        if (got !== wanted) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %s state %0d at %0t ns: %s = %0d, expected %0d", scenario, state, $realtime, signal, got,
                         wanted);
        end
    endfunction

    function automatic void expect_true(string what, bit condition);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %s at %0t ns: %s", scenario, $realtime, what);
        end
    endfunction

    function automatic int draw(int low, int high);
        return low + ($unsigned($random(random_state)) % (high - low + 1));
    endfunction

    function automatic real phase();
        return (0.02 + 0.96 * draw(0, 999) / 999.0) * PERIOD;
    endfunction

    // ------------------------------------------------------------------------
    // Expected outputs after the logic's state edge s
    // ------------------------------------------------------------------------
    // s counts clock edges from the one that sets cal (s = 1), which is the
    // synchroniser's second edge after rst_n rises; s <= 0 is reset.
    function automatic logic [5:0] code_after(int state, logic [5:0] final_code);
        int slot;
        if (state < 17)
            return 6'd32;
        if (state >= DONE_STATE)
            return final_code;
        slot = (state - 17) / 8;
        return (final_code & (6'h3f << (5 - slot))) | (6'd1 << (4 - slot));
    endfunction

    function automatic logic auto_zero_after(int state);
        if (state >= 1 && state <= 11)
            return 1'b1;
        for (int slot = 0; slot < 5; slot++)
            if (state >= 17 + 8 * slot && state <= 19 + 8 * slot)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic void check_state(int state, logic [5:0] final_code);
        logic running, finished;
        running  = state >= 1 && state < DONE_STATE;
        finished = state >= DONE_STATE;
        expect_value("ib_code", state, ib_code, code_after(state, final_code));
        expect_value("cal", state, cal, running);
        expect_value("cmp_rst", state, cmp_rst, auto_zero_after(state));
        expect_value("settle", state, settle, !finished);
        expect_value("done", state, done, finished);
        expect_value("cal_err", state, cal_err, finished && (final_code == 6'd0 || final_code == 6'd63));
        expect_value("gain_code", state, gain_code, finished ? gain_set : 4'd8);
    endfunction

    function automatic void check_reset();
        check_state(0, 6'd32);
    endfunction

    // ------------------------------------------------------------------------
    // Perfect successive approximation on the reference copy
    // ------------------------------------------------------------------------
    task automatic perfect_search(output logic [5:0] code);
        code = 6'd0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            reference_code = code | (6'd1 << bit_index);
            #1;
            if (reference_i0 > REFERENCE * il)
                code = reference_code;
        end
    endtask

    // ------------------------------------------------------------------------
    // Searches
    // ------------------------------------------------------------------------
    // The first edge that the logic sees with rst_n high is state -1, so a
    // release made with an edge counts that edge and one made after it does
    // not.
    task automatic search(logic [5:0] final_code, int stop_at, output int edges);
        int state;
        state = -2;
        edges = 0;
        while (state < DONE_STATE && edges < CYCLE_LIMIT + 8 && state != stop_at) begin
            @(posedge clk);
            #(SAMPLE);
            state++;
            edges++;
            check_state(state, final_code);
            if (state < DONE_STATE)
                gain_set = draw(0, 15);
        end
        if (state == DONE_STATE)
            clock_on = 1'b0;
    endtask

    task automatic release_between_edges();
        @(posedge clk);
        #(phase());
        rst_n = 1'b1;
    endtask

    task automatic assert_reset(real delay);
        #(delay);
        rst_n = 1'b0;
        #1;
        check_reset();
    endtask

    task automatic reset_edges(int count);
        repeat (count) begin
            @(posedge clk);
            #(SAMPLE);
            check_reset();
        end
    endtask

    task automatic gain_sweep_stopped();
        logic [5:0] held_code;
        logic       held_error;
        held_code  = ib_code;
        held_error = cal_err;
        for (int code = 15; code >= 0; code--) begin
            gain_set = code;
            #(PERIOD / 3);
            expect_value("gain_code", DONE_STATE, gain_code, code);
            expect_value("ib_code", DONE_STATE, ib_code, held_code);
            expect_value("cal_err", DONE_STATE, cal_err, held_error);
            expect_value("done", DONE_STATE, done, 1'b1);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    logic [5:0] perfect_code;
    int         edges;
    int         stop_state;

    initial begin
        random_state = SEED;
        failures     = 0;
        checks       = 0;
        comp_mode    = 0;
        gain_set     = 4'd3;
        clock_on     = 1'b1;
        perfect_search(perfect_code);

        // Reset from power-up, then a search released between edges
        scenario = "power-up";
        assert_reset(10.0);
        reset_edges(3);
        scenario = "search";
        release_between_edges();
        search(perfect_code, -100, edges);
        expect_true("done within 64 clocks of the release", edges <= CYCLE_LIMIT);
        expect_value("clocks to done", DONE_STATE, edges, SYNC + DONE_STATE);
        $display("code = %0d", ib_code);
        $display("perfect = %0d", perfect_code);

        // gain_set after done with the clock stopped
        scenario = "stopped clock";
        gain_sweep_stopped();

        // Reset with the clock stopped, released at an edge, then reset again
        // in the middle of the search
        scenario = "reset while stopped";
        assert_reset(PERIOD / 3);
        clock_on = 1'b1;
        reset_edges(2);
        scenario = "release before edge";
        stop_state = draw(3, DONE_STATE - 2);
        release_with_edge = 1'b1;
        search(perfect_code, stop_state, edges);
        scenario = "reset mid-search";
        assert_reset(phase() / 2);
        reset_edges(3);

        // Release at an edge, the logic sampling rst_n still low
        scenario = "release after edge";
        @(posedge clk);
        rst_n <= 1'b1;
        search(perfect_code, -100, edges);
        expect_true("done within 64 clocks of the release", edges <= CYCLE_LIMIT);

        // Comparator stuck low, then stuck high
        for (int mode = 1; mode <= 2; mode++) begin
            scenario  = (mode == 1) ? "comparator stuck low" : "comparator stuck high";
            comp_mode = mode;
            assert_reset(PERIOD / 4);
            clock_on = 1'b1;
            reset_edges(2);
            release_between_edges();
            search((mode == 1) ? 6'd63 : 6'd0, -100, edges);
            expect_value("cal_err", DONE_STATE, cal_err, 1'b1);
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $display("FAIL watchdog at %0t ns in %s", $realtime, scenario);
        $finish;
    end

endmodule
