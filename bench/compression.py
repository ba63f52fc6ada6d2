# ==============================================================================
# compression.py -- 0.1 dB compression at codes 0, 8 and 15
# ==============================================================================
"""A 100 Hz tone rising in steps of 2 through the channel, one transient for each gain code."""

import sys

from measure import MeasureError, compression, data

from . import ngspice

CODES = [0, 8, 15]
FREQUENCY = 100
STEP_MS = 30
STEPS = 11
FITTED_PERIODS = 2
TOP_OUTPUT_V = 4.0


def amplitudes(code):
    """Differential input peaks, V, from far below compression to an output no stage can give."""
    gain = 10 ** ((40 + 2 * code) / 20)
    top = TOP_OUTPUT_V / gain
    return [top / 2 ** (STEPS - 1 - step) for step in range(STEPS)]


def staircase(levels):
    """PWL of the amplitude, stepping at the tone's zero crossings."""
    points = [f"0 {levels[0]:.6g}"]
    for step in range(1, len(levels)):
        edge = step * STEP_MS * 1e-3
        points += [f"{edge - 1e-6:.9g} {levels[step - 1]:.6g}", f"{edge:.9g} {levels[step]:.6g}"]
    return " ".join(points)


def deck(header_path, netlist, code, record):
    stop = STEPS * STEP_MS * 1e-3
    return "\n".join([
        f"LINEXA compression: tone staircase at code {code}",
        f".include {header_path}", ngspice.circuit(netlist),
        (ngspice.ROOT / "bench/fixture.spice").read_text(), (ngspice.ROOT / "bench/levels.spice").read_text(),
        f".param gain_code={code}",
        "vsupply supply 0 {vdd}", "vcm cm 0 0.9",
        f"vamp amp 0 PWL({staircase(amplitudes(code))})",
        f"bsp sp cm v = 0.5*v(amp)*sin(2*pi*{FREQUENCY}*time)",
        f"bsn sn cm v = -0.5*v(amp)*sin(2*pi*{FREQUENCY}*time)",
        ".control", "set noaskquit", "set wr_singlescale",
        f"tran 10u {stop:.6g} 0 10u",
        f"wrdata {record} v(outp)-v(outn) v(sp)-v(sn)",
        ".endc", ".end"])


def main():
    try:
        header_path, netlist, folder = ngspice.environment()
        for code in CODES:
            record = folder / f"staircase_c{code:02d}.txt"
            ngspice.run(folder, f"compression_c{code:02d}", deck(header_path, netlist, code, record.name))
            times, output, source = data.columns(record, 3)
            gains = compression.step_gains(times, output, source, FREQUENCY, STEP_MS * 1e-3, FITTED_PERIODS)
            level, change = compression.point(amplitudes(code), gains)
            print(f"gain_c{code:02d}_db = {gains[0]:.6g}")
            print(f"compression_c{code:02d}_uv = {1e6 * level:.6g}")
            print(f"compression_c{code:02d}_sign = {1 if change > 0 else -1}")
    except (ngspice.SimulationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
