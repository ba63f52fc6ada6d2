LINEXA supply_square: output shift under a supply square wave
* ==============================================================================
* supply_square.spice -- 20 mV 1 MHz supply square wave
* ==============================================================================
* The square wave swings 10 mV either side of vdd from 250 us, so the mean
* supply does not move. The output is averaged over 200 us before and after
* it starts, and the shift is referred to the input by the 100 Hz gain.
.include blocks.spice
.include fixture.spice
.include levels.spice

* ------------------------------------------------------------------------------
* Supply and electrodes
* ------------------------------------------------------------------------------
vsupply supply sq1 dc {vdd}
vsquare sq1 sq2 PULSE(0 0.02 250u 2n 2n 498n 1u)
vlevel  sq2 0   PWL(0 0 250u 0 250.002u -0.01)
vcm cm 0 0.9
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180

.control
set noaskquit
ac lin 1 100 100
let gain = mag(v(outp) - v(outn))/mag(v(sp) - v(sn))
set gain = "$&gain"
tran 2n 450u 0 10n
let vod = v(outp) - v(outn)
meas tran before avg vod from=50u to=250u
meas tran after  avg vod from=250u to=450u
let shift_uv = 1e6*abs(after - before)/$gain
echo "shift_uv = $&shift_uv"
.endc

.end
