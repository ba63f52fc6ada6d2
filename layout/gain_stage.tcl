# ==============================================================================
# gain_stage.tcl -- layout of the gain stage
# ==============================================================================
# Devices come from the kit's generators and stand in rows. The devices of a
# row segment abut, so their guard rings merge into one body tap. Every
# terminal rises (or falls, in a down row) in metal2 to a metal3 track of its
# net in the row's own channel, and tracks of nets that leave the row end on
# the metal2 lines at the left edge, which also carry the port labels.

load gain_stage -silent
box 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
proc u {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc patch {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Metal overlaps follow the directional rules: the long side of each patch
# lies along the metal it joins.
proc via1 {x y {pad v}} {
    if {$pad eq "h"} {patch metal1 $x $y 0.16 0.13} else {patch metal1 $x $y 0.13 0.16}
    patch metal2 $x $y 0.13 0.16
    patch via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    patch metal2 $x $y 0.14 0.185
    patch metal3 $x $y 0.165 0.165
    patch via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    patch metal3 $x $y 0.19 0.16
    patch metal4 $x $y 0.165 0.165
    patch via3 $x $y 0.16 0.16
}

# ------------------------------------------------------------------------------
# Rows, channels and the edge bus
# ------------------------------------------------------------------------------
set pitch 0.7
set stubs {}
set busx [dict create]
set busy [dict create]

proc row {dir edge} {
    global row stubs
    set row(edge) $edge
    set row(sign) [expr {$dir eq "up" ? 1 : -1}]
    set row(far) $edge
    set stubs {}
}

# One device with its ring's left side at x. nets: left stripe, gate, right
# stripe. w is the total width, split into nf fingers whose stripes
# alternate left and right. Returns the ring's right side, where the next
# device abuts.
proc fet {name type w l x nets {nf 1}} {
    global row stubs
    lassign $nets left gate right
    set s $row(sign)
    set wf [expr {double($w) / $nf}]
    set half [expr {$type eq "n" ? $wf / 2.0 + 0.785 : $wf / 2.0 + 0.83}]
    set gy [expr {$type eq "n" ? $wf / 2.0 + 0.275 : $wf / 2.0 + 0.32}]
    set step [expr {$l + 0.29}]
    set width [expr {$nf * $step + 1.14}]
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$row(edge) - $s * $half}]
    set strap [expr {$s > 0 ? "viagt" : "viagb"}]
    box values [u $x] [u [expr {$cy - $half}]] [u $x] [u [expr {$cy - $half}]]
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $wf l $l nf $nf \
        guard 1 $strap 100
    set far [expr {$cy - $s * $half}]
    if {$s * ($far - $row(far)) < 0} {set row(far) $far}

    if {$nf == 1} {
        # Below l=0.9 the drain and source lines move out, clear of the gate line
        set stripe [expr {$l / 2.0 + 0.145}]
        set line [expr {max($stripe, 0.6)}]
        foreach side {-1 1} net [list $left $right] {
            via1 [expr {$cx + $side * $stripe}] $cy
            if {$line > $stripe} {
                rect metal2 [expr {$cx + $side * $stripe}] [expr {$cy - 0.16}] \
                    [expr {$cx + $side * $line}] [expr {$cy + 0.16}]
            }
            lappend stubs [list [expr {$cx + $side * $line}] $cy $net]
        }
        via1 $cx [expr {$cy + $s * $gy}] h
        lappend stubs [list $cx [expr {$cy + $s * $gy}] $gate]
        # Below l=0.4 the unused gate contact's metal is under the minimum area
        if {$l < 0.4} {patch metal1 $cx [expr {$cy - $s * $gy}] 0.21 0.115}
        return [expr {$x + $width}]
    }

    # Fingered diodes only: a metal1 bar joins the gate contacts on the
    # channel side, and every right stripe rises into it
    if {$gate ne $right} {error "$name: fingers are drawn as diodes only"}
    set first [expr {$cx - ($nf - 1) * $step / 2.0}]
    set last [expr {$cx + ($nf - 1) * $step / 2.0}]
    set bar [expr {$cy + $s * $gy}]
    rect metal1 [expr {$first - $l / 2.0 + 0.02}] [expr {$bar - 0.115}] \
        [expr {$last + $l / 2.0 - 0.02}] [expr {$bar + 0.115}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$cx + ($k - $nf / 2.0) * $step}]
        via1 $xs $cy
        if {$k % 2} {
            rect metal1 [expr {$xs - 0.115}] [expr {min($cy, $bar)}] \
                [expr {$xs + 0.115}] [expr {max($cy, $bar)}]
            lappend stubs [list $xs $cy $right]
        } else {
            lappend stubs [list $xs $cy $left]
        }
    }
    return [expr {$x + $width}]
}

# A long pseudo-resistor and its short settle switch on one drain strip, so
# the hold node's diffusion has no sidewall but its two ends. The generator
# shares no strip between two lengths, so both are drawn without rings and
# overlap on the shared contact column. The well and its taps belong to the
# ringed devices on either side, so no diffusion is 15 um from a tap. nets:
# source, resistor gate, hold node, switch gate. Returns where the next
# ring may start.
proc shared {names x nets} {
    global row stubs
    lassign $names resistor switch
    lassign $nets source gate hold clock
    set s $row(sign)
    set cy [expr {$row(edge) - $s * 1.08}]
    set gy 0.57
    # Centres: l=20 and l=0.25 gates 0.29 um apart, cells placed by their n-well
    set c1 [expr {$x + 0.6 + 10.29}]
    set c2 [expr {$c1 + 10.0 + 0.29 + 0.125}]
    box values [u [expr {$c1 - 10.47}]] [u [expr {$cy - 0.75}]] [u [expr {$c1 - 10.47}]] [u [expr {$cy - 0.75}]]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $resistor w 0.5 l 20 nf 1 guard 0
    box values [u [expr {$c2 - 0.595}]] [u [expr {$cy - 0.75}]] [u [expr {$c2 - 0.595}]] [u [expr {$cy - 0.75}]]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $switch w 0.5 l 0.25 nf 1 guard 0

    # The switch's gate line leaves to the right, clear of the hold node's
    set left [expr {$c1 - 10.145}]
    set middle [expr {$c1 + 10.145}]
    set right [expr {$c2 + 0.27}]
    foreach xs [list $left $middle $right] net [list $source $hold $source] {
        via1 $xs $cy
        lappend stubs [list $xs $cy $net]
    }
    via1 $c1 [expr {$cy + $s * $gy}] h
    lappend stubs [list $c1 [expr {$cy + $s * $gy}] $gate]
    patch metal1 $c2 [expr {$cy - $s * $gy}] 0.21 0.115
    set tap [expr {$right + 0.75}]
    rect metal1 [expr {$c2 - 0.145}] [expr {$cy + $s * $gy - 0.115}] [expr {$tap + 0.16}] [expr {$cy + $s * $gy + 0.115}]
    via1 $tap [expr {$cy + $s * $gy}] h
    lappend stubs [list $tap [expr {$cy + $s * $gy}] $clock]
    return [expr {$tap + 0.6}]
}

# A run of abutting devices, each {name type w l nets ?nf?} or a shared
# pair {names pair {} {} nets}, whose joined guard ring is tied to net by a
# metal1 strap along the row's edge.
proc run {x net devices} {
    global row stubs
    set start $x
    set far $row(edge)
    set last {}
    set well [lindex $devices 0 1]
    foreach device $devices {
        lassign $device name type w l nets nf
        if {$type eq "pair"} {
            set x [shared $name $x $nets]
            set last {}
            continue
        }
        if {$nf eq ""} {set nf 1}
        set wf [expr {double($w) / $nf}]
        # Rings of unequal height would meet at corners their contacts do
        # not share, so such neighbours stand 0.5 um apart.
        if {$last ne "" && $last != $wf} {set x [expr {$x + 0.5}]}
        set last $wf
        set x [fet $name $type $w $l $x $nets $nf]
        set half [expr {$type eq "n" ? $wf / 2.0 + 0.785 : $wf / 2.0 + 0.83}]
        if {2 * $half > abs($far - $row(edge))} {set far [expr {$row(edge) - 2 * $row(sign) * $half}]}
    }
    # One n-well under a PMOS run, so its short devices leave no gaps
    if {$well eq "p"} {
        rect nwell [expr {$start - 0.4}] [expr {min($far, $row(edge)) - 0.4}] \
            [expr {$x + 0.4}] [expr {max($far, $row(edge)) + 0.4}]
    }
    rect metal1 [expr {$start - 0.73}] [expr {$row(edge) - 0.115}] $x [expr {$row(edge) + 0.115}]
    via1 [expr {$start - 0.6}] $row(edge)
    lappend stubs [list [expr {$start - 0.6}] $row(edge) $net]
    return $x
}

# Deep n-well around an island row; each separator is the x of an n-well
# strip between two p-wells. The ring is tapped to vdd at its top left.
proc island {x1 x2 separators} {
    global row stubs
    set y1 [expr {min($row(edge), $row(far)) - 1.5}]
    set y2 [expr {max($row(edge), $row(far)) + 1.5}]
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::deep_nwell_draw
    foreach x $separators {
        rect nwell [expr {$x - 0.5}] [expr {$y1 - 0.4}] [expr {$x + 0.5}] [expr {$y2 + 0.4}]
    }
    set ring [expr {$row(sign) > 0 ? $y2 + 0.03 : $y1 - 0.03}]
    patch viali [expr {$x1 + 0.5}] $ring 0.085 0.085
    via1 [expr {$x1 + 0.5}] $ring h
    lappend stubs [list [expr {$x1 + 0.5}] $ring vdd]
}

# The row's channel: one metal3 track a net, in the order given, starting
# clear of the rings. Returns the far side of the channel.
proc channel {nets {start 1.2}} {
    global row stubs pitch busx busy
    set s $row(sign)
    set base [expr {$row(edge) + $s * $start}]
    set span [dict create]
    foreach net $nets {
        dict set span $net {}
    }
    foreach stub $stubs {
        lassign $stub x y net layer
        if {![dict exists $span $net]} {error "no track for $net"}
        set t [expr {$base + $s * $pitch * [lsearch $nets $net]}]
        if {$layer eq "m4"} {
            rect metal4 [expr {$x - 0.2}] [expr {min($y, $t - 0.165)}] [expr {$x + 0.2}] [expr {max($y, $t + 0.165)}]
            via3 $x $t
        } else {
            set end [expr {$t + $s * 0.185}]
            rect metal2 [expr {$x - 0.13}] [expr {min($y, $end)}] [expr {$x + 0.13}] [expr {max($y, $end)}]
            via2 $x $t
        }
        dict lappend span $net $x
    }
    foreach net $nets {
        set t [expr {$base + $s * $pitch * [lsearch $nets $net]}]
        set xs [dict get $span $net]
        if {[dict exists $busx $net]} {
            set bx [dict get $busx $net]
            lappend xs $bx
            via2 $bx $t
            dict lappend busy $net $t
        }
        if {[llength $xs] < 2} {error "no terminal on the $net track"}
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$t - 0.17}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$t + 0.17}]
    }
    set stubs {}
    return [expr {$base + $s * ($pitch * ([llength $nets] - 1) + 0.5)}]
}

proc bus {x nets} {
    global busx pitch
    foreach net $nets {
        dict set busx $net $x
        set x [expr {$x + $pitch}]
    }
}

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
# The generator puts the plate's centre 0.73 um left of the cell origin and
# the bottom plate's via3 strip w/2 + 0.67 right of it. dir is the side that
# the two metal4 lines leave on.
proc mim {name w ox oy top bottom dir} {
    global stubs
    box values [u [expr {$ox - $w / 2.0 - 0.93}]] [u [expr {$oy - $w / 2.0 - 0.2}]] \
        [u [expr {$ox - $w / 2.0 - 0.93}]] [u [expr {$oy - $w / 2.0 - 0.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    set s [expr {$dir eq "up" ? 1 : -1}]
    lappend stubs [list [expr {$ox - 0.73}] [expr {$oy + $s * ($w / 2.0 - 0.3)}] $top m4]
    lappend stubs [list [expr {$ox + $w / 2.0 + 0.67}] [expr {$oy + $s * ($w / 2.0)}] $bottom m4]
}

# ------------------------------------------------------------------------------
# Edge bus
# ------------------------------------------------------------------------------
set ports {vdd vss inp inn outp outn tail atail dtail ibias settle}
bus 1.0 [concat $ports {settleb ct nb vbp vref kn ku kc vdm vcm acs vbc gp gn vsu sp sn gpx gnx
    vsp vsn vbn lpp lpn}]
set x0 27.1

# ------------------------------------------------------------------------------
# Row 1: CMFB tail mirror
# ------------------------------------------------------------------------------
set tail {ct nb vss}
row up 8.0
run $x0 vss [list \
    [list xnt1 n 4 8 $tail] [list xnt2 n 4 8 $tail] [list xnt3 n 4 8 $tail] \
    [list xnt4 n 4 8 $tail] [list xnt5 n 4 8 $tail] [list xnt6 n 4 8 $tail] \
    [list xnb  n 4 8 {nb nb vss}] \
    [list xnt7 n 4 8 $tail] [list xnt8 n 4 8 $tail] [list xnt9 n 4 8 $tail]]
set far [channel {vss nb ct}]

# ------------------------------------------------------------------------------
# Row 2: mirror, replicas, CMFB pair, aux cascode and start-up
# ------------------------------------------------------------------------------
row up [expr {$far + 0.8 + 9.57}]
run $x0 vss [list \
    [list xnt10 n 4 8 $tail] [list xnt11 n 4 8 $tail] [list xnt12 n 4 8 $tail] \
    [list xnv1 n 4 8 {vbp nb vss}] [list xnv2 n 4 8 {vbp nb vss}] \
    [list xnr  n 0.42 8 {vref vref vss}] [list xnk2 n 0.42 8 {kn kn vss}] \
    [list xnu2 n 0.42 8 {ku ku vss}] \
    [list xnc2a n 8 1 {kc kc vss}] [list xnc2b n 8 1 {kc kc vss}] \
    [list xqs1 n 8 1 {vdm dtail ct}] [list xqr1 n 8 1 {vcm vref ct}] \
    [list xqr2 n 8 1 {vcm vref ct}] [list xqs2 n 8 1 {vdm dtail ct}] \
    [list xmac n 6 0.5 {acs vbc atail}] \
    [list xmup n 0.42 2 {gp vsu acs}] [list xmun n 0.42 2 {gn vsu acs}]]
set far [channel {vss nb ct vbp vref kn ku kc vdm dtail vcm acs vbc atail gp gn vsu}]

# ------------------------------------------------------------------------------
# Row 3: input pair and cascodes, diode load, PMOS cascodes
# ------------------------------------------------------------------------------
# Pair D A B B A B A A B D and cascodes D A B B A D share the tail well; the
# diodes D A B B A D have the dtail well.
set a {qn inp tail}
set b {qp inn tail}
set d {tail tail tail}
set ka {outn vbn qn}
set kb {outp vbn qp}
set la {outp outp dtail}
set lb {outn outn dtail}
set ld {dtail dtail dtail}
row up [expr {$far + 2.5 + 17.66}]
set x [run [expr {$x0 + 1.6}] tail [list \
    [list xm1d1 n 16 1 $d] [list xm1a1 n 16 1 $a] [list xm1b1 n 16 1 $b] \
    [list xm1b2 n 16 1 $b] [list xm1a2 n 16 1 $a] [list xm1b3 n 16 1 $b] \
    [list xm1a3 n 16 1 $a] [list xm1a4 n 16 1 $a] [list xm1b4 n 16 1 $b] \
    [list xm1d2 n 16 1 $d] \
    [list xm2d1 n 16 0.5 $d] [list xm2a1 n 16 0.5 $ka] [list xm2b1 n 16 0.5 $kb] \
    [list xm2b2 n 16 0.5 $kb] [list xm2a2 n 16 0.5 $ka] [list xm2d2 n 16 0.5 $d]]]
set split [expr {$x + 1.1}]
set x [run [expr {$x + 2.2}] dtail [list \
    [list xm3d1 n 6 6 $ld] [list xm3a1 n 6 6 $la] [list xm3b1 n 6 6 $lb] \
    [list xm3b2 n 6 6 $lb] [list xm3a2 n 6 6 $la] [list xm3d2 n 6 6 $ld]]]
island $x0 [expr {$x + 1.6}] $split
run [expr {$x + 7.0}] vdd {
    {xmkp1 p 16 0.5 {outp vbp sp}} {xmkn1 p 16 0.5 {outn vbp sn}}
    {xmkn2 p 16 0.5 {outn vbp sn}} {xmkp2 p 16 0.5 {outp vbp sp}}}
set far [channel {vdd tail inp inn qn qp vbn outn outp dtail vbp sp sn}]

# ------------------------------------------------------------------------------
# Row 4: small wells
# ------------------------------------------------------------------------------
# aux pair (acs) and replica diodes (kn, ku, kc), each well tied as drawn.
row up [expr {$far + 2.5 + 9.57}]
set wells {
    acs  {{xmap n 8 1 {gp lpn acs}} {xman n 8 1 {gn lpp acs}}}
    kn   {{xnk1 n 0.42 16 {vbn vbn kn}}}
    ku   {{xnu1 n 8 2 {vsu vsu ku}}}
    kc   {{xnc1a n 8 1 {vbc vbc kc}} {xnc1b n 8 1 {vbc vbc kc}}}
}
set x [expr {$x0 + 1.6}]
set splits {}
foreach {net devices} $wells {
    set x [run $x $net $devices]
    lappend splits [expr {$x + 1.1}]
    set x [expr {$x + 2.2}]
}
island $x0 [expr {$x - 0.6}] [lrange $splits 0 end-1]
set far [channel {vdd acs gp gn lpn lpp vbn kn vsu ku vbc kc}]

# ------------------------------------------------------------------------------
# Rows 5 and 6: PMOS source units, facing each other
# ------------------------------------------------------------------------------
# Row 5 reads Sp Sn Qp Sn Sp Gn Sp Sn Qn Sp and row 6 the same with the
# sides swapped, so each group of a side has the other side's x centroid.
# The two rows' rings stand 0.5 um apart, since the rows' ends differ.
set sp {sp gp vdd}
set sn {sn gn vdd}
set qp {sp vcm vdd}
set qn {sn vcm vdd}
set dummy {vdd vdd vdd}
set tracks5 {vdd sp sn gp gn vcm gnx vbp vdm}
row down [expr {$far + 1.0 + 1.2 + $pitch * ([llength $tracks5] - 1)}]
set edge5 $row(edge)
run $x0 vdd [list \
    [list xmsd1 p 2 4 $dummy] \
    [list xmsp1 p 2 4 $sp] [list xmsn1 p 2 4 $sn] [list xmqp1 p 2 4 $qp] \
    [list xmsn2 p 2 4 $sn] [list xmsp2 p 2 4 $sp] [list xmgn p 2 4 {gnx gn vdd}] \
    [list xmsp3 p 2 4 $sp] [list xmsn3 p 2 4 $sn] [list xmqn1 p 2 4 $qn] \
    [list xmsp4 p 2 4 $sp] \
    [list xmsd2 p 2 4 $dummy] \
    [list xpd p 2 1 {vdm vdm vdd}] [list xpv p 0.42 16 {vbp vbp vdd}]]
channel $tracks5

row up [expr {$edge5 + 2 * 3.66 + 0.5}]
run $x0 vdd [list \
    [list xmsd3 p 2 4 $dummy] \
    [list xmsn4 p 2 4 $sn] [list xmsp5 p 2 4 $sp] [list xmqn2 p 2 4 $qn] \
    [list xmsp6 p 2 4 $sp] [list xmsn5 p 2 4 $sn] [list xmgp p 2 4 {gpx gp vdd}] \
    [list xmsn6 p 2 4 $sn] [list xmsp7 p 2 4 $sp] [list xmqp2 p 2 4 $qp] \
    [list xmsn7 p 2 4 $sn] \
    [list xmsd4 p 2 4 $dummy] \
    [list xpb p 2 8 {ibias ibias vdd}] [list xpc1 p 2 8 {nb ibias vdd}] \
    [list xpc2 p 2 8 {vref ibias vdd}]]
set far [channel {vdd sp sn gp gn vcm gpx ibias nb vref}]

# ------------------------------------------------------------------------------
# Row 7: IL copies, aux and CMFB cascodes, servo pseudo-resistors
# ------------------------------------------------------------------------------
# Each side's replica, pseudo-resistor and settle switch share one n-well
# tied to their output. The hold nodes' tracks lie side by side, here and
# in the edge bus, next to quiet bias lines, and settleb runs next to vdd.
# A settleb track beside lpp alone (9 fF against 0.2 fF to lpn) left 2.7 mV
# of output offset as settle fell and 14 mV after a step to code 15. An
# output track, or a replica gate that follows the output, beside each hold
# node fed about 1 % of the output back through the servo at code 15. The replica is drawn in two halves of twelve
# fingers, one either side of the pseudo-resistor, whose ends are 21 um
# apart and each need a well tap within 15 um.
row up [expr {$far + 0.8 + 11.66}]
set x [run $x0 vdd {
    {xpc3 p 2 8 {vbn ibias vdd}} {xpc4 p 2 8 {vbc ibias vdd}} {xpc5 p 2 8 {vsu ibias vdd}}
    {xmhp p 4 0.5 {gp vbp gpx}} {xmhn p 4 0.5 {gn vbp gnx}}
    {xpq p 4 4 {vcmx vcm vdd}} {xpqc p 4 0.5 {vcm vbp vcmx}}}]
set x [run [expr {$x + 2.5}] outp {
    {xrepp1 p 120 0.5 {outp vsp vsp} 12} {{xrp xsp} pair {} {} {outp vsp lpp settleb}}
    {xrepp2 p 120 0.5 {outp vsp vsp} 12}}]
run [expr {$x + 2.5}] outn {
    {xrepn1 p 120 0.5 {outn vsn vsn} 12} {{xrn xsn} pair {} {} {outn vsn lpn settleb}}
    {xrepn2 p 120 0.5 {outn vsn vsn} 12}}
set far [channel {settleb vdd outp vsp vsn outn ibias vbc vsu gp gn vbp gpx gnx vcmx vcm vbn lpp lpn}]

# ------------------------------------------------------------------------------
# Row 8: pseudo-resistor bias and settle inverter
# ------------------------------------------------------------------------------
row up [expr {$far + 0.8 + 11.57}]
set x [run $x0 vss {
    {xnd n 80 1 {vss mc mc} 8} {xnp n 0.5 20 {vsp mc vss}} {xnn n 0.5 20 {vsn mc vss}}
    {xin n 0.42 0.15 {settleb settle vss}}}]
run [expr {$x + 3.0}] vdd {
    {xmc1 p 0.5 20 {mc ibias mc1}} {xmc2 p 0.5 20 {mc1 ibias vdd}}
    {xip p 0.84 0.15 {settleb settle vdd}}}

# Hold capacitors, lower row, wired down into this row's channel
set tracks8 {vss settleb settle vdd mc mc1 vsp vsn ibias lpp lpn}
set capa [expr {$row(edge) + 1.2 + $pitch * ([llength $tracks8] - 1) + 2.5}]
# Column centres keep the generator's 4.86 um between plates
set column {15.93 50.79 85.65 116.51}
proc at {k} {
    global x0 column
    return [expr {$x0 + [lindex $column $k]}]
}
mim xch1a 30 [at 0] [expr {$capa + 15.2}] lpp lpn down
mim xch2a 30 [at 1] [expr {$capa + 15.2}] lpn lpp down
mim xch1c 30 [at 2] [expr {$capa + 15.2}] lpp lpn down
mim xcgp  22 [at 3] [expr {$capa + 11.2}] lpp vss down
channel $tracks8

# ------------------------------------------------------------------------------
# Hold capacitors, upper row
# ------------------------------------------------------------------------------
# Each half has units in both rows.
set capb [expr {$capa + 30.4 + 2.0}]
row up [expr {$capb + 30.4}]
mim xch2b 30 [at 0] [expr {$capb + 15.2}] lpn lpp up
mim xch1b 30 [at 1] [expr {$capb + 15.2}] lpp lpn up
mim xch2c 30 [at 2] [expr {$capb + 15.2}] lpn lpp up
mim xcgn  22 [at 3] [expr {$capb + 11.2}] lpn vss up
channel {lpp lpn vss} 2.0

# ------------------------------------------------------------------------------
# Bus lines and ports
# ------------------------------------------------------------------------------
foreach net [dict keys $busy] {
    set ys [dict get $busy $net]
    set x [dict get $busx $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    if {[lsearch $ports $net] >= 0} {
        box values [u $x] [u [expr {$y2 - 0.2}]] [u $x] [u [expr {$y2 - 0.2}]]
        label $net c metal2
        port make
    }
}

select top cell
writeall force
gds write gain_stage.gds
quit -noprompt
