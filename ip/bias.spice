* ==============================================================================
* bias.spice -- IL mirrors and cascode references
* ==============================================================================
* Every output is a cascoded NMOS sink built from the same unit, so the copy of
* 2IL that sets the gain and the copy of IL that the comparator trims against
* keep their ratio whatever their drain voltages.

.subckt bias vdd vss il iota igs idt iif icmp vcasc

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Unit sink: w=4 l=8 in weak inversion, cascode w=4 l=1.
XMN0  a0 il   vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit, IC 0.03 at 20 nA
XMC0  il vcn  a0  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit cascode

* ------------------------------------------------------------------------------
* Gain-setting copies
* ------------------------------------------------------------------------------
* idt and icmp set the trimmed gain between them, so each unit is its own
* instance and shares the reference's drain voltage through the cascode.
XMD1  ad1  il  vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2IL, unit 1
XMD2  ad2  il  vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2IL, unit 2
XMCD1 idt  vcn ad1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCD2 idt  vcn ad2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMK   ak   il  vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ IL to the comparator
XMCK  icmp vcn ak  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMF   af   il  vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ If to the VD replica
XMCF  iif  vcn af  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Block biases
* ------------------------------------------------------------------------------
XMG   ag   il  vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ IL to the gain stage
XMCG  igs  vcn ag  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMO   ao   il  vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ 5IL to the input amplifier
XMCO  iota vcn ao  vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7

* ------------------------------------------------------------------------------
* Cascode references
* ------------------------------------------------------------------------------
* One IL copy is turned round by a PMOS mirror and feeds the reference diodes,
* which track the NMOS threshold of the devices they bias.
* This copy has no cascode, because a cascode on vcn would let the references
* rest at zero.
XMV   pv   il  vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ IL for the references
XMPV  pv   pv  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS diode
XMPN  vcn  pv  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ IL into the vcn diode
XMPC  vcasc pv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ IL into the vcasc diode
XMDN  vcn  vcn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.58 V, unit sinks at VDS 0.12 V
* vcasc is two diode drops of wide devices, the upper one in its own p-well,
* so M3 keeps 0.12 V or more at 3 uA while its cascode still saturates at 30 nA.
XMDC  vcasc vcasc mc mc  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9  $ 0.74 V at tt with the lower diode
XMDC2 mc    mc    vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vcn   vcn   vss 20f  $ cascode gate line, about 200 um
cw_vcasc vcasc vss 20f  $ to the transconductor, about 200 um

.ends bias
