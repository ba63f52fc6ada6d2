* ==============================================================================
* ota_fc.spice -- folded-cascode input OTA with its own CMFB
* ==============================================================================
* Every current is a copy of the 100 nA that the bias block sinks from ibias.
* The output common mode is held at the gate voltage of a stacked NMOS diode,
* so it follows the NMOS threshold of the gain stage and not the supply.

.subckt ota_fc_core vdd vss inp inn outp outn ibias senp senn vref

* ------------------------------------------------------------------------------
* Bias diode and unit copies
* ------------------------------------------------------------------------------
XMB    ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ unit, weak inversion so the tail keeps 0.1 V at ss_cold
XMBN1  nb    ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 2 units into the sink diode
XMBN2  nb    ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBC   nc    ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 1 unit into the cascode diode
XMBR   vref  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 1 unit into the CM reference

* ------------------------------------------------------------------------------
* NMOS references
* ------------------------------------------------------------------------------
* The sink diode is one unit of the sinks at 1/10 of their current, so the
* folding sinks run in strong inversion and still mirror it. A unit is two
* l=20 devices in series, because the sinks' flicker current falls as 1/L^2
* and at l=20 alone they were most of the channel's noise. Copies use the
* finger width of their reference to avoid narrow-width error.
XMNB1  nb    nb    nbm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 200 nA, one sink unit of two in series
XMNB2  nbm   nb    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMNC1  nc    nc    nc1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ four long diodes, folding nodes near 0.45 V
XMNC2  nc1   nc    nc2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC3  nc2   nc    nc3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC4  nc3   nc    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The CM reference is a stack of long NMOS diodes at 100 nA, biased close to
* its zero-temperature-coefficient current, so no vdd divider is needed.
XMR1   vref  vref  vr1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ 0.85 V target
XMR2   vr1   vref  vr2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMR3   vr2   vref  vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ------------------------------------------------------------------------------
* PMOS cascode reference
* ------------------------------------------------------------------------------
XMPC1  pcas  pcas  pc1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ two long diodes, leave 0.45 V on the top sources
XMPC2  pc1   pcas  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPCS1 pcas  nb    pcs1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 100 nA, two sink units in series
XMPCS2 pcs1  nb    pcs2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPCS3 pcs2  nb    pcs3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPCS4 pcs3  nb    vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Each side is two instances of W = 1000 um at L = 0.35 um, the width limit of
* one instance. The short length keeps VSG low, so the tail keeps 0.15 V at
* ss_cold with the inputs at 0.85 V and 1.7 V, where L = 0.5 um left 0.07 V.
* L = 0.25 um gave more headroom, but its output conductance on the folding
* nodes held A0 to 77 dB.
* Tail, 30 units for 3 uA.
XMT1   tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT2   tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT3   tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT4   tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT5   tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT6   tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT7   tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT8   tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT9   tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT10  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT11  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT12  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT13  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT14  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT15  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT16  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT17  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT18  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT19  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT20  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT21  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT22  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT23  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT24  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT25  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT26  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT27  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT28  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT29  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT30  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMIP1  fn    inp   tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=100 ad=146 as=146 pd=1040 ps=1040  $ 700 um2 a side for 1/f noise
XMIP2  fn    inp   tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=100 ad=146 as=146 pd=1040 ps=1040
XMIN1  fp    inn   tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=100 ad=146 as=146 pd=1040 ps=1040
XMIN2  fp    inn   tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=100 ad=146 as=146 pd=1040 ps=1040

* ------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ------------------------------------------------------------------------------
* Ten sink units a side, 2 uA with gm a fifth of the pair's.
XMSP1A fp nb msp1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP1B msp1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP2A fp nb msp2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP2B msp2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP3A fp nb msp3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP3B msp3 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP4A fp nb msp4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP4B msp4 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP5A fp nb msp5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP5B msp5 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP6A fp nb msp6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP6B msp6 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP7A fp nb msp7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP7B msp7 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP8A fp nb msp8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP8B msp8 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP9A fp nb msp9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP9B msp9 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP10A fp nb msp10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP10B msp10 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN1A fn nb msn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN1B msn1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN2A fn nb msn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN2B msn2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN3A fn nb msn3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN3B msn3 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN4A fn nb msn4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN4B msn4 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN5A fn nb msn5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN5B msn5 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN6A fn nb msn6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN6B msn6 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN7A fn nb msn7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN7B msn7 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN8A fn nb msn8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN8B msn8 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN9A fn nb msn9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN9B msn9 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN10A fn nb msn10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN10B msn10 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCP   outp  nc    fp  vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=5.8  as=5.8  pd=41.1 ps=41.1  $ weak inversion at 0.5 uA, L=4 for A0
XMCN   outn  nc    fn  vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=5.8  as=5.8  pd=41.1 ps=41.1

* ------------------------------------------------------------------------------
* PMOS sources and cascodes
* ------------------------------------------------------------------------------
* Five copies of the CMFB diode each, 0.5 uA at half the CMFB range.
XMTP1  sp    cmd   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP2  sp    cmd   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP3  sp    cmd   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP4  sp    cmd   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP5  sp    cmd   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN1  sn    cmd   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN2  sn    cmd   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN3  sn    cmd   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN4  sn    cmd   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN5  sn    cmd   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP   outp  pcas  sp  vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4  $ weak inversion
XMPN   outn  pcas  sn  vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4

* ------------------------------------------------------------------------------
* CMFB
* ------------------------------------------------------------------------------
* Two NMOS pairs compare each output with vref. The vref halves feed the
* diode that sets the PMOS sources, so a rising output CM lowers their current.
XMKT1A kt1   nb    kt1a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 100 nA tail, two sink units in series
XMKT1B kt1a  nb    kt1b vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKT1C kt1b  nb    kt1c vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKT1D kt1c  nb    vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKT2A kt2   nb    kt2a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKT2B kt2a  nb    kt2b vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKT2C kt2b  nb    kt2c vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKT2D kt2c  nb    vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMK1A  cmx   senp  kt1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion
XMK1B  cmd   vref  kt1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2A  cmx   senn  kt2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2B  cmd   vref  kt2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMKD   cmd   cmd   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PMOS source unit
XMKX   cmx   cmx   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy, equal drain voltages

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
XCCP   outp  vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF, dominant pole of the common-mode loop
XCCN   outn  vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_fp   fp   vss 10f  $ folding nodes, about 100 um
cw_fn   fn   vss 10f
cw_tail tail vss 10f
cw_cmd  cmd  vss 10f

.ends ota_fc_core

* ------------------------------------------------------------------------------
* OTA with the CMFB loop closed
* ------------------------------------------------------------------------------
* The core brings the CMFB sense gates out, so a bench can break that loop.
.subckt ota_fc vdd vss inp inn outp outn ibias vref
xcore vdd vss inp inn outp outn ibias outp outn vref ota_fc_core
.ends ota_fc
