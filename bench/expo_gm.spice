LINEXA expo_gm: I0 against VP of the transconductor alone
* ==============================================================================
* expo_gm.spice -- transconductor driven at its ports, exponential fit
* ==============================================================================
* Ib and If are the DAC's and the bias block's currents at the reset code,
* each with 1 GOhm beside it. vcasc comes from two stacked diodes on IL, as in
* the bias block. The tap voltage comes through the string's output
* resistance, and the tail and the servo's tail see replicas of the gain
* stage's pairs at the CCIA's output common mode.

.include ../ip/expo_gm.spice

.param vcm=0.85

* ------------------------------------------------------------------------------
* Supply and bench currents
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1
iib  x  0 {20n*64/6}
rib  x  0 1g
iif  if 0 20n
rif  if 0 1g
vcal dcal 0 0
rcal dcal cal 1k

* ------------------------------------------------------------------------------
* Cascode reference
* ------------------------------------------------------------------------------
icasc vdd vcasc 20n
xdc1 vcasc vcasc mc mc sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9
xdc2 mc    mc    0  0  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9

* ------------------------------------------------------------------------------
* Transconductor and loads
* ------------------------------------------------------------------------------
xexpo vdd 0 vp if x tail atail i0c cal vcasc expo_gm

xpair1 dpair vcmn tail  tail  sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6
xpair2 dpair vcmn tail  tail  sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6
xaux1  daux  vcmn atail atail sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xaux2  daux  vcmn atail atail sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
vcmsrc vcmn 0 {vcm}
vpair  dpair 0 1.2
vaux   daux 0 1.2
vcomp  i0c 0 0.9

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
vsweep tap 0 0.1
rtap   tap vp 30k
btap8  tap8 0 v = 0.25*10/23*(temper + 273.15)/300.15

.control
dc vsweep -0.25 0.45 0.002
let i0 = -i(vpair)
wrdata expo_i0.txt i0
meas dc i0_c08 find i0 when v(tap)=v(tap8)
.endc

.end
