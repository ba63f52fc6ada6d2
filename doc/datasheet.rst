.. ==============================================================================
.. datasheet.rst -- LINEXA recording channel datasheet
.. ==============================================================================

LINEXA datasheet
================

1. Description
--------------

LINEXA is a fully differential recording channel for ExG electrodes, built
on SKY130 at 1.8 V (1.7 to 1.9 V, 0 to 70 C). A capacitively coupled input
amplifier gives 40 dB. A weak-inversion gm-ratio stage follows, whose gain
is I0/(2IL). Its tail current I0 comes from a three-NMOS exponential
transconductor driven by the tap voltage of a PTAT resistor string, so the
gain moves in steps of about 2 dB with a 4-bit code and the thermal voltage
cancels from the step. A 6-bit current DAC on the transconductor's bias
trims the level. At power-up the calibration logic holds code 8 and runs a
successive-approximation search on the DAC until a current comparator finds
I0 at 12.6 IL, which sets the channel to 56 dB.

.. code-block:: text

                    Cf || pseudo-R
    inp --|Cin|--+--[ ota_fc ]--+-- ap/an --[ gain_stage ]-- outp/outn
    inn --|Cin|--+   ccia       |            ^ tail I0     ^ CMFB, DC servo
                                             |
    vptat --[ vd_string ]-- vp --[ expo_gm ]-+-- i0c --[ cur_comp ]-- comp
               ^ gain_code       ^ x, If           ^ 12.6 IL
               |           [ ib_dac ] <- ib_code   |                v
               +----------------------------- [ linexa_cal ] <- clk, rst_n, gain_set
    il --[ bias ]-- IL copies, 2IL, OTA bias, cascode references

2. Pins
-------

The channel's pins are listed below. Logic levels are 0 and vdd.

====================  =========  ===========================================================
Pin                   Direction  Function
====================  =========  ===========================================================
vdd, vss              supply     1.7 to 1.9 V
inp, inn              in         Electrode inputs, AC coupled through Cin
outp, outn            out        Differential output, common mode near 1.04 V, 2 pF a side
il, ib                in         20 nA bias currents into the pins
vptat                 in         PTAT reference, 0.25 V at 300.15 K
clk                   in         1 MHz calibration clock, which may stop after done
rst_n                 in         Reset of the calibration logic, active low, asynchronous
gain_set[3:0]         in         Gain code after calibration
done                  out        Calibration finished
cal_err               out        Calibration ended at a rail of the DAC
====================  =========  ===========================================================

The outputs must carry 2 pF each, because a lighter load leaves the gain
stage's common-mode loop below the 45 deg of pm_cmfb.

3. Operation
------------

3.1 Power-up and reset
   rst_n must stay low for at least 100 us after vdd, il, ib and vptat are
   valid, so that every loop has settled before the search starts (the
   startup row allows 100 us for every loop after a 10 us supply ramp).
   The startup row holds with the electrodes' common mode rising with vdd.
   With the electrodes already at 0.9 V when vdd rises, the settle switches
   must charge the input amplifier's inputs, and at ss_cold its output
   common mode settles later than 100 us. The pseudo-resistors' gate biases
   settle far more slowly than 100 us, and the band of section 8 holds only
   once they have.
   While rst_n is low the logic holds gain code 8 and DAC code 32, keeps
   settle high, which shorts the pseudo-resistors and puts the DC servo in
   its fast mode, and keeps the comparator's steering off. rst_n clears the
   logic at once and is released through a two-flop synchroniser, so every
   register leaves reset on the second clock edge after rst_n rises.

3.2 Calibration
   The sequence after release is given in clock edges below, counted from
   the synchroniser's release.

   ==========  ===============================================================
   Edges       Action
   ==========  ===============================================================
   1 to 8      Warm-up slot: cal rises, comparator in auto-zero
   9 to 56     Six bit slots of 8 edges, MSB first. Each slot ends the
               auto-zero at its 4th edge and samples comp at its 8th. The
               next slot's first edge writes the decision and sets the next
               trial bit. The MSB's trial is the reset code 32.
   57          The last decision is written, done rises, cal and settle
               fall, and cal_err rises if the code is 0 or 63
   ==========  ===============================================================

   done rises at the 59th clock edge after rst_n rises. After done the
   clock may stop. gain_code then follows gain_set through a multiplexer,
   so a new gain_set takes effect with the clock stopped.

3.3 Gain codes
   The gain moves by about 2 dB a code, and the calibration sets code 8 to
   56 dB. The table below gives the gain at 100 Hz at each code at typical
   with the DAC at its reset code 32, before calibration, from the
   transistors and from the model (records run at tt, commit 8677de4,
   doc/records/gain_tt.txt). At typical the calibration then moves the
   whole law up by about 1 dB.

   ====  ==============  =========
   Code  Transistors dB  Model dB
   ====  ==============  =========
   0     39.03           39.06
   1     41.05           41.07
   2     43.06           43.07
   3     45.05           45.07
   4     47.04           47.05
   5     49.02           49.02
   6     50.99           50.98
   7     52.95           52.93
   8     54.89           54.87
   9     56.82           56.80
   10    58.74           58.72
   11    60.64           60.63
   12    62.52           62.52
   13    64.39           64.39
   14    66.24           66.26
   15    68.07           68.10
   ====  ==============  =========


4. Characteristics
------------------

The table below gives every row of the specification at the three sign-off
corners: tt (1.8 V, 27 C), ss_cold (slow, 1.7 V, 0 C, resistors and
capacitors high) and ff_hot (fast, 1.9 V, 70 C, both low). Every figure
comes from one CI run (.ci/run on a clean clone of commit e4ba7d7, make
test). Later runs on commits 387d536, bcdf30a and 2d667ab gave every
figure the same. The
channel's benches simulate expo_gm, ib_dac and gain_stage from
their extracted layouts (capacitance only) and the other blocks as
schematics with estimated wire loads. Rows with
samples ran with fixed-seed mismatch, and a range gives the least and
greatest value over the samples.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 14 14 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
   * - gain_trim, gain at code 8 after calibration, 10 samples
     - 55.5 to 56.5 dB
     - 55.83 to 56.24 dB
     - 55.80 to 56.26 dB
     - 55.84 to 56.28 dB
     - drawn core, gates
   * - cal_cycles, clocks from reset release to done, 10 samples
     - at most 64
     - 59
     - 59
     - 59
     - drawn core, gates
   * - main_tt, main_corners, 20 uVpp 100 Hz tone after power-up and calibration
     - 55.5 to 56.5 dB
     - 55.89 dB
     - 55.84 dB
     - 55.80 dB
     - drawn core, gates
   * - span, code 0 to 15 before calibration, 10 samples
     - 25.5 to 34.5 dB
     - 28.96 to 29.26 dB
     - 28.86 to 29.20 dB
     - 28.81 to 29.07 dB
     - drawn core
   * - step_min and step_max, every step, 10 samples
     - 1 to 3 dB
     - 1.79 to 2.09 dB
     - 1.73 to 2.10 dB
     - 1.74 to 2.08 dB
     - drawn core
   * - expo_fit, I0 from 30 nA to 3 uA against a fitted exponential
     - at most 10 %
     - 4.00 %
     - 4.67 %
     - 3.90 %
     - drawn core
   * - expo_fit on expo_gm alone
     - at most 10 %
     - 4.18 %
     - 4.66 %
     - 4.44 %
     - extracted block
   * - noise, 1 Hz to 1 kHz at code 15, estimated from .noise
     - at most 6 uVrms (stretch 4)
     - 2.99 uVrms
     - 3.18 uVrms at 70 C
     -
     - drawn core
   * - psrr at 1 kHz, least of 10 samples
     - at least 50 dB
     - 89.4 dB
     - 66.9 dB
     - 95.2 dB
     - drawn core
   * - power at code 15, calibration idle
     - at most 30 uW
     - 14.65 uW
     -
     -
     - drawn core
   * - supply_square (stretch), 20 mV 1 MHz square on vdd, 4 samples
     - at most 20 uV
     - 0.008 uV
     -
     -
     - drawn core
   * - model_gain, model against transistors, worst of 16 codes
     - at most 0.5 dB
     - 0.029 dB
     - 0.048 dB
     - 0.094 dB
     - model, drawn core
   * - pm_ccia, pm_cmfb, pm_servo, phase margins
     - 60, 45, 45 deg
     - 85.3, 62.3, 80.7 deg
     - 75.0, 64.5, 93.7 deg
     - 89.6, 61.0, 80.7 deg
     - drawn core
   * - startup, every loop after a 10 us supply ramp, electrodes rising
       with vdd
     - at most 100 us
     - 67.8 us
     - 75.4 us
     - 62.3 us
     - drawn core
   * - stage_gain on gain_stage alone, I0 = 12.6 IL
     - 15.85 to 16.19 dB
     - 16.12 dB
     - 16.14 dB
     - 16.07 dB
     - extracted block
   * - dnl of ib_dac, 4 samples
     - at most 0.5 LSB
     - 0.19 LSB
     - 0.21 LSB
     - 0.17 LSB
     - extracted block
   * - dac_settle of ib_dac
     - at most 0.5 %
     - 0.29 %
     - 0.27 %
     - 0.29 %
     - extracted block

"Drawn core" means expo_gm, ib_dac and gain_stage from their extracted
layouts and the other blocks as schematics, which signoff labels "on the
schematic". "Gates" means the synthesised logic through d_cosim. The
project's own rows also hold at every corner: the OTA's input DC level
within 0.069 mV of its output common mode (limit 10 mV), each OTA input's
DC path at most 4.75e12 ohm (1e13), the lower band edge at most 0.66 Hz
(1 Hz), the untrimmed code-8 gain between -2.64 and +0.87 dB of 56 dB
(-3.2 to +1.4 dB), the gain within -0.04 to +0.13 dB of its settled value
over 20 ms after a code step at tt with 4 samples (0.2 dB), and every DAC
bit first set at its own trial clock with cal_err low.

5. Gain before and after calibration
------------------------------------

The trim bench runs the calibration through d_cosim on the transistors of
each mismatch sample, then reads the gain at code 8 by .ac at the found
DAC code and again at the reset code 32 on the same sample. The table
below gives both against 56 dB (CI run of commit e4ba7d7, ten samples a
corner, doc/records/trim.txt), and doc/trim.png shows every sample.

=======  =========================  =========================  ===========
Corner   Before calibration         After calibration          DAC codes
=======  =========================  =========================  ===========
tt       -2.18 to +0.19 dB          -0.17 to +0.24 dB          14 to 34
ss_cold  -1.75 to +0.87 dB          -0.20 to +0.26 dB          17 to 40
ff_hot   -2.69 to -0.59 dB          -0.16 to +0.28 dB          12 to 28
=======  =========================  =========================  ===========

.. image:: trim.png

6. Linearity
------------

The gm-ratio stage is linear only while the diode load's differential
current stays well below its 2IL tail. Above code 0 the input pair's tail
I0 exceeds 2IL, so the diodes run out of current first, and their
logarithmic law makes the gain rise before the output clips. At code 0
I0 is near 2IL, the pair's compression and the diodes' expansion nearly
cancel, and the gain falls first, at ten times the input of code 8. Which
block sets that limit was not traced. The table below gives the input
peak (differential) at which the gain of a 100 Hz tone moves 0.1 dB from
its small-signal value, and the direction of the change. The tone rises in
steps of 2 through the channel with the DAC at its reset code (compression
bench, transistors, on commit 7050879, doc/records/compression.txt).

====  ======================  ======================  ======================  =========
Code  tt                      ss_cold                 ff_hot                  Change
====  ======================  ======================  ======================  =========
0     306 uV                  318 uV                  325 uV                  falls
8     32 uV                   28 uV                   39 uV                   rises
15    7.0 uV                  6.3 uV                  8.4 uV                  rises
====  ======================  ======================  ======================  =========

At code 8 the 0.1 dB level is an output of about 18 mV peak. The channel
suits signals whose output stays within a few tens of millivolts, such as
EEG at the higher codes. Larger signals, such as ECG at code 8, are
distorted well before the output clips, and a user must lower the code or
add a stage. No row of the specification bounds this, and it is listed in
section 13.

7. Noise
--------

The input-referred noise from 1 Hz to 1 kHz at code 15 is estimated from
.noise at tt and at slow 70 C (CI run of commit e4ba7d7). The kit's
models leave the pseudo-resistors silent in .noise, so the noise bench adds their 4kT G
referred through Cin. The table below splits the total by device group,
as the noise bench prints it.

======================================  ==========  =============
Group                                   tt, uVrms   ss 70 C, uVrms
======================================  ==========  =============
OTA input pair                          1.59        1.65
OTA folding sinks                       1.88        1.92
OTA top sources                         1.49        1.53
Pseudo-resistors, 4kT G added           0.44        0.89
Electrode source resistors, 10 kohm     0.58        0.62
Gain stage                              0.32        0.35
Rest                                    0.21        0.21
Total                                   2.99        3.18
======================================  ==========  =============

The OTA's input pair, its folding sinks and its top sources carry most of
the noise. doc/model_noise.png shows the density against frequency from
the records run (transistors and model, commit 8677de4), where the
transistors read 3.00, 3.02 and 3.31 uVrms at tt, ss_cold and ff_hot and
the model 2.96, 3.02 and 3.22 uVrms.

.. image:: model_noise.png

8. Band and supply rejection
----------------------------

The lower -3 dB edge is set by the pseudo-resistors with Cf and the upper
edge by the OTA. The table below gives both at codes 0, 8 and 15 against
the gain at 100 Hz, read by interpolation from the transistor columns of
doc/records/band_*.txt (records run, commit 8677de4, 0.1 Hz to 10 kHz).
The band_edge row, the highest lower edge of the three codes in the CI
run, reads 0.12 Hz at tt, 0.21 Hz at ss_cold and 0.66 Hz at ff_hot.

=======  ====================  ====================  ====================
Corner   Lower edge, Hz        Upper edge, kHz       Gain at 100 Hz, dB
         (codes 0, 8, 15)      (codes 0, 8, 15)      (codes 0, 8, 15)
=======  ====================  ====================  ====================
tt       0.113, 0.114, 0.123   8.55, 8.51, 8.47      39.03, 54.89, 68.07
ss_cold  0.213, 0.213, 0.217   7.87, 7.84, 7.81      39.52, 55.42, 68.53
ff_hot   0.624, 0.623, 0.671   8.79, 8.79, 8.75      38.62, 54.27, 67.42
=======  ====================  ====================  ====================

The input-referred PSRR at 1 kHz is at least 89.4 dB at tt, 66.9 dB at
ss_cold and 95.2 dB at ff_hot over ten mismatch samples a corner (CI run
of commit e4ba7d7). The channel rejects the supply by its symmetry, so the
nominal channel reads near 108 dB at 1 kHz at tt and each sample's
mismatch sets its figure. doc/model_psrr.png shows PSRR against frequency
at code 8, nominal, from the records run.

.. image:: model_psrr.png

9. Power
--------

Power at code 15 with the calibration idle and the clock stopped is
14.65 uW at tt (power row, CI run of commit e4ba7d7). The table below
splits it by the block whose vdd pin carries the current (power_split bench, on commit
c7fa5af, doc/records/power_split.txt). vptat's power is counted with the
string, and the rest is the bench's own IL and Ib sources.

=========================  ========  ========  ========
Block                      tt, uW    ss_cold   ff_hot
=========================  ========  ========  ========
Input amplifier (ccia)     9.07      8.47      9.68
Gain stage with servo      3.07      3.00      3.11
VD string and vptat        0.62      0.47      1.11
Ib DAC                     1.07      0.90      1.32
Transconductor             0.50      0.44      0.58
Comparator, idle           0.11      0.10      0.15
Bias                       0.12      0.11      0.13
IL and Ib from the bench   0.08      0.07      0.08
Total                      14.65     13.57     16.17
=========================  ========  ========  ========

The calibration logic draws 1.96 uW at 1 MHz while it searches and
0.64 nW of leakage once the clock stops. These come from OpenROAD's
report_power on the routed logic of the CI run of commit e4ba7d7, with the
kit's tt Liberty and an input activity of 0.1 (make logic-power,
doc/records/logic_power.txt).

10. Calibration logic
---------------------

rtl/linexa_cal.sv is synthesised by `make synth` (Yosys with read_slang, the
kit's tt Liberty) into 108 sky130_fd_sc_hd cells. The same netlist
runs through d_cosim in the trim and channel benches, in the reset test,
and through the stock OpenROAD flow. Verilator 5.046 updates the kit's
sequential UDPs at once, which collapses the reset synchroniser, so the
d_cosim library runs the netlist on cell models that Yosys writes from the
kit's Liberty functions (design notes 8.1). The reset test runs the kit's
own Verilog cells in Icarus.

The flow (ORFS, sky130hd) times the routed logic at a slow corner
(ss, -40 C, 1.60 V) and a fast one (ff, -40 C, 1.95 V), each with a 5 %
early and late derate on cells and nets, one openroad session a corner on
the flow's one set of parasitics. The table below gives the logic rows
(CI run of commit e4ba7d7).

==================  =======================================  ==============  ==========
Row                 Figure                                   Limit           Value
==================  =======================================  ==============  ==========
logic_failures      failed checks of the logic bench         at most 0       0
logic_checks        checks made                              at least 100    28,363
reset_unknowns      unknown output bits after reset          at most 0       0
route_violations    DRC violations after detailed routing    at most 0       0
derate              derate at both corners                   at least 5 %    5.0 %
setup_slow          worst setup slack, slow                  at least 0      47.78 ns
hold_slow           worst hold slack, slow                   at least 0      0.604 ns
setup_fast          worst setup slack, fast                  at least 0      49.42 ns
hold_fast           worst hold slack, fast                   at least 0      0.112 ns
==================  =======================================  ==============  ==========

The setup slack is set by the 50 ns bound on the asynchronous inputs comp
and rst_n. The worst register-to-register path has 995.5 ns of slack at
1 MHz at the slow corner, and the reset recovery check 997.5 ns.

11. Layout
----------

The transconductor, the Ib DAC and the gain stage are drawn in Magic from
the kit's device generators, common-centroid where a ratio matters. Each
passes DRC, LVS and extraction in its own sign-off configuration (CI run
of commit e4ba7d7), and the channel's benches simulate their extracted
netlists. The table below gives their areas as the extraction reports
them.

============  ===========================================  ============  ===========================
Block         Contents                                     Area          Picture
============  ===========================================  ============  ===========================
expo_gm       Transconductor with its threshold replica    4,860 um2     doc/layout_expo_gm.png
ib_dac        6-bit DAC of one w=4 l=8 unit                14,766 um2    doc/layout_ib_dac.png
gain_stage    Pairs, sources, CMFB and servo               35,852 um2    doc/layout_gain_stage.png
============  ===========================================  ============  ===========================

The input amplifier, the string, the comparator and the bias block are not
drawn. The routed calibration logic takes a die of 3,553 um2 (about
60 x 60 um) in the flow of the same CI run.

.. image:: layout_expo_gm.png
.. image:: layout_ib_dac.png
.. image:: layout_gain_stage.png

12. Model
---------

model/linexa_model.sv is a real-number SystemVerilog model of the channel
with the channel's ports as reals and logic. I0 follows the
transconductor's law with the string's linear taps, the DAC's Ib and a
slope factor that grows slowly with VP. The stage's gain is I0/(2IL) with
an inversion-coefficient correction, and the band is set by the
pseudo-resistors with Cf, a single-pole OTA, the stage's output pole and
the DC servo. Noise, PSRR and the comparator's decision are also modelled.
Its defaults are the tt fit.

The model bench fits the parameters at each corner from block runs of that
corner alone and compares the model's gain with the transistors' .ac at all
16 codes. The table below gives the worst difference (CI run of commit
e4ba7d7).

=======  ==============  ==========  ===================
Corner   Worst error     At code     n (fitted)
=======  ==============  ==========  ===================
tt       0.029 dB        0           1.326
ss_cold  0.048 dB        0           1.322
ff_hot   0.094 dB        6           1.334
=======  ==============  ==========  ===================

.. image:: model_gain.png
.. image:: model_expo.png

13. Unmet rows and limits of the verification
---------------------------------------------

Every row of the specification is met in the CI run of commit e4ba7d7,
and signoff/pending lists nothing, so all four configurations end with
SIGNOFF PASS. The four planted faults are caught: well-tie contacts left
out of expo_gm by LVS, OTA compensation capacitors drawn a tenth of their
size by pm_cmfb (4.18 deg), a string tap wired to its neighbour's node by
model_gain (1.71 dB), and a rejected trial bit that is never cleared by
logic_failures (1,543 failed checks).

The table below lists what the verification leaves out or holds with a
thin margin.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Status
   * - Linearity
     - No row bounds it. The 0.1 dB level is 32 uV peak at code 8 and
       7 uV at code 15 (section 6), which limits the channel to small
       signals at the higher codes.
   * - code_step
     - Met on its own 4 samples at 0.13 dB against 0.2 dB. A run of 8
       other samples at tt (seed 2, before the DAC's units were enlarged)
       read up to 0.33 dB with 2 of 8 outside, so the margin is thin.
   * - Undrawn blocks
     - The input amplifier, the string, the comparator and the bias block
       are simulated as schematics with estimated wire loads, not drawn.
   * - Noise of a clocked circuit
     - ngspice has no periodic noise analysis and its devices are silent
       in transient, so the noise figures are estimates from .noise with
       the logic idle.
   * - Gate models in d_cosim
     - The synthesised netlist runs on cell models written from the kit's
       Liberty functions, because Verilator 5.046 simulates the kit's
       sequential UDPs wrongly. The kit's own cells run in the reset test.
   * - Flow corners and parasitics
     - The kit has no Liberty view at 1.7 V, 1.9 V, 0 C or 70 C, so the
       flow times the logic at ss -40 C 1.60 V and ff -40 C 1.95 V, both
       on the flow's one set of parasitics. The routed logic's LVS is not
       run, because the flow's make lvs fails as installed.
   * - Model above 10 kHz
     - The model's PSRR follows the transistors within 0.86 dB up to
       10 kHz and reads 84 dB against 78.6 dB at 100 kHz (tt).
   * - Crossings of the ranges
     - Run outside CI with make crossings, with every figure met (design
       notes 7). They are not rows.
