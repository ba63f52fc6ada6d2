LINEXA gain stage alone: gain at I0 = 12.6 IL
* ==============================================================================
* stage.spice -- gain stage on its own, at the trimmed tail current
* ==============================================================================
* The bench stands in for the blocks around the stage. Each bias current is
* a sink with 1 GOhm across it, the input amplifier's outputs come through
* 1 Mohm a side, settle is held low through 1 kOhm, and each output carries
* the channel's 2 pF.

.param il = 20n
.param i0 = {12.6 * il}

* ------------------------------------------------------------------------------
* Supply and bias currents
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1
itail  tail  0 {i0}
rtail  tail  0 1g
iatail atail 0 {i0 / 8}
ratail atail 0 1g
idtail dtail 0 {2 * il}
rdtail dtail 0 1g
ibias  ibias 0 {il}
ribias ibias 0 1g

* ------------------------------------------------------------------------------
* Input drive, logic and loads
* ------------------------------------------------------------------------------
vsp sp 0 dc 0.85 ac 0.5
vsn sn 0 dc 0.85 ac 0.5 180
rinp sp inp 1meg
rinn sn inn 1meg
vset d_settle 0 0
rset d_settle settle 1k
cloadp outp 0 2p
cloadn outn 0 2p

xdut vdd 0 inp inn outp outn tail atail dtail ibias settle gain_stage

* ------------------------------------------------------------------------------
* Gain and operating point
* ------------------------------------------------------------------------------
* The ratio I0/(2 IL) is 16.0 dB, so gain_error_db is what the stage itself
* adds to the gain that the trim sets.
.control
set noaskquit
op
let out_cm = (v(outp) + v(outn))/2
let offset_mv = 1000*(v(outp) - v(outn))
echo "out_cm = $&out_cm"
echo "offset_mv = $&offset_mv"
ac lin 1 100 100
let gain = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
let gain_error = gain - 20*log10(12.6/2)
echo "gain_db = $&gain"
echo "gain_error_db = $&gain_error"
.endc

.end
