LINEXA gain_stage block testbench on the real tail
* ==============================================================================
* gain_stage.spice -- gain, CMFB and servo loops, code-step transient
* ==============================================================================
* Run from bench/block: ngspice -b gain_stage.spice
* Copy 1 is the block as placed in the channel. Copy 2 is the same three
* parts with the vcm and lpp/lpn lines broken for Middlebrook double
* injection (T = (Tv Ti - 1) / (Tv + Ti + 2)), so every loop stays loaded.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/gain_stage.spice
.include ../../ip/expo_gm.spice
.include ../../ip/ib_dac.spice
.include ../../ip/vd_string.spice
.include ../../ip/bias.spice

.param vdd  = 1.8
.param vcm  = 0.85
.param vos  = 1m
.param tset = 100u
.param tstep = 200u
.temp 27
.options gmin=1e-15 reltol=1e-4 num_threads=1 itl1=1000

* ------------------------------------------------------------------------------
* Operating-point guesses
* ------------------------------------------------------------------------------
* Without these the operating point at ss, 1.7 V and 0 C fails at gmin 1e-15
* and ngspice falls back to a transient one that leaves the bias block
* unsettled. The values are mid-corner and only start the solution.
.nodeset v(outp)=1.0   v(outn)=1.0   v(xgain.lpp)=1.0 v(xgain.lpn)=1.0
+        v(il)=0.5     v(iif)=0.65   v(vcasc)=0.8     v(xexpo.vd)=0.95
+        v(x)=0.42     v(tail)=0.45  v(idt)=0.6
.nodeset v(outp_l)=1.0 v(outn_l)=1.0 v(lppa_l)=1.0    v(lpna_l)=1.0
+        v(lppb_l)=1.0 v(lpnb_l)=1.0
+        v(il_l)=0.5   v(iif_l)=0.65 v(vcasc_l)=0.8   v(xexpo_l.vd)=0.95
+        v(x_l)=0.42   v(tail_l)=0.45 v(idt_l)=0.6

* ------------------------------------------------------------------------------
* Logic lines, shared by both copies
* ------------------------------------------------------------------------------
* DC values give code 8 for .op and .ac. In the transient the code steps
* from 8 to 15 at tstep, and settle falls at tset.
vgc3  gc3s 0 dc {vdd}
vgc2  gc2s 0 dc 0 pwl(0 0 {tstep} 0 {tstep+5n} {vdd})
vgc1  gc1s 0 dc 0 pwl(0 0 {tstep} 0 {tstep+5n} {vdd})
vgc0  gc0s 0 dc 0 pwl(0 0 {tstep} 0 {tstep+5n} {vdd})
vset  sets 0 dc 0 pwl(0 {vdd} {tset} {vdd} {tset+5n} 0)
vib5  ib5s 0 dc {vdd}
vlow  lows 0 dc 0
rgc3  gc3s gc3 1k
rgc2  gc2s gc2 1k
rgc1  gc1s gc1 1k
rgc0  gc0s gc0 1k
rset  sets settle 1k
rib5  ib5s ib5 1k
rib4  lows ib4 1k
rib3  lows ib3 1k
rib2  lows ib2 1k
rib1  lows ib1 1k
rib0  lows ib0 1k
rcal  lows cal 1k

* ------------------------------------------------------------------------------
* Copy 1: supply and bench currents
* ------------------------------------------------------------------------------
vsup  sup 0 {vdd}
rsup  sup vdd 1
vstage vdd vddg 0
iil   vdd il 20n
ril   vdd il 1g
iib   vdd ib 20n
rib   vdd ib 1g
bptat pts 0 v = 0.25*(temper + 273.15)/300.15
rptat pts vptat 1k

* ------------------------------------------------------------------------------
* Copy 1: input drive
* ------------------------------------------------------------------------------
* About 1 Mohm a side stands for the input amplifier's output. The sources
* carry 1 mV of offset and a 50 uVpp differential tone at 1 kHz.
vinp  inps 0 dc {vcm+vos/2} ac 0.5        sin({vcm+vos/2} 12.5u 1k)
vinn  inns 0 dc {vcm-vos/2} ac 0.5 180    sin({vcm-vos/2} -12.5u 1k)
rinp  inps inp 1meg
rinn  inns inn 1meg

* ------------------------------------------------------------------------------
* Copy 1: blocks
* ------------------------------------------------------------------------------
xgain   vddg 0 inp inn outp outn tail atail idt igs settle gain_stage
xstring vdd 0 vptat gc3 gc2 gc1 gc0 vp vd_string
xdac    vdd 0 ib ib5 ib4 ib3 ib2 ib1 ib0 x ib_dac
xexpo   vdd 0 vp iif x tailx atail i0c cal vcasc expo_gm
xbias   vdd 0 il iota igs idtx iif icmp vcasc bias
vi0     tail tailx 0
vil2    idt  idtx  0
cw_idt  idt  0 20f
cw_igs  igs  0 20f
cw_iif  iif  0 20f
* Unused bias outputs and i0c each go to a PMOS diode, as in their blocks.
xlo   iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc   icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xli   i0c  i0c  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadp outp 0 2p
cloadn outn 0 2p

* ------------------------------------------------------------------------------
* Copy 2: supply, bench currents and input drive
* ------------------------------------------------------------------------------
vsup_l  sup_l 0 {vdd}
rsup_l  sup_l vdd_l 1
iil_l   vdd_l il_l 20n
ril_l   vdd_l il_l 1g
iib_l   vdd_l ib_l 20n
rib_l   vdd_l ib_l 1g
rptat_l pts vptat_l 1k
vin_l   ins_l 0 {vcm}
rinp_l  ins_l inp_l 1meg
rinn_l  ins_l inn_l 1meg

* ------------------------------------------------------------------------------
* Copy 2: blocks with broken loops
* ------------------------------------------------------------------------------
* Each break has a series source from the driving side (a) to the loaded
* side (b) and a current source into the driving side.
xcore_l  vdd_l 0 inp_l inn_l outp_l outn_l tail_l atail_l idt_l vcmb_l vbn_l vbp_l
+        vbc_l vsu_l lppb_l lpnb_l gain_stage_core
xcmfb_l  vdd_l 0 igs_l idt_l vcma_l vbn_l vbp_l vbc_l vsu_l gain_stage_cmfb
xservo_l vdd_l 0 outp_l outn_l lppa_l lpna_l settle igs_l gain_stage_servo
vcmi  vcmb_l vcma_l dc 0 ac 0
icmi  0 vcma_l      dc 0 ac 0
vspi  lppb_l lppa_l dc 0 ac 0
vsni  lpnb_l lpna_l dc 0 ac 0 180
ispi  0 lppa_l      dc 0 ac 0
isni  0 lpna_l      dc 0 ac 0 180

xstring_l vdd_l 0 vptat_l gc3 gc2 gc1 gc0 vp_l vd_string
xdac_l    vdd_l 0 ib_l ib5 ib4 ib3 ib2 ib1 ib0 x_l ib_dac
xexpo_l   vdd_l 0 vp_l iif_l x_l tail_l atail_l i0c_l cal vcasc_l expo_gm
xbias_l   vdd_l 0 il_l iota_l igs_l idt_l iif_l icmp_l vcasc_l bias
xlo_l   iota_l iota_l vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc_l   icmp_l icmp_l vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xli_l   i0c_l  i0c_l  vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadp_l outp_l 0 2p
cloadn_l outn_l 0 2p

cw_idt_l   idt_l   0 20f
cw_igs_l   igs_l   0 20f
cw_iif_l   iif_l   0 20f

.control
set noaskquit
let vlog = @vsup[dc]
let vcm_nom = @vin_l[dc]

* ------------------------------------------------------------------------------
* Gain, output CM and loops at codes 0, 8 and 15
* ------------------------------------------------------------------------------
alter @vinp[dc] = $&vcm_nom
alter @vinn[dc] = $&vcm_nom
foreach code 0 8 15
  if $code = 15
    alter @vgc3[dc] = $&vlog
    alter @vgc2[dc] = $&vlog
    alter @vgc1[dc] = $&vlog
    alter @vgc0[dc] = $&vlog
  else
    alter @vgc2[dc] = 0
    alter @vgc1[dc] = 0
    alter @vgc0[dc] = 0
    if $code = 0
      alter @vgc3[dc] = 0
    else
      alter @vgc3[dc] = $&vlog
    end
  end

  * gain and operating point
  ac lin 1 100 100
  let gval = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
  let gdb = 20*log10(gval)
  set gdb_c{$code} = "$&gdb"
  set gval = "$&gval"
  echo gain_c{$code} = $&gval
  echo gain_db_c{$code} = $&gdb
  op
  let cm = (v(outp) + v(outn))/2
  let pw = i(vstage)*v(vdd)*1e6
  let vt = v(tail)
  let va = v(atail)
  let vd3 = v(xexpo.d3)
  let vdt = v(idt)
  echo out_cm_c{$code} = $&cm
  echo tail_c{$code} = $&vt
  echo atail_c{$code} = $&va
  echo d3_c{$code} = $&vd3
  echo dtail_c{$code} = $&vdt
  echo power_uw_c{$code} = $&pw
  let ratio = i(vi0)/i(vil2)
  let gerr = 20*log10($gval/ratio)
  echo ratio_c{$code} = $&ratio
  echo gain_vs_ratio_db_c{$code} = $&gerr

  * CMFB loop
  alter @vcmi[acmag] = 1
  ac dec 10 1 1g
  let tv = -v(vcma_l)/v(vcmb_l)
  set pv = $curplot
  alter @vcmi[acmag] = 0
  alter @icmi[acmag] = 1
  ac dec 10 1 1g
  alter @icmi[acmag] = 0
  let ib = -i(vcmi)
  let ti = (1 - ib)/ib
  let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let t0 = tm[0]
  meas ac fu when tm=1 fall=1
  meas ac pu find tp at=fu
  let pm = 180 + pu
  echo cmfb_t0_c{$code} = $&t0
  echo cmfb_ugf_c{$code} = $&fu
  echo pm_cmfb_c{$code} = $&pm

  * servo loop, normal and settle mode
  foreach mode normal settle
    if $mode = settle
      alter @vset[dc] = $&vlog
    else
      alter @vset[dc] = 0
    end
    alter @vspi[acmag] = 0.5
    alter @vsni[acmag] = 0.5
    ac dec 10 10u 1g
    let tv = -(v(lppa_l) - v(lpna_l))/(v(lppb_l) - v(lpnb_l))
    set pv = $curplot
    alter @vspi[acmag] = 0
    alter @vsni[acmag] = 0
    alter @ispi[acmag] = 0.5
    alter @isni[acmag] = 0.5
    ac dec 10 10u 1g
    alter @ispi[acmag] = 0
    alter @isni[acmag] = 0
    let ibd = -i(vspi) + i(vsni)
    let ti = (1 - ibd)/ibd
    let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
    let tm = mag(t)
    let tp = 180/pi*cph(t)
    let t0 = tm[0]
    echo servo_t0_{$mode}_c{$code} = $&t0
    if t0 > 1
      meas ac fu when tm=1 fall=1
      meas ac pu find tp at=fu
      let pm = 180 + pu
      echo servo_ugf_{$mode}_c{$code} = $&fu
      echo pm_servo_{$mode}_c{$code} = $&pm
    else
      * the loop gain stays below one, so there is no crossover
      echo pm_servo_{$mode}_c{$code} = 180
    end
  end
  alter @vset[dc] = 0
end
let step_0_8  = $gdb_c8 - $gdb_c0
let step_8_15 = $gdb_c15 - $gdb_c8
let span_0_15 = $gdb_c15 - $gdb_c0
echo step_0_8 = $&step_0_8
echo step_8_15 = $&step_8_15
echo span_0_15 = $&span_0_15

* ------------------------------------------------------------------------------
* Imbalance with 1 mV offset and 1 % PMOS mismatch
* ------------------------------------------------------------------------------
* The reset restores the deck's offset sources, code 8 and settle low. The
* nine side-p units then get a delvto worth +1 % of their current, taken from
* their own gm/id. An altered delvto only takes effect after the device
* temperatures are recomputed, which setting the temperature again forces.
reset
op
let gmid = @m.xgain.xcore.xmsp1.msky130_fd_pr__pfet_01v8[gm]/@m.xgain.xcore.xmsp1.msky130_fd_pr__pfet_01v8[id]
let dvt = abs(0.01/gmid)
let tnow = v(pts)*300.15/0.25 - 273.15
let ratio_ref = @m.xgain.xcore.xmsp1.msky130_fd_pr__pfet_01v8[id]/@m.xgain.xcore.xmgp.msky130_fd_pr__pfet_01v8[id]
set dvt = "$&dvt"
set tnow = "$&tnow"
set ratio_ref = "$&ratio_ref"
foreach unit xmsp1 xmsp2 xmsp3 xmsp4 xmsp5 xmsp6 xmsp7 xmqp1 xmqp2
  alter @m.xgain.xcore.{$unit}.msky130_fd_pr__pfet_01v8[delvto] = $dvt
end
option temp = $tnow
op
let ratio_mis = @m.xgain.xcore.xmsp1.msky130_fd_pr__pfet_01v8[id]/@m.xgain.xcore.xmgp.msky130_fd_pr__pfet_01v8[id]
let pmos_mismatch = ratio_mis/$ratio_ref - 1
echo pmos_delvto = $dvt
echo pmos_mismatch = $&pmos_mismatch
foreach code 0 8 15
  if $code = 15
    alter @vgc3[dc] = $&vlog
    alter @vgc2[dc] = $&vlog
    alter @vgc1[dc] = $&vlog
    alter @vgc0[dc] = $&vlog
  else
    alter @vgc2[dc] = 0
    alter @vgc1[dc] = 0
    alter @vgc0[dc] = 0
    if $code = 0
      alter @vgc3[dc] = 0
    else
      alter @vgc3[dc] = $&vlog
    end
  end
  op
  let ida = @m.xgain.xcore.xm3a1.msky130_fd_pr__nfet_01v8[id] + @m.xgain.xcore.xm3a2.msky130_fd_pr__nfet_01v8[id]
  let idb = @m.xgain.xcore.xm3b1.msky130_fd_pr__nfet_01v8[id] + @m.xgain.xcore.xm3b2.msky130_fd_pr__nfet_01v8[id]
  let imb = abs(ida - idb)/(ida + idb)
  let vo = v(outp) - v(outn)
  echo imbalance_c{$code} = $&imb
  echo out_offset_c{$code} = $&vo
end

* settled code-15 gain, the reference for the code step
ac lin 1 100 100
let gac100 = 20*log10(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
echo gain_db_c15_mis_100hz = $&gac100
ac lin 1 1k 1k
let gac1k = 20*log10(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
echo gain_db_c15_mis_1khz = $&gac1k
set gac1k = "$&gac1k"

* ------------------------------------------------------------------------------
* Code step from 8 to 15 after settling
* ------------------------------------------------------------------------------
* settle is high from the start, falls at tset, and the code steps at tstep.
* The tone gain is fitted over the 20 whole periods after the step.
save v(outp) v(outn) v(inp) v(inn)
+    @m.xgain.xcore.xm3a1.msky130_fd_pr__nfet_01v8[id] @m.xgain.xcore.xm3a2.msky130_fd_pr__nfet_01v8[id]
+    @m.xgain.xcore.xm3b1.msky130_fd_pr__nfet_01v8[id] @m.xgain.xcore.xm3b2.msky130_fd_pr__nfet_01v8[id]
tran 2u 20.2m 0 5u
let ida = @m.xgain.xcore.xm3a1.msky130_fd_pr__nfet_01v8[id] + @m.xgain.xcore.xm3a2.msky130_fd_pr__nfet_01v8[id]
let idb = @m.xgain.xcore.xm3b1.msky130_fd_pr__nfet_01v8[id] + @m.xgain.xcore.xm3b2.msky130_fd_pr__nfet_01v8[id]
let imbt = abs(ida - idb)/(ida + idb)
meas tran imb_step_max max imbt from=0.2m to=20.2m
meas tran imb_step_end find imbt at=20.2m
echo imbalance_step_max = $&imb_step_max
echo imbalance_step_end = $&imb_step_end
* The servo drifts over tens of ms after the step, so a quadratic trend is
* removed from both signals before the fit. The same weights act on vod and
* vid, so the small share of the tone that it takes cancels in the ratio.
linearize v(outp) v(outn) v(inp) v(inn)
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let w = 2*pi*1k
let tw = time[100,10099]
let p1 = tw - mean(tw)
let p2 = p1*p1 - mean(p1*p1)
let vodw = vod[100,10099]
let vidw = vid[100,10099]
let vodw = vodw - mean(vodw)
let vidw = vidw - mean(vidw)
let vodw = vodw - p1*mean(vodw*p1)/mean(p1*p1) - p2*mean(vodw*p2)/mean(p2*p2)
let vidw = vidw - p1*mean(vidw*p1)/mean(p1*p1) - p2*mean(vidw*p2)/mean(p2*p2)
let aod = sqrt(mean(vodw*sin(w*tw))^2 + mean(vodw*cos(w*tw))^2)
let aid = sqrt(mean(vidw*sin(w*tw))^2 + mean(vidw*cos(w*tw))^2)
let gtran = 20*log10(aod/aid)
let gdiff = gtran - $gac1k
echo gain_db_c15_step_20ms = $&gtran
echo gain_step_error_db = $&gdiff
.endc

.end
