LINEXA input amplifier mismatch budget: gain against Cin/Cf
* ==============================================================================
* ccia_budget.spice -- closed-loop gain of the input amplifier with mismatch
* ==============================================================================
* Run from bench/block: ngspice -b ccia_budget.spice
* The gain at 100 Hz is compared with 100 (Cin of 100 Cf units) for one
* mismatch draw a run. Copies of the amplifier in one deck leave each OTA
* input with a DC path near gmin and the operating point fails, so the budget
* runs this deck once for each seed (seed= on the .options line). For another
* corner, change the .lib section (with _mm), vsup and .temp.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../ip/ota_fc.spice
.include ../../ip/ccia.spice

.param vsup = 1.8
.temp 27
.options seed=1 gmin=1e-15 reltol=1e-4 num_threads=1 itl1=1000

* ------------------------------------------------------------------------------
* One amplifier with its load
* ------------------------------------------------------------------------------
* The load is the gain stage's input pair, biased from fixed levels.
.subckt amp vdd inp inn gsrc gdrn
iib ibias 0 100n
rib ibias 0 1G
xc  vdd 0 inp inn outp outn ibias 0 ccia
XLP gdrn outp gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
XLN gdrn outn gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
cwp outp 0 30f
cwn outn 0 30f
.ends amp

* ------------------------------------------------------------------------------
* Amplifier under test
* ------------------------------------------------------------------------------
vsup sup  0 dc {vsup}
rsup sup  vdd 1
vgs  gsrc 0 0.35
vgd  gdrn 0 1.2
vinp sinp 0 dc 0.9 ac 0.5
vinn sinn 0 dc 0.9 ac -0.5

rp1 sinp inp1 10k
rn1 sinn inn1 10k
x1  vdd inp1 inn1 gsrc gdrn amp

.control
op
let ota_dc_mv = 1000*abs((v(x1.xc.gp) + v(x1.xc.gn))/2 - (v(x1.outp) + v(x1.outn))/2)
let out_cm = (v(x1.outp) + v(x1.outn))/2
echo "ota_dc_mv            = $&ota_dc_mv"
echo "out_cm               = $&out_cm"
ac lin 1 100 100
let error_db = 20*log10(mag(v(x1.outp) - v(x1.outn))/100)
echo "ccia_error_db        = $&error_db"
.endc

.end
