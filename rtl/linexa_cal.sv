// ==============================================================================
// linexa_cal.sv -- start-up gain trim by successive approximation
// ==============================================================================

module linexa_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic [3:0] gain_set,
    output logic [3:0] gain_code,
    output logic [5:0] ib_code,
    output logic       cal,
    output logic       cmp_rst,
    output logic       settle,
    output logic       done,
    output logic       cal_err
);

    localparam logic [3:0] CAL_GAIN   = 4'd8;
    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam logic [5:0] LAST_TICK  = 6'd56;

    logic [5:0] tick;
    logic [5:0] trial;
    logic       comp_meta;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // rst_n asserts at once and is released on a clock edge, so every flop
    // below leaves reset on the same edge whenever rst_n rises.
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Slot timing
    // ------------------------------------------------------------------------
    // tick counts clock edges since the synchroniser released the logic, two
    // edges after rst_n rose. Edges 1 to 8 are the warm-up slot, then each
    // DAC bit has 8 edges, from edge 9 for the MSB. Within a bit slot the
    // 4th edge ends the auto-zero and the 8th samples comp into comp_meta.
    // The next slot's 1st edge writes the decision.
    logic slot_start;
    logic auto_zero_end;
    logic last;

    assign slot_start    = (tick[2:0] == 3'd0) && (tick >= 6'd16);
    assign auto_zero_end = (tick[2:0] == 3'd3) && (tick >= 6'd11);
    assign last          = (tick == LAST_TICK);

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------
    // comp is low while I0 exceeds the reference, and then the trial bit is
    // kept. The code register is the second stage of the synchroniser, so
    // comp_meta has a whole clock to settle before it is used.
    logic       keep;
    logic [5:0] decided;
    logic [5:0] next_trial;

    assign keep       = !comp_meta;
    assign decided    = keep ? ib_code : (ib_code & ~trial);
    assign next_trial = trial >> 1;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            tick      <= '0;
            trial     <= 6'b100000;
            ib_code   <= RESET_CODE;
            comp_meta <= 1'b0;
            cal       <= 1'b0;
            cmp_rst   <= 1'b0;
            settle    <= 1'b1;
            done      <= 1'b0;
            cal_err   <= 1'b0;
        end else if (!done) begin
            tick      <= tick + 6'd1;
            comp_meta <= comp;

            if (tick == 6'd0) begin
                cal     <= 1'b1;
                cmp_rst <= 1'b1;
            end

            if (auto_zero_end)
                cmp_rst <= 1'b0;

            if (slot_start) begin
                trial   <= next_trial;
                ib_code <= decided | next_trial;
                cmp_rst <= !last;
            end

            // A stuck comparator drives the code to a rail.
            if (last) begin
                done    <= 1'b1;
                cal     <= 1'b0;
                settle  <= 1'b0;
                cal_err <= (decided == 6'd0) || (decided == 6'd63);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Gain code
    // ------------------------------------------------------------------------
    // The clock stops after done, so gain_set passes through a mux and not
    // through a register.
    assign gain_code = done ? gain_set : CAL_GAIN;

endmodule
