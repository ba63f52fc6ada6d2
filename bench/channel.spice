LINEXA channel: calibration from an unpowered start, then a 100 Hz tone
* ==============================================================================
* channel.spice -- whole channel trims itself and amplifies
* ==============================================================================
* The supply ramps in 10 us from zero, rst_n is released exactly 100 us after
* it is valid, and the logic trims at code 8 and then passes gain_set.
* The tone runs throughout, and the gain is fitted over the last two periods.
.include blocks.spice
.include fixture.spice
.include cal_logic.spice

.param t_release=110u gain_set=8
.model calibrator d_cosim simulation="$ROOT/build/cosim/linexa_cal.so"

* ------------------------------------------------------------------------------
* Supply and electrodes
* ------------------------------------------------------------------------------
vsupply supply 0 PWL(0 0 10u {vdd})
vcm cm 0 0.9
vsp sp cm SIN(0 5u 100)
vsn sn cm SIN(0 -5u 100)

.control
set noaskquit
* Steps after a logic edge can be a few ps, so the time column needs more
* than ten digits to keep rising.
set numdgt=15
tran 50n 25m 0 10u uic
let vid = v(sp) - v(sn)
let vod = v(outp) - v(outn)
wrdata tone.txt vid vod

meas tran supply_level find v(supply) at=1m
let half = supply_level/2
meas tran t_done when v(done)=$&half rise=1
let cal_cycles = ceil((t_done - 110e-6)/1e-6)
echo "cal_cycles = $&cal_cycles"
meas tran b5 find v(d_b5) at=1m
meas tran b4 find v(d_b4) at=1m
meas tran b3 find v(d_b3) at=1m
meas tran b2 find v(d_b2) at=1m
meas tran b1 find v(d_b1) at=1m
meas tran b0 find v(d_b0) at=1m
meas tran error_level find v(cal_err) at=1m
let ib_code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let cal_err = error_level gt half
echo "ib_code = $&ib_code"
echo "cal_err = $&cal_err"
.endc

.end
