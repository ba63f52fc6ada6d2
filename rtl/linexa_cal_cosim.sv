// ==============================================================================
// linexa_cal_cosim.sv -- linexa_cal with one input and one output vector
// ==============================================================================
// vlnggen lists the ports of the top module in its own order, so the bench
// connects one vector each way. d_cosim takes every vector MSB first.
//
//   din  = {gain_set[3:0], comp, rst_n, clk}
//   dout = {cal_err, done, settle, cmp_rst, cal, ib_code[5:0], gain_code[3:0]}
//
// Every signal starts at 0 in this simulation, so a rst_n that is low from time 0 never
// falls and the asynchronous reset branch does not run on its own. The reset
// state is loaded by the first clock edge with rst_n low, so a bench must
// clock the logic during reset.

module linexa_cal_cosim (
    input  logic [6:0]  din,
    output logic [14:0] dout
);

    linexa_cal core (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .comp      (din[2]),
        .gain_set  (din[6:3]),
        .gain_code (dout[3:0]),
        .ib_code   (dout[9:4]),
        .cal       (dout[10]),
        .cmp_rst   (dout[11]),
        .settle    (dout[12]),
        .done      (dout[13]),
        .cal_err   (dout[14])
    );

endmodule
