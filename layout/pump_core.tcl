# Pump core layout (cell cp_core)

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
file mkdir build/layout
cd build/layout
file delete -force cp_core.mag cp_core.gds cp_core.pins
load cp_core
drc off

# One-finger MOS with its gate contact on the side that dir points to (+1 up, -1 down). edge
# is the diffusion edge on the gate side. Returns the gate via height.
proc mos {name model w l x edge dir} {
    set offset [expr {[string match p* $model] ? 0.18 : 0.155}]
    set cell [devcell sky130_fd_pr__$model w $w l $l nf 1 guard 0 topc [expr {$dir > 0}] botc [expr {$dir < 0}]]
    place $name $cell $x [expr {$edge - $dir * ($w / 2.0 - $offset)}]
    return [expr {$edge + $dir * ([string match p* $model] ? 0.365 : 0.32)}]
}

# y of the strap or via at the end of a finger away from its gate
proc farend {edge w dir} {
    return [expr {$edge - $dir * ($w - 0.16)}]
}

# met1 strap across source/drain strips or out to a lane, 0.32 um tall
proc strap {y x1 x2} {
    rect m1 [expr {min($x1, $x2) - 0.115}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.115}] [expr {$y + 0.16}]
}

# met1 from a strip end to a tap or rail
proc drop {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# met2 between two via1 centres, vias included
proc wire2 {x y1 y2} {
    stub $x $y1 $y2
    via1 $x $y1
    via1 $x $y2
}

# met3 runs as wide as a via2 pad, so no notch forms at a via
proc m3v {x y1 y2} {
    rect m3 [expr {$x - 0.165}] [expr {min($y1, $y2) - 0.165}] [expr {$x + 0.165}] [expr {max($y1, $y2) + 0.165}]
}
proc m3h {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.165}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.165}]
}

# via1 at x y and via2 at x y+dy, joined on met2
proc stack {x y dy} {
    via1 $x $y
    stub $x $y [expr {$y + $dy}]
    via2 $x [expr {$y + $dy}]
    return [expr {$y + $dy}]
}
proc stackx {x y dx} {
    via1 $x $y
    rect m2 [expr {min($x, $x + $dx) - 0.14}] [expr {$y - 0.16}] [expr {max($x, $x + $dx) + 0.14}] [expr {$y + 0.16}]
    via2 [expr {$x + $dx}] $y
}

# Every device of the slices and drivers is 0.15 um long, so columns share one pitch and a
# met2 lane fits between the strips of neighbouring columns.
set pitch 1.28
set slicew [expr {4 * $pitch}]
set sd 0.22

# Floorplan in x. The slices end beside the east pins, so vctrl, dump and rep stay short, and
# the drivers stand west of the first slice under their pins, which drop over the source rows.
set xsel 16.5
set xjoin $xsel
set xfing 28.0
set nsource 42
set xspinevss [expr {$xfing + 2.04 * $nsource + 1.3}]
set xspinevdd [expr {$xspinevss + 1.5}]
set width [expr {$xspinevdd + 3.0}]
set x0 [expr {$xspinevss - 2.0 - 9 * 4 * $pitch}]
set xrise [expr {$x0 - 0.8 - 0.55 * 7}]
set xdrv [expr {$xrise - 12.8}]
set xsink [expr {$x0 + (9 * 4 * $pitch - 12 * 2.93) / 2}]
set xwvss 0.5
set xwvdd 1.2

# floorplan in y: rails, sinks, the steering section about yc, sources
set yrail 0.9
set ysinkgate {gn2 1.7 gn1 2.16 gn0 2.62 iref 3.08}
set ysink 4.0
set trackbase 15.6
set ntracks 11
set yc [expr {$ysink + 14.8 + 0.6 + 4 * 0.46 + 0.62 + $trackbase + 0.46 * ($ntracks - 1)}]
set ysrcb [expr {$yc + $trackbase + 0.46 * ($ntracks - 1) + 0.62 + 4 * 0.46 + 1.4}]

# ---------------------------------------------------------------- steering slices
# Units of a group stand side by side, base first. The replica's switches follow in a slice
# of their own.
set units {b b 0 0 1a 1 1b 1 2a 2 2b 2 2c 2 2d 2}
set groupsel {b {eb enb} 0 {s0 s0b} 1 {s1 s1b} 2 {s2 s2b}}
set nslices [expr {[llength $units] / 2}]
set xrep [expr {$x0 + $nslices * $slicew}]
set xend [expr {$xrep + $slicew}]

# Per side: the switch model and width, and the final stages' gate nets and widths (P row, N
# row) by column, pa and pb being that side's two pulses (nu, nv or nd, ne). up is the side of
# the PMOS switches. Columns 0..3 of a slice sit at x + (k + 0.5) pitch, lanes at x + m pitch.
set sides {
    up {dir 1 swmodel pfet_01v8 sww 2 gate {s pa sb pb} wp {1 1 1.5 1.5} wn {1 1 0.5 0.5}}
    dn {dir -1 swmodel nfet_01v8 sww 0.6 gate {sb pa s pb} wp {1.5 1.5 1 1} wn {0.5 0.5 1 1}}
}

# u is the distance from yc, so one table serves both sides
proc ypos {side u} {
    global yc sides
    return [expr {$yc + [dict get $sides $side dir] * $u}]
}

set rowu [dict create]
foreach side {up dn} {
    set sww [dict get $sides $side sww]
    set swfar [expr {0.6 + $sww}]
    set ntap [expr {$swfar + 1.0}]
    set ptap [expr {$ntap + 1.2}]
    set farn [expr {$ptap + 1.6}]
    set joga [expr {$farn + 0.9}]
    set jogb [expr {$joga + 0.5}]
    set ntap2 [expr {$jogb + 0.6}]
    set farp [expr {$ntap2 + 2.3}]
    dict set rowu $side [dict create swfar $swfar ntap $ntap ptap $ptap farn $farn joga $joga jogb $jogb ntap2 $ntap2 farp $farp]
}
proc u {side key} {
    global rowu
    return [dict get $rowu $side $key]
}
proc trackpos {side k} {
    global trackbase
    return [ypos $side [expr {$trackbase + 0.46 * $k}]]
}
# Input track of each gate net: the two pulses one track apart, then four selects and their
# complements. The pulses of a side switch in opposite directions, so they are kept apart.
proc trackof {net} {
    set order {pa - pb eb s0 s1 s2 enb s0b s1b s2b}
    return [lsearch -exact $order $net]
}

# sp/sn drops, one per slice, recorded for the landing on the source and sink rows
set drops {}
set last [dict create]

for {set j 0} {$j < $nslices} {incr j} {
    lassign [lrange $units [expr {2 * $j}] [expr {2 * $j + 1}]] unit group
    lassign [dict get $groupsel $group] selnet selbnet
    set x [expr {$x0 + $j * $slicew}]
    set nextsame [expr {$j + 1 < $nslices && [lindex $units [expr {2 * $j + 3}]] eq $group}]
    dict set last $group $j
    for {set m 0} {$m <= 4} {incr m} {
        set lane($m) [expr {$x + $m * $pitch}]
    }
    for {set k 0} {$k < 4} {incr k} {
        set col($k) [expr {$x + ($k + 0.5) * $pitch}]
    }

    foreach side {up dn} {
        set s [dict get $sides $side dir]
        set wp [dict get $sides $side wp]
        set wn [dict get $sides $side wn]
        set farp [ypos $side [u $side farp]]
        set farn [ypos $side [u $side farn]]
        set ntap2 [ypos $side [u $side ntap2]]
        set ptap [ypos $side [u $side ptap]]
        set joga [ypos $side [u $side joga]]
        set jogb [ypos $side [u $side jogb]]

        # final stages: P row outside, N row inside
        for {set k 0} {$k < 4} {incr k} {
            set gp($k) [mos ${side}p${unit}_$k pfet_01v8 [lindex $wp $k] 0.15 $col($k) $farp $s]
            set gn($k) [mos ${side}n${unit}_$k nfet_01v8 [lindex $wn $k] 0.15 $col($k) $farn $s]
            set endp($k) [farend $farp [lindex $wp $k] $s]
            set endn($k) [farend $farn [lindex $wn $k] $s]
        }

        # join each column's P and N gate, and take it out to its input track
        for {set k 0} {$k < 4} {incr k} {
            set y3p [stack $col($k) $gp($k) [expr {0.5 * $s}]]
            set y3n [stack $col($k) $gn($k) [expr {0.5 * $s}]]
            m3v $col($k) $y3p $y3n
            set net [lindex [dict get $sides $side gate] $k]
            if {$net eq "s"} {set net $selnet}
            if {$net eq "sb"} {set net $selbnet}
            wire2 $col($k) $gp($k) [trackpos $side [trackof $net]]
        }

        if {$side eq "up"} {
            # NAND of gu: P pair to lane 1, N series pair to lane 2
            strap $endp(0) [expr {$col(0) + $sd}] [expr {$col(1) - $sd}]
            drop [expr {$col(0) - $sd}] $endp(0) $ntap2
            strap $endp(1) [expr {$col(1) + $sd}] [expr {$col(2) - $sd}]
            drop [expr {$col(1) + $sd}] $endp(1) $ntap2
            drop [expr {$col(2) - $sd}] $endp(2) $ntap2
            strap $endn(0) [expr {$col(0) + $sd}] [expr {$col(1) - $sd}]
            strap $endn(1) [expr {$col(1) + $sd}] $lane(2)
            drop [expr {$col(0) - $sd}] $endn(0) $ptap
            # NOR of gv: P series pair to lane 4, N parallel pair to lane 3
            strap $endp(2) [expr {$col(2) + $sd}] [expr {$col(3) - $sd}]
            strap $endp(3) [expr {$col(3) + $sd}] $lane(4)
            strap $endn(2) [expr {$col(2) + $sd}] [expr {$col(3) - $sd}]
            drop [expr {$col(2) - $sd}] $endn(2) $ptap
            drop [expr {$col(3) + $sd}] $endn(3) $ptap
            set plane {1 4}
            set nlane {2 3}
            set pend [list $endp(0) $endp(3)]
            set nend [list $endn(1) $endn(2)]
        } else {
            # NOR of gd: P series pair to lane 2, N parallel pair to lane 1
            strap $endp(0) [expr {$col(0) + $sd}] [expr {$col(1) - $sd}]
            strap $endp(1) [expr {$col(1) + $sd}] $lane(2)
            drop [expr {$col(0) - $sd}] $endp(0) $ntap2
            strap $endn(0) [expr {$col(0) + $sd}] [expr {$col(1) - $sd}]
            drop [expr {$col(0) - $sd}] $endn(0) $ptap
            drop [expr {$col(1) + $sd}] $endn(1) $ptap
            # NAND of ge: P pair to lane 3, N series pair to lane 4
            strap $endp(2) [expr {$col(2) + $sd}] [expr {$col(3) - $sd}]
            drop [expr {$col(2) - $sd}] $endp(2) $ntap2
            drop [expr {$col(3) + $sd}] $endp(3) $ntap2
            strap $endn(2) [expr {$col(2) + $sd}] [expr {$col(3) - $sd}]
            strap $endn(3) [expr {$col(3) + $sd}] $lane(4)
            drop [expr {$col(2) - $sd}] $endn(2) $ptap
            set plane {2 3}
            set nlane {1 4}
            set pend [list $endp(1) $endp(2)]
            set nend [list $endn(0) $endn(3)]
        }

        # switch pair, a on lane 2 and b on lane 3
        set swmodel [dict get $sides $side swmodel]
        set sww [dict get $sides $side sww]
        set swedge [ypos $side [u $side swfar]]
        set ga [mos ${side}sa$unit $swmodel $sww 0.15 $lane(2) $swedge $s]
        set gb [mos ${side}sb$unit $swmodel $sww 0.15 $lane(3) $swedge $s]

        # switch gate a from its two stage halves, over jog a; gate b over jog b
        if {$side eq "up"} {
            wire2 $lane(1) [lindex $pend 0] $joga
            wire2 $lane(2) $joga $ga
            via1 $lane(2) [lindex $nend 0]
            wire2 $lane(4) [lindex $pend 1] $jogb
            wire2 $lane(3) $jogb $gb
            via1 $lane(3) [lindex $nend 1]
            set jogaspan [list $lane(1) $lane(2)]
            set jogbspan [list $lane(3) $lane(4)]
        } else {
            wire2 $lane(2) [lindex $pend 0] $ga
            via1 $lane(2) $joga
            wire2 $lane(1) $joga [lindex $nend 0]
            wire2 $lane(3) [lindex $pend 1] $gb
            via1 $lane(3) $jogb
            wire2 $lane(4) $jogb [lindex $nend 1]
            set jogaspan [list $lane(1) $lane(2)]
            set jogbspan [list $lane(3) $lane(4)]
        }
        # A group's units share one gate net, so each jog reaches into the next unit of its group.
        if {$nextsame} {
            lset jogaspan 1 [expr {[lindex $jogaspan 0] + $slicew}]
            lset jogbspan 1 [expr {[lindex $jogbspan 0] + $slicew}]
        }
        track $joga {*}$jogaspan
        track $jogb {*}$jogbspan

        # shared drain of the pair, out on met3 towards the sources or sinks
        set mid [expr {$x + 2.5 * $pitch}]
        set yshared [ypos $side 0.76]
        set yjog [ypos $side [u $side ntap]]
        strap $yshared [expr {$lane(2) + $sd}] [expr {$lane(3) - $sd}]
        wire2 $mid $yshared $yshared
        stub $mid $yshared $yjog
        via2 $mid $yjog
        set jogend [expr {$nextsame ? $mid + $slicew : $mid}]
        m3h $yjog $mid $jogend
        lappend drops [list $side $group $j $x $yjog]
    }

    # vctrl on the a switches' outer strips, dump on the b switches' outer strips
    set xa [expr {$lane(2) - $sd}]
    set xb [expr {$lane(3) + $sd}]
    wire2 $xa [ypos up 0.76] [ypos dn 0.76]
    via1 $xa [ypos up 0.25]
    wire2 $xb [ypos up 0.76] [ypos dn 0.76]
    via1 $xb [ypos dn 0.25]
}

# vctrl and dump along the switches, each crossed once a unit by the other's drop
set xvctrl [expr {$xrep + 0.5}]
set xdump [expr {$xrep + 1.3}]
track [ypos up 0.25] [expr {$x0 + 2 * $pitch - $sd}] $xvctrl
track [ypos dn 0.25] [expr {$x0 + 3 * $pitch + $sd}] $xdump

# replica: two switch pairs held on, rep on the outer strips like vctrl and dump
set lane2 [expr {$xrep + 2 * $pitch}]
set lane3 [expr {$xrep + 3 * $pitch}]
set mid [expr {$xrep + 2.5 * $pitch}]
foreach side {up dn} {
    set s [dict get $sides $side dir]
    set swedge [ypos $side [u $side swfar]]
    set model [dict get $sides $side swmodel]
    set sww [dict get $sides $side sww]
    set ga [mos ${side}ra $model $sww 0.15 $lane2 $swedge $s]
    set gb [mos ${side}rb $model $sww 0.15 $lane3 $swedge $s]
    set yshared [ypos $side 0.76]
    set yjog [ypos $side [u $side ntap]]
    strap $yshared [expr {$lane2 + $sd}] [expr {$lane3 - $sd}]
    wire2 $mid $yshared $yshared
    stub $mid $yshared $yjog
    via2 $mid $yjog
    lappend drops [list $side r 8 $xrep $yjog]
    # the PMOS pair's gates go to the vss tap, the NMOS pair's to a vdd run
    if {$side eq "up"} {
        set tie [ypos up [u up ptap]]
    } else {
        set tie [ypos dn [u dn ntap]]
    }
    wire2 $lane2 $ga $tie
    wire2 $lane3 $gb $tie
}
set xa [expr {$lane2 - $sd}]
set xb [expr {$lane3 + $sd}]
wire2 $xa [ypos up 0.76] [ypos dn 0.76]
wire2 $xb [ypos up 0.76] [ypos dn 0.76]
via1 $xa $yc
via1 $xb $yc

# taps and wells of the steering section
set xtap1 [expr {$x0 - 0.2}]
set xtap2 [expr {$xend + 0.2}]
set xstage2 [expr {$xrep + 0.2}]
foreach side {up dn} {
    set ptap [ypos $side [u $side ptap]]
    set ntap2 [ypos $side [u $side ntap2]]
    tapstrip p $xtap1 $xtap2 $ptap
    track $ptap [expr {$xtap2 - 1.0}] $xspinevss
    via1 $xspinevss $ptap
    tapstrip n $xtap1 $xstage2 $ntap2
    track $ntap2 [expr {$xstage2 - 1.0}] $xspinevdd
    via1 $xspinevdd $ntap2
    set a [ypos $side [expr {[u $side ntap2] - 0.4}]]
    set b [ypos $side [expr {[u $side farp] + 0.9}]]
    rect nwell [expr {$x0 - 0.5}] $a [expr {$xrep + 0.5}] $b
}
set ntap [ypos up [u up ntap]]
tapstrip n $xtap1 $xtap2 $ntap
track $ntap [expr {$xtap2 - 1.0}] $xspinevdd
via1 $xspinevdd $ntap
rect nwell [expr {$x0 - 0.5}] [ypos up 0.1] [expr {$xend + 0.5}] [ypos up [expr {[u up ntap] + 0.45}]]
set vddrun [ypos dn [u dn ntap]]
track $vddrun $lane2 $xspinevdd
via1 $xspinevdd $vddrun

# ---------------------------------------------------------------- pulse drivers
# Each driver column holds one P and one N finger on one gate. Gates face a channel of four
# tracks between the rows, outputs leave from the far ends of the fingers on met2 lanes.
proc drvlane {m} {
    global xdrv pitch
    return [expr {$xdrv + $m * $pitch}]
}
proc drvcol {c} {
    global xdrv pitch
    return [expr {$xdrv + ($c + 0.5) * $pitch}]
}
set chan {a 3.8 b 4.3 c 4.8 d 5.3}
set nedge 3.0
set pedge 6.2

# {column gate pwidth nwidth pleft pright nleft nright}
set drivers(up) {
    {1 up 3 1.5 vdd upl vss upl}
    {2 up 1.2 0.75 vdd upd vss upd}
    {3 upd 2 2 vdd nu vss xu}
    {4 upb 2 2 nu vdd xu nu}
    {5 upbd 2 2 vdd nv vss xv}
    {6 up 2 2 nv vdd xv nv}
    {7 upb 1.2 0.75 vdd upbd vss upbd}
    {8 upb 3 1.5 vdd upbl vss upbl}
}
set drivers(dn) {
    {1 dnd 8 1 vdd xd vss nd}
    {2 dn 8 1 xd nd nd vss}
    {3 dnb 3 1.5 vdd dnd vss dnd}
    {4 dn 3 1.5 vdd dnbd vss dnbd}
    {5 dnbd 8 1 vdd xe vss ne}
    {6 dnb 8 1 xe ne ne vss}
}
# channel tracks: {track net from to vias}, x in lanes (integers) or columns (c..)
set channel(up) {
    {a up 1 c6 {c1 c2 c6 1}}
    {b upb -3 c8 {c4 c7 c8 -3}}
    {c upd 3 c3 {3 c3}}
    {c nu 4 5 {4 5}}
    {c nv 6 7 {6 7}}
    {d upbd c5 8 {c5 8}}
}
set channel(dn) {
    {a dn -1 c4 {c2 c4 -1}}
    {b dnb -5 c6 {c3 c6 -5}}
    {c nd 2 3 {2 3}}
    {c dnbd 5 c5 {5 c5}}
    {c ne 6 7 {6 7}}
    {d dnd c1 4 {c1 4}}
}
# lanes: {lane net span}, span pn from the P strap to the N strap, pc from the P strap to
# track c, cn from track c to the N strap
set lanes(up) {
    {2 upl pn} {3 upd pn} {4 nu pc} {5 nu cn} {6 nv pc} {7 nv cn} {8 upbd pn} {9 upbl pn}
}
set lanes(dn) {
    {2 nd cn} {3 nd pc} {4 dnd pn} {5 dnbd pn} {6 ne cn} {7 ne pc}
}
set outs {up {4 pa 6 pb} dn {3 pa 7 pb}}

proc xof {spec} {
    if {[string index $spec 0] eq "c"} {
        return [drvcol [string range $spec 1 end]]
    }
    return [drvlane $spec]
}

foreach side {up dn} {
    set s [dict get $sides $side dir]
    set ntapu [expr {$side eq "up" ? 10.0 : 15.0}]
    set yntap [ypos $side $ntapu]
    set yp [ypos $side $pedge]
    set yn [ypos $side $nedge]
    set pend [dict create]
    set nend [dict create]
    foreach drv $drivers($side) {
        lassign $drv c gate wp wn pl pr nl nr
        set x [drvcol $c]
        set gy_p [mos d${side}p$c pfet_01v8 $wp 0.15 $x $yp [expr {-$s}]]
        set gy_n [mos d${side}n$c nfet_01v8 $wn 0.15 $x $yn $s]
        wire2 $x $gy_p $gy_n
        set ep [farend $yp $wp [expr {-$s}]]
        set en [farend $yn $wn $s]
        dict set pend $c $ep
        dict set nend $c $en
        # supplies to the taps
        if {$pl eq "vdd"} {drop [expr {$x - $sd}] $ep $yntap}
        if {$pr eq "vdd"} {drop [expr {$x + $sd}] $ep $yntap}
        if {$nl eq "vss"} {drop [expr {$x - $sd}] $en $yc}
        if {$nr eq "vss"} {drop [expr {$x + $sd}] $en $yc}
    }

    # straps between neighbouring strips of one net, or out to the lane on the right
    foreach drv $drivers($side) {
        lassign $drv c gate wp wn pl pr nl nr
        set x [drvcol $c]
        set nextp {}
        set nextn {}
        foreach other $drivers($side) {
            if {[lindex $other 0] == $c + 1} {
                set nextp [lindex $other 4]
                set nextn [lindex $other 6]
            }
        }
        foreach {row right next ends} [list p $pr $nextp $pend n $nr $nextn $nend] {
            if {$right in {vdd vss}} continue
            set y [dict get $ends $c]
            if {$right eq $next} {
                strap $y [expr {$x + $sd}] [expr {$x + $pitch - $sd}]
            } else {
                strap $y [expr {$x + $sd}] [drvlane [expr {$c + 1}]]
            }
        }
    }

    # channel tracks and their vias
    foreach entry $channel($side) {
        lassign $entry name net from to vias
        set y [ypos $side [dict get $chan $name]]
        track $y [xof $from] [xof $to]
        foreach v $vias {
            via1 [xof $v] $y
        }
    }

    # output lanes
    set yc_track [ypos $side [dict get $chan c]]
    foreach entry $lanes($side) {
        lassign $entry m net span
        set x [drvlane $m]
        set c [expr {$m - 1}]
        set ptop [dict get $pend $c]
        set nbot [dict get $nend $c]
        switch $span {
            pn { wire2 $x $ptop $nbot }
            pc { wire2 $x $ptop $yc_track }
            cn { wire2 $x $yc_track $nbot }
        }
    }
    foreach {m net} [dict get $outs $side] {
        set x [drvlane $m]
        set c [expr {$m - 1}]
        wire2 $x [dict get $pend $c] [trackpos $side [trackof $net]]
        # pulse run along every slice
        track [trackpos $side [trackof $net]] $x [expr {$x0 + ($nslices - 1) * $slicew + 3.5 * $pitch}]
    }

    # taps: p shared at yc, n beyond the P row
    set xa [expr {$xdrv - 0.3}]
    set xb [drvlane 9]
    tapstrip n $xa $xb $yntap
    track $yntap $xwvdd [expr {$xa + 1.0}]
    via1 $xwvdd $yntap
    set nwa [ypos $side 5.4]
    set nwb [ypos $side [expr {$ntapu + 0.5}]]
    rect nwell [expr {$xdrv - 0.6}] $nwa [expr {$xb + 0.4}] $nwb
}
tapstrip p [expr {$xdrv - 0.3}] [drvlane 9] $yc
track $yc $xwvss [expr {$xdrv + 0.7}]
via1 $xwvss $yc

puts "cp_core: slices and drivers drawn"

# ---------------------------------------------------------------- sources and sinks
# gate and drain nets of each unit letter, d being a dummy
set sources {b {vbp spb} 0 {gp0 sp0} 1 {gp1 sp1} 2 {gp2 sp2} r {vbp rp}}
set sinks {b {iref snb} 0 {gn0 sn0} 1 {gn1 sn1} 2 {gn2 sn2} r {iref rn}}
set srcgates {vbp gp0 gp1 gp2}
set srcdrains {spb sp0 sp1 sp2 rp}
set sinkdrains {snb sn0 sn1 sn2 rn}

# Unit sources, two equal rows. Each row reads the same both ways and holds half of every
# group, so the groups share one centroid in x and in y and a gradient in either direction
# cancels to first order. The dummies give the end units the same neighbours as the inner ones.
set run {2 1 2 r b 2 0 r 2 1}
set mirrored [concat $run [lreverse $run]]
set srcrow [concat d $mirrored $mirrored d]

# Unit sinks, one row, mirror-symmetric about its centre with a dummy at each end, so a linear
# gradient along the row moves every group and the replica alike. The single base and code-0
# units share the two centre places.
set sinkrow {d 2 1 r 2 b 0 2 r 1 2 d}

set srcstubs {}
set near $ysrcb
foreach row {b a} {
    set ntapy [expr {$near - 0.8}]
    set top [expr {$near + 10}]
    for {set i 0} {$i < 5} {incr i} {
        set drain([lindex $srcdrains $i],$row) [expr {$ntapy - 0.6 - 0.46 * $i}]
    }
    for {set i 0} {$i < 4} {incr i} {
        set gatetrack([lindex $srcgates $i],$row) [expr {$top + 0.9 + 0.46 * $i}]
    }
    for {set k 0} {$k < [llength $srcrow]} {incr k} {
        set unit [lindex $srcrow $k]
        set xc [expr {$xfing + 1.02 + 2.04 * $k}]
        set gy [mos src${row}$k pfet_01v8 10 1 $xc $top 1]
        drop [expr {$xc - 0.645}] $near $ntapy
        if {$unit eq "d"} {
            # dummy: gate onto its own source strip, drain to the tap
            rect m1 [expr {$xc - 0.76}] [expr {$top - 0.3}] [expr {$xc - 0.4}] [expr {$top + 0.435}]
            drop [expr {$xc + 0.645}] $near $ntapy
            continue
        }
        lassign [dict get $sources $unit] gnet dnet
        wire2 $xc $gy $gatetrack($gnet,$row)
        wire2 [expr {$xc + 0.645}] [expr {$near + 0.16}] $drain($dnet,$row)
        lappend srcstubs [expr {$xc + 0.645}]
    }
    set xlast [expr {$xfing + 2.04 * [llength $srcrow]}]
    tapstrip n [expr {$xfing + 0.2}] [expr {$xlast - 0.2}] $ntapy
    track $ntapy [expr {$xlast - 1.0}] $xspinevdd
    via1 $xspinevdd $ntapy
    rect nwell [expr {$xfing - 0.2}] [expr {$ntapy - 0.45}] [expr {$xlast + 0.2}] [expr {$top + 0.6}]
    foreach net $srcdrains {
        track $drain($net,$row) $xjoin [expr {$xlast - 1.0}]
    }
    foreach net $srcgates {
        track $gatetrack($net,$row) [expr {$xsel + 0.55 * 8}] [expr {$xlast - 1.0}]
    }
    set near [expr {$gatetrack(gp2,b) + 0.62 + 4 * 0.46 + 0.6 + 0.8}]
}

# join the two rows' drains west of the fingers
for {set i 0} {$i < 5} {incr i} {
    set net [lindex $srcdrains $i]
    wire2 [expr {$xjoin + 0.55 * $i}] $drain($net,b) $drain($net,a)
}

# sinks, gates down
set sinknear [expr {$ysink + 14}]
set sinktap [expr {$sinknear + 0.8}]
for {set i 0} {$i < 5} {incr i} {
    set sdrain([lindex $sinkdrains $i]) [expr {$sinktap + 0.6 + 0.46 * $i}]
}
set sinkstubs {}
for {set k 0} {$k < [llength $sinkrow]} {incr k} {
    set unit [lindex $sinkrow $k]
    set xc [expr {$xsink + 1.465 + 2.93 * $k}]
    set gy [mos sink$k nfet_01v8 14 2 $xc $ysink -1]
    drop [expr {$xc - 1.145}] $sinknear $sinktap
    if {$unit eq "d"} {
        rect m1 [expr {$xc - 1.26}] [expr {$ysink - 0.39}] [expr {$xc - 0.9}] [expr {$ysink + 0.3}]
        drop [expr {$xc + 1.145}] $sinknear $sinktap
        continue
    }
    lassign [dict get $sinks $unit] gnet dnet
    wire2 $xc $gy [dict get $ysinkgate $gnet]
    wire2 [expr {$xc + 1.145}] [expr {$sinknear - 0.16}] $sdrain($dnet)
    lappend sinkstubs [expr {$xc + 1.145}]
}
set xsinkend [expr {$xsink + 2.93 * [llength $sinkrow]}]
tapstrip p [expr {$xsink + 0.2}] [expr {$xsinkend - 0.2}] $sinktap
track $sinktap [expr {$xsinkend - 1.0}] $xspinevss
via1 $xspinevss $sinktap
foreach net $sinkdrains {
    track $sdrain($net) [expr {min($xsink + 0.5, $x0)}] [expr {max($xsinkend - 1.0, $xend - 1.0)}]
}
foreach {net y} $ysinkgate {
    track $y 3.0 [expr {$xsinkend - 1.0}]
}

# drops from the switch pairs onto the source and sink drain tracks, on a lane clear of every
# finger's drain stub
# Each drop climbs to met4 across the final stages and the input channel. On met3 it ran 0.31 um
# from the met3 gate join of the nu (nd) column and coupled 0.65 fF a slice into the unit drain,
# which moved the lock cycle's charge by 1 to 3.5 fC.
foreach drop $drops {
    lassign $drop side group j x yjog
    set net [dict get {b b 0 0 1 1 2 2 r r} $group]
    if {$side eq "up"} {
        set ty $drain([lindex $srcdrains [lsearch {b 0 1 2 r} $net]],b)
        set stubs $srcstubs
    } else {
        set ty $sdrain([lindex $sinkdrains [lsearch {b 0 1 2 r} $net]])
        set stubs $sinkstubs
    }
    set landing {}
    foreach m {2 1 3 0 4} {
        set xl [expr {$x + $m * $pitch}]
        if {$group eq "r" && $m == 2} {
            set xl [expr {$x + 2.5 * $pitch}]
        }
        set clear 1
        foreach xs $stubs {
            if {abs($xs - $xl) < 0.45} {set clear 0}
        }
        if {$clear} {
            set landing $xl
            break
        }
    }
    if {$landing eq ""} {
        error "no landing for the $side drop of slice $j"
    }
    set s [dict get $sides $side dir]
    m3h $yjog [expr {$x + 2.5 * $pitch}] $landing
    set y3 [stack $landing $ty [expr {-0.45 * $s}]]
    set ylow [expr {$yjog + 1.0 * $s}]
    set yhigh [expr {$y3 - 1.0 * $s}]
    m3v $landing $yjog $ylow
    m3v $landing $y3 $yhigh
    # Set each via3 on a 0.4 um met3 pad for its 0.09 um enclosure, 1 um from the via2 pads so
    # that the pads leave no notch in the met3.
    foreach y [list $ylow $yhigh] {
        rect m3 [expr {$landing - 0.2}] [expr {$y - 0.2}] [expr {$landing + 0.2}] [expr {$y + 0.2}]
        via3 $landing $y
    }
    rect m4 [expr {$landing - 0.165}] [expr {min($ylow, $yhigh) - 0.165}] [expr {$landing + 0.165}] [expr {max($ylow, $yhigh) + 0.165}]
}

# ---------------------------------------------------------------- code switches
# The switches of the sink gates stand at the west end of the sink gate runs, those of the
# source gates beside the west end of the source rows. Sources and drains go to the runs below
# or above the row, gates to the code enables.
set epin {e0 9.0 e1 10.2 e2 11.4 e0b 12.6 e1b 13.8 e2b 15.0}
set selpin {eb 16.2 s0 17.4 s1 18.6 s2 19.8 enb 21.0 s0b 22.2 s1b 23.4 s2b 24.6}
set cswires [dict merge $ysinkgate [dict create vss $yrail]]
set cstop 4.7
for {set k 0} {$k < 3} {incr k} {
    set row [list [list xmgn$k e$k iref gn$k] [list xmgo$k e${k}b gn$k vss]]
    for {set i 0} {$i < 2} {incr i} {
        lassign [lindex $row $i] name gate left right
        set x [expr {3.4 + 1.35 * (2 * $k + $i)}]
        set gy [mos $name nfet_01v8 1 0.15 $x $cstop 1]
        wire2 [expr {$x - $sd}] [expr {$cstop - 0.84}] [dict get $cswires $left]
        wire2 [expr {$x + $sd}] [expr {$cstop - 0.84}] [dict get $cswires $right]
        via1 $x $gy
        stub $x $gy [dict get $epin $gate]
        via2 $x [dict get $epin $gate]
    }
}

# source gate switches: NMOS to vbp below, PMOS to vdd above, sharing the gp runs between them
set ptap [expr {$ysrcb - 0.4}]
set elow [list e0 [expr {$ptap + 1.7}] e1 [expr {$ptap + 1.24}] e2 [expr {$ptap + 0.78}]]
set nbottom [expr {$ptap + 2.5}]
set vbpwire [expr {$ptap + 4.1}]
set gpwire [list gp2 [expr {$ptap + 4.8}] gp1 [expr {$ptap + 5.26}] gp0 [expr {$ptap + 5.72}]]
set qtap [expr {$ptap + 6.5}]
set qnear [expr {$ptap + 7.3}]
set ewire [list e0 [expr {$ptap + 9.4}] e1 [expr {$ptap + 9.86}] e2 [expr {$ptap + 10.32}]]
for {set k 0} {$k < 3} {incr k} {
    set x [expr {6.5 + 2.5 * $k}]
    set gy [mos xmgp$k nfet_01v8 1 0.15 $x $nbottom -1]
    wire2 [expr {$x - $sd}] [expr {$nbottom + 0.84}] $vbpwire
    wire2 [expr {$x + $sd}] [expr {$nbottom + 0.84}] [dict get $gpwire gp$k]
    wire2 $x $gy [dict get $elow e$k]
    set gy [mos xmgq$k pfet_01v8 1 0.15 $x [expr {$qnear + 1}] 1]
    drop [expr {$x - $sd}] $qnear $qtap
    wire2 [expr {$x + $sd}] [expr {$qnear + 0.16}] [dict get $gpwire gp$k]
    wire2 $x $gy [dict get $ewire e$k]
}
tapstrip p 5.8 12.4 $ptap
track $ptap $xwvss 6.8
via1 $xwvss $ptap
tapstrip n 5.8 12.4 $qtap
track $qtap $xwvdd 6.8
via1 $xwvdd $qtap
rect nwell 5.3 [expr {$qtap - 0.5}] 13.0 [expr {$qnear + 1.7}]
track $vbpwire 6.0 [expr {$xsel + 0.55 * 8}]
foreach {net y} $gpwire {
    track $y 6.0 [expr {$xsel + 0.55 * (8 + [lsearch {vbp gp0 gp1 gp2} $net])}]
}
foreach wires [list $elow $ewire] {
    foreach {net y} $wires {
        track $y 6.0 [expr {$xsel + 0.55 * (12 + [lsearch {e0 e1 e2} $net])}]
    }
}

# ---------------------------------------------------------------- west column
# select nets rise to both input channels, vbp and gp to the sources, e to the source gate switches
set selnets {eb s0 s1 s2 enb s0b s1b s2b}
for {set i 0} {$i < 8} {incr i} {
    set net [lindex $selnets $i]
    set x [expr {$xrise + 0.55 * $i}]
    set ypin [dict get $selpin $net]
    set yup [trackpos up [trackof $net]]
    set ydn [trackpos dn [trackof $net]]
    stub $x [expr {min($ypin, $ydn)}] $yup
    via2 $x $ypin
    via1 $x $ydn
    via1 $x $yup
    foreach side {up dn} {
        set lastcol [expr {$x0 + ([dict get $last [dict get {eb b s0 0 s1 1 s2 2 enb b s0b 0 s1b 1 s2b 2} $net]] + 1) * $slicew}]
        track [trackpos $side [trackof $net]] $x [expr {$lastcol - 0.5 * $pitch}]
    }
}
foreach net {vbp gp0 gp1 gp2} {
    set x [expr {$xsel + 0.55 * (8 + [lsearch {vbp gp0 gp1 gp2} $net])}]
    set y1 [expr {$net eq "vbp" ? $vbpwire : [dict get $gpwire $net]}]
    stub $x $y1 $gatetrack($net,a)
    via1 $x $y1
    via1 $x $gatetrack($net,b)
    via1 $x $gatetrack($net,a)
}
foreach net {e0 e1 e2} {
    set x [expr {$xsel + 0.55 * (12 + [lsearch {e0 e1 e2} $net])}]
    set y1 [dict get $epin $net]
    stub $x $y1 [dict get $ewire $net]
    via2 $x $y1
    via1 $x [dict get $elow $net]
    via1 $x [dict get $ewire $net]
}

# ---------------------------------------------------------------- rails, spines and pins
set height [expr {$gatetrack(gp2,a) + 2.0}]
set yvdd [expr {$height - 1.1}]
tapstrip p 0.4 [expr {$width - 0.4}] $yrail
rect m1 0.4 [expr {$yvdd - 0.3}] [expr {$width - 0.4}] [expr {$yvdd + 0.3}]
rect m2 [expr {$xwvss - 0.2}] [expr {$yrail - 0.2}] [expr {$xwvss + 0.2}] [expr {$ptap + 0.2}]
via1 $xwvss $yrail
rect m2 [expr {$xwvdd - 0.2}] [ypos dn 15.2] [expr {$xwvdd + 0.2}] [expr {$yvdd + 0.2}]
via1 $xwvdd $yvdd
rect m2 [expr {$xspinevss - 0.3}] 0.2 [expr {$xspinevss + 0.3}] [ypos up [expr {[u up ptap] + 0.3}]]
via1 $xspinevss $yrail
rect m2 [expr {$xspinevdd - 0.3}] [ypos dn [expr {[u dn ntap2] + 0.3}]] [expr {$xspinevdd + 0.3}] [expr {$height - 0.2}]
via1 $xspinevdd $yvdd

set pins {}
set index 0

# supplies: vdd on the north edge, vss on the south edge
rect m2 [expr {$xspinevss - 1.4}] 0.2 [expr {$xspinevss + 1.4}] 1.1
rect m2 [expr {$xspinevdd - 1.4}] [expr {$height - 1.1}] [expr {$xspinevdd + 1.4}] [expr {$height - 0.2}]
foreach dx {-1.0 -0.5 0 0.5 1.0} {
    via2 [expr {$xspinevss + $dx}] 0.55
    via2 [expr {$xspinevdd + $dx}] [expr {$height - 0.55}]
}
pin vdd m3 [expr {$xspinevdd - 1.5}] [expr {$height - 1.0}] [expr {$xspinevdd + 1.5}] $height [incr index]
pin vss m3 [expr {$xspinevss - 1.5}] 0.0 [expr {$xspinevss + 1.5}] 1.0 [incr index]

# Drop the pulse inputs from the north edge straight into their driver channels, 2.56 um
# apart and ordered up, dn, upb, dnb, so that only dn and upb, side by side, switch in
# opposite directions.
foreach {net side m track} {up up 1 a dn dn -1 a upb up -3 b dnb dn -5 b} {
    set x [drvlane $m]
    set y [ypos $side [dict get $chan $track]]
    set y3 [stack $x $y 0.45]
    m3v $x $y3 [expr {$height - 0.4}]
    pin $net m3 [expr {$x - 0.3}] [expr {$height - 0.8}] [expr {$x + 0.3}] $height [incr index]
}

# selects and code enables on the west edge
foreach {net y} [concat $epin $selpin] {
    set xs {}
    if {[dict exists $epin $net]} {
        for {set k 0} {$k < 3} {incr k} {
            foreach {name gate} [list 0 e$k 1 e${k}b 2 e$k] {
                if {$gate eq $net} {lappend xs [expr {3.4 + 1.35 * (3 * $k + $name)}]}
            }
        }
        if {$net in {e0 e1 e2}} {
            lappend xs [expr {$xsel + 0.55 * (12 + [lsearch {e0 e1 e2} $net])}]
        }
    } else {
        lappend xs [expr {$xrise + 0.55 * [lsearch $selnets $net]}]
    }
    m3h $y 0.4 [tcl::mathfunc::max {*}$xs]
    pin $net m3 0.0 [expr {$y - 0.3}] 0.8 [expr {$y + 0.3}] [incr index]
}

# east edge: vctrl, rep and dump side by side, then vbp and iref
set xeast [expr {$width - 1.2}]
set yv [expr {$yc + 1.2}]
set yd [expr {$yc - 1.2}]
m3v $xvctrl [stack $xvctrl [ypos up 0.25] 0.45] $yv
m3h $yv $xvctrl [expr {$xeast - 0.3}]
pin vctrl m3 [expr {$xeast - 0.3}] [expr {$yv - 0.3}] $width [expr {$yv + 0.3}] [incr index]
m3v $xdump [stack $xdump [ypos dn 0.25] -0.45] $yd
m3h $yd $xdump [expr {$xeast - 0.3}]
pin dump m3 [expr {$xeast - 0.3}] [expr {$yd - 0.3}] $width [expr {$yd + 0.3}] [incr index]
track $yc [expr {$xrep + 2 * $pitch - $sd}] [expr {$xeast - 0.6}]
stackx [expr {$xeast - 0.6}] $yc 0.6
pin rep m3 [expr {$xeast - 0.3}] [expr {$yc - 0.3}] $width [expr {$yc + 0.3}] [incr index]
track $gatetrack(vbp,b) [expr {$xfing + 2.04 * $nsource - 1.0}] [expr {$xeast - 0.6}]
stackx [expr {$xeast - 0.6}] $gatetrack(vbp,b) 0.6
pin vbp m3 [expr {$xeast - 0.3}] [expr {$gatetrack(vbp,b) - 0.3}] $width [expr {$gatetrack(vbp,b) + 0.3}] [incr index]
set yiref [dict get $ysinkgate iref]
track $yiref [expr {$xsinkend - 1.0}] [expr {$xeast - 0.6}]
stackx [expr {$xeast - 0.6}] $yiref 0.6
pin iref m3 [expr {$xeast - 0.3}] [expr {$yiref - 0.3}] $width [expr {$yiref + 0.3}] [incr index]

# write the cell, its GDS and the pin table
select top cell
save cp_core.mag
writeall force
gds write cp_core.gds
set file [open cp_core.pins w]
puts $file [join $pins \n]
close $file
puts "cp_core: [format %.2f $width] x [format %.2f $height] um, [llength $pins] pins"
quit -noprompt
