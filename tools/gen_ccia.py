#!/usr/bin/env python3
# ==============================================================================
# gen_ccia.py -- writes ip/ccia.spice
# ==============================================================================
"""Write the capacitively coupled input amplifier netlist, ip/ccia.spice."""

import pathlib

UNITS = 100          # Cin in Cf units
STAGES = 1           # back-to-back pseudo-resistor pairs per side
CAP = "sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
PFET = "sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58"
NFET = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42"
RULE = "* " + "=" * 78
LINE = "* " + "-" * 78


def section(title):
    return ["", LINE, f"* {title}", LINE]


def network_side(tag, source, gate, output):
    lines = section(f"Input capacitor, {tag} side")
    lines += [f"XCI{tag}{k:<3d} {source} {gate} {CAP}" for k in range(UNITS)]
    lines += section(f"Feedback, {tag} side")
    lines.append(f"XCF{tag}    {output} {gate} {CAP}  $ one unit, 40 dB")
    nodes = [gate] + [f"r{tag}{k}" for k in range(1, STAGES)] + [output]
    for k in range(STAGES):
        left, right, centre = nodes[k], nodes[k + 1], f"c{tag}{k + 1}"
        lines.append(f"XPA{tag}{k + 1} {left:<4} {centre} {centre} {centre} {PFET}")
        lines.append(f"XPB{tag}{k + 1} {right:<4} {centre} {centre} {centre} {PFET}")
        lines.append(f"XSW{tag}{k + 1} {left:<4} settle {right:<4} {centre} {NFET}")
    return lines


def main():
    out = [
        RULE,
        "* ccia.spice -- capacitively coupled input amplifier, 40 dB",
        RULE,
        "* Written by tools/gen_ccia.py; edit the script, not this file.",
        "*",
        "* Each pseudo-resistor is one back-to-back PMOS pair in its own n-well tied",
        "* to its gates and common source. At 70 C the zero-bias drain junctions, not",
        "* the channels, set its value (about 1.1e12 ohm at ss). A chain of pairs",
        "* would be higher, but its floating centre nodes leave no operating point at",
        "* gmin = 1e-15. The settle switch spans the pair and sits in an isolated",
        "* p-well tied to the pair's centre, so no junction on the OTA input is",
        "* reverse biased and no leakage current runs through the pseudo-resistor.",
        "",
        ".subckt ccia_net vdd vss inp inn gp gn fbp fbn settle",
    ]
    out += network_side("p", "inp", "gp", "fbn")
    out += network_side("n", "inn", "gn", "fbp")
    out += section("Wire loads")
    out += [
        "cw_gp  gp  vss 10f  $ OTA input, about 100 um",
        "cw_gn  gn  vss 10f",
        "cw_inp inp vss 20f  $ across the Cin array, about 200 um",
        "cw_inn inn vss 20f",
        "cw_set settle vss 10f  $ settle line to two gates",
        "",
        ".ends ccia_net",
    ]
    out += section("Input amplifier")
    out += [
        "* OTA outn feeds back to its inp node, so outp follows inp.",
        ".subckt ccia vdd vss inp inn outp outn ibias settle",
        "xota vdd vss gp gn outp outn ibias ota_fc",
        "xnet vdd vss inp inn gp gn outp outn settle ccia_net",
        ".ends ccia",
    ]
    path = pathlib.Path(__file__).resolve().parent.parent / "ip" / "ccia.spice"
    path.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
