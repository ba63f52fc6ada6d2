* ==============================================================================
* gain_stage.spice -- gm-ratio gain stage with CMFB and DC servo
* ==============================================================================
* The gain is gm_in / gm_diode = I0 / (2 IL). The PMOS sources are fed forward
* from the servo's auxiliary pair on atail (I0/8, mirrored 1:7 per side, so
* 7/8 of I0/2), and the CMFB supplies the rest and IL. The sources so follow
* I0 at every code. The servo steers that same pair, so its correction is a
* fixed share of I0 and holds when the code changes.
*
* gain_stage only wires the three parts together. The layout is flat, so a
* loop probe breaks the vcm, lpp and lpn lines at the devices that read them.

.subckt gain_stage vdd vss inp inn outp outn tail atail dtail ibias settle
xcore  vdd vss inp inn outp outn tail atail dtail vcm vbn vbp vbc vsu lpp lpn
+      gain_stage_core
xcmfb  vdd vss ibias dtail vcm vbn vbp vbc vsu gain_stage_cmfb
xservo vdd vss outp outn lpp lpn settle ibias gain_stage_servo

.ends gain_stage

* ==============================================================================
* Core: pairs, PMOS sources and auxiliary pair
* ==============================================================================
.subckt gain_stage_core vdd vss inp inn outp outn tail atail dtail vcm vbn vbp vbc
+ vsu lpp lpn

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Pair and cascodes share one p-well tied to tail. inp pulls on outn, so the
* gain outp - outn over inp - inn is positive.
XM1A1 qn   inp tail tail sky130_fd_pr__nfet_01v8 w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58  $ IC 0.02 at 525 nA, same as the expo tail replica
XM1A2 qn   inp tail tail sky130_fd_pr__nfet_01v8 w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1A3 qn   inp tail tail sky130_fd_pr__nfet_01v8 w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1A4 qn   inp tail tail sky130_fd_pr__nfet_01v8 w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1B1 qp   inn tail tail sky130_fd_pr__nfet_01v8 w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1B2 qp   inn tail tail sky130_fd_pr__nfet_01v8 w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1B3 qp   inn tail tail sky130_fd_pr__nfet_01v8 w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1B4 qp   inn tail tail sky130_fd_pr__nfet_01v8 w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2A1 outn vbn  qn  tail sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same density as the pair, VDS tracks across codes
XM2A2 outn vbn  qn  tail sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2B1 outp vbn  qp  tail sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2B2 outp vbn  qp  tail sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Row ends of the well, drawn as D A B B A B A A B D and D A B B A D
XM1D1 tail tail tail tail sky130_fd_pr__nfet_01v8 w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58  $ dummy
XM1D2 tail tail tail tail sky130_fd_pr__nfet_01v8 w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58  $ dummy
XM2D1 tail tail tail tail sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ dummy
XM2D2 tail tail tail tail sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ dummy

* ------------------------------------------------------------------------------
* Diode load
* ------------------------------------------------------------------------------
* The diode offset is corrected by a fixed current and not a share of I0,
* so after a code change the servo's scaled correction misses it. Their area
* keeps that miss small. Drawn as D A B B A D in their own p-well.
XM3A1 outp outp  dtail dtail sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ own p-well, IC 0.01 at IL, sets VGS 0.43 V
XM3A2 outp outp  dtail dtail sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3B1 outn outn  dtail dtail sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3B2 outn outn  dtail dtail sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3D1 dtail dtail dtail dtail sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ dummy
XM3D2 dtail dtail dtail dtail sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ dummy

* ------------------------------------------------------------------------------
* PMOS sources and aux diodes
* ------------------------------------------------------------------------------
* Seven units copy the aux diode gp (7/16 of I0), and XMQP copies the CMFB
* diode vcm (IL and the last I0/16). With eight units, a feed-forward a few
* percent high from M4's mismatch exceeded I0/2 by more than IL at code 15,
* the CMFB ran out of range and the output common mode rose to 1.42 V. XMQP
* is two units, so it has twice the unit's area.
* The twenty units are drawn in two rows of ten between dummies, side n
* placed where side p is in the other row.
XMSP1 sp  gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, L=4 for matching
XMSP2 sp  gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP3 sp  gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP4 sp  gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP5 sp  gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP6 sp  gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP7 sp  gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQP1 sp  vcm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of XPQ with XMQP2
XMQP2 sp  vcm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP  gpx gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ aux diode
XMSN1 sn  gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN2 sn  gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN3 sn  gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN4 sn  gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN5 sn  gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN6 sn  gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN7 sn  gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN1 sn  vcm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN2 sn  vcm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN  gnx gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy
XMSD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy
XMSD3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy
XMSD4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy

* ------------------------------------------------------------------------------
* PMOS cascodes
* ------------------------------------------------------------------------------
* The aux diodes are cascoded like the sources, so the 1:8 ratio holds at
* every drain voltage.
XMKP1 outp vbp sp  vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ VSG 0.82 V at 545 nA, units keep 0.27 V at tt
XMKP2 outp vbp sp  vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMKN1 outn vbp sn  vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMKN2 outn vbp sn  vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMHP  gp   vbp gpx vdd sky130_fd_pr__pfet_01v8 w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 1/8 of the output cascode
XMHN  gn   vbp gnx vdd sky130_fd_pr__pfet_01v8 w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* With both outputs low the aux gates are low and M4's current has no path,
* so the sources get only the CMFB's 12IL a side, while at code 15 the pair
* takes 32IL a side and holds the outputs near vss. These give M4's current a
* path into the aux diodes whenever acs sits low, so the feed-forward stays
* 7/8 of I0/2 in every state and the start-up current follows the code. In
* operation acs sits 0.5 V or more above vss, a body-raised threshold above
* the reach of vsu, and what the devices pass still lands in the aux diodes.
* Fed from dtail, as first drawn, they passed at most 2IL and left the
* outputs at 0.03 V at code 15.
XMUP gp vsu acs vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width, start-up only, 70 pA at ff_hot
XMUN gn vsu acs vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Aux pair
* ------------------------------------------------------------------------------
* The side-p diode is driven from lpn, so a positive output offset lowers
* the side-p sources.
XMAP gp  lpn acs acs   sky130_fd_pr__nfet_01v8 w=8 l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58  $ own p-well, I0/16 each
XMAN gn  lpp acs acs   sky130_fd_pr__nfet_01v8 w=8 l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
* M4 has no cascode of its own. This one, at M3's cascode density and gate
* voltage, holds atail at M3's drain voltage, so M4 stays at exactly one
* eighth of M3 and the feed-forward matches the pair.
XMAC acs vbc atail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1/8 of MC3T

.ends gain_stage_core

* ==============================================================================
* CMFB and references
* ==============================================================================
.subckt gain_stage_cmfb vdd vss ibias dtail vcm vbn vbp vbc vsu

* ------------------------------------------------------------------------------
* IL copies
* ------------------------------------------------------------------------------
XPB  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ IL from the bias block
XPC1 nb    ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 vref  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC3 vbn   ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC4 vbc   ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC5 vsu   ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

XNB  nb  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias-block unit
XNT1  ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ CMFB tail, 12IL
XNT2  ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT3  ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT4  ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT5  ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT6  ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT7  ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT8  ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT9  ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT10 ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT11 ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT12 ct  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNV1 vbp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ vbp diode, 2IL
XNV2 vbp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Replica references
* ------------------------------------------------------------------------------
* vref is near the dtail target, so the output CM is vref plus the load
* diode's VGS at IL plus the CMFB pair's rest offset (1.04 V at tt).
XNR  vref vref vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.57 V, copy of the bias block's vcn diode
* vbn falls with both diodes' VGS while the pair's sources follow the fixed
* input level, so the pair's VDS shrinks at ff and 70 C. At w=1 l=4 it was
* 81 mV there, the pair's gds took 0.57 dB from the gain and the stage read
* 0.34 dB under its ratio. At w=0.42 l=16 it is 155 mV at ff_hot and the
* cascode keeps 0.26 V.
XNK1 vbn  vbn  kn   kn   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ own p-well, vbn 1.17 V at tt
XNK2 kn   kn   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNU1 vsu  vsu  ku   ku   sky130_fd_pr__nfet_01v8 w=8 l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ own p-well, vsu 0.97 V
XNU2 ku   ku   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* vbc copies the bias block's vcasc stack for the aux cascode.
XNC1A vbc vbc  kc   kc   sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ own p-well, two units a diode
XNC1B vbc vbc  kc   kc   sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC2A kc  kc   vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC2B kc  kc   vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vbp sits 1.1 V below vdd, so the units keep 0.23 V or more at 545 nA from
* ss at 0 C to ff at 70 C. A plain diode at IL (0.97 V) let them fall into
* triode at ss, 1.7 V and code 15, and the output CM collapsed.
XPV  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ VSG 1.1 V at 2IL, tracks the PMOS threshold

* ------------------------------------------------------------------------------
* CMFB amplifier
* ------------------------------------------------------------------------------
* dtail sits one diode drop below the output CM at a fixed 2IL, so it is the
* CM sense and no divider loads the outputs. The ref side feeds the cascoded
* vcm diode, whose current the side units copy 1:1. Each side needs IL and
* the I0/16 that the seven units leave, 1.2IL at code 0 and 5IL at code 15,
* and more where M4 runs low: up to 4% short at ss and 0 C, a few percent
* either way from its mismatch. The tail is 12IL, so each side can take 0 to
* 12IL. The price is a rest offset of the pair that moves with the code, so
* the output CM falls by about 60 mV from code 0 to code 15.
XQS1 vdm  dtail ct   vss sky130_fd_pr__nfet_01v8 w=8 l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide for headroom on the 2IL sink, drawn S R R S
XQS2 vdm  dtail ct   vss sky130_fd_pr__nfet_01v8 w=8 l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XQR1 vcm  vref  ct   vss sky130_fd_pr__nfet_01v8 w=8 l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XQR2 vcm  vref  ct   vss sky130_fd_pr__nfet_01v8 w=8 l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPQ  vcmx vcm   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ area for matching, pole near 200 kHz
XPQC vcm  vbp   vcmx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD  vdm  vdm   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances the pair drains

.ends gain_stage_cmfb

* ==============================================================================
* DC servo filter
* ==============================================================================
.subckt gain_stage_servo vdd vss outp outn lpp lpn settle ibias

* ------------------------------------------------------------------------------
* Pseudo-resistors and settle switches
* ------------------------------------------------------------------------------
* Each hold node is held by one long PMOS to its output, in an n-well tied
* to that output, so every junction on the hold node leaks to the output and
* none to vss. At 70 C the drain junction sets the filter (about 6e11 ohm
* for each um of sidewall that does not face a gate), so the pseudo-resistor
* and the switch share one drain, which leaves 0.58 um of it. The NMOS
* pairs this replaces fell to 6e10 ohm at ff and 70 C, and the servo put the
* channel's lower band edge at 7.8 Hz at code 15.
XRP lpp vsp     outp outp sky130_fd_pr__pfet_01v8 w=0.5 l=20   ad=0.073 as=0.145 pd=0.79 ps=1.58  $ 2e12 ohm at ss and 0 C, 9e12 ohm at ff and 70 C
XSP lpp settleb outp outp sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ about 50 kohm on, l=0.25 so its gate contact clears the resistor's
XRN lpn vsn     outn outn sky130_fd_pr__pfet_01v8 w=0.5 l=20   ad=0.073 as=0.145 pd=0.79 ps=1.58
XSN lpn settleb outn outn sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.073 as=0.145 pd=0.79 ps=1.58

* ------------------------------------------------------------------------------
* Settle inverter
* ------------------------------------------------------------------------------
XIP settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, drives two small gates
XIN settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Gate bias of the pseudo-resistors
* ------------------------------------------------------------------------------
* A wide short PMOS diode from each output carries about 6 pA, so its gate
* sits where the long pseudo-resistor conducts about 2e-13 S whatever the
* output level. At 70 C the replica's own drain junctions take part of the
* sink current, so the pseudo-resistor weakens where the junctions on the
* hold node grow. At 3 pA the first gmin stepping failed at tt in nearly
* every solve, and one span run found no operating point at all.
XMC1 mc  ibias mc1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ two long units in series, about 4 nA from IL
XMC2 mc1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND  mc  mc    vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9  $ wide diode for a large ratio to the sinks
XNP  vsp mc    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 6 pA
XNN  vsn mc    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XREPP vsp vsp outp outp sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5  $ 24 fingers, drains shared
XREPN vsn vsn outn outn sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* ------------------------------------------------------------------------------
* Hold capacitor
* ------------------------------------------------------------------------------
* The servo is differential, so most of the hold capacitance sits between
* lpp and lpn, where 11 pF acts as 22 pF a side. With the pseudo-resistors'
* 1e12 ohm at ff and 70 C that keeps the servo's share of the band edge
* near 0.2 Hz at code 15. In settle mode the output common mode then sees
* only 1 pF a side, so the CMFB charges the outputs at power-up within the
* startup limit. The 1 pF to vss holds the common mode of lpp and lpn
* against the switches' charge as settle falls. The halves sit in
* anti-parallel to balance the bottom-plate parasitic. The kit's generator
* draws no side above 30 um, so each half is three units.
XCH1A lpp lpn sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, 5.5 pF a half
XCH1B lpp lpn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH1C lpp lpn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH2A lpn lpp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH2B lpn lpp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH2C lpn lpp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCGP  lpp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
XCGN  lpn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends gain_stage_servo
