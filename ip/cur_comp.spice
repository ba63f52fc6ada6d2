* ==============================================================================
* cur_comp.spice -- current comparator, written by tools/gen_cur_comp.py
* ==============================================================================
* comp is low when I0 exceeds the reference and high when it falls short.

.subckt cur_comp vdd vss i0c il5 cal cmp_rst comp

* ------------------------------------------------------------------------------
* Control gates
* ------------------------------------------------------------------------------
* The auto-zero switch closes only when cal and cmp_rst are both high.
XGP1 azb    cal     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGP2 azb    cmp_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN1 azb    cal     nand_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGN2 nand_n cmp_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGP3 az     azb     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN3 az     azb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------
* The bias block sinks 2IL from il5, 4 nA a unit. The unit (0.7 x 20 um) is
* long for matching, so it runs in moderate inversion with VSG near 0.95 V
* (tt). Ten diode units against 63 copies give 12.6 times 2IL/10. Both sides
* are cascoded from vcp at the same current density, so every unit sits at
* the same VSD (0.16 to 0.19 V from ss at 0 C to ff at 70 C) and the copies'
* drains hardly move with i0c during a comparison.
*
* Grid (D diode, C copy, O offset feed, B cascode bias, X dummy):
*   a  X X X X X X X X X X X X X X X X X
*   b  X C C C C C C C O C C C C C C C X
*   c  X C C C C C D C D C D C C C C C X
*   d  X C C C D C C D C D C C D C C C X
*   e  X C C C C C D C D C D C C C C C X
*   f  X C C C C C C C B C C C C C C C X
*   g  X X X X X X X X X X X X X X X X X

XUa00 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa01 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa02 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa03 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa04 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa05 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa06 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa07 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa08 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa09 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa10 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa11 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa12 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa13 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa14 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa15 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUa16 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb00 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb01 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb02 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb03 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb04 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb05 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb06 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb07 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb08 ofs  vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ offset feed, 4 nA
XUb09 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb10 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb11 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb12 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb13 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb14 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb15 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUb16 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc00 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc01 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc02 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc03 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc04 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc05 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc06 ad   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc07 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc08 ad   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc09 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc10 ad   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc11 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc12 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc13 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc14 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc15 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUc16 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd00 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd01 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd02 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd03 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd04 ad   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd05 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd06 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd07 ad   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd08 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd09 ad   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd10 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd11 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd12 ad   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd13 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd14 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd15 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUd16 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe00 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe01 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe02 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe03 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe04 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe05 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe06 ad   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe07 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe08 ad   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe09 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe10 ad   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe11 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe12 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe13 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe14 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe15 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUe16 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf00 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf01 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf02 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf03 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf04 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf05 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf06 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf07 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf08 vcp  vcp  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ cascode bias diode, 4 nA
XUf09 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf10 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf11 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf12 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf13 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf14 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf15 ac   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUf16 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg00 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg01 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg02 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg03 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg04 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg05 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg06 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg07 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg08 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg09 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg10 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg11 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg12 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg13 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg14 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg15 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XUg16 vdd  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
* Units of 8 x 0.5 um, 20 nA a unit on the diode side and 19.4 nA on the
* copy side. Their mismatch moves only the units' VSD, by 2 mV one sigma on
* the diode side, which changes a unit's current by less than 0.1 %.
XCD00 il5  vcp  ad   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ diode side, 40 nA
XCD01 il5  vcp  ad   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC00 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy side, 252 nA
XCC01 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC02 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC03 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC04 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC05 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC06 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC07 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC08 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC09 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC10 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC11 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC12 i0c  vcp  ac   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Gate line
* ------------------------------------------------------------------------------
* When cal rises the copies leave VSD = 0, and the charge their gates give up
* pulls vg down. With a plain diode on the 4 pF gate line (tt) that was 49 mV,
* and 6 mV, about 10 % of the reference, was left when the MSB's auto-zero
* ended. So while cal is high, XDS opens the diode connection and the
* follower XF drives vg from il5, with il5 and XCS as the loop's dominant
* pole. vg then settles within 5 us of cal rising (tt, ss at 0 C and ff at
* 70 C). While cal is low, XDS holds the plain diode connection and XF and
* its bias are off, so the idle mirror draws only 2IL.
XGP4  calb  cal     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN4  calb  cal     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDS   il5   calb    vg  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode connection, pA off leakage onto il5
XF    vdd   il5     vg  vg  sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9   as=2.9   pd=20.6 ps=20.6  $ own p-well, VGS 0.53 V at 1.6 uA
XFB1  vg    cal     fb1 vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1.6 uA while cal is high (tt)
XFB2  fb1   cal     vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
XCS   il5   vss     sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 0.65 pF, damps the loop at ss and 0 C

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Unit B, diode-connected at 4 nA, sits one unit VSG below vdd. The cascodes
* are wider and shorter, so their VSG is smaller by the VSD left to every
* mirror unit. The sinks copy the offset branch's NMOS diode.
XNB0 vcp  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 nA, copies of the offset diode
XNB1 vcp  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 vcp  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 vcp  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB4 vcp  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB5 vcp  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB6 vcp  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB7 vcp  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Reference offset
* ------------------------------------------------------------------------------
* The search keeps a bit while I0 exceeds the reference, so the trimmed I0
* lands up to a DAC step above it. With a sink of 2 nA (0.8 %), ten samples
* of the trim bench on the drawn core read 56.21 dB on average at tt, since
* the gain stage gains more than I0/(2IL). The reference is therefore set
* 3.2 % below 12.6 times 2IL/10: unit O feeds an 8:16 NMOS mirror that
* sinks 8.0 nA from i0c.
XND0 ofs  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak inversion, 0.5 nA a unit
XND1 ofs  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 ofs  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3 ofs  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4 ofs  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND5 ofs  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND6 ofs  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND7 ofs  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS0 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 16/8 of 4 nA
XNS1 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS3 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS4 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS5 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS6 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS7 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS8 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS9 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS10 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS11 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS12 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS13 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS14 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS15 i0c  ofs  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Comparison node
* ------------------------------------------------------------------------------
* With cal low, i0c is held at vdd, so the copy carries no current and neither
* inverter sits at its trip point.
XPU   i0c   cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long to keep its leakage off i0c
* The auto-zero switch is a lone NMOS, since a PMOS would be off at the trip
* point. The dummy, of half its width and driven by azb, takes back the
* channel charge that the switch leaves on i0c when it opens.
XAZN  i0c   az  n1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAZD  i0c   azb i0c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The clamp stops i0c about a threshold above the trip point, so the copy
* cascodes stay saturated. It is off at the trip point, and its foot opens
* with cal low, when i0c sits at vdd and n1 at vss.
XCL   clamp n1  i0c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XCLF  clamp cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------
* Trip point about 0.69 V at 0.7 uA, gain about 140 (tt, 27 C).
XI1P  n1    i0c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, for gain and low trip current
XI1N  n1    i0c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P  comp  n1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same trip point as the first inverter
XI2N  comp  n1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vg   vg   vss 40f  $ gate straps of the 7 x 17 array, about 400 um
cw_il5  il5  vss 20f  $ diode cascodes, follower gate and the bias block, about 200 um
cw_ac   ac   vss 30f  $ copy drains to their cascodes, about 300 um
cw_ad   ad   vss 10f  $ diode drains, about 100 um
cw_vcp  vcp  vss 10f  $ cascode gates, about 100 um
cw_i0c  i0c  vss 10f  $ cascode drains and the spine, about 100 um
cw_n1   n1   vss 2f   $ about 20 um
cw_comp comp vss 10f  $ to the calibration logic, about 100 um

.ends cur_comp
