# lakcap pump and buffer, top cell

# build a part that is missing by running its own script
set rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
foreach {part script} {cp layout/pump.tcl cmbuf layout/buffer.tcl} {
    if {![file exists build/layout/$part.mag] || ![file exists build/layout/$part.pins]} {
        puts "cpbuf: running $script"
        exec magic -dnull -noconsole -rcfile $rcfile $script >@ stdout 2>@ stderr
    }
    if {![file exists build/layout/$part.pins]} {
        puts stderr "cpbuf: $script wrote no build/layout/$part.pins"
        exit 1
    }
}
cd build/layout
foreach old [glob -nocomplain cpbuf.mag cpbuf.gds] { file delete $old }
drc off
units internal
snap internal
load cpbuf

proc um {value} { expr {int(round($value * 200.0))} }
proc rect {layer x1 y1 x2 y2} {
    box ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# read a pin table into name -> layer x1 y1 x2 y2, internal units
proc read_pins {part} {
    set pins [dict create]
    set fd [open $part.pins]
    foreach line [split [read $fd] "\n"] {
        if {[string trim $line] eq ""} { continue }
        if {[llength $line] != 6} { error "cpbuf: bad line in $part.pins: $line" }
        lassign $line name layer x1 y1 x2 y2
        dict set pins $name [list $layer [um $x1] [um $y1] [um $x2] [um $y2]]
    }
    close $fd
    return $pins
}
set pump [read_pins cp]
set buffer [read_pins cmbuf]

# place a part with its origin at x y, return its bounding box
proc place {part name x y} {
    box 0 0 0 0
    getcell $part child 0 0 parent ${x}i ${y}i
    identify $name
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# pump at the origin, buffer to its east with the bottoms aligned
lassign [place cp xcp 0 0] px1 py1 px2 py2
lassign [place cmbuf xbuf 0 0] bx1 by1 bx2 by2
select cell xbuf
delete
set bufx [expr {$px2 + [um 4] - $bx1}]
set bufy [expr {$py1 - $by1}]
place cmbuf xbuf $bufx $bufy

# shift a pin into the top cell
proc at {pin dx dy} {
    lassign $pin layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Join the supplies. The pump's rails end at its east edge: vss runs on east and up a met3
# strap to the buffer's vss pin, vdd on east and down a met4 strap onto the buffer's vdd pin,
# so the two straps cross each other's stubs on different metals.
set edge [expr {$bufx + $bx1}]
foreach {net layer column} [list vss m3 [expr {$edge - [um 3]}] vdd m4 [expr {$edge - [um 1.2]}]] {
    lassign [at [dict get $pump $net] 0 0] - rx1 ry1 rx2 ry2
    lassign [at [dict get $buffer $net] $bufx $bufy] - qx1 qy1 qx2 qy2
    set qy [expr {($qy1 + $qy2) / 2}]
    rect m3 [expr {$rx2 - 40}] $ry1 [expr {$column + 120}] $ry2
    rect $layer [expr {$column - 120}] [expr {min($ry1, $qy - 60)}] [expr {$column + 120}] [expr {max($ry2, $qy + 60)}]
    rect $layer [expr {$column - 120}] [expr {$qy - 60}] [expr {$qx1 + 120}] [expr {$qy + 60}]
    if {$layer eq "m4"} {
        # contacts from the rail up to the strap and from the strap down onto the pin
        foreach {cx cy} [list $column [expr {($ry1 + $ry2) / 2}] [expr {$qx1 + 60}] $qy] {
            rect m3 [expr {$cx - 40}] [expr {$cy - 40}] [expr {$cx + 40}] [expr {$cy + 40}]
            rect via3 [expr {$cx - 32}] [expr {$cy - 32}] [expr {$cx + 32}] [expr {$cy + 32}]
        }
    }
}

# top-level pins over the parts' own
set ports {
    up cp up  upb cp upb  dn cp dn  dnb cp dnb  p cp vctrl  x cmbuf inp  bo cmbuf out
    cp_en cp en  i2 cp i2  i1 cp i1  i0 cp i0  iref_cp cp iref  buf_en cmbuf en
    ibias_buf cmbuf ibias  vdd cmbuf vdd  vss cmbuf vss
}
set index 0
foreach {port part pin} $ports {
    if {$part eq "cp"} {
        set shape [at [dict get $pump $pin] 0 0]
    } else {
        set shape [at [dict get $buffer $pin] $bufx $bufy]
    }
    lassign $shape layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $port c $layer
    port make [incr index]
    if {$port in {vdd vss}} {
        port use [expr {$port eq "vdd" ? "power" : "ground"}]
        port class inout
    }
}

# write
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cpbuf: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
save cpbuf
gds write cpbuf.gds
quit -noprompt
