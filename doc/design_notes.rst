.. ==============================================================================
.. design_notes.rst -- design failures met while building
.. ==============================================================================

LINEXA design notes
===================

1. Transconductor and bias
--------------------------

1.1 Fit error from a low cascode gate
   With vcasc near 0.6 V, M3's drain sat below 0.12 V at 3 uA and the expo
   fit error reached 6.5 %. vcasc is now two stacked diodes of wide devices
   (0.74 V at tt) and the steering cascodes are w=48, which brought the fit
   error to 4.1 % at tt (expo bench, schematic).

1.2 Code-8 current three times too high
   The first sizing of M2 and M3 against the replica Mr2 put I0 at code 8
   near 700 nA. Mr2 is now a copy of M3's geometry and the string's tap
   range was lowered, which put I0 at 222 nA at tt, 1 dB below the trimmed
   252 nA (expo bench, schematic).

1.3 Cascode reference at rest
   A cascoded reference branch for vcn could rest with every current at
   zero. The branch that feeds the reference diodes has no cascode, so the
   bias block starts from the il input alone.

1.4 Uneven DAC step at the bit-3 carry
   In the comparator bench at tt the I0 step from code 23 to 24 was 4.9 nA
   and from 24 to 25 was 3.0 nA, about 0.6 LSB of differential
   nonlinearity. The ib_dac bench (the DAC alone, 64 codes) read 0.31 LSB at
   code 4 on the old DAC and 0.003 LSB at tt once every bit was built from
   one w=2 l=4 unit, which confirms the unequal finger widths as the cause.
   With mismatch the worst of twelve samples at the three corners was
   0.39 LSB on the first drawing (extracted). The redrawn DAC is in 1.9.

1.5 Reference in whole units
   With the reference drawn as six units, Ib is ibref (32 + D)/6, 6.7 %
   above the old ratio, and the expo bench's I0 at the code-8 tap fell from
   242.7 to 232.7 nA at tt (-0.37 dB). Mr1 at w=4.15 instead of 4.4 brings
   it back to 243.0 nA, and the span bench's code-8 error reads -0.99 dB.

1.6 DAC unit area against start-up
   The random DNL falls with the unit's area, but the reference line must
   settle within the startup limit. After a 10 us supply ramp, ibref
   settled to 1 mV in 58 us with w=2 l=4 units and in 222 us with w=4 l=8
   (the DAC alone, schematic), so the unit stays at w=2 l=4.

1.7 Stale cell hid a layout fault
   Magic's load reads a .mag left in the build folder by an earlier build
   and paints over it, so a patched script kept the old contacts and LVS
   still passed. Each block is now drawn in an empty folder.

1.8 Latch-up spacing in the drawn core
   The DAC array with only an outer tap ring broke LU.2 (n-diffusion more
   than 15 um from a p-tap), so every row's channel now holds a tap strip.
   The transconductor's PMOS well with one n-tap broke LU.3 and now has
   taps at both ends. A letter that meant both bit 2 and the dummy ring in
   the DAC's map put every dummy drain on s2, which LVS found.

1.9 Random DNL at the major carries
   After the gate line driver was drawn (4.11) the dnl row read 0.67 LSB
   at mismatch sample 1 at every corner, 0.61 LSB of it from bit 4's
   sixteen units against bits 3 to 0. The extracted DAC without mismatch
   gives even steps of 3.16 nA at tt, and four samples of the schematic at
   tt reach 0.48 LSB, so the error is random. The draws follow the order
   of the extracted devices, which the new devices changed, and the
   earlier drawing's 0.35 LSB came from another draw. The spread was not
   analysed further. Larger units lower it, and since the gate line is
   now driven by 125 nA the start-up limit of 1.6 no longer holds them
   back, but they were not drawn. The row stays unmet in signoff/pending.
   A step of up to 1.67 LSB still keeps the search monotonic.

1.10 Larger DAC units
   Every unit of the array is now w=4 l=8, four times the area at the same
   W/L, and XHA is drawn as two fingers of w=12 l=8. The model gives a unit
   114 fF of gate capacitance at 3.3 nA against 29 fF for w=2 l=4, so the
   gate line grew from about 3 pF to 12 pF. With the driver unchanged the
   dac_settle row read 1.40 to 1.61 % (extracted DAC, tt, ss_cold and
   ff_hot). XHQ is now four copies of XHP and XHG has sixteen fingers
   instead of four, so XHG carries four times the current at the same
   density and ibg keeps its level. At the settle bench's operating point
   at tt (extracted DAC) XHG carries 376 nA with 9.7 uS. The drawn DAC grew
   from 6,902 to 14,766 um2 (163 x 90 um).

   The table below lists the worst of each row per corner in signoff sim
   of signoff/ib_dac.toml (benches dac and settle) on the extracted DAC at
   tt, ss_cold and ff_hot with 4 mismatch samples. The dac_settle row is
   read without mismatch, and its samples reached 0.31 %. The draws follow
   the order of the extracted devices, so they are not those of 1.9.

   ====================  ============  ============  ============
   Row                   tt            ss_cold       ff_hot
   ====================  ============  ============  ============
   dnl (LSB)             0.19          0.21          0.17
   dac_settle (%)        0.28          0.26          0.28
   ====================  ============  ============  ============

   Both rows are met, and the dnl row left signoff/pending.

   The longer units carry less current at the same W/L, and the span bench
   (extracted core, ten samples a corner) then read the untrimmed code-8
   error from -2.90 to -0.71 dB at ff_hot, 0.3 dB inside the trim
   window's lower limit. I0 falls as Ib rises, because M1's source sets
   the sinks' gate, and XHG made 10 % narrower than four XHBs (Ib up
   2.5 % in the dac bench) moved the error the wrong way, to -3.11 dB. XHG
   is now 5 % narrower instead of 8 %, which raised the code-8 gain at tt
   without mismatch from 54.68 to 54.85 dB with fingers of 9.44 um, a
   span run on a copy of the extracted netlist. The startup bench read
   67.7 us at tt and 75.2 us at ss_cold with the larger units, as before.

2. Input amplifier
------------------

2.1 Input pair headroom at ss_cold
   The pfet_01v8 pair at L = 0.5 um needs VSG of 0.78 V at 1.5 uA at ss and
   0 C even at W/L of 2000, which leaves the tail 0.07 V with the inputs at
   0.85 V and a 1.7 V supply. At L = 0.25 um in two instances of w=1000 a
   side the pair needs 0.61 V at ss_cold, but its output conductance on the
   folding nodes held the OTA's A0 to 77 dB. The pair is now at L = 0.35 um,
   which leaves the tail 0.15 V at ss_cold, and the NMOS cascodes are
   w=32 l=4, which gave A0 of 84.0 dB at tt and 83.1 dB at ff_hot (block
   bench ccia, schematic). The noise row at tt moved from 4.83 to
   5.08 uVrms (noise bench, schematic).

2.2 No operating point with a chain of pseudo-resistors
   Five back-to-back PMOS pairs in series a side gave no operating point at
   gmin = 1e-15, even with the settle switches closed, because every centre
   node between them is held only by leakage. One pair a side converges.
   Its drain junctions, not its channel, set its value at 70 C (about
   1.1e12 ohm at ss), so the noise budget line for the pseudo-resistors is
   about 3 uVrms rather than 2.

2.3 Junction leakage across the pseudo-resistor
   A zero-biased junction on the OTA input conducts about 1/(5e11 ohm) at
   70 C. Each settle switch therefore sits in an isolated p-well tied to its
   pair's centre node, so no diffusion on the OTA input sees the substrate.

2.4 No operating point at ss_cold at some codes
   At ss and 0 C each input pseudo-resistor pair with its switch was about
   3.4e14 ohm, set by junction leakage, so the OTA input nodes had about
   3e-15 S to the rest of the circuit, the order of gmin. ngspice's gmin and
   source stepping failed at two or three of the 16 codes of the span bench
   and fell back to a transient operating point with the bias block not
   started (-82 dB). Larger gminsteps, srcsteps and itl1, and mid-corner
   nodesets, did not help. Each OTA input is now held by a PMOS
   pseudo-resistor (w=0.5 l=20) whose gate sits a replica's VSG below the
   output common mode (section 2.7), about 2.3e12 ohm a side at ss and 0 C.
   The span bench at ss_cold then converged at every code on the schematic
   (codes 0 to 15, 29.04 dB span), and the band bench printed 2.26e12 ohm
   at ss_cold, 4.95e12 ohm at tt and 0.97e12 ohm at ff_hot.

2.5 Mirror ratios from width and fingers
   In this kit w=5 nf=10 carries five times one w=0.5 finger, not ten. Every
   ratioed copy in the OTA is built from repeated instances of its
   reference geometry.

2.6 Top sources out of headroom
   The first PMOS cascode gate left 0.15 V on the top sources, which could
   not then deliver the CMFB's current. The gate now comes from two stacked
   long PMOS diodes.

2.7 Gate bias of the pseudo-resistors
   The pseudo-resistor's gate comes from a PMOS diode (w=240 l=0.5, 24
   fingers with shared drains) that carries about 6 pA from vref, cut
   down from the OTA's bias by a long PMOS copy, a wide NMOS diode and four
   long NMOS sinks in series. Replicas of l=0.15 and l=0.25 tracked the
   long device badly: with the same bias the pseudo-resistor read 1.6e13
   ohm at ss and 0 C but 2.0e12 ohm at ff and 70 C (l=0.25), or was cut off
   at cold corners (l=0.15). At l=0.5 the ratio holds within a factor of
   three from ss at 0 C to ff at 70 C (block test, outside the project).
   A pfet_01v8 of w=0.42 l=20 stops at ss with a negative pclm, so the
   pseudo-resistor is w=0.5.

2.8 Well of the pseudo-resistor
   In this kit the p+ drain of a PMOS leaks almost only along its sidewall
   away from the gate: a w=0.42 drain with pd=1.42 gives 6.1e11 ohm at 70 C
   at ss, tt and ff, and one whose perimeter is the gate edge alone gives
   1.5e14 ohm. The pseudo-resistor and the PMOS settle switch therefore
   share their drain on the OTA input, which leaves about 0.56 um of that
   sidewall and about 1e12 ohm at 70 C.
   The first cut tied both n-wells to vref, so that the junctions led to a
   quiet node and did not set the band's lower edge. At ff_hot the
   junctions then carried nine tenths of the DC path to vref, which left
   the OTA's DC feedback factor near 0.1 and the input common mode 6.1 mV
   from the output common mode (band bench, schematic). The wells now sit
   on the outputs, so the junctions are part of the feedback path, and Cf
   was raised from 0.1 pF to 0.3 pF (Cin 30 pF) to keep the band's lower
   edge from the input amplifier near 0.6 Hz at 70 C. The larger Cin also
   lowers the OTA's noise referred to the input, because its input pair's
   capacitance is a smaller share of the total.

2.9 Pseudo-resistors silent in .noise
   The pseudo-resistor at its operating point showed 3.7 uV/rtHz at 1 mHz
   at tt where 4kTR gives 270 uV/rtHz (block test with 1 pF on its drain),
   so the kit's models leave it and the junctions beside it silent. The
   noise bench adds 4kT G a side from the pseudo-resistor's gds and the gbd
   of it and the settle switch, read at the operating point, as a resistor
   shorted by a 0 V source whose current a CCCS copies onto the OTA input.
   The figures in section 2.10 include it.

2.10 Folding sinks' flicker noise
   With the new input network the noise bench at tt read 4.49 uVrms, of
   which the folding sinks gave 3.84 uVrms, almost all flicker. Their
   flicker current goes as 1/L^2 at a fixed current, so each sink unit is
   now two l=20 devices in series, as are the sink diode and the copies
   that share its gate. The noise bench then read 2.99 uVrms at tt and
   3.17 uVrms at ss and 70 C (schematic input amplifier, extracted gain
   stage), and the span bench at ss_cold moved by 0.02 dB at code 8.

   The noise bench prints each group's share, integrated from 1 Hz to
   1 kHz and referred to the input, in uVrms. The table below lists the
   runs with stacked sinks at tt and at ss and 70 C, and the run before at
   tt.

   ====================  ============  ============  =============
   Group                 tt, before    tt            ss and 70 C
   ====================  ============  ============  =============
   Input pair            1.59          1.59          1.64
   Folding sinks         3.84          1.88          1.90
   PMOS sources          1.49          1.49          1.51
   Pseudo-resistors      0.43          0.44          0.85
   Electrode resistors   0.58          0.58          0.62
   Gain stage            0.32          0.33          0.34
   Rest                  0.15          0.21          0.20
   Total                 4.49          2.99          3.17
   ====================  ============  ============  =============

3. Gain stage
-------------

3.1 All-off state
   With both outputs low the servo's auxiliary gates are low, M4 starves and
   the PMOS sources get no current. The first operating point at code 8
   settled there. NMOS start-up devices from each auxiliary diode node to
   its output, gated from a replica voltage, remove that state.

3.2 PMOS units in triode at ss_cold, code 15
   A plain long PMOS diode at IL put the cascode gate only 0.97 V below vdd.
   A w=0.42 l=16 diode at 2IL puts it 1.1 V below vdd and leaves the units
   0.23 V or more.

3.3 CMFB out of range
   With a range of 0 to 2IL a side, the output common mode collapsed to
   0.78 V at ss_cold and code 15, because the feed-forward from M4 falls
   about 4 % short of I0/2 there. The CMFB now has a 4IL tail and 1:1
   mirrors.

3.4 Start-up device conducting backwards
   At ss_cold the auxiliary diode node falls below the outputs, so the
   start-up device conducts from the output with its body forward-biased,
   and the gain at code 15 reads about 1.5 dB low in the block bench. A
   body on vss was tried, and the code-15 operating point then put the
   outputs at 0.34 V at tt, because the device let go before the aux pair
   could run. In the channel at ss_cold the loss grew with I0 (5.3 nA
   through the device and 3 dB lost at code 12). The start-up devices now
   run from each aux diode to dtail, with the body on vss. dtail sits at
   zero while the loads are off and near 0.6 V at every corner once they
   conduct, so the devices let go with the outputs near 0.8 V and stay off
   in both directions. The span bench at ss_cold then read 55.01 dB at
   code 8 and 68.09 dB at code 15 against 53.87 and 62.74 dB before
   (schematic), and the startup bench read 68.9 us at tt and 73.6 us at
   ss_cold.

3.5 Servo hold nodes pulled low during gmin stepping
   At ss and 0 C the servo's pseudo-resistor chain passes about 1e-16 A once
   it carries more than 0.1 V. Under the conductance that gmin stepping adds
   to every node, lpp and lpn fell to near zero with the outputs at 1.12 V,
   M4 starved, and the stepping failed at five codes of the span bench. The
   settle switches' bodies are now tied to the output side, so their
   junctions hold each hold node within a diode drop below its output. The
   junction is the same one as before, and with the switch on both ends sit
   at one voltage.

3.6 Slow output common mode at power-up
   The startup bench read 228 us at tt. Every loop had settled by 55 us
   except the output common mode, which the CMFB charged at about 3IL into
   12 pF a side, because in settle mode each servo hold capacitor (10 pF to
   vss) hung on its output. The hold capacitance now sits mostly between
   lpp and lpn (2 x 2.2 pF in anti-parallel), which acts on the differential
   servo as before but leaves the common mode 1 pF a side.

3.7 Outputs collapsed as settle fell
   With no capacitance from lpp and lpn to vss, the settle switches' channel
   charge pulled both aux gates down when settle fell, M4 starved, the
   feed-forward vanished and the outputs collapsed (block bench gain_stage,
   code-step transient at 2.6 dB against 28.2 dB). 1 pF from each line to
   vss holds their common mode. The startup bench then read 81.9 us at tt.

3.8 CMFB out of range at code 15 with mismatch
   In the code-step bench with mismatch at tt, one sample of four put the
   output common mode at 1.42 V after the step to code 15. M4 is one w=12
   finger, so its few percent of mismatch moved the feed-forward by more
   than IL at 600 nA a side, and the CMFB, which could only take IL away,
   ran out of range. The feed-forward is now 7/8 of I0/2 (seven units a
   side), the CMFB supplies the rest from a 12IL tail, and the units and
   the IL copy are longer for matching. The wider range also charges the
   outputs faster at power-up, and the startup bench now reads 67.7 us at
   tt (schematic).

3.9 Gain error after a code change
   The servo's correction is held as a share of I0, but part of what it
   corrects does not scale with I0: the IL copy's mismatch, and the 1/(1+T)
   residue that the servo leaves at code 8, where its loop gain T is only
   about 5. After a step from code 8 to 15 the code-step bench at tt with
   four mismatch samples read a worst gain error of 0.87 dB with the first
   cut, 0.71 dB after the changes of 3.8, and 0.25 dB with the PMOS units
   at L = 4 um (units of w=4 l=4 gave 0.24 dB). After the drawn servo's
   coupling was mended (3.13) four samples read up to 0.54 dB. With the
   servo's bias lines at 6 pA (3.15) and the larger DAC units (1.10), whose
   devices change the order of the mismatch draws, the sign-off draw of
   four samples at tt reads 0.13 dB and meets the row. Another draw of
   eight samples (seed 2, before the DAC change) read up to 0.33 dB with
   two of eight outside, so the row is met on its own draw only, and the
   cause above remains. A servo with gain ahead of the aux pair would
   reduce the residue, which has not been tried.

3.10 Pair near triode at ff_hot
   vbn is two diode drops, so it fell with process and temperature while
   the pair's sources follow the fixed input level. At ff_hot the pair kept
   81 mV across it, its own gm/gds fell to 14.6 and the stage read
   15.65 dB, 0.34 dB under its law (stage bench, schematic and extracted).
   With XNK1 at w=0.42 l=16, vbn rises about 90 mV, the pair keeps 155 mV
   and the stage reads 16.06 dB.

3.11 Servo corner at hot corners
   The band bench read a lower band edge of 7.8 Hz at ff_hot and code 15.
   The channel's edge is the servo's loop gain, about 7 I0/(16 IL) (28 at
   code 15), times its filter pole, and at ff and 70 C the anti-series NMOS
   pseudo-resistors fell to about 6e10 ohm. Each hold node is now held by
   one PMOS pseudo-resistor in an n-well tied to its output, gated from a
   replica diode on that output, and the settle switch shares its drain,
   so only about 0.58 um of junction sidewall faces the hold node. The hold
   capacitor is 11 pF between lpp and lpn. The band bench then read 0.109,
   0.207 and 0.660 Hz at tt, ss_cold and ff_hot (extracted stage), of which
   0.616 Hz at ff_hot is the input amplifier's own edge (code 0).

3.12 Outputs collapsed at code 15
   With the PMOS servo the code-15 operating point settled with both
   outputs at 0.03 V and dtail held at 0.37 V by the start-up devices, which
   then ran into dtail and passed at most 2IL, so the sources got about
   19IL a side against the 32IL that the pair takes. The same all-off state
   had needed a nodeset in the stage bench at ss_cold. The start-up devices
   now run from the aux diodes to acs, so M4's current, which follows the
   code, reaches the aux diodes whenever the aux gates are low. In
   operation acs sits 0.53 V or more above vss and the devices pass at most
   70 pA. The span bench then converged at every code for ten samples at
   the three corners, and no bench uses a nodeset.

3.13 Hold-node coupling in the drawn servo
   The settleb track first ran beside the lpp track only (8.9 fF, against
   0.19 fF to lpn), and the output tracks beside the hold nodes. As settle
   fell this left 2.7 mV of output offset at code 8 and 14 mV after the
   step to 15, and the code-step bench read 0.256 dB with no mismatch.
   settleb now runs beside vdd and the hold nodes side by side, and the
   bench reads -0.038 dB with no mismatch (extracted stage).

3.14 Guard-ring contacts of unequal rings
   Abutting devices of different heights gave 44 licon.2 errors, because
   their ring contacts met at corners that the two rings do not share.
   Such neighbours now stand 0.5 um apart. The kit's generator cannot share
   a drain between devices of different lengths, so the servo's
   pseudo-resistor and switch are drawn without rings and overlap on the
   shared contact column.

3.15 No operating point at tt from the servo's bias lines
   In the sign-off run the span bench at tt sample 6, code 9, found no
   operating point with gmin 1e-15, whatever the Newton, gmin and source
   stepping settings tried. The transient that ngspice falls back to ends
   with both outputs near vss, and it was first read as the all-off state
   of 3.1. It is not a solution: a 2 ms transient of the same deck settles
   with both outputs near 1 V, and the operating point converges with gmin
   1e-14. Between gmin 1e-12 and 1e-13 the nodes that moved most were vsp
   and vsn, the pseudo-resistors' gate lines, which carry about 3 pA, and
   at tt the first (dynamic) gmin stepping failed in 17 of the deck's 18
   solves. A 0.75 pA sink added to each line in a copy of the deck let
   that stepping pass in all 18. XND is now half as wide (w=80), which
   doubles the lines' current and the pseudo-resistors' conductance. The
   span bench at tt with ten samples then passed the first stepping in
   every solve and took about half the time, and the band bench read
   edges of 0.120, 0.212 and 0.660 Hz at tt, ss_cold and ff_hot against
   0.109, 0.207 and 0.660 Hz before (signoff sim, extracted stage).

4. Calibration loop
-------------------

4.1 Reset of the logic at time zero
   Every signal of the logic starts at 0 in d_cosim, so a rst_n that is low
   from time zero never falls and the asynchronous reset branch never runs.
   The reset state is loaded by the first clock edge with rst_n low, so the
   benches clock the logic through reset. The operating point of a deck
   with the logic therefore has the DAC at code 0, and the trim bench reads
   its reset-code I0 at the end of a 100 us reset.

4.2 Comment read as a Verilator pragma
   A comment line in the d_cosim wrapper that began with the word Verilator
   was read as a pragma and stopped the build. The comment was reworded.

4.3 Negative pclm in multi-finger units
   The comparator's offset mirror, drawn as one w=6 nf=6 l=4 device, took
   its model bin from the total width and scaled it by the finger, and
   ngspice stopped with a non-positive pclm. It is now six single-finger
   w=1 l=4 units.

4.4 Spread of the trimmed gain with mismatch
   In the trim bench with ten mismatch samples the held-code gain spread
   from 55.28 to 56.48 dB at tt and from 55.06 to 56.52 dB at ff_hot. In
   twenty samples of block benches the old 5:63 mirror of w=0.5 l=4 units
   gave 3.05 % and the single IL copies 1.76 % one sigma. The comparator now
   takes 2IL from the bias block on ten long units (w=0.7 l=20) against 63
   copies, cascoded on both sides and placed in common centroid in a ring
   of 44 dummies, and icmp and idt are two bias units each. The trim bench
   then read 55.82 to 56.29 dB at tt and 55.72 to 56.01 dB at ff_hot over
   ten samples (earlier input amplifier, schematic). The budget is in
   section 4.10.

4.5 Kick on the reference gate line when cal rises
   The copies leave VSD = 0 while cal is low, and their gate charge pulled
   the line down about 49 mV when cal rose, whatever the unit area. With
   long units a plain diode left 6 mV (about 10 % of the reference) when
   the MSB's auto-zero ended. While cal is high the diode connection now
   opens and a follower (about 1.6 uA, 0.65 pF) drives the gate line, which
   settles within 5 us at tt, ss_cold and ff_hot, inside the warm-up slot.
   While cal is low the plain diode holds the bias.

4.6 Stacked units do not carry the unit's current
   A two-by-two series-parallel group of w=4 l=8 carried 11 % more than the
   unit, and w=8 l=16 carried 15 to 26 % more. Every bias output therefore
   repeats one larger unit, w=6 l=12.

4.7 Bias unit drain voltage
   At 0.12 V of VDS, 1.7 mV of cascode mismatch moved a unit by 0.7 %. The
   vcn diode is now a two-device stack (0.66 V), which leaves the units
   0.19 V.

4.8 Start-up of the bias lines
   The larger units slowed the il line to 54 us. A capacitor kicks a
   follower onto il at power-up and pull-downs act on pv and icmp, which
   brought il to within 1 mV in 15 us at tt (27 us before).

4.9 Block-bench traps
   BSIM4 reports a switch's id in its conducting direction at near-zero
   VDS, so the budget bench takes the sign from the node voltages. ngspice's
   control language has no sgn() or sum(), and they fail silently. Several
   input-amplifier copies in one deck fail the operating point at gmin
   1e-15, so the input amplifier's budget bench runs one copy a seed.

4.10 Mismatch budget of the trim chain
   Each contributor was measured at tt on block benches in bench/block with
   fixed seeds. The table below lists them, in % of the trimmed gain and
   in dB, one sigma.

   ==========================================  =================  =======  ======
   Contributor                                 Bench, samples     Sigma %  dB
   ==========================================  =================  =======  ======
   10:63 reference mirror with its trip point  trim_budget, 40    0.72     0.062
   icmp against idt, two units each            trim_budget, 40    0.82     0.070
   Half-LSB offset branch                      trim_budget, 40    0.03     0.003
   DAC step residue                            dac_step, 3        0.46     0.040
   Gain stage against I0/(2IL)                 stage_budget, 16   0.08     0.007
   Input amplifier, Cin/Cf and A0              ccia_budget, 6     0.02     0.002
   Root sum square                                                1.19     0.103
   ==========================================  =================  =======  ======

   The same benches at ff_hot gave 1.08 % (0.094 dB). Before the change the
   mirror, the IL copies and the threshold gave 0.25 dB at tt. The gain
   stage's ratio moves 0.36 dB at ff_hot between 0.85 V and 0.80 V of input
   common mode, where the input amplifier sits, which is not in the table
   because the common mode does not vary with mismatch.

4.11 DAC gate line kicked by the steered drains
   In the sign-off run with ten samples at each corner the trimmed gain
   spread from 55.62 to 56.80 dB, against a budget of 0.103 dB one sigma.
   At tt the found I0 lay 2 to 3 DAC steps from the code that a static
   comparison gives, on either side. A steered unit's drain swings about
   0.8 V between vdd and node x. That swing reached the 3 pF gate line
   through the units' overlap capacitance and, in the drawn DAC, through
   15 fF between a bit's track and the reference's track, and the
   reference diodes (0.5 uS) restored the line over about 10 us. Ib then
   read 2.1 % off in the comparator's window after the MSB trial
   (dac_settle bench at tt, the earlier DAC as schematic), and the search
   kept or dropped bits on that error.

   A follower from the reference drains with a diode load on the gate
   line fixed the settling (0.14 % at tt), but the follower loop left
   operating points that gmin stepping could not find. In the sign-off
   runs the span bench fell back to a transient at tt sample 1, code 11,
   and once the solver settings changed at tt sample 9, code 15 (5.8).
   With the earlier DAC in the same decks both converged. The gate line
   is now held by an open chain: XHA takes ibref, XHB copies its gate
   voltage into about 125 nA, and a PMOS mirror returns that current to
   XHG, of XHB's size, on the gate line. Both failing cases then converge
   with the default settings, and the dac_settle bench reads 0.05 % at
   ss_cold and 0.08 % at ff_hot (schematic). In the drawing the reference
   positions of the array keep their units on the gate line with their
   drains on vss, and the ibref track no longer runs through the rows.
   The dac_settle row in signoff/ib_dac.toml keeps this case.

4.12 Systematic offset of the trimmed gain
   With the gate line fixed, ten samples of the trim bench on the drawn
   core read 56.09 to 56.36 dB at tt, 56.21 dB on average with 0.077 dB one
   sigma. The gain stage gains more than I0/(2IL), so the comparator's
   offset sink went from 2 nA (0.8 % of the reference) to 8 nA (3.2 %),
   which lowers the trimmed gain by 0.21 dB. The budget table of 4.10 was
   measured with the 2 nA sink and was not run again.

5. Benches and simulator
------------------------

5.1 Operating point in HSPICE compatibility mode
   Under the simulator settings of the sign-off runs (ngbehavior=hsa) the
   operating point of the held code in the trim bench did not converge in
   the default 100 iterations and silently became a transient operating
   point, which gave -54 dB. Raising itl1 to 1000 in the [spice] options
   lets it converge, and the held gain then reads 56.01 dB at tt.

5.2 Comparisons inside let
   In ngspice's control language `>` inside a let is taken as an output
   redirect, so the benches compare with gt and lt.

5.3 Slow poles in the low-frequency phase of a loop
   The gain stage's CMFB loop read a phase of -157 deg at 1 mHz because the
   servo's sub-hertz poles lie there, and the reversed-probe check refused
   it. Each loop's sweep now starts above the slow poles of the others,
   except the slow servo's own, which starts at 0.1 mHz.

5.4 Time column precision
   At ff_hot the channel bench's record held four pairs of equal times,
   because steps after a logic edge were a few ps and wrdata printed ten
   digits, and the sine fit refused the record. The benches that write
   time records set numdgt to 15.

5.5 Transient operating points taken as figures
   When gmin and source stepping fail, ngspice falls back to the end of a
   short transient and prints "Transient op". The trim bench's I0 guard
   compared only the first solve, so held-code decks that had fallen back
   gave figures near -81 dB. Every deck bench's post now refuses a log
   with a fallback, the command benches refuse it when they run ngspice,
   and the trim bench compares I0 after done in the search deck with I0 at
   the held-code deck's own operating point.

5.6 Loops bench run order
   The loops bench reset the netlist for every run, 25 times a corner.
   Runs are now grouped by gain code and settle level and the probe
   amplitudes are changed with alter, so the netlist is reset six times.

5.7 Separate operating points
   An .ac solves its own operating point, so the span, psrr and band
   benches now run a separate op only where they print its levels. The
   span bench at tt went from 3.5 to 2.2 minutes with the same figures.

5.8 Newton iterations spent before gmin stepping
   The [spice] options held itl1 = 1000 from the time when the held-code
   operating point needed it (5.1). Since the inputs have their DC paths
   (2.4) the plain Newton solve never converges from zero, so every
   operating point spent 1000 iterations before gmin stepping found it.
   With the default of 100 one operating point of the span bench at tt
   takes 3 s instead of 7 s, and the expo sweep at tt took 79 s, where it
   had taken 218 to 336 s at the crossing corners. The settings are now
   the defaults apart from gmin. With the follower loop in the DAC (4.11)
   the span bench fell back to a transient at tt sample 1, code 11, with
   itl1 at 100 or 1000, and at tt sample 9, code 15, with noopiter. With
   the mirror chain both converge at the defaults.

5.9 Run time of the long transients
   The sign-off run took 63 minutes, then 38 and 28.5 minutes after the
   changes of 5.8 and of this note, and 31.6 and then 29.3 minutes on
   the same circuits once the DAC had its mirror chain and the expo sweep
   4 mV steps. The trim bench released reset
   at 100 us and read I0 50 us after done. The calibration path settles
   from the operating point within about 20 us, and I0 is within 0.03 %
   of its final value 20 us after done, so reset is released at 40 us and
   I0 is read from 20 us after done. The clock gives one edge at 0.5 us
   for the reset state, rests until 1.5 us before rst_n rises and stops
   3 us after done, which left the trim bench's figures at tt samples 1
   and 2 unchanged (56.0139 and 55.9708 dB). The code_step and channel
   benches capped the step at 2 us for a 100 Hz tone. At 10 us the
   code_step bench at tt gave -0.0383 dB against -0.0382 dB, in 43 s
   instead of 8.6 minutes. The supply square wave starts at 20 us instead
   of 250 us, since the output rests at its operating point before it,
   and the output is averaged over the 100 us after it starts.

   With the larger DAC units (1.10) the run took 32.4 minutes. The startup
   bench had no step cap, so ngspice held it to its 20 ns output step over
   400 us, and its three runs of about 300 s each started last and ran
   alone for the final 4 minutes. A cap of 200 ns read 67.78, 75.39 and
   62.26 us against 67.68, 75.21 and 62.32 us at tt, ss_cold and ff_hot in
   50 s for all three. The trim search's cap went from 50 to 250 ns, which
   left the code and I0 after done unchanged at tt samples 1 and 2 (codes
   15 and 34) and took 17 % less time.

6. Measurements
---------------

6.1 Exponential fit test case
   A first test case with a 3 % bump made the test law non-monotonic near
   its end, so the fit saw a different worst point than intended. The bump
   is now 8 % at one point of a monotonic law.

7. Crossings of the ranges
--------------------------

Each block's shortest channel bench was run once at the corners where the
specification's ranges cross, with `make crossings` (bench/crossings.toml,
no mismatch, extracted core, the other blocks as schematics). The expo bench
covers expo_gm, ib_dac and the bias block, span the string and the gain
stage, band the input amplifier, loops the OTA and the gain stage's loops,
trim the comparator and the logic, and startup every self-biased block. The
corners are ss at 0 C and 1.7 V with resistors and capacitors high
(ss_cold), ff at 70 C and 1.7 V with both low (ff_hot_low), and tt with
resistors high and capacitors low, and with resistors low and capacitors
high. The runs were repeated after the servo's bias lines (3.15) and the
DAC's units (1.10) changed, and the table below lists what each run of
that repeat printed against its row.

=========================  ==========  ===========  ============  ============
Figure (row)               ss_cold     ff_hot_low   tt, R high    tt, R low
                                                    C low         C high
=========================  ==========  ===========  ============  ============
expo_fit (%)               4.67        4.12         4.00          4.00
span (dB)                  29.01       28.89        29.08         28.99
step_min / step_max (dB)   1.81/2.03   1.84/2.04    1.83/2.02     1.83/2.01
trim_window (dB)           -0.58       -1.78        -1.07         -1.15
dc_path (ohm)              2.24e12     0.97e12      4.75e12       4.75e12
band_edge (Hz)             0.21        0.66         0.14          0.11
pm_ccia / pm_cmfb (deg)    75.0/64.5   89.5/60.9    84.4/59.5     86.2/64.8
pm_servo (deg)             93.7        80.8         79.5          81.9
gain_trim (dB)             55.85       55.78        55.82         55.86
cal_cycles                 59          59           59            59
startup (us)               75.2        65.1         67.5          67.9
=========================  ==========  ===========  ============  ============

Every figure met its row at every crossing, and no run fell back to a
transient operating point, so no block needed mending and no crossing was
added as a row. The gain stage's own bench (signoff/gain_stage.toml,
extracted stage) read 16.07 dB at ff and 1.7 V against 15.85 to 16.19 dB.


8. Calibration logic and flow
-----------------------------

8.1 Sequential UDPs in Verilator
   Verilator 5.046 compiles the kit's Verilog cells, but it updates a
   sequential UDP's output at once. The second synchroniser stage then took
   the first stage's new value on the same edge, so the gates left reset one
   edge early, and 20,000 random cycles against the RTL gave 18,255
   mismatches. Icarus with the same cells gave none. The d_cosim library
   therefore runs the netlist on cell models that Yosys writes from the
   kit's Liberty functions, whose flip-flops update nonblocking (no mismatch
   in either simulator). The reset test runs the kit's own cells in Icarus.

8.2 Latch check after synthesis
   A select for $*dlatch* misses $_DLATCH_P_, which is upper case after
   synth, so a test latch reached the mapped netlist. The script also
   selects t:$_DLATCH*.

8.3 Isolation cells used as logic
   abc mapped plain logic onto lpflow_isobufsrc. The lpflow_* and probe*
   cells are now excluded in dfflibmap and abc.

8.4 Tcl command clash
   Under yosys -import, Tcl's own rename shadows Yosys's. Every command of
   synth/linexa_cal.tcl is prefixed with yosys.

8.5 Bound from gain_set to gain_code
   A set_max_delay of 100 ns on the port-to-port path read -801 ns of slack,
   because OpenSTA subtracts the output port's 900 ns delay from a max
   delay. The bound is one period (1000 ns), which leaves the same 100 ns
   as a clocked output.

8.6 ABC's delay target
   ORFS passes the SDC's -period to ABC as picoseconds, so the 1000 ns clock
   would have set a 1 ps target. ABC_CLOCK_PERIOD_IN_PS is set to 1,000,000
   and the logic is mapped for area.

8.7 Net derate read below 5 %
   The JSON path report prints four digits and OpenSTA's arrivals are
   single precision, so the net derate read 4.997 %. The derate is measured
   from the text report at nine digits. OpenSTA also holds 1.05 as
   1.0499999523, so the figure was rounded to 0.01 %. Once the flow placed
   the project's own netlist, the early net derate at the slow corner read
   4.994 %, on three nets of 1.4 ps in all, where each stage's delay is the
   difference of two single-precision arrivals near 1 ns. That limits the
   figure to some 0.03 % on this small die, so it is now given to 0.1 %.

8.8 Library corners of the flow
   The kit has no view at 1.7 V or 1.9 V, so the flow takes the nearest
   views outside the range, at 1.60 V and 1.95 V. On the routed logic at
   1.60 V the -40 C view gave longer register paths than the 100 C view
   (3.46 against 3.19 ns), and at 1.95 V less hold slack (0.115 against
   0.129 ns), so the cold views were taken for both corners.

9. Model
--------

9.1 Attempts at the model's agreement
   The model bench's worst gain error over the 16 codes at tt moved as
   below, each step on the same bench (signoff sim, no mismatch).

   ====  =========================================================  ==========
   Step  Change                                                     Worst, dB
   ====  =========================================================  ==========
   1     Pure exponential, stage on ideal 2IL and tail sources       0.541
   2     Stage on the bias block's IL copies, at the CCIA's level    0.258
   3     n^2 that grows with VP (N_BEND)                             0.157
   4     Stage fed from the real transconductor tail                 0.028
   5     Complex single-pole OTA in place of a magnitude-only gain   0.0285
   ====  =========================================================  ==========

   Step 5 left the error unchanged but moved the fitted OTA input
   capacitance from -7.96 pF to 1.40 pF. After step 4, ss_cold read
   0.048 dB and ff_hot 0.093 dB.

9.2 Bias copy of 2IL
   The bias block's copy that feeds the diode tail carries 6.7 % more than
   2IL at tt (6.0 % at ss_cold, 7.5 % at ff_hot), so a stage fitted on an
   ideal 2IL read about 0.4 dB high. The stage deck takes dtail and ibias
   from the bias block.

9.3 Stage gain against its tail's driver
   At code 0 the stage reads 0.12 dB more gain on an ideal tail source than
   on M3 through its cascode, at the same I0 and operating point, and the
   difference is gone by code 8. The stage is fitted on the real tail. The
   cause was not analysed.

9.4 Stage ratio against I0
   The stage's gain against I0/(2IL) falls about 0.13 dB an octave at low
   tails, which the inversion-coefficient factor alone cannot follow.
   STAGE_POWER (about 0.988) takes it, and the fit's residue is 0.01 dB.

9.5 OTA gain at 100 Hz
   The OTA's open-loop pole is near 98 Hz, so its gain lags about 45 deg at
   the 100 Hz reference. A magnitude-only finite-gain formula fitted a
   negative input capacitance. The model closes the loop with a complex
   single-pole OTA.

9.6 Servo at low tails
   At ss_cold and low codes the servo's loop gain is below one, so the gain
   never falls 3 dB and a plain high-pass fit stopped. The servo is a shelf
   with loop gain SERVO_SHARE I0/(2IL).

9.7 Control-language traps
   In ngspice, $&vec[i] inside echo fails and a one-point .ac vector cannot
   be indexed. The bench copies each value to a scalar with let first.

9.8 Step scatter at ff_hot
   At ff_hot the channel's step between neighbouring codes scatters between
   1.79 and 2.05 dB while the taps are smooth to 0.13 mV, and this sets the
   worst model error of 0.094 dB at code 6. The cause was not analysed.

9.9 Supply rejection above 10 kHz
   The model's supply path has one zero, and above 10 kHz the transistors
   fall faster (78.6 dB against the model's 84 dB at 100 kHz, tt). This is
   recorded in doc/records/psrr_*.txt and not fixed.

9.10 Parameter overrides in Icarus and Verilator
   iverilog -P on a parameter below the root module is ignored without a
   message, and Verilator's -G reaches only the top. The model bench
   declares the parameters on its own root module and fails when any value
   read back differs.

10. Datasheet records
---------------------

10.1 Gain rises before the output clips
   The compression bench (a 100 Hz tone rising in steps of 2, transistors,
   DAC at code 32) found the gain at code 8 rising by 0.1 dB at 32 uV peak
   and by 13.5 dB at 198 uV before it fell, where a compression was
   expected. Above code 0 the stage's tail I0 exceeds the diodes' 2IL, so
   the diode load runs out of current first and its logarithmic law
   expands the gain. The measurement takes a change of either sign, and
   the datasheet gives the level with its direction (review SR-7).

10.2 Power split by vdd pin
   The power_split bench puts an ammeter in each block's vdd pin inside the
   channel. Its total at tt, 14.653 uW, equals the power row's, and the
   rest after the blocks, 0.077 uW, is the bench's own 2 x 20 nA from vdd.

