# make layout runs this in build/layout, where bagel_array.gds is written

crashbackups stop
drc off
snap internal

# the capacitor's metal5 plate is 4.03 um square and needs 0.24 um to the next one (Mn.e)
set pitch 4.3
set rows 16
set columns 16

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one 0.19 um cut, painted after its metal pads
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pads {layers x y {width 0.3} {height 0.5}} {
    foreach layer $layers {
        rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    }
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

# the tiles below place wires on the pads of these generators as this kit draws them,
# so a changed generator shows up as DRC or LVS errors
set generated 0
set fet {nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set write_device [device sg13_hv_nmos w 0.3 l 1.0 {*}$fet]
set store_device [device sg13_lv_nmos w 0.15 l 0.13 {*}$fet]
set read_device [device sg13_lv_nmos w 0.15 l 0.8 {*}$fet]
set reference_store [device sg13_lv_nmos w 0.4 l 0.13 {*}$fet]
set reference_read [device sg13_lv_nmos w 0.22 l 0.8 {*}$fet]
set capacitor [device cap_cmim w 2.83 l 2.83]

# shared by every tile
proc frame {} {
    global write_device capacitor
    rect m1 0 0.02 4.3 0.28
    rect psd 3.3 0.0 4.0 0.3
    rect psc 3.37 0.07 3.93 0.23
    rect m2 0 1.17 4.3 1.47
    rect m2 0 2.725 4.3 3.025
    rect m6 0 0.935 4.3 3.365
    place $capacitor 2.15 2.15
    place $write_device 1.76 2.6
}

# bit cell
load bagel_bitcell
frame
place $read_device 1.0 1.1
place $store_device 2.45 1.1

# rbl
rect m1 0.25 0.52 0.51 1.08
pads m2 0.38 0.7
cut via1 0.38 0.67
cut via2 0.38 0.67

# rwl
rect m1 0.8 1.19 1.2 1.45
cut via1 1.0 1.32

# read stack and source
rect m1 1.49 0.86 2.295 1.045
rect m1 2.605 0.2 2.865 1.045

# storage node up to the capacitor's bottom plate
rect m1 2.32 1.255 2.58 2.585
pads {m2 m3 m4} 2.45 1.95
foreach layer {via1 via2 via3 via4} { cut $layer 2.45 1.95 }

# wbl, jogged on metal2 to its track beyond the shield
rect m1 0.94 2.0 1.2 2.585
rect m2 0.92 1.9 1.75 2.4
cut via1 1.07 2.15
cut via2 1.6 2.15

# wwl
rect m1 1.56 2.765 1.96 2.985
cut via1 1.76 2.875

# reference cell: the write device and capacitor stay for matching, with every terminal on vss
load bagel_dummy
frame
place $reference_read 0.97 1.1
place $reference_store 2.45 1.1

# rblref
rect m1 0.25 0.52 0.51 1.085
pads m2 0.38 0.7
cut via1 0.38 0.67
cut via2 0.38 0.67

# rwl
rect m1 0.77 1.19 1.17 1.455
cut via1 0.97 1.32

# read stack and source
rect m1 1.43 0.9 2.325 1.085
rect m1 2.575 0.2 2.835 1.135

# storage gate to the vdd track in the wbl place
rect m1 2.32 1.345 2.58 2.2
pads {m2 m3} 2.45 1.95
cut via1 2.45 1.95
cut via2 2.45 1.95
rect m3 1.5 1.85 2.6 2.05

# tied write device and bottom plate
rect m1 0.94 2.425 1.28 2.955
rect m1 2.24 2.425 2.58 2.955
rect m1 2.58 2.425 3.4 2.7
rect m1 3.1 0.2 3.4 2.7
pads {m2 m3 m4} 3.25 0.7
foreach layer {via1 via2 via3 via4} { cut $layer 3.25 0.7 }

# edge cell: the bit cell's devices, all on vss
load bagel_edge
frame
place $read_device 1.0 1.1
place $store_device 2.45 1.1
rect m1 0.25 0.02 2.865 1.415
rect m1 2.32 1.3 2.58 2.585
rect m1 0.94 2.0 1.28 2.955
rect m1 2.24 2.425 2.58 2.955
pads m2 0.38 0.7
cut via1 0.38 0.67
rect m2 0.92 1.9 1.75 2.4
cut via1 1.07 2.15
pads {m2 m3 m4} 2.45 1.95
foreach layer {via1 via2 via3 via4} { cut $layer 2.45 1.95 }

# ties the bitline tracks of an edge column to vss
load bagel_edge_tie
cut via2 0.38 0.67
cut via2 1.6 2.15

# array
load bagel_array
proc tiles {cell x y across up} {
    global pitch
    place $cell $x $y
    box ${x}um ${y}um [expr {$x + $pitch}]um [expr {$y + $pitch}]um
    array $across $up
}

set height [expr {($rows + 2) * $pitch}]
tiles bagel_bitcell $pitch $pitch $columns $rows
tiles bagel_dummy [expr {($columns + 1) * $pitch}] $pitch 1 $rows
tiles bagel_edge 0 0 [expr {$columns + 3}] 1
tiles bagel_edge 0 [expr {($rows + 1) * $pitch}] [expr {$columns + 3}] 1
tiles bagel_edge 0 $pitch 1 $rows
tiles bagel_edge [expr {($columns + 2) * $pitch}] $pitch 1 $rows
tiles bagel_edge_tie 0 0 1 [expr {$rows + 2}]
tiles bagel_edge_tie [expr {($columns + 2) * $pitch}] 0 1 [expr {$rows + 2}]

# bitline tracks, the edge columns' included
# a vss shield runs between rbl and wbl, tied to the edge rows' dummy wordline tracks
for {set column -1} {$column <= $columns + 1} {incr column} {
    set x [expr {($column + 1) * $pitch}]
    rect m3 [expr {$x + 0.28}] 0 [expr {$x + 0.48}] $height
    rect m3 [expr {$x + 1.0}] 0 [expr {$x + 1.2}] $height
    rect m3 [expr {$x + 1.5}] 0 [expr {$x + 1.7}] $height
    foreach y [list 0 [expr {$height - $pitch}]] {
        cut via2 [expr {$x + 1.1}] [expr {$y + 1.32}]
        cut via2 [expr {$x + 1.1}] [expr {$y + 2.875}]
    }
}

# vss strap on the left: rails, top plate rows and their via stacks
rect m1 -2.5 0 -1.9 $height
rect m6 -3.0 0 -0.9 $height
for {set row -1} {$row <= $rows} {incr row} {
    set y [expr {($row + 1) * $pitch}]
    rect m1 -2.5 [expr {$y + 0.02}] 0 [expr {$y + 0.28}]
    rect m6 -3.0 [expr {$y + 0.935}] 0 [expr {$y + 3.365}]
    pads {m2 m3 m4} -2.2 [expr {$y + 0.65}]
    pads m5 -2.2 [expr {$y + 0.65}] 0.62 0.62
    foreach layer {via1 via2 via3 via4} { cut $layer -2.2 [expr {$y + 0.65}] }
    rect via5 -2.51 [expr {$y + 0.34}] -1.89 [expr {$y + 0.96}]
    if {$row < 0 || $row == $rows} {
        # the edge rows' wordline tracks are dummies on vss
        rect m2 -2.5 [expr {$y + 1.17}] 0 [expr {$y + 1.47}]
        rect m2 -2.5 [expr {$y + 2.725}] 0 [expr {$y + 3.025}]
        cut via1 -2.2 [expr {$y + 1.32}]
        cut via1 -2.2 [expr {$y + 2.875}]
    } else {
        rect m2 -3.2 [expr {$y + 1.17}] 0 [expr {$y + 1.47}]
        rect m2 -3.2 [expr {$y + 2.725}] 0 [expr {$y + 3.025}]
        tag rwl$row m2 -3.1 [expr {$y + 1.32}]
        tag wwl$row m2 -3.1 [expr {$y + 2.875}]
    }
}

# ports
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {($column + 1) * $pitch}]
    tag rbl$column m3 [expr {$x + 0.38}] 0.1
    tag wbl$column m3 [expr {$x + 1.6}] 0.1
}
set x [expr {($columns + 1) * $pitch}]
tag rblref m3 [expr {$x + 0.38}] 0.1
tag vdd m3 [expr {$x + 1.6}] 0.1
tag vss m1 -2.2 0.1

select top cell
gds write bagel_array.gds
puts "layout written"
quit -noprompt
