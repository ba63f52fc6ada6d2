* ==============================================================================
* linexa.spice -- LINEXA recording channel, analog top level
* ==============================================================================

.subckt linexa vdd vss inp inn outp outn il ib vptat
+ gain_code3 gain_code2 gain_code1 gain_code0
+ ib_code5 ib_code4 ib_code3 ib_code2 ib_code1 ib_code0
+ cal cmp_rst settle comp

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
xccia vdd vss inp inn ap an iota settle ccia
xgain vdd vss ap an outp outn tail atail idt igs settle gain_stage

* ------------------------------------------------------------------------------
* Gain law and trim
* ------------------------------------------------------------------------------
xstring vdd vss vptat gain_code3 gain_code2 gain_code1 gain_code0 vp vd_string
xdac    vdd vss ib ib_code5 ib_code4 ib_code3 ib_code2 ib_code1 ib_code0 x ib_dac
xexpo   vdd vss vp iif x tail atail i0c cal vcasc expo_gm
xcomp   vdd vss i0c icmp cal cmp_rst comp cur_comp

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias vdd vss il iota igs idt iif icmp vcasc bias

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ap   ap   vss 30f  $ input amplifier to gain stage, about 300 um
cw_an   an   vss 30f
cw_iota iota vss 20f  $ bias lines, about 200 um each
cw_igs  igs  vss 20f
cw_idt  idt  vss 20f
cw_iif  iif  vss 20f
cw_icmp icmp vss 20f
cw_vp   vp   vss 10f  $ tap tree to the replica well, about 100 um

.ends linexa
