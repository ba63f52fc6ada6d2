LINEXA noise: input-referred noise at code 15
* ==============================================================================
* noise.spice -- input-referred noise, 1 Hz to 1 kHz
* ==============================================================================
* ngspice has no periodic noise and the comparator and logic sit idle here,
* so this is the estimate from .noise at the operating point.
.include blocks.spice
.include fixture.spice
.include levels.spice

.param gain_code=15
.options sparse

* ------------------------------------------------------------------------------
* Supply and electrodes
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
vcm  cm 0 0.9
vsig sp cm dc 0 ac 1
vsn  sn cm 0

.control
set noaskquit
op
let ota_dc_mv = 1000*abs((v(xdut.xccia.gp) + v(xdut.xccia.gn))/2 - (v(xdut.ap) + v(xdut.an))/2)
echo "ota_dc_mv = $&ota_dc_mv"
noise v(outp, outn) vsig dec 20 0.5 2k
setplot noise1
wrdata noise_in.txt inoise_spectrum
.endc

.end
