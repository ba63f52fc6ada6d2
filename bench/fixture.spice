* ==============================================================================
* fixture.spice -- channel under test with the bench's sources
* ==============================================================================
* Every deck drives: supply (the corner's vdd, then 1 ohm), sp and sn (the
* electrodes, then 10 kOhm each), and the logic lines d_* (then 1 kOhm each,
* about a standard cell's output resistance). Decks include the blocks first,
* command benches the netlist under test.

* ------------------------------------------------------------------------------
* Supply, currents and PTAT voltage
* ------------------------------------------------------------------------------
rsupply supply vdd 1
iil  vdd il 20n
ril  vdd il 1g
iib  vdd ib 20n
rib  vdd ib 1g
bptat ptat 0 v = 0.25*(temper+273.15)/300.15
rptat ptat vptat 1k

* ------------------------------------------------------------------------------
* Electrodes and loads
* ------------------------------------------------------------------------------
rinp sp inp 10k
rinn sn inn 10k
cloadp outp 0 2p
cloadn outn 0 2p

* ------------------------------------------------------------------------------
* Logic lines
* ------------------------------------------------------------------------------
rg3 d_g3 g3 1k
rg2 d_g2 g2 1k
rg1 d_g1 g1 1k
rg0 d_g0 g0 1k
rb5 d_b5 b5 1k
rb4 d_b4 b4 1k
rb3 d_b3 b3 1k
rb2 d_b2 b2 1k
rb1 d_b1 b1 1k
rb0 d_b0 b0 1k
rcal d_cal cal 1k
rrst d_rst cmp_rst 1k
rset d_settle settle 1k

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
xdut vdd 0 inp inn outp outn il ib vptat g3 g2 g1 g0 b5 b4 b3 b2 b1 b0 cal cmp_rst settle comp linexa
