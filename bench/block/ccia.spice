ccia block testbench
* ==============================================================================
* ccia.spice -- input amplifier operating point, gain and OTA A0
* ==============================================================================
* Corners are set by the .lib line, vsup and .temp (ss 1.7 V 0 C, ff 1.9 V 70 C).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/ota_fc.spice
.include ../../ip/ccia.spice

.param vsup=1.8
.temp 27
.options gmin=1e-15 reltol=1e-4 num_threads=1 itl1=1000

* ------------------------------------------------------------------------------
* Gain-stage input pair bias
* ------------------------------------------------------------------------------
vgs   gsrc   0      0.35
vgd   gdrn   0      1.2

* ------------------------------------------------------------------------------
* Amplifier under test
* ------------------------------------------------------------------------------
vsup  sup    0      dc {vsup}
rsup  sup    vdd    1
iib   ibias  0      100n
rib   ibias  0      1G
vset  settle 0      0

vinp  sinp   0      dc 0.9 ac 0.5
vinn  sinn   0      dc 0.9 ac -0.5
rinp  sinp   inp    10k
rinn  sinn   inn    10k

xc    vdd 0 inp inn outp outn ibias settle ccia

XLP   gdrn   outp   gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
XLN   gdrn   outn   gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
cwp   outp   0      30f
cwn   outn   0      30f

* ------------------------------------------------------------------------------
* Open-loop OTA copy
* ------------------------------------------------------------------------------
* The inductors close a unity loop at DC only, so the OTA keeps its own
* operating point and the 0.1 Hz gain is open loop.
vsupa supa   0      dc {vsup}
rsupa supa   vdda   1
iiba  iba    0      100n
riba  iba    0      1G

xoa   vdda 0 gap gan oap oan iba ota_fc

lfap  oap    gan    1e12
lfan  oan    gap    1e12
cdap  gap    sap    1
cdan  gan    san    1
vdap  sap    0      dc 0 ac 0.5
vdan  san    0      dc 0 ac -0.5

XLAP  gdrn   oap    gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
XLAN  gdrn   oan    gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
cwap  oap    0      30f
cwan  oan    0      30f

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let out_cm   = (v(outp) + v(outn)) / 2
let in_dc    = (v(xc.gp) + v(xc.gn)) / 2
let dc_error = in_dc - out_cm
let power    = -i(vsup) * v(sup)
let a_out_cm = (v(oap) + v(oan)) / 2
echo "out_cm = $&out_cm"
echo "ota_in_dc = $&in_dc"
echo "dc_error = $&dc_error"
echo "power = $&power"
echo "a0_out_cm = $&a_out_cm"

* ------------------------------------------------------------------------------
* Gain and OTA A0
* ------------------------------------------------------------------------------
ac dec 10 0.1 10Meg
let gain = db(v(outp) - v(outn))
let a0v  = db(v(oap) - v(oan))
meas ac gain_100 find gain at=100
meas ac ota_a0   find a0v  at=0.1
echo "gain_100 = $&gain_100"
echo "ota_a0 = $&ota_a0"
.endc
.end
