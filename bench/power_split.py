# ==============================================================================
# power_split.py -- supply power of each block
# ==============================================================================
"""Power at code 15 with calibration idle, split by the block whose vdd pin carries the current."""

import sys

from . import ngspice

BLOCKS = ["xccia", "xgain", "xstring", "xdac", "xexpo", "xcomp", "xbias"]
START_US = 50
STOP_US = 200


def probed(netlist):
    """The channel with an ammeter in the vdd pin of every block."""
    text = ngspice.circuit(netlist)
    for block in BLOCKS:
        text = ngspice.insert_probe(text, "linexa", "vdd", [block], block[1:])
    zero = " ".join(f"probe_v_{block[1:]}=0 probe_i_{block[1:]}=0" for block in BLOCKS)
    return text + f"\n.param {zero}\n"


def deck(header_path, netlist):
    """The power bench's transient, with the current of each ammeter averaged too.

    vptat feeds only the string, so its power is counted with the string. The bench's own IL and Ib
    sources hang from vdd outside every block, so their 2 x 20 nA is the rest left after the blocks.
    """
    window = f"from={START_US}u to={STOP_US}u"
    lines = [
        "LINEXA power split: supply power of each block at code 15",
        f".include {header_path}", probed(netlist),
        (ngspice.ROOT / "bench/fixture.spice").read_text(), (ngspice.ROOT / "bench/levels.spice").read_text(),
        ".param gain_code=15",
        "vsupply supply 0 {vdd}", "vcm cm 0 0.9", "vsp sp cm 0", "vsn sn cm 0",
        ".control", "set noaskquit",
        f"tran 0.5u {STOP_US}u",
        "let total = -v(supply)*i(vsupply) - v(ptat)*i(bptat)",
        f"meas tran total_w avg total {window}",
        "let total_uw = 1e6*total_w", "echo \"total_uw = $&total_uw\"",
        "let ptat = -v(ptat)*i(bptat)",
        f"meas tran ptat_w avg ptat {window}"]
    for block in BLOCKS:
        name = block[1:]
        lines += [f"let p_{name} = -v(vdd)*i(v.xdut.vprobe_{name})",
                  f"meas tran {name}_w avg p_{name} {window}"]
        if name == "string":
            lines.append(f"let {name}_w = {name}_w + ptat_w")
        lines += [f"let {name}_uw = 1e6*{name}_w", f"echo \"{name}_uw = ${name}_uw\"".replace("$", "$&")]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def main():
    try:
        header_path, netlist, folder = ngspice.environment()
        needed = ["total_uw"] + [f"{block[1:]}_uw" for block in BLOCKS]
        found = ngspice.needed(ngspice.run(folder, "power_split", deck(header_path, netlist)), needed, "power_split")
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rest = found["total_uw"] - sum(found[f"{block[1:]}_uw"] for block in BLOCKS)
    for name in needed:
        print(f"{name} = {found[name]:.6g}")
    print(f"rest_uw = {rest:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
