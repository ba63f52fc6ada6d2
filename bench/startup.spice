LINEXA startup: settling of every loop after a 10 us supply ramp
* ==============================================================================
* startup.spice -- loops settling from an unpowered start
* ==============================================================================
* The logic is held in reset, so settle is high and the DAC sits at code 32.
* Every record is written divided by its settling band, and the worst is
* taken from the end of the ramp.
.include blocks.spice
.include fixture.spice
.include levels.spice

.param settle_level=1

* ------------------------------------------------------------------------------
* Supply and electrodes
* ------------------------------------------------------------------------------
vsupply supply 0 PWL(0 0 10u {vdd})
vcm cm 0 0.9
vsp sp cm 0
vsn sn cm 0

.control
set noaskquit
* Steps after the ramp can be a few ps, so the time column needs more than
* ten digits to keep rising.
set numdgt=15
* Without a step cap ngspice holds every step to the 20 ns output step.
tran 20n 400u 0 200n uic
let ccia_cm = (v(xdut.ap) + v(xdut.an))/2
let ota_in  = (v(xdut.xccia.gp) + v(xdut.xccia.gn))/2
let out_cm  = (v(outp) + v(outn))/2
let out_dm  = v(outp) - v(outn)
let band_cm = 2e-3
let band_dm = 10e-3
let band_x  = 1e-3
let ccia_cm_n = ccia_cm/band_cm
let ota_in_n  = ota_in/band_cm
let out_cm_n  = out_cm/band_cm
let out_dm_n  = out_dm/band_dm
let x_n       = v(xdut.x)/band_x
let vcasc_n   = v(xdut.vcasc)/band_x
wrdata settle_ccia_cm.txt ccia_cm_n
wrdata settle_ota_in.txt ota_in_n
wrdata settle_out_cm.txt out_cm_n
wrdata settle_out_dm.txt out_dm_n
wrdata settle_x.txt x_n
wrdata settle_vcasc.txt vcasc_n
.endc

.end
