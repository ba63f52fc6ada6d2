* ==============================================================================
* bias.spice -- IL mirrors and cascode references
* ==============================================================================
* Every output is a cascoded NMOS sink built from repeated instances of one
* unit, so the 2IL that sets the gain and the 2IL that the comparator trims
* against keep their ratio whatever their drain voltages.

.subckt bias vdd vss il iota igs idt iif icmp vcasc

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Unit sink: w=6 l=12 in weak inversion, cascode w=4 l=1. With its 72 um2,
* idt against icmp, two units each, matched to 0.82 % one sigma over 40
* samples (tt). Longer or stacked units do not carry the same current as this
* one at the same W/L (a 2 x 2 series-parallel group of it carried 11 % more),
* so every output repeats this unit.
XMN0  a0 il   vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit, IC 0.03 at 20 nA
XMC0  il vcn  a0  vss sky130_fd_pr__nfet_01v8 w=4 l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ unit cascode

* ------------------------------------------------------------------------------
* Gain-setting copies
* ------------------------------------------------------------------------------
* The trimmed gain goes as icmp / idt. The four units are placed in common
* centroid (K1 D1 D2 K2), each with its own cascode.
XMD1  ad1  il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2IL, unit 1
XMD2  ad2  il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2IL, unit 2
XMCD1 idt  vcn ad1 vss sky130_fd_pr__nfet_01v8 w=4 l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
XMCD2 idt  vcn ad2 vss sky130_fd_pr__nfet_01v8 w=4 l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58

XMK1  ak1  il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2IL to the comparator, unit 1
XMK2  ak2  il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2IL to the comparator, unit 2
XMCK1 icmp vcn ak1 vss sky130_fd_pr__nfet_01v8 w=4 l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
XMCK2 icmp vcn ak2 vss sky130_fd_pr__nfet_01v8 w=4 l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58

XMF   af   il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ If to the VD replica
XMCF  iif  vcn af  vss sky130_fd_pr__nfet_01v8 w=4 l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Block biases
* ------------------------------------------------------------------------------
XMG   ag   il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ IL to the gain stage
XMCG  igs  vcn ag  vss sky130_fd_pr__nfet_01v8 w=4 l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58

XMO1  ao   il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 5IL to the input amplifier
XMO2  ao   il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMO3  ao   il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMO4  ao   il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMO5  ao   il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCO  iota vcn ao  vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7

* ------------------------------------------------------------------------------
* Cascode references
* ------------------------------------------------------------------------------
* One IL copy is turned round by a PMOS mirror and feeds the reference diodes,
* which track the NMOS threshold of the devices they bias. At a unit VDS of
* 0.12 V (6 UT) a 1.7 mV cascode mismatch moved a unit's current by 0.7 %, so
* vcn is a two-device stack that leaves the units 0.19 V (tt).
* This copy has no cascode, because a cascode on vcn would let the references
* rest at zero.
XMV   pv   il  vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ IL for the references
XMPV  pv   pv  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS diode
XMPN  vcn  pv  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ IL into the vcn diode
XMPC  vcasc pv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ IL into the vcasc diode
XMDN  vcn  vcn  mdn vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.66 V with XMDN2, unit sinks at VDS 0.19 V
XMDN2 mdn  vcn  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vcasc is two diode drops of wide devices, the upper one in its own p-well,
* so M3 keeps 0.12 V or more at 3 uA while its cascode still saturates at 30 nA.
XMDC  vcasc vcasc mc mc  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9  $ 0.74 V at tt with the lower diode
XMDC2 mc    mc    vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* IL alone would take tens of microseconds to charge the il line (2.6 pF of
* unit gates), to pull pv down, and to pull the comparator's gate line (4 pF
* through its diode connection) down to its level. At power-up kick follows
* vdd through its capacitor, so XSF charges il while XSP and XSC pull pv and
* icmp low. XSD, a copy of the unit, sinks the capacitor's charging current
* once il is within about 30 mV of its level, and then discharges kick and
* holds it at vss, where the other three are off. pv and the comparator's
* gate line then return from below, where their mirrors conduct far more
* than their reference, and take only their small-signal settling.
XSK   kick vdd  sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, about 80 % of a supply ramp onto kick
XSD   kick il   vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit
XSF   vdd  kick il  vss sky130_fd_pr__nfet_01v8 w=1 l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ follower onto il
XSP   pv   kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long, leaks 0.7 pA at ff and 70 C
XSC   icmp kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vcn   vcn   vss 20f  $ cascode gate line, about 200 um
cw_vcasc vcasc vss 20f  $ to the transconductor, about 200 um
cw_il    il    vss 20f  $ unit gate line, about 200 um
cw_kick  kick  vss 2f

.ends bias
