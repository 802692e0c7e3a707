# lakcap filter buffer layout

# Every device sits in one row centred on y = 0. Sources, drains and bodies go up on metal2
# to one metal3 track per net above the row, gates go down to tracks below it, and a net that
# needs both joins them on a metal2 riser west of the row. Coordinates are internal units
# (5 nm) throughout.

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

proc um {value} { expr {int(round($value * 200.0))} }
proc rect {layer x1 y1 x2 y2} {
    box ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# via stacks, pads with the extra enclosure along the stub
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
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect metal2 [expr {$x - 26}] $y1 [expr {$x + 26}] $y2
}

# read the rectangles of a generated device back from its .mag
proc read_def {name} {
    set layers [dict create]
    set layer ""
    set fd [open $name.mag]
    foreach line [split [read $fd] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set layers fixed [list $x1 $y1 $x2 $y2]
        }
    }
    close $fd
    return $layers
}

# devices: instance, kit device, w, l, fingers, drain, gate, source, body
# Transmission-gate sized switches and bias devices first, then the matched groups.
set devices {
    xmi1       pfet_01v8      1     0.15 1 enb  en   vdd  vdd
    xmi2       nfet_01v8      0.5   0.15 1 enb  en   vss  vss
    xmen       nfet_01v8      2     0.15 1 ibias en  nb   vss
    xmpd       nfet_01v8      0.5   0.15 1 nb   enb  vss  vss
    xmtp_off   nfet_01v8      0.5   0.15 1 tp   enb  vss  vss
    xmvbp_off  nfet_01v8      0.5   0.15 1 vbp  enb  vss  vss
    xmpu       pfet_01v8      0.5   0.15 1 pb   en   vdd  vdd
    xmvbn_off  pfet_01v8      0.5   0.15 1 vbn  en   vdd  vdd
    xmvref_off pfet_01v8      0.5   0.15 1 vref en   vdd  vdd
    xmpo_off   pfet_01v8      0.5   0.15 1 o1   en   vdd  vdd
    xmpb       pfet_01v8      3.5   2    1 pb   pb   vdd  vdd
    xmpcn      pfet_01v8      0.875 2    1 vbn  pb   vdd  vdd
    xmprf      pfet_01v8      0.875 2    1 vref pb   vdd  vdd
    xmpcb      pfet_01v8_lvt  0.5   4    1 vbp  vbp  vdd  vdd
    xmks1      pfet_01v8      0.42  1    1 pbl  pb   vdd  vdd
    xmkn1      pfet_01v8      1     0.15 1 kick pbl  kx   vdd
    xmkn2      pfet_01v8      1     0.15 1 kx   enb  vdd  vdd
    xmks2      nfet_01v8      2     0.15 1 pbl  pb   vss  vss
    xmkn3      nfet_01v8      0.5   0.15 1 kick pbl  vss  vss
    xmkn4      nfet_01v8      0.5   0.15 1 kick enb  vss  vss
    xmkick     nfet_01v8      1     0.5  1 pb   kick vss  vss
    xmnb       nfet_01v8      4     2    2 nb   nb   vss  vss
    xmnr1      nfet_01v8      4     2    1 pb   nb   vss  vss
    xmnr2      nfet_01v8      1     2    1 vbp  nb   vss  vss
    xmncb      nfet_01v8      0.5   8    1 vbn  vbn  vss  vss
    xmnrf      nfet_01v8      2     2    1 vref vref vss  vss
    xmns       nfet_01v8      4.8   2    2 sw   sw   vss  vss
    xmnt       nfet_01v8      4.8   2    2 tn   sw   vss  vss
    xmno       nfet_01v8      7.5   2    4 out  nb   vss  vss
    dn1w       nfet_01v8_lvt  5.25  2    1 vss  vss  vss  vss
    xmn1_0     nfet_01v8_lvt  5.25  2    2 fp1  out  tn   vss
    xmn2_0     nfet_01v8_lvt  5.25  2    2 fp2  inp  tn   vss
    xmn2_1     nfet_01v8_lvt  5.25  2    2 fp2  inp  tn   vss
    xmn1_1     nfet_01v8_lvt  5.25  2    2 fp1  out  tn   vss
    dn1e       nfet_01v8_lvt  5.25  2    1 vss  vss  vss  vss
    dn5w       nfet_01v8      2.5   3    1 vss  vss  vss  vss
    xmn5_0     nfet_01v8      2.5   3    1 fn1  a1   vss  vss
    xmn6_0     nfet_01v8      2.5   3    1 fn2  a1   vss  vss
    xmn6_1     nfet_01v8      2.5   3    1 fn2  a1   vss  vss
    xmn5_1     nfet_01v8      2.5   3    1 fn1  a1   vss  vss
    dn5e       nfet_01v8      2.5   3    1 vss  vss  vss  vss
    xmn7       nfet_01v8      4     0.5  1 a1   vbn  fn1  vss
    xmn8       nfet_01v8      4     0.5  1 o1   vbn  fn2  vss
    xmp5       pfet_01v8_lvt  5     0.5  2 a1   vbp  fp1  vdd
    xmp6       pfet_01v8_lvt  5     0.5  2 o1   vbp  fp2  vdd
    dp3w       pfet_01v8      4.25  4    1 vdd  vdd  vdd  vdd
    xmp3_0     pfet_01v8      4.25  4    3 fp1  pb   vdd  vdd
    xmp4_0     pfet_01v8      4.25  4    3 fp2  pb   vdd  vdd
    xmp4_1     pfet_01v8      4.25  4    3 fp2  pb   vdd  vdd
    xmp3_1     pfet_01v8      4.25  4    3 fp1  pb   vdd  vdd
    dp3e       pfet_01v8      4.25  4    1 vdd  vdd  vdd  vdd
    xmpt       pfet_01v8      4.2   2    2 tp   pb   vdd  vdd
    xmps       pfet_01v8_lvt  8     1.2  5 sw   vref tp   tp
    dp1w       pfet_01v8_lvt  12.5  1.2  1 vdd  vdd  vdd  vdd
    xmp1_0     pfet_01v8_lvt  12.5  1.2  4 fn1  out  tp   vdd
    xmp2_0     pfet_01v8_lvt  12.5  1.2  4 fn2  inp  tp   vdd
    xmp2_1     pfet_01v8_lvt  12.5  1.2  4 fn2  inp  tp   vdd
    xmp1_1     pfet_01v8_lvt  12.5  1.2  4 fn1  out  tp   vdd
    dp1e       pfet_01v8_lvt  12.5  1.2  1 vdd  vdd  vdd  vdd
    xmpo       pfet_01v8      10    0.3  4 out  o1   vdd  vdd
}
# Matching. Each input pair is split into four equal blocks in the order A B B A, so both
# halves share one centroid and a linear gradient cancels, with a dummy at each end so the
# outer blocks see the same neighbours as the inner ones. The summing-stage sources (xmp3,
# xmp4) and the mirror (xmn5, xmn6) set the offset next, so they get the same pattern.

# generate each device once, place left to right with origins on y = 0
proc paint_box {shapes} {
    set bx1 1e9; set by1 1e9
    dict for {layer rects} $shapes {
        if {$layer in {fixed checkpaint}} { continue }
        foreach r $rects {
            set bx1 [expr {min($bx1, [lindex $r 0])}]
            set by1 [expr {min($by1, [lindex $r 1])}]
        }
    }
    return [list $bx1 $by1]
}
set kinds {}
foreach {inst type w l nf d g s b} $devices {
    lappend kinds $inst sky130_fd_pr__$type [list w $w l $l nf $nf topc 0 botc 1]
}
lappend kinds xcc sky130_fd_pr__cap_mim_m3_1 {w 16 l 16}
lappend kinds xrz sky130_fd_pr__res_high_po_0p69 {l 14}
set made [dict create]
set x 0
set previous ""
set geometry [dict create]
foreach {inst type parameters} $kinds {
    set key "$type $parameters"
    if {![dict exists $made $key]} {
        set def [magic::gencell_makecell sky130::$type {*}$parameters]
        writeall force $def
        dict set made $key [list $def [read_def $def]]
    }
    lassign [dict get $made $key] def shapes
    box ${x}i 0i ${x}i 0i
    getcell $def
    identify $inst
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    lassign [paint_box $shapes] px1 py1
    set ox [expr {$bx1 - $px1}]
    set oy [expr {$by1 - $py1}]
    set well [expr {[dict exists $shapes nwell] ? "n" : "p"}]
    # Separate wells keep 1.27 um apart, so two PMOS get the wider gap.
    if {$previous eq ""} {
        set gap 0
    } elseif {$well eq "n" && $previous eq "n"} {
        set gap [um 1.4]
    } else {
        set gap [um 0.6]
    }
    set dx [expr {$x + $gap - $bx1}]
    set dy [expr {-$oy}]
    move to [expr {$bx1 + $dx}]i [expr {$by1 + $dy}]i
    select clear
    dict set geometry $inst [list [expr {$ox + $dx}] [expr {$oy + $dy}] $shapes \
        [expr {$by1 + $dy}] [expr {$by2 + $dy}]]
    set x [expr {$bx2 + $dx}]
    set previous $well
}
set row_east $x

# collect terminals: net, x, y of the first via, kind
set upper {}
set lower {}
set row_top 0
set row_bottom 0
foreach {inst type parameters} $kinds {
    lassign [dict get $geometry $inst] ox oy shapes bottom top
    set row_top [expr {max($row_top, $top)}]
    set row_bottom [expr {min($row_bottom, $bottom)}]
    if {$inst in {xcc xrz}} { continue }
    set entry [lsearch -exact $devices $inst]
    lassign [lrange $devices [expr {$entry + 5}] [expr {$entry + 8}]] d g s b
    set strips {}
    set gates {}
    set lowest [lindex [lsort -integer -index 1 [dict get $shapes viali]] 0 1]
    foreach r [dict get $shapes viali] {
        if {[lindex $r 1] == $lowest} { lappend gates $r } else { lappend strips $r }
    }
    set strips [lsort -integer -index 0 $strips]
    set index 0
    foreach r $strips {
        lassign $r x1 y1 x2 y2
        set net [expr {$index % 2 ? $d : $s}]
        lappend upper [list $net [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y2 - 26}] strip]
        incr index
    }
    set gx1 1e9; set gx2 -1e9
    foreach r $gates {
        lassign $r x1 y1 x2 y2
        set gx1 [expr {min($gx1, $x1)}]
        set gx2 [expr {max($gx2, $x2)}]
        set gy1 $y1; set gy2 $y2
    }
    rect metal1 [expr {$ox + $gx1 - 12}] [expr {$oy + $gy1 - 6}] [expr {$ox + $gx2 + 12}] [expr {$oy + $gy2 + 6}]
    set gx [expr {$ox + ($gx1 + $gx2) / 2}]
    lappend lower [list $g $gx [expr {$oy + ($gy1 + $gy2) / 2 - 4}] gate]
    # ring corner, top left
    set lx 1e9; set ly -1e9
    foreach r [dict get $shapes locali] {
        lassign $r x1 y1 x2 y2
        set lx [expr {min($lx, $x1)}]
        set ly [expr {max($ly, $y2)}]
    }
    lappend upper [list $b [expr {$ox + $lx + 17}] [expr {$oy + $ly - 17}] ring]
}

# compensation resistor: cz on top, o1 below, ring to vss
lassign [dict get $geometry xrz] rox roy rshapes
set ends [lsort -integer -index 1 [dict get $rshapes viali]]
lassign [lindex $ends 0] x1 y1 x2 y2
lappend lower [list o1 [expr {$rox + ($x1 + $x2) / 2}] [expr {$roy + ($y1 + $y2) / 2}] strip]
lassign [lindex $ends 1] x1 y1 x2 y2
set cz_x [expr {$rox + ($x1 + $x2) / 2}]
set cz_y [expr {$roy + ($y1 + $y2) / 2}]
set lx 1e9; set ly -1e9
foreach r [dict get $rshapes locali] {
    lassign $r x1 y1 x2 y2
    set lx [expr {min($lx, $x1)}]
    set ly [expr {max($ly, $y2)}]
}
lappend upper [list vss [expr {$rox + $lx + 17}] [expr {$roy + $ly - 17}] ring]

# compensation capacitor: top plate (m4) to out, bottom plate (m3) to cz
lassign [dict get $geometry xcc] cox coy cshapes
lassign [lindex [dict get $cshapes mimcapcontact] 0] tx1 ty1 tx2 ty2
set out_x [expr {$cox + ($tx1 + $tx2) / 2}]
set out_y [expr {$coy + $ty2 - 160}]
lappend upper [list out $out_x $out_y plate]
set bottom_x [expr {$cox + [lindex [lindex [dict get $cshapes mimcap] 0] 2] + 74}]
set bottom_y [expr {$coy + $ty2 - 160}]
via1 $cz_x $cz_y
stub $cz_x $cz_y $bottom_y
rect metal2 $bottom_x [expr {$bottom_y - 26}] $cz_x [expr {$bottom_y + 26}]
via2 $bottom_x $bottom_y

# tracks: supplies outermost and wider
set ports {inp out en ibias vdd vss}
proc nets_of {terminals} {
    set names {}
    foreach t $terminals { lappend names [lindex $t 0] }
    return [lsort -unique $names]
}
proc order {names} {
    set inner [lsearch -all -inline -not -regexp $names {^(vdd|vss)$}]
    set outer [lsearch -all -inline -regexp $names {^(vdd|vss)$}]
    return [concat $inner $outer]
}
set upper_nets [order [nets_of $upper]]
set lower_nets [order [nets_of $lower]]
set track [dict create]
set edge [expr {$row_top + [um 0.5]}]
foreach net $upper_nets {
    set half [expr {$net in {vdd vss} ? [um 0.6] : [um 0.2]}]
    set y [expr {$edge + [um 0.5] + $half}]
    dict set track up,$net [list $y $half]
    set edge [expr {$y + $half}]
}
set cell_top [expr {$edge + [um 0.5]}]
set edge [expr {$row_bottom - [um 0.5]}]
foreach net $lower_nets {
    set half [expr {$net in {vdd vss} ? [um 0.6] : [um 0.2]}]
    set y [expr {$edge - [um 0.5] - $half}]
    dict set track down,$net [list $y $half]
    set edge [expr {$y - $half}]
}
set cell_bottom [expr {$edge - [um 0.5]}]

# risers west of the row for nets on both sides
set riser [dict create]
set x [expr {-[um 1.2]}]
foreach net $upper_nets {
    if {$net in $lower_nets} {
        dict set riser $net $x
        set x [expr {$x - [um 0.8]}]
    }
}
set cell_west [expr {$x - [um 0.6]}]

# stubs from every terminal to its track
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
foreach t $upper {
    lassign $t net x y kind
    lassign [dict get $track up,$net] ty
    switch $kind {
        strip { via1 $x $y }
        ring { mcon $x $y; via1 $x $y }
    }
    if {$kind eq "plate"} {
        rect metal4 [expr {$x - 40}] $y [expr {$x + 40}] $ty
        via3 $x $ty
    } else {
        stub $x $y $ty
        via2 $x $ty
    }
    reach up,$net $x
}
foreach t $lower {
    lassign $t net x y kind
    lassign [dict get $track down,$net] ty
    if {$kind eq "gate"} { via1 $x $y x } else { via1 $x $y }
    stub $x $y $ty
    via2 $x $ty
    reach down,$net $x
}
dict for {net x} $riser {
    lassign [dict get $track up,$net] y1
    lassign [dict get $track down,$net] y2
    stub $x $y1 $y2
    via2 $x $y1
    via2 $x $y2
    reach up,$net $x
    reach down,$net $x
}

# tracks, ports out to the west edge
set pins {}
foreach key [dict keys $track] {
    lassign [split $key ,] side net
    lassign [dict get $track $key] y half
    lassign [dict get $span $key] x1 x2
    set x1 [expr {$x1 - [um 0.5]}]
    set x2 [expr {$x2 + [um 0.5]}]
    set port [expr {$net in $ports && !($side eq "down" && [dict exists $track up,$net])}]
    if {$port} { set x1 $cell_west }
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    if {$port} {
        lappend pins [list $net $cell_west [expr {$y - $half}] [expr {$cell_west + [um 1]}] [expr {$y + $half}]]
    }
}

# labels and pin table
set index 1
set fd [open $cell.pins w]
foreach net $ports {
    set pin [lsearch -inline -index 0 $pins $net]
    lassign $pin name x1 y1 x2 y2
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

# write
select top cell
puts "cmbuf: [expr {($row_east - $cell_west) / 200.0}] x [expr {($cell_top - $cell_bottom) / 200.0}] um"
save $cell
gds write $cell.gds
quit -noprompt
