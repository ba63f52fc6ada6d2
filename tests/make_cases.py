#!/usr/bin/env python3
# ==============================================================================
# make_cases.py -- writes the measurement test inputs
# ==============================================================================
"""Writes the signals with known answers in tests/cases/ that test_measure.py reads."""

import cmath
import math
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def write(name, rows):
    (CASES / name).write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def tone():
    # 100 Hz, 10 uV in and 6.31 mV out (56 dB), uneven steps, 3.3 periods, offsets and drift on both.
    rows, time = [], 0.0
    for step in range(4000):
        time += 8.25e-6 * (1 + 0.6 * math.sin(0.37 * step))
        angle = 2 * math.pi * 100 * time
        source = 0.9 + 10e-6 * math.sin(angle)
        output = 0.2 + 1e-3 * time + 10e-6 * 10 ** (56 / 20) * math.sin(angle + 0.3)
        rows.append((time, source, time, output))
    write("tone_56db.txt", rows)
    write("tone_short.txt", [row for row in rows if row[0] < 6e-3])


def spectra():
    frequencies = [10 ** (k / 20) for k in range(-20, 81)]
    write("noise_white.txt", [(f, 100e-9) for f in frequencies])
    write("noise_flicker.txt", [(f, math.sqrt(1e-12 / f)) for f in frequencies])
    write("noise_narrow.txt", [(f, 100e-9) for f in frequencies if f >= 2])


def laws():
    # Gain law of 2 dB steps with a 1.1 dB step at code 3 to 4 and a 2.9 dB step at 14 to 15. An early
    # gain_c00 line is overwritten, as ngspice's later lines are. The same law reversed, with one code
    # missing, and with one value garbled.
    steps = [2, 2, 2, 1.1, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2.9]
    gains = [40.0]
    for step in steps:
        gains.append(gains[-1] + step)
    lines = ["LINEXA span test log", "gain_c00 = 99"] + [f"gain_c{code:02d} = {gain:.6f}" for code, gain in enumerate(gains)]
    lines.append("offset_c15_mv = 0.5")
    text = lambda rows: "\n".join(rows) + "\n"
    (CASES / "span_law.txt").write_text(text(lines))
    (CASES / "span_reversed.txt").write_text(text([f"gain_c{code:02d} = {gain:.6f}" for code, gain in zip(range(15, -1, -1), gains)]))
    (CASES / "span_missing.txt").write_text(text([line for line in lines if not line.startswith("gain_c07")]))
    (CASES / "span_garbled.txt").write_text(text(["gain_c07 = nan" if line.startswith("gain_c07") else line for line in lines]))
    (CASES / "tone_reference.txt").write_text("settled_gain_db = 55.9\nsettled_gain_db = 56.2\n")
    (CASES / "psrr_codes.txt").write_text("psrr_c00 = 71.5\npsrr_c08 = 52.25\npsrr_c15 = 60.0\n")
    (CASES / "psrr_codes_reversed.txt").write_text("psrr_c00 = 60.0\npsrr_c08 = 71.5\npsrr_c15 = 52.25\n")


def loops():
    # Unilateral loop: a transconductor gm, output admittance Yo, input admittance Yin, break at its input.
    frequencies = [10 ** (k / 20) for k in range(0, 161)]

    def runs(name, gm, output, load):
        voltage, current = [], []
        for frequency in frequencies:
            s = 2j * math.pi * frequency
            yo, yin, g = output(s), load(s), gm(s)
            v_return = -(g + yin) / (yo + g + yin)
            v_forward = v_return + 1
            node = 1 / (yo + g + yin)
            voltage.append((frequency, v_return.real, v_return.imag, frequency, v_forward.real, v_forward.imag))
            current.append((frequency, (yin * node).real, (yin * node).imag))
        write(f"loop_{name}_v.txt", voltage)
        write(f"loop_{name}_i.txt", current)

    # One pole at 1 kHz and gm/(Yo+Yin) = 100 at DC: margin 90.57 degrees.
    runs("onepole", lambda s: 1e-6, lambda s: 9e-9 + s * 9e-9 / (2 * math.pi * 1e3), lambda s: 1e-9 + s * 1e-9 / (2 * math.pi * 1e3))
    # Three equal poles at 1 kHz with DC loop gain 2 sqrt(2): crossing at 1 kHz, margin exactly 45 degrees.
    cube = lambda s: (1 + s / (2 * math.pi * 1e3)) ** 3
    runs("threepole", lambda s: 2 * math.sqrt(2) * 1e-9 / cube(s) * (1 + s / (2 * math.pi * 1e3)), lambda s: 0.5e-9 * (1 + s / (2 * math.pi * 1e3)), lambda s: 0.5e-9 * (1 + s / (2 * math.pi * 1e3)))


def settling():
    rows = [(k * 1e-8, 1 - math.exp(-(k * 1e-8 - 2e-6) / 1e-6) if k * 1e-8 > 2e-6 else 0.0) for k in range(3001)]
    write("settle_exp.txt", rows)
    write("settle_short.txt", rows[:500])
    write("settle_slow.txt", [(time, 1 - math.exp(-(time - 2e-6) / 3e-6) if time > 2e-6 else 0.0) for time, _ in rows])


def bands():
    # Gain sweeps of 56 dB in band: one first-order high-pass at 0.5 Hz, one with two poles at 0.3 Hz
    # (edge 0.3 / sqrt(sqrt(2) - 1) = 0.4661 Hz), one whose sweep starts above its edge, and one garbled.
    frequencies = [10 ** (k / 20) for k in range(-40, 50)]
    def high_pass(corner, order):
        return [(f, 56 + order * 20 * math.log10(f / corner / math.hypot(1, f / corner))) for f in frequencies]
    write("band_onepole.txt", high_pass(0.5, 1))
    write("band_twopole.txt", high_pass(0.3, 2))
    write("band_short.txt", [row for row in high_pass(0.5, 1) if row[0] > 2])
    rows = [" ".join(f"{value:.12e}" for value in row) for row in high_pass(0.5, 1)]
    rows[10] = rows[10].split()[0] + " nan"
    (CASES / "band_garbled.txt").write_text("\n".join(rows) + "\n")


def noise_parts():
    # ngspice's integrated-noise print: two pair devices with components, a folding sink, a resistor,
    # and a total equal to their root-sum-square (5, 3, 2 and 1 uV give sqrt(39) uV).
    # Names are joined with dots as under ngbehavior=hsa, and one line uses underscores as without it.
    lines = ["Title: LINEXA noise", "inoise_total = " + f"{math.sqrt(39) * 1e-6:.9e}",
             "inoise_total.m.xdut.xccia.xota.xcore.xmip1.msky130_fd_pr__pfet_01v8 = 4.000000e-06",
             "inoise_total.m.xdut.xccia.xota.xcore.xmip1.msky130_fd_pr__pfet_01v8.1overf = 3.900000e-06",
             "inoise_total.m.xdut.xccia.xota.xcore.xmip1.msky130_fd_pr__pfet_01v8.id = 8.000000e-07",
             "inoise_total.m.xdut.xccia.xota.xcore.xmin1.msky130_fd_pr__pfet_01v8 = 3.000000e-06",
             "inoise_total.m.xdut.xccia.xota.xcore.xmsp1.msky130_fd_nfet_01v8 = 3.000000e-06",
             "inoise_total.m.xdut.xccia.xota.xcore.xmsp1.msky130_fd_nfet_01v8.id = 3.000000e-06",
             "inoise_total.rnzp = 2.000000e-06", "inoise_total.rnzp.thermal = 2.000000e-06",
             "inoise_total_rinp = 1.000000e-06"]
    (CASES / "noise_parts.txt").write_text("\n".join(lines) + "\n")
    (CASES / "noise_parts_short.txt").write_text("\n".join(lines[:-1]) + "\n")


def logs():
    # Two span-bench logs with the same figures: one solved by gmin stepping, one whose operating
    # point at code 1 fell back to a transient, as ngspice reports it.
    head = ["LINEXA span: untrimmed gain at every gain code", "Note: Starting dynamic gmin stepping",
            "Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
    fallback = ["Warning: source stepping failed", "Note: Transient op started", "Note: Transient op finished successfully"]
    gains = [f"gain_c{code:02d} = {40 + 2 * code:.6f}" for code in range(16)]
    text = lambda rows: "\n".join(rows) + "\n"
    (CASES / "log_solved.txt").write_text(text(head + gains))
    (CASES / "log_fallback.txt").write_text(text(head + gains[:2] + fallback + gains[2:]))


def dac():
    # 64 codes of 3.3 nA from 100 nA, with +0.3 LSB at code 32 and -0.45 LSB at code 8, so the worst
    # DNL is -0.45 at code 8 (and +0.45 at 9). The same errors swapped between the two codes, the
    # law falling with code, one code missing and one value garbled.
    def log(errors, falling=False):
        currents = [100e-9 + 3.3e-9 * (code + errors.get(code, 0.0)) for code in range(64)]
        if falling:
            currents.reverse()
        return "".join(f"ib_c{code:02d} = {current:.9e}\n" for code, current in enumerate(currents))
    (CASES / "dac_steps.txt").write_text(log({32: 0.3, 8: -0.45}))
    (CASES / "dac_swapped.txt").write_text(log({32: -0.45, 8: 0.3}))
    (CASES / "dac_falling.txt").write_text(log({32: 0.3, 8: -0.45}, falling=True))
    text = log({32: 0.3, 8: -0.45})
    (CASES / "dac_missing.txt").write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("ib_c41")))
    (CASES / "dac_garbled.txt").write_text(text.replace("ib_c41 = ", "ib_c41 = 1.3e-0x7"))


def model_fits():
    # I0 against VP: a pure exponential of 21 per volt from 40 nA at 0 V, and one bent by 0.4 per volt.
    # A one-pole band with edges at 0.2 Hz and 9 kHz, a noise floor of 50 nV/rtHz with a 100 Hz
    # corner, a stage law with K 1.02, power 0.98 and I_spec 30 uA, and short and garbled copies.
    volts = [k * 0.0075 - 0.005 for k in range(30)]
    write("model_expo_exact.txt", [(v, 40e-9 * math.exp(21 * v)) for v in volts])
    write("model_expo_bent.txt", [(v, 40e-9 * math.exp(21 * v / (1 + 0.4 * v))) for v in volts])
    write("model_expo_short.txt", [(v, 40e-9 * math.exp(21 * v)) for v in volts[:4]])
    rows = [" ".join(f"{value:.12e}" for value in (v, 40e-9 * math.exp(21 * v))) for v in volts]
    rows[12] = rows[12].split()[0] + " 4.1e-0x8"
    (CASES / "model_expo_garbled.txt").write_text("\n".join(rows) + "\n")

    frequencies = [10 ** (k / 10) for k in range(-20, 71)]
    def band(f):
        s = 1j * f
        return 40 + 20 * math.log10(abs((s / 0.2) / (1 + s / 0.2) / (1 + s / 9e3)))
    write("model_band.txt", [(f, band(f)) for f in frequencies])
    write("model_band_short.txt", [(f, band(f)) for f in frequencies if f > 1])

    write("model_noise.txt", [(f, 50e-9 * math.sqrt(1 + 100 / f)) for f in frequencies if 1 <= f <= 1000])

    # A servo of loop gain 0.875 I0/(2 IL) and a 2 mHz filter pole, at three tail ratios, with the
    # stage pole at 40 kHz on top: rows of ratio, frequency and gain in dB.
    rows = []
    for ratio in (0.75, 6.3, 37.5):
        for f in [10 ** (k / 5) for k in range(-30, 36)]:
            loop = 0.875 * ratio / (1 + 1j * f / 2e-3)
            rows.append((ratio, f, 20 * math.log10(abs(ratio / (1 + loop) / (1 + 1j * f / 40e3)))))
    write("model_servo.txt", rows)

    tails = [ratio * 20e-9 for ratio in (1.5, 3, 6, 12.6, 25, 50, 75)]
    law = lambda tail: 1.02 * (tail / 40e-9) ** 0.98 * 2 / (1 + math.sqrt(1 + 4 * tail / 2 / 30e-6))
    write("model_stage.txt", [(tail, law(tail)) for tail in tails])


def records():
    # A records run at tt with one small table of each kind and signoff's log, a log of a failed run at
    # ss_cold with no tables, and a written table whose row is garbled.
    run = CASES / "records" / "tt" / "spec" / "records" / "tt"
    run.mkdir(parents=True, exist_ok=True)
    head = {"gain": "code model_db transistors_db", "band": "frequency_hz model_c00_db transistors_c00_db",
            "noise": "frequency_hz model_v_rthz transistors_v_rthz", "psrr": "frequency_hz model_db transistors_db",
            "expo": "vp_v model_a transistors_a"}
    for kind, names in head.items():
        (run / f"record_{kind}.txt").write_text(names + "\n1 40.1 40.0\n2 42.1 42.2\n3 44.0 44.0\n")
    (CASES / "records" / "tt.log").write_text(
        "records tt: gain_err_db=0.1\nNot a sign-off. Schematic of vd_string, bias; runs in build/records/tt/spec\n")
    (CASES / "records" / "ss_cold.log").write_text(
        "records ss_cold: the command of bench records exited with 1: error: ngspice failed on model_ccia.sp\n")
    (CASES / "records_garbled").mkdir(exist_ok=True)
    (CASES / "records_garbled" / "gain_tt.txt").write_text(
        "# gain_tt.txt -- garbled\ncode model_db transistors_db\n0 40.0 40.1\n1 42.0 4x2.1\n")


def flow():
    # OpenROAD reports of a routed design, as flow/run.sh collects them. Corner a carries exact 5 %
    # derates, corner b 6 and 8 % late and 7 and 4 % early, so the least derate is 4 % (b, early,
    # nets) in whichever order the corners come. A route log whose count falls to 0 with an empty
    # DRC report, one that ends at 2 with a report of 2, and one cut before the router finished.
    generated = "Generated by tests/make_cases.py"
    folder = CASES / "flow"
    folder.mkdir(exist_ok=True)

    def path(stages, factors, side):
        cell_factor, net_factor = factors
        lines = [generated, "Startpoint: tick[0]$_DFFE_PN0N_ (rising edge-triggered flip-flop clocked by clk)",
                 "Endpoint: ib_code[2]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)",
                 "Path Group: clk", f"Path Type: {side}", "",
                 "         Delay           Time   Description",
                 "-" * 71,
                 f"{0:14.9f} {0:14.9f}   clock clk (rise edge)",
                 f"{0:14.9f} {0:14.9f}   clock source latency"]
        time = 0.0
        for pin, owner, edge, kind, delay in stages:
            delay *= {"cell": cell_factor, "net": net_factor, "port": cell_factor}[kind]
            time += delay
            lines.append(f"{delay:14.9f} {time:14.9f} {edge} {pin} ({owner})")
        lines += [f"{'':14} {time:14.9f}   data arrival time", "",
                  f"{1000:14.9f} {1000:14.9f}   clock clk (rise edge)",
                  f"{0.116188:14.9f} {1000.116188:14.9f} ^ clk (in)",
                  f"{-0.25:14.9f} {999.866188:14.9f}   clock uncertainty",
                  f"{'':14} {999.866188:14.9f}   data required time", "-" * 71,
                  f"{'':14} {999.866188 - time:14.9f}   slack (MET)", ""]
        return "\n".join(lines) + "\n"

    # Cells 0.284 + 0.889 + 0.140 + 0.273 = 1.586 ns and nets 0.6 + 1.3 + 0.2 + 2.1 + 0.9 = 5.1 ps
    late = [("clk", "in", "^", "port", 0.116188),
            ("clkbuf_0_clk/A", "sky130_fd_sc_hd__clkbuf_16", "^", "net", 0.0006),
            ("clkbuf_0_clk/X", "sky130_fd_sc_hd__clkbuf_16", "^", "cell", 0.284),
            ("tick[0]$_DFFE_PN0N_/CLK", "sky130_fd_sc_hd__dfrtp_1", "^", "net", 0.0013),
            ("tick[0]$_DFFE_PN0N_/Q", "sky130_fd_sc_hd__dfrtp_1", "v", "cell", 0.889),
            ("_088_/A", "sky130_fd_sc_hd__inv_1", "v", "net", 0.0002),
            ("_088_/Y", "sky130_fd_sc_hd__inv_1", "^", "cell", 0.140),
            ("output13/A", "sky130_fd_sc_hd__buf_6", "^", "net", 0.0021),
            ("output13/X", "sky130_fd_sc_hd__buf_6", "^", "cell", 0.273),
            ("done", "out", "^", "net", 0.0009)]
    early = [(pin.replace("tick[0]", "reset_sync[0]"), owner, edge, kind, delay / 3) for pin, owner, edge, kind, delay in late]
    corners = {"a": {"late": (1.05, 1.05), "early": (0.95, 0.95), "slack": (48.344601, 0.616116)},
               "b": {"late": (1.06, 1.08), "early": (0.93, 0.96), "slack": (49.492699, -0.0125)}}
    for corner, values in corners.items():
        (folder / corner).mkdir(exist_ok=True)
        write_text = lambda name, text: (folder / corner / name).write_text(text)
        write_text("slack.rpt", f"{generated}\nworst slack max {values['slack'][0]:.6f}\nworst slack min {values['slack'][1]:.6f}\n")
        for side, stages, kind in (("late", late, "max"), ("early", early, "min")):
            write_text(f"{side}_plain.rpt", path(stages, (1, 1), kind))
            write_text(f"{side}_derated.rpt", path(stages, values[side], kind))
    (folder / "late_cells_only.rpt").write_text(path(late, (1.05, 1), "max"))
    (folder / "late_doubled.rpt").write_text(path(late, (1.10, 1.10), "max"))
    (folder / "late_other.rpt").write_text(path([stage if stage[0] != "_088_/Y" else ("_089_/Y",) + stage[1:] for stage in late], (1.05, 1.05), "max"))
    (folder / "late_short.rpt").write_text(path(late, (1.05, 1.05), "max").split("data arrival time")[0])
    (folder / "late_unrouted.rpt").write_text(path([stage if stage[3] != "net" else stage[:4] + (0.0,) for stage in late], (1, 1), "max"))
    for name, value in (("unconstrained", "INF"), ("garbled", "4.2.1"), ("huge", "1e+30")):
        (folder / f"slack_{name}.rpt").write_text(f"{generated}\nworst slack max {value}\nworst slack min 0.5\n")

    def route(counts, finished=True):
        lines = [generated, "[INFO DRT-0194] Start detail routing."]
        for step, count in enumerate(counts):
            lines += [f"[INFO DRT-0195] Start {step}th optimization iteration.", f"    Completing 100% with {count} violations.",
                      f"[INFO DRT-0199]   Number of violations = {count}."]
        if finished:
            lines += ["[INFO DRT-0198] Complete detail routing.", "Total wire length = 2061 um."]
        return "\n".join(lines) + "\n"

    def drc(count):
        entry = ["violation type: Short", "\tsrcs: net:_012_ net:_013_",
                 "\tbbox = ( 10.12, 20.4 ) - ( 10.26, 20.54 ) on Layer met1"]
        return "\n".join([generated] + entry * count) + "\n"

    (folder / "route_clean.log").write_text(route([14, 28, 8, 0]))
    (folder / "route_dirty.log").write_text(route([14, 5, 2]))
    (folder / "route_cut.log").write_text(route([14, 28], finished=False))
    (folder / "drc_none.rpt").write_text(drc(0))
    (folder / "drc_two.rpt").write_text(drc(2))


if __name__ == "__main__":
    records()
    model_fits()
    noise_parts()
    bands()
    logs()
    tone()
    spectra()
    loops()
    settling()
    laws()
    dac()
    flow()
