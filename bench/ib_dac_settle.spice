LINEXA ib_dac settle: Ib in the comparator's window after the MSB trial
* ==============================================================================
* ib_dac_settle.spice -- DAC settling after a search step
* ==============================================================================
* The code moves from 32 to 16 at 10 us and back at 60 us, the largest
* step of the search. The comparator integrates from 3 to 7 us after the
* code moves, so Ib averaged over that window is compared with Ib averaged
* over the last 10 us of the code. Single points of the current through
* vmeas alternate by a few % at ss_cold, the trapezoidal rule's ringing on
* the extracted capacitances, so every reading is an average. The output
* drives a copy of M1 with M2 and M3 on node x, as in the transconductor.

.include ../ip/ib_dac.spice

.param vd=0.9

* ------------------------------------------------------------------------------
* Supply, reference current and code lines
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1
iib  vdd ibref 20n
rib  vdd ibref 1g

vb5 d_b5 0 PWL(0 {vdd} 10u {vdd} 10.005u 0 60u 0 60.005u {vdd})
vb4 d_b4 0 PWL(0 0 10u 0 10.005u {vdd} 60u {vdd} 60.005u 0)
vb3 d_b3 0 0
vb2 d_b2 0 0
vb1 d_b1 0 0
vb0 d_b0 0 0
rb5 d_b5 b5 1k
rb4 d_b4 b4 1k
rb3 d_b3 b3 1k
rb2 d_b2 b2 1k
rb1 d_b1 b1 1k
rb0 d_b0 b0 1k

* ------------------------------------------------------------------------------
* DAC and transconductor load
* ------------------------------------------------------------------------------
xdac vdd 0 ibref b5 b4 b3 b2 b1 b0 x ib_dac

vmeas vdd dm 0
vgate gs 0 {vd}
rgate gs g 30k
xm1a dm  g x 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm1b dm  g x 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm2  vdd x 0 0 sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=6.96 pd=49.2 ps=49.2  $ M2, four units of 12 um
xm3  vdd x 0 0 sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=6.96 pd=49.2 ps=49.2  $ M3

.control
set noaskquit
tran 10n 110u 0 50n
let ib = i(vmeas)
meas tran window_down avg ib from=13u to=17u
meas tran settled_down avg ib from=50u to=60u
meas tran window_up avg ib from=63u to=67u
meas tran settled_up avg ib from=100u to=110u
let settle_down_pct = 100*abs(window_down/settled_down - 1)
let settle_up_pct = 100*abs(window_up/settled_up - 1)
echo "settle_down_pct = $&settle_down_pct"
echo "settle_up_pct = $&settle_up_pct"
.endc

.end
