# Filter buffer layout (cell cmbuf)

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
set cell cmbuf
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain $cell.mag $cell.gds $cell.pins] { file delete $old }
drc off
load $cell

# Every coordinate below is in um, from the cell's origin on its west edge. A device is placed by
# the lower-left corner of its diffusion. Its drain and source strips are numbered from the
# west and carry metal1 over the whole diffusion, and each finger has its own gate pad above
# (below in row E).

# read a generated device back, in um about its origin
proc shapes {def} {
    set layers [dict create]
    set layer ""
    set scale 100.0
    set fd [open $def.mag]
    foreach line [split [read $fd] "\n"] {
        # Magic writes the file at the coarsest scale that holds its shapes
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {100.0 * $b / $a}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 / $scale}] [expr {$y1 / $scale}] \
                [expr {$x2 / $scale}] [expr {$y2 / $scale}]]
        }
    }
    close $fd
    return $layers
}
proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# make a MOS device once for each size, bare, with its gate contacts on one side
proc mos {type w l nf side} {
    global made
    set key "$type $w $l $nf $side"
    if {![info exists made($key)]} {
        set def [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf guard 0 topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]
        writeall force $def
        set layers [shapes $def]
        set diff {}
        foreach layer {ndiff pdiff nmos pmos nmoslvt pmoslvt} {
            if {[dict exists $layers $layer]} { lappend diff {*}[dict get $layers $layer] }
        }
        set strips [lsort -real -index 0 [concat \
            [expr {[dict exists $layers ndiffc] ? [dict get $layers ndiffc] : {}}] \
            [expr {[dict exists $layers pdiffc] ? [dict get $layers pdiffc] : {}}]]]
        set pads [lsort -real -index 0 [dict get $layers polycont]]
        set made($key) [list $def [extent $diff] $strips $pads]
    }
    return $made($key)
}

# place a device, diffusion corner at x y, and keep its strips and pads
proc device {name type w l strips gates x y {side top}} {
    global strip pad diff
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} { error "$name: $nf fingers need [expr {$nf + 1}] strips" }
    lassign [mos $type $w $l $nf $side] def box local pads
    lassign $box dx1 dy1 dx2 dy2
    set ox [expr {$x - $dx1}]
    set oy [expr {$y - $dy1}]
    place $name $def $ox $oy
    set diff($name) [list $x $y [expr {$ox + $dx2}] [expr {$oy + $dy2}]]
    set strip($name) {}
    foreach r $local n $strips {
        lassign $r x1 y1 x2 y2
        lappend strip($name) [list [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y1 - 0.06}] [expr {$oy + $y2 + 0.06}] $n]
    }
    set pad($name) {}
    foreach r $pads g $gates {
        lassign $r x1 y1 x2 y2
        lappend pad($name) [list [expr {$ox + $x1 - 0.06}] [expr {$oy + $y1 - 0.03}] \
            [expr {$ox + $x2 + 0.06}] [expr {$oy + $y2 + 0.03}] $g]
    }
    return [expr {$ox + $dx2}]
}

# terminal positions
proc sx {name i} { global strip; lindex $strip($name) $i 0 }
proc gx {name i} {
    global pad
    lassign [lindex $pad($name) $i] x1 y1 x2 y2
    expr {($x1 + $x2) / 2}
}
proc top {name} { global diff; lindex $diff($name) 3 }

# wiring
proc v1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc v2 {x y} { via2 $x $y }
proc m2h {y x1 x2} { rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}] }
proc m2v {x y1 y2} { rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.16}] }
proc m1h {y x1 x2} { rect m1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.13}] }
proc m1v {x y1 y2} { rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.13}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.13}] }
proc m3v {x y1 y2} { rect m3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}] }

# strip i to a metal2 run at height y
proc sd {name i y} { v1 [sx $name $i] $y }

# strip i down (or up) to height y on metal1, for a rail strip under the row
proc drop {name i y} {
    global strip
    lassign [lindex $strip($name) $i] x y1 y2
    rect m1 [expr {$x - 0.115}] [expr {min($y, $y1)}] [expr {$x + 0.115}] [expr {max($y, $y2)}]
}

# join the gate pads of fingers i1 to i2 on metal1
proc bar {name i1 i2} {
    global pad
    lassign [lindex $pad($name) $i1] x1 y1
    lassign [lindex $pad($name) $i2] - - x2 y2
    rect m1 $x1 $y1 $x2 $y2
}

# gate pad i up to a metal2 run at height y
proc rise {name i y {x ""}} {
    global pad
    lassign [lindex $pad($name) $i] x1 y1 x2 y2
    if {$x eq ""} { set x [expr {($x1 + $x2) / 2}] }
    m1v $x [expr {($y1 + $y2) / 2}] $y
    v1 $x $y
}

# diode: strip i joined to the gate pad of finger g across the diffusion's edge
proc diode {name i g} {
    global strip pad
    lassign [lindex $strip($name) $i] x sy1 sy2
    lassign [lindex $pad($name) $g] x1 y1 x2 y2
    if {$y1 > $sy2} {
        rect m1 [expr {$x - 0.115}] $sy2 [expr {$x + 0.115}] $y2
    } else {
        rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $sy1
    }
    rect m1 [expr {min($x - 0.115, $x1)}] $y1 [expr {max($x + 0.115, $x2)}] $y2
}

# tap strip with contacts on li only, for the sides of a guard ring
proc tapli {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2}]
        rect ${kind}sc [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect li [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2}]
        rect ${kind}sc [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        rect li [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
    }
}

# guard ring: the row's tap strip closes it below, li-only sides and top
proc ring {kind x1 y1 x2 y2} {
    tapli $kind $x1 $y1 [expr {$x1 + 0.41}] $y2
    tapli $kind [expr {$x2 - 0.41}] $y1 $x2 $y2
    tapli $kind $x1 [expr {$y2 - 0.41}] $x2 $y2
}

# west rails: vss on metal1, vdd on metal2
set vss_x 1.3
set vdd_x 2.2
set x0 3.2

# row F, NMOS switches and weak bias devices, single fingers because short gates of a
# multi-finger device get their contacts alternately above and below
set yF 2.8
set x $x0
foreach {name w l strips gate} {
    xmen       2   0.15 {ibias nb}  en
    xmpd       0.5 0.15 {nb vss}    enb
    xmi2       0.5 0.15 {vss enb}   en
    xmtp_off   0.5 0.15 {tp vss}    enb
    xmvbp_off  0.5 0.15 {vss vbp}   enb
    xmnr2      1   2    {vbp vss}   nb
    xmkn4      0.5 0.15 {vss kick}  enb
    xmkn3      0.5 0.15 {kick vss}  pbl
    xmkick     1   0.5  {vss pb}    kick
    xmks2      2   0.15 {vss pbl}   pb
    xmvbn_off  0.5 0.15 {vss vbn}   enb
    xmncb      0.5 8    {vbn vss}   vbn
    xmnrf_on   1   0.15 {vss rfs}   en
    xmnrf      2   2    {rfs vref}  vref
} {
    set x [expr {[device $name nfet_01v8 $w $l $strips [list $gate] $x $yF] + 0.5}]
}
set eastF $x

# row E, PMOS switches, reference and tail, with the summing-stage cascodes
# Its gate contacts face row F, so both rows share the gate runs between them.
set yE 9.8
set x $x0
foreach {name w l strips gate} {
    xmi1       1    0.15 {vdd enb}  en
    xmpu       0.5  0.15 {pb vdd}   en
    xmvref_off 0.5  0.15 {vref vdd} en
    xmpo_off   0.5  0.15 {vdd o1}   en
    xmks1      0.42 1    {vdd pbl}  pb
    xmkn2      1    0.15 {vdd kx}   enb
    xmkn1      1    0.15 {kx kick}  pbl
} {
    set x [expr {[device $name pfet_01v8 $w $l $strips [list $gate] $x $yE bottom] + 0.5}]
}
set x [device xmpcn pfet_01v8 0.875 2 {vbn vdd vref} {pb pb} $x $yE bottom]
set x [device xmpcb_on pfet_01v8 1 0.15 {vdd pcs} {enb} [expr {$x + 0.5}] $yE bottom]
set x [device xmpcb pfet_01v8_lvt 0.5 4 {pcs vbp} {vbp} [expr {$x + 0.8}] $yE bottom]
set x [device xmpb pfet_01v8 4.25 4 {tp vdd tp vdd tp vdd pb vdd} {pb pb pb pb pb pb pb} [expr {$x + 0.8}] $yE bottom]
set x [device xmp5 pfet_01v8_lvt 5 0.5 {fp1 a1 fp1} {vbp vbp} [expr {$x + 0.8}] $yE bottom]
set x [device xmp6 pfet_01v8_lvt 5 0.5 {fp2 o1 fp2} {vbp vbp} [expr {$x + 0.6}] $yE bottom]
set eastE $x

# row D, summing-stage sources
# A B B A blocks of three fingers with a dummy at each end. They carry the pairs' current, so
# their mismatch comes straight into the offset.
set yDt 15.4
set yD 16.1
set x [expr {$x0 + 0.81}]
set x [device dp3w pfet_01v8 4.25 4 {vdd vdd} {vdd} $x $yD]
set x [device xmp34 pfet_01v8 4.25 4 {fp1 vdd fp1 vdd fp2 vdd fp2 vdd fp2 vdd fp1 vdd fp1} \
    {pb pb pb pb pb pb pb pb pb pb pb pb} [expr {$x + 0.5}] $yD]
set x [device dp3e pfet_01v8 4.25 4 {vdd vdd} {vdd} [expr {$x + 0.5}] $yD]
set eastD [expr {$x + 0.81}]

# row C, NMOS input pair and tail mirror
# Four blocks of two fingers placed A B B A, so both halves share one centroid and a linear
# gradient cancels. The end dummies give the outer blocks the same neighbours as the inner ones.
set yCt 25.4
set yC 26.0
set x [expr {$x0 + 0.81}]
set x [device dn1w nfet_01v8_lvt 5.25 2 {vss vss} {vss} $x $yC]
set x [device xmn12 nfet_01v8_lvt 5.25 2 {tn fp1 tn fp2 tn fp2 tn fp1 tn} \
    {out out inp inp inp inp out out} [expr {$x + 0.5}] $yC]
set x [device dn1e nfet_01v8_lvt 5.25 2 {vss vss} {vss} [expr {$x + 0.5}] $yC]
set eastPairC [expr {$x + 0.81}]
set x [device xmns nfet_01v8 4.8 2 {vss sw vss tn vss} {sw sw sw sw} [expr {$eastPairC + 0.6}] $yC]
set eastC $x

# row B, NMOS bias mirror and output sink, feedback mirror and NMOS cascodes
set yBt 34.4
set yB 35.0
set xres 4.2
set x [device xmno nfet_01v8 4 2 {out vss out vss out vss out vss nb vss pb} \
    {nb nb nb nb nb nb nb nb nb nb} [expr {$xres + 1.6}] $yB]
# Feedback mirror, A B B A with end dummies as for the pairs. After the pairs it is the
# largest share of the offset.
set x5 [expr {$x + 0.6}]
set x [device dn5w nfet_01v8 2.5 3 {vss vss} {vss} [expr {$x5 + 0.81}] $yB]
set x [device xmn56 nfet_01v8 2.5 3 {fn1 vss fn2 vss fn1} {a1 a1 a1 a1} [expr {$x + 0.5}] $yB]
set x [device dn5e nfet_01v8 2.5 3 {vss vss} {vss} [expr {$x + 0.5}] $yB]
set east56 [expr {$x + 0.81}]
set x [device xmn7 nfet_01v8 4 0.5 {a1 fn1} {vbn} [expr {$east56 + 0.6}] $yB]
set x [device xmn8 nfet_01v8 4 0.5 {fn2 o1} {vbn} [expr {$x + 0.5}] $yB]
set eastB $x

# row A, PMOS input pair, output device and steering device
# The pair is placed as the NMOS pair, four blocks A B B A with end dummies, for the same reason.
set yAt 42.7
set yA 43.4
set xA [expr {$xres + 1.6}]
set x [device dp1w pfet_01v8_lvt 12.5 1.2 {vdd vdd} {vdd} [expr {$xA + 0.81}] $yA]
set x [device xmp12 pfet_01v8_lvt 12.5 1.2 \
    {tp fn1 tp fn1 tp fn2 tp fn2 tp fn2 tp fn2 tp fn1 tp fn1 tp} \
    {out out out out inp inp inp inp inp inp inp inp out out out out} [expr {$x + 0.5}] $yA]
set x [device dp1e pfet_01v8_lvt 12.5 1.2 {vdd vdd} {vdd} [expr {$x + 0.5}] $yA]
set eastPairA [expr {$x + 0.81}]
set x [device xmpo_0 pfet_01v8 10 0.18 {vdd out} {o1} [expr {$eastPairA + 0.6}] $yA]
set x [device xmpo_1 pfet_01v8 10 0.18 {out vdd} {o1} [expr {$x + 0.5}] $yA]
set eastPo [expr {$x + 0.4}]
# The steering device has its well on the tail, so it stands in a well and ring of its own.
set xps [expr {$eastPo + 2.2}]
set x [device xmps pfet_01v8_lvt 8 1.2 {tp sw tp sw tp sw} {vref vref vref vref vref} [expr {$xps + 0.81}] $yA]
set eastPs [expr {$x + 0.81}]

# body ties, guard rings and wells
# Each row's tap strip carries metal1 to its rail at the west. The rings of the matched groups
# close on it, with their other sides on li so that metal1 can cross them.
proc row_tap {kind x1 x2 y} {
    global vss_x vdd_x
    tapstrip $kind $x1 $x2 $y
    if {$kind eq "p"} {
        m1h $y $vss_x [expr {$x1 + 0.5}]
    } else {
        m1h $y $vdd_x [expr {$x1 + 0.5}]
        v1 $vdd_x $y
    }
}
row_tap p $x0 $eastF 1.0
row_tap n $x0 [expr {max($eastD, $eastE)}] $yDt
ring n $x0 [expr {$yDt - 0.205}] $eastD [expr {$yD + 4.25 + 1.3}]
# Row C's tap runs on to the east edge, which holds the edge 0.7 um clear of row D's well.
row_tap p $x0 [expr {$eastD + 1.2}] $yCt
ring p $x0 [expr {$yCt - 0.205}] $eastPairC [expr {$yC + 5.25 + 1.3}]
row_tap p [expr {$xres + 1.2}] $eastB $yBt
ring p $x5 [expr {$yBt - 0.205}] $east56 [expr {$yB + 2.5 + 1.3}]
row_tap n $xA $eastPo $yAt
ring n $xA [expr {$yAt - 0.205}] $eastPairA [expr {$yA + 12.5 + 1.3}]
tapli n $xps [expr {$yAt - 0.205}] $eastPs [expr {$yAt + 0.205}]
ring n $xps [expr {$yAt - 0.205}] $eastPs [expr {$yA + 8 + 1.3}]
rect nwell [expr {$x0 - 0.4}] [expr {$yE - 1.0}] [expr {max($eastD, $eastE) + 0.4}] [expr {$yD + 4.25 + 1.7}]
rect nwell [expr {$xA - 0.4}] [expr {$yAt - 0.5}] [expr {$eastPo + 0.4}] [expr {$yA + 12.5 + 1.7}]
rect nwell [expr {$xps - 0.4}] [expr {$yAt - 0.5}] [expr {$eastPs + 0.4}] [expr {$yA + 8 + 1.7}]

# zero resistor, upright at the west of rows A and B, its top end (cz) under the
# capacitor's bottom-plate contact
set rdef [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 15.5]
writeall force $rdef
set yres [expr {$yB + 10.48}]
place xrz $rdef $xres $yres
mcon [expr {$xres - 0.91}] [expr {$yB + 1.0}]
m1h [expr {$yB + 1.0}] $vss_x [expr {$xres - 0.91}]

# Miller capacitor over rows A and B, mirrored so that its bottom-plate contact strip lies west
set cdef [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 19 l 19]
writeall force $cdef
set capx [expr {$x0 + 0.1 + 10.43}]; # centre of the 20.86 um plate
set capy [expr {$yA + 12.5 + 2.0 - 9.7}]
box [um $capx] [um $capy] [um $capx] [um $capy]
getcell $cdef h child 0 0
identify xcc

# via stacks
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc v3 {x y} {
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    via3 $x $y
}

# join two neighbouring strips on metal1 at height y
proc bridge {name1 i1 name2 i2 y} {
    rect m1 [expr {[sx $name1 $i1] - 0.115}] [expr {$y - 0.13}] [expr {[sx $name2 $i2] + 0.115}] [expr {$y + 0.13}]
}

# rails
# A substrate tie along the top edge keeps the capacitor and the pair's gate runs more than
# 0.6 um inside the cell, as the top cell's joins need.
set ytop_tap [expr {$yA + 12.5 + 3.4}]
m1v $vss_x 1.0 $ytop_tap
row_tap p $x0 [expr {$eastD + 1.2}] $ytop_tap
m2v $vdd_x $yDt $yAt
foreach name {xmpd xmtp_off xmnr2 xmkn3 xmncb} { drop $name 1 1.0 }
foreach name {xmi2 xmvbp_off xmkn4 xmkick xmks2 xmvbn_off xmnrf_on} { drop $name 0 1.0 }
foreach name {xmi1 xmpo_off xmks1 xmkn2 xmpcb_on} { drop $name 0 $yDt }
foreach name {xmpu xmvref_off xmpcn} { drop $name 1 $yDt }
foreach i {1 3 5 7} { drop xmpb $i $yDt }
foreach i {1 3 5 7 9 11} { drop xmp34 $i $yDt }
foreach i {0 2 4} { drop xmns $i $yCt }
foreach i {1 3 5 7 9} { drop xmno $i $yBt }
foreach i {1 3} { drop xmn56 $i $yBt }
drop xmpo_0 0 $yAt
drop xmpo_1 1 $yAt

# dummies, every terminal on the rail
foreach {name rail} {dp3w yDt dp3e yDt dn1w yCt dn1e yCt dn5w yBt dn5e yBt dp1w yAt dp1e yAt} {
    lassign [lindex $pad($name) 0] - - - y2
    rect m1 [expr {[sx $name 0] - 0.115}] [top $name] [expr {[sx $name 1] + 0.115}] $y2
    drop $name 0 [set $rail]
    drop $name 1 [set $rail]
}

# run heights: F under row F, O over a row's diffusion, FE between the gates of rows F and E,
# U over row E's switches
set FL1 1.65; set FL2 2.25
set FO 3.05
set FE1 5.8; set FE2 6.4; set FE3 7.0; set FE4 7.6; set FE5 8.2; set FE6 8.8
set EO 10.05
set EU1 11.4; set EU2 12.0; set EU3 12.6; set EU4 13.2

# local joins in rows F and E
bridge xmen 1 xmpd 0 $FO
bridge xmvbp_off 1 xmnr2 0 $FO
bridge xmkn4 1 xmkn3 0 $FO
bridge xmvbn_off 1 xmncb 0 $FO
bridge xmnrf_on 1 xmnrf 0 $FO
bridge xmkn2 1 xmkn1 0 $EO
bridge xmpcb_on 1 xmpcb 0 $EO
diode xmncb 0 0
diode xmnrf 1 0
diode xmpcb 1 0
bar xmpcn 0 1
bar xmpb 0 6
diode xmpb 6 5

# ibias, from the pin
sd xmen 0 $FO
v2 [sx xmen 0] $FO

# en: gates of rows F and E
set x1 [gx xmen 0]
foreach name {xmen xmi2 xmnrf_on xmi1 xmpu xmvref_off xmpo_off} { rise $name 0 $FE2 }
m2h $FE2 $x1 [gx xmnrf_on 0]
v2 $x1 $FE2

# enb: xmi2 and xmi1 drive the gates of rows F and E
foreach name {xmpd xmtp_off xmvbp_off xmkn4 xmvbn_off xmkn2 xmpcb_on} { rise $name 0 $FE1 }
m2h $FE1 [gx xmpd 0] [gx xmpcb_on 0]
# Fill between the risers of xmvbn_off and xmpcb_on, which stand 0.07 um apart on one net.
rect m1 [expr {[gx xmvbn_off 0] - 0.13}] [expr {$FE1 - 0.16}] [expr {[gx xmpcb_on 0] + 0.13}] [expr {$FE1 + 0.16}]
sd xmi2 1 $FO
v2 [sx xmi2 1] $FO
m3v [sx xmi2 1] $FO $FE1
v2 [sx xmi2 1] $FE1
drop xmi1 1 $EU1
v1 [sx xmi1 1] $EU1
m2h $EU1 [sx xmi1 1] 5.4
v2 5.4 $EU1
m3v 5.4 $FE1 $EU1
v2 5.4 $FE1

# pb: reference diode, its mirrors and the kick and parking devices
rise xmks2 0 $FE3
rise xmks1 0 $FE3
rise xmpcn 1 $FE3
set xpb [gx xmpb 0]
rise xmpb 0 $FE3
m2h $FE3 [sx xmpu 0] $xpb
sd xmpu 0 $EO
v2 [sx xmpu 0] $EO
m3v [sx xmpu 0] $FE3 $EO
v2 [sx xmpu 0] $FE3
sd xmkick 1 $FO
v2 [sx xmkick 1] $FO
m3v [sx xmkick 1] $FO $FE3
v2 [sx xmkick 1] $FE3

# pbl
rise xmkn3 0 $FE4
rise xmkn1 0 $FE4
m2h $FE4 [sx xmks1 1] [sx xmks2 1]
sd xmks2 1 $FO
v2 [sx xmks2 1] $FO
m3v [sx xmks2 1] $FO $FE4
v2 [sx xmks2 1] $FE4
v1 [sx xmks1 1] 10.01
v2 [sx xmks1 1] 10.01
m3v [sx xmks1 1] $FE4 10.01
v2 [sx xmks1 1] $FE4

# kick, its column on the bridge of xmkn4 and xmkn3
set xk 13.41
v12 $xk $FO
sd xmkn1 1 $EO
m2h $EO [sx xmkn1 1] $xk
v2 $xk $EO
m3v $xk $FO $EO
v2 $xk $FE5
rise xmkick 0 $FE5
m2h $FE5 $xk [gx xmkick 0]

# nb: from the input pin's switch to the diode in row B
drop xmpd 0 $FL1
v1 [sx xmpd 0] $FL1
m2h $FL1 [sx xmpd 0] 8.0
v2 8.0 $FL1
m3v 8.0 $FL1 $FE6
v2 8.0 $FE6
# off centre, clear of the gate of xmkn2 above it
rise xmnr2 0 $FE6 11.2
set xnb 29.6
m2h $FE6 8.0 $xnb
v2 $xnb $FE6

# vbp: parking device, its mirror and the cascode gates
drop xmnr2 0 $FL1
v1 [sx xmnr2 0] $FL1
m2h $FL1 [sx xmnr2 0] 21.0
v2 21.0 $FL1
m3v 21.0 $FL1 $FE1
v2 21.0 $FE1
rise xmpcb 0 $FE1
bar xmp5 0 1
bar xmp6 0 1
rise xmp5 0 $FE1
rise xmp6 1 $FE1
m2h $FE1 21.0 [gx xmp6 1]

# tp: parking device to the tail sources
drop xmtp_off 0 $FL2
v1 [sx xmtp_off 0] $FL2
set xtp [sx xmpb 0]
m2h $FL2 [sx xmtp_off 0] $xtp
v2 $xtp $FL2
m3v $xtp $FL2 $EU4
v2 $xtp $EU4
foreach i {0 2 4} { sd xmpb $i $EU4 }
m2h $EU4 $xtp [sx xmpb 4]

# vbn
drop xmpcn 0 $EU1
v1 [sx xmpcn 0] $EU1
sd xmncb 0 $FO
v2 [sx xmncb 0] $FO
m3v [sx xmncb 0] $FO $EU1
v2 [sx xmncb 0] $EU1
set xvbn 53.0
m2h $EU1 [sx xmpcn 0] $xvbn
v2 $xvbn $EU1

# vref
drop xmvref_off 0 $EU2
v1 [sx xmvref_off 0] $EU2
drop xmpcn 2 $EU2
v1 [sx xmpcn 2] $EU2
set xvref [sx xmnrf 1]
sd xmnrf 1 $FO
v2 $xvref $FO
m2h $EU2 [sx xmvref_off 0] $xvref
v2 $xvref $EU2

# o1 in row E
drop xmpo_off 1 $EU3
v1 [sx xmpo_off 1] $EU3
sd xmp6 1 $EU3
set xo1 [expr {([sx xmpb 7] + [sx xmp5 0]) / 2}]
m2h $EU3 [sx xmpo_off 1] [sx xmp6 1]
v2 $xo1 $EU3

# summing-stage cascodes
foreach i {0 2} { sd xmp5 $i 10.4 }
m2h 10.4 [sx xmp5 0] [sx xmp5 2]
foreach i {0 2} { sd xmp6 $i 11.0 }
m2h 11.0 [sx xmp6 0] [sx xmp6 2]
sd xmp5 1 11.8
v2 [sx xmp5 1] 11.8

# row D, summing-stage sources: fp1 and fp2 over the diffusion, pb over the gates
set DO1 16.9; set DO2 17.7; set DG 22.0
foreach i {0 2 10 12} { sd xmp34 $i $DO1 }
foreach i {4 6 8} { sd xmp34 $i $DO2 }
m2h $DO1 [sx xmp34 0] [sx xmp34 12]
m2h $DO2 [sx xmn12 5] [sx xmp6 2]
bar xmp34 0 11
rise xmp34 4 $DG $xpb
v2 $xpb $DG
# pb runs on up to the bias strip of row B
m3v $xpb $FE3 37.2
v2 $xpb $FE3

# fp1 and fp2 between the pairs, the sources and the cascodes
set CO1 26.6; set CO2 27.4; set CO3 28.2
v2 [sx xmp5 2] 10.4
m3v [sx xmp5 2] 10.4 $DO1
v2 [sx xmp5 2] $DO1
v2 [sx xmp6 2] 11.0
m3v [sx xmp6 2] 11.0 $DO2
v2 [sx xmp6 2] $DO2
foreach i {1 7} { sd xmn12 $i $CO2 }
foreach i {3 5} { sd xmn12 $i $CO3 }
m2h $CO2 [sx xmn12 1] [sx xmn12 7]
m2h $CO3 [sx xmn12 3] [sx xmn12 5]
v2 [sx xmn12 1] $CO2
m3v [sx xmn12 1] $DO1 $CO2
v2 [sx xmn12 1] $DO1
v2 [sx xmn12 5] $CO3
m3v [sx xmn12 5] $DO2 $CO3
v2 [sx xmn12 5] $DO2

# tn: pair sources to the tail sink
foreach i {0 2 4 6 8} { sd xmn12 $i $CO1 }
sd xmns 3 $CO1
m2h $CO1 [sx xmn12 0] [sx xmns 3]

# sw: steering device to the NMOS tail mirror
diode xmns 1 0
bar xmns 0 3
set xsw 41.3
sd xmns 1 $CO2
m2h $CO2 [sx xmns 1] $xsw
v2 $xsw $CO2

# pair gates in row C
set CG1 33.0; set CG2 33.6
set xinp 25.6; set xout 26.4
bar xmn12 0 1
bar xmn12 2 5
bar xmn12 6 7
rise xmn12 0 $CG1
rise xmn12 7 $CG1
rise xmn12 3 $CG2
m2h $CG1 [gx xmn12 0] $xout
m2h $CG2 [gx xmn12 3] $xinp
v2 $xout $CG1
v2 $xinp $CG2

# row B: output sink, bias diode and feedback mirror
set BO1 35.6; set BO2 36.4; set BO3 37.2; set BO4 38.0; set BG1 40.0; set BG2 40.6
foreach i {0 2 4 6} { sd xmno $i $BO1 }
m2h $BO1 [sx xmno 0] $xout
v2 $xout $BO1
bar xmno 0 9
diode xmno 8 8
sd xmno 8 $BO2
m2h $BO2 [sx xmno 8] $xnb
v2 $xnb $BO2
m3v $xnb $FE6 $BO2
sd xmno 10 $BO3
m2h $BO3 $xpb [sx xmno 10]
v2 $xpb $BO3

# fn1 and fn2 in row B
foreach i {0 4} { sd xmn56 $i $BO1 }
sd xmn7 1 $BO1
sd xmn56 2 $BO2
sd xmn8 0 $BO2
set xfn1 33.8; set xfn2 34.6
m2h $BO1 $xfn1 [sx xmn7 1]
m2h $BO2 $xfn2 [sx xmn8 0]
v2 $xfn1 $BO1
v2 $xfn2 $BO2

# a1: mirror gates, NMOS cascode drain and PMOS cascode drain
bar xmn56 0 3
rise xmn56 3 $BO4
sd xmn7 0 $BO4
set xa1 [sx xmp5 1]
m2h $BO4 [gx xmn56 3] $xa1
v2 $xa1 $BO4
m3v $xa1 11.8 $BO4

# vbn to the NMOS cascode gates
rise xmn7 0 $BG1
rise xmn8 0 $BG1
m2h $BG1 $xvbn [gx xmn8 0]
v2 $xvbn $BG1
m3v $xvbn $EU1 $BG1

# o1: resistor bottom, NMOS cascode drain, PMOS cascode drain, output gate
sd xmn8 1 $BO3
m2h $BO3 [sx xmn8 1] $xo1
v2 $xo1 $BO3
set rbottom [expr {$yres - 8.75}]
m1v $xres $rbottom $BG2
v1 $xres $BG2
m2h $BG2 $xres $xo1
v2 $xo1 $BG2

# row A: PMOS pair and steering device
set AO1 44.2; set AO2 45.0; set AO3 45.8; set AO4 46.6; set AG0 52.4; set AG1 54.4; set AG2 57.7; set AG3 58.3
foreach i {0 2 4 6 8 10 12 14 16} { sd xmp12 $i $AO1 }
foreach i {0 2 4} { sd xmps $i $AO1 }
set xring [expr {$xps + 0.205}]
mcon $xring $AO1
v1 $xring $AO1
m2h $AO1 [sx xmp12 0] [sx xmps 4]
set xtpa 40.5
v2 $xtpa $AO1
m3v $xtpa $EU4 $AO1
v2 $xtpa $EU4
m2h $EU4 [sx xmpb 4] $xtpa

foreach i {1 3 13 15} { sd xmp12 $i $AO2 }
m2h $AO2 [sx xmp12 1] $xfn1
v2 $xfn1 $AO2
m3v $xfn1 $BO1 $AO2
foreach i {5 7 9 11} { sd xmp12 $i $AO3 }
m2h $AO3 [sx xmp12 5] $xfn2
v2 $xfn2 $AO3
m3v $xfn2 $BO2 $AO3

foreach i {1 3 5} { sd xmps $i $AO2 }
m2h $AO2 $xsw [sx xmps 5]
v2 $xsw $AO2
m3v $xsw $CO2 $AO2

# vref to the steering gate
bar xmps 0 4
rise xmps 2 $AG0
m2h $AG0 $xvref [gx xmps 2]
v2 $xvref $AG0
m3v $xvref $FO $AG0

# output device
sd xmpo_0 1 $AO4
sd xmpo_1 0 $AO4
m2h $AO4 $xout [sx xmpo_1 0]
v2 $xout $AO4
rise xmpo_0 0 $AG1
rise xmpo_1 0 $AG1
m2h $AG1 [gx xmpo_0 0] $xo1
v2 $xo1 $AG1
m3v $xo1 $EU3 $AG1

# pair gates in row A
bar xmp12 0 3
bar xmp12 4 11
bar xmp12 12 15
rise xmp12 1 $AG2
rise xmp12 14 $AG2
rise xmp12 7 $AG3
m2h $AG2 [gx xmp12 1] [gx xmp12 14]
m2h $AG3 [gx xmp12 7] $xinp
v2 $xout $AG2
v2 $xinp $AG3
m3v $xout 32.7 $AG2
m3v $xinp $CG2 $AG3

# Miller capacitor: top plate on metal4 to out, bottom plate down to the resistor's top end
rect m4 20.0 [expr {$capy - 0.3}] $xout [expr {$capy + 0.3}]
v3 $xout $capy
set rtop [expr {$yres + 8.75}]
v12 $xres $rtop

# pins on the west edge
set pins {}
set index 1
proc edge_pin {name x1 y1 x2 y2} {
    global pins index
    pin $name m3 $x1 $y1 $x2 $y2 $index
    if {$name in {vdd vss}} {
        port use [expr {$name eq "vdd" ? "power" : "ground"}]
        port class inout
    }
    incr index
}
rect m3 0 [expr {$FO - 0.17}] [expr {[sx xmen 0] + 0.17}] [expr {$FO + 0.17}]
edge_pin ibias 0 [expr {$FO - 0.17}] 1.0 [expr {$FO + 0.17}]
rect m3 0 [expr {$FE2 - 0.17}] [expr {[gx xmen 0] + 0.17}] [expr {$FE2 + 0.17}]
edge_pin en 0 [expr {$FE2 - 0.17}] 1.0 [expr {$FE2 + 0.17}]
rect m3 0 32.53 [expr {$xout + 0.17}] 32.87
edge_pin out 0 32.53 1.0 32.87
rect m3 0 [expr {$CG2 - 0.17}] [expr {$xinp + 0.17}] [expr {$CG2 + 0.17}]
edge_pin inp 0 [expr {$CG2 - 0.17}] 1.0 [expr {$CG2 + 0.17}]
rect m3 0 20.0 [expr {$vdd_x + 0.2}] 22.0
v2 $vdd_x 21.0
edge_pin vdd 0 20.0 1.0 22.0
rect m3 0 12.0 [expr {$vss_x + 0.3}] 14.0
v12 $vss_x 13.0
edge_pin vss 0 12.0 1.0 14.0

# write the cell and its pin table
set fd [open $cell.pins w]
puts $fd [join $pins "\n"]
close $fd
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cmbuf: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
save $cell
gds write $cell.gds
quit -noprompt
