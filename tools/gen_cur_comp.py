#!/usr/bin/env python3
# ==============================================================================
# gen_cur_comp.py -- writes ip/cur_comp.spice with its unit array
# ==============================================================================
"""Write ip/cur_comp.spice.

The 68 mirror units sit on a 4 x 17 grid. Their instance names carry the grid
position (row a to d, column 00 to 16), so a layout and a mismatch run can
refer to the same unit.

    python3 tools/gen_cur_comp.py [output]
"""

import sys
from pathlib import Path

ROWS = "abcd"
COLUMNS = 17

# Diode units near the centre of the grid. The five share the copy's centroid
# in columns and sit 0.1 row pitch from it.
DIODE = {("b", 7), ("b", 8), ("b", 9), ("c", 7), ("c", 9)}

UNIT = "sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58"

# Offset sink, a mirror of single-finger NMOS units. The kit's models pick
# their bin from the total width and scale from the finger width, so a
# multi-finger device of 1 um fingers at l=4 gets a negative pclm.
OFFSET_UNIT = "sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58"
OFFSET_DIODE = 6
OFFSET_COPY = 4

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
* Unit w=0.5 l=4 carries IL/5 = 4 nA. Its small gate keeps the il5 line's
* time constant near 1 us, so the line recovers within the warm-up slot from
* the kick that the copy's channel gives it when cal rises. The narrow unit
* also keeps the 63 drains on i0c small.
*
"""

OFFSET = """\

* ------------------------------------------------------------------------------
* Half-LSB offset
* ------------------------------------------------------------------------------
* The search keeps a bit while I0 exceeds the reference, so the reference is
* set half a DAC step (0.6%) below 12.6 IL and the trimmed I0 lands within
* half a step of 12.6 IL on either side. A 69th unit feeds a 6:4 NMOS mirror
* that sinks 2.7 nA from i0c: 1.5 nA is the half step, and the rest cancels
* the 0.45% that the copy gains at the trip point, 0.3 V below the diode's
* drain (tt, 27 C).
XUOFS ofs   il5 vdd vdd """ + UNIT + """  $ 4 nA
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
* never leaves saturation and kicks the il5 line. It is off at the trip point,
* and its foot opens with cal low, when i0c sits at vdd and n1 at vss.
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
cw_i0c  i0c  vss 13f  $ drain straps of the 4 x 17 array and the spine, about 130 um
cw_il5  il5  vss 13f  $ gate straps of the array, about 130 um
cw_n1   n1   vss 2f   $ about 20 um
cw_comp comp vss 10f  $ to the calibration logic, about 100 um

.ends cur_comp
"""


def unit_lines():
    lines = ["* Grid (D diode, C copy):"]
    for row in ROWS:
        marks = " ".join("D" if (row, column) in DIODE else "C"
                         for column in range(COLUMNS))
        lines.append(f"*   {row}  {marks}")
    lines.append("")
    for row in ROWS:
        for column in range(COLUMNS):
            name = f"XU{row}{column:02d}"
            drain = "il5" if (row, column) in DIODE else "i0c"
            lines.append(f"{name:<6} {drain:<5} il5 vdd vdd {UNIT}")
    return "\n".join(lines) + "\n"


def offset_lines():
    lines = []
    for index in range(OFFSET_DIODE):
        note = "  $ weak inversion, 0.7 nA a unit" if index == 0 else ""
        lines.append(f"XNOD{index} ofs   ofs vss vss {OFFSET_UNIT}{note}")
    for index in range(OFFSET_COPY):
        note = f"  $ {OFFSET_COPY}/{OFFSET_DIODE} of 4 nA" if index == 0 else ""
        lines.append(f"XNOS{index} i0c   ofs vss vss {OFFSET_UNIT}{note}")
    return "\n".join(lines) + "\n"


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else \
        Path(__file__).resolve().parent.parent / "ip" / "cur_comp.spice"
    diode = sum(1 for row in ROWS for column in range(COLUMNS)
                if (row, column) in DIODE)
    assert diode == 5 and len(ROWS) * COLUMNS == 68
    output.write_text(HEAD + unit_lines() + OFFSET + offset_lines() + NODE)


if __name__ == "__main__":
    main()
