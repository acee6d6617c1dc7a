# make layout runs this in build/layout, where bagel_precharge.gds is written

crashbackups stop
drc off
snap internal

# the array's pitch, so that each rbl track meets its column from above
set pitch 4.3
set columns 16
set height 4.4
set width [expr {($columns + 3) * $pitch}]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one 0.19 um cut, painted after its metal pads
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc tag {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# device generators
proc device {generator args} {
    global generated
    load bagel_scratch
    incr generated
    box [expr {$generated * 20}]um 0um [expr {$generated * 20}]um 0um
    magic::gencell sg13g2::$generator device$generated {*}$args
    return [instance list celldef device$generated]
}

# the wiring below lands on the pads of these generators as this kit draws them: drain on the left
# 0.255 um from the centre, source on the right, gate contact above
set generated 0
set fet {nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set bitline_device [device sg13_lv_pmos w 0.3 l 0.13 {*}$fet]
set reference_device [device sg13_lv_pmos w 1.5 l 0.13 {*}$fet]

load bagel_precharge

# every device's active starts 1.7 um up, the centre lies 0.095 um below the middle of a w 0.3 device
set active 1.7
set vddp_y 0.85
set pclk_y 3.95

# well, its tap and the buses
rect nwell 0 0.4 $width 3.6
rect nsd 0.3 0.7 [expr {$width - 0.3}] 1.0
rect nsc 0.37 0.77 [expr {$width - 0.37}] 0.93
rect m1 0 0.65 $width 1.05
rect m1 0 3.75 $width 4.15

proc column {x device w} {
    global active height
    set centre [expr {$active + $w / 2 + 0.095}]
    set gate [expr {$active + $w + 0.22}]
    place $device [expr {$x + 0.635}] $centre

    # drain down to its via stack, then rbl on metal3 through the row
    rect m1 [expr {$x + 0.25}] 1.23 [expr {$x + 0.51}] [expr {$active + 0.2}]
    rect m2 [expr {$x + 0.23}] 1.18 [expr {$x + 0.53}] 1.68
    cut via1 [expr {$x + 0.38}] 1.43
    cut via2 [expr {$x + 0.38}] 1.43
    rect m3 [expr {$x + 0.28}] 0 [expr {$x + 0.48}] $height

    # source down to vddp, gate up to pclk
    rect m1 [expr {$x + 0.765}] 0.9 [expr {$x + 1.005}] [expr {$active + 0.2}]
    rect m1 [expr {$x + 0.505}] $gate [expr {$x + 0.765}] 3.9
}

for {set column 0} {$column < $columns} {incr column} {
    set x [expr {($column + 1) * $pitch}]
    column $x $bitline_device 0.3
    tag rbl$column m3 [expr {$x + 0.38}] [expr {$height - 0.1}]
}
set x [expr {($columns + 1) * $pitch}]
column $x $reference_device 1.5
tag rblref m3 [expr {$x + 0.38}] [expr {$height - 0.1}]
tag vddp m1 0.2 $vddp_y
tag pclk m1 0.2 $pclk_y

select top cell
gds write bagel_precharge.gds
puts "layout written"
quit -noprompt
