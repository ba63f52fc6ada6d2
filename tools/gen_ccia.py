#!/usr/bin/env python3
# ==============================================================================
# gen_ccia.py -- writes ip/ccia.spice
# ==============================================================================
"""Write the capacitively coupled input amplifier netlist, ip/ccia.spice."""

import pathlib

UNITS = 100          # Cin in Cf units
CAP = "sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1"
RULE = "* " + "=" * 78
LINE = "* " + "-" * 78


def section(title):
    return ["", LINE, f"* {title}", LINE]


def network_side(tag, source, gate, output):
    lines = section(f"Input capacitor, {tag} side")
    lines += [f"XCI{tag}{k:<3d} {source} {gate} {CAP}" for k in range(UNITS)]
    lines += section(f"Feedback, {tag} side")
    lines += [
        f"XCF{tag}    {output} {gate} {CAP}  $ one unit of 0.3 pF, 40 dB",
        f"XPR{tag}    {gate} vpr     {output} {output} sky130_fd_pr__pfet_01v8 w=0.5 l=20 "
        "ad=0.07  as=0.145 pd=0.78 ps=1.58  $ drain shared with the switch",
        f"XSW{tag}    {gate} settleb {output} {output} sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 "
        "ad=0.07  as=0.145 pd=0.78 ps=1.58  $ about 30 kohm on",
    ]
    return lines


def main():
    out = [
        RULE,
        "* ccia.spice -- capacitively coupled input amplifier, 40 dB",
        RULE,
        "* Written by tools/gen_ccia.py; edit the script, not this file.",
        "*",
        "* Each OTA input is held by one long PMOS pseudo-resistor to its output,",
        "* whose gate sits a replica's VSG below vref, so its channel sets the DC",
        "* path at cold corners (about 2e12 ohm at ss and 0 C). At 70 C the",
        "* zero-biased drain junctions take over (about 1e12 ohm), so the feedback",
        "* capacitor is 0.3 pF to keep the band's lower edge near 0.6 Hz there. The",
        "* pseudo-resistor and the settle switch sit in one n-well tied to the output",
        "* and share their drain on the OTA input, which halves the junction",
        "* sidewall, the part that leaks at 70 C.",
        "",
        ".subckt ccia_net vdd vss inp inn gp gn fbp fbn settle ibias vref",
    ]
    out += network_side("p", "inp", "gp", "fbn")
    out += network_side("n", "inn", "gn", "fbp")
    out += section("Settle inverter")
    out += [
        "XIP settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26",
        "XIN settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
    ]
    out += section("Gate bias of the pseudo-resistors")
    out += [
        "* A wide short PMOS diode at vref, the outputs' common-mode level, carries",
        "* a few pA, so vpr sits where a long pseudo-resistor conducts about 5e-13 S.",
        "* Its drains are shared between finger pairs, because at 70 C the sidewall",
        "* leakage of a plain layout would be a tenth of the current.",
        "XMC  mc   ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 4 nA from the OTA bias",
        "XND  mc   mc    vss vss sky130_fd_pr__nfet_01v8 w=20  l=1  ad=5.8   as=5.8   pd=40.6 ps=40.6  $ wide diode for a large ratio",
        "XNS1 vpr  mc    ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ four long sinks in series, about 6 pA",
        "XNS2 ns1  mc    ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "XNS3 ns2  mc    ns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "XNS4 ns3  mc    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "XREP vpr  vpr   vref vref sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=33.6 as=36.4 pd=247 ps=252  $ 24 fingers, shared drains",
    ]
    out += section("Wire loads")
    out += [
        "cw_gp  gp  vss 20f  $ OTA input, about 200 um",
        "cw_gn  gn  vss 20f",
        "cw_inp inp vss 30f  $ across the Cin array, about 300 um",
        "cw_inn inn vss 30f",
        "cw_set settle vss 10f  $ settle line to the inverter",
        "cw_vpr vpr vss 20f  $ bias line to both sides",
        "",
        ".ends ccia_net",
    ]
    out += section("Input amplifier")
    out += [
        "* OTA outn feeds back to its inp node, so outp follows inp.",
        ".subckt ccia vdd vss inp inn outp outn ibias settle",
        "xota vdd vss gp gn outp outn ibias vref ota_fc",
        "xnet vdd vss inp inn gp gn outp outn settle ibias vref ccia_net",
        ".ends ccia",
    ]
    path = pathlib.Path(__file__).resolve().parent.parent / "ip" / "ccia.spice"
    path.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
