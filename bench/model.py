# ==============================================================================
# model.py -- model parameters from block runs, then model against transistors
# ==============================================================================
"""The model bench: block decks fit the model's parameters, and the model meets the channel's .ac."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

from measure import MeasureError, data, modelfit
from . import ngspice

BENCH = Path(__file__).resolve().parent
MODEL = ngspice.ROOT / "model" / "linexa_model.sv"

CODES = range(16)
DAC_CODES = (0, 16, 32, 48, 63)
RESET_CODE = 32
BENCH_IL = 20e-9
BENCH_IB = 20e-9
UNITS, BELOW = 23, 2
K_OVER_Q = 8.617333262e-5
T_REF = 300.15
STAGE_CODES = (-2, 1, 4, 7, 10, 13, 16)
SIGNAL_HZ = 100.0
PSRR_HZ = 1e3
NOISE_LOW, NOISE_HIGH = 1.0, 1e3
MODEL_STEP_S = 10e-6
C_IN, C_F = 30e-12, 0.3e-12
SWEEP_BELOW, SWEEP_ABOVE, SWEEP_STEP = -0.11, 0.10, 0.0075


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def head(title, header_path, netlist):
    return [title, f".include {header_path}", ngspice.circuit(netlist)]


SUPPLY = ["vsupply supply 0 {vdd}", "rsupply supply vdd 1"]
CURRENTS = ["iil vdd il 20n", "ril vdd il 1g", "iib vdd ib 20n", "rib vdd ib 1g"]
PTAT = "0.25*(temper+273.15)/300.15"

# Bias outputs that a block deck does not use each feed a PMOS diode, as in the blocks they bias.
def diode_loads(nets):
    return [f"xload_{net} {net} {net} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58"
            for net in nets]


def taps_deck(header_path, netlist):
    """Sixteen strings, each held at one code with its own PTAT source, If drawn from each tap line."""
    lines = head("LINEXA model: tap voltage at every gain code", header_path, netlist) + SUPPLY
    lines += [f"bptat ptat 0 v = {PTAT}", "vhigh high_src 0 {vdd}", "vlow low_src 0 0",
              "rhigh high_src high 1k", "rlow low_src low 1k"]
    for code in CODES:
        bits = " ".join("high" if code >> bit & 1 else "low" for bit in (3, 2, 1, 0))
        lines += [f"rptat{code} ptat vptat{code} 1k",
                  f"xstring{code} vdd 0 vptat{code} {bits} vp{code} vd_string",
                  f"iif{code} vdd vp{code} 20n", f"rif{code} vdd vp{code} 1g"]
    lines += [".control", "set noaskquit", "op", "let vptat_level = v(ptat)", 'echo "vptat = $&vptat_level"']
    lines += [f'let tap = v(vp{code})\necho "tap_c{code:02d} = $&tap"' for code in CODES]
    return "\n".join(lines + [".endc", ".end"])


def expo_deck(header_path, netlist, tap8, level):
    """The transconductor with its DAC and bias as in bench/expo.spice: a sweep of VP, then DAC codes at tap 8.

    The replica pairs' gates sit at level, the input amplifier's output common mode.
    """
    lines = head("LINEXA model: I0 against VP and the DAC code", header_path, netlist) + SUPPLY + CURRENTS
    lines += [".param ib_code=32"]
    lines += [f"vb{bit} d_b{bit} 0 {{vdd*(floor(ib_code/{2 ** bit})-2*floor(ib_code/{2 ** (bit + 1)}))}}"
              for bit in range(6)]
    lines += [f"rb{bit} d_b{bit} b{bit} 1k" for bit in range(6)]
    lines += ["xbias vdd 0 il iota igs idt iif icmp vcasc bias",
              "xdac  vdd 0 ib b5 b4 b3 b2 b1 b0 x ib_dac",
              "xexpo vdd 0 vp iif x tail atail i0c 0 vcasc expo_gm"]
    # Input pair and servo pair replicas on the tails, at the input amplifier's output level
    lines += ["xpair1 dpair vcmn tail  tail  sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6",
              "xpair2 dpair vcmn tail  tail  sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6",
              "xaux1  daux  vcmn atail atail sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6",
              "xaux2  daux  vcmn atail atail sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6",
              f"vcmsrc vcmn 0 {level:.6g}", "vpair dpair 0 1.2", "vaux daux 0 1.2", "vcomp i0c 0 0.9"]
    lines += diode_loads(["iota", "igs", "idt", "icmp"])
    # The sweep rides on the code-8 tap, so the DAC runs sit there at the sweep source's rest value.
    lines += [f"btap8 tap8 0 v = {tap8}", "vsweep tap tap8 0", "rtap tap vp 30k"]
    lines += [".control", "set noaskquit", "set numdgt=12",
              f"dc vsweep {SWEEP_BELOW} {SWEEP_ABOVE} {SWEEP_STEP}",
              "let i0 = -i(vpair)", "let vp_level = v(vp)", "wrdata model_expo.txt vp_level i0", "destroy all"]
    for code in DAC_CODES:
        lines += [f"alterparam ib_code = {code}", "reset", "op", "let i0 = -i(vpair)", f'echo "i0_dac{code:02d} = $&i0"',
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end"])


CCIA_CONDUCTANCE = " + ".join(f"@m.xccia.xnet.{device}.msky130_fd_pr__pfet_01v8[{part}]"
                              for device in ("xpr{side}", "xsw{side}") for part in ("gds", "gbd"))


def ccia_deck(header_path, netlist):
    """The input amplifier on the real bias with the electrodes' 10 kOhm, loaded by the gain stage's pair."""
    lines = head("LINEXA model: input amplifier gain, band and noise", header_path, netlist) + SUPPLY
    lines += ["iil vdd il 20n", "ril vdd il 1g", ".options sparse",
              "xbias vdd 0 il iota igs idt iif icmp vcasc bias",
              "vset d_settle 0 0", "rset d_settle settle 1k",
              "vcm cm 0 0.9", "vsig sp cm dc 0 ac 1", "vsn sn cm 0", "rinp sp inp 10k", "rinn sn inn 10k",
              "xccia vdd 0 inp inn ap an iota settle ccia",
              "xlp dpair ap vgs 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6",
              "xln dpair an vgs 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.2 as=10.2 pd=74.6 ps=74.6",
              "vdpair dpair 0 1.2", "vvgs vgs 0 0.35", "cwp ap 0 30f", "cwn an 0 30f"]
    lines += diode_loads(["igs", "idt", "iif", "icmp"])
    lines += [".control", "set noaskquit", "set numdgt=12", "op",
              f"let g_p = {CCIA_CONDUCTANCE.format(side='p')}",
              f"let g_n = {CCIA_CONDUCTANCE.format(side='n')}",
              'echo "g_pseudo_p = $&g_p"', 'echo "g_pseudo_n = $&g_n"',
              "let level = (v(ap) + v(an))/2", 'echo "ccia_out_cm = $&level"',
              "ac dec 10 0.01 10meg",
              "let gain = db(v(ap) - v(an)) - db(v(sp) - v(sn))",
              "let ota = (v(ap) - v(an))/(v(xccia.gp) - v(xccia.gn))",
              "let ota_real = real(ota)", "let ota_imaginary = imag(ota)",
              "wrdata model_ccia_ac.txt gain",
              f"meas ac ota_re find ota_real at={SIGNAL_HZ:g}",
              f"meas ac ota_im find ota_imaginary at={SIGNAL_HZ:g}",
              'echo "ota_100_re = $&ota_re"', 'echo "ota_100_im = $&ota_im"',
              "destroy all",
              f"noise v(ap, an) vsig dec 10 {NOISE_LOW:g} {NOISE_HIGH:g}",
              "setplot noise1", "wrdata model_ccia_noise.txt inoise_spectrum"]
    return "\n".join(lines + [".endc", ".end"])


def stage_deck(header_path, netlist, level, vptat):
    """The gain stage on its real tail: transconductor, DAC at its reset code and bias block, 2 pF a side.

    The tap voltage steps across the codes' range through the string's 30 kOhm. A probe on the tail
    line reads I0 at each step. The inputs sit at level, the input amplifier's output common mode,
    through 1 MOhm as in bench/stage.spice. An ideal tail source read about 0.12 dB more gain at
    code 0 than M3 through its cascode, so the stage is fitted on M3.
    """
    lines = head("LINEXA model: gain stage against its tail current", header_path, netlist) + SUPPLY + CURRENTS
    lines += ["xbias vdd 0 il iota igs idt iif icmp vcasc bias",
              "xdac  vdd 0 ib vdd 0 0 0 0 0 x ib_dac",
              "xexpo vdd 0 vp iif x i0 atail i0c 0 vcasc expo_gm", "vcomp i0c 0 0.9",
              "vprobe i0 tail 0", "vtap tap 0 0", "rtap tap vp 30k",
              f"vsp sp 0 dc {level:.6g} ac 0.5", f"vsn sn 0 dc {level:.6g} ac 0.5 180",
              "rinp sp inp 1meg", "rinn sn inn 1meg",
              "vset d_settle 0 0", "rset d_settle settle 1k", "cloadp outp 0 2p", "cloadn outn 0 2p",
              "vdtail idt dtail 0",
              "xdut vdd 0 inp inn outp outn tail atail dtail igs settle gain_stage"]
    lines += diode_loads(["iota", "icmp"])
    taps = [(BELOW + code) / UNITS * vptat for code in STAGE_CODES]
    step = taps[1] - taps[0]
    lines += [".control", "set noaskquit", "set numdgt=12",
              f"dc vtap {taps[0]:.9g} {taps[-1] + step / 2:.9g} {step:.9g}",
              "let i0 = -i(vprobe)", "let dtail = -i(vdtail)"]
    for index in range(len(taps)):
        lines += [f"let i0_{index} = i0[{index}]", f"let dtail_{index} = dtail[{index}]",
                  f'echo "stage_i0_{index} = $&i0_{index}"', f'echo "dtail_{index} = $&dtail_{index}"']
    lines += ["destroy all"]
    for index, tap in enumerate(taps):
        lines += [f"alter vtap dc = {tap:.9g}",
                  "ac dec 5 1e-6 10meg",
                  "let gain = db(v(outp) - v(outn)) - db(v(inp) - v(inn))",
                  f"wrdata model_stage_{index}.txt gain", "destroy all"]
    return "\n".join(lines + [".endc", ".end"])


def channel_deck(header_path, netlist):
    """The channel as bench/span.spice: .ac at 100 Hz at every code, and a supply run at code 8."""
    lines = head("LINEXA model: channel gain at every code and supply rejection", header_path, netlist)
    lines += [(BENCH / "fixture.spice").read_text(), (BENCH / "levels.spice").read_text()]
    lines += ["vsupply supply 0 dc {vdd} ac {ac_supply}", "vcm cm 0 0.9",
              "vsp sp cm dc 0 ac {ac_signal/2}", "vsn sn cm dc 0 ac {ac_signal/2} 180",
              ".param ac_supply=0 ac_signal=1", ".control", "set noaskquit", "set numdgt=12"]
    for code in CODES:
        lines += [f"alterparam gain_code = {code}", "reset"]
        if code == 8:
            # Code 8's sweep also gives the signal run of the supply rejection.
            lines += [f"ac dec 1 {PSRR_HZ / 10:g} {PSRR_HZ * 10:g}", "let signal = db(v(outp) - v(outn))",
                      "wrdata model_psrr_signal.txt signal"]
        else:
            lines += [f"ac lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}"]
        lines += ["let gain = db(v(outp) - v(outn)) - db(v(sp) - v(sn))",
                  "let gain_100 = gain[0]" if code == 8 else "let gain_100 = gain",
                  f'echo "channel_c{code:02d} = $&gain_100"', "destroy all"]
    lines += ["alterparam gain_code = 8", "alterparam ac_supply = 1", "alterparam ac_signal = 0", "reset",
              f"ac dec 1 {PSRR_HZ / 10:g} {PSRR_HZ * 10:g}", "let supply = db(v(outp) - v(outn))",
              "wrdata model_psrr_supply.txt supply", "destroy all"]
    return "\n".join(lines + [".endc", ".end"])


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------
def pairs(path, count):
    """The columns of a wrdata file of count vectors, with each vector's scale column dropped."""
    columns = data.columns(path, 2 * count)
    return [columns[0]] + [columns[2 * index + 1] for index in range(count)]


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def thermal_voltage(temp_c):
    return K_OVER_Q * (temp_c + 273.15)


def fit_parameters(folder, temp_c, logs):
    """Every fitted parameter of the model, from the block decks' output alone."""
    ut = thermal_voltage(temp_c)
    vptat = 0.25 * (temp_c + 273.15) / T_REF
    found, figures = {}, {}

    # String: the design's linear law with a fitted scale and offset
    taps = ngspice.needed(logs["taps"], [f"tap_c{code:02d}" for code in CODES] + ["vptat"], "taps")
    law = [(BELOW + code) / UNITS * taps["vptat"] for code in CODES]
    found["VP_SCALE"], found["VP_OFFSET"] = modelfit.linear_law(law, [taps[f"tap_c{code:02d}"] for code in CODES],
                                                                 "tap voltages")

    # Transconductor: slope from the VP sweep, DAC exponent from the codes
    volts, amps = pairs(Path(folder) / "model_expo.txt", 2)[1:]
    slope, bend, intercept = modelfit.exponential_law(volts, amps, "I0 against VP")
    found["N"] = modelfit.slope_factor(slope, ut)
    found["N_BEND"] = bend
    dac = ngspice.needed(logs["expo"], [f"i0_dac{code:02d}" for code in DAC_CODES], "expo")
    exponent, _ = modelfit.power_law([32 + code for code in DAC_CODES], [dac[f"i0_dac{code:02d}"] for code in DAC_CODES],
                                     "I0 against the DAC code")
    if exponent >= 0:
        raise MeasureError(f"I0 rises with the DAC's Ib (exponent {exponent:.3g}); it must fall")
    found["N_DAC"] = -1 / exponent
    ib_dac = 10 * BENCH_IB * (32 + RESET_CODE) / 64
    found["I_SCALE"] = math.exp(intercept) / (BENCH_IL * (BENCH_IL / ib_dac) ** (1 / found["N_DAC"]))

    # Gain stage: gain law and output pole against the tail, servo
    stage = ngspice.needed(logs["stage"], [f"{name}_{index}" for index in range(len(STAGE_CODES))
                                           for name in ("stage_i0", "dtail")], "stage")
    tails, gains, poles, sweeps = [], [], [], []
    for index in range(len(STAGE_CODES)):
        frequencies, gain = pairs(Path(folder) / f"model_stage_{index}.txt", 1)
        tails.append(stage[f"stage_i0_{index}"])
        poles.append(modelfit.upper_edge(frequencies, gain, SIGNAL_HZ, f"stage band at {tails[-1]:.3g} A"))
        gains.append(10 ** (float(log_interp(SIGNAL_HZ, frequencies, gain)) / 20))
        sweeps.append((frequencies, gain))
    found["K_STAGE"], found["STAGE_POWER"], found["I_SPEC_PAIR"] = modelfit.stage_law(tails, gains, BENCH_IL)
    figures["dtail_ratio"] = stage["dtail_0"] / (2 * BENCH_IL)
    ratios = [tail / (2 * BENCH_IL) for tail in tails]
    pole_slope, pole_rest = modelfit.linear_law(ratios, poles, "stage pole against I0")
    if pole_rest <= 0:
        raise MeasureError(f"the stage pole extrapolates to {pole_rest:.3g} Hz at zero tail")
    found["POLE_I0"] = pole_slope / pole_rest
    found["C_STAGE"] = BENCH_IL / (found["N"] * ut) / (2 * math.pi * pole_rest) - 2e-12
    found["SERVO_SHARE"], found["F_SERVO"] = modelfit.servo_law(ratios, sweeps, SIGNAL_HZ, "servo")

    # Input amplifier: OTA pole from its gain at 100 Hz, and the input capacitance that closes the loop
    frequencies, gain = pairs(Path(folder) / "model_ccia_ac.txt", 1)
    found["F_HIGHPASS"], figures["ccia_upper_hz"] = modelfit.band_edges(frequencies, gain, SIGNAL_HZ,
                                                                      "input amplifier band")
    ccia = ngspice.needed(logs["ccia"], ["ota_100_re", "ota_100_im", "g_pseudo_p", "g_pseudo_n"], "ccia")
    open_loop, found["F_OTA"] = modelfit.single_pole(SIGNAL_HZ, ccia["ota_100_re"], ccia["ota_100_im"], "OTA gain")
    found["A0_DB"] = 20 * math.log10(open_loop)
    closed = 10 ** (float(log_interp(SIGNAL_HZ, frequencies, gain)) / 20)
    inverse_beta = modelfit.noise_gain(closed, C_IN / C_F, ccia["ota_100_re"], ccia["ota_100_im"], "input amplifier")
    found["C_OTA"] = C_F * inverse_beta - C_IN - C_F
    found["G_PSEUDO"] = (ccia["g_pseudo_p"] + ccia["g_pseudo_n"]) / 2

    # Noise of the amplifier without its pseudo-resistors, which .noise leaves silent
    frequencies, density = pairs(Path(folder) / "model_ccia_noise.txt", 1)
    found["NOISE_WHITE"], found["NOISE_CORNER"] = modelfit.noise_law(frequencies, density, "input noise")

    # Supply rejection at 1 kHz and its slope over the decade above
    frequencies, signal = pairs(Path(folder) / "model_psrr_signal.txt", 1)
    _, supply = pairs(Path(folder) / "model_psrr_supply.txt", 1)
    if len(frequencies) != 3 or len(supply) != 3:
        raise MeasureError("the supply rejection runs need three frequencies each")
    rejection = [s - v for s, v in zip(signal, supply)]
    found["PSRR_DB"] = rejection[1]
    found["F_PSRR"] = modelfit.rejection_zero(frequencies[1], rejection[1], frequencies[2], rejection[2])
    figures["ccia_gain_db"] = 20 * math.log10(closed)
    return found, figures, vptat


def log_interp(x, xs, ys):
    """ys at x, interpolated in log frequency."""
    return numpy.interp(math.log(x), numpy.log(xs), ys)


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
MODEL_BENCH = """\
`timescale 1ns / 1ps
module model_bench;
{parameters}
    parameter real VDD_LEVEL = 1.8;
    parameter real VPTAT_LEVEL = 0.25;

    real inp, inn, vdd, il, ib, vptat, outp, outn, i0;
    logic [3:0] gain_code;
    logic [5:0] ib_code;
    logic cal, cmp_rst, comp;

    linexa_model #(
{overrides}
    ) dut (.inp(inp), .inn(inn), .vdd(vdd), .il(il), .ib(ib), .vptat(vptat), .gain_code(gain_code),
           .ib_code(ib_code), .cal(cal), .cmp_rst(cmp_rst), .outp(outp), .outn(outn), .i0(i0), .comp(comp));

{body}
endmodule
"""

TONE_BODY = """\
    localparam real AMPLITUDE = 10.0e-6;
    localparam real TWO_PI = 6.28318530717959;
    localparam integer PER_PERIOD = {per_period};
    integer code, step, total;
    real phase, in_phase, quadrature, gain;

    initial begin
{echo}
        vdd = VDD_LEVEL; vptat = VPTAT_LEVEL; il = {il}; ib = {ib};
        cal = 1'b0; cmp_rst = 1'b0; ib_code = 6'd{reset_code}; gain_code = 4'd0;
        inp = 0.9; inn = 0.9;
        #({step_ns} * 3);
        total = 0;
        for (code = 0; code < 16; code = code + 1) begin
            gain_code = code[3:0];
            in_phase = 0.0;
            quadrature = 0.0;
            for (step = 0; step < 3 * PER_PERIOD; step = step + 1) begin
                phase = TWO_PI * total / PER_PERIOD;
                inp = 0.9 + AMPLITUDE / 2.0 * $sin(phase);
                inn = 0.9 - AMPLITUDE / 2.0 * $sin(phase);
                #({step_ns});
                if (step >= PER_PERIOD) begin
                    in_phase = in_phase + (outp - outn) * $sin(phase);
                    quadrature = quadrature + (outp - outn) * $cos(phase);
                end
                total = total + 1;
            end
            gain = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / (2 * PER_PERIOD) / AMPLITUDE;
            $display("model_c%02d = %.6f", code, 20.0 * $log10(gain));
        end
        $finish;
    end"""


def run_model(folder, name, parameters, body, vdd, vptat):
    """Compiles the model under Icarus with the parameters as -P overrides around body, runs it, returns its output.

    body is the bench's own code, formatted with {echo}, which prints every parameter back as the model
    holds it. Icarus ignores an override that names no parameter of a root module, so each echo must
    match what was passed.
    """
    values = dict(parameters, STEP_S=MODEL_STEP_S, VDD_LEVEL=vdd, VPTAT_LEVEL=vptat)
    names = [key for key in values if key not in ("VDD_LEVEL", "VPTAT_LEVEL")]
    text = MODEL_BENCH.format(
        parameters="\n".join(f"    parameter real {key} = 0.0;" for key in names),
        overrides=",\n".join(f"        .{key}({key})" for key in names),
        body=body.replace("{echo}", "\n".join(f'        $display("echo_{key} = %.9e", dut.{key});' for key in names)))
    source = Path(folder) / f"{name}.sv"
    source.write_text(text)
    binary = Path(folder) / f"{name}.vvp"
    compile_step = ["iverilog", "-g2012", "-o", str(binary)]
    compile_step += [f"-Pmodel_bench.{key}={value:.12g}" for key, value in values.items()] + [str(MODEL), str(source)]
    for step, log in ((compile_step, "compile"), (["vvp", "-n", str(binary)], "run")):
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=600)
        (Path(folder) / f"{name}_{log}.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise ngspice.SimulationError(f"{step[0]} failed: {(done.stdout + done.stderr).strip()[:300]}")
    printed = ngspice.values(done.stdout)
    for key in names:
        echoed = printed.get(f"echo_{key.lower()}")
        if echoed is None or not math.isclose(echoed, values[key], rel_tol=1e-6, abs_tol=1e-30):
            raise ngspice.SimulationError(f"the model did not take {key} = {values[key]:.6g}")
    return done.stdout


def model_gains(folder, parameters, vdd, vptat):
    """The model's gain at 100 Hz at every code, DAC at its reset code, from a tone through its band sections."""
    body = TONE_BODY.format(per_period=round(1 / (SIGNAL_HZ * MODEL_STEP_S)), step_ns=f"{MODEL_STEP_S * 1e9:g}",
                            il=BENCH_IL, ib=BENCH_IB, reset_code=RESET_CODE, echo="{echo}")
    printed = ngspice.values(run_model(folder, "model_bench", parameters, body, vdd, vptat))
    missing = [code for code in CODES if f"model_c{code:02d}" not in printed]
    if missing:
        raise ngspice.SimulationError(f"the model run printed no gain at codes {missing}")
    return [printed[f"model_c{code:02d}"] for code in CODES]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def corner():
    """The header, netlist, run folder, temperature and supply that signoff gives this run."""
    header_path, netlist, folder = ngspice.environment()
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not (math.isfinite(temp_c) and math.isfinite(vdd)):
        raise ngspice.SimulationError("SIGNOFF_TEMP and SIGNOFF_VDD must be set by signoff")
    return header_path, netlist, folder, temp_c, vdd


def measure(header_path, netlist, folder, temp_c, vdd):
    """Block decks, fits, the model run and the channel run: parameters, figures, model and channel gains."""
    vptat = 0.25 * (temp_c + 273.15) / T_REF
    tap8 = vptat * (BELOW + 8) / UNITS
    logs = {"ccia": ngspice.run(folder, "model_ccia", ccia_deck(header_path, netlist))}
    level = ngspice.needed(logs["ccia"], ["ccia_out_cm"], "ccia")["ccia_out_cm"]
    logs["taps"] = ngspice.run(folder, "model_taps", taps_deck(header_path, netlist))
    logs["expo"] = ngspice.run(folder, "model_expo", expo_deck(header_path, netlist, tap8, level))
    logs["stage"] = ngspice.run(folder, "model_stage", stage_deck(header_path, netlist, level, vptat))
    logs["channel"] = ngspice.run(folder, "model_channel", channel_deck(header_path, netlist))
    channel = ngspice.needed(logs["channel"], [f"channel_c{code:02d}" for code in CODES], "channel")
    parameters, figures, vptat = fit_parameters(folder, temp_c, logs)
    model = model_gains(folder, parameters, vdd, vptat)
    return parameters, figures, model, [channel[f"channel_c{code:02d}"] for code in CODES]


def main():
    try:
        parameters, figures, model, transistors = measure(*corner())
        worst, error = modelfit.worst_error(model, transistors)
    except (ngspice.SimulationError, MeasureError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print(f"gain_err_db = {abs(error):.6g}")
    print(f"worst_code = {worst}")
    for name, value in list(parameters.items()) + list(figures.items()):
        print(f"{name.lower()} = {value:.6g}")
    for code in CODES:
        print(f"model_c{code:02d} = {model[code]:.6g}")
        print(f"channel_c{code:02d} = {transistors[code]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
