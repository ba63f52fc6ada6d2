LINEXA code_step: gain in the 20 ms after a gain code change
* ==============================================================================
* code_step.spice -- gain right after gain_code moves from 8 to 15
* ==============================================================================
* The channel settles at code 8 with settle high, as in reset, then settle
* falls at 100 us and gain_code moves to 15 at 1 ms, as at done. The tone's
* gain over the next 20 ms is compared with the .ac gain at code 15 from a
* settled operating point, so a servo correction that fails to follow I0
* shows as an error. The .ac runs with the sources' DC levels set to code
* 15 and settle low. The tone is 4 uVpp, because at code 15 the 20 uVpp of
* the channel bench drives the diode pair to 39 % of its tail and the atanh
* law alone adds 0.2 dB.
.include blocks.spice
.include fixture.spice

.param start_code=8 end_code=15 ib_code=32

* ------------------------------------------------------------------------------
* Logic lines
* ------------------------------------------------------------------------------
.param t_settle=100u t_step=1m
vg3 d_g3 0 dc {vdd*(floor(start_code/8)-2*floor(start_code/16))} PWL(0 {vdd*(floor(start_code/8)-2*floor(start_code/16))} {t_step} {vdd*(floor(start_code/8)-2*floor(start_code/16))} {t_step+5n} {vdd*(floor(end_code/8)-2*floor(end_code/16))})
vg2 d_g2 0 dc {vdd*(floor(start_code/4)-2*floor(start_code/8))} PWL(0 {vdd*(floor(start_code/4)-2*floor(start_code/8))} {t_step} {vdd*(floor(start_code/4)-2*floor(start_code/8))} {t_step+5n} {vdd*(floor(end_code/4)-2*floor(end_code/8))})
vg1 d_g1 0 dc {vdd*(floor(start_code/2)-2*floor(start_code/4))} PWL(0 {vdd*(floor(start_code/2)-2*floor(start_code/4))} {t_step} {vdd*(floor(start_code/2)-2*floor(start_code/4))} {t_step+5n} {vdd*(floor(end_code/2)-2*floor(end_code/4))})
vg0 d_g0 0 dc {vdd*(start_code-2*floor(start_code/2))} PWL(0 {vdd*(start_code-2*floor(start_code/2))} {t_step} {vdd*(start_code-2*floor(start_code/2))} {t_step+5n} {vdd*(end_code-2*floor(end_code/2))})
vset d_settle 0 dc {vdd} PWL(0 {vdd} {t_settle} {vdd} {t_settle+5n} 0)
vb5 d_b5 0 {vdd*(floor(ib_code/32)-2*floor(ib_code/64))}
vb4 d_b4 0 {vdd*(floor(ib_code/16)-2*floor(ib_code/32))}
vb3 d_b3 0 {vdd*(floor(ib_code/8)-2*floor(ib_code/16))}
vb2 d_b2 0 {vdd*(floor(ib_code/4)-2*floor(ib_code/8))}
vb1 d_b1 0 {vdd*(floor(ib_code/2)-2*floor(ib_code/4))}
vb0 d_b0 0 {vdd*(ib_code-2*floor(ib_code/2))}
vcal d_cal 0 0
vrst d_rst 0 0

* ------------------------------------------------------------------------------
* Supply and electrodes
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
vcm cm 0 0.9
vsp sp cm dc 0 ac 0.5 SIN(0 1u 100)
vsn sn cm dc 0 ac 0.5 180 SIN(0 -1u 100)

.control
set noaskquit
* Steps after a logic edge can be a few ps, so the time column needs more
* than ten digits to keep rising.
set numdgt=15
tran 10u 21m 0 10u
let vid = v(sp) - v(sn)
let vod = v(outp) - v(outn)
wrdata tone.txt vid vod
let supply_level = v(supply)[length(v(supply)) - 1]
set high = "$&supply_level"
destroy all
alter vset dc = 0
alter vg3 dc = $high
alter vg2 dc = $high
alter vg1 dc = $high
alter vg0 dc = $high
ac lin 1 100 100
let gain = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
echo "settled_gain_db = $&gain"
.endc

.end
