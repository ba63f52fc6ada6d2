LINEXA trim DAC step: I0 against the DAC code at gain code 8
* ==============================================================================
* dac_step.spice -- I0 step of every DAC code and the trim residue it leaves
* ==============================================================================
* Run from bench/block: ngspice -b dac_step.spice
* One DC sweep runs the DAC code from 0 to 63 with M3 steered to the
* comparator side, held at the trip point. The search leaves I0 anywhere
* within the step in which the threshold falls, and a step is met in
* proportion to its size, so the residue's sigma is sqrt(mean(s^3)/(12 mean(s)))
* over the steps s where the search ends (codes 8 to 40 in the trim bench).
* For another corner, change the .lib section (with _mm for mismatch), vdd and
* .temp.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/expo_gm.spice
.include ../../ip/ib_dac.spice
.include ../../ip/vd_string.spice
.include ../../ip/bias.spice

.param vdd  = 1.8
.param tcel = 27
.temp {tcel}
.options seed=1 gmin=1e-15 reltol=1e-4 num_threads=1 itl1=1000

* ------------------------------------------------------------------------------
* Code lines
* ------------------------------------------------------------------------------
* The sweep source carries the code as a voltage, and each bit line is its
* binary digit at logic level.
vcode code 0 0
.subckt bit code out weight=1
bline line 0 v = {vdd}*(floor(v(code)/{weight} + 0.01) - 2*floor(v(code)/(2*{weight}) + 0.01))
rline line out 1k
.ends bit
xb5 code b5 bit weight=32
xb4 code b4 bit weight=16
xb3 code b3 bit weight=8
xb2 code b2 bit weight=4
xb1 code b1 bit weight=2
xb0 code b0 bit weight=1

* ------------------------------------------------------------------------------
* Trim chain
* ------------------------------------------------------------------------------
vsup  sup   0     {vdd}
rsup  sup   vdd   1
iil   vdd   il    20n
ril   vdd   il    1g
iib   vdd   ib    20n
rib   vdd   ib    1g
vptat ptat  0     {0.25*(tcel + 273.15)/300.15}
rptat ptat  vptat 1k
vgc3  gc3   0     {vdd}
vgc2  gc2   0     0
vgc1  gc1   0     0
vgc0  gc0   0     0
vcal  cal   0     {vdd}

xbias   vdd 0 il iota igs idt iif icmp vcasc bias
xstring vdd 0 vptat gc3 gc2 gc1 gc0 vp vd_string
xdac    vdd 0 ib b5 b4 b3 b2 b1 b0 x ib_dac
xexpo   vdd 0 vp iif x tail atail i0c cal vcasc expo_gm

* The comparison node at its trip point, the tail and aux tail at theirs
vtrip i0c   0 0.69
vtail tail  0 0.45
vaux  atail 0 0.45

* Unused bias outputs end in a PMOS diode each, as in the blocks they feed.
xlo   iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlg   igs  igs  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt   idt  idt  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc   icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
dc vcode 0 63 1
let i0    = -i(vtrip)
let steps = 100*(i0[0,62]/i0[1,63] - 1)
let found = steps[8,39]
let lsb_mean_pct = mean(found)
let lsb_max_pct  = maximum(found)
let lsb_min_pct  = minimum(found)
let residue_pct  = sqrt(mean(found^3)/(12*mean(found)))
let residue_db   = 20*log10(1 + residue_pct/100)
let span_db      = 20*log10(i0[0]/i0[63])
let i0_32_na     = 1e9*i0[32]
echo "lsb_mean_pct         = $&lsb_mean_pct"
echo "lsb_max_pct          = $&lsb_max_pct"
echo "lsb_min_pct          = $&lsb_min_pct"
echo "residue_sigma_pct    = $&residue_pct"
echo "residue_sigma_db     = $&residue_db"
echo "dac_span_db          = $&span_db"
echo "i0_code32_na         = $&i0_32_na"
.endc

.end
