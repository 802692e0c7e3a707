# Charge pump layout (cell cp)

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
cd build/layout
foreach part {cp_logic cp_core cp_amp} {
    if {![file exists $part.mag] || ![file exists $part.pins]} {
        puts stderr "cp: build/layout/$part.mag or $part.pins is missing"
        exit 1
    }
}
foreach old [glob -nocomplain cp.mag cp.gds cp.pins] { file delete $old }
load cp
drc off

# read a part's pin table: name -> list of {layer x1 y1 x2 y2}, um
proc read_pins {part} {
    set pins [dict create]
    set fd [open $part.pins]
    foreach line [split [read $fd] "\n"] {
        if {[string trim $line] eq ""} { continue }
        if {[llength $line] != 6} { error "cp: bad line in $part.pins: $line" }
        lassign $line name layer x1 y1 x2 y2
        if {$layer ne "m3" && $layer ne "met3" && $layer ne "metal3"} { error "cp: $part pin $name is not on met3" }
        dict lappend pins $name [list $x1 $y1 $x2 $y2]
    }
    close $fd
    return $pins
}

# place a part with its lower-left corner at x y, return its size in um
proc put {part x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $part child 0 0
    identify x$part
    select cell x$part
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# the one pin of a net on a part's edge: west, east, north or south
proc edge_pin {part net side} {
    global partpins origin size
    lassign [dict get $origin $part] ox oy
    lassign [dict get $size $part] w h
    set found {}
    foreach shape [dict get [dict get $partpins $part] $net] {
        lassign $shape x1 y1 x2 y2
        set hit [switch $side {
            west { expr {$x1 < 0.01} }
            east { expr {$x2 > $w - 0.01} }
            south { expr {$y1 < 0.01} }
            north { expr {$y2 > $h - 0.01} }
        }]
        if {$hit} {
            lappend found [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
        }
    }
    if {[llength $found] != 1} { error "cp: $part has [llength $found] pins of $net on its $side edge" }
    return [lindex $found 0]
}

# Join a net from the east pin of part a to the west pin of part b: met2 from just outside a's
# pin to the net's column, met3 up or down the column, met4 onto b's pin. Each metal runs one
# way only, so the joins of a gap never cross on one layer. Pins that face each other get one
# straight met4 run.
proc join_parts {net a b x} {
    lassign [edge_pin $a $net east] ax1 ay1 ax2 ay2
    lassign [edge_pin $b $net west] bx1 by1 bx2 by2
    set ya [expr {($ay1 + $ay2) / 2.0}]
    set yb [expr {($by1 + $by2) / 2.0}]
    if {abs($ya - $yb) < 0.01} {
        via3 [expr {$ax2 - 0.3}] $ya
        rect m4 [expr {$ax2 - 0.45}] [expr {$ya - 0.3}] [expr {$bx1 + 0.45}] [expr {$ya + 0.3}]
        via3 [expr {$bx1 + 0.3}] $yb
        return
    }
    rect m3 [expr {$ax2 - 0.3}] [expr {$ya - 0.3}] [expr {$ax2 + 0.8}] [expr {$ya + 0.3}]
    via2 [expr {$ax2 + 0.5}] $ya
    rect m2 [expr {$ax2 + 0.35}] [expr {$ya - 0.15}] [expr {$x + 0.15}] [expr {$ya + 0.15}]
    via2 $x $ya
    rect m3 [expr {$x - 0.2}] [expr {min($ya, $yb) - 0.2}] [expr {$x + 0.2}] [expr {max($ya, $yb) + 0.2}]
    via3 $x $yb
    rect m4 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$bx1 + 0.45}] [expr {$yb + 0.3}]
    via3 [expr {$bx1 + 0.3}] $yb
}

# sizes of the parts
set partpins [dict create]
set size [dict create]
set origin [dict create]
foreach part {cp_logic cp_core cp_amp} {
    dict set partpins $part [read_pins $part]
    dict set size $part [put $part 0 0]
    select cell x$part
    delete
}

# Place the parts west to east above the vss rail. cp_amp is raised or lowered so that its
# vctrl pin faces the core's, which makes node P's join one straight run.
set rail 3.0
set base [expr {$rail + 2.0}]
set gap_logic 16.0
set gap_amp 7.0
lassign [dict get $size cp_logic] wl hl
lassign [dict get $size cp_core] wc hc
lassign [dict get $size cp_amp] wa ha
set xcore [expr {$wl + $gap_logic}]
set xamp [expr {$xcore + $wc + $gap_amp}]
dict set origin cp_logic [list 0.0 $base]
dict set origin cp_core [list $xcore $base]
dict set origin cp_amp [list $xamp 0.0]
lassign [edge_pin cp_core vctrl east] - cy1 - cy2
lassign [edge_pin cp_amp vctrl west] - ay1 - ay2
set yamp [expr {round(((($cy1 + $cy2) - ($ay1 + $ay2)) / 2.0) * 200) / 200.0}]
if {$yamp < $base} {
    set lift [expr {$base - $yamp}]
    dict set origin cp_logic [list 0.0 [expr {$base + $lift}]]
    dict set origin cp_core [list $xcore [expr {$base + $lift}]]
    set yamp $base
}
dict set origin cp_amp [list $xamp $yamp]
foreach part {cp_logic cp_core cp_amp} {
    put $part {*}[dict get $origin $part]
}
set east [expr {$xamp + $wa}]
set top 0.0
foreach part {cp_logic cp_core cp_amp} {
    set top [expr {max($top, [lindex [dict get $origin $part] 1] + [lindex [dict get $size $part] 1])}]
}

# selects and enables, cp_logic to cp_core
set columns_logic {enb eb e0 e0b e1 e1b e2 e2b s0 s0b s1 s1b s2 s2b}
set x [expr {$wl + 2.0}]
foreach net $columns_logic {
    join_parts $net cp_logic cp_core $x
    set x [expr {$x + 0.9}]
}

# node P, the dump and the replica loop, cp_core to cp_amp
join_parts vctrl cp_core cp_amp 0
set columns_amp {dump rep vbp iref}
set x [expr {$xcore + $wc + 2.0}]
foreach net $columns_amp {
    join_parts $net cp_core cp_amp $x
    set x [expr {$x + 0.9}]
}

# supply rails under and over the parts, each part's rail pin strapped straight to them
set vtop [expr {$top + 2.0}]
rect m3 0 0 $east $rail
rect m3 0 $vtop $east [expr {$vtop + $rail}]
foreach part {cp_logic cp_core cp_amp} {
    lassign [edge_pin $part vss south] x1 y1 x2 y2
    rect m3 $x1 [expr {$rail - 0.1}] $x2 [expr {$y1 + 0.1}]
    lassign [edge_pin $part vdd north] x1 y1 x2 y2
    rect m3 $x1 [expr {$y2 - 0.1}] $x2 [expr {$vtop + 0.1}]
}

# ports on the parts' pins, the supplies on the rails' east ends
set index 0
foreach {net part side} {up cp_core north upb cp_core north dn cp_core north dnb cp_core north} {
    pin $net m3 {*}[edge_pin $part $net $side] [incr index]
}
pin vctrl m3 {*}[edge_pin cp_core vctrl east] [incr index]
pin en m3 {*}[edge_pin cp_logic en north] [incr index]
foreach net {i2 i1 i0} {
    pin $net m3 {*}[edge_pin cp_logic $net north] [incr index]
}
pin iref m3 {*}[edge_pin cp_amp iref west] [incr index]
pin vdd m3 [expr {$east - 3.0}] $vtop $east [expr {$vtop + $rail}] [incr index]
pin vss m3 [expr {$east - 3.0}] 0 $east $rail [incr index]

# write the cell, its GDS and the pin table
select top cell
save cp.mag
gds write cp.gds
set file [open cp.pins w]
puts $file [join $pins \n]
close $file
puts [format "cp: %.2f x %.2f um" $east [expr {$vtop + $rail}]]
quit -noprompt
