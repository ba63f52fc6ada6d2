* ==============================================================================
* expo_gm.spice -- three-NMOS exponential transconductor
* ==============================================================================
* I0 = A exp(VD / (n^2 UT)) after "A novel CMOS exponential transconductor
* operating in weak inversion" (section 2). M1 follows VD onto node x (port ib)
* with its body on vss inside its own deep n-well, so its body effect makes the
* loop exponential. M2 and M3 read x. M4 gives the DC servo's auxiliary tail.
*
* VD is the selected tap VP plus the drops of Mr1 and Mr2, which replicate M1
* and M2 at If = IL. Both sit in one deep n-well whose p-well is driven by VP,
* so they see the source-body voltages of M1 and M2 and the thresholds cancel.
*
* While cal is high, M3 feeds the comparator (i0c) and M2 holds the gain-stage
* tail. After calibration M3 feeds the tail through a cascode of the same size
* and gate voltage, so the device that was trimmed is the device that sets the
* gain and its drain sits at the same voltage in both positions.
*
* Every matched device is split into the single-finger units that the layout
* draws: w=12 l=1 for M2, M3, M4 and Mr2, w=10 l=1 for M1.

.subckt expo_gm vdd vss vp if ib tail atail i0c cal vcasc

* ------------------------------------------------------------------------------
* Exponential core
* ------------------------------------------------------------------------------
* W/L of 96 keeps M2 and M3 below IC 0.07 at 3 uA. M1 is ten times the
* replica Mr1, because it runs at ten times the bench's ib.
XM1_1 vdd vd ib vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 x Mr1 in four units, weak inversion at 200 nA
XM1_2 vdd vd ib vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_3 vdd vd ib vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_4 vdd vd ib vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

XM3_1 d3 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ eight units, IC < 0.07 at 3 uA
XM3_2 d3 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3_3 d3 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3_4 d3 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3_5 d3 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3_6 d3 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3_7 d3 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3_8 d3 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

XM2_1 d2 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ copy of M3, tail while calibrating
XM2_2 d2 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2_3 d2 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2_4 d2 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2_5 d2 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2_6 d2 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2_7 d2 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2_8 d2 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

XM4 atail ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one unit, M3 / 8 for the servo pair

* ------------------------------------------------------------------------------
* Threshold replica
* ------------------------------------------------------------------------------
* Long PMOS, because I0 goes as If^(1 + 1/n) and vd moves 0.2 V over the codes.
XMPD if if vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ IC 0.05 at 20 nA
XMPO vd if vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the diode

XMR1 vd vd y vp sky130_fd_pr__nfet_01v8 w=4.15 l=1 ad=1.2 as=1.2 pd=8.88 ps=8.88  $ near M1 / 10 at If, same L, trims code 8 to 1 dB low with Ib = ibref (32 + D) / 6

XMR2_1 y y vp vp sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ copy of M3, unit by unit
XMR2_2 y y vp vp sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR2_3 y y vp vp sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR2_4 y y vp vp sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR2_5 y y vp vp sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR2_6 y y vp vp sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR2_7 y y vp vp sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR2_8 y y vp vp sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* Steering cascodes
* ------------------------------------------------------------------------------
* Four w=12 units each, the same in every position, so M3's drain does not
* move when cal switches.
XMC3T_1 tail g3t d3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ M3 to tail
XMC3T_2 tail g3t d3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMC3T_3 tail g3t d3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMC3T_4 tail g3t d3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

XMC3C_1 i0c g3c d3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ M3 to comparator
XMC3C_2 i0c g3c d3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMC3C_3 i0c g3c d3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMC3C_4 i0c g3c d3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

XMC2T_1 tail g2t d2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ M2 to tail
XMC2T_2 tail g2t d2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMC2T_3 tail g2t d2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMC2T_4 tail g2t d2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* Cascode gate switches
* ------------------------------------------------------------------------------
* vcasc sits near 0.7 V, so NMOS pass devices pass it with the full gate drive.
XMIP calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

XMP3T g3t calb vcasc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD3T g3t cal  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP3C g3c cal  vcasc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD3C g3c calb vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP2T g2t cal  vcasc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD2T g2t calb vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends expo_gm
