LINEXA expo: I0 against VP of the exponential transconductor
* ==============================================================================
* expo.spice -- DC sweep of the tap voltage, exponential fit
* ==============================================================================
* The DAC sits at its reset code and the bias block gives vcasc and If. The
* tap voltage comes through the string's output resistance. The tail is
* loaded by a replica of the gain stage's input pair at the CCIA's output
* common mode, so M3 and its cascode see the tail voltage of the real stage.

.include ../ip/expo_gm.spice
.include ../ip/ib_dac.spice
.include ../ip/bias.spice

.param vcm=0.85

* ------------------------------------------------------------------------------
* Supply and bench currents
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1
iil  vdd il 20n
ril  vdd il 1g
iib  vdd ib 20n
rib  vdd ib 1g

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias vdd 0 il iota igs idt iif icmp vcasc bias
xdac  vdd 0 ib vdd 0 0 0 0 0 x ib_dac
xexpo vdd 0 vp iif x tail atail i0c 0 vcasc expo_gm

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Input pair replica on the tail, servo pair replica on atail. The bias
* outputs that this bench does not use go to a PMOS diode each, as in the
* blocks they feed.
xpair1 dpair vcmn tail  tail  sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6
xpair2 dpair vcmn tail  tail  sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6
xaux1  daux  vcmn atail atail sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xaux2  daux  vcmn atail atail sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
vcmsrc vcmn 0 {vcm}
vpair  dpair 0 1.2
vaux   daux 0 1.2
vcomp  i0c 0 0.9
xlo  iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlg  igs  igs  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt  idt  idt  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc  icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* About 30 kOhm of string and tap tree at code 8. The sweep runs past both
* ends of the fitted range, 30 nA to 3 uA, at every corner.
vsweep tap 0 0.1
rtap   tap vp 30k
btap8  tap8 0 v = 0.25*10/23*(temper + 273.15)/300.15

.control
dc vsweep -0.25 0.45 0.004
let i0 = -i(vpair)
wrdata expo_i0.txt i0
meas dc i0_c08 find i0 when v(tap)=v(tap8)
.endc

.end
