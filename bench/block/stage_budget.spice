LINEXA gain stage mismatch budget: gain against I0 / 2IL at the trimmed point
* ==============================================================================
* stage_budget.spice -- gm ratio of the gain stage with mismatch
* ==============================================================================
* Run from bench/block: ngspice -b stage_budget.spice
* Eight copies of the gain stage each draw their own mismatch at a fixed seed.
* Each gets its tail from a copy of M3 on an ideal 12.6 IL and its diode tail
* and bias from its own bias block, and the gain at 100 Hz is divided by the
* ratio of the tail to the diode tail that ammeters read. The inputs sit at
* the input amplifier's output common mode, which ccia_budget prints (0.83 V
* at tt, 0.80 V at ff and 70 C). For another corner, change the .lib section
* (with _mm), vdd, .temp and vcm.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../ip/gain_stage.spice
.include ../../ip/bias.spice

.param vdd = 1.8
.param il  = 20n
.param vcm = 0.83
.temp 27
.options seed=1 gmin=1e-15 reltol=1e-4 num_threads=1 itl1=1000

* ------------------------------------------------------------------------------
* One stage with its currents
* ------------------------------------------------------------------------------
.subckt stage vdd inp inn
xgain vdd 0 inp inn outp outn tail atail dtail igs 0 gain_stage
xbias vdd 0 il iota igs idt iif icmp vcasc bias
iil   vdd il {il}
vdt   dtail idt 0
vi0   tail  t3  0

* M3 and M4 as in the transconductor, on the trimmed I0
ii0   vdd xr {12.6*il}
xm0   xr  xr    0  0 sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=15.7 as=15.7 pd=111 ps=111
xm3   d3  xr    0  0 sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=15.7 as=15.7 pd=111 ps=111
xmc   t3  vcasc d3 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.5 ps=61.5
xm4   atail xr  0  0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* Unused bias outputs end in a PMOS diode each, as in the blocks they feed.
xlo   iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc   icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlf   iif  iif  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadp outp 0 2p
cloadn outn 0 2p
.ends stage

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------
* About 1 Mohm a side stands for the input amplifier's output.
vdd  vdd 0 {vdd}
vinp sp  0 dc {vcm} ac 0.5
vinn sn  0 dc {vcm} ac -0.5

rp1 sp inp1 1meg
rn1 sn inn1 1meg
x1  vdd inp1 inn1 stage
rp2 sp inp2 1meg
rn2 sn inn2 1meg
x2  vdd inp2 inn2 stage
rp3 sp inp3 1meg
rn3 sn inn3 1meg
x3  vdd inp3 inn3 stage
rp4 sp inp4 1meg
rn4 sn inn4 1meg
x4  vdd inp4 inn4 stage
rp5 sp inp5 1meg
rn5 sn inn5 1meg
x5  vdd inp5 inn5 stage
rp6 sp inp6 1meg
rn6 sn inn6 1meg
x6  vdd inp6 inn6 stage
rp7 sp inp7 1meg
rn7 sn inn7 1meg
x7  vdd inp7 inn7 stage
rp8 sp inp8 1meg
rn8 sn inn8 1meg
x8  vdd inp8 inn8 stage

* ------------------------------------------------------------------------------
* Operating-point guesses
* ------------------------------------------------------------------------------
* Mid-corner values that only start the solution. Without them the solver
* falls back to a transient operating point.
.nodeset v(x1.outp)=1 v(x1.outn)=1 v(x1.xgain.lpp)=1 v(x1.xgain.lpn)=1 v(x1.il)=0.5 v(x1.vcasc)=0.8 v(x1.tail)=0.45 v(x1.dtail)=0.6
.nodeset v(x2.outp)=1 v(x2.outn)=1 v(x2.xgain.lpp)=1 v(x2.xgain.lpn)=1 v(x2.il)=0.5 v(x2.vcasc)=0.8 v(x2.tail)=0.45 v(x2.dtail)=0.6
.nodeset v(x3.outp)=1 v(x3.outn)=1 v(x3.xgain.lpp)=1 v(x3.xgain.lpn)=1 v(x3.il)=0.5 v(x3.vcasc)=0.8 v(x3.tail)=0.45 v(x3.dtail)=0.6
.nodeset v(x4.outp)=1 v(x4.outn)=1 v(x4.xgain.lpp)=1 v(x4.xgain.lpn)=1 v(x4.il)=0.5 v(x4.vcasc)=0.8 v(x4.tail)=0.45 v(x4.dtail)=0.6
.nodeset v(x5.outp)=1 v(x5.outn)=1 v(x5.xgain.lpp)=1 v(x5.xgain.lpn)=1 v(x5.il)=0.5 v(x5.vcasc)=0.8 v(x5.tail)=0.45 v(x5.dtail)=0.6
.nodeset v(x6.outp)=1 v(x6.outn)=1 v(x6.xgain.lpp)=1 v(x6.xgain.lpn)=1 v(x6.il)=0.5 v(x6.vcasc)=0.8 v(x6.tail)=0.45 v(x6.dtail)=0.6
.nodeset v(x7.outp)=1 v(x7.outn)=1 v(x7.xgain.lpp)=1 v(x7.xgain.lpn)=1 v(x7.il)=0.5 v(x7.vcasc)=0.8 v(x7.tail)=0.45 v(x7.dtail)=0.6
.nodeset v(x8.outp)=1 v(x8.outn)=1 v(x8.xgain.lpp)=1 v(x8.xgain.lpn)=1 v(x8.il)=0.5 v(x8.vcasc)=0.8 v(x8.tail)=0.45 v(x8.dtail)=0.6

.control
op
let copies = 8
let ratio  = vector(copies)
let k = 0
while k lt copies
  let kk = k + 1
  set ks = $&kk
  let ratio[k] = v.x{$ks}.vi0#branch/v.x{$ks}.vdt#branch
  let k = k + 1
end
set opplot = $curplot

ac lin 1 100 100
let copies = 8
let gain = vector(copies)
let k = 0
while k lt copies
  let kk = k + 1
  set ks = $&kk
  let gain[k] = mag(v(x{$ks}.outp) - v(x{$ks}.outn))
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Gain against the current ratio
* ------------------------------------------------------------------------------
let error      = gain/{$opplot}.ratio
let m_error    = mean(error)
let s_error    = 100*sqrt(mean((error - m_error)^2))/m_error
let db_error   = 20*log10(1 + s_error/100)
let mean_db    = 20*log10(m_error)
let ratio_mean = mean({$opplot}.ratio)
echo "stage_sigma_pct      = $&s_error"
echo "stage_sigma_db       = $&db_error"
echo "stage_mean_db        = $&mean_db"
echo "ratio_mean           = $&ratio_mean"
.endc

.end
