# Drawing procs for the lakcap layout scripts

# Every coordinate is in um and lands on Magic's 5 nm grid.
snap internal

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

# paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# li1 to met1, one cut with the metal overlap the rules ask for
proc mcon {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# met1 to met2, taller than wide for the 85 nm end overlap
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# met2 to met3
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# met3 to met4
proc via3 {x y} {
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical met2 wire between two via centres
proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
}

# horizontal met1 wire between two via centres
proc track {y x1 x2} {
    rect m1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.13}]
}

# tap strip, n (nwell tie) or p (substrate tie), with met1 along its length
proc tapstrip {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect ${kind}sc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
}

# make a device generator cell once for each parameter set
proc devcell {device args} {
    global devcells
    set key [list $device {*}$args]
    if {![info exists devcells($key)]} {
        set devcells($key) [magic::gencell_makecell sky130::$device {*}$args]
    }
    return $devcells($key)
}

# place a cell with its origin at x y
proc place {name cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

# paint, label and list one pin
proc pin {name layer x1 y1 x2 y2 index} {
    global pins
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    lappend pins [format "%s %s %.3f %.3f %.3f %.3f" $name $layer $x1 $y1 $x2 $y2]
}
