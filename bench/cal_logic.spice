* ==============================================================================
* cal_logic.spice -- calibration logic in the loop through d_cosim
* ==============================================================================
* The deck sets t_release (rst_n rises) and gain_set, may set clock_pulses, and names the
* d_cosim library in .model calibrator. Bridge thresholds and levels follow {vdd}.

.param gain_set=8 clock_pulses=64

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
* Rising clock edges fall at 0.5 us past every whole microsecond. One edge
* at 0.5 us puts out the reset state, and the clock then rests until 1.5 us
* before rst_n rises, since the logic ignores it in reset. It ends after
* clock_pulses, 3 us after done, so a long transient takes steps only at
* the edges that the search uses.
vclkr clk_rst 0       PULSE(0 {vdd} 0.5u 5n 5n 495n 1u 1)
vclk  clk_src clk_rst PULSE(0 {vdd} {t_release-1.5e-6} 5n 5n 495n 1u {clock_pulses})
rclk  clk_src clk 1k
cclk  clk     0   5f
vrstn rstn_src 0 PWL(0 0 {t_release} 0 {t_release+5n} {vdd})
rrstn rstn_src rstn 1k
crstn rstn     0    5f
ccomp comp     0    5f

vgs3 gs3 0 {vdd*(floor(gain_set/8)-2*floor(gain_set/16))}
vgs2 gs2 0 {vdd*(floor(gain_set/4)-2*floor(gain_set/8))}
vgs1 gs1 0 {vdd*(floor(gain_set/2)-2*floor(gain_set/4))}
vgs0 gs0 0 {vdd*(gain_set-2*floor(gain_set/2))}

* ------------------------------------------------------------------------------
* Bridges
* ------------------------------------------------------------------------------
.model to_logic   adc_bridge (in_low={0.4*vdd} in_high={0.6*vdd})
.model to_analog  dac_bridge (out_low=0 out_high={vdd} t_rise=5n t_fall=5n)
.model and_gate   d_and
.model not_gate   d_inverter

aing [gs3 gs2 gs1 gs0 comp rstn clk] [dgs3 dgs2 dgs1 dgs0 dcomp drstn dclk_run] to_logic

* The sensor chip stops the clock after done.
anotdone ddone ndone not_gate
aclkgate [dclk_run ndone] dclk and_gate

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* Vectors are MSB first: din = gain_set, comp, rst_n, clk and
* dout = cal_err, done, settle, cmp_rst, cal, ib_code, gain_code.
acal [dgs3 dgs2 dgs1 dgs0 dcomp drstn dclk]
+    [dcal_err ddone dsettle dcmp_rst dcal db5 db4 db3 db2 db1 db0 dg3 dg2 dg1 dg0]
+    calibrator

aout [dcal_err ddone dsettle dcmp_rst dcal db5 db4 db3 db2 db1 db0 dg3 dg2 dg1 dg0]
+    [cal_err done d_settle d_rst d_cal d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_g3 d_g2 d_g1 d_g0]
+    to_analog
