# lakcap filter buffer layout

set cell cmbuf
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain $cell.mag $cell.gds $cell.pins] { file delete $old }
drc off
units internal
snap internal
load $cell
select top cell
box 0 0 0 0

# Coordinates are Magic's internal units (5 nm).
proc um {value} { expr {int(round($value * 200.0))} }
proc rect {layer x1 y1 x2 y2} {
    box ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# via stacks, with the extra enclosure along the wire that leaves them
proc via1 {x y {along y}} {
    if {$along eq "y"} { set hx 26; set hy 32 } else { set hx 32; set hy 26 }
    rect metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect metal2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
    rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 38}] [expr {$y - 32}] [expr {$x + 38}] [expr {$y + 32}]
    rect metal4 [expr {$x - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}
proc mcon {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}
proc stub {x y1 y2} {
    rect metal2 [expr {$x - 26}] [expr {min($y1, $y2)}] [expr {$x + 26}] [expr {max($y1, $y2)}]
}

# read a generated device back from its .mag, layer -> rectangles
proc read_def {name} {
    set layers [dict create]
    set layer ""
    set fd [open $name.mag]
    foreach line [split [read $fd] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $fd
    return $layers
}
proc extent {rects} {
    set x1 1000000000; set y1 1000000000; set x2 -1000000000; set y2 -1000000000
    foreach r $rects {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Device groups, each kept whole in one row. Fields: instance, kit device, w, l, fingers,
# drain, gate, source, body.
set groups {}

# enable switches, PMOS
lappend groups {
  xmi1       pfet_01v8      1     0.15 1 enb  en   vdd  vdd
  xmpu       pfet_01v8      0.5   0.15 1 pb   en   vdd  vdd
  xmvbn_off  pfet_01v8      0.5   0.15 1 vbn  en   vdd  vdd
  xmvref_off pfet_01v8      0.5   0.15 1 vref en   vdd  vdd
  xmpo_off   pfet_01v8      0.5   0.15 1 o1   en   vdd  vdd
  xmkn2      pfet_01v8      1     0.15 1 kx   enb  vdd  vdd
  xmkn1      pfet_01v8      1     0.15 1 kick pbl  kx   vdd
  xmks1      pfet_01v8      0.42  1    1 pbl  pb   vdd  vdd
}

# bias, PMOS
lappend groups {
  xmpb       pfet_01v8      4.25  4    2 pb   pb   vdd  vdd
  xmpcn      pfet_01v8      0.875 2    1 vbn  pb   vdd  vdd
  xmprf      pfet_01v8      0.875 2    1 vref pb   vdd  vdd
  xmpcb      pfet_01v8_lvt  0.5   4    1 vbp  vbp  vdd  vdd
  xmpt       pfet_01v8      4.25  4    5 tp   pb   vdd  vdd
}

# steering device, in its own well on the tail
lappend groups {
  xmps       pfet_01v8_lvt  8     1.2  5 sw   vref tp   tp
}

# enable switches and start-up kick, NMOS
lappend groups {
  xmi2       nfet_01v8      0.5   0.15 1 enb  en   vss  vss
  xmen       nfet_01v8      2     0.15 1 ibias en  nb   vss
  xmpd       nfet_01v8      0.5   0.15 1 nb   enb  vss  vss
  xmtp_off   nfet_01v8      0.5   0.15 1 tp   enb  vss  vss
  xmvbp_off  nfet_01v8      0.5   0.15 1 vbp  enb  vss  vss
  xmks2      nfet_01v8      2     0.15 1 pbl  pb   vss  vss
  xmkn3      nfet_01v8      0.5   0.15 1 kick pbl  vss  vss
  xmkn4      nfet_01v8      0.5   0.15 1 kick enb  vss  vss
  xmkick     nfet_01v8      1     0.5  1 pb   kick vss  vss
}

# bias, NMOS
lappend groups {
  xmnb       nfet_01v8      4     2    2 nb   nb   vss  vss
  xmnr1      nfet_01v8      4     2    1 pb   nb   vss  vss
  xmnr2      nfet_01v8      1     2    1 vbp  nb   vss  vss
  xmncb      nfet_01v8      0.5   8    1 vbn  vbn  vss  vss
  xmnrf      nfet_01v8      2     2    1 vref vref vss  vss
}

# tail mirror and output sink
lappend groups {
  xmns       nfet_01v8      4.8   2    2 sw   sw   vss  vss
  xmnt       nfet_01v8      4.8   2    2 tn   sw   vss  vss
  xmno       nfet_01v8      4     2    7 out  nb   vss  vss
}

# Feedback mirror, A B B A with a dummy at each end as for the input pairs. After the pairs
# it is the largest share of the offset.
lappend groups {
  dn5w       nfet_01v8      2.5   3    1 vss  vss  vss  vss
  xmn5_0     nfet_01v8      2.5   3    1 fn1  a1   vss  vss
  xmn6_0     nfet_01v8      2.5   3    1 fn2  a1   vss  vss
  xmn6_1     nfet_01v8      2.5   3    1 fn2  a1   vss  vss
  xmn5_1     nfet_01v8      2.5   3    1 fn1  a1   vss  vss
  dn5e       nfet_01v8      2.5   3    1 vss  vss  vss  vss
}

# NMOS cascodes
lappend groups {
  xmn7       nfet_01v8      4     0.5  1 a1   vbn  fn1  vss
  xmn8       nfet_01v8      4     0.5  1 o1   vbn  fn2  vss
}

# NMOS input pair in four blocks placed A B B A, so both halves share one centroid and a
# linear gradient cancels. The end dummies give the outer blocks the same neighbours as the
# inner ones.
lappend groups {
  dn1w       nfet_01v8_lvt  5.25  2    1 vss  vss  vss  vss
  xmn1_0     nfet_01v8_lvt  5.25  2    2 fp1  out  tn   vss
  xmn2_0     nfet_01v8_lvt  5.25  2    2 fp2  inp  tn   vss
  xmn2_1     nfet_01v8_lvt  5.25  2    2 fp2  inp  tn   vss
  xmn1_1     nfet_01v8_lvt  5.25  2    2 fp1  out  tn   vss
  dn1e       nfet_01v8_lvt  5.25  2    1 vss  vss  vss  vss
}

# PMOS input pair, placed as the NMOS pair
lappend groups {
  dp1w       pfet_01v8_lvt  12.5  1.2  1 vdd  vdd  vdd  vdd
  xmp1_0     pfet_01v8_lvt  12.5  1.2  4 fn1  out  tp   vdd
  xmp2_0     pfet_01v8_lvt  12.5  1.2  4 fn2  inp  tp   vdd
  xmp2_1     pfet_01v8_lvt  12.5  1.2  4 fn2  inp  tp   vdd
  xmp1_1     pfet_01v8_lvt  12.5  1.2  4 fn1  out  tp   vdd
  dp1e       pfet_01v8_lvt  12.5  1.2  1 vdd  vdd  vdd  vdd
}

# Summing-stage sources, A B B A with end dummies. They carry the pairs' current, so their
# mismatch comes straight into the offset.
lappend groups {
  dp3w       pfet_01v8      4.25  4    1 vdd  vdd  vdd  vdd
  xmp3_0     pfet_01v8      4.25  4    3 fp1  pb   vdd  vdd
  xmp4_0     pfet_01v8      4.25  4    3 fp2  pb   vdd  vdd
  xmp4_1     pfet_01v8      4.25  4    3 fp2  pb   vdd  vdd
  xmp3_1     pfet_01v8      4.25  4    3 fp1  pb   vdd  vdd
  dp3e       pfet_01v8      4.25  4    1 vdd  vdd  vdd  vdd
}

# PMOS cascodes and output device
lappend groups {
  xmp5       pfet_01v8_lvt  5     0.5  2 a1   vbp  fp1  vdd
  xmp6       pfet_01v8_lvt  5     0.5  2 o1   vbp  fp2  vdd
  xmpo_0     pfet_01v8      10    0.18 1 out  o1   vdd  vdd
  xmpo_1     pfet_01v8      10    0.18 1 out  o1   vdd  vdd
}

# Rows end at 65 um. The PMOS pair alone is wider and takes a row of its own.
set row_width [um 65]

# make each device once and find its terminals: net, x, y, kind, side
set made [dict create]
proc device {type parameters} {
    global made
    set key "$type $parameters"
    if {![dict exists $made $key]} {
        set def [magic::gencell_makecell sky130::$type {*}$parameters]
        writeall force $def
        dict set made $key [list $def [read_def $def]]
    }
    return [dict get $made $key]
}
proc corner {shapes} {
    lassign [extent [dict get $shapes locali]] x1 y1 x2 y2
    return [list [expr {$x1 + 17}] [expr {$y2 - 17}]]
}
set parts {}
foreach group $groups {
    set list {}
    foreach {inst type w l nf d g s b} $group {
        lassign [device sky130_fd_pr__$type [list w $w l $l nf $nf topc 0 botc 1]] def shapes
        set viali [dict get $shapes viali]
        set lowest [lindex [lsort -integer -index 1 $viali] 0 1]
        set terms {}
        set index 0
        foreach r [lsort -integer -index 0 $viali] {
            lassign $r x1 y1 x2 y2
            if {$y1 == $lowest} { continue }
            lappend terms [list [expr {$index % 2 ? $d : $s}] [expr {($x1 + $x2) / 2}] [expr {$y2 - 26}] strip up]
            incr index
        }
        lassign [extent [lsearch -all -inline -index 1 $viali $lowest]] x1 y1 x2 y2
        set bar [list [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]]
        lappend terms [list $g [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2 - 4}] gate down]
        lappend terms [list $b {*}[corner $shapes] ring up]
        lappend list [list $inst $def $shapes $terms $bar]
    }
    lappend parts $list
}

# add the zero resistor (cz on top, o1 below) and the Miller capacitor (top plate on out)
lassign [device sky130_fd_pr__res_high_po_0p69 {l 15.5}] rdef rshapes
set ends [lsort -integer -index 1 [dict get $rshapes viali]]
lassign [lindex $ends 0] x1 y1 x2 y2
set rterms [list [list o1 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] strip down]]
lappend rterms [list vss {*}[corner $rshapes] ring up]
lassign [device sky130_fd_pr__cap_mim_m3_1 {w 19 l 19}] cdef cshapes
lassign [lindex [dict get $cshapes mimcapcontact] 0] x1 y1 x2 y2
set cterms [list [list out [expr {($x1 + $x2) / 2}] [expr {$y2 - 160}] plate up]]
lappend parts [list [list xcc $cdef $cshapes $cterms {}] [list xrz $rdef $rshapes $rterms {}]]

# lay a row out west to east, origins on the row's centre line
# Separate wells keep 1.27 um apart. Runs of PMOS on vdd share one well instead.
proc arrange {list} {
    set x 0
    set previous ""
    set top 0
    set bottom 0
    set placed {}
    foreach part $list {
        lassign $part inst def shapes terms bar
        set all {}
        dict for {layer rects} $shapes { if {$layer ne "checkpaint"} { lappend all {*}$rects } }
        lassign [extent $all] px1 py1 px2 py2
        set well [expr {[dict exists $shapes nwell] ? [lindex [lindex $terms end] 0] : "-"}]
        if {$previous eq ""} {
            set gap 0
        } elseif {$well ne "-" && $previous ne "-" && $well ne $previous} {
            set gap [um 1.4]
        } else {
            set gap [um 0.6]
        }
        set ox [expr {$x + $gap - $px1}]
        lappend placed [list $inst $def $ox $shapes $terms $bar $well]
        set x [expr {$ox + $px2}]
        set top [expr {max($top, $py2)}]
        set bottom [expr {min($bottom, $py1)}]
        set previous $well
    }
    return [list $placed $x $bottom $top]
}

# fill rows group by group up to the row width
set layout {}
set row {}
foreach group $parts {
    set wider [concat $row $group]
    if {$row ne {} && [lindex [arrange $wider] 1] > $row_width} {
        lappend layout [arrange $row]
        set row $group
    } else {
        set row $wider
    }
}
lappend layout [arrange $row]

# list the nets of one channel, supplies outermost
proc channel_nets {placed side} {
    set names {}
    foreach p $placed {
        foreach t [lindex $p 4] {
            if {[lindex $t 4] eq $side} { lappend names [lindex $t 0] }
        }
    }
    set names [lsort -unique $names]
    set inner [lsearch -all -inline -not -regexp $names {^(vdd|vss)$}]
    set outer [lsearch -all -inline -regexp $names {^(vdd|vss)$}]
    return [list $inner $outer]
}

# stack the rows, each between its gate channel below and its drain channel above
set track [dict create]
set rowy {}
set y 0
set n 0
foreach row $layout {
    lassign $row placed width bottom top
    lassign [channel_nets $placed down] inner outer
    foreach net [concat [lreverse $outer] [lreverse $inner]] {
        set half [expr {$net in {vdd vss} ? [um 0.6] : [um 0.2]}]
        set y [expr {$y + [um 0.4] + $half}]
        dict set track $n,down,$net [list $y $half]
        set y [expr {$y + $half}]
    }
    set y [expr {$y + [um 0.5] - $bottom}]
    lappend rowy $y
    set y [expr {$y + $top + [um 0.5]}]
    lassign [channel_nets $placed up] inner outer
    foreach net [concat $inner $outer] {
        set half [expr {$net in {vdd vss} ? [um 0.6] : [um 0.2]}]
        set y [expr {$y + [um 0.4] + $half}]
        dict set track $n,up,$net [list $y $half]
        set y [expr {$y + $half}]
    }
    set y [expr {$y + [um 0.4]}]
    incr n
}
set cell_top $y

# place the devices
set n 0
foreach row $layout {
    set oy [lindex $rowy $n]
    foreach p [lindex $row 0] {
        lassign $p inst def ox
        box 0 0 0 0
        getcell $def child 0 0 parent ${ox}i ${oy}i
        identify $inst
    }
    incr n
}

# merge the wells of neighbouring PMOS on vdd
set n 0
foreach row $layout {
    set oy [lindex $rowy $n]
    set run {}
    foreach p [concat [lindex $row 0] {{end}}] {
        lassign $p inst def ox shapes terms bar well
        if {$well eq "vdd"} {
            lappend run [lmap r [dict get $shapes nwell] {
                list [expr {[lindex $r 0] + $ox}] [expr {[lindex $r 1] + $oy}] \
                    [expr {[lindex $r 2] + $ox}] [expr {[lindex $r 3] + $oy}]
            }]
        } else {
            if {[llength $run] > 1} { rect nwell {*}[extent [concat {*}$run]] }
            set run {}
        }
    }
    incr n
}

# wire every terminal to its track
set span [dict create]
proc reach {key x} {
    upvar span span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] x1 x2
        dict set span $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}
set n 0
foreach row $layout {
    set oy [lindex $rowy $n]
    foreach p [lindex $row 0] {
        lassign $p inst def ox shapes terms bar
        if {$bar ne ""} {
            lassign $bar x1 y1 x2 y2
            rect metal1 [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]
        }
        foreach t $terms {
            lassign $t net x y kind side
            set x [expr {$x + $ox}]
            set y [expr {$y + $oy}]
            lassign [dict get $track $n,$side,$net] ty
            switch $kind {
                strip { via1 $x $y }
                ring { mcon $x $y; via1 $x $y }
                gate { via1 $x $y x }
            }
            if {$kind eq "plate"} {
                rect metal4 [expr {$x - 40}] $y [expr {$x + 40}] $ty
                via3 $x $ty
            } else {
                stub $x $y $ty
                via2 $x $ty
            }
            reach $n,$side,$net $x
        }
    }
    incr n
}

# join the resistor's top end to the capacitor's bottom plate beside the plate's edge
set n [expr {[llength $layout] - 1}]
set oy [lindex $rowy $n]
set placed [lindex $layout $n 0]
lassign [lindex $placed end] - - rox
lassign [lindex $placed end-1] - - cox
lassign [lindex $ends 1] x1 y1 x2 y2
set rx [expr {$rox + ($x1 + $x2) / 2}]
set ry [expr {$oy + ($y1 + $y2) / 2}]
lassign [lindex [dict get $cshapes mimcap] 0] x1 y1 x2 y2
set bx [expr {$cox + $x2 + 74}]
set by [expr {min($ry, $oy + $y2 - 200)}]
via1 $rx $ry
if {$by < $ry} { stub $rx $ry $by }
rect metal2 $bx [expr {$by - 26}] $rx [expr {$by + 26}]
via2 $bx $by

# join a net's tracks in different channels on a riser west of the rows
set ports {inp out en ibias vdd vss}
set keys [dict create]
foreach key [lsort [dict keys $track]] {
    dict lappend keys [lindex [split $key ,] 2] $key
}
set x [expr {-[um 1.2]}]
dict for {net list} $keys {
    if {[llength $list] < 2} { continue }
    set ys [lmap key $list { lindex [dict get $track $key] 0 }]
    stub $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach key $list {
        via2 $x [lindex [dict get $track $key] 0]
        reach $key $x
    }
    set x [expr {$x - [um 0.8]}]
}
set cell_west [expr {$x - [um 0.6]}]

# paint the tracks, ports run out to the west edge
set pins [dict create]
dict for {key value} $track {
    lassign [split $key ,] n side net
    lassign $value y half
    lassign [dict get $span $key] x1 x2
    set x1 [expr {$x1 - [um 0.5]}]
    set x2 [expr {$x2 + [um 0.5]}]
    if {$net in $ports && ![dict exists $pins $net]} {
        set x1 $cell_west
        dict set pins $net [list $cell_west [expr {$y - $half}] [expr {$cell_west + [um 1]}] [expr {$y + $half}]]
    }
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# label the ports and write the pin table
set index 1
set fd [open $cell.pins w]
foreach net $ports {
    lassign [dict get $pins $net] x1 y1 x2 y2
    box ${x1}i ${y1}i ${x2}i ${y2}i
    label $net c metal3
    port make $index
    if {$net in {vdd vss}} {
        port use [expr {$net eq "vdd" ? "power" : "ground"}]
        port class inout
    }
    incr index
    puts $fd [format "%s m3 %.3f %.3f %.3f %.3f" $net \
        [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}
close $fd

# write the cell
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cmbuf: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
save $cell
gds write $cell.gds
quit -noprompt
