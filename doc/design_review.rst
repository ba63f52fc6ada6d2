.. ==============================================================================
.. design_review.rst -- review findings and the runs that cover them
.. ==============================================================================

LINEXA design review
====================

1. Findings on the architecture
-------------------------------

The architecture was read for faults in ordinary operation, at the limits
and mode changes, and in its budgets, each worked through a concrete case.
The table below lists each finding, its severity, the fix that the design
carries and the bench or run that covers it. Figures for these runs stand in
the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 1 mV CCIA offset at code 15 steers 44 % of the diode tail, so the
       14 to 15 step reaches 3.6 dB and the span 36.6 dB.
     - serious
     - Sub-hertz differential servo on the PMOS sources through an
       auxiliary pair on a copy of I0, with a fast mode under settle.
     - span (offset_c15_mv, steps), loops (pm_servo), startup
   * - DR-2
     - The trim reads M2 at 0.8 V drain while the gain uses M3 at 0.45 V,
       which loses 0.14 to 0.8 dB.
     - serious
     - M3 itself is steered to the comparator by cascodes of one size and
       gate voltage, and M2 holds the tail meanwhile.
     - trim (gain_trim), channel (main_tt)
   * - DR-3
     - Output conductance, n of pair and diodes, the Cf corner and A0 add
       up to +0.56 dB at ff_hot.
     - serious
     - Cascoded pair and sources, each pair in its own p-well tied to its
       source, Cin of 100 Cf units, A0 of 81 dB or more.
     - trim at three corners, span
   * - DR-4
     - A 100 uVpp tone compresses the stage and adds 0.43 to 0.55 dB.
     - serious
     - A 20 uVpp tone, the gain from a least-squares fit of the
       fundamental over whole periods, reltol of 1e-4.
     - channel, tests of measure/sinefit.py
   * - DR-5
     - Node X and the comparator reference did not settle within a bit.
     - serious
     - M1 and the DAC at ten times ib, the reference mirror biased through
       reset, an 8-clock warm-up slot, auto-zero to the fourth clock, two
       inverters, a two-flop synchroniser.
     - trim (cal_cycles, gain_trim), block bench of cur_comp
   * - DR-6
     - The trim window had the wrong sign, so a part 3 dB high railed.
     - serious
     - Untrimmed I0 at code 8 centred 1 dB low, comparison offset by half
       an LSB.
     - span (trim_window row), trim
   * - DR-7
     - The kit's default gmin shunts the 1e13 ohm pseudo-resistors.
     - serious
     - gmin of 1e-15 in every simulation, every operating-point bench
       prints the OTA input DC level against its output common mode and
       fails above 10 mV. The 2.4e12 ohm at ss 70 C that the plan asked
       for was not reached: the pseudo-resistors' drain junctions give
       about 1.0e12 ohm a side there (band bench), so Cin was raised to
       30 pF to keep their noise at about 1 uVrms (DR-17, DR-19).
     - rows ota_dc_span, ota_dc_psrr, ota_dc_noise_tt, ota_dc_noise_ss70,
       ota_dc_trim, ota_dc_loops
   * - DR-8
     - An .ac after the transient re-initialises d_cosim to its reset state.
     - serious
     - The trim bench runs the .ac in a second deck with the code held by
       fixed levels and fails when its I0 at the reset code differs from
       the first deck's by more than 0.1 %.
     - trim (i0_match_pct)
   * - DR-9
     - With settle high the CCIA's feedback factor is near 1 and its margin
       near 25 deg.
     - minor
     - pm_ccia is the worst of normal and settle mode.
     - loops
   * - DR-10
     - After done the clock stops, so a registered gain_code never takes a
       later gain_set.
     - minor
     - gain_code follows gain_set through a mux on done.
     - logic (logic_failures), which sweeps gain_set with the clock stopped
       after done and checks gain_code after each change
   * - DR-11
     - A stuck comparator rails the code and still raises done.
     - minor
     - cal_err rises with done when the code ends at 0 or 63.
     - trim (cal_err_clear row); logic (logic_failures), with the
       comparator stuck at either level
   * - DR-12
     - An auto-zeroed inverter left at its trip point draws tens of uA.
     - minor
     - cal low pulls the comparison node to a rail.
     - power, block bench of cur_comp
   * - DR-13
     - At ff_hot X sits near 0.22 V at 30 nA, where a strong-inversion sink
       loses 20 % of Ib.
     - minor
     - DAC sinks in weak inversion, no cascode.
     - expo at three corners
   * - DR-14
     - The follower's gain is near 0.82, so a string sized for n of 1.5
       gives 2.6 dB steps.
     - minor
     - The string's step is sized from the measured expo slope.
     - span, step rows
   * - DR-15
     - The CI estimate counted only the trim and span runs.
     - minor
     - Every bench is timed once and the whole run is recorded.
     - CI wall and CPU time in the README
   * - DR-16
     - The comparator output starts near its trip point, and vlnggen
       reorders ports.
     - minor
     - Bridge thresholds follow {vdd}, one input and one output vector,
       each ib_code bit checked at its own trial clock.
     - trim (port_order row)

2. Cases from the second reading
--------------------------------

A second reading of the plan worked three more cases. The table below lists
them in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - A servo correction of fixed size, found at code 8, leaves 48 % of the
       diode tail unbalanced when gain_code moves to 15, and the sub-hertz
       servo needs seconds to remove it.
     - serious
     - The servo's auxiliary pair runs on M4, an eighth of M3, so its
       correction scales with I0 and holds across a code change. The part
       of the offset that does not scale (the load-diode offset and the IL
       share of the CMFB copies) still moves the gain after the step. The
       row's own four samples at tt read 0.13 dB (extracted core), but
       another draw of eight read up to 0.33 dB, so the margin is thin and
       the cause stays open (design notes 3.9, 3.13).
     - code_step row (channel transient with mismatch at tt), block bench
       of gain_stage (transient from code 8 to 15 with 1 mV offset)
   * - SR-2
     - Reset released as the supply ramp ends lets the MSB be decided
       against an unsettled Ib.
     - serious
     - rst_n must stay low for at least 100 us after vdd, il and ib are
       valid, and the channel bench releases it exactly then from an
       unpowered start.
     - channel, startup
   * - SR-3
     - The PMOS sources' gm, and so the CMFB loop gain, rises 4.5 times
       from code 8 to 15, so a margin read at code 8 alone can hide one
       below 45 deg.
     - serious
     - The loops bench runs the gain stage's loops at codes 0, 8 and 15,
       and the servo in both modes, and prints the worst of each loop.
     - loops

3. Findings on the landed channel
---------------------------------

The channel as first landed was read again with its CI run, further corners
and its logs. The table below lists each finding, its severity, the fix and
the rows or runs that cover it. Figures stand in the README's table of
results.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-17
     - Each OTA input had about 3e-15 S of DC path at ss and 0 C, the order
       of gmin, so span, psrr, trim and loops had no operating point at
       some codes and samples at ss_cold.
     - serious
     - A PMOS pseudo-resistor a side, gated from a replica diode a few pA
       below the output common mode, sharing its drain with a PMOS settle
       switch in an n-well on the output; Cf 0.3 pF and Cin 30 pF (design
       notes 2.4, 2.7, 2.8). The gain stage's servo hold nodes had the same
       fault and got the same fix (3.11).
     - rows dc_path and band_edge (band bench), ota_dc rows, every
       operating-point bench at every corner and sample with gmin 1e-15
   * - DR-18
     - The trimmed gain spread from 55.28 to 56.48 dB at tt with ten
       samples, because the 5:63 mirror and the single IL copies matched
       to 3 and 1.8 % one sigma.
     - serious
     - A 10:63 mirror of long units in common centroid on 2IL, two bias
       units each for icmp and idt, a follower on the reference gate while
       calibrating; budget of 0.103 dB one sigma (design notes 4.4, 4.10).
     - gain_trim and cal_cycles at three corners with ten samples
   * - DR-19
     - The pseudo-resistors and their junctions are silent in .noise, so
       the noise rows left out about 3 uVrms at ss and 70 C.
     - serious
     - The noise bench adds 4kT G a side from the conductance at the
       operating point through a noise-only element, and prints a
       breakdown by group (design notes 2.9, 2.10).
     - noise_tt, noise_ss70 and their stretch rows
   * - DR-20
     - A failed operating point fell back to a transient and was taken as
       a figure, and the trim bench's I0 guard compared the wrong solve.
     - serious
     - Every deck bench's post and every command bench refuse a log with a
       fallback; the trim bench compares I0 after done with the held-code
       deck's own operating point (design notes 5.5).
     - unit tests with a planted log (tests/cases/log_fallback.txt), trim
       (i0_match_pct)
   * - DR-21
     - rst_n released inside a clock edge's recovery window could let the
       tick counter leave reset an edge before cal, and the search would
       end at code 0.
     - serious
     - A two-flop reset synchroniser, asserted at once and released on
       clk, so every flop leaves reset on one edge; done now rises 59
       clocks after rst_n.
     - cal_cycles and port_order (trim); logic (logic_failures), which
       releases reset exactly at an edge in both orders and between edges;
       reset (reset_unknowns), which releases it at an edge on the gates
   * - DR-22
     - Four lines of the review, the notes, a comment and the pending
       list said what was not measured or run.
     - minor
     - Each was rewritten to what was measured or run (DR-7 and DR-10
       rows above, the XMQP comment, the pending list).
     - reading
   * - DR-23
     - The DAC's bit-3 carry had 0.6 LSB of DNL from unequal fingers.
     - minor
     - Every bit built from one unit in a common-centroid array with
       dummies (design notes 1.4, 1.5). The reference now sits outside the
       array in the gate line driver (4.11). The random DNL reached
       0.67 LSB with w=2 l=4 units (1.9), and the units are now w=4 l=8
       with a driver of four times the current (1.10).
     - row dnl of signoff/ib_dac.toml at three corners with samples
   * - DR-24
     - Mr1 and Mr2 sat in vd_string, away from M1 and M3.
     - minor
     - The replica and its If mirror moved into expo_gm and are drawn
       beside M1 and the M2, M3, M4 row.
     - expo_fit on the extracted core, trim_window with samples
   * - DR-25
     - The planted OTA compensation fault caught nothing, because pm_cmfb
       had no value at ss_cold.
     - minor
     - Follows from DR-17: the loops bench converges at every corner.
     - faults check of the CI run

4. Findings of the sign-off run
-------------------------------

The sign-off runs of the repaired channel, with ten samples at each corner
on the drawn core, showed three more faults. The table below lists them in
the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-4
     - The trimmed gain spread from 55.62 to 56.80 dB over 30 samples,
       because a search step kicked the DAC's gate line through the
       steered drains and a neighbouring track, and Ib read 2.1 % off in
       the comparator's window.
     - serious
     - An open mirror chain of about 125 nA holds the gate line at the
       reference diode's voltage, and the ibref track no longer runs
       beside the bit tracks (design notes 4.11). A follower loop, tried
       first, left operating points that gmin stepping could not find.
       The reference offset now also takes out the gain stage's
       systematic excess (4.12).
     - dac_settle row of signoff/ib_dac.toml at three corners, gain_trim
       at three corners with ten samples
   * - SR-5
     - CI took 63 minutes, more than twice its 30-minute budget, mostly in
       Newton iterations that could not converge and in transients longer
       or finer than their figures need.
     - minor
     - itl1 back to its default, the trim search released at 40 us with
       the clock at rest during reset, the supply square started at 20 us,
       and 10 us steps for the 100 Hz tones, each checked against the
       earlier figure (design notes 5.8, 5.9). With the larger DAC units
       CI took 32.4 minutes, and step caps on the startup and trim
       transients brought it to 25.1 to 25.9 minutes. With the model,
       logic, reset and flow benches and two more faults it took 28.1
       minutes on commit e4ba7d7, 26.6 minutes on 387d536 and 27.4
       minutes on bcdf30a.
     - CI wall and CPU time in the README
   * - SR-6
     - At tt mismatch sample 6, gain code 9, the span bench found no
       operating point under any solver setting tried, and its transient
       fallback ended with the gain stage's outputs near vss.
     - serious
     - The fallback's end state was not a solution (a 2 ms transient from
       it settles normally). The servo's pseudo-resistor gate lines
       carried 3 pA, so at tt the first gmin stepping failed in nearly
       every solve. Their sinks now carry about 6 pA (design notes 3.15).
     - span bench with ten samples at three corners; rows span, step_min,
       step_max, ota_dc_span and trim_window

5. Findings on the model, the logic and the datasheet
-----------------------------------------------------

Building the model, the synthesised logic with its flow and the datasheet's
records showed the findings below, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-7
     - A 100 Hz tone moves the gain by 0.1 dB at 32 uV peak at code 8 and
       7 uV at code 15 (tt). Above code 0 the stage's tail I0 exceeds the
       diodes' 2IL, so the diode load runs out of current first and its
       logarithmic law raises the gain before the output clips. The
       stage's linear output is about 18 mV peak at code 8, which an ECG
       signal exceeds.
     - serious
     - Not fixed. The limit is the gm-ratio stage that the specification
       names, and no row bounds it. Degenerating the pair and the diodes
       in equal ratio would widen the range at the cost of the gain law's
       accuracy. The datasheet gives the levels (section 6). The model
       keeps the small-signal law and clips only at the rails, so it does
       not show this either.
     - compression bench, outside CI (doc/records/compression.txt)
   * - SR-8
     - Verilator 5.046 compiles the kit's Verilog cells but updates a
       sequential UDP at once, so the gate-level synchroniser left reset an
       edge early and 18,255 of 20,000 random cycles differed from the RTL.
     - serious
     - d_cosim runs the synthesised netlist on cell models that Yosys
       writes from the kit's Liberty functions (design notes 8.1). The
       reset test runs the kit's own cells in Icarus.
     - trim and channel benches on the gates, reset (reset_unknowns)
   * - SR-9
     - The net derate read 4.994 % where the SDC sets 5 %, because each
       stage's delay is a difference of single-precision arrivals and the
       nets of this die total about 1.4 ps.
     - minor
     - The derates are given to 0.1 % (design notes 8.7).
     - flow (derate)
   * - SR-10
     - The model's first cut missed the transistors by 0.54 dB at code 0,
       with a pure exponential and the stage fitted on ideal 2IL and tail
       sources. The bias block's 2IL copy runs 6 to 7.5 % high, and at
       code 0 the stage reads 0.12 dB more gain on an ideal tail source
       than on M3 through its cascode, for a cause not analysed.
     - minor
     - The stage is fitted on the bias block's copies and the real tail,
       and n^2 may grow with VP. The worst error is 0.03 to 0.09 dB
       (design notes 9).
     - model (model_gain) at three corners, string_tap fault
   * - SR-11
     - The documents allowed outputs below 2 pF, which fail pm_cmfb,
       claimed every bias settled in 100 us, and omitted the electrodes'
       state at power-up.
     - minor
     - Datasheet 2, 3.1 and README 2 corrected.
     - reading; no bench runs these cases

