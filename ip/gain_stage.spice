* ==============================================================================
* gain_stage.spice -- gm-ratio gain stage with CMFB and DC servo
* ==============================================================================
* The gain is gm_in / gm_diode = I0 / (2 IL). The PMOS sources are fed forward
* from the servo's auxiliary pair on atail (I0/8, mirrored 1:7 per side, so
* 7/8 of I0/2), and the CMFB supplies the rest and IL. The sources so follow
* I0 at every code. The servo steers that same pair, so its correction is a
* fixed share of I0 and holds when the code changes.
*
* The three parts are separate subcircuits so that a testbench can break the
* vcm line and the lpp and lpn lines for loop-gain probes. gain_stage only
* wires them together.

.subckt gain_stage vdd vss inp inn outp outn tail atail dtail ibias settle
xcore  vdd vss inp inn outp outn tail atail dtail vcm vbn vbp vbc vsu lpp lpn
+      gain_stage_core
xcmfb  vdd vss ibias dtail vcm vbn vbp vbc vsu gain_stage_cmfb
xservo vdd vss outp outn lpp lpn settle gain_stage_servo

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_outp  outp  vss 15f  $ to the next stage and the servo, about 150 um
cw_outn  outn  vss 15f
cw_tail  tail  vss 10f  $ pair well and aux cascode replica gate
cw_dtail dtail vss 10f
cw_atail atail vss 10f
cw_vcm   vcm   vss 10f  $ CMFB diode to both sides, about 100 um
cw_vbp   vbp   vss 20f  $ four cascode gates, about 200 um
cw_vbn   vbn   vss 10f
cw_vbc   vbc   vss 5f
cw_vsu   vsu   vss 5f
cw_lpp   lpp   vss 10f  $ servo capacitor to the aux gate
cw_lpn   lpn   vss 10f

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
XM1A qn   inp tail tail sky130_fd_pr__nfet_01v8 w=64 l=1   nf=8 ad=10.44 as=10.44 pd=74.6  ps=74.6   $ IC 0.02 at 525 nA, same as the expo tail replica
XM1B qp   inn tail tail sky130_fd_pr__nfet_01v8 w=64 l=1   nf=8 ad=10.44 as=10.44 pd=74.6  ps=74.6
XM2A outn vbn qn   tail sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=5.8   as=5.8   pd=41.45 ps=41.45  $ same density as the pair, VDS tracks across codes
XM2B outp vbn qp   tail sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=5.8   as=5.8   pd=41.45 ps=41.45

* ------------------------------------------------------------------------------
* Diode load
* ------------------------------------------------------------------------------
* The diode offset is corrected by a fixed current and not a share of I0,
* so after a code change the servo's scaled correction misses it. Their area
* keeps that miss small.
XM3A outp outp dtail dtail sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ own p-well, IC 0.01 at IL, sets VGS 0.43 V
XM3B outn outn dtail dtail sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* PMOS sources, side p
* ------------------------------------------------------------------------------
* Seven units copy the aux diode gp (7/16 of I0), and XMQP copies the CMFB
* diode vcm (IL and the last I0/16). With eight units, a feed-forward a few
* percent high from M4's mismatch exceeded I0/2 by more than IL at code 15,
* the CMFB ran out of range and the output common mode rose to 1.42 V. XMQP
* is drawn with eight times the unit's area for matching.
XMSP1 sp gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, L=4 for matching
XMSP2 sp gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP3 sp gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP4 sp gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP5 sp gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP6 sp gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP7 sp gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQP  sp vcm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XPQ
XMKP  outp vbp sp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45  $ VSG 0.82 V at 545 nA, units keep 0.27 V at tt

* ------------------------------------------------------------------------------
* PMOS sources, side n
* ------------------------------------------------------------------------------
XMSN1 sn gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN2 sn gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN3 sn gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN4 sn gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN5 sn gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN6 sn gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN7 sn gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN  sn vcm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKN  outn vbp sn vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45

* ------------------------------------------------------------------------------
* Aux diodes
* ------------------------------------------------------------------------------
* Cascoded like the sources, so the 1:8 ratio holds at every drain voltage.
XMGP gpx gp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
XMHP gp  vbp gpx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1/8 of the output cascode
XMGN gnx gn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHN gn  vbp gnx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* With both outputs low the aux gates are low, M4 starves and the PMOS
* sources get no current, which is a stable state. These pull each aux diode
* into dtail, which sits at zero while the diode loads are off, until dtail
* is within a body-raised threshold of vsu (outputs near 0.8 V, where the
* aux pair runs). A device to the output conducted backwards in normal
* operation, because gp sits below the output (0.72 V against 1.12 V at ss,
* 0 C and code 8), and its conductance cost 3 dB at code 12 at ss_cold.
* dtail stays near 0.6 V from corner to corner, so with the body on vss the
* device stays off in both directions.
XMUP gp vsu dtail vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width, start-up only
XMUN gn vsu dtail vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
XNK1 vbn  vbn  kn   kn   sky130_fd_pr__nfet_01v8 w=1 l=4    ad=0.29  as=0.29  pd=2.58 ps=2.58  $ own p-well, vbn 1.08 V
XNK2 kn   kn   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNU1 vsu  vsu  ku   ku   sky130_fd_pr__nfet_01v8 w=8 l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ own p-well, vsu 0.97 V
XNU2 ku   ku   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* vbc copies the bias block's vcasc stack for the aux cascode.
XNC1 vbc  vbc  kc   kc   sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
XNC2 kc   kc   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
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
XQS  vdm  dtail ct   vss sky130_fd_pr__nfet_01v8 w=16 l=1  nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87  $ wide for headroom on the 2IL sink
XQR  vcm  vref  ct   vss sky130_fd_pr__nfet_01v8 w=16 l=1  nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
XPQ  vcmx vcm   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ area for matching, pole near 200 kHz
XPQC vcm  vbp   vcmx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD  vdm  vdm   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances the pair drains

.ends gain_stage_cmfb

* ==============================================================================
* DC servo filter
* ==============================================================================
.subckt gain_stage_servo vdd vss outp outn lpp lpn settle

* ------------------------------------------------------------------------------
* Pseudo-resistors
* ------------------------------------------------------------------------------
* Two anti-series NMOS pairs a side, each in its own p-well tied to its
* middle node, give about 5e12 ohm at tt and 3e11 ohm at ff and 70 C. PMOS
* pairs were not used, because their channel current at VGS = 0 is near
* 1e14 ohm at tt and below their junction leakage at ss, so the hold nodes
* would follow leakage.
XRP1 outp mp1 mp1 mp1 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP2 mp2  mp1 mp1 mp1 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP3 mp2  mp3 mp3 mp3 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP4 lpp  mp3 mp3 mp3 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN1 outn mn1 mn1 mn1 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN2 mn2  mn1 mn1 mn1 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN3 mn2  mn3 mn3 mn3 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN4 lpn  mn3 mn3 mn3 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Hold capacitor
* ------------------------------------------------------------------------------
* The servo is differential, so most of the hold capacitance sits between
* lpp and lpn, where 4.4 pF acts as 8.9 pF a side. In settle mode the output
* common mode then sees 1 pF a side and not 10 pF, so the CMFB charges the
* outputs at power-up within the startup limit. The 1 pF to vss holds the
* common mode of lpp and lpn against the switches' charge as settle falls;
* with none, that charge pulled both aux gates down, starved M4 and
* collapsed the outputs. Two halves in anti-parallel balance the
* bottom-plate parasitic.
XCH1 lpp lpn sky130_fd_pr__cap_mim_m3_1 w=33 l=33  $ 2.2 pF
XCH2 lpn lpp sky130_fd_pr__cap_mim_m3_1 w=33 l=33  $ 2.2 pF
XCGP lpp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
XCGN lpn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------
* Settle bypass
* ------------------------------------------------------------------------------
* In settle mode the hold capacitor loads the output through the switch, and
* the fast loop crosses near 190 kHz at code 15. The switch is kept at a few
* kohm so that its own pole (6 MHz) stays out of that loop.
* The body is tied to the output side, so the junction to lpp holds each
* hold node within a diode drop below its output. Once saturated, the
* pseudo-resistors pass only about 1e-16 A at ss and 0 C, and any leakage
* to vss (the solver's gmin included) then pulled both aux gates down and
* starved M4. It is the same junction across the switch as before, so
* nothing is added at the operating point, and with the switch on both ends
* sit at one voltage, so the threshold has no body effect.
XSP outp settle lpp outp sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 2.5 kohm at 1.7 V
XSN outn settle lpn outn sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends gain_stage_servo
