# LINEXA

LINEXA is a fully differential ExG recording channel for SKY130 at 1.8 V
(1.7 to 1.9 V, 0 to 70 C). A capacitively coupled input amplifier gives
40 dB, and a weak-inversion gm-ratio stage follows whose tail current comes
from a three-NMOS exponential transconductor, so the gain moves in
decibel-linear steps of about 2 dB with a 4-bit code. At power-up the
calibration logic holds code 8 and trims the transconductor's bias with a
6-bit current DAC until a current comparator finds the tail at 12.6 times
IL, which sets the channel to 56 dB.

```
                 Cf || pseudo-R
 inp --|Cin|--+--[ ota_fc ]--+-- ap/an --[ gain_stage ]-- outp/outn (2 pF each)
 inn --|Cin|--+   ccia       |            ^ tail I0     ^ CMFB, DC servo (atail = I0/8)
                                          |
 vptat --[ vd_string ]-- vp --[ expo_gm ]-+-- i0c --[ cur_comp ]-- comp
            ^ gain_code       ^ x, If           ^ 12.6 IL (10:63 of 2IL)
            |           [ ib_dac ] <- ib_code   |                  v
            +----------------------------- [ linexa_cal ] <- clk, rst_n, gain_set
 il --[ bias ]-- IL copies, 2IL, OTA bias, cascode references
```

The transconductor, the Ib DAC and the gain stage are drawn in Magic from
the kit's device generators, and every bench simulates their extracted
netlists. The other blocks are simulated as schematics with estimated wire
loads. The drawn blocks are listed below with the area that the sign-off's
extraction reports.

| Block | Area | Picture |
|---|---|---|
| expo_gm, transconductor with its threshold replica | 4,860 um2 (153 x 32 um) | doc/layout_expo_gm.png |
| ib_dac, 6-bit DAC of one w=4 l=8 unit in common centroid | 14,766 um2 (163 x 90 um) | doc/layout_ib_dac.png |
| gain_stage, pairs, sources, CMFB and servo | 35,852 um2 (160 x 224 um) | doc/layout_gain_stage.png |

## 1. Results

All figures below come from one CI run of `.ci/run` on a clean clone with an
empty HOME (`make test`, 8 parallel jobs), the run recorded at the end of
this section. The channel's benches simulate expo_gm, ib_dac and gain_stage
from their extracted layouts (capacitance only) and the other blocks from
their schematics with estimated wire loads. signoff labels such a run "on
the schematic", because four blocks have no layout yet. The block rows come
from each drawn block's own configuration on its extracted layout. Rows with
samples ran with mismatch at fixed seeds, and a range gives the least and
greatest value over the samples.

The table lists every row of the specification and the project's own rows.
doc/datasheet.rst gives the same figures as a datasheet, with the gain
error before calibration, the compression levels, the noise breakdown and
the power of each block.

| Row | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| gain_trim, held code, 10 samples | 55.5 to 56.5 dB | 55.83 to 56.24 dB | 55.80 to 56.26 dB | 55.84 to 56.28 dB | yes |
| cal_cycles, 10 samples | at most 64 | 59 | 59 | 59 | yes |
| span, code 0 to 15, 10 samples | 25.5 to 34.5 dB | 28.96 to 29.26 dB | 28.86 to 29.20 dB | 28.81 to 29.07 dB | yes |
| step_min, 10 samples | at least 1 dB | 1.79 dB | 1.73 dB | 1.74 dB | yes |
| step_max, 10 samples | at most 3 dB | 2.09 dB | 2.10 dB | 2.08 dB | yes |
| expo_fit, 30 nA to 3 uA | at most 10 % | 4.00 % | 4.67 % | 3.90 % | yes |
| noise_tt, noise_ss70, 1 Hz to 1 kHz, code 15 | at most 6 uVrms (stretch 4) | 2.99 uVrms | 3.18 uVrms at 70 C | | yes, stretch met |
| psrr at 1 kHz, 10 samples | at least 50 dB | 89.4 dB | 66.9 dB | 95.2 dB | yes |
| power at code 15 | at most 30 uW | 14.65 uW | | | yes |
| supply_square_stretch, 4 samples | at most 20 uV | 0.008 uV | | | yes (stretch) |
| main_tt, main_corners, channel after self-trim | 55.5 to 56.5 dB | 55.89 dB | 55.84 dB | 55.80 dB | yes |
| pm_ccia | at least 60 deg | 85.3 deg | 75.0 deg | 89.6 deg | yes |
| pm_cmfb | at least 45 deg | 62.3 deg | 64.5 deg | 61.0 deg | yes |
| pm_servo | at least 45 deg | 80.7 deg | 93.7 deg | 80.7 deg | yes |
| startup | at most 100 us | 67.8 us | 75.4 us | 62.3 us | yes |
| model_gain, model against transistors, worst of 16 codes | at most 0.5 dB | 0.029 dB | 0.048 dB | 0.094 dB | yes |
| logic_failures, logic_checks (logic bench, RTL around the model) | 0 failures, at least 100 checks | 0 of 28,363 | | | yes |
| reset_unknowns (Icarus, synthesised netlist, kit cells) | 0 bits | 0 | | | yes |
| route_violations, derate (stock OpenROAD flow) | 0, at least 5 % | 0, 5.0 % | | | yes |
| setup_slow, hold_slow (ss -40 C 1.60 V) | at least 0 ns | 47.78, 0.604 ns | | | yes |
| setup_fast, hold_fast (ff -40 C 1.95 V) | at least 0 ns | 49.42, 0.112 ns | | | yes |
| ota_dc rows (own), every bench | at most 10 mV | 0.019 mV worst | 0.069 mV worst | 0.0002 mV worst | yes |
| dc_path (own) | at most 1e13 ohm | 4.75e12 ohm | 2.24e12 ohm | 0.96e12 ohm | yes |
| band_edge (own) | at most 1 Hz | 0.12 Hz | 0.21 Hz | 0.66 Hz | yes |
| trim_window (own), 10 samples | -3.2 to 1.4 dB | -2.18 to 0.15 dB | -1.75 to 0.87 dB | -2.64 to -0.55 dB | yes |
| code_step (own), 4 samples | -0.2 to 0.2 dB | -0.04 to 0.13 dB | | | yes, on its own draw (see below) |
| port_order, cal_err_clear (own), 10 samples | 0 | 0 | 0 | 0 | yes |
| expo_gm: expo_fit on the block alone | at most 10 % | 4.18 % | 4.66 % | 4.44 % | yes |
| gain_stage: stage_gain at I0 = 12.6 IL | 15.85 to 16.19 dB | 16.12 dB | 16.14 dB | 16.07 dB | yes |
| ib_dac: dnl, 4 samples | at most 0.5 LSB | 0.10 to 0.19 LSB | 0.10 to 0.21 LSB | 0.08 to 0.17 LSB | yes |
| ib_dac: dac_settle | at most 0.5 % | 0.29 % | 0.27 % | 0.29 % | yes |

The three drawn blocks pass DRC, LVS and extraction in their own
configurations. Four planted faults are caught: the layout fault
tests/faults/expo_well_contact.patch by LVS, the circuit fault
tests/faults/ota_comp_cap.patch by pm_cmfb (4.18 deg), the wrong string tap
tests/faults/string_tap.patch by model_gain (1.71 dB) and the logic fault
tests/faults/cal_trial_kept.patch by logic_failures (1,543 failed checks).
Every row is met, signoff/pending lists nothing, and all four
configurations, expo_gm, gain_stage, ib_dac and linexa, end with SIGNOFF
PASS.

The code_step row meets its limit on its own four samples, but a run of
eight other samples at tt (signoff sim with seed 2, before the DAC's
units were enlarged) read up to 0.33 dB with two of eight outside, so its
margin is thin (doc/design_notes.rst, 3.9). No row bounds the channel's
linearity, and the datasheet's section 6 gives its compression levels.

The figures above come from the run of `.ci/run` on commit e4ba7d7,
which took 1685 s (28.1 minutes) of wall time for `make test` on 8 cores,
with 195.6 minutes of user and 2.6 minutes of system CPU time. The
channel's configuration took 1422 s for its rows and 155 s for its three
faults. A run on commit 387d536 (the datasheet, its records and two
record targets added) gave every figure the same in 1597 s (26.6
minutes), and a run on commit bcdf30a (three refactors of the model
fits, the deck checks and the record pictures, with the same outputs)
gave every figure the same again in 1641 s (27.4 minutes), with 183.8
minutes of user and 2.2 minutes of system CPU time. The last run, on
commit 2d667ab (README.md and doc/ only), gave every figure the same in
850 s (14.2 minutes), with 95.6 minutes of user and 2.6 minutes of system
CPU time; why it took about half the time of the runs before was not
analysed.
The run before the model, logic, reset and flow benches were added
(commit ff0d3ef) took 1551 s on the same analog design, and every analog
figure is unchanged.

## 2. Operation

The channel's ports are listed below. Logic levels are 0 and vdd.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Electrode inputs, AC coupled through Cin, biased near 0.9 V by the electrodes |
| outp, outn | out | Differential output, common mode near 1.04 V, 2 pF each |
| il, ib | in | 20 nA bias currents into the pins |
| vptat | in | PTAT reference, 0.25 V at 300.15 K |
| clk | in | 1 MHz calibration clock, which may stop after done |
| rst_n | in | Reset of the calibration logic, low active |
| gain_set[3:0] | in | Gain code after calibration, 2 dB a step about code 8 |
| done, cal_err | out | Calibration finished, and finished at a rail of the DAC |

After power-up, rst_n must stay low for at least 100 us after vdd, il and ib
are valid, so that every loop has settled before the search starts.
The startup row holds with the electrodes' common mode rising with vdd, and
with the electrodes already at 0.9 V when vdd rises the input amplifier's
output common mode settles later than 100 us at ss_cold (datasheet section
3.1).
rst_n is released through a two-flop synchroniser, so the logic leaves
reset on the second clock edge after rst_n rises. It then holds code 8, runs
an 8-clock warm-up slot and decides the six DAC bits in 8 clocks each, and
raises done at the 59th clock after rst_n rises. From then on gain_code
follows gain_set, and the clock may be stopped.

## 3. Model

model/linexa_model.sv is a real-number SystemVerilog model of the channel
that Icarus (`iverilog -g2012`) and Verilator (`--binary --timing`) both
read. Its ports are listed below, in order.

| Port | Direction | Type | Function |
|---|---|---|---|
| inp, inn | in | real | Electrode voltages, V |
| vdd | in | real | Supply, V |
| il, ib | in | real | Bench currents IL and Ib into the pins, A |
| vptat | in | real | PTAT voltage, V, which sets the model's temperature |
| gain_code | in | logic [3:0] | Gain code |
| ib_code | in | logic [5:0] | DAC code, 32 at reset |
| cal | in | logic | Calibration running: M3's current goes to the comparator, and M2 holds the tail at the same I0 |
| cmp_rst | in | logic | Comparator auto-zero |
| outp, outn | out | real | Outputs about 0.9 V, through the band in time steps of STEP_S |
| i0 | out | real | Tail current I0 of the transconductor, A |
| comp | out | logic | Low while cal is high and I0 exceeds 12.6 IL, high otherwise, x during cmp_rst |

I0 is I_SCALE IL (IL/Ib)^(1/N_DAC) exp(VP/(N^2 UT (1 + N_BEND VP))), with
Ib = 10 ib (32 + ib_code)/64 and VP on the string's linear law, offset by
I0_OFFSET_DB, which stands for mismatch and is not fitted. The gain is the
input amplifier's Cin/Cf closed by a single-pole OTA, times
K_STAGE (I0/(2 IL))^STAGE_POWER with EKV's inversion factor of the pair.
The band holds the pseudo-resistors' high-pass with Cf, the DC servo, the
input amplifier's closed-loop pole and the stage's output pole. Functions
give the gain (gain_db), the input-referred noise density and its
integral (noise_density, noise_rms) and PSRR (psrr_db). Every quantity is
a parameter whose default is the model bench's fit at tt.

The model bench (bench/model.py, CI row model_gain) fits the parameters at
each corner from its own block runs: the string's taps at all codes, a
sweep of VP and five DAC codes on the transconductor, the input amplifier
with its noise, the gain stage on its transconductor and bias at seven
tails, and the channel's supply rejection at code 8. It then runs the model
under Icarus and compares its gain at 100 Hz with the channel's .ac at all
16 codes. One run took 75 to 90 s of CPU time on one thread at the three
corners.

`make records` (or `make records RECORD_CORNERS=tt`, with -j 2 at most)
runs the same fits with the channel's band, noise and supply rejection
over frequency, and writes the tables of doc/records, which name the run
and the netlist that made them. `make plots` draws doc/model_gain.png,
doc/model_expo.png, doc/model_noise.png and doc/model_psrr.png from them.
In those records at 1 Hz to 1 kHz and code 15 the model reads 2.96, 3.02
and 3.22 uVrms against the transistors' 3.00, 3.02 and 3.31 uVrms at tt,
ss_cold and ff_hot. Its band follows the channel within 0.41 dB from
0.1 Hz to 10 kHz at codes 0, 8 and 15, and its PSRR within 0.86 dB up
to 10 kHz but not above, where the supply path has more poles than the
model's one.

## 4. Set-up and use

The project needs these tools on the PATH: ngspice 45 with Verilator for
d_cosim, Magic with the kit's sky130A set-up under PDK_ROOT, Python 3 with
NumPy, GNU make, Yosys with its built-in read_slang, Icarus Verilog (also
for the model bench), OpenROAD and KLayout with the OpenROAD flow scripts
under FLOW_HOME, and `signoff`, the sign-off command
that judges every figure against the locked limits in
signoff/linexa.limits.toml. Only `SIGNOFF PASS`, the last line of
`signoff run`, is a sign-off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending.

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make channel` | Synthesises the calibration logic, builds its gates for d_cosim and runs the whole channel at typical: power-up, calibration (code and cycles), then the gain of a 20 uVpp 100 Hz tone |
| `make test` | Runs the unit tests of the measurements, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

`make BENCH CORNER=NAME` runs one bench at one corner (for example
`make loops CORNER=ss_cold`), and `make check` runs the unit tests alone.
`make synth` writes the gate-level netlist build/synth/linexa_cal.v, and
`make cosim` builds it into build/cosim/linexa_cal.so for d_cosim.
`make layout` draws the three blocks into build/layout, `make pictures`
writes their pictures with KLayout's Python (`PYTHON_EXE=$PYTHON_EXE`), and
`make crossings` runs one bench a block at the crossings of the ranges,
outside CI. `make flow` takes the calibration logic through the stock
OpenROAD flow into build/flow, as the flow bench does in CI. The record
pictures need matplotlib, which CI does not install (`python3 -m pip
install matplotlib`, then `make plots`). Three more targets write the
datasheet's records outside CI: `make datasheet-records` runs the power
split and compression benches at the three corners (the compression bench
takes about 19 CPU minutes a corner), and after a `make test`,
`make trim-record` writes the gain before and after calibration of its trim
runs (doc/records/trim.txt, doc/trim.png) and `make logic-power` the routed
logic's power (doc/records/logic_power.txt). CI runs `.ci/run`, which
installs what it needs and calls `make test`.

## 5. Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, and the top level ip/linexa.spice |
| rtl/ | Calibration logic and its d_cosim wrapper |
| model/ | Real-number model of the channel |
| synth/ | Yosys script that maps the calibration logic to sky130_fd_sc_hd |
| flow/ | The calibration logic's flow configuration, SDC and run script for the stock OpenROAD flow |
| bench/ | The sign-off benches, their shared fixture, the command benches trim, loops and model, the logic bench and reset test, the records benches and the crossing corners |
| bench/block/ | Block testbenches and mismatch budget benches run by hand with ngspice |
| layout/ | One Magic script a drawn block |
| measure/ | Figures computed from bench data (fits, noise, margins, settling, routed timing, model parameters) |
| tests/ | Unit tests of measure/ and the bench runners, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| tools/ | Scripts that write the regular netlists, the d_cosim build, the layout pictures, the records and their pictures |
| signoff/ | The channel's configuration, one configuration a drawn block, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes, layout and record pictures, and doc/records, the recorded runs behind the datasheet |
