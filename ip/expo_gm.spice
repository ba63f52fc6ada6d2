* ==============================================================================
* expo_gm.spice -- three-NMOS exponential transconductor
* ==============================================================================
* I0 = A exp(VD / (n^2 UT)) after "A novel CMOS exponential transconductor
* operating in weak inversion" (section 2). M1 follows VD onto node x (port ib) with its
* body on vss inside its own deep n-well, so its body effect makes the loop
* exponential. M2 and M3 read x. M4 gives the DC servo's auxiliary tail.
*
* VD is the selected tap VP plus the drops of Mr1 and Mr2, which replicate M1
* and M2 at If = IL. Both sit in one deep n-well whose p-well is driven by VP,
* so they see the source-body voltages of M1 and M2 and the thresholds cancel.
*
* While cal is high, M3 feeds the comparator (i0c) and M2 holds the gain-stage
* tail. After calibration M3 feeds the tail through a cascode of the same size
* and gate voltage, so the device that was trimmed is the device that sets the
* gain and its drain sits at the same voltage in both positions.

.subckt expo_gm vdd vss vp if ib tail atail i0c cal vcasc

* ------------------------------------------------------------------------------
* Exponential core
* ------------------------------------------------------------------------------
* W/L of 96 keeps M2 and M3 below IC 0.07 at 3 uA. M1 is ten times the
* replica Mr1, because it runs at ten times the bench's ib.
XM1  vdd vd   ib  vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4  ad=7.25  as=7.25  pd=51.4 ps=51.4  $ 10 x Mr1, weak inversion at 200 nA
XM2  d2  ib   vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8  ad=15.7 as=15.7 pd=111 ps=111  $ copy of M3, tail while calibrating
XM3  d3  ib   vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8  ad=15.7 as=15.7 pd=111 ps=111  $ IC < 0.07 at 3 uA
XM4  atail ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1  ad=3.48  as=3.48  pd=24.6 ps=24.6  $ M3 / 8 for the servo pair

* ------------------------------------------------------------------------------
* Threshold replica
* ------------------------------------------------------------------------------
* Long PMOS, because I0 goes as If^(1 + 1/n) and vd moves 0.2 V over the codes.
XMPD if if vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ IC 0.05 at 20 nA
XMPO vd if vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the diode

XMR1 vd vd y  vp sky130_fd_pr__nfet_01v8 w=4.15 l=1 ad=1.2 as=1.2 pd=8.88 ps=8.88  $ near M1 / 10 at If, same L, trims code 8 to 1 dB low with Ib = ibref (32 + D) / 6
XMR2 y  y  vp vp sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=15.7 as=15.7 pd=111 ps=111  $ copy of M3

* ------------------------------------------------------------------------------
* Steering cascodes
* ------------------------------------------------------------------------------
* Same W/L in every position, so M3's drain does not move when cal switches.
XMC3T tail g3t d3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.5 ps=61.5  $ M3 to tail
XMC3C i0c  g3c d3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.5 ps=61.5  $ M3 to comparator
XMC2T tail g2t d2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.5 ps=61.5  $ M2 to tail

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

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ib   ib   vss 20f  $ node x to M2, M3, M4 and the DAC, about 200 um
cw_tail tail vss 15f  $ to the gain stage, about 150 um
cw_i0c  i0c  vss 5f  $ to the comparator, about 50 um

.ends expo_gm
