LINEXA ib_dac: output current and DNL at every DAC code
* ==============================================================================
* ib_dac.spice -- DAC alone, 64 codes into a follower at node x
* ==============================================================================
* The output drives the source of a copy of M1 whose gate sits at VD for
* code 8, so node x sits where the transconductor holds it. The code lines
* come from logic levels through 1 kOhm each.

.include ../ip/ib_dac.spice

.param ib_code=32 vd=0.9

* ------------------------------------------------------------------------------
* Supply, reference current and code lines
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1
iib  vdd ibref 20n
rib  vdd ibref 1g

vb5 d_b5 0 {vdd*(floor(ib_code/32)-2*floor(ib_code/64))}
vb4 d_b4 0 {vdd*(floor(ib_code/16)-2*floor(ib_code/32))}
vb3 d_b3 0 {vdd*(floor(ib_code/8)-2*floor(ib_code/16))}
vb2 d_b2 0 {vdd*(floor(ib_code/4)-2*floor(ib_code/8))}
vb1 d_b1 0 {vdd*(floor(ib_code/2)-2*floor(ib_code/4))}
vb0 d_b0 0 {vdd*(ib_code-2*floor(ib_code/2))}
rb5 d_b5 b5 1k
rb4 d_b4 b4 1k
rb3 d_b3 b3 1k
rb2 d_b2 b2 1k
rb1 d_b1 b1 1k
rb0 d_b0 b0 1k

* ------------------------------------------------------------------------------
* DAC and follower load
* ------------------------------------------------------------------------------
xdac vdd 0 ibref b5 b4 b3 b2 b1 b0 x ib_dac

vmeas vdd dm 0
vgate gs 0 {vd}
rgate gs g 30k
xm1a dm g x 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm1b dm g x 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm1c dm g x 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm1d dm g x 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ------------------------------------------------------------------------------
* Every code
* ------------------------------------------------------------------------------
.control
set noaskquit
let code = 0
while code < 64
  alterparam ib_code = $&code
  reset
  op
  let current = i(vmeas)
  if code = 0
    echo "x_c00_v = $&v(x)"
  end
  if code < 10
    echo "ib_c0$&code = $&current"
  else
    echo "ib_c$&code = $&current"
  end
  destroy all
  let code = code + 1
end
.endc

.end
