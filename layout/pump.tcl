# Charge pump layout (cell cp)

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
file mkdir build/layout
cd build/layout
file delete -force cp.mag
load cp
drc off

set ports {up upb dn dnb vctrl en i2 i1 i0 iref vdd vss}
set devtype {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt}

# device table
# MOS: {name type w l drain gate source}, every entry one finger. Bodies go to the row's taps,
# except type plg (own well and ring, body = source).
proc fingers {name type w l d g s count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list [list $name $type [expr {$w / double($count)}] $l $d $g $s]
    }
    return $list
}

proc pattern {letters table} {
    set list {}
    foreach letter $letters {
        lappend list [dict get $table $letter]
    }
    return $list
}

# unit sinks, one row
# Mirror-symmetric about the row centre with a dummy at each end, so a linear gradient of
# threshold or oxide along the row moves every code group and the replica alike. The single
# base and code-0 units share the two centre places.
set sinks {
    b {xmdb n 14 2 snb iref vss}
    0 {xmd0 n 14 2 sn0 gn0 vss}
    1 {xmd1 n 14 2 sn1 gn1 vss}
    2 {xmd2 n 14 2 sn2 gn2 vss}
    r {xmrn n 14 2 rn iref vss}
    d {dummy n 14 2 vss vss vss}
}
set row_sink [concat \
    [pattern {d 2 1 r 2 b 0 2 r 1 2 d} $sinks] {{gap 1}} \
    [fingers xmlpn n 28 2 vlowp iref vss 2] \
    {{xmref n 5.75 2 iref iref vss} {xmbn n 2.8 2 pbias iref vss} {xmcn n 2.8 2 pcas iref vss}} \
    {{xmtn n 2.8 2 ota_tn iref vss}}]

# unit sources, two equal rows
# Each row reads the same both ways and holds a quarter of every group, so the groups share one
# centroid in x and in y and a gradient in either direction cancels to first order. The dummies
# give the end units the same neighbours as the inner ones.
set sources {
    b {xmub p 10 1 spb vbp vdd}
    0 {xmu0 p 10 1 sp0 gp0 vdd}
    1 {xmu1 p 10 1 sp1 gp1 vdd}
    2 {xmu2 p 10 1 sp2 gp2 vdd}
    r {xmrp p 10 1 rp vbp vdd}
    d {dummy p 10 1 vdd vdd vdd}
}
set half {2 1 2 r b 2 0 r 2 1}
set quarter [concat $half [lreverse $half]]
set row_source [pattern [concat d $quarter $quarter d] $sources]

# steering switches, pass gates, code switches and drivers
set row_nswitch {{xmsdb n 1 0.15 vctrl gd snb} {xmseb n 1 0.15 dumpn ge snb}}
set row_pswitch {{xmsub p 2.5 0.15 vctrl gu spb} {xmsvb p 2.5 0.15 dumpp gv spb}}
foreach {unit count} {0 1 1 2 2 4} {
    for {set k 0} {$k < $count} {incr k} {
        lappend row_nswitch [list xmsd$unit n 1 0.15 vctrl gd sn$unit] [list xmse$unit n 1 0.15 dumpn ge sn$unit]
        lappend row_pswitch [list xmsu$unit p 2.5 0.15 vctrl gu sp$unit] [list xmsv$unit p 2.5 0.15 dumpp gv sp$unit]
    }
}
lappend row_nswitch {xmrsn n 1 0.15 rep vonn rn} {xmrsn n 1 0.15 rep vonn rn}
lappend row_pswitch {xmrsp p 2.5 0.15 rep vlowp rp} {xmrsp p 2.5 0.15 rep vlowp rp}
lappend row_nswitch \
    {xmtngu n 1 0.15 au eb up} {xmtngv n 1 0.15 av eb upb} \
    {xmtngd n 1 0.15 ad eb dnb} {xmtnge n 1 0.15 ae eb dn} \
    {xmpullgu n 0.42 0.15 au enb vss} {xmpullge n 0.42 0.15 ae enb vss}
lappend row_pswitch \
    {xmtpgu p 2 0.15 au enb up} {xmtpgv p 2 0.15 av enb upb} \
    {xmtpgd p 2 0.15 ad enb dnb} {xmtpge p 2 0.15 ae enb dn} \
    {xmpullgv p 0.42 0.15 av eb vdd} {xmpullgd p 0.42 0.15 ad eb vdd}
foreach k {0 1 2} {
    lappend row_nswitch [list xmgn$k n 1 0.15 gn$k e$k iref] [list xmgo$k n 1 0.15 gn$k e${k}b vss] \
        [list xmgp$k n 1 0.15 gp$k e$k vbp]
    lappend row_pswitch [list xmgq$k p 1 0.15 gp$k e$k vdd]
}
lappend row_nswitch {gap 1} \
    {drvu_xmh nl 4 0.15 vdd vdd hpu} {drvu_xmn nl 6 0.15 gu au vlowp} \
    {drvv_xmh nl 4 0.15 vdd vdd hpv} {drvv_xmn nl 6 0.15 gv av vlowp} \
    {drvd_xmn nl 1 0.15 gd ad lnd} {drve_xmn nl 1 0.15 ge ae lne}
lappend row_pswitch {gap 1} \
    {drvu_xmp pl 4 0.35 gu au hpu} {drvv_xmp pl 4 0.35 gv av hpv} \
    {drvd_xmp pl 4 0.35 gd ad vonn} {drve_xmp pl 4 0.35 ge ae vonn}

# levels, bias and amplifier PMOS
# The amplifier's input pair is interleaved ABBA, so a gradient across the pair gives no offset.
set row_pbias [concat [fingers xmlp p 30 1 vlowp vlowp vdd 3] {{gap 1}} \
    {{xmbp pl 10 1 pbias pbias vdd} {xmcp pl 2 1 pcas pcas vdd} {xmdp pl 10 1 ncas pbias vdd}} \
    [fingers xmlnp pl 100 1 vonn pbias vdd 10] \
    [fingers xmdumpn pl 20 0.5 dumpn dumpn vdd 2] \
    {{xmtp pl 10 1 ota_tp pbias vdd}} \
    [fingers xmta pl 15 1 ota_fa pbias vdd 2] [fingers xmtb pl 15 1 ota_fb pbias vdd 2] \
    {{xmca pl 10 0.5 ota_mid pcas ota_fa} {xmcb pl 10 0.5 vbp pcas ota_fb}} \
    [pattern {a b b a} {a {xmp1 pl 2 0.5 ota_ga rep ota_tp} b {xmp2 pl 2 0.5 ota_gb vslow ota_tp}}]]

# levels and amplifier NMOS, and the drivers' off-level diodes in their own wells
set row_nbias [concat \
    {{xmdn n 1 1 ncas ncas vss} {xmln n 4 3 vonn vonn vss} {xmdumpp n 8 0.5 dumpp dumpp vss}} \
    {{xmna n 4 0.5 ota_mid ncas ota_ga} {xmnb n 4 0.5 vbp ncas ota_gb}} \
    {{xmsa n 5 1 ota_ga ota_mid vss} {xmsb n 5 1 ota_gb ota_mid vss}} {{gap 1}} \
    [pattern {a b b a} {a {xmn1 nl 2 0.5 ota_fa rep ota_tn} b {xmn2 nl 2 0.5 ota_fb vslow ota_tn}}] \
    {{gap 2} {drvd_xml plg 2 0.35 vss vss lnd} {gap 2} {drve_xml plg 2 0.35 vss vss lne}}]

# resistors: {name kind l nx a b}
set row_res {
    {xrslow xhigh 16.65 8 vctrl vslow}
    {dl0_xr high 20.65 8 dl0_inb dl0_slow}
    {dl1_xr high 20.65 8 dl1_inb dl1_slow}
    {dl2_xr high 20.65 8 dl2_inb dl2_slow}
}

# inverters: {name input output}
set row_std {
    tap {xinven en enb} {xinvb enb eb} {xinv0 e0 e0b} tap
    {xinv1 e1 e1b} {xinv2 e2 e2b} {dl0_in i0 dl0_inb} tap
    {dl0_out dl0_slow e0} {dl1_in i1 dl1_inb} {dl1_out dl1_slow e1} tap
    {dl2_in i2 dl2_inb} {dl2_out dl2_slow e2} tap
}

# MIM capacitors, stacked over the rows: {name w l top bottom}
set caps {
    {xclp 31.6 31.6 vlowp vdd} {xcln 31.6 31.6 vonn vss} {xcc 30 30 vbp rep}
    {xcslow 22.4 22.4 vslow vss} {dl0_xc 12.25 12.25 dl0_slow vss}
    {dl1_xc 12.25 12.25 dl1_slow vss} {dl2_xc 12.25 12.25 dl2_slow vss}
}

set rows [list \
    {mos n} $row_sink {mos n} [concat $row_nswitch {{gap 1}} $row_nbias] {mos p} $row_pswitch \
    {mos p} $row_source {mos p} $row_source {mos p} $row_pbias \
    {res n} $row_res {std -} $row_std]

# Row geometry, relative to the row's reference line T: the top of the diffusion for MOS rows.
# A terminal is {net x dy dir}: dir up goes to the channel above, down to the channel below.
proc mos_half {type l} {
    switch $type {
        n - nl { return [expr {$l / 2.0 + 0.415}] }
        p - pl { return [expr {$l / 2.0 + 0.47}] }
        plg { return 1.155 }
    }
}

proc plan_row {kind items} {
    set x 0.0
    set tapend 0.0
    set terms {}
    set top 0.6
    set bottom 0.0
    foreach item $items {
        if {[lindex $item 0] eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        switch $kind {
            mos {
                lassign $item name type w l d g s
                set half [expr {[mos_half $type $l] + 0.05}]
                set xc [expr {$x + $half}]
                set sd [expr {$l / 2.0 + 0.145}]
                set gate [expr {$type in {n nl} ? 0.32 : 0.365}]
                lappend terms [list $g $xc $gate up] [list $s [expr {$xc - $sd}] [expr {0.16 - $w}] down] \
                    [list $d [expr {$xc + $sd}] [expr {0.16 - $w}] down]
                if {$type eq "plg"} {
                    lappend terms [list $s [expr {$xc - 0.89}] [expr {-$w - 0.475}] down]
                    set bottom [expr {min($bottom, -$w - 1.0)}]
                } else {
                    set tapend [expr {$x + 2 * $half}]
                }
                set bottom [expr {min($bottom, -$w)}]
                set x [expr {$x + 2 * $half}]
            }
            res {
                lassign $item name rkind l nx a b
                set xc [expr {$x + 3.6}]
                set dy [expr {$rkind eq "high" ? -20.525 : -19.215}]
                lappend terms [list $a [expr {$xc - 2.905}] $dy down] [list $b [expr {$xc + 2.905}] $dy down]
                set bottom [expr {min($bottom, $rkind eq "high" ? -21.31 : -19.73)}]
                set x [expr {$x + 8.2}]
            }
            std {
                if {$item eq "tap"} {
                    set x [expr {$x + 0.46}]
                    continue
                }
                lassign $item name in out
                lappend terms [list $in [expr {$x + 0.445}] -1.53 down] [list $out [expr {$x + 0.905}] -1.53 down]
                set top 0.3
                set bottom -3.02
                set x [expr {$x + 1.38}]
            }
        }
    }
    # room for the tap strip under MOS and resistor rows
    if {$kind in {mos res}} {
        set bottom [expr {$bottom - 1.6}]
    }
    if {$kind ne "mos"} {
        set tapend $x
    }
    return [list $terms $top $bottom $x $tapend]
}

# Draw one row with its reference line at T.
proc draw_row {kind well items T} {
    global devtype
    set x 0.0
    foreach item $items {
        if {[lindex $item 0] eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        switch $kind {
            mos {
                lassign $item name type w l d g s
                set half [expr {[mos_half $type $l] + 0.05}]
                set xc [expr {$x + $half}]
                set sd [expr {$l / 2.0 + 0.145}]
                set gate [expr {$type in {n nl} ? 0.32 : 0.365}]
                if {$type eq "plg"} {
                    set cell [devcell sky130_fd_pr__pfet_01v8_lvt w $w l $l nf 1 guard 1 topc 1 botc 0]
                    set ring [expr {$T - $w - 0.475}]
                    mcon [expr {$xc - 0.89}] $ring
                    via1 [expr {$xc - 0.89}] $ring
                } else {
                    set cell [devcell sky130_fd_pr__[dict get $devtype $type] w $w l $l nf 1 guard 0 topc 1 botc 0]
                }
                set offset [expr {$type in {n nl} ? 0.155 : 0.18}]
                place ${name}_[incr ::count] $cell $xc [expr {$T - $w / 2.0 + $offset}]
                via1 $xc [expr {$T + $gate}]
                via1 [expr {$xc - $sd}] [expr {$T - $w + 0.16}]
                via1 [expr {$xc + $sd}] [expr {$T - $w + 0.16}]
                set x [expr {$x + 2 * $half}]
            }
            res {
                lassign $item name rkind l nx a b
                set cell [devcell sky130_fd_pr__res_${rkind}_po_0p35 l $l nx $nx snake 1 guard 0]
                set xc [expr {$x + 3.6}]
                set top [expr {$rkind eq "high" ? 10.525 : 9.865}]
                place $name $cell $xc [expr {$T - $top}]
                set dy [expr {$rkind eq "high" ? -20.525 : -19.215}]
                foreach end {-2.905 2.905} {
                    mcon [expr {$xc + $end}] [expr {$T + $dy}]
                    via1 [expr {$xc + $end}] [expr {$T + $dy}]
                }
                set x [expr {$x + 8.2}]
            }
            std {
                set base [expr {$T - 2.72}]
                if {$item eq "tap"} {
                    place tap[incr ::count] sky130_fd_sc_hd__tapvpwrvgnd_1 $x $base
                    set x [expr {$x + 0.46}]
                    continue
                }
                place [lindex $item 0] sky130_fd_sc_hd__inv_1 $x $base
                foreach dx {0.445 0.905} {
                    mcon [expr {$x + $dx}] [expr {$base + 1.19}]
                    via1 [expr {$x + $dx}] [expr {$base + 1.19}]
                }
                set x [expr {$x + 1.38}]
            }
        }
    }
    return $x
}

# plan every row and count the nets of each channel band
set count 0
set plans {}
foreach {kind items} $rows {
    lappend plans [plan_row [lindex $kind 0] $items]
}
set nrows [llength $plans]
set bands [dict create]
set uses [dict create]
for {set i 0} {$i < $nrows} {incr i} {
    foreach term [lindex $plans $i 0] {
        lassign $term net x dy dir
        set band [expr {$dir eq "down" ? "$i.hi" : "[expr {$i + 1}].lo"}]
        dict lappend bands $band $net
    }
}
foreach band [dict keys $bands] {
    dict set bands $band [lsort -unique [dict get $bands $band]]
    foreach net [dict get $bands $band] {
        dict incr uses $net
    }
}

# a net is global when it leaves its band, and then has a trunk in the spine
set global {}
foreach cap $caps {
    dict incr uses [lindex $cap 3] 2
    dict incr uses [lindex $cap 4] 2
}
dict for {net n} $uses {
    if {$n > 1 || $net in $ports} {
        lappend global $net
    }
}

# stack channels and rows from the bottom
set pitch 0.46
set y 0.0
set tracky [dict create]
set rowT {}
for {set i 0} {$i <= $nrows} {incr i} {
    set y [expr {$y + 0.6}]
    foreach part {lo hi} {
        if {[dict exists $bands $i.$part]} {
            foreach net [dict get $bands $i.$part] {
                dict set tracky $i.$part.$net $y
                set y [expr {$y + $pitch}]
            }
            set y [expr {$y + $pitch}]
        }
    }
    if {$i == $nrows} break
    lassign [lindex $plans $i] terms top bottom width
    set T [expr {$y + 0.4 - $bottom}]
    lappend rowT $T
    set y [expr {$T + $top}]
}
set ytop [expr {$y + 1.0}]

# draw the rows, their taps and well, and the stubs down or up to the tracks
set xmax 0.0
set trackx [dict create]
for {set i 0} {$i < $nrows} {incr i} {
    lassign [lindex $rows [expr {2 * $i}]] kind well
    set items [lindex $rows [expr {2 * $i + 1}]]
    set T [lindex $rowT $i]
    lassign [lindex $plans $i] terms top bottom width
    draw_row $kind $well $items $T
    set xmax [expr {max($xmax, $width)}]
    foreach term $terms {
        lassign $term net x dy dir
        set band [expr {$dir eq "down" ? "$i.hi" : "[expr {$i + 1}].lo"}]
        set ty [dict get $tracky $band.$net]
        stub $x [expr {$T + $dy}] $ty
        via1 $x $ty
        dict lappend trackx $band.$net $x
    }
}

# MIM capacitors over the west end of the rows, one above the other so that each plate's wire
# runs east to the spine without crossing another capacitor: {name w l top bottom x y top_wire_y}
set span [dict create]
set capplan {}
set y 1.0
foreach cap $caps {
    lassign $cap name w l ctop cbottom
    set cx [expr {$w / 2.0 + 0.95}]
    set cy [expr {$y + $l / 2.0 + 0.2}]
    set ys [expr {$cy + $l / 2.0 + 1.4}]
    lappend capplan [list $name $w $l $ctop $cbottom $cx $cy $ys]
    dict lappend span $cbottom $cy
    dict lappend span $ctop $ys
    set y [expr {$ys + 2.2}]
}
set ytop [expr {max($ytop, $y + 1.0)}]
dict for {key xs} $trackx {
    regexp {^(\d+)\.(lo|hi)\.(.+)$} $key -> channel part net
    if {$net in $global} {
        dict lappend span $net [dict get $tracky $key]
    }
}

# Spine: one met2 trunk per global net. Trunks whose spans miss each other share a column,
# filled from the west. The ports follow, each in its own column up to its pin at the top,
# then the supplies, widest and outermost.
set x0 [expr {$xmax + 1.5}]
set trunkx [dict create]
set columns {}
set order {}
foreach net $global {
    if {$net ni $ports} {
        lappend order [list $net [tcl::mathfunc::min {*}[dict get $span $net]] [tcl::mathfunc::max {*}[dict get $span $net]]]
    }
}
foreach entry [lsort -real -index 1 $order] {
    lassign $entry net low high
    set column 0
    while {$column < [llength $columns] && [lindex $columns $column] > $low - 0.8} {
        incr column
    }
    if {$column == [llength $columns]} {
        lappend columns $high
    } else {
        lset columns $column $high
    }
    dict set trunkx $net [expr {$x0 + 0.6 * $column}]
}
set x [expr {$x0 + 0.6 * [llength $columns]}]
foreach net $ports {
    if {$net ni {vdd vss}} {
        set x [expr {$x + 0.2}]
        dict set trunkx $net $x
        set x [expr {$x + 0.6}]
    }
}
set vssx [expr {$x + 1.5}]
set vddx [expr {$vssx + 4.0}]
dict set trunkx vss $vssx
dict set trunkx vdd $vddx
set east [expr {$vddx + 1.5}]

# capacitor wires
foreach cap $capplan {
    lassign $cap name w l ctop cbottom cx cy ys
    place $name [devcell sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax 32 lmax 32] $cx $cy

    # bottom plate: met3 east to its trunk
    set trunk [dict get $trunkx $cbottom]
    rect m3 [expr {$cx + $w / 2.0}] [expr {$cy - 0.5}] [expr {$trunk + 0.3}] [expr {$cy + 0.5}]
    via2 $trunk $cy

    # top plate: met4 north out of the plate, then east, down to its trunk
    set trunk [dict get $trunkx $ctop]
    rect m4 [expr {$cx - 0.5}] [expr {$cy + $l / 2.0 - 1.0}] [expr {$cx + 0.5}] [expr {$ys + 0.5}]
    rect m4 [expr {$cx - 0.5}] [expr {$ys - 0.5}] [expr {$trunk + 0.3}] [expr {$ys + 0.5}]
    rect m3 [expr {$trunk - 0.25}] [expr {$ys - 0.25}] [expr {$trunk + 0.25}] [expr {$ys + 0.25}]
    via3 $trunk $ys
    via2 $trunk $ys
}

# tracks, the global ones run east to their trunk
dict for {key xs} $trackx {
    regexp {^(\d+)\.(lo|hi)\.(.+)$} $key -> channel part net
    set ty [dict get $tracky $key]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net in $global} {
        set x2 [dict get $trunkx $net]
        via1 $x2 $ty
    }
    track $ty $x1 $x2
}

# taps, rails and wells of each row
for {set i 0} {$i < $nrows} {incr i} {
    lassign [lindex $rows [expr {2 * $i}]] kind well
    set T [lindex $rowT $i]
    lassign [lindex $plans $i] terms top bottom width tapend
    set rail [expr {$well eq "p" ? $vddx : $vssx}]
    if {$kind in {mos res}} {
        set ty [expr {$T + $bottom + 0.8}]
        tapstrip [expr {$well eq "p" ? "n" : "p"}] 0.2 $tapend $ty
        rect m1 [expr {$tapend - 1.0}] [expr {$ty - 0.145}] [expr {$rail + 0.2}] [expr {$ty + 0.145}]
        via1 $rail $ty
        if {$well eq "p"} {
            rect nwell -0.3 [expr {$ty - 0.5}] [expr {$width + 0.3}] [expr {$T + 0.8}]
        }
    }
    if {$kind eq "std"} {
        foreach {rail ry} [list $vssx [expr {$T - 2.72}] $vddx $T] {
            rect m1 $width [expr {$ry - 0.24}] [expr {$rail + 0.2}] [expr {$ry + 0.24}]
            via1 $rail $ry
        }
    }
}

# trunks and pins
set index 0
foreach net $global {
    set x [dict get $trunkx $net]
    set ys [dict get $span $net]
    if {$net in {vdd vss}} {
        pin $net m2 [expr {$x - 1.5}] 0.0 [expr {$x + 1.5}] $ytop [incr index]
    } elseif {$net in $ports} {
        rect m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.15}] $ytop
        pin $net m2 [expr {$x - 0.25}] [expr {$ytop - 0.8}] [expr {$x + 0.25}] $ytop [incr index]
    } else {
        rect m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# write the cell, its GDS and the pin table
select top cell
save cp.mag
writeall force
gds write cp.gds
set file [open cp.pins w]
puts $file [join $pins \n]
close $file
puts "cp: [format %.2f $east] x [format %.2f $ytop] um, [llength $global] trunks in [llength $columns] shared columns"
quit -noprompt
