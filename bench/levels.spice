* ==============================================================================
* levels.spice -- logic lines held at fixed levels
* ==============================================================================
* Stands for the calibration logic once it is done: gain_code, ib_code and the
* control lines come from the parameters below, which a deck may override.

.param gain_code=8 ib_code=32 cal_level=0 cmp_rst_level=0 settle_level=0

vg3 d_g3 0 {vdd*(floor(gain_code/8)-2*floor(gain_code/16))}
vg2 d_g2 0 {vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
vg1 d_g1 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
vg0 d_g0 0 {vdd*(gain_code-2*floor(gain_code/2))}
vb5 d_b5 0 {vdd*(floor(ib_code/32)-2*floor(ib_code/64))}
vb4 d_b4 0 {vdd*(floor(ib_code/16)-2*floor(ib_code/32))}
vb3 d_b3 0 {vdd*(floor(ib_code/8)-2*floor(ib_code/16))}
vb2 d_b2 0 {vdd*(floor(ib_code/4)-2*floor(ib_code/8))}
vb1 d_b1 0 {vdd*(floor(ib_code/2)-2*floor(ib_code/4))}
vb0 d_b0 0 {vdd*(ib_code-2*floor(ib_code/2))}
vcal d_cal 0 {vdd*cal_level}
vrst d_rst 0 {vdd*cmp_rst_level}
vset d_settle 0 {vdd*settle_level}
