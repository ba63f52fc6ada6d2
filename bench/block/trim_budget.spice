LINEXA trim chain mismatch budget: comparator threshold and IL copies
* ==============================================================================
* trim_budget.spice -- comparator threshold and IL copies with mismatch
* ==============================================================================
* Run from bench/block: ngspice -b trim_budget.spice
* Ten copies of the bias block and the comparator each draw their own
* mismatch at a fixed seed. The budget pools the runs at seeds 1 to 4 (seed=
* on the .options line), since the deck's parse time grows faster than its
* copies. For another corner, change the .lib section (with _mm), vdd and
* .temp.
*
* The comparator is held in auto-zero with an ideal sink of the nominal
* threshold on i0c, so i0c sits at the inverter's own trip point. The current
* that the auto-zero switch passes is the threshold's distance from that
* sink, so the I0 that the search converges to is the sink plus that current.
* The trimmed gain follows that threshold over the 2IL that idt sinks from
* the gain stage's diode tail, held here at its 0.6 V.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../ip/cur_comp.spice
.include ../../ip/bias.spice

.param vdd     = 1.8
.param vdtail  = 0.6
.param ilbench = 20n
.temp 27
.options seed=1 gmin=1e-15 reltol=1e-4 num_threads=1 itl1=1000

* ------------------------------------------------------------------------------
* One trim chain
* ------------------------------------------------------------------------------
* Unused bias outputs end in a PMOS diode each, as in the blocks they feed.
.subckt chain vdd
xbias vdd 0 il iota igs idt iif icmp vcasc bias
xcomp vdd 0 i0c il5 ctl ctl comp cur_comp
vcmp  il5 icmp 0
vdt   idt 0   {vdtail}
iil   vdd il  {ilbench}
ii0   i0c 0   {12.6*ilbench*(1 - 0.008)}
vctl  ctl 0   {vdd}
xlo   iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlg   igs  igs  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlf   iif  iif  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends chain

vdd vdd 0 {vdd}

x1  vdd chain
x2  vdd chain
x3  vdd chain
x4  vdd chain
x5  vdd chain
x6  vdd chain
x7  vdd chain
x8  vdd chain
x9  vdd chain
x10 vdd chain

.control
op

* ------------------------------------------------------------------------------
* Currents of each copy
* ------------------------------------------------------------------------------
let copies = 10
let sink   = 12.6*20n*(1 - 0.008)
let icmp   = vector(copies)
let idt    = vector(copies)
let ioffs  = vector(copies)
let ith    = vector(copies)
let vtrip  = vector(copies)
* The switch's id is reported in the direction it conducts, so its sign is
* taken from the voltage across it.
let k = 0
while k lt copies
  let kk = k + 1
  set ks = $&kk
  set dev = m.x{$ks}.xcomp
  let icmp[k]  = v.x{$ks}.vcmp#branch
  let idt[k]   = -v.x{$ks}.vdt#branch
  let swap     = 2*(v(x{$ks}.i0c) gt v(x{$ks}.xcomp.n1)) - 1
  let ith[k]   = sink + swap*abs(@{$dev}.xazn.msky130_fd_pr__nfet_01v8[id])
  let ioffs[k] = @{$dev}.xns0.msky130_fd_pr__nfet_01v8[id] + @{$dev}.xns1.msky130_fd_pr__nfet_01v8[id]
  let ioffs[k] = ioffs[k] + @{$dev}.xns2.msky130_fd_pr__nfet_01v8[id] + @{$dev}.xns3.msky130_fd_pr__nfet_01v8[id]
  let vtrip[k] = v(x{$ks}.i0c)
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Ratios, each against its nominal
* ------------------------------------------------------------------------------
* mirror: the copies' output over 6.3 times the 2IL they copy
* offset: the offset sink as a share of the threshold
* il_copies: the comparator's 2IL over the diode tail's 2IL
* threshold: the trimmed gain's share of the trim chain, ith / (6.3 idt)
let mirror    = (ith + ioffs)/(6.3*icmp)
let offset    = ioffs/ith
let il_copies = icmp/idt
let threshold = ith/(6.3*idt)

let m_mirror    = mean(mirror)
let m_offset    = mean(offset)
let m_il        = mean(il_copies)
let m_threshold = mean(threshold)
let m_vtrip     = mean(vtrip)
let s_mirror    = 100*sqrt(mean((mirror - m_mirror)^2))/m_mirror
let s_offset    = 100*sqrt(mean((offset - m_offset)^2))
let s_il        = 100*sqrt(mean((il_copies - m_il)^2))/m_il
let s_threshold = 100*sqrt(mean((threshold - m_threshold)^2))/m_threshold
let s_vtrip_mv  = 1000*sqrt(mean((vtrip - m_vtrip)^2))
let db_mirror    = 20*log10(1 + s_mirror/100)
let db_offset    = 20*log10(1 + s_offset/100)
let db_il        = 20*log10(1 + s_il/100)
let db_threshold = 20*log10(1 + s_threshold/100)
let lo_threshold = 20*log10(minimum(threshold)/m_threshold)
let hi_threshold = 20*log10(maximum(threshold)/m_threshold)
let mean_threshold_pct = 100*(m_threshold - 1)
let mean_mirror_pct    = 100*(m_mirror - 1)
let mean_il_pct        = 100*(m_il - 1)
let mean_offset_pct    = 100*m_offset
let mean_icmp_na       = 1e9*mean(icmp)
let mean_idt_na        = 1e9*mean(idt)

echo "mirror_sigma_pct     = $&s_mirror"
echo "mirror_sigma_db      = $&db_mirror"
echo "offset_sigma_pct     = $&s_offset"
echo "offset_sigma_db      = $&db_offset"
echo "il_copies_sigma_pct  = $&s_il"
echo "il_copies_sigma_db   = $&db_il"
echo "threshold_sigma_pct  = $&s_threshold"
echo "threshold_sigma_db   = $&db_threshold"
echo "threshold_low_db     = $&lo_threshold"
echo "threshold_high_db    = $&hi_threshold"
echo "threshold_mean_pct   = $&mean_threshold_pct"
echo "mirror_mean_pct      = $&mean_mirror_pct"
echo "il_copies_mean_pct   = $&mean_il_pct"
echo "offset_mean_pct      = $&mean_offset_pct"
echo "trip_sigma_mv        = $&s_vtrip_mv"
echo "trip_mean_v          = $&m_vtrip"
echo "icmp_mean_na         = $&mean_icmp_na"
echo "idt_mean_na          = $&mean_idt_na"
.endc

.end
