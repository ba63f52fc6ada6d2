LINEXA power: supply power at code 15 with calibration idle
* ==============================================================================
* power.spice -- power at code 15 from a transient
* ==============================================================================
* The logic is done, so the clock is stopped and cal and cmp_rst are low. An
* operating point can hide a latch left at its trip point, so the current is
* averaged over a transient.
.include blocks.spice
.include fixture.spice
.include levels.spice

.param gain_code=15

* ------------------------------------------------------------------------------
* Supply and electrodes
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
vcm cm 0 0.9
vsp sp cm 0
vsn sn cm 0

* vptat feeds the VD string, so its power counts too.
.control
set noaskquit
tran 0.5u 200u
let power = -v(supply)*i(vsupply) - v(ptat)*i(bptat)
meas tran power_w avg power from=50u to=200u
let power_uw = 1e6*power_w
echo "power_uw = $&power_uw"
.endc

.end
