#!/usr/bin/env python3
# ==============================================================================
# gen_cur_comp.py -- writes ip/cur_comp.spice with its unit array
# ==============================================================================
"""Write ip/cur_comp.spice.

The reference mirror's units sit on a grid of ROWS x COLUMNS active positions
inside a ring of dummies. Instance names carry the grid position (row letter,
column number), so a layout and a mismatch run can refer to the same unit.

    python3 tools/gen_cur_comp.py [output]
"""

import sys
from pathlib import Path

ROWS = "bcdef"
COLUMNS = range(1, 16)
RING_ROWS = "a" + ROWS + "g"
RING_COLUMNS = range(0, 17)

# Unit roles: D diode, C copy, O offset feed, B cascode bias diode.
# The ten diode units share the copies' centroid (row d, column 8).
DIODE = {("c", 6), ("c", 10), ("e", 6), ("e", 10), ("d", 7), ("d", 9),
         ("c", 8), ("e", 8), ("d", 4), ("d", 12)}
OFFSET = ("b", 8)
BIAS = ("f", 8)

UNIT_W = 0.7
UNIT_L = 20
CASCODE_W = 8
CASCODE_L = 0.5
DIODE_CASCODES = 2
COPY_CASCODES = 13

# Offset and bias sinks, single-finger NMOS units. The kit's models pick their
# bin from the total width and scale from the finger width, so a multi-finger
# device of 1 um fingers at l=4 gets a negative pclm.
SINK = "sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58"
SINK_DIODE = 8
SINK_OFFSET = 16
SINK_BIAS = 8


def pfet(width, length):
    area = round(width * 0.29, 3)
    perimeter = round(2 * (width + 0.29), 2)
    return (f"sky130_fd_pr__pfet_01v8 w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


UNIT = pfet(UNIT_W, UNIT_L)
CASCODE = pfet(CASCODE_W, CASCODE_L)

HEAD = """\
* ==============================================================================
* cur_comp.spice -- current comparator, written by tools/gen_cur_comp.py
* ==============================================================================
* comp is low when I0 exceeds the reference and high when it falls short.

.subckt cur_comp vdd vss i0c il5 cal cmp_rst comp

* ------------------------------------------------------------------------------
* Control gates
* ------------------------------------------------------------------------------
* The auto-zero switch closes only when cal and cmp_rst are both high.
XGP1 azb    cal     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGP2 azb    cmp_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN1 azb    cal     nand_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGN2 nand_n cmp_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGP3 az     azb     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN3 az     azb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------
* The bias block sinks 2IL from il5, 4 nA a unit. The unit ({w} x {l} um) is
* long for matching, so it runs in moderate inversion with VSG near 0.95 V
* (tt). Ten diode units against 63 copies give 12.6 times 2IL/10. Both sides
* are cascoded from vcp at the same current density, so every unit sits at
* the same VSD (0.16 to 0.19 V from ss at 0 C to ff at 70 C) and the copies'
* drains hardly move with i0c during a comparison.
*
* Grid (D diode, C copy, O offset feed, B cascode bias, X dummy):
"""

CASCODE_TEXT = """
* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
* Units of {w} x {l} um, 20 nA a unit on the diode side and 19.4 nA on the
* copy side. Their mismatch moves only the units' VSD, by 2 mV one sigma on
* the diode side, which changes a unit's current by less than 0.1 %.
"""

DRIVER_TEXT = """
* ------------------------------------------------------------------------------
* Gate line
* ------------------------------------------------------------------------------
* When cal rises the copies leave VSD = 0, and the charge their gates give up
* pulls vg down. With a plain diode on the 4 pF gate line (tt) that was 49 mV,
* and 6 mV, about 10 % of the reference, was left when the MSB's auto-zero
* ended. So while cal is high, XDS opens the diode connection and the
* follower XF drives vg from il5, with il5 and XCS as the loop's dominant
* pole. vg then settles within 5 us of cal rising (tt, ss at 0 C and ff at
* 70 C). While cal is low, XDS holds the plain diode connection and XF and
* its bias are off, so the idle mirror draws only 2IL.
XGP4  calb  cal     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN4  calb  cal     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDS   il5   calb    vg  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode connection, pA off leakage onto il5
XF    vdd   il5     vg  vg  sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9   as=2.9   pd=20.6 ps=20.6  $ own p-well, VGS 0.53 V at 1.6 uA
XFB1  vg    cal     fb1 vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1.6 uA while cal is high (tt)
XFB2  fb1   cal     vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
XCS   il5   vss     sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 0.65 pF, damps the loop at ss and 0 C
"""

BIAS_TEXT = """
* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Unit B, diode-connected at 4 nA, sits one unit VSG below vdd. The cascodes
* are wider and shorter, so their VSG is smaller by the VSD left to every
* mirror unit. The sinks copy the offset branch's NMOS diode.
"""

OFFSET_TEXT = """
* ------------------------------------------------------------------------------
* Reference offset
* ------------------------------------------------------------------------------
* The search keeps a bit while I0 exceeds the reference, so the trimmed I0
* lands up to a DAC step above it. With a sink of 2 nA (0.8 %), ten samples
* of the trim bench on the drawn core read 56.21 dB on average at tt, since
* the gain stage gains more than I0/(2IL). The reference is therefore set
* 3.2 % below 12.6 times 2IL/10: unit O feeds an 8:{copies} NMOS mirror that
* sinks {sink:.1f} nA from i0c.
"""

NODE = """
* ------------------------------------------------------------------------------
* Comparison node
* ------------------------------------------------------------------------------
* With cal low, i0c is held at vdd, so the copy carries no current and neither
* inverter sits at its trip point.
XPU   i0c   cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long to keep its leakage off i0c
* The auto-zero switch is a lone NMOS, since a PMOS would be off at the trip
* point. The dummy, of half its width and driven by azb, takes back the
* channel charge that the switch leaves on i0c when it opens.
XAZN  i0c   az  n1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAZD  i0c   azb i0c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The clamp stops i0c about a threshold above the trip point, so the copy
* cascodes stay saturated. It is off at the trip point, and its foot opens
* with cal low, when i0c sits at vdd and n1 at vss.
XCL   clamp n1  i0c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XCLF  clamp cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------
* Trip point about 0.69 V at 0.7 uA, gain about 140 (tt, 27 C).
XI1P  n1    i0c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, for gain and low trip current
XI1N  n1    i0c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P  comp  n1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same trip point as the first inverter
XI2N  comp  n1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vg   vg   vss 40f  $ gate straps of the 7 x 17 array, about 400 um
cw_il5  il5  vss 20f  $ diode cascodes, follower gate and the bias block, about 200 um
cw_ac   ac   vss 30f  $ copy drains to their cascodes, about 300 um
cw_ad   ad   vss 10f  $ diode drains, about 100 um
cw_vcp  vcp  vss 10f  $ cascode gates, about 100 um
cw_i0c  i0c  vss 10f  $ cascode drains and the spine, about 100 um
cw_n1   n1   vss 2f   $ about 20 um
cw_comp comp vss 10f  $ to the calibration logic, about 100 um

.ends cur_comp
"""


def role(row, column):
    if (row, column) in DIODE:
        return "D"
    if (row, column) == OFFSET:
        return "O"
    if (row, column) == BIAS:
        return "B"
    if row in ROWS and column in COLUMNS:
        return "C"
    return "X"


def unit_lines():
    lines = []
    for row in RING_ROWS:
        marks = " ".join(role(row, column) for column in RING_COLUMNS)
        lines.append(f"*   {row}  {marks}")
    lines.append("")
    nodes = {"D": ("ad", "vg"), "C": ("ac", "vg"), "O": ("ofs", "vg"),
             "B": ("vcp", "vcp"), "X": ("vdd", "vdd")}
    for row in RING_ROWS:
        for column in RING_COLUMNS:
            mark = role(row, column)
            drain, gate = nodes[mark]
            note = {"O": "  $ offset feed, 4 nA", "B": "  $ cascode bias diode, 4 nA"}.get(mark, "")
            lines.append(f"XU{row}{column:02d} {drain:<4} {gate:<4} vdd vdd {UNIT}{note}")
    return "\n".join(lines) + "\n"


def cascode_lines():
    lines = []
    for index in range(DIODE_CASCODES):
        note = "  $ diode side, 40 nA" if index == 0 else ""
        lines.append(f"XCD{index:02d} il5  vcp  ad   vdd {CASCODE}{note}")
    for index in range(COPY_CASCODES):
        note = "  $ copy side, 252 nA" if index == 0 else ""
        lines.append(f"XCC{index:02d} i0c  vcp  ac   vdd {CASCODE}{note}")
    return "\n".join(lines) + "\n"


def sink_lines(name, drain, count, note):
    lines = []
    for index in range(count):
        text = f"  $ {note}" if index == 0 else ""
        lines.append(f"XN{name}{index} {drain:<4} ofs  vss vss {SINK}{text}")
    return "\n".join(lines) + "\n"


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else \
        Path(__file__).resolve().parent.parent / "ip" / "cur_comp.spice"
    marks = [role(row, column) for row in RING_ROWS for column in RING_COLUMNS]
    assert marks.count("D") == 10 and marks.count("C") == 63
    assert marks.count("O") == 1 and marks.count("B") == 1
    diode_rows = sum("abcdefg".index(row) for row, _ in DIODE) / len(DIODE)
    diode_columns = sum(column for _, column in DIODE) / len(DIODE)
    assert (diode_rows, diode_columns) == (3, 8)
    text = (HEAD.format(w=UNIT_W, l=UNIT_L) + unit_lines()
            + CASCODE_TEXT.format(w=CASCODE_W, l=CASCODE_L) + cascode_lines()
            + DRIVER_TEXT
            + BIAS_TEXT + sink_lines("B", "vcp", SINK_BIAS, "4 nA, copies of the offset diode")
            + OFFSET_TEXT.format(copies=SINK_OFFSET, sink=4 * SINK_OFFSET / SINK_DIODE)
            + sink_lines("D", "ofs", SINK_DIODE, "weak inversion, 0.5 nA a unit")
            + sink_lines("S", "i0c", SINK_OFFSET, f"{SINK_OFFSET}/{SINK_DIODE} of 4 nA")
            + NODE)
    output.write_text(text)


if __name__ == "__main__":
    main()
