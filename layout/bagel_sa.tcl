# make layout runs this in build/layout, where bagel_sa.gds is written

crashbackups stop
drc off
snap internal

set pitch 4.3

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tag {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# wires 0.2 um wide, and cuts with their metal pads
proc h {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.1}]
}

proc v {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.1}]
}

# the metal1 pad is 0.36 um tall to meet the minimum area on its own
proc v1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc v2 {x y {tall 0.1}} {
    rect m2 [expr {$x - 0.15}] [expr {$y - $tall}] [expr {$x + 0.15}] [expr {$y + $tall}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a lone stack of cuts needs metal2 of the minimum area
proc pad2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
}

proc rail {y} {
    global pitch
    rect m1 0 [expr {$y - 0.13}] $pitch [expr {$y + 0.13}]
}

proc tap {kind x y {width 0.6} {height 0.3}} {
    set half [expr {$width / 2}]
    set tall [expr {$height / 2}]
    rect ${kind}sd [expr {$x - $half}] [expr {$y - $tall}] [expr {$x + $half}] [expr {$y + $tall}]
    rect ${kind}sc [expr {$x - $half + 0.07}] [expr {$y - 0.08}] [expr {$x + $half - 0.07}] [expr {$y + 0.08}]
}

# devices from the kit's generators, placed by the centre line of their contacts
# pads: none (gates joined by poly to the next row), top or both
proc fet {name kind w l nf x y {pads top}} {
    global cells cx gx cy pady
    set key "$kind $w $l $nf $pads"
    if {![info exists cells($key)]} {
        load bagel_scratch
        set index [array size cells]
        box [expr {$index * 10}]um 0um [expr {$index * 10}]um 0um
        set top [expr {$pads ne "none"}]
        set bottom [expr {$pads eq "both"}]
        magic::gencell sg13g2::sg13_lv_$kind scratch$index w $w l $l nf $nf topc $top botc $bottom \
            viasrc 0 viadrn 0 viagate 0
        set cells($key) [instance list celldef scratch$index]
    }
    set offset 0
    if {$pads eq "top"} {
        set offset [expr {$w < 0.3 ? 0.135 : 0.095}]
    }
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
    set cy($name) $y
    set pady($name) [expr {$y + ($w < 0.3 ? 0.37 : $w / 2 + 0.22)}]
}

# contact terminals: a cut just above or below the contact, or on it for wide devices
proc up {name i} {
    global cx cy
    v1 $cx($name,$i) [expr {$cy($name) + 0.07}]
    return [list $cx($name,$i) [expr {$cy($name) + 0.07}]]
}

proc dn {name i} {
    global cx cy
    v1 $cx($name,$i) [expr {$cy($name) - 0.07}]
    return [list $cx($name,$i) [expr {$cy($name) - 0.07}]]
}

proc on {name i} {
    global cx cy
    v1 $cx($name,$i) $cy($name)
}

proc tie {name i y} {
    global cx cy
    rect m1 [expr {$cx($name,$i) - 0.13}] [expr {min($y, $cy($name))}] [expr {$cx($name,$i) + 0.13}] [expr {max($y, $cy($name))}]
}

# gate terminal: a cut 0.13 um above the top pad
proc gate {name i} {
    global gx pady
    set x $gx($name,$i)
    set y [expr {$pady($name) + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$pady($name) - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc poly {x y1 y2 {width 0.13}} {
    rect poly [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

load bagel_sa

# output stage on vdd: the nand pmos under their nmos, then the q latch, poly joining each column
set yA 1.45
set yD [expr {$yA + 2.12}]
set yC [expr {$yD + 2.2}]
set yB [expr {$yC + 2.0}]

rail 0.35
rect nwell -0.35 0.15 [expr {$pitch + 0.35}] [expr {$yA + 1.1}]
fet set_g_p pmos 0.3 0.13 2 0.77 $yA none
fet q_p pmos 1.0 0.13 1 2.15 [expr {$yA - 0.35}] none
fet reset_g_p pmos 0.3 0.13 2 3.53 $yA none
foreach {name i} {set_g_p 0 set_g_p 2 q_p 1 reset_g_p 0 reset_g_p 2} { tie $name $i 0.35 }
tap n 1.585 [expr {$yA + 0.6}] 0.33 0.38
rect m1 1.15 [expr {$yA - 0.08}] 1.41 [expr {$yA + 0.75}]
rect m1 1.15 [expr {$yA + 0.45}] 1.76 [expr {$yA + 0.75}]

set vss_AD [expr {$yD - 0.58}]
rail $vss_AD
fet set_g_n nmos 0.3 0.13 2 0.77 $yD
fet q_n nmos 0.5 0.13 1 2.15 [expr {$yD + 0.1}]
fet reset_g_n nmos 0.3 0.13 2 3.53 $yD
foreach {name i} {set_g_n 0 q_n 1 reset_g_n 2} { tie $name $i $vss_AD }
foreach x [list $gx(set_g_n,0) $gx(set_g_n,1) 2.15 $gx(reset_g_n,0) $gx(reset_g_n,1)] {
    poly $x [expr {$yA + 0.25}] [expr {$yD - 0.25}]
}

set vss_DC [expr {$yC - 0.5}]
rail $vss_DC
tap p 2.0 $vss_DC 0.6 0.5
fet q_n12 nmos 0.3 0.13 2 0.77 $yC none
fet qb_n12 nmos 0.3 0.13 2 3.53 $yC none
tie q_n12 2 $vss_DC
tie qb_n12 0 $vss_DC

set vdd_CB [expr {$yB - 0.58}]
rect nwell -0.35 [expr {$yC + 0.6}] [expr {$pitch + 0.35}] [expr {$yB + 0.47}]
rail $vdd_CB
tap n 1.85 $vdd_CB 0.5
fet q_p12 pmos 0.3 0.13 2 0.77 $yB
fet qb_p12 pmos 0.3 0.13 2 3.53 $yB
foreach {name i} {q_p12 0 q_p12 2 qb_p12 0 qb_p12 2} { tie $name $i $vdd_CB }
foreach x [list $gx(q_n12,0) $gx(q_n12,1) $gx(qb_n12,0) $gx(qb_n12,1)] {
    poly $x [expr {$yC + 0.25}] [expr {$yB - 0.25}]
}

# inner stack nodes carry no wire, so their contacts get metal for the minimum area
foreach {name y} [list set_g_n [expr {$yD - 0.27}] reset_g_n [expr {$yD - 0.27}] q_n12 [expr {$yC + 0.28}] qb_n12 [expr {$yC + 0.28}]] {
    tie $name 1 $y
}

# q
up q_p 0
dn q_n 0
v m2 1.895 0.1 [expr {$yD + 0.03}]
tag q m2 1.895 0.1

# set_g and reset_g to the latch gates
set track [expr {$yA + 0.75}]
set top_B [expr {$pady(q_p12) + 0.13}]
up set_g_p 1
dn set_g_n 2
v m2 0.77 [expr {$yA + 0.07}] $track
h m2 $track 0.515 1.28
v m2 1.28 $track [expr {$yD - 0.07}]
v2 0.515 $track
v m3 0.515 $track $top_B
up reset_g_p 1
dn reset_g_n 0
v m2 3.53 [expr {$yA + 0.07}] $track
h m2 $track 3.02 3.785
v m2 3.02 $track [expr {$yD - 0.07}]
v2 3.785 $track
v m3 3.785 $track $top_B
foreach {name i} {q_p12 0 qb_p12 1} {
    gate $name $i
    v2 $gx($name,$i) $top_B 0.24
}

# rd bus and the nand inputs; set and reset leave on their lanes
set top_D [expr {$pady(set_g_n) + 0.13}]
set rd_bus [expr {$top_D + 0.75}]
foreach {name i} {set_g_n 0 set_g_n 1 reset_g_n 0 reset_g_n 1} { gate $name $i }
h m2 $rd_bus 0 $pitch
tag rd m2 0.2 $rd_bus
v m2 0.515 $top_D $rd_bus
v m2 3.785 $top_D $rd_bus
h m2 $top_D 1.025 1.64
v2 1.64 $top_D
h m2 $top_D 3.275 2.66
v2 2.66 $top_D

# q_i and q_b
set qb_low [expr {$yC + 0.55}]
set qi_mid [expr {$qb_low + 0.45}]
set qb_high [expr {$qi_mid + 0.45}]
up q_n12 0
up qb_n12 2
dn q_p12 1
dn qb_p12 1
v m2 0.26 [expr {$yC + 0.07}] $qi_mid
v m2 0.77 $qi_mid [expr {$yB - 0.07}]
h m2 $qi_mid 0.26 3.275
v2 3.275 $qi_mid
v m3 3.275 $qi_mid $top_B
gate qb_p12 0
v2 3.275 $top_B 0.24
v m2 4.04 [expr {$yC + 0.07}] $qb_high
h m2 $qb_high 3.53 4.04
v m2 3.53 $qb_high [expr {$yB - 0.07}]
h m2 $qb_low 1.025 4.04
v2 1.025 $qb_low
v m3 1.025 $qb_low $top_B
gate q_p12 1
v2 1.025 $top_B 0.24
gate q_n 0
v2 2.15 [expr {$pady(q_n) + 0.13}] 0.24
v m3 2.15 [expr {$pady(q_n) + 0.13}] $qb_low
v2 2.15 $qb_low

# vertical lanes in metal3 over the latch, mirrored about the cell's centre so that bit and ref
# see the same neighbours: sae_late 0.3, set 1.12, bit 1.64, tail 2.15, ref 2.66, reset 3.18,
# sae 3.59 stepping to 4.0 above sae_late_b's end, sae_late_b 4.0; set and reset end at their
# inverters, and vddp shields go on above them; sd 0.71 and sd_b 2.15 stay in the sense latch

# sense latch nmos above the output stage, out of the latch; the fingers of each nor gate are
# alike, so their gates are placed for the lanes
set vss_E [expr {$yB + 1.1}]
set yE [expr {$vss_E + 0.56}]
rail $vss_E
fet sd_n nmos 0.15 0.13 2 0.83 $yE
fet sdb_n nmos 0.15 0.13 2 3.47 $yE
foreach {name i} {sd_n 0 sd_n 2 sdb_n 0 sdb_n 2} { tie $name $i $vss_E }
dn sd_n 1
v2 0.71 [expr {$yE - 0.07}]
h m2 [expr {$yE - 0.07}] 0.6 1.3
dn sdb_n 1
h m2 [expr {$yE - 0.07}] 2.15 3.47
v2 2.15 [expr {$yE - 0.07}]
foreach {name i} {sd_n 0 sd_n 1 sdb_n 0 sdb_n 1} { gate $name $i }
set track1 [expr {$yE + 0.5}]
set track2 [expr {$yE + 0.96}]
set track3 [expr {$yE + 1.42}]
set track4 [expr {$yE + 1.88}]
h m2 $track1 1.115 2.15
v2 2.15 $track1
v m2 3.185 $track1 $track2
h m2 $track2 1.12 3.185
v2 1.12 $track2
v m2 0.545 $track1 $track3
h m2 $track3 0.545 3.18
v2 3.18 $track3
v m2 3.755 $track1 $track4
h m2 $track4 0.71 3.755
v2 0.71 $track4

# sense latch pmos in a vddp well of its own, with a well tap between
set yM [expr {$yE + 2.5}]
set vddp_M [expr {$yM - 0.69}]
rail $vddp_M
rect nwell -0.35 [expr {$yM - 0.8}] [expr {$pitch + 0.35}] [expr {$yM + 0.5}]
fet sd_p pmos 0.6 0.13 2 0.77 [expr {$yM - 0.15}]
fet sdb_p pmos 0.6 0.13 2 3.53 [expr {$yM - 0.15}]
foreach {name i} {sd_p 0 sdb_p 2} { tie $name $i $vddp_M }
tap n 2.15 [expr {$yM - 0.15}] 0.6
rect m1 2.02 $vddp_M 2.28 [expr {$yM - 0.15}]
on sd_p 2
v2 0.71 [expr {$yM - 0.15}]
h m2 [expr {$yM - 0.15}] 0.71 1.35
on sdb_p 0
h m2 [expr {$yM - 0.15}] 2.15 3.02
v2 2.15 [expr {$yM - 0.15}]
foreach {name i} {sd_p 1 sdb_p 0 sdb_p 1} { gate $name $i }
set top_M [expr {$yM + 0.5}]
h m2 $top_M 1.025 2.15
v2 2.15 $top_M
v m2 3.275 $top_M [expr {$top_M + 0.46}]
h m2 [expr {$top_M + 0.46}] 0.71 3.275
v2 0.71 [expr {$top_M + 0.46}]
# reset's cut sits left of its gate, clear of sd's track
rect m1 0.07 [expr {$pady(sd_p) - 0.08}] 0.645 [expr {$pady(sd_p) + 0.08}]
v1 0.2 $top_M
v m2 0.2 $top_M [expr {$top_M + 0.92}]
h m2 [expr {$top_M + 0.92}] 0.2 3.18
v2 3.18 [expr {$top_M + 0.92}]
v m2 3.785 $top_M [expr {$top_M + 1.38}]
h m2 [expr {$top_M + 1.38}] 1.12 3.785
v2 1.12 [expr {$top_M + 1.38}]

# latch tail, with the third sae inverter's nmos beside it
set vss_T [expr {$yM + 1.9}]
set yT [expr {$vss_T + 0.55}]
rail $vss_T
tap p 0.8 $vss_T 0.6 0.5
fet tail nmos 0.5 0.13 2 2.15 $yT
fet sae_lbn nmos 0.15 0.13 1 3.7 [expr {$yT + 0.1}]
foreach {name i} {tail 0 tail 2 sae_lbn 0} { tie $name $i $vss_T }


# sae_late on the tail gates; sae_late_b and the tail on their lanes
set top_T [expr {$yT + 0.6}]
foreach {name i} {tail 0 tail 1 sae_lbn 0} { gate $name $i }
h m2 $top_T 0.3 3.7
v2 0.3 $top_T
dn sae_lbn 1
h m2 [expr {$yT + 0.03}] 3.985 4.0
v2 4.0 [expr {$yT + 0.03}]
pad2 4.0 [expr {$yT + 0.03}]
on tail 1
v2 2.15 $yT 0.24

# latch pair in two rows, each device split in two fingers on a common centroid, with a dummy
# gate at each end; the gates cross over between the rows, one in poly and one in metal1
set yH [expr {$yT + 1.25}]
set yI [expr {$yH + 1.8}]
# each side of a row is its own two-finger device, the two meeting on the tail contact
fet pull_bit_a nmos 0.5 0.3 2 1.47 $yH
fet pull_ref_a nmos 0.5 0.3 2 2.83 $yH
fet pull_ref_b nmos 0.5 0.3 2 1.47 $yI both
fet pull_bit_b nmos 0.5 0.3 2 2.83 $yI both
foreach i {0 1 2} {
    on pull_bit_a $i
    on pull_ref_a $i
    on pull_ref_b $i
    on pull_bit_b $i
}
h m2 $yH 0.79 1.64
h m2 $yH 2.66 3.51
v2 1.64 $yH
v2 2.15 $yH 0.24
v2 2.66 $yH
v2 2.15 $yI 0.24
v m3 2.15 $yT $yI
# the tail lane widens toward ref, because bit's crossing under it gives bit more of the tail
rect m3 2.15 [expr {$yH + 0.98}] 2.35 $yI

# gate pads without a wire get metal for the minimum area
rect m1 1.45 [expr {$yH + 0.36}] 1.94 [expr {$yH + 0.55}]
rect m1 2.36 [expr {$yI - 0.55}] 2.86 [expr {$yI - 0.36}]
rect m1 1.68 [expr {$yI + 0.39}] 1.94 [expr {$yI + 0.75}]
foreach x {1.13 3.17} {
    rect m1 [expr {$x - 0.13}] [expr {$yH + 0.39}] [expr {$x + 0.13}] [expr {$yH + 0.75}]
    rect m1 [expr {$x - 0.13}] [expr {$yI - 0.75}] [expr {$x + 0.13}] [expr {$yI - 0.39}]
}

# each dummy gate is tied in metal1 to the drain it stands beside, so that the dummy is shorted
foreach y [list $yH $yI] {
    rect m1 0.66 [expr {$y - 0.18}] 1.6 [expr {$y + 0.18}]
    rect m1 0.66 [expr {$y + 0.1}] 1.26 [expr {$y + 0.55}]
    rect m1 2.7 [expr {$y - 0.18}] 3.64 [expr {$y + 0.18}]
    rect m1 3.04 [expr {$y + 0.1}] 3.64 [expr {$y + 0.55}]
}
rect m1 3.04 [expr {$yI + 0.39}] 3.3 [expr {$yI + 0.75}]
rect m1 1.0 [expr {$yI + 0.39}] 1.26 [expr {$yI + 0.75}]

# ref gates in poly, bit gates in metal1
rect poly 1.73 [expr {$yH + 0.55}] 1.89 [expr {$yH + 1.0}]
rect poly 1.73 [expr {$yH + 0.8}] 2.57 [expr {$yH + 1.0}]
rect poly 2.41 [expr {$yH + 0.8}] 2.57 [expr {$yI - 0.5}]
rect m1 2.36 [expr {$yH + 0.39}] 2.62 [expr {$yH + 0.82}]
rect m1 2.41 [expr {$yH + 0.73}] 2.57 [expr {$yH + 0.89}]
rect m1 1.73 [expr {$yH + 0.73}] 2.57 [expr {$yH + 0.89}]
rect m1 1.73 [expr {$yH + 0.73}] 1.89 [expr {$yI - 0.39}]

# bit: first-row drains, the gates and the second-row drains
set cross [expr {$yH + 0.64}]
rect via1 2.39 [expr {$cross - 0.1}] 2.59 [expr {$cross + 0.1}]
h m2 $cross 1.64 3.51
v2 1.64 $cross
h m2 $yI 2.83 3.51
v m2 3.51 $cross $yI

# ref: first-row drains, the gates and the second-row drains
set vss_IE [expr {$yI + 1.06}]
rail $vss_IE
gate pull_bit_b 0
h m2 [expr {$yI + 0.6}] 2.4 3.0
v2 2.66 [expr {$yI + 0.6}]
h m2 $yI 0.79 1.47
v m2 0.79 $yI [expr {$yI + 0.6}]
h m2 [expr {$yI + 0.6}] 0.79 2.4

# sae inverters beside the set and reset inverters, nmos under pmos with their gates joined in poly
set yJ [expr {$vss_IE + 0.6}]
set yK [expr {$yJ + 2.07}]
set gates_bit [expr {$yJ + 0.62}]
set gates_sae_b [expr {$yJ + 1.08}]
set gates_sae [expr {$yJ + 1.54}]
fet sae_ln nmos 0.3 0.13 1 0.6 $yJ none
fet set_n nmos 0.15 0.13 2 2.15 $yJ none
fet sae_bn nmos 0.15 0.13 1 3.7 $yJ none
fet sae_lp pmos 0.6 0.13 1 0.6 $yK none
fet set_p pmos 0.3 0.13 2 2.15 $yK none
fet sae_bp pmos 0.3 0.13 1 3.7 $yK none
foreach {name i} {sae_ln 1 set_n 1 sae_bn 0} { tie $name $i $vss_IE }
poly 0.6 [expr {$yJ + 0.2}] [expr {$yK - 0.4}]
poly 3.7 [expr {$yJ + 0.2}] [expr {$yK - 0.25}]
rect poly 1.8 [expr {$yJ + 0.2}] 1.93 [expr {$gates_bit + 0.1}]
rect poly 1.83 [expr {$gates_bit - 0.1}] 1.96 [expr {$yK - 0.25}]
rect poly 2.37 [expr {$yJ + 0.2}] 2.5 [expr {$gates_bit + 0.1}]
rect poly 2.34 [expr {$gates_bit - 0.1}] 2.47 [expr {$yK - 0.25}]

# poly contacts on the joined gates
proc polycont {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
polycont 1.88 $gates_bit
h m2 $gates_bit 1.3 1.88
v2 1.64 $gates_bit
polycont 2.42 $gates_bit
h m2 $gates_bit 2.42 3.0
v2 2.66 $gates_bit

# sae_late, set, reset and sae_b between the rows
up sae_ln 0
dn sae_lp 0
v2 0.3 [expr {$yJ + 0.07}]
rect m2 0.15 [expr {$yJ - 0.03}] 0.45 [expr {$yJ + 0.45}]
v2 0.3 [expr {$yK - 0.07}]
pad2 0.3 [expr {$yK - 0.07}]
up set_n 0
h m2 [expr {$yJ + 0.07}] 1.12 1.58
v2 1.12 [expr {$yJ + 0.07}]
dn set_p 0
h m2 [expr {$yK - 0.07}] 1.12 1.64
v2 1.12 [expr {$yK - 0.07}]
up set_n 2
h m2 [expr {$yJ + 0.07}] 2.72 3.18
v2 3.18 [expr {$yJ + 0.07}]
dn set_p 2
h m2 [expr {$yK - 0.07}] 2.66 3.18
v2 3.18 [expr {$yK - 0.07}]
rect m1 3.9 $yJ 4.06 $yK
v1 3.98 $gates_sae_b
h m2 $gates_sae_b 0.6 3.98
polycont 0.6 $gates_sae_b
polycont 3.52 $gates_sae
h m2 $gates_sae 3.2 3.75
v2 3.59 $gates_sae

# loads, the third sae inverter and the header
set vddp_KL [expr {$yK + 0.6}]
set yL [expr {$yK + 1.9}]
rail $vddp_KL
foreach {name i} {sae_lp 1 set_p 1 sae_bp 0} { tie $name $i $vddp_KL }
fet sae_lbp pmos 0.3 0.13 1 0.6 $yL
fet loads pmos 0.3 0.25 2 2.15 $yL none
fet head pmos 0.6 0.13 1 3.7 [expr {$yL - 0.15}]
rect poly 1.77 [expr {$yK + 0.25}] 1.96 [expr {$yL - 0.25}]
rect poly 2.34 [expr {$yK + 0.25}] 2.53 [expr {$yL - 0.25}]
foreach {name i} {sae_lbp 0 head 1} { tie $name $i $vddp_KL }
set link [expr {$yK + 0.99}]
rect m1 2.02 [expr {$link - 0.08}] 3.575 [expr {$link + 0.08}]
tie loads 1 [expr {$link - 0.08}]
tie head 0 [expr {$link - 0.08}]
# ref and sae_late_b step down in metal1 to their own tracks, under bit's
set ref_KL [expr {$yK + 1.09}]
set late_b_KL [expr {$yK + 1.55}]
rect m1 1.39 [expr {$ref_KL - 0.18}] 1.65 $yL
v1 1.52 $ref_KL
h m2 $ref_KL 1.52 2.66
v2 2.66 $ref_KL
rect m1 0.725 [expr {$late_b_KL - 0.18}] 0.985 [expr {$yL + 0.08}]
v1 0.855 $late_b_KL
h m2 $late_b_KL 0.855 4.0
v2 4.0 $late_b_KL
up loads 2
h m2 [expr {$yL + 0.07}] 1.64 2.78
v2 1.64 [expr {$yL + 0.07}]
gate sae_lbp 0
v2 0.3 [expr {$yL + 0.5}]
h m2 [expr {$yL + 0.5}] 0.3 0.9
gate head 0
h m2 [expr {$yL + 0.5}] 3.7 4.0
v2 4.0 [expr {$yL + 0.5}]
pad2 4.0 [expr {$yL + 0.5}]

# isolation, with the big well's tap on a rail of its own below
set vddp_LN [expr {$yL + 0.96}]
rail $vddp_LN
tap n 2.15 $vddp_LN 0.5
set yN [expr {$yL + 1.55}]
rect nwell -0.35 [expr {$yJ + 0.8}] [expr {$pitch + 0.35}] [expr {$yN + 0.85}]
fet iso_rbl pmos 0.3 0.13 1 1.4 $yN
fet iso_ref pmos 0.3 0.13 1 2.9 $yN
dn iso_rbl 1
v2 1.655 [expr {$yN - 0.07}]
rect m2 1.505 [expr {$yN - 0.22}] 2.0 [expr {$yN + 0.08}]
dn iso_ref 0
v2 2.645 [expr {$yN - 0.07}]
rect m2 2.3 [expr {$yN - 0.22}] 2.795 [expr {$yN + 0.08}]
dn iso_rbl 0
v2 1.145 [expr {$yN - 0.07}]
h m2 [expr {$yN - 0.07}] 0.6 1.145
dn iso_ref 1
v2 3.155 [expr {$yN - 0.07}]
h m2 [expr {$yN - 0.07}] 3.155 3.7
gate iso_rbl 0
gate iso_ref 0
set sae_bus [expr {$yN + 0.5}]
h m2 $sae_bus 0 $pitch
tag sae m2 0.2 $sae_bus
# a tab over bit's drain matches what the sae lane couples into ref
rect m2 1.55 [expr {$yN + 0.29}] 1.95 $sae_bus
v2 4.0 $sae_bus

# lanes
v m3 0.3 $top_T [expr {$yL + 0.5}]
v m3 4.195 0.1 $vss_E
tag sd m3 4.195 0.1
v2 4.195 $vss_E
h m2 $vss_E 0.71 4.195
v2 0.71 $vss_E
h m3 $vss_E 1.12 1.64
h m3 $vss_E 2.66 3.18
v m3 0.71 $vss_E [expr {$top_M + 0.46}]
v m3 1.64 $top_D $vss_E
v m3 1.12 $vss_E [expr {$yK - 0.07}]
v m3 1.64 $yH [expr {$yN - 0.07}]
v m3 2.15 [expr {$yE - 0.07}] $top_M
v m3 2.66 $yH [expr {$yN - 0.07}]
v m3 2.66 $top_D $vss_E
v m3 3.18 $vss_E [expr {$yK - 0.07}]
v m3 3.59 $gates_sae [expr {$yL + 1.1}]
h m3 [expr {$yL + 1.1}] 3.59 4.0
v m3 4.0 [expr {$yL + 1.1}] $sae_bus
v m3 4.0 [expr {$yT + 0.03}] [expr {$yL + 0.5}]

# rblref between two vddp tracks held 0.8 um off, under a vddp plate in metal3 where the write
# bitline crosses on metal4; rbl comes down clear of the plate
set shield_low [expr {$yN + 1.05}]
set rblref_bus [expr {$yN + 2.05}]
set shield_high [expr {$yN + 3.05}]
set height [expr {$yN + 3.35}]
h m2 $shield_low 0 $pitch
h m2 $rblref_bus 0 $pitch
h m2 $shield_high 0 $pitch
rect m3 0.72 [expr {$shield_low - 0.16}] 1.9 [expr {$shield_high + 0.16}]
foreach y [list $shield_low $shield_high] {
    rect via2 1.2 [expr {$y - 0.1}] 1.4 [expr {$y + 0.1}]
}
v m3 3.155 [expr {$yN - 0.07}] $rblref_bus
v2 3.155 $rblref_bus
v m3 1.145 [expr {$yN - 0.07}] $sae_bus
h m3 $sae_bus 0.38 1.145
v m3 0.38 $sae_bus [expr {$height - 0.1}]

# vddp shields above the set and reset lanes, so that sae and sae_late see bit and ref alike
foreach x {1.12 3.18} {
    v m3 $x [expr {$yK + 0.45}] $vddp_LN
    rect via1 [expr {$x - 0.1}] [expr {$vddp_LN - 0.1}] [expr {$x + 0.1}] [expr {$vddp_LN + 0.1}]
    rect m2 [expr {$x - 0.31}] [expr {$vddp_LN - 0.12}] [expr {$x + 0.31}] [expr {$vddp_LN + 0.12}]
    v2 $x $vddp_LN
}
# bit widens toward its shield to match the wire that ref has to the vss rail and the header
rect m3 1.44 [expr {$yK + 0.6}] 1.54 [expr {$vddp_LN - 0.2}]

# a vddp strap from the big well's tap up to the lower track
rect m1 2.07 $vddp_LN 2.23 [expr {$shield_low - 0.18}]
v1 2.15 $shield_low

# ports; each rail is labelled, and the level above joins the pieces of a supply
foreach y [list 0.35 $vdd_CB] { tag vdd m1 2.9 $y }
foreach y [list $vss_AD $vss_DC $vss_E $vss_T $vss_IE] { tag vss m1 2.9 $y }
foreach y [list $vddp_M $vddp_KL $vddp_LN] { tag vddp m1 2.9 $y }
tag rblref m2 2.0 $rblref_bus
tag rbl m3 0.38 [expr {$height - 0.1}]

# inner nets that benches probe
tag bit m2 1.2 $yH
tag ref m2 3.1 $yH
tag set m2 2.0 $track2
tag reset m2 2.2 $track3
tag q_i m2 2.0 $qi_mid
tag q_b m2 2.5 $qb_low
tag sd_b m2 2.8 [expr {$yE - 0.07}]
tag tail m3 2.15 [expr {$yH + 0.8}]
tag head m1 2.8 $link
tag sae_b m2 2.0 $gates_sae_b
tag sae_late m3 0.3 [expr {$yT + 2}]
tag sae_late_b m3 4.0 [expr {$yT + 2}]
tag set_g m2 1.0 $track
tag reset_g m2 3.3 $track

select top cell
gds write bagel_sa.gds
puts "layout written"
quit -noprompt
