LINEXA expo: I0 against VD of the exponential transconductor
* ==============================================================================
* expo.spice -- DC sweep of VD, exponential fit
* ==============================================================================
* The DAC sits at its reset code and the bias block gives vcasc. The tail is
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
xexpo vdd 0 vd x tail atail i0c 0 vcasc expo_gm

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
xlf  iif  iif  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc  icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
vsweep vd 0 0.9

.control
dc vsweep 0.55 1.25 0.002
let i0 = -i(vpair)
wrdata expo_i0.txt i0
meas dc i0_at_0v9 find i0 at=0.9
.endc

.end
