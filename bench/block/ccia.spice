ccia block testbench
* ==============================================================================
* ccia.spice -- input amplifier gain, loops, noise and PSRR
* ==============================================================================
* Run from bench/block: ngspice -b ccia.spice

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/ota_fc.spice
.include ../../ip/ccia.spice

.param vsup=1.8
.temp 27
.options gmin=1e-15 reltol=1e-4 num_threads=1 sparse

* ------------------------------------------------------------------------------
* Amplifier under test
* ------------------------------------------------------------------------------
vsup  sup   0     dc {vsup} ac 0
rsup  sup   vdd   1
iib   ibias 0     100n
rib   ibias 0     1G
vset  settle 0    0

vinp  sinp  0     dc 0.9 ac 0.5
vinn  sinn  0     dc 0.9 ac -0.5
rinp  sinp  inp   10k
rinn  sinn  inn   10k

xc vdd 0 inp inn outp outn ibias settle ccia

* Gain-stage input devices with their wire
vgs   gsrc  0     0.35
vgd   gdrn  0     1.2
XLP   gdrn  outp  gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
XLN   gdrn  outn  gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
cwp   outp  0     30f
cwn   outn  0     30f

* ------------------------------------------------------------------------------
* Amplifier loop, broken at the OTA outputs
* ------------------------------------------------------------------------------
vsupl supl  0     {vsup}
rsupl supl  vddl  1
iibl  ibl   0     100n
ribl  ibl   0     1G
vsetl setl  0     0
vilp  silp  0     0.9
viln  siln  0     0.9
rilp  silp  ilp   10k
riln  siln  iln   10k

xol   vddl 0 glp gln xlp xln ibl ota_fc
xnl   vddl 0 ilp iln glp gln ylp yln setl ccia_net
vtlp  ylp   xlp   dc 0 ac 1
vtln  yln   xln   dc 0 ac -1
itlp  0     xlp   dc 0 ac 0
itln  0     xln   dc 0 ac 0
XLLP  gdrn  ylp   gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
XLLN  gdrn  yln   gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
cwlp  ylp   0     30f
cwln  yln   0     30f

* ------------------------------------------------------------------------------
* CMFB loop, broken at the sense gates
* ------------------------------------------------------------------------------
vsupc supc  0     {vsup}
rsupc supc  vddc  1
iibc  ibc   0     100n
ribc  ibc   0     1G
vsetc setc  0     0
vicp  sicp  0     0.9
vicn  sicn  0     0.9
ricp  sicp  icp   10k
ricn  sicn  icn   10k

xoc   vddc 0 gcp gcn ocp ocn ibc ycp ycn ota_fc_core
xnc   vddc 0 icp icn gcp gcn ocp ocn setc ccia_net
vtcp  ycp   ocp   dc 0 ac 1
vtcn  ycn   ocn   dc 0 ac 1
itcp  0     ocp   dc 0 ac 0
itcn  0     ocn   dc 0 ac 0
XLCP  gdrn  ocp   gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
XLCN  gdrn  ocn   gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
cwcp  ocp   0     30f
cwcn  ocn   0     30f

* ------------------------------------------------------------------------------
* Open-loop OTA for A0
* ------------------------------------------------------------------------------
* The inductors close the loop at DC only, so the AC gain is open loop.
vsupa supa  0     {vsup}
rsupa supa  vdda  1
iiba  iba   0     100n
riba  iba   0     1G
xoa   vdda 0 gap gan oap oan iba ota_fc
lfap  oap   gan   1e9
lfan  oan   gap   1e9
cdap  gap   sap   1
cdan  gan   san   1
vdap  sap   0     dc 0 ac 0.5
vdan  san   0     dc 0 ac -0.5
XLAP  gdrn  oap   gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
XLAN  gdrn  oan   gsrc 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6
cwap  oap   0     30f
cwan  oan   0     30f

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let out_cm    = (v(outp) + v(outn)) / 2
let in_dc     = (v(xc.gp) + v(xc.gn)) / 2
let dc_error  = in_dc - out_cm
let power     = -i(vsup) * 1.8
echo "out_cm = $&out_cm"
echo "ota_in_dc = $&in_dc"
echo "dc_error = $&dc_error"
echo "power = $&power"

* ------------------------------------------------------------------------------
* Gain and band edges
* ------------------------------------------------------------------------------
ac dec 20 1m 100Meg
let gain = db(v(outp) - v(outn))
meas ac gain_100 find gain at=100
let edge = gain - gain_100 + 3
meas ac band_low  when edge=0 rise=1
meas ac band_high when edge=0 fall=1
let ideal = 40
let a0v = db(v(oap) - v(oan))
meas ac ota_a0 find a0v at=1m
echo "gain_100 = $&gain_100"
echo "band_low = $&band_low"
echo "band_high = $&band_high"
echo "ota_a0 = $&ota_a0"

* ------------------------------------------------------------------------------
* Amplifier loop, normal mode then settle mode
* ------------------------------------------------------------------------------
let mode = 0
while mode < 2
  if mode = 1
    alter vsetl dc = 1.8
  end
  alter @vtlp[acmag] = 1
  alter @vtln[acmag] = 1
  alter @itlp[acmag] = 0
  alter @itln[acmag] = 0
  ac dec 20 10 1G
  let tv = -v(xlp) / v(ylp)
  alter @vtlp[acmag] = 0
  alter @vtln[acmag] = 0
  alter @itlp[acmag] = 1
  alter @itln[acmag] = 1
  ac dec 20 10 1G
  let ifwd = -i(vtlp)
  let ti = (1 - ifwd) / ifwd
  let tl = ({ac2.tv} * ti - 1) / ({ac2.tv} + ti + 2)
  let tmag = db(tl)
  let tph = 180 + 180 / pi * cph(tl)
  meas ac ft when tmag=0 fall=1
  meas ac pm find tph when tmag=0 fall=1
  if mode = 0
    echo "pm_normal = $&pm"
    echo "ft_normal = $&ft"
  else
    echo "pm_settle = $&pm"
    echo "ft_settle = $&ft"
  end
  let mode = mode + 1
end
.endc
.end
