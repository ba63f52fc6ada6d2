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
| ib_dac, 6-bit DAC of one unit in common centroid | 6,902 um2 (95 x 72 um) | doc/layout_ib_dac.png |
| gain_stage, pairs, sources, CMFB and servo | 35,852 um2 (160 x 224 um) | doc/layout_gain_stage.png |

## 1. Results

All figures below come from one CI run of `make test` on a clean clone
(`signoff run signoff/linexa.toml`, schematic netlists with estimated wire
loads, no layout yet). Rows with samples were run with mismatch at fixed
seeds, and the typical value gives the range over the samples. The table
lists every row of the specification and the project's own rows.

| Row | Limit | Typical (tt) | Met at tt | Other corners |
|---|---|---|---|---|
| main_tt, channel gain after self-trim | 55.5 to 56.5 dB | 56.06 dB (code 23, 57 clocks) | yes | |
| main_corners | 55.5 to 56.5 dB | 56.06 dB | yes | ss_cold 56.11 dB, ff_hot 55.87 dB |
| gain_trim, held code with mismatch | 55.5 to 56.5 dB | 55.28 to 56.48 dB | no | ff_hot 55.06 to 56.52 dB; ss_cold 7 of 10 held-code operating points fail |
| cal_cycles | at most 64 | 57 | yes | 57 in every run that finished |
| span, code 0 to 15 | 25.5 to 34.5 dB | 28.81 to 29.09 dB | yes | ff_hot 28.52 to 28.74 dB; ss_cold some codes fail to converge |
| step_min | at least 1 dB | 1.79 dB | yes | ff_hot 1.78 dB |
| step_max | at most 3 dB | 2.03 dB | yes | ff_hot 2.02 dB |
| expo_fit, 30 nA to 3 uA | at most 10 % | 4.12 % | yes | ss_cold 4.71 %, ff_hot 4.10 % |
| noise_tt, 1 Hz to 1 kHz at code 15 | at most 6 uVrms | 5.02 uVrms | yes | |
| noise_ss70 | at most 6 uVrms | | | ss at 70 C 5.10 uVrms, met |
| noise stretch rows | at most 4 uVrms | 5.02 uVrms | no (stretch) | ss at 70 C 5.10 uVrms |
| psrr at 1 kHz | at least 50 dB | 85.9 dB worst | yes | ff_hot 89.0 dB; ss_cold some codes fail to converge |
| power at code 15 | at most 30 uW | 13.80 uW | yes | |
| supply_square_stretch | at most 20 uV | 0.015 uV worst of 4 samples | yes (stretch) | |
| pm_ccia | at least 60 deg | 83.8 deg | yes | ff_hot 83.4 deg; ss_cold no operating point |
| pm_cmfb | at least 45 deg | 64.5 deg | yes | ff_hot 63.7 deg; ss_cold no operating point |
| pm_servo | at least 45 deg | 78.7 deg | yes | ff_hot 78.5 deg; ss_cold no operating point |
| startup | at most 100 us | 68.9 us | yes | ss_cold 73.6 us, ff_hot 65.3 us |
| model_gain | at most 0.5 dB | not built | | |
| logic, reset and flow rows | see the specification | not built | | |
| ota_dc rows (own) | at most 10 mV | 1.15 mV worst | yes | ff_hot 0.02 mV; ss_cold up to 870 mV where the operating point failed |
| trim_window (own) | -3.2 to 1.4 dB | -2.81 to 0.02 dB | yes | ff_hot -2.73 to -0.19 dB |
| code_step (own) | -0.2 to 0.2 dB | -0.04 to 0.25 dB | no | |
| port_order, cal_err_clear (own) | 0 | 0 | yes | 0 in every run that finished |

Every unmet row and every part not yet built is listed with its reason in
signoff/pending, which CI prints. The run ends with SIGNOFF OPEN, so nothing
is signed off yet. The open design items are the operating point of the
input amplifier at ss_cold, the spread of the trimmed gain with mismatch and
the gain error after a code change (doc/design_notes.rst, sections 2.4 and
3.9).

The whole CI run (`.ci/run` on a clean clone with an empty HOME, 8 parallel
jobs) took 1337 s of wall time and 162 min of CPU time.

## 2. Operation

The channel's ports are listed below. Logic levels are 0 and vdd.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Electrode inputs, AC coupled through Cin, biased near 0.9 V by the electrodes |
| outp, outn | out | Differential output, common mode near 1.04 V, up to 2 pF each |
| il, ib | in | 20 nA bias currents into the pins |
| vptat | in | PTAT reference, 0.25 V at 300.15 K |
| clk | in | 1 MHz calibration clock, which may stop after done |
| rst_n | in | Reset of the calibration logic, low active |
| gain_set[3:0] | in | Gain code after calibration, 2 dB a step about code 8 |
| done, cal_err | out | Calibration finished, and finished at a rail of the DAC |

After power-up, rst_n must stay low for at least 100 us after vdd, il and ib
are valid, so that every bias and loop has settled before the search starts.
rst_n is released through a two-flop synchroniser, so the logic leaves
reset on the second clock edge after rst_n rises. It then holds code 8, runs
an 8-clock warm-up slot and decides the six DAC bits in 8 clocks each, and
raises done at the 59th clock after rst_n rises. From then on gain_code
follows gain_set, and the clock may be stopped.

## 3. Set-up and use

The project needs these tools on the PATH: ngspice 45 with Verilator for
d_cosim, Magic with the kit's sky130A set-up under PDK_ROOT, Python 3 with
NumPy, GNU make, and `signoff`, the sign-off command
that judges every figure against the locked limits in
signoff/linexa.limits.toml. Only `SIGNOFF PASS`, the last line of
`signoff run`, is a sign-off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending.

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make channel` | Builds the calibration logic for d_cosim and runs the whole channel at typical: power-up, calibration (code and cycles), then the gain of a 20 uVpp 100 Hz tone |
| `make test` | Runs the unit tests of the measurements, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

`make BENCH CORNER=NAME` runs one bench at one corner (for example
`make loops CORNER=ss_cold`), and `make check` runs the unit tests alone.
`make layout` draws the three blocks into build/layout, `make pictures`
writes their pictures with KLayout's Python (`PYTHON_EXE=$PYTHON_EXE`), and
`make crossings` runs one bench a block at the crossings of the ranges,
outside CI. CI runs `.ci/run`, which installs what it needs and calls
`make test`.

## 4. Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, and the top level ip/linexa.spice |
| rtl/ | Calibration logic and its d_cosim wrapper |
| bench/ | The sign-off benches, their shared fixture, the command benches trim and loops, and the crossing corners |
| bench/block/ | Block testbenches and mismatch budget benches run by hand with ngspice |
| layout/ | One Magic script a drawn block |
| measure/ | Figures computed from bench data (fits, noise, margins, settling) |
| tests/ | Unit tests of measure/ and their inputs in tests/cases/ |
| tools/ | Scripts that write the regular netlists, the d_cosim build and the layout pictures |
| signoff/ | The channel's configuration, one configuration a drawn block, the locked limits and the pending list |
| doc/ | Design review, design notes and layout pictures |
