# make layout runs this in build/layout, where bagel_sa.gds is written

crashbackups stop
drc off
snap internal

set pitch 4.3
set centre 2.15

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc tag {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# wires by their centre line
proc h {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc v {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# cuts with their pads
proc v1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
}

proc v2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# a lone stack of cuts, its pads large enough for the minimum areas: flat ones that reach out to one
# side, or upright ones for side 0
proc stack {x y {side -1}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$side} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        rect m1 [expr {$x + $side * 0.145}] [expr {$y - 0.105}] [expr {$x + $side * 0.455}] [expr {$y + 0.105}]
        rect m2 [expr {$x - 0.36}] [expr {$y - 0.1}] [expr {$x + 0.36}] [expr {$y + 0.1}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.18}] [expr {$x + 0.145}] [expr {$y + 0.18}]
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
    }
    v2 $x $y
}

# the metal1 pad is wide, or narrow and tall
proc polycont {x y {narrow 0}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$narrow} {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    }
}

proc poly {x y1 y2 {width 0.13}} {
    set half [expr {$width / 2}]
    rect poly [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc rail {y} {
    global pitch
    rect m1 0 [expr {$y - 0.13}] $pitch [expr {$y + 0.13}]
}

# a bus runs the full pitch, so that the cells in a row join it
proc bus {layer y {width 0.2}} {
    global pitch
    rect $layer 0 [expr {$y - $width / 2}] $pitch [expr {$y + $width / 2}]
}

proc tap {kind x y {width 0.6} {height 0.3}} {
    set half [expr {$width / 2}]
    set tall [expr {$height / 2}]
    rect ${kind}sd [expr {$x - $half}] [expr {$y - $tall}] [expr {$x + $half}] [expr {$y + $tall}]
    rect ${kind}sc [expr {$x - $half + 0.07}] [expr {$y - 0.08}] [expr {$x + $half - 0.07}] [expr {$y + 0.08}]
}

# devices from the kit's generators, placed by the centre line of their diffusion contacts
# pads: none, top, bottom or both
proc fet {name kind w l nf x y {pads none}} {
    global cells cx gx
    set key "$kind $w $l $nf $pads"
    if {![info exists cells($key)]} {
        load bagel_scratch
        set index [array size cells]
        box [expr {$index * 10}]um 0um [expr {$index * 10}]um 0um
        set top [expr {$pads eq "top" || $pads eq "both"}]
        set bottom [expr {$pads eq "bottom" || $pads eq "both"}]
        magic::gencell sg13g2::sg13_lv_$kind scratch$index w $w l $l nf $nf topc $top botc $bottom \
            viasrc 0 viadrn 0 viagate 0
        set cells($key) [instance list celldef scratch$index]
    }
    set shift [expr {$w < 0.3 ? 0.135 : 0.095}]
    set offset [dict get [dict create none 0 both 0 top $shift bottom -$shift] $pads]
    load bagel_sa
    box ${x}um [expr {$y + $offset}]um ${x}um [expr {$y + $offset}]um
    getcell $cells($key) child 0 0 parent ${x}um [expr {$y + $offset}]um

    set step [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set cx($name,$i) [expr {$x + ($i - $nf / 2.0) * $step}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gx($name,$i) [expr {$x + ($i + 0.5 - $nf / 2.0) * $step}]
    }
}

load bagel_sa

# rows are placed downward from the isolation row, and the bottom of the cell comes out at y = 0
set yP 14.48

# isolation devices, loads and header in one row
fet iso_rbl pmos 0.3 0.13 1 0.695 $yP top
fet load_bit pmos 0.3 0.25 1 1.265 $yP
fet head pmos 0.15 0.13 2 $centre $yP
fet load_ref pmos 0.3 0.25 1 3.035 $yP
fet iso_ref pmos 0.3 0.13 1 3.605 $yP top

# above the row: sae in metal2 on the isolation gates, the vddp rail, rblref in metal3 and sae_late_b
# in metal1 on the header's gates; buses of different layers side by side couple little
set ySae [expr {$yP + 0.47}]
set yVddpTop [expr {$ySae + 0.5}]
set yLateB [expr {$yVddpTop + 0.7}]
set height [expr {$yLateB + 0.3}]

foreach x [list $gx(iso_rbl,0) $gx(iso_ref,0)] { v1 $x $ySae }
bus m2 $ySae
foreach x [list $gx(head,0) $gx(head,1)] { poly $x [expr {$yP + 0.15}] $yLateB }
h poly $yLateB $gx(head,0) $gx(head,1) 0.3
polycont $centre $yLateB
bus m1 $yLateB 0.26

# header drains meet over its source
foreach i {0 2} { v1 $cx(head,$i) $yP }
h m2 $yP $cx(head,0) $cx(head,2)
v m1 $centre $yP $yVddpTop 0.16
rail $yVddpTop
tap n 1.2 $yVddpTop 0.4 0.31
rect nwell -0.35 [expr {$yP - 0.47}] [expr {$pitch + 0.35}] [expr {$yVddpTop + 0.4}]
set sidePsd [list [expr {$yP - 0.33}] [expr {$yP + 0.33}]]

# rbl comes down in metal3 from the array; the rblref bus runs in metal3 under the row, where the
# isolation drain drops straight onto it and no other bus lies near
set yRblref [expr {$yP - 0.66}]
set rblrefDrop 4.05
# rbl's cuts, their metal1 reaching toward the side only as far as the next cell's rblref allows
set x $cx(iso_rbl,0)
rect via1 [expr {$x - 0.1}] [expr {$yP - 0.1}] [expr {$x + 0.1}] [expr {$yP + 0.1}]
rect m1 0.05 [expr {$yP - 0.105}] [expr {$x + 0.145}] [expr {$yP + 0.105}]
rect m2 0.08 [expr {$yP - 0.1}] [expr {$x + 0.36}] [expr {$yP + 0.1}]
v2 $x $yP
rect m3 0.28 [expr {$yP - 0.15}] 0.6 [expr {$yP + 0.15}]
rect m3 0.28 $yP 0.48 $height
rect m1 $cx(iso_ref,1) [expr {$yP - 0.08}] [expr {$rblrefDrop + 0.08}] [expr {$yP + 0.08}]
v m1 $rblrefDrop $yP $yRblref 0.16
stack $rblrefDrop $yRblref 0
bus m3 $yRblref

# pair rows on a common centroid
set yBitRef [expr {$yP - 0.44}]
set yBranchRef [expr {$yP - 0.9}]
set yBranchBit [expr {$yBranchRef - 0.4}]
set yT [expr {$yBranchBit - 0.47}]
set yGateJoin [expr {$yT - 0.76}]
set yDummy [expr {$yT - 0.615}]
set yU [expr {$yT - 1.23}]

# each side of a row is one device from the kit's generator, a finger and a dummy gate on tail's
# diffusion; bit's pull-down sits top left and bottom right, ref's top right and bottom left
fet pair_top_left nmos 0.5 0.3 2 0.985 $yT
fet pair_top_right nmos 0.5 0.3 2 3.315 $yT
fet pair_low_left nmos 0.5 0.3 2 0.985 $yU
fet pair_low_right nmos 0.5 0.3 2 3.315 $yU
set lineLeft $gx(pair_top_left,1)
set lineRight $gx(pair_top_right,0)

# load gates run on into the upper row as narrow lines, which stay within the loads' longer gates
foreach x [list $lineLeft $lineRight] { poly $x $yP $yT 0.13 }

# bit and ref down to the upper drains
foreach {name side} {bit 0 ref 1} {
    set outer [expr {$side ? $cx(iso_ref,0) : $cx(iso_rbl,1)}]
    set inner [expr {$side ? $cx(pair_top_right,0) : $cx(pair_top_left,2)}]
    v m1 $outer $yP $yBitRef 0.16
    h m1 $yBitRef $outer $inner 0.16
    v m1 $inner $yBitRef $yGateJoin 0.16
}

# upper gate lines cross in poly branches
h poly $yBranchRef $lineLeft [expr {$cx(pair_top_right,0) - 0.145}] 0.13
polycont [expr {$cx(pair_top_right,0) - 0.145}] $yBranchRef
h poly $yBranchBit $lineRight [expr {$cx(pair_top_left,2) + 0.145}] 0.13
polycont [expr {$cx(pair_top_left,2) + 0.145}] $yBranchBit

# lower gate lines join the upper drains
foreach {line drain} [list $lineLeft $cx(pair_top_left,2) $lineRight $cx(pair_top_right,0)] {
    poly $line $yU $yGateJoin 0.3
    polycont $line $yGateJoin 1
    h m1 $yGateJoin $line $drain 0.16
}

# tail ladders at the row ends; each dummy is tied to the contacts on both its sides, so it is shorted
foreach {tail outer dummy} [list $cx(pair_top_left,1) $cx(pair_top_left,0) $gx(pair_top_left,0) \
        $cx(pair_top_right,1) $cx(pair_top_right,2) $gx(pair_top_right,1)] {
    v m1 $outer $yT $yU 0.16
    poly $dummy $yT $yU 0.3
    polycont $dummy $yDummy
    rect m1 [expr {min($tail, $outer) - 0.08}] [expr {$yDummy - 0.13}] [expr {max($tail, $outer) + 0.08}] [expr {$yDummy + 0.13}]
}

# lower drains climb in metal2 to the far gate lines
foreach {drain line} [list $cx(pair_low_left,2) $lineLeft $cx(pair_low_right,0) $lineRight] {
    v1 $drain $yU
    h m2 $yU $drain $line
    v m2 $line $yU $yBranchBit
    polycont $line $yBranchBit 1
    set x [expr {$line + ($line < $centre ? -0.045 : 0.045)}]
    rect m1 [expr {$x - 0.105}] [expr {$yBranchBit - 0.08}] [expr {$x + 0.105}] [expr {$yBranchBit + 0.36}]
    rect via1 [expr {$x - 0.1}] [expr {$yBranchBit + 0.04}] [expr {$x + 0.1}] [expr {$yBranchBit + 0.24}]
    rect m2 [expr {$x - 0.15}] [expr {$yBranchBit + 0.04}] [expr {$x + 0.15}] [expr {$yBranchBit + 0.24}]
}

# tail device between the lower gate lines
set yTail [expr {$yU - 1.02}]
set ySaeLate [expr {$yTail + 0.47}]
set yVssTail [expr {$yTail - 0.54}]
fet tail nmos 0.3 0.13 2 $centre $yTail
h poly $ySaeLate $gx(tail,0) $gx(tail,1) 0.3
foreach x [list $gx(tail,0) $gx(tail,1)] { poly $x $yTail $ySaeLate }
foreach i {0 2} { v1 $cx(tail,$i) $yTail }
h m2 $yTail $cx(tail,0) $cx(tail,2)
polycont $centre $ySaeLate
set yLateBus [expr {$yTail + 0.54}]
rect m1 [expr {$centre - 0.13}] [expr {$yTail + 0.39}] [expr {$centre + 0.13}] [expr {$yTail + 0.75}]
rect via1 [expr {$centre - 0.1}] [expr {$yLateBus - 0.1}] [expr {$centre + 0.1}] [expr {$yLateBus + 0.1}]
rect m2 [expr {$centre - 0.2}] [expr {$yTail + 0.39}] [expr {$centre + 0.2}] [expr {$yTail + 0.75}]
rect via2 [expr {$centre - 0.1}] [expr {$yLateBus - 0.1}] [expr {$centre + 0.1}] [expr {$yLateBus + 0.1}]
bus m3 $yLateBus
# a tab over ref's drain lane evens the coupling that bit's lower branch above takes from sae_late
rect m3 1.5 $yLateBus 1.8 [expr {$yU + 0.1}]
# the ladders meet the tail at the top of its drain pads, away from the rail
set yLadder [expr {$yTail + 0.1}]
foreach {row end} [list [expr {$cx(pair_low_left,1) - 0.05}] $cx(tail,0) [expr {$cx(pair_low_right,1) + 0.05}] $cx(tail,2)] {
    v m1 $row $yT $yLadder 0.16
    h m1 $yLadder $row $end 0.16
}
v m1 $centre $yTail $yVssTail 0.16
rail $yVssTail

# set and reset inverters on the lower gate lines
set ySetN [expr {$yVssTail - 0.4}]
set ySetP [expr {$ySetN - 0.92}]
set yVddpSet [expr {$ySetP - 0.45}]
set ySetMid [expr {($ySetN + $ySetP) / 2}]
fet set_n nmos 0.15 0.13 1 $lineLeft $ySetN
fet reset_n nmos 0.15 0.13 1 $lineRight $ySetN
fet set_p pmos 0.3 0.13 1 $lineLeft $ySetP
fet reset_p pmos 0.3 0.13 1 $lineRight $ySetP
foreach x [list $lineLeft $lineRight] { poly $x $yU [expr {$ySetP - 0.33}] 0.13 }
v m1 $cx(set_n,1) $ySetN $yVssTail 0.16
v m1 $cx(reset_n,0) $ySetN $yVssTail 0.16
v m1 $cx(set_p,1) $ySetP $yVddpSet 0.16
v m1 $cx(reset_p,0) $ySetP $yVddpSet 0.16
rail $yVddpSet
tap n $centre $yVddpSet 0.4 0.31

# set and reset continue in poly beside the inverters
set setLine 0.78
set resetLine [expr {$pitch - $setLine}]
foreach {line n p} [list $setLine $cx(set_n,0) $cx(set_p,0) $resetLine $cx(reset_n,1) $cx(reset_p,1)] {
    set out [expr {($n + $p) / 2}]
    v m1 $out $ySetN $ySetP 0.16
    polycont $line $ySetMid
    h m1 $ySetMid $line $out 0.16
}

# sense latch pmos in one row of 0.3 um fingers, the hold devices on refresh at the inner ends
set ySL [expr {$yVddpSet - 1.1}]
set yMeet [expr {$ySL - 0.45}]
set yRefresh [expr {$yMeet - 0.44}]
set yDown [expr {$yRefresh - 0.44}]
set ySLN [expr {$yDown - 0.34}]
set yLink [expr {$ySL + 0.5}]
set ySetJog [expr {$ySL + 0.93}]
fet sdb_p pmos 0.3 0.13 3 1.13 $ySL
fet sd_p pmos 0.3 0.13 3 3.17 $ySL
fet sl_n nmos 0.15 0.13 6 $centre $ySLN
rect nwell -0.35 [expr {$ySL - 0.46}] [expr {$pitch + 0.35}] [expr {$ySetN - 0.46}]

lappend sidePsd [expr {$ySL - 0.45}] [expr {$ySL + 0.45}]

# sense latch gate lines, refresh joined between the rows
set yJog [expr {($yMeet + $yRefresh) / 2}]
foreach {top bottom} [list 0.62 $gx(sl_n,0) 1.13 $gx(sl_n,1) 3.17 $gx(sl_n,4) 3.68 $gx(sl_n,5)] {
    poly $top $ySL $yJog
    h poly $yJog $top $bottom 0.13
    poly $bottom $yJog $ySLN
}
foreach {top bottom} [list 1.64 $gx(sl_n,2) 2.66 $gx(sl_n,3)] {
    poly $top $ySL $yRefresh
    poly $bottom $ySLN $yRefresh
}
h poly $yRefresh 1.64 2.66 0.13
rect poly 1.575 [expr {$yRefresh - 0.15}] 2.725 [expr {$yRefresh + 0.15}]
polycont $centre $yRefresh
v1 $centre $yRefresh
bus m2 $yRefresh

# set and reset join over the pmos
foreach {from to} [list $setLine 1.13 $resetLine 3.17] {
    poly $from $ySetMid $ySetJog
    h poly $ySetJog $from $to 0.13
    poly $to $ySetJog $ySL
}
foreach x {1.385 2.915} { v m1 $x $ySL $yVddpSet 0.16 }

# sense latch drains
foreach {a b} {0.875 1.895 2.405 3.425} {
    v m1 $a $ySL $yMeet 0.16
    v m1 $b $ySL $yMeet 0.16
    h m1 $yMeet $a $b 0.16
}
foreach {p n} [list 0.365 $cx(sl_n,1) 3.935 $cx(sl_n,5)] {
    v m1 $p $ySL $yDown 0.16
    h m1 $yDown $p $n 0.16
    v m1 $n $yDown $ySLN 0.16
}
foreach i {2 4} { v m1 $cx(sl_n,$i) $ySLN $yDown 0.16 }
h m1 $yDown $cx(sl_n,2) $cx(sl_n,4) 0.16

# cross coupling: sd_b above the pmos, sd below the nmos, which also takes it to its port
v1 0.365 $ySL
v m2 0.365 $ySL $yLink
h m2 $yLink 0.365 3.68
poly 3.68 $ySL $yLink
polycont 3.68 $yLink
v1 3.68 $yLink

set ySd [expr {$ySLN - 0.45}]
set yVssSL [expr {$ySd - 0.49}]
rect m1 [expr {$cx(sl_n,5) - 0.13}] [expr {$ySLN - 0.18}] [expr {$cx(sl_n,5) + 0.13}] $yDown
v1 $cx(sl_n,5) $ySLN
v m2 $cx(sl_n,5) $ySLN $ySd
h m2 $ySd $gx(sl_n,0) $cx(sl_n,5)
rect m2 $cx(sl_n,5) [expr {$ySd - 0.1}] $pitch [expr {$ySd + 0.1}]
rect m2 4.095 [expr {$ySd - 0.15}] $pitch [expr {$ySd + 0.15}]
rect via2 4.095 [expr {$ySd - 0.1}] 4.295 [expr {$ySd + 0.1}]
rect m3 4.095 0 4.295 $ySd
rect m3 4.095 $ySd 4.295 [expr {$ySd + 0.15}]
poly $gx(sl_n,0) $ySLN $ySd
polycont $gx(sl_n,0) $ySd
v1 $gx(sl_n,0) $ySd

# sense latch sources
foreach {x out} [list $cx(sl_n,0) 0.2 $cx(sl_n,6) 4.1] {
    h m1 $ySLN $x $out 0.16
    v m1 $out $ySLN $yVssSL 0.16
}
v m1 $centre $ySLN $yVssSL 0.16
rail $yVssSL

# q latch on vdd, its nmos row under the rail; each half of a row repeats the other, so that q_b and
# q_i cross in the middle, and every gate line runs straight down into the pmos row
set yLinkQ [expr {$yVssSL - 0.49}]
set yQN [expr {$yLinkQ - 0.44}]
set yQb [expr {$yQN - 0.44}]
set yRd [expr {$yQb - 0.44}]
set yMeetQ [expr {$yRd - 0.44}]
set yQP [expr {$yMeetQ - 0.34}]
set yVdd [expr {$yQP - 0.45}]
fet qb_n nmos 0.3 0.13 2 0.815 $yQN
fet qb_keep nmos 0.15 0.13 1 1.61 $yQN
fet qi_keep nmos 0.15 0.13 1 2.69 $yQN
fet qi_n nmos 0.3 0.13 2 3.485 $yQN
fet qb_p pmos 0.3 0.13 3 1.13 $yQP
fet qi_p pmos 0.3 0.13 3 3.17 $yQP
lappend sidePsd [expr {$yQP - 0.45}] [expr {$yQP + 0.45}]

# set and reset come straight down from the sense latch
foreach {from to} [list $gx(sl_n,1) $gx(qb_n,1) $gx(sl_n,4) $gx(qi_n,0)] {
    poly $from $ySLN $yVssSL
    h poly $yVssSL $from $to 0.13
    poly $to $yVssSL $yQN
}

# gate lines between the rows: rd, set, q_i, q_b, reset, rd
foreach {n p} [list $gx(qb_n,0) 0.62 $gx(qb_n,1) 1.13 $gx(qb_keep,0) 1.64 \
        $gx(qi_keep,0) 2.66 $gx(qi_n,0) 3.17 $gx(qi_n,1) 3.68] {
    rect poly [expr {min($n, $p) - 0.065}] [expr {$yQP + 0.25}] [expr {max($n, $p) + 0.065}] [expr {$yQN - 0.23}]
}
foreach x {0.59 3.71} {
    polycont $x $yRd
    v1 $x $yRd
}
bus m2 $yRd

# q latch sources and drains; each side's footer node between its rd and set gates keeps only its
# contact pad
foreach x [list $cx(qb_n,0) $cx(qb_keep,1) $cx(qi_keep,0) $cx(qi_n,2)] { v m1 $x $yQN $yVssSL 0.16 }
foreach x {0.875 3.425} { v m1 $x $yQP $yVdd 0.16 }
foreach x [list $cx(qb_n,1) $cx(qi_n,1)] {
    rect m1 [expr {$x - 0.145}] [expr {$yQN - 0.18}] [expr {$x + 0.145}] [expr {$yQN + 0.18}]
}
foreach {a b} {0.365 1.385 2.915 3.935} {
    v m1 $a $yQP $yMeetQ 0.16
    v m1 $b $yQP $yMeetQ 0.16
    h m1 $yMeetQ $a $b 0.16
}

# q_b meets its gate line in the middle, left of it and clear of q_i's drain, and q_i crosses above
# the nmos row
set xQb 2.55
v m1 $cx(qb_n,2) $yQN $yQb 0.16
v m1 1.895 $yQP $yQb 0.16
h m1 $yQb $cx(qb_n,2) $xQb 0.16
polycont $xQb $yQb
v m1 $cx(qi_n,0) $yQN $yRd 0.16
v m1 2.405 $yQP $yRd 0.16
h m1 $yRd 2.405 $cx(qi_n,0) 0.16
set xQi 1.505
poly $gx(qb_keep,0) $yQN $yLinkQ
polycont $xQi $yLinkQ
v1 $xQi $yLinkQ
h m2 $yLinkQ $xQi $cx(qi_n,0)
v m1 $cx(qi_n,0) $yQN $yLinkQ 0.16
v1 $cx(qi_n,0) $yLinkQ

rect nwell -0.35 [expr {$yVdd - 0.1}] [expr {$pitch + 0.35}] [expr {$yQP + 0.46}]
rail $yVdd

# output stage under the vdd rail, on q_b's gate line
set yOut [expr {$yVdd - 0.58}]
set yBranch [expr {$yVdd - 0.14}]
set yVssBottom [expr {$yOut - 0.54}]
fet q_n nmos 0.3 0.13 1 1.23 $yOut
fet q_p pmos 0.6 0.13 1 2.66 $yOut
# q_p's well stops short of the side, clear of the next cell's substrate tap
rect nwell [expr {$cx(q_p,0) - 0.46}] [expr {$yOut - 0.61}] 4.05 [expr {$yVdd - 0.1}]
poly 2.66 $yQP $yOut
poly $gx(q_n,0) $yOut $yBranch
h poly $yBranch $gx(q_n,0) 2.66 0.13
v m1 $cx(q_p,1) $yOut $yVdd 0.16
v m1 $cx(q_n,0) $yOut $yVssBottom 0.16
h m1 $yOut $cx(q_n,1) $cx(q_p,0) 0.16
rail $yVssBottom
tap p 0.35 $yVssBottom 0.5 0.5

# the pmos row leaves no room on the rail, so vdd's tap hangs under it
set yTapVdd [expr {$yVdd - 0.3}]
tap n 3.55 $yTapVdd 0.4 0.31
v m1 3.55 $yTapVdd $yVdd 0.26

# q down to its port
v1 1.895 $yOut
rect m2 1.795 0 1.995 $yOut

# the pSD of the pmos rows that come near the sides runs out to them, to join the next cell's
set hints {}
foreach {low high} $sidePsd {
    lappend hints 0 $low 0.3 $high [expr {$pitch - 0.3}] $low $pitch $high
}
property MASKHINTS_PSD $hints

# ports and the inner nets that benches probe
tag bit m1 $cx(pair_top_left,2) [expr {$yT + 0.5}]
tag ref m1 $cx(pair_top_right,0) [expr {$yT + 0.5}]
tag tail m1 $cx(pair_top_left,1) $yDummy
tag sae m2 0.2 $ySae
tag sae_late_b m1 0.2 $yLateB
tag sae_late m3 0.2 $yLateBus
tag rblref m3 3.4 $yRblref
tag rbl m3 0.38 [expr {$height - 0.1}]
tag head m2 $centre $yP
foreach y [list $yVddpTop $yVddpSet] { tag vddp m1 2.9 $y }
foreach y [list $yVssTail $yVssSL $yVssBottom] { tag vss m1 2.9 $y }
tag vdd m1 2.9 $yVdd
tag refresh m2 0.2 $yRefresh
tag rd m2 0.2 $yRd
tag sd m3 4.195 0.1
tag q m2 1.895 0.1
tag sd_b m2 2.0 $yLink
tag q_i m2 2.2 $yLinkQ
tag q_b m1 2.0 $yQb
tag set m1 [expr {($cx(set_n,0) + $cx(set_p,0)) / 2}] $ySetMid
tag reset m1 [expr {($cx(reset_n,1) + $cx(reset_p,1)) / 2}] $ySetMid

select top cell
gds write bagel_sa.gds
puts "layout written"
quit -noprompt
