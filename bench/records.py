# ==============================================================================
# records.py -- model against transistors over frequency, outside CI
# ==============================================================================
"""The records bench: the model bench's fits, then band, noise, supply rejection and I0 against the model."""

import re
import sys
from pathlib import Path

from measure import MeasureError, data
from . import model, ngspice

BENCH = Path(__file__).resolve().parent
BAND_CODES = (0, 8, 15)
BAND_SWEEP = "dec 5 0.1 10k"
NOISE_SWEEP = "dec 5 1 10k"
PSRR_SWEEP = "dec 5 1 100k"
NOISE_CODE = 15
PSRR_CODE = 8


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def channel_head(title, header_path, netlist):
    return model.head(title, header_path, netlist) + [(BENCH / "fixture.spice").read_text(),
                                                      (BENCH / "levels.spice").read_text()]


def band_deck(header_path, netlist):
    lines = channel_head("LINEXA records: band at codes 0, 8 and 15", header_path, netlist)
    lines += ["vsupply supply 0 {vdd}", "vcm cm 0 0.9", "vsp sp cm dc 0 ac 0.5", "vsn sn cm dc 0 ac 0.5 180",
              ".control", "set noaskquit", "set numdgt=12"]
    for code in BAND_CODES:
        lines += [f"alterparam gain_code = {code}", "reset", f"ac {BAND_SWEEP}",
                  "let gain = db(v(outp) - v(outn)) - db(v(sp) - v(sn))", f"wrdata record_band_c{code:02d}.txt gain",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end"])


def noise_deck(header_path, netlist):
    """bench/noise.spice on the netlist under test, swept to 10 kHz, with the pseudo-resistors' 4kT G added."""
    text = (BENCH / "noise.spice").read_text()
    body = "\n".join(line for line in text.splitlines()[1:] if not line.lower().startswith(".include"))
    body, count = re.subn(r"(?m)^noise v\(outp, outn\) vsig .*$", f"noise v(outp, outn) vsig {NOISE_SWEEP}", body)
    if count != 1 or "wrdata noise_in.txt inoise_spectrum" not in body:
        raise ngspice.SimulationError("bench/noise.spice no longer has the noise line and record that this deck edits")
    body = body.replace("wrdata noise_in.txt", "wrdata record_noise.txt")
    return "\n".join(channel_head("LINEXA records: input-referred noise", header_path, netlist) + [body])


def psrr_deck(header_path, netlist):
    lines = channel_head("LINEXA records: supply rejection against frequency", header_path, netlist)
    lines += ["vsupply supply 0 dc {vdd} ac {ac_supply}", "vcm cm 0 0.9",
              "vsp sp cm dc 0 ac {ac_signal/2}", "vsn sn cm dc 0 ac {ac_signal/2} 180",
              f".param ac_supply=0 ac_signal=1 gain_code={PSRR_CODE}", ".control", "set noaskquit", "set numdgt=12"]
    for kind, supply, signal in (("signal", 0, 1), ("supply", 1, 0)):
        lines += [f"alterparam ac_supply = {supply}", f"alterparam ac_signal = {signal}", "reset", f"ac {PSRR_SWEEP}",
                  f"let {kind} = db(v(outp) - v(outn))", f"wrdata record_psrr_{kind}.txt {kind}", "destroy all"]
    return "\n".join(lines + [".endc", ".end"])


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def function_body(band, noise, psrr, volts):
    """Bench code that prints the model's functions at the transistor runs' frequencies and tap voltages."""
    lines = ["    initial begin", "{echo}",
             f"        vdd = VDD_LEVEL; vptat = VPTAT_LEVEL; il = {model.BENCH_IL}; ib = {model.BENCH_IB};",
             "        cal = 1'b0; cmp_rst = 1'b0; ib_code = 6'd32; gain_code = 4'd8; inp = 0.9; inn = 0.9;", "        #1;"]
    for code in BAND_CODES:
        lines += [f'        $display("band {code} %.9e %.9e", {f!r}, dut.gain_db({code}, 32, {f!r}));' for f in band]
    lines += [f'        $display("noise %.9e %.9e", {f!r}, dut.noise_density({f!r}));' for f in noise]
    lines += [f'        $display("psrr %.9e %.9e", {f!r}, dut.psrr_db({f!r}));' for f in psrr]
    lines += [f'        $display("expo %.9e %.9e", {v!r}, dut.tail_at({v!r}, 32, il, ib, vptat));' for v in volts]
    lines += ['        $display("noise_rms %.9e", dut.noise_rms(1.0, 1000.0));', "        $finish;", "    end"]
    return "\n".join(lines)


def model_functions(folder, parameters, vdd, vptat, band, noise, psrr, volts):
    printed = model.run_model(folder, "record_model", parameters, function_body(band, noise, psrr, volts), vdd, vptat)
    found = {"band": {code: [] for code in BAND_CODES}, "noise": [], "psrr": [], "expo": []}
    for line in printed.splitlines():
        words = line.split()
        if words and words[0] in ("noise", "psrr", "expo") and len(words) == 3:
            found[words[0]].append(float(words[2]))
        elif words and words[0] == "band" and len(words) == 4:
            found["band"][int(words[1])].append(float(words[3]))
        elif words and words[0] == "noise_rms":
            found["noise_rms"] = float(words[1])
    counts = [len(found["band"][code]) == len(band) for code in BAND_CODES]
    counts += [len(found["noise"]) == len(noise), len(found["psrr"]) == len(psrr), len(found["expo"]) == len(volts)]
    if not all(counts) or "noise_rms" not in found:
        raise ngspice.SimulationError("the model run did not print every function value")
    return found


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def write(folder, name, head, rows):
    lines = [" ".join(f"{word:>14s}" for word in head)]
    lines += [" ".join(f"{value:14.6g}" for value in row) for row in rows]
    (Path(folder) / name).write_text("\n".join(lines) + "\n")


def integrated(frequencies, densities, low, high):
    """Root of the density squared integrated from low to high by the trapezoid rule in log frequency."""
    import numpy
    frequencies, densities = numpy.asarray(frequencies), numpy.asarray(densities)
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    if inside.sum() < 5:
        raise MeasureError("fewer than five noise points lie in the band")
    x, y = numpy.log(frequencies[inside]), (densities[inside] ** 2) * frequencies[inside]
    return float(numpy.sqrt(numpy.sum((y[1:] + y[:-1]) / 2 * numpy.diff(x))))


def main():
    try:
        header_path, netlist, folder, temp_c, vdd = model.corner()
        parameters, figures, model_db, channel_db = model.measure(header_path, netlist, folder, temp_c, vdd)
        ngspice.run(folder, "record_band", band_deck(header_path, netlist))
        ngspice.run(folder, "record_noise", noise_deck(header_path, netlist))
        ngspice.run(folder, "record_psrr", psrr_deck(header_path, netlist))

        band = {code: data.columns(Path(folder) / f"record_band_c{code:02d}.txt", 2) for code in BAND_CODES}
        band_hz = band[0][0]
        if any(band[code][0] != band_hz for code in BAND_CODES):
            raise MeasureError("the band sweeps differ in frequency")
        noise_hz, noise_density = data.columns(Path(folder) / "record_noise.txt", 2)
        psrr_hz, signal = data.columns(Path(folder) / "record_psrr_signal.txt", 2)
        _, supply = data.columns(Path(folder) / "record_psrr_supply.txt", 2)
        _, volts, _, amps = data.columns(Path(folder) / "model_expo.txt", 4)
        vptat = 0.25 * (temp_c + 273.15) / model.T_REF
        found = model_functions(folder, parameters, vdd, vptat, band_hz, noise_hz, psrr_hz, volts)
        transistor_rms = integrated(noise_hz, noise_density, 1, 1e3)
    except (ngspice.SimulationError, MeasureError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    write(folder, "record_gain.txt", ["code", "model_db", "transistors_db"],
          [(code, model_db[code], channel_db[code]) for code in model.CODES])
    write(folder, "record_band.txt", ["frequency_hz"] + [f"{side}_c{code:02d}_db" for code in BAND_CODES
                                                         for side in ("model", "transistors")],
          [[f] + [value for code in BAND_CODES for value in (found["band"][code][index], band[code][1][index])]
           for index, f in enumerate(band_hz)])
    write(folder, "record_noise.txt", ["frequency_hz", "model_v_rthz", "transistors_v_rthz"],
          list(zip(noise_hz, found["noise"], noise_density)))
    write(folder, "record_psrr.txt", ["frequency_hz", "model_db", "transistors_db"],
          [(f, m, s - v) for f, m, s, v in zip(psrr_hz, found["psrr"], signal, supply)])
    write(folder, "record_expo.txt", ["vp_v", "model_a", "transistors_a"], list(zip(volts, found["expo"], amps)))

    worst = max(abs(m - t) for m, t in zip(model_db, channel_db))
    print(f"gain_err_db = {worst:.6g}")
    print(f"noise_model_uvrms = {1e6 * found['noise_rms']:.6g}")
    print(f"noise_transistors_uvrms = {1e6 * transistor_rms:.6g}")
    for name, value in list(parameters.items()) + list(figures.items()):
        print(f"{name.lower()} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
