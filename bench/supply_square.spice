LINEXA supply_square: output shift under a supply square wave
* ==============================================================================
* supply_square.spice -- 20 mV 1 MHz supply square wave
* ==============================================================================
* The square wave swings 10 mV either side of vdd from 20 us, so the mean
* supply does not move. The output is averaged over 15 us before it starts,
* where it rests at the operating point, and over 100 us after. The shift
* is referred to the input by the 100 Hz gain.
.include blocks.spice
.include fixture.spice
.include levels.spice

* ------------------------------------------------------------------------------
* Supply and electrodes
* ------------------------------------------------------------------------------
vsupply supply sq1 dc {vdd}
vsquare sq1 sq2 PULSE(0 0.02 20u 2n 2n 498n 1u)
vlevel  sq2 0   PWL(0 0 20u 0 20.002u -0.01)
vcm cm 0 0.9
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180

.control
set noaskquit
ac lin 1 100 100
let gain = mag(v(outp) - v(outn))/mag(v(sp) - v(sn))
set gain = "$&gain"
tran 2n 120u 0 25n
let vod = v(outp) - v(outn)
meas tran before avg vod from=5u to=20u
meas tran after  avg vod from=20u to=120u
let shift_uv = 1e6*abs(after - before)/$gain
echo "shift_uv = $&shift_uv"
.endc

.end
