# ==============================================================================
# ib_dac.tcl -- Ib DAC, common-centroid unit array and switches
# ==============================================================================
# load would read and paint over a .mag left by an earlier build.
file delete -force ib_dac.mag
load ib_dac -silent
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

# Narrow vias for strips 0.44 um apart, on lines that run north or south
proc via1v {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2v {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# m2 line from a via1 at (x, y1) to a via2 at (x, y2). A gate pad takes its
# m1 wide and short, because the strips sit 0.145 um above it.
proc riser {x y1 y2 {gate 0}} {
    if {$gate} {
        rect m1 [expr {$x - 0.16}] [expr {$y1 - 0.13}] [expr {$x + 0.16}] [expr {$y1 + 0.13}]
        rect m2 [expr {$x - 0.14}] [expr {$y1 - 0.16}] [expr {$x + 0.14}] [expr {$y1 + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y1 - 0.13}] [expr {$x + 0.13}] [expr {$y1 + 0.13}]
    } else {
        via1v $x $y1
    }
    rect m2 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
    via2v $x $y2
}

# Tap strip: diffusion, contacts, li and, if asked, m1
proc tap {diffusion x1 y1 x2 y2 {metal 1}} {
    rect $diffusion $x1 $y1 $x2 $y2
    set contact [expr {$diffusion eq "psd" ? "psc" : "nsc"}]
    rect $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    if {$metal} {
        rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
        rect m1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    }
}

proc device {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    eval magic::gencell sky130::sky130_fd_pr__${type} $name $args
}

proc pin {name x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c m3
    port make
}

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------
# Point-symmetric about the unit of bit 0, so every bit and the fixed half
# (F) share one centroid. A to G are bits 5 to 0, R is a unit kept on the gate
# line with its drain on vss, and X is a dummy inside the array. Rows are
# listed from the bottom, and a ring of dummies (.) surrounds them.
set map {
    FAFAFAFAFAFAFAF
    AFAFAFAFAFAFAFA
    XBFBRBCBABRBCBR
    XCDEDCBGBCDEDCX
    RBCBRBABCBRBFBX
    AFAFAFAFAFAFAFA
    FAFAFAFAFAFAFAF
}
array set netof {F ib A s5 B s4 C s3 D s2 E s1 G s0 R vss X vss}

set order {ib s5 s4 s3 s2 s1 s0 vss}

# Unit w=4 l=8 with its gate contact on top, as the generator draws it:
# diffusion x 0 to l + 0.58 and y 0.13 to w + 0.13, source and drain strips
# centred 0.145 um inside its ends, gate strip y w + 0.29 to w + 0.52 from x
# 0.31 to l + 0.27.
set unitw   4.0
set unitl   8.0
set drainx  [expr {$unitl + 0.435}]
set gatey1  [expr {$unitw + 0.29}]
set gatey2  [expr {$unitw + 0.52}]
set gatex2  [expr {$unitl + 0.27}]
set height  [expr {$unitw + 0.89}]

set pitch   [expr {$unitl + 1.0}]
set columns 17
set width   [expr {$columns * $pitch}]
set track   0.62

set cells [list [string repeat . $columns]]
foreach line $map {lappend cells ".${line}."}
lappend cells [string repeat . $columns]
set rows [llength $cells]

# Each row's channel below it holds a tap strip and an m2 track for every
# net of the row.
set y 0.0
for {set row 0} {$row < $rows} {incr row} {
    set nets {vss}
    foreach letter [split [lindex $cells $row] {}] {
        if {[info exists netof($letter)]} {lappend nets $netof($letter)}
    }
    set rowtracks($row) {}
    foreach net $order {
        if {[lsearch $nets $net] >= 0} {lappend rowtracks($row) $net}
    }
    if {$row > 0} {
        set stripy($row) $y
        set y [expr {$y + 0.8}]
    }
    set y [expr {$y + 0.5 + $track * ([llength $rowtracks($row)] - 1) + 0.46}]
    set rowy($row) $y
    set y [expr {$y + $height}]
}
set top $y

# Collectors: ibg and ibref on the left, the others on the right in track order
set index 0
foreach net $order {
    set collector($net) [expr {$width + 1.5 + 0.8 * $index}]
    incr index
}
set collector(ibref) -2.0
set collector(ibg)   -2.8

for {set row 0} {$row < $rows} {incr row} {
    set ybase $rowy($row)
    set letters [split [lindex $cells $row] {}]

    for {set column 0} {$column < $columns} {incr column} {
        device u${row}_${column} nfet_01v8 [expr {$column * $pitch}] $ybase \
            w $unitw l $unitl nf 1 guard 0 topc 1 botc 0
    }

    # Tracks
    set count 0
    foreach net $rowtracks($row) {
        set yt [expr {$ybase - 0.5 - $track * $count}]
        set ytrack($net) $yt
        rect m2 -0.5 [expr {$yt - 0.16}] [expr {$collector($net) + 0.2}] [expr {$yt + 0.16}]
        via2 $collector($net) $yt
        incr count
    }

    # Sources and drains down to their tracks
    set first -1
    for {set column 0} {$column < $columns} {incr column} {
        set letter [lindex $letters $column]
        set x0 [expr {$column * $pitch}]
        set drain vss
        if {[info exists netof($letter)]} {set drain $netof($letter)}
        foreach {dx net} [list 0.145 vss $drainx $drain] {
            set xs [expr {$x0 + $dx}]
            rect m1 [expr {$xs - 0.16}] [expr {$ytrack($net) - 0.16}] [expr {$xs + 0.16}] [expr {$ybase + 0.3}]
            via1 $xs $ytrack($net)
        }
        if {$letter eq "." || $letter eq "X"} {
            # Dummy gate tied to its source
            rect m1 [expr {$x0 + 0.03}] [expr {$ybase + $unitw}] [expr {$x0 + 0.45}] [expr {$ybase + $gatey2}]
        } else {
            if {$first < 0} {set first $column}
            set last $column
        }
    }

    # Gate bus and its m2 line to the ibg collector
    if {$first >= 0} {
        set yg [expr {$ybase + ($gatey1 + $gatey2) / 2}]
        rect m1 [expr {$first * $pitch + 0.31}] [expr {$ybase + $gatey1}] \
            [expr {$last * $pitch + $gatex2}] [expr {$ybase + $gatey2}]
        set xv [expr {$first * $pitch + 0.8}]
        via1 $xv $yg
        rect m2 [expr {$collector(ibg) - 0.2}] [expr {$yg - 0.13}] $xv [expr {$yg + 0.13}]
        via2 $collector(ibg) $yg
    }
}

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# One slice a bit: XON and XOF steer the bit's units to ib or vdd, XIN and
# XIP invert its code line. The upper m3 tracks carry the supplies, ib and
# the bit lines from the array's collectors, in the collectors' order so that
# no collector crosses another net's track. The lower tracks carry the code
# line and the inverted code (bg), which joins the upper b track.
set upper {ib s5 s4 s3 s2 s1 s0 vss vdd b}
set index 0
foreach net $upper {
    set yup($net) [expr {-2.0 - 0.8 * $index}]
    incr index
}
set ys    -12.5
set ycode [expr {$ys - 1.0}]
set ybg   [expr {$ys - 1.8}]
set slice 9.0

foreach bit {5 4 3 2 1 0} {
    set x [expr {(5 - $bit) * $slice}]
    set s s$bit
    set start($s) $x

    device xon$bit nfet_01v8 $x $ys w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
    device xof$bit nfet_01v8 [expr {$x + 1.5}] $ys w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
    device xin$bit nfet_01v8 [expr {$x + 3.2}] $ys w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1
    device xip$bit pfet_01v8 [expr {$x + 4.8}] $ys w 1 l 0.15 nf 1 guard 0 topc 0 botc 1

    # Sources and drains up, gates down
    foreach {dx dy net} [list 0.145 1.1 $s  0.585 1.1 ib  1.645 1.1 $s  2.085 1.1 vdd \
                             3.345 0.69 vss  3.785 0.69 b  5.125 1.1 vdd  5.565 1.1 b] {
        riser [expr {$x + $dx}] [expr {$ys + $dy}] $yup($net)
    }
    foreach {dx dy y} [list 0.365 0.165 $ycode  1.865 0.165 $ybg  3.565 0.165 $ycode  5.345 0.18 $ycode] {
        set xg [expr {$x + $dx}]
        riser $xg [expr {$ys + $dy}] $y 1
    }

    # Inverted code from the b track down to the bg track
    set xb [expr {$x + 2.6}]
    via2v $xb $yup(b)
    rect m2 [expr {$xb - 0.14}] $ybg [expr {$xb + 0.14}] $yup(b)
    via2v $xb $ybg

    # XIP's n-well and its tap on vdd
    rect nwell [expr {$x + 4.6}] [expr {$ys - 0.2}] [expr {$x + 7.4}] [expr {$ys + 2.0}]
    tap nsd [expr {$x + 6.4}] [expr {$ys + 0.3}] [expr {$x + 6.9}] [expr {$ys + 1.5}]
    riser [expr {$x + 6.65}] [expr {$ys + 1.1}] $yup(vdd)

    foreach y [list $yup(b) $ycode $ybg] {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 7.0}] [expr {$y + 0.2}]
    }
    pin ib_code$bit [expr {$x - 0.3}] [expr {$ycode - 0.2}] [expr {$x + 0.3}] [expr {$ycode + 0.2}]
}
set start(vss) 0.0
set start(ib)  0.0
set start(vdd) 0.0

# Upper tracks, each up its collector
foreach net [lrange $upper 0 end-1] {
    set y $yup($net)
    if {$net eq "vdd"} {
        set xend [expr {6 * $slice - 1.0}]
    } else {
        set xend [expr {$collector($net) + 0.2}]
        rect m3 [expr {$collector($net) - 0.2}] [expr {$y - 0.2}] [expr {$collector($net) + 0.2}] $top
    }
    rect m3 [expr {$start($net) - 0.3}] [expr {$y - 0.2}] $xend [expr {$y + 0.2}]
}

# ------------------------------------------------------------------------------
# Gate line driver
# ------------------------------------------------------------------------------
# XHA, XHG and XHB stand right of the switches, under the bit tracks, and the
# PMOS mirror shares one n-well beside them. Two m3 lines below the switches
# take ibref and ibg to their collectors.
set yline(ibref) [expr {$ybg - 0.7}]
set yline(ibg)   [expr {$ybg - 1.5}]
set ybottom      [expr {$yline(ibg) - 1.4}]
set yn           [expr {$ybottom + 0.77}]
set yp           [expr {$yn + 0.4}]
set xa           [expr {6 * $slice - 0.4}]
set xg           [expr {$xa + 17.7}]
set xb           [expr {$xg + 21.8}]
set xp           [expr {$xb + 7.6}]
set xq           [expr {$xp + 5.3}]
set xt           [expr {$xq + 18.3}]
set yhp          [expr {$yline(ibg) + 3.8}]

# Collectors and lines
foreach {net ytop xend} [list ibref 1.0 [expr {$xb + 0.8}] ibg $top [expr {$xq + 13.395}]] {
    set x $collector($net)
    set y $yline($net)
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $ytop
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] $xend [expr {$y + 0.2}]
}

set xhaw 12.0
set xhgw 9.5
device xha nfet_01v8 $xa $yn w $xhaw l 8 nf 2 guard 0 topc 1 botc 0
device xhg nfet_01v8 $xg $yn w $xhgw l 1 nf 16 guard 0 topc 1 botc 0
device xhb nfet_01v8 $xb $yn w 10 l 1 nf 4 guard 0 topc 1 botc 0
device xhp pfet_01v8 $xp $yp w 10 l 4 nf 1 guard 0 topc 1 botc 0
device xhq pfet_01v8 $xq $yp w 10 l 4 nf 4 guard 0 topc 1 botc 0

# NMOS sources down to the ring
set sources [list [expr {$xa + 0.145}] [expr {$xa + 16.725}] \
                 [expr {$xb + 0.145}] [expr {$xb + 2.725}] [expr {$xb + 5.305}]]
for {set finger 0} {$finger <= 16} {incr finger 2} {
    lappend sources [expr {$xg + 0.145 + 1.29 * $finger}]
}
foreach x $sources {
    rect m1 [expr {$x - 0.115}] [expr {$ybottom + 0.2}] [expr {$x + 0.115}] [expr {$yn + 0.5}]
}

# XHA, two fingers of 12 um with the drain between them, diode on ibref
rect m1 [expr {$xa + 0.31}] [expr {$yn + $xhaw + 0.29}] [expr {$xa + 16.56}] [expr {$yn + $xhaw + 0.52}]
rect m1 [expr {$xa + 8.32}] [expr {$yn + $xhaw}] [expr {$xa + 8.55}] [expr {$yn + $xhaw + 0.52}]
via1v [expr {$xa + 8.435}] $yline(ibref)
via2v [expr {$xa + 8.435}] $yline(ibref)

# XHG, sixteen fingers, diode on ibg
rect m1 [expr {$xg + 0.31}] [expr {$yn + $xhgw + 0.29}] [expr {$xg + 20.62}] [expr {$yn + $xhgw + 0.52}]
for {set finger 1} {$finger < 16} {incr finger 2} {
    set x [expr {$xg + 0.145 + 1.29 * $finger}]
    rect m1 [expr {$x - 0.115}] [expr {$yn + $xhgw}] [expr {$x + 0.115}] [expr {$yn + $xhgw + 0.52}]
}
via1v [expr {$xg + 1.435}] $yline(ibg)
via2v [expr {$xg + 1.435}] $yline(ibg)

# XHB, gate on ibref and drains on hp
rect m1 [expr {$xb + 0.31}] [expr {$yn + 10.29}] [expr {$xb + 5.14}] [expr {$yn + 10.52}]
riser [expr {$xb + 0.6}] [expr {$yn + 10.405}] $yline(ibref) 1
foreach dx {1.435 4.015} {
    via1 [expr {$xb + $dx}] $yhp
}
rect m2 [expr {$xb + 1.435}] [expr {$yhp - 0.16}] [expr {$xp + 4.615}] [expr {$yhp + 0.16}]
via1 [expr {$xp + 4.615}] $yhp

# PMOS gates and XHP's drain on hp
rect m1 [expr {$xp + 0.49}] [expr {$yp + 10.515}] [expr {$xq + 17.32}] [expr {$yp + 10.745}]
rect m1 [expr {$xp + 4.5}] [expr {$yp + 10.0}] [expr {$xp + 4.73}] [expr {$yp + 10.745}]

# XHQ, four copies of XHP, drains on ibg
foreach dx {4.615 13.195} {
    riser [expr {$xq + $dx}] [expr {$yline(ibg) + 1.8}] $yline(ibg)
}

# N-well, a tap at each end and the sources on vdd. One tap no longer
# reaches XHP within the 15 um of LU.3 across the wider XHQ.
rect nwell [expr {$xp - 1.1}] $yp [expr {$xt + 0.8}] [expr {$yp + 11.0}]
tap nsd [expr {$xp - 0.9}] [expr {$yp + 0.3}] [expr {$xp - 0.4}] [expr {$yp + 10.3}]
tap nsd $xt [expr {$yp + 0.3}] [expr {$xt + 0.5}] [expr {$yp + 10.3}]
foreach x [list [expr {$xp - 0.65}] [expr {$xp + 0.325}] [expr {$xq + 0.325}] \
               [expr {$xq + 8.905}] [expr {$xq + 17.485}] [expr {$xt + 0.25}]] {
    via1v $x $yup(vdd)
    via2v $x $yup(vdd)
}
rect m3 [expr {6 * $slice - 1.2}] [expr {$yup(vdd) - 0.2}] [expr {$xt + 0.45}] [expr {$yup(vdd) + 0.2}]

# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------
# A ring on vss around the array, the switches and the gate line driver, a
# strip under the array, and a strip in every row's channel. The NMOS bodies
# are the substrate, and every n-diffusion stays within 15 um of a tap.
set x1 -0.9
set x2 [expr {$width + 0.5}]
set y1 $ybottom
set y2 [expr {$top + 0.9}]
tap psd $x1 $y1 $x2 [expr {$y1 + 0.5}]
tap psd $x1 -0.9 $x2 -0.4
tap psd $x1 [expr {$y2 - 0.5}] $x2 $y2
tap psd $x1 $y1 [expr {$x1 + 0.5}] $y2
tap psd [expr {$x2 - 0.5}] $y1 $x2 $y2
foreach row [array names stripy] {
    tap psd $x1 $stripy($row) $x2 [expr {$stripy($row) + 0.5}] 0
}
via1 [expr {$x1 + 0.25}] [expr {$rowy(0) - 0.5}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin ibref [expr {$collector(ibref) - 0.2}] 0 [expr {$collector(ibref) + 0.2}] 1
foreach net {vss ib vdd} {
    pin $net -0.3 [expr {$yup($net) - 0.2}] 0.3 [expr {$yup($net) + 0.2}]
}

save ib_dac
writeall force
gds write ib_dac.gds
quit -noprompt
