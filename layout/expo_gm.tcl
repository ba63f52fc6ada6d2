# ==============================================================================
# expo_gm.tcl -- exponential transconductor, one row over one channel
# ==============================================================================
# load would read and paint over a .mag left by an earlier build.
file delete -force expo_gm.mag
load expo_gm -silent
box 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap strip: diffusion, contacts, li and, if asked, m1
proc tap {diffusion x1 y1 x2 y2 {metal 0}} {
    rect $diffusion $x1 $y1 $x2 $y2
    set contact [expr {$diffusion eq "psd" ? "psc" : "nsc"}]
    rect $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    if {$metal} {
        rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
        rect m1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    }
}

# Ring of four tap strips of the given width around a box grown by gap
proc ring {diffusion x1 y1 x2 y2 gap width} {
    set a [expr {$gap + $width}]
    tap $diffusion [expr {$x1 - $a}] [expr {$y1 - $a}] [expr {$x2 + $a}] [expr {$y1 - $gap}]
    tap $diffusion [expr {$x1 - $a}] [expr {$y2 + $gap}] [expr {$x2 + $a}] [expr {$y2 + $a}]
    tap $diffusion [expr {$x1 - $a}] [expr {$y1 - $a}] [expr {$x1 - $gap}] [expr {$y2 + $a}]
    tap $diffusion [expr {$x2 + $gap}] [expr {$y1 - $a}] [expr {$x2 + $a}] [expr {$y2 + $a}]
}

# m2 track of each net in the channel, drawn at the end over every via on it
proc reach {net x} {
    global span
    if {![info exists span($net)]} {set span($net) [list $x $x]}
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# m1 drop from a source or drain strip to its track
proc drop {x net} {
    global yr ytrack
    rect m1 [expr {$x - 0.115}] [expr {$ytrack($net) - 0.16}] [expr {$x + 0.115}] [expr {$yr + 0.5}]
    via1 $x $ytrack($net)
    reach $net $x
}

# Via stack on a gate contact and an m3 drop to the gate's track
proc gate {x y net} {
    global ytrack
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$ytrack($net) - 0.2}] [expr {$x + 0.2}] $y
    via2 $x $ytrack($net)
    reach $net $x
}

# Device at (x, row base) with its gate contact on top, and its two strips
# dropped to their tracks. Strip and gate positions are the generator's.
proc device {name type x w l source drain} {
    global yr
    box [um $x] [um $yr] [um $x] [um $yr]
    magic::gencell sky130::sky130_fd_pr__${type} $name w $w l $l nf 1 guard 0 topc 1 botc 0
    if {$type eq "pfet_01v8"} {
        set xs 0.325
        set xd [expr {$l + 0.615}]
    } else {
        set xs 0.145
        set xd [expr {$l + 0.435}]
    }
    drop [expr {$x + $xs}] $source
    drop [expr {$x + $xd}] $drain
}

# Centre line of a unit's gate strip
proc gatey {w} {
    global yr
    return [expr {$yr + $w + 0.405}]
}

# Dummy with every terminal on vss
proc dummy {name x w l} {
    global yr
    device $name nfet_01v8 $x $w $l vss vss
    rect m1 [expr {$x + 0.03}] [expr {$yr + $w}] [expr {$x + 0.45}] [expr {$yr + $w + 0.52}]
}

# Row of units sharing one gate bus
proc units {prefix x pitch w l nets gatenet} {
    set index 0
    foreach {source drain} $nets {
        device ${prefix}_$index nfet_01v8 [expr {$x + $pitch * $index}] $w $l $source $drain
        incr index
    }
    set y [gatey $w]
    rect m1 [expr {$x + 0.31}] [expr {$y - 0.115}] [expr {$x + $pitch * ($index - 1) + $l + 0.27}] [expr {$y + 0.115}]
    gate [expr {$x + 0.29 + $l / 2.0}] $y $gatenet
}

# Deep n-well around a box: its p-well tap ring on pwell, its n-well ring
# and tap on vdd, each taken to its track by an m1 line on the left
proc isolate {x1 y1 x2 y2 pwell} {
    global ytrack
    ring psd $x1 $y1 $x2 $y2 0.5 0.5
    foreach {gap width} {1.5 2.0} {
        set a [expr {$gap + $width}]
        rect nwell [expr {$x1 - $a}] [expr {$y1 - $a}] [expr {$x2 + $a}] [expr {$y1 - $gap}]
        rect nwell [expr {$x1 - $a}] [expr {$y2 + $gap}] [expr {$x2 + $a}] [expr {$y2 + $a}]
        rect nwell [expr {$x1 - $a}] [expr {$y1 - $a}] [expr {$x1 - $gap}] [expr {$y2 + $a}]
        rect nwell [expr {$x2 + $gap}] [expr {$y1 - $a}] [expr {$x2 + $a}] [expr {$y2 + $a}]
    }
    ring nsd $x1 $y1 $x2 $y2 2.25 0.5
    rect dnwell [expr {$x1 - 2.6}] [expr {$y1 - 2.6}] [expr {$x2 + 2.6}] [expr {$y2 + 2.6}]

    foreach {offset net} [list 0.75 $pwell 2.5 vdd] {
        set x [expr {$x1 - $offset}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 - 0.2}] [expr {$x + 0.085}] [expr {$y1 + 2.0}]
        rect m1 [expr {$x - 0.15}] [expr {$ytrack($net) - 0.16}] [expr {$x + 0.15}] [expr {$y1 + 2.1}]
        via1 $x $ytrack($net)
        reach $net $x
    }
}

# ------------------------------------------------------------------------------
# Row and channel
# ------------------------------------------------------------------------------
# Every device stands on one row base, and its sources and drains drop in m1
# to the m2 track of their net in the channel below. Gates come down in m3.
set yr 16.0
set order {vdd vss ib vd y vp d2 d3 atail tail i0c g3t g3c g2t vcasc cal calb if}
set index 0
foreach net $order {
    set ytrack($net) [expr {$yr - 3.9 - 0.62 * $index}]
    incr index
}
set pitch 2.2

# ------------------------------------------------------------------------------
# M1 in its own deep n-well, p-well on vss
# ------------------------------------------------------------------------------
set x 3.5
units xm1 $x $pitch 10 1 {ib vdd ib vdd ib vdd ib vdd} vd
isolate $x $yr [expr {$x + 3 * $pitch + 1.58}] [expr {$yr + 10.57}] vss

# ------------------------------------------------------------------------------
# Mr1 beside M1 and Mr2 beside M3, in one deep n-well on vp
# ------------------------------------------------------------------------------
# DNW edges 6.3 um apart
set x 23.2
device xmr1 nfet_01v8 $x 4.15 1 y vd
gate [expr {$x + 0.79}] [gatey 4.15] vd
units xmr2 [expr {$x + $pitch}] $pitch 12 1 {vp y vp y vp y vp y vp y vp y vp y vp y} y
isolate $x $yr [expr {$x + 8 * $pitch + 1.58}] [expr {$yr + 12.57}] vp

# ------------------------------------------------------------------------------
# M2, M3 and M4 in one common-centroid row
# ------------------------------------------------------------------------------
# M2 (A) and M3 (B) mirrored about M4 (C), a dummy at each end
set x 46.9
dummy xdm0 $x 12 1
set nets {}
foreach letter [split ABBAABBACABBAABBA {}] {
    lappend nets vss [dict get {A d2 B d3 C atail} $letter]
}
units xmc [expr {$x + $pitch}] $pitch 12 1 $nets ib
dummy xdm1 [expr {$x + 18 * $pitch}] 12 1

# ------------------------------------------------------------------------------
# Steering cascodes
# ------------------------------------------------------------------------------
set x     89.5
set steps 1.7
dummy xdc0 $x 12 0.5
units xc3t [expr {$x + $steps}] $steps 12 0.5 {d3 tail d3 tail d3 tail d3 tail} g3t
units xc3c [expr {$x + 5 * $steps}] $steps 12 0.5 {d3 i0c d3 i0c d3 i0c d3 i0c} g3c
units xc2t [expr {$x + 9 * $steps}] $steps 12 0.5 {d2 tail d2 tail d2 tail d2 tail} g2t
dummy xdc1 [expr {$x + 13 * $steps}] 12 0.5

# ------------------------------------------------------------------------------
# Cascode gate switches
# ------------------------------------------------------------------------------
set x 114.5
foreach {name l source drain gatenet} {
    xmin  0.15 vss   calb cal
    xmp3t 0.5  vcasc g3t  calb
    xmd3t 0.5  vss   g3t  cal
    xmp3c 0.5  vcasc g3c  cal
    xmd3c 0.5  vss   g3c  calb
    xmp2t 0.5  vcasc g2t  cal
    xmd2t 0.5  vss   g2t  calb
} {
    device $name nfet_01v8 $x 0.5 $l $source $drain
    gate [expr {$x + 0.29 + $l / 2.0}] [expr {$yr + 0.905}] $gatenet
    set x [expr {$x + 1.8}]
}

# ------------------------------------------------------------------------------
# PMOS: cal inverter and the If mirror, one n-well on vdd
# ------------------------------------------------------------------------------
# A tap at each end keeps every p-diffusion within 15 um of one.
set xw [expr {$x + 0.5}]
set x  [expr {$xw + 0.4}]
tap nsd $x [expr {$yr + 0.3}] [expr {$x + 0.5}] [expr {$yr + 2.5}] 1
drop [expr {$x + 0.25}] vdd
set x [expr {$x + 1.4}]
device xmip pfet_01v8 $x 1 0.15 vdd calb
gate [expr {$x + 0.545}] [expr {$yr + 1.63}] cal
set x [expr {$x + 2.0}]
device xmpd pfet_01v8 $x 2 8 vdd if
gate [expr {$x + 1.0}] [expr {$yr + 2.63}] if
set x [expr {$x + 9.8}]
device xmpo pfet_01v8 $x 2 8 vdd vd
gate [expr {$x + 1.0}] [expr {$yr + 2.63}] if
set x [expr {$x + 9.8}]
tap nsd $x [expr {$yr + 0.3}] [expr {$x + 0.5}] [expr {$yr + 2.5}] 1
drop [expr {$x + 0.25}] vdd
rect nwell $xw [expr {$yr - 0.5}] [expr {$x + 0.9}] [expr {$yr + 3.3}]
set xend [expr {$x + 0.9}]

# ------------------------------------------------------------------------------
# Substrate taps on vss
# ------------------------------------------------------------------------------
# A strip over the row's substrate part and one under the channel, joined by
# an m1 line beside the first dummy that also meets the vss track.
set ytop [expr {$yr + 13.3}]
set ybottom [expr {$ytrack(if) - 1.2}]
tap psd 46.1 $ytop [expr {$xw - 1.0}] [expr {$ytop + 0.5}] 1
tap psd -0.5 $ybottom $xend [expr {$ybottom + 0.5}] 1
rect m1 46.15 [expr {$ybottom + 0.1}] 46.45 [expr {$ytop + 0.4}]
via1 46.3 $ytrack(vss)
reach vss 46.3

# ------------------------------------------------------------------------------
# Tracks and ports
# ------------------------------------------------------------------------------
foreach net $order {
    lassign $span($net) low high
    rect m2 [expr {$low - 0.3}] [expr {$ytrack($net) - 0.16}] [expr {$high + 0.3}] [expr {$ytrack($net) + 0.16}]
}
foreach net {vdd vss vp if ib tail atail i0c cal vcasc} {
    set low [lindex $span($net) 0]
    box [um [expr {$low - 0.3}]] [um [expr {$ytrack($net) - 0.16}]] [um $low] [um [expr {$ytrack($net) + 0.16}]]
    label $net c m2
    port make
}

save expo_gm
writeall force
gds write expo_gm.gds
quit -noprompt
