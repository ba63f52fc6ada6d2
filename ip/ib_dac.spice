* ==============================================================================
* ib_dac.spice -- 6-bit weak-inversion current DAC on Ib
* ==============================================================================
* Ib = 10 ibref (32 + D) / 64. Every unit stays on and is steered either to ib
* or to vdd, so no gate is recharged when a bit moves and node x settles at
* the transconductor's own rate. The sinks have no cascode, because x falls
* to about 0.22 V at ff and 70 C with the smallest I0.

.subckt ib_dac vdd vss ibref ib_code5 ib_code4 ib_code3 ib_code2 ib_code1 ib_code0 ib

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* A unit of w=2 carries 5/32 of the reference, 3.125 nA at 20 nA in.
XMR  ibref ibref vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=4 nf=2 ad=2.78 as=2.78 pd=20.1 ps=20.1  $ IC 0.03 at 20 nA

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------
XMF  ib   ibref vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6  $ fixed 32 units
XMS5 s5   ibref vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6  $ 32 units
XMS4 s4   ibref vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=5.8  as=5.8  pd=41.5 ps=41.5  $ 16 units
XMS3 s3   ibref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9  $ 8 units
XMS2 s2   ibref vss vss sky130_fd_pr__nfet_01v8 w=8  l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 4 units
XMS1 s1   ibref vss vss sky130_fd_pr__nfet_01v8 w=4  l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 units
XMS0 s0   ibref vss vss sky130_fd_pr__nfet_01v8 w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 unit

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* Each bit drives its own inverter, and the pair of NMOS switches routes the
* unit current to ib (bit high) or to vdd (bit low).
XIP5 b5 ib_code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN5 b5 ib_code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XON5 ib  ib_code5 s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF5 vdd b5       s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XIP4 b4 ib_code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 b4 ib_code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XON4 ib  ib_code4 s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF4 vdd b4       s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XIP3 b3 ib_code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 b3 ib_code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XON3 ib  ib_code3 s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF3 vdd b3       s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XIP2 b2 ib_code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 b2 ib_code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XON2 ib  ib_code2 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF2 vdd b2       s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XIP1 b1 ib_code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 b1 ib_code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XON1 ib  ib_code1 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF1 vdd b1       s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XIP0 b0 ib_code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 b0 ib_code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XON0 ib  ib_code0 s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF0 vdd b0       s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ibref ibref vss 30f  $ reference gate line to seven sinks, about 300 um

.ends ib_dac
