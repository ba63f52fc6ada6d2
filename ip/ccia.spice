* ==============================================================================
* ccia.spice -- capacitively coupled input amplifier, 40 dB
* ==============================================================================
* Written by tools/gen_ccia.py; edit the script, not this file.
*
* Each pseudo-resistor is one back-to-back PMOS pair in its own n-well tied
* to its gates and common source. At 70 C the zero-bias drain junctions, not
* the channels, set its value (about 1.1e12 ohm at ss). A chain of pairs
* would be higher, but its floating centre nodes leave no operating point at
* gmin = 1e-15. The settle switch spans the pair and sits in an isolated
* p-well tied to the pair's centre, so no junction on the OTA input is
* reverse biased and no leakage current runs through the pseudo-resistor.

.subckt ccia_net vdd vss inp inn gp gn fbp fbn settle

* ------------------------------------------------------------------------------
* Input capacitor, p side
* ------------------------------------------------------------------------------
XCIp0   inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp1   inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp2   inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp3   inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp4   inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp5   inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp6   inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp7   inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp8   inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp9   inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp10  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp11  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp12  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp13  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp14  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp15  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp16  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp17  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp18  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp19  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp20  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp21  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp22  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp23  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp24  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp25  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp26  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp27  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp28  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp29  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp30  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp31  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp32  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp33  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp34  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp35  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp36  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp37  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp38  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp39  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp40  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp41  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp42  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp43  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp44  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp45  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp46  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp47  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp48  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp49  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp50  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp51  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp52  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp53  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp54  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp55  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp56  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp57  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp58  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp59  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp60  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp61  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp62  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp63  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp64  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp65  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp66  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp67  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp68  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp69  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp70  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp71  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp72  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp73  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp74  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp75  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp76  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp77  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp78  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp79  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp80  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp81  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp82  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp83  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp84  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp85  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp86  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp87  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp88  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp89  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp90  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp91  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp92  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp93  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp94  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp95  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp96  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp97  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp98  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp99  inp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ------------------------------------------------------------------------------
* Feedback, p side
* ------------------------------------------------------------------------------
XCFp    fbn gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ one unit, 40 dB
XPAp1 gp   cp1 cp1 cp1 sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPBp1 fbn  cp1 cp1 cp1 sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSWp1 gp   settle fbn  cp1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Input capacitor, n side
* ------------------------------------------------------------------------------
XCIn0   inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn1   inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn2   inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn3   inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn4   inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn5   inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn6   inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn7   inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn8   inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn9   inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn10  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn11  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn12  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn13  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn14  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn15  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn16  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn17  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn18  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn19  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn20  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn21  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn22  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn23  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn24  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn25  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn26  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn27  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn28  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn29  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn30  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn31  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn32  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn33  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn34  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn35  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn36  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn37  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn38  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn39  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn40  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn41  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn42  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn43  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn44  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn45  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn46  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn47  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn48  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn49  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn50  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn51  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn52  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn53  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn54  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn55  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn56  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn57  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn58  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn59  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn60  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn61  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn62  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn63  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn64  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn65  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn66  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn67  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn68  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn69  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn70  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn71  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn72  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn73  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn74  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn75  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn76  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn77  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn78  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn79  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn80  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn81  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn82  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn83  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn84  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn85  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn86  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn87  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn88  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn89  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn90  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn91  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn92  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn93  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn94  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn95  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn96  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn97  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn98  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn99  inn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ------------------------------------------------------------------------------
* Feedback, n side
* ------------------------------------------------------------------------------
XCFn    fbp gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ one unit, 40 dB
XPAn1 gn   cn1 cn1 cn1 sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPBn1 fbp  cn1 cn1 cn1 sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSWn1 gn   settle fbp  cn1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_gp  gp  vss 10f  $ OTA input, about 100 um
cw_gn  gn  vss 10f
cw_inp inp vss 20f  $ across the Cin array, about 200 um
cw_inn inn vss 20f
cw_set settle vss 10f  $ settle line to two gates

.ends ccia_net

* ------------------------------------------------------------------------------
* Input amplifier
* ------------------------------------------------------------------------------
* OTA outn feeds back to its inp node, so outp follows inp.
.subckt ccia vdd vss inp inn outp outn ibias settle
xota vdd vss gp gn outp outn ibias ota_fc
xnet vdd vss inp inn gp gn outp outn settle ccia_net
.ends ccia
