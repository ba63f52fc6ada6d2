* ==============================================================================
* ccia.spice -- capacitively coupled input amplifier, 40 dB
* ==============================================================================
* Written by tools/gen_ccia.py; edit the script, not this file.
*
* Each OTA input is held by one long PMOS pseudo-resistor to its output,
* whose gate sits a replica's VSG below vref, so its channel sets the DC
* path at cold corners (about 2e12 ohm at ss and 0 C). At 70 C the
* zero-biased drain junctions take over (about 1e12 ohm), so the feedback
* capacitor is 0.3 pF to keep the band's lower edge near 0.6 Hz there. The
* pseudo-resistor and the settle switch sit in one n-well tied to the output
* and share their drain on the OTA input, which halves the junction
* sidewall, the part that leaks at 70 C.

.subckt ccia_net vdd vss inp inn gp gn fbp fbn settle ibias vref

* ------------------------------------------------------------------------------
* Input capacitor, p side
* ------------------------------------------------------------------------------
XCIp0   inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp1   inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp2   inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp3   inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp4   inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp5   inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp6   inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp7   inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp8   inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp9   inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp10  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp11  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp12  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp13  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp14  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp15  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp16  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp17  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp18  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp19  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp20  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp21  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp22  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp23  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp24  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp25  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp26  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp27  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp28  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp29  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp30  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp31  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp32  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp33  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp34  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp35  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp36  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp37  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp38  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp39  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp40  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp41  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp42  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp43  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp44  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp45  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp46  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp47  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp48  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp49  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp50  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp51  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp52  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp53  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp54  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp55  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp56  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp57  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp58  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp59  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp60  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp61  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp62  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp63  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp64  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp65  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp66  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp67  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp68  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp69  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp70  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp71  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp72  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp73  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp74  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp75  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp76  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp77  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp78  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp79  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp80  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp81  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp82  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp83  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp84  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp85  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp86  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp87  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp88  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp89  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp90  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp91  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp92  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp93  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp94  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp95  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp96  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp97  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp98  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIp99  inp gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ------------------------------------------------------------------------------
* Feedback, p side
* ------------------------------------------------------------------------------
XCFp    fbn gp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ one unit of 0.3 pF, 40 dB
XPRp    gp vpr     fbn fbn sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.07  as=0.145 pd=0.78 ps=1.58  $ drain shared with the switch
XSWp    gp settleb fbn fbn sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.07  as=0.145 pd=0.78 ps=1.58  $ about 30 kohm on

* ------------------------------------------------------------------------------
* Input capacitor, n side
* ------------------------------------------------------------------------------
XCIn0   inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn1   inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn2   inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn3   inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn4   inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn5   inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn6   inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn7   inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn8   inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn9   inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn10  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn11  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn12  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn13  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn14  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn15  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn16  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn17  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn18  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn19  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn20  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn21  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn22  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn23  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn24  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn25  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn26  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn27  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn28  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn29  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn30  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn31  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn32  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn33  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn34  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn35  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn36  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn37  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn38  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn39  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn40  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn41  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn42  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn43  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn44  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn45  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn46  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn47  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn48  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn49  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn50  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn51  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn52  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn53  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn54  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn55  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn56  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn57  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn58  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn59  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn60  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn61  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn62  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn63  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn64  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn65  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn66  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn67  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn68  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn69  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn70  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn71  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn72  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn73  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn74  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn75  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn76  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn77  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn78  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn79  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn80  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn81  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn82  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn83  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn84  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn85  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn86  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn87  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn88  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn89  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn90  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn91  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn92  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn93  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn94  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn95  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn96  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn97  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn98  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCIn99  inn gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ------------------------------------------------------------------------------
* Feedback, n side
* ------------------------------------------------------------------------------
XCFn    fbp gn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ one unit of 0.3 pF, 40 dB
XPRn    gn vpr     fbp fbp sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.07  as=0.145 pd=0.78 ps=1.58  $ drain shared with the switch
XSWn    gn settleb fbp fbp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.07  as=0.145 pd=0.78 ps=1.58  $ about 30 kohm on

* ------------------------------------------------------------------------------
* Settle inverter
* ------------------------------------------------------------------------------
XIP settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Gate bias of the pseudo-resistors
* ------------------------------------------------------------------------------
* A wide short PMOS diode at vref, the outputs' common-mode level, carries
* a few pA, so vpr sits where a long pseudo-resistor conducts about 5e-13 S.
* Its drains are shared between finger pairs, because at 70 C the sidewall
* leakage of a plain layout would be a tenth of the current.
XMC  mc   ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 4 nA from the OTA bias
XND  mc   mc    vss vss sky130_fd_pr__nfet_01v8 w=20  l=1  ad=5.8   as=5.8   pd=40.6 ps=40.6  $ wide diode for a large ratio
XNS1 vpr  mc    ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ four long sinks in series, about 6 pA
XNS2 ns1  mc    ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNS3 ns2  mc    ns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNS4 ns3  mc    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XREP vpr  vpr   vref vref sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=33.6 as=36.4 pd=247 ps=252  $ 24 fingers, shared drains

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_gp  gp  vss 20f  $ OTA input, about 200 um
cw_gn  gn  vss 20f
cw_inp inp vss 30f  $ across the Cin array, about 300 um
cw_inn inn vss 30f
cw_set settle vss 10f  $ settle line to the inverter
cw_vpr vpr vss 20f  $ bias line to both sides

.ends ccia_net

* ------------------------------------------------------------------------------
* Input amplifier
* ------------------------------------------------------------------------------
* OTA outn feeds back to its inp node, so outp follows inp.
.subckt ccia vdd vss inp inn outp outn ibias settle
xota vdd vss gp gn outp outn ibias vref ota_fc
xnet vdd vss inp inn gp gn outp outn settle ibias vref ccia_net
.ends ccia
