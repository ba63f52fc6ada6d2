# ==============================================================================
# trim.py -- calibration search, then gain at the held code
# ==============================================================================
"""The trim bench: the logic searches through d_cosim, then a second deck holds its code for .ac."""

import sys
from pathlib import Path

from . import ngspice

BENCH = Path(__file__).resolve().parent
RELEASE_US = 40
STOP_US = 90
SYNC = 2
WARM_UP = 8
CLOCKS_PER_BIT = 8
BITS = 6
I0_MATCH_PCT = 0.1
RESET_CODE = 32


def header(path):
    return f".include {path}\n"


def probed(netlist):
    """The channel with a probe on the transconductor's tail line, so I0 can be read."""
    text = ngspice.circuit(netlist)
    text = ngspice.insert_probe(text, "linexa", "tail", ["xexpo"], "i0")
    return text + "\n.param probe_v_i0=0 probe_i_i0=0\n"


def bench_file(name):
    return (BENCH / name).read_text()


def search_deck(header_path, netlist):
    """Deck 1: the logic in the loop from a powered start, released at RELEASE_US.

    The logic leaves its reset state only at the first clock edge, so the operating point has the DAC
    at code 0. The calibration path settles from there within about 20 us. I0 is read from 20 us after
    done, over 9 us, with the found code held by the logic and the transconductor on the gain stage's
    tail, which is the state that deck 2 solves. Read 12 us after done it was still 0.06 % short at tt.
    """
    return "\n".join([
        "LINEXA trim, deck 1: calibration search through d_cosim",
        header(header_path), probed(netlist), bench_file("fixture.spice"), bench_file("cal_logic.spice"),
        f".param t_release={RELEASE_US}u gain_set=8",
        f'.model calibrator d_cosim simulation="{ngspice.ROOT / "build/cosim/linexa_cal.so"}"',
        "vsupply supply 0 {vdd}", "vcm cm 0 0.9", "vsp sp cm 0", "vsn sn cm 0",
        ".control", "set noaskquit",
        f"tran 20n {RELEASE_US + STOP_US}u 0 250n",
        "let i0 = -i(v.xdut.vprobe_i0)",
        f"meas tran i0_done avg i0 from={RELEASE_US + STOP_US - 10}u to={RELEASE_US + STOP_US - 1}u",
        f"meas tran supply_level find v(supply) at={RELEASE_US - 1}u",
        "let half = supply_level/2",
        "meas tran t_done when v(done)=$&half rise=1",
        f"let cal_cycles = ceil((t_done - {RELEASE_US}e-6)/1e-6)",
        "echo \"cal_cycles = $&cal_cycles\"",
        *[f"meas tran level_b{bit} find v(d_b{bit}) at={RELEASE_US + 69}u" for bit in range(BITS)],
        *[f"meas tran reset_b{bit} find v(d_b{bit}) at={RELEASE_US - 1}u" for bit in range(BITS)],
        *[f"meas tran rise_b{bit} when v(d_b{bit})=$&half rise=1" for bit in range(BITS - 1)],
        "meas tran error_level find v(cal_err) at=" + f"{RELEASE_US + 69}u",
        "let ib_code = " + " + ".join(f"{2 ** bit}*(level_b{bit} gt half)" for bit in range(BITS)),
        "let reset_code = " + " + ".join(f"{2 ** bit}*(reset_b{bit} gt half)" for bit in range(BITS)),
        "let cal_err = error_level gt half",
        "echo \"ib_code = $&ib_code\"", "echo \"reset_code = $&reset_code\"", "echo \"cal_err = $&cal_err\"",
        "let i0_held_na = 1e9*i0_done",
        "echo \"i0_held_na = $&i0_held_na\"",
        *[f"let edge_b{bit} = ceil((rise_b{bit} - {RELEASE_US}e-6)/1e-6)" for bit in range(BITS - 1)],
        *[f"echo \"edge_b{bit} = $&edge_b{bit}\"" for bit in range(BITS - 1)],
        ".endc", ".end"])


def hold_deck(header_path, netlist, code):
    """Deck 2: the same circuit and instance order with the found code held by fixed levels.

    I0 and the OTA's DC level are read at the operating point that the .ac then uses. The gain at
    the reset code follows, from the same sample, for the gain error before calibration.
    """
    return "\n".join([
        "LINEXA trim, deck 2: gain at the held code",
        header(header_path), probed(netlist), bench_file("fixture.spice"), bench_file("levels.spice"),
        "vsupply supply 0 {vdd}", "vcm cm 0 0.9", "vsp sp cm dc 0 ac 0.5", "vsn sn cm dc 0 ac 0.5 180",
        f".param ib_code={code}",
        ".control", "set noaskquit",
        "op",
        "let i0_held_na = -1e9*i(v.xdut.vprobe_i0)",
        "echo \"i0_held_na = $&i0_held_na\"",
        *ngspice.OTA_DC_LINES,
        "ac lin 1 100 100",
        "let gain = db(v(outp) - v(outn)) - db(v(sp) - v(sn))",
        "echo \"gain_db = $&gain\"",
        "destroy all",
        f"alterparam ib_code = {RESET_CODE}",
        "reset",
        "ac lin 1 100 100",
        "let untrimmed = db(v(outp) - v(outn)) - db(v(sp) - v(sn))",
        "echo \"untrimmed_gain_db = $&untrimmed\"",
        ".endc", ".end"])


def trial_edges():
    """The clock edge after release at which each DAC bit below the MSB is first set."""
    return {bit: SYNC + WARM_UP + CLOCKS_PER_BIT * (BITS - 1 - bit) + 1 for bit in range(BITS - 1)}


def main():
    try:
        header_path, netlist, folder = ngspice.environment()
        needed = ["cal_cycles", "ib_code", "reset_code", "cal_err", "i0_held_na"] + [f"edge_b{bit}" for bit in range(BITS - 1)]
        search = ngspice.needed(ngspice.run(folder, "search", search_deck(header_path, netlist)), needed, "search")
        code = int(search["ib_code"])
        held = ngspice.needed(ngspice.run(folder, "hold", hold_deck(header_path, netlist, code)),
                              ["gain_db", "untrimmed_gain_db", "i0_held_na", "ota_dc_mv"], "hold")
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    wrong_edges = sum(int(search[f"edge_b{bit}"]) != edge for bit, edge in trial_edges().items())
    wrong_edges += int(search["reset_code"]) != RESET_CODE
    match_pct = 100 * abs(held["i0_held_na"] / search["i0_held_na"] - 1)
    for name, value in [("gain_db", held["gain_db"]), ("untrimmed_gain_db", held["untrimmed_gain_db"]), ("cal_cycles", search["cal_cycles"]), ("ib_code", code),
                        ("cal_err", search["cal_err"]), ("port_order_errors", wrong_edges),
                        ("i0_match_pct", match_pct), ("ota_dc_mv", held["ota_dc_mv"])]:
        print(f"{name} = {value:.6g}")
    if match_pct > I0_MATCH_PCT:
        print(f"error: the decks' I0 at the found code differ by {match_pct:.3g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
