LINEXA cur_comp: comparator on the transconductor, alone and in the trim loop
* ==============================================================================
* cur_comp.spice -- comparator bench with the calibration logic
* ==============================================================================
* Needs build/cosim/linexa_cal.so (make cosim). Both parts share one transient
* and each drives its own copy of the trim chain from its own bench inputs.
* Part A holds fixed DAC codes around dprobe, the code that part B is expected
* to find, and reads I0 and the decisions there. Part B closes the loop
* through the logic. For another corner, change the .lib section, vdd, tcel
* and dprobe (the bench prints probe_match).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/cur_comp.spice
.include ../../ip/expo_gm.spice
.include ../../ip/ib_dac.spice
.include ../../ip/vd_string.spice
.include ../../ip/bias.spice

.param vdd    = 1.8
.param tcel   = 27
.param dprobe = 23
.temp {tcel}
.options gmin=1e-15 reltol=1e-4 num_threads=1

.func bitof(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* ------------------------------------------------------------------------------
* Trim chain
* ------------------------------------------------------------------------------
* Wired as in the channel top level. The gain-stage pairs that load tail and
* atail are stood in by their input devices at the CCIA's output common mode.
.subckt trim_chain vdd vss vptat il ib gain_code3 gain_code2 gain_code1 gain_code0
+ ib_code5 ib_code4 ib_code3 ib_code2 ib_code1 ib_code0 cal cmp_rst comp

xbias   vdd  vss il iota igs idt iif icmp vcasc bias
xstring vdd  vss vptat gain_code3 gain_code2 gain_code1 gain_code0 vp vd_string
xdac    vdd  vss ib ib_code5 ib_code4 ib_code3 ib_code2 ib_code1 ib_code0 x ib_dac
xexpo   vdd  vss vp iif x tail atail i0e cal vcasc expo_gm
xcomp   vddc vss i0c il5 cal cmp_rst comp cur_comp

* Ammeters
vi0     i0c  i0e  0
vil5    il5  icmp 0
vcs     vdd  vddc 0

* Gain-stage stand-ins
xpair1  dpair vcmn tail  tail  sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6
xpair2  dpair vcmn tail  tail  sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6
xaux1   daux  vcmn atail atail sky130_fd_pr__nfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xaux2   daux  vcmn atail atail sky130_fd_pr__nfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
vcmsrc  vcmn  vss 0.85
vpair   dpair vss 1.2
vaux    daux  vss 1.2

* Unused bias copies end in a PMOS diode each, as in the blocks they feed.
xlo     iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlg     igs  igs  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt     idt  idt  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
cw_iota iota vss 20f
cw_igs  igs  vss 20f
cw_idt  idt  vss 20f
cw_iif  iif  vss 20f
cw_icmp icmp vss 20f

.ends trim_chain

* ------------------------------------------------------------------------------
* Part A: bench inputs
* ------------------------------------------------------------------------------
vsup_a    sup_a    0       {vdd}
rsup_a    sup_a    vdd_a   1
iil_a     vdd_a    il_a    20n
ril_a     vdd_a    il_a    1g
iib_a     vdd_a    ib_a    20n
rib_a     vdd_a    ib_a    1g
vptat_a   ptat_a   0       {0.25*(tcel + 273.15)/300.15}
rptat_a   ptat_a   vptat_a 1k

* ------------------------------------------------------------------------------
* Part A: control lines
* ------------------------------------------------------------------------------
* cal rises at 5.5 us. Slots of 16 us start at 13.5 us with the codes
* dprobe - 1, dprobe, dprobe + 1 and dprobe + 2. Each auto-zero lasts 11 us,
* longer than the logic's, so I0 is read settled. comp is read 4 us after
* cmp_rst falls, as the logic does.
.param s1 = 13.5u
.param s2 = 29.5u
.param s3 = 45.5u
.param s4 = 61.5u
.param az = 11u
.param tr = 5n

vcal_a  cal_sa  0 PWL(0 0 5.5u 0 {5.5u + tr} {vdd} 77.5u {vdd} {77.5u + tr} 0)
vrst_a  rst_sa  0 PWL(0 0 5.5u 0 {5.5u + tr} {vdd}
+                     {s1 + az} {vdd} {s1 + az + tr} 0 {s2} 0 {s2 + tr} {vdd}
+                     {s2 + az} {vdd} {s2 + az + tr} 0 {s3} 0 {s3 + tr} {vdd}
+                     {s3 + az} {vdd} {s3 + az + tr} 0 {s4} 0 {s4 + tr} {vdd}
+                     {s4 + az} {vdd} {s4 + az + tr} 0)

.subckt code_line out weight=1
vline line 0 PWL(0 {vdd*bitof(32, weight)}
+                {s1} {vdd*bitof(32, weight)}         {s1 + tr} {vdd*bitof(dprobe - 1, weight)}
+                {s2} {vdd*bitof(dprobe - 1, weight)} {s2 + tr} {vdd*bitof(dprobe, weight)}
+                {s3} {vdd*bitof(dprobe, weight)}     {s3 + tr} {vdd*bitof(dprobe + 1, weight)}
+                {s4} {vdd*bitof(dprobe + 1, weight)} {s4 + tr} {vdd*bitof(dprobe + 2, weight)})
rline line out 1k
.ends code_line

xib5_a ib5_a code_line weight=32
xib4_a ib4_a code_line weight=16
xib3_a ib3_a code_line weight=8
xib2_a ib2_a code_line weight=4
xib1_a ib1_a code_line weight=2
xib0_a ib0_a code_line weight=1

vgc_a   gc_sa   0       {vdd}
rcal_a  cal_sa  cal_a   1k
rrst_a  rst_sa  rst_a   1k
rgc3_a  gc_sa   gc3_a   1k
rgc2_a  0       gc2_a   1k
rgc1_a  0       gc1_a   1k
rgc0_a  0       gc0_a   1k

xa vdd_a 0 vptat_a il_a ib_a gc3_a gc2_a gc1_a gc0_a
+  ib5_a ib4_a ib3_a ib2_a ib1_a ib0_a cal_a rst_a comp_a trim_chain

* ------------------------------------------------------------------------------
* Part B: bench inputs
* ------------------------------------------------------------------------------
* Clock edges rise at 0.5 us plus whole microseconds. rst_n is released at
* 5 us, so edge 1 of the sequence is at 5.5 us. gain_set is 10.
vsup_b    sup_b    0       {vdd}
rsup_b    sup_b    vdd_b   1
iil_b     vdd_b    il_b    20n
ril_b     vdd_b    il_b    1g
iib_b     vdd_b    ib_b    20n
rib_b     vdd_b    ib_b    1g
vptat_b   ptat_b   0       {0.25*(tcel + 273.15)/300.15}
rptat_b   ptat_b   vptat_b 1k

vclk_b    clk_sb   0       PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk_b    clk_sb   clk_b   1k
vrstn_b   rstn_sb  0       PWL(0 0 5u 0 5.005u {vdd})
rrstn_b   rstn_sb  rstn_b  1k
vset_b    set_b    0       {vdd}
vprobe    probe    0       {dprobe}
rprobe    probe    0       1k

* ------------------------------------------------------------------------------
* Part B: calibration logic
* ------------------------------------------------------------------------------
* Vectors are connected MSB first:
*   din  = gain_set3..0 comp rst_n clk
*   dout = cal_err done settle cmp_rst cal ib_code5..0 gain_code3..0
.model to_logic   adc_bridge (in_low={0.4*vdd} in_high={0.6*vdd})
.model to_analog  dac_bridge (out_low=0 out_high={vdd} t_rise=5n t_fall=5n)
.model and_gate   d_and
.model not_gate   d_inverter
.model calibrator d_cosim simulation="../../build/cosim/linexa_cal.so"

ain_b   [set_b 0 set_b 0 comp_b rstn_b clk_b]
+       [dgs3 dgs2 dgs1 dgs0 dcomp drstn dclk_run] to_logic

* The sensor chip stops the clock after done.
andone  ddone ndone not_gate
aclk_b  [dclk_run ndone] dclk and_gate

acal_b  [dgs3 dgs2 dgs1 dgs0 dcomp drstn dclk]
+       [dcal_err ddone dsettle dcmp_rst dcal dib5 dib4 dib3 dib2 dib1 dib0 dgc3 dgc2 dgc1 dgc0]
+       calibrator

aout_b  [dcal_err ddone dsettle dcmp_rst dcal dib5 dib4 dib3 dib2 dib1 dib0 dgc3 dgc2 dgc1 dgc0]
+       [err_sb done_sb settle_sb rst_sb cal_sb ib5_sb ib4_sb ib3_sb ib2_sb ib1_sb ib0_sb
+        gc3_sb gc2_sb gc1_sb gc0_sb]
+       to_analog

.subckt logic_line in out
rline in out 1k
cw    out 0  5f
.ends logic_line

xl_err    err_sb    err_b    logic_line
xl_done   done_sb   done_b   logic_line
xl_settle settle_sb settle_b logic_line
xl_rst    rst_sb    rst_b    logic_line
xl_cal    cal_sb    cal_b    logic_line
xl_ib5    ib5_sb    ib5_b    logic_line
xl_ib4    ib4_sb    ib4_b    logic_line
xl_ib3    ib3_sb    ib3_b    logic_line
xl_ib2    ib2_sb    ib2_b    logic_line
xl_ib1    ib1_sb    ib1_b    logic_line
xl_ib0    ib0_sb    ib0_b    logic_line
xl_gc3    gc3_sb    gc3_b    logic_line
xl_gc2    gc2_sb    gc2_b    logic_line
xl_gc1    gc1_sb    gc1_b    logic_line
xl_gc0    gc0_sb    gc0_b    logic_line

xb vdd_b 0 vptat_b il_b ib_b gc3_b gc2_b gc1_b gc0_b
+  ib5_b ib4_b ib3_b ib2_b ib1_b ib0_b cal_b rst_b comp_b trim_chain

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
save v(sup_a) v(probe) v(comp_a) v(rst_a) v(cal_a) v(xa.i0c) v.xa.vi0#branch v.xa.vil5#branch v.xa.vcs#branch
+    v(comp_b) v(rst_b) v(cal_b) v(done_b) v(err_b) v(settle_b) v(xb.i0c) v(xb.x)
+    v(ib5_b) v(ib4_b) v(ib3_b) v(ib2_b) v(ib1_b) v(ib0_b) v(gc3_b) v(gc2_b) v(gc1_b) v(gc0_b)
+    v.xb.vi0#branch v.xb.vil5#branch v.xb.vcs#branch
tran 10n 85u

let vdd   = v(sup_a)[0]
let half  = vdd/2
let fall  = 0.1*vdd
let rise  = 0.9*vdd
let first = 5.5u
let i0a   = v.xa.vi0#branch
let ila   = v.xa.vil5#branch
let i0b   = v.xb.vi0#branch
let ilb   = v.xb.vil5#branch

* Part A: settled I0 against 6.3 times the 2IL on il5, in the last
* microsecond of auto-zero
meas tran i0_dm1 avg i0a from=23.5u to=24.4u
meas tran i0_d   avg i0a from=39.5u to=40.4u
meas tran i0_dp1 avg i0a from=55.5u to=56.4u
meas tran i0_dp2 avg i0a from=71.5u to=72.4u
meas tran il_a   avg ila from=23.5u to=72.4u
let ref_na   = 6.3*il_a*1e9
let lsb_na   = (i0_d - i0_dp1)*1e9
let res_dm1  = (i0_dm1*1e9 - ref_na)/lsb_na
let res_d    = (i0_d*1e9   - ref_na)/lsb_na
let res_dp1  = (i0_dp1*1e9 - ref_na)/lsb_na
let res_dp2  = (i0_dp2*1e9 - ref_na)/lsb_na

* Part A: decisions 4 us after auto-zero, comp low while I0 exceeds the
* reference. The decision time runs to the last crossing of 10% or 90% of
* vdd before the read.
meas tran comp_dm1 find v(comp_a) at=28.5u
meas tran comp_d   find v(comp_a) at=44.5u
meas tran comp_dp1 find v(comp_a) at=60.5u
meas tran comp_dp2 find v(comp_a) at=76.5u
meas tran t_dm1 when v(comp_a)=fall cross=last from=24.5u to=28.5u
meas tran t_d   when v(comp_a)=fall cross=last from=40.5u to=44.5u
meas tran t_dp1 when v(comp_a)=rise cross=last from=56.5u to=60.5u
meas tran t_dp2 when v(comp_a)=rise cross=last from=72.5u to=76.5u
let decide_dm1_us = (t_dm1 - 24.5u)*1e6
let decide_d_us   = (t_d   - 40.5u)*1e6
let decide_dp1_us = (t_dp1 - 56.5u)*1e6
let decide_dp2_us = (t_dp2 - 72.5u)*1e6

* Part A: effective capacitance of the comparison node from the slopes of
* i0c half a microsecond after auto-zero at dprobe - 1 and dprobe + 2. It
* includes the Miller capacitance of the first inverter and the clamp.
meas tran va1 find v(xa.i0c) at=25u
meas tran vb1 find v(xa.i0c) at=26u
meas tran va4 find v(xa.i0c) at=73u
meas tran vb4 find v(xa.i0c) at=74u
let c_node_eff_ff = (i0_dm1 - i0_dp2)/((vb4 - va4) - (vb1 - va1))*1u*1e15

* Part A: idle comparator before cal rises and after it falls
meas tran idle_pre  avg v.xa.vcs#branch from=3u  to=5u
meas tran idle_post avg v.xa.vcs#branch from=80u to=84u

* Part B: sequence
meas tran t_cal   when v(cal_b)=half rise=1 td=5u
meas tran t_az    when v(rst_b)=half fall=1 td=5u
meas tran t_done  when v(done_b)=half rise=1
meas tran t_ib4   when v(ib4_b)=half rise=1 td=5u
meas tran t_ib3   when v(ib3_b)=half rise=1 td=5u
meas tran t_ib2   when v(ib2_b)=half rise=1 td=5u
meas tran t_ib1   when v(ib1_b)=half rise=1 td=5u
meas tran t_ib0   when v(ib0_b)=half rise=1 td=5u
meas tran ib5_reset find v(ib5_b) at=4.9u
meas tran c3 find v(gc3_b) at=30u
meas tran c2 find v(gc2_b) at=30u
meas tran c1 find v(gc1_b) at=30u
meas tran c0 find v(gc0_b) at=30u
let cal_edge  = floor((t_cal  - first)/1u) + 1
let az_edge   = floor((t_az   - first)/1u) + 1
let done_edge = floor((t_done - first)/1u) + 1
let ib4_edge  = floor((t_ib4  - first)/1u) + 1
let ib3_edge  = floor((t_ib3  - first)/1u) + 1
let ib2_edge  = floor((t_ib2  - first)/1u) + 1
let ib1_edge  = floor((t_ib1  - first)/1u) + 1
let ib0_edge  = floor((t_ib0  - first)/1u) + 1

* Part B: result with the clock stopped
meas tran b5 find v(ib5_b) at=66u
meas tran b4 find v(ib4_b) at=66u
meas tran b3 find v(ib3_b) at=66u
meas tran b2 find v(ib2_b) at=66u
meas tran b1 find v(ib1_b) at=66u
meas tran b0 find v(ib0_b) at=66u
meas tran g3 find v(gc3_b) at=66u
meas tran g2 find v(gc2_b) at=66u
meas tran g1 find v(gc1_b) at=66u
meas tran g0 find v(gc0_b) at=66u
meas tran err_end    find v(err_b)    at=66u
meas tran settle_end find v(settle_b) at=66u
let ib_code   = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let gain_cal  = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
let gain_done = 8*(g3 gt half) + 4*(g2 gt half) + 2*(g1 gt half) + (g0 gt half)
let cal_err   = err_end gt half
let probe_match = ib_code = v(probe)[0]

meas tran idle_b avg v.xb.vcs#branch from=64u to=84u
meas tran i0_bit0 avg i0b from=55.5u to=56.4u
meas tran il_b    avg ilb from=55.5u to=56.4u

let bracket      = (comp_d lt half)*(comp_dp1 gt half)*(abs(res_d) lt 0.5)
let i0_dm1_na    = i0_dm1*1e9
let i0_d_na      = i0_d*1e9
let i0_dp1_na    = i0_dp1*1e9
let i0_dp2_na    = i0_dp2*1e9
let i0_loop_na   = i0_bit0*1e9
let ref_loop_na  = 6.3*il_b*1e9
let idle_pre_na  = idle_pre*1e9
let idle_post_na = idle_post*1e9
let idle_na      = idle_b*1e9
let idle_nw      = idle_b*vdd*1e9

echo "ib_code       = $&ib_code"
echo "probe_match   = $&probe_match"
echo "done_edge     = $&done_edge"
echo "cal_err       = $&cal_err"
echo "gain_cal      = $&gain_cal"
echo "gain_done     = $&gain_done"
echo "cal_edge      = $&cal_edge"
echo "az_end_edge   = $&az_edge"
echo "ib5_reset     = $&ib5_reset"
echo "ib4_edge      = $&ib4_edge"
echo "ib3_edge      = $&ib3_edge"
echo "ib2_edge      = $&ib2_edge"
echo "ib1_edge      = $&ib1_edge"
echo "ib0_edge      = $&ib0_edge"
echo "ref_na        = $&ref_na"
echo "i0_dm1_na     = $&i0_dm1_na"
echo "i0_d_na       = $&i0_d_na"
echo "i0_dp1_na     = $&i0_dp1_na"
echo "i0_dp2_na     = $&i0_dp2_na"
echo "lsb_na        = $&lsb_na"
echo "res_dm1_lsb   = $&res_dm1"
echo "res_d_lsb     = $&res_d"
echo "res_dp1_lsb   = $&res_dp1"
echo "res_dp2_lsb   = $&res_dp2"
echo "i0_loop_na    = $&i0_loop_na"
echo "ref_loop_na   = $&ref_loop_na"
echo "bracket       = $&bracket"
echo "comp_dm1      = $&comp_dm1"
echo "comp_d        = $&comp_d"
echo "comp_dp1      = $&comp_dp1"
echo "comp_dp2      = $&comp_dp2"
echo "decide_dm1_us = $&decide_dm1_us"
echo "decide_d_us   = $&decide_d_us"
echo "decide_dp1_us = $&decide_dp1_us"
echo "decide_dp2_us = $&decide_dp2_us"
echo "c_node_eff_ff = $&c_node_eff_ff"
echo "idle_pre_na   = $&idle_pre_na"
echo "idle_post_na  = $&idle_post_na"
echo "idle_na       = $&idle_na"
echo "idle_nw       = $&idle_nw"
.endc

.end
