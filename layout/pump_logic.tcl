# Pump logic layout (cell cp_logic)

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
set cell cp_logic
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain $cell.mag $cell.gds $cell.pins] { file delete $old }
load $cell
drc off

set width 43.91
set height 16.8

# place a cell with orientation, the child's origin at x y
proc put {name cell orient x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
    identify $name
}

# contact to a kit cell's pin, li1 up to met2
proc pad {x y} {
    mcon $x $y
    via1 $x $y
}

# short met1 run at y with a via1 at each end
proc link {y x1 x2} {
    track $y $x1 $x2
    via1 $x1 $y
    via1 $x2 $y
}

# north pin: met3 on the edge, via2 down to a met2 column that ends at y
set pins {}
set index 0
proc north_pin {name x y {length 0.6}} {
    global height index
    set half [expr {$length / 2.0}]
    pin $name m3 [expr {$x - $half}] [expr {$height - 0.6}] [expr {$x + $half}] $height [incr index]
    via2 $x [expr {$height - 0.3}]
    stub $x $y [expr {$height - 0.3}]
    via1 $x $y
}

# east pin: met1 run at y from x to the edge, then via1, met2 and via2 into the pin
proc east_pin {name x y} {
    global width index
    pin $name m3 [expr {$width - 0.6}] [expr {$y - 0.3}] $width [expr {$y + 0.3}] [incr index]
    track $y $x [expr {$width - 1.0}]
    via1 [expr {$width - 1.0}] $y
    rect m2 [expr {$width - 1.13}] [expr {$y - 0.13}] [expr {$width - 0.3}] [expr {$y + 0.13}]
    via2 [expr {$width - 0.3}] $y
}

# place the delay resistors
# Each res_high_po_0p35 is eight legs of 20.65 um, the form whose extracted length is the
# schematic's 162 um, lying on its side. Orientation 270 puts both ends at the east, 90 at the
# west. The ends are 2.905 um either side of the centre line, contacted 0.325 um in from the end.
set rescell [devcell sky130_fd_pr__res_high_po_0p35 l 20.65 nx 8 snake 1 guard 0]
set rbottom 3.54
set rtop 11.74
put dl0_xr $rescell 270 10.525 $rbottom
put dl2_xr $rescell 270 10.525 $rtop
put dl1_xr $rescell 90 33.295 $rbottom
set r0x [expr {10.525 + 10.0}]
set r1x [expr {33.295 - 10.0}]
foreach {x y} [list $r0x [expr {$rbottom - 2.905}] $r0x [expr {$rbottom + 2.905}] \
        $r0x [expr {$rtop - 2.905}] $r0x [expr {$rtop + 2.905}] \
        $r1x [expr {$rbottom - 2.905}] $r1x [expr {$rbottom + 2.905}]] {
    mcon $x $y
}

# place the capacitors in one row along the bottom
# At a pitch of 14.1 um the bottom plates (all vss) overlap, and each plate's met4 strip keeps
# the 0.4 um that wide met4 asks from the next top plate.
set capcell [devcell sky130_fd_pr__cap_mim_m3_1 w 12.25 l 12.25 wmax 32 lmax 32]
set capy 6.975
set capx {7.655 21.755 35.855}
foreach name {dl1_xc dl2_xc dl0_xc} x $capx {
    put $name $capcell 0 $x $capy
}

# place the standard cells in two rows sharing the vdd rail
# The lower row stands upright with its vss rail at ylow, the upper row is flipped with its vss
# rail at yhigh.
set xrow 25.0
set ylow 9.7
set ymid 12.42
set yhigh 15.14
set lower {
    tap {dl2_out inv_1} {xinv2 inv_1} {xnsel2 nand2_1} {xisel2 inv_1}
    {xnsel0 nand2_1} {xisel0 inv_1} {xnsel1 nand2_1} {xisel1 inv_1} tap
}
set upper {
    tap {dl0_in inv_1} {dl1_in inv_1} {dl2_in inv_1} {dl0_out inv_1} {dl1_out inv_1}
    {xinven inv_1} {xinvb inv_1} {xinv0 inv_1} {xinv1 inv_1} tap
}
set count 0
foreach row [list $lower $upper] orient {0 v} y [list $ylow $yhigh] {
    set x $xrow
    foreach item $row {
        if {$item eq "tap"} {
            put tap[incr count] sky130_fd_sc_hd__tapvpwrvgnd_1 $orient $x $y
            set x [expr {$x + 0.46}]
        } else {
            lassign $item name type
            put $name sky130_fd_sc_hd__$type $orient $x $y
            set x [expr {$x + 1.38}]
        }
    }
}

# contact the cells' pins
# Lower row at y 10.89 (NAND inputs A at 10.9, outputs at 10.27), upper row at y 13.95. The met1
# tracks inside the rows lie above the contacts: 11.4 and 11.85 in the lower row, 13.0 and 13.45
# in the upper row. Above the rows lie 15.7, 16.15 and 16.6.
set pu 13.95
set pl 10.89
set pn 10.27
foreach {x y} [list \
        25.905 $pl 26.365 $pl 27.285 $pl 27.745 $pl 28.48 $pl 29.325 10.9 28.905 $pn \
        30.045 $pl 30.505 $pl 31.24 $pl 32.085 10.9 31.665 $pn 32.805 $pl 33.265 $pl \
        34.0 $pl 34.845 10.9 34.425 $pn 35.565 $pl 36.025 $pl \
        25.905 $pu 26.365 $pu 27.285 $pu 27.745 $pu 28.665 $pu 29.125 $pu 30.045 $pu \
        30.505 $pu 31.425 $pu 31.885 $pu 32.805 $pu 33.265 $pu 34.185 $pu 34.645 $pu \
        35.565 $pu 36.025 $pu 36.945 $pu 37.405 $pu] {
    pad $x $y
}

# wire the supplies
# vss comes up from the south pin, which also reaches the capacitor plates, to both vss rails
# in the west tap column. vdd comes down from its north pin to the shared rail in the east tap.
pin vss m3 24.23 0.0 26.23 0.8 [incr index]
via2 25.23 0.4
stub 25.23 0.4 $yhigh
via1 25.23 $ylow
via1 25.23 $yhigh
north_pin vdd 38.11 $ymid 2.0

# bring the inputs straight down to the upper row
north_pin i0 25.905 $pu
north_pin i1 27.285 $pu
north_pin i2 28.665 $pu
north_pin en 32.805 $pu

# wire delay 0, south-west resistor and east capacitor
# upper end to dl0_in
track 6.445 $r0x 21.1
via1 21.1 6.445
stub 21.1 6.445 13.0
link 13.0 21.1 26.365
stub 26.365 13.0 $pu

# lower end to dl0_out and the capacitor
track 0.635 $r0x 21.6
via1 21.6 0.635
stub 21.6 0.635 16.15
link 16.15 21.6 30.045
stub 30.045 $pu 16.15
rect m2 29.915 15.37 30.6 15.63

# wire delay 1, south-east resistor and west capacitor
# lower end to dl1_in
track 0.635 22.2 $r1x
via1 22.2 0.635
stub 22.2 0.635 13.45
link 13.45 22.2 27.745
stub 27.745 13.45 $pu

# upper end to dl1_out and the capacitor
track 6.445 22.7 $r1x
via1 22.7 6.445
stub 22.7 6.445 16.6
link 16.6 11.8 31.425
via1 22.7 16.6
stub 31.425 $pu 16.6
stub 11.8 15.6 16.6

# wire delay 2, north-west resistor and middle capacitor
# upper end to dl2_in
via1 $r0x [expr {$rtop + 2.905}]
stub $r0x [expr {$rtop + 2.905}] 15.7
link 15.7 $r0x 29.125
stub 29.125 $pu 15.7

# lower end to dl2_out and the capacitor
via1 $r0x [expr {$rtop - 2.905}]
stub $r0x [expr {$rtop - 2.905}] 13.9
link $pl $r0x 25.905
rect m2 19.77 13.77 $r0x 14.03
stub 19.9 13.9 15.2

# lead each top plate north on met4 to a met3 island, via2 down to its slow node
# The islands keep 1.34 um from the MIM layer and 1.2 um from the bottom plates.
foreach {ix iy} {11.8 15.6 19.9 15.2 30.6 15.5} {
    rect m4 [expr {$ix - 0.5}] [expr {$capy + 5.125}] [expr {$ix + 0.5}] [expr {$iy + 0.165}]
    rect m3 [expr {$ix - 0.25}] [expr {$iy - 0.25}] [expr {$ix + 0.25}] [expr {$iy + 0.25}]
    via3 $ix $iy
    via2 $ix $iy
}

# route enb from xinven to xinvb, then north of the rows to its pin
track $pu 33.265 34.185
stub 33.265 $pu 16.2
via1 33.265 16.2
east_pin enb 33.265 16.2

# route eb from xinvb down to the three NAND inputs, then up a column to its pin
stub 34.645 11.85 $pu
foreach x {29.325 32.085 34.845} {
    stub $x 10.9 11.85
}
link 11.85 29.325 40.0
foreach x {32.085 34.645 34.845} {
    via1 $x 11.85
}
stub 40.0 11.85 15.0
via1 40.0 15.0
east_pin eb 40.0 15.0

# route e0 from dl0_out to xinv0 and xnsel0, then jog up to its pin
stub 30.505 13.45 $pu
stub 35.565 13.45 $pu
stub 31.24 $pl 13.45
track 13.45 30.505 39.5
foreach x {30.505 31.24 35.565} {
    via1 $x 13.45
}
rect m1 39.34 13.32 39.66 13.96
east_pin e0 39.5 13.8

# route e0b north of the rows, then down a column to its pin
stub 36.025 $pu 15.7
link 15.7 36.025 40.5
stub 40.5 12.6 15.7
via1 40.5 12.6
east_pin e0b 40.5 12.6

# route e1 from dl1_out to xinv1, down to xnsel1 and along the lower row to its pin
stub 31.885 13.0 $pu
stub 36.945 13.0 $pu
stub 34.0 $pl 13.0
link 13.0 31.885 36.945
via1 34.0 13.0
via1 34.0 11.4
east_pin e1 34.0 11.4

# route e1b east along the upper row, then down a column to its pin
stub 37.405 13.0 $pu
link 13.0 37.405 39.0
stub 39.0 10.2 13.0
via1 39.0 10.2
east_pin e1b 39.0 10.2

# route e2 from dl2_out to xinv2 and xnsel2, then down to its pin
foreach x {26.365 27.285 28.48} {
    stub $x $pl 11.4
}
link 11.4 26.365 28.48
via1 27.285 11.4
stub 26.365 9.0 $pl
via1 26.365 9.0
east_pin e2 26.365 9.0

# drop e2b and the selects straight down to their pins
foreach {x y name} {27.745 7.8 e2b 30.505 1.8 s2 33.265 6.6 s0 36.025 4.2 s1} {
    stub $x $y $pl
    via1 $x $y
    east_pin $name $x $y
}

# join the NAND outputs to their inverters on met1, then drop them to their pins
foreach {x to y name} {28.905 30.045 0.6 s2b 31.665 32.805 5.4 s0b 34.425 35.565 3.0 s1b} {
    rect m1 [expr {$x - 0.115}] [expr {$pn - 0.13}] [expr {$to + 0.13}] [expr {$pn + 0.13}]
    rect m1 [expr {$to - 0.13}] [expr {$pn - 0.13}] [expr {$to + 0.13}] $pl
    stub $x $y $pn
    via1 $x $y
    east_pin $name $x $y
}

# give Magic the box that the resistor implant sets in GDS
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"

# write the cell and its GDS
# Save only this cell and its generated devices, because writeall would also rewrite the
# kit's own standard cells in the PDK.
foreach device [list $rescell $capcell] {
    load $device
    save $device.mag
}
load $cell
select top cell
save $cell.mag
gds write $cell.gds
# write the pin table, north edge west to east, east edge north to south, then south
proc edge_order {line} {
    global width height
    lassign $line name layer x1 y1 x2 y2
    if {$y2 == $height} { return [list 0 $x1] }
    if {$x2 == $width} { return [list 1 [expr {-$y1}]] }
    return [list 2 $x1]
}
set file [open $cell.pins w]
puts $file [join [lsort -command {apply {{a b} {
    lassign [edge_order $a] ea pa
    lassign [edge_order $b] eb pb
    expr {$ea != $eb ? $ea - $eb : ($pa < $pb ? -1 : $pa > $pb)}
}}} $pins] \n]
close $file
puts "$cell: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
