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
    {{xmref n 5.75 2 iref iref vss} {xmbn n 2.8 2 pbias iref vss} {xmcn n 2.8 2 pcas iref vss}} \
    {{xmfn n 2.8 2 pfol iref vss} {xmtn n 2.8 2 ota_tn iref vss}} \
    {{fol_xmtn n 2.8 2 fol_tn iref vss} {fol_xmbpi n 2.8 2 fol_abp iref vss}}]

# unit sources, two equal rows
# Each row reads the same both ways and holds half of every group, so the groups share one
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
set run {2 1 2 r b 2 0 r 2 1}
set mirrored [concat $run [lreverse $run]]
set row_source [pattern [concat d $mirrored $mirrored d] $sources]

# steering switches, each unit's pair side by side, and the replica's
set row_nsteer {{xmsdb n 0.6 0.15 vctrl gdb snb} {xmseb n 0.6 0.15 dump geb snb}}
set row_psteer {{xmsub p 2 0.15 vctrl gub spb} {xmsvb p 2 0.15 dump gvb spb}}
foreach {unit count} {0 1 1 2 2 4} {
    for {set k 0} {$k < $count} {incr k} {
        lappend row_nsteer [list xmsd$unit n 0.6 0.15 vctrl gd$unit sn$unit] [list xmse$unit n 0.6 0.15 dump ge$unit sn$unit]
        lappend row_psteer [list xmsu$unit p 2 0.15 vctrl gu$unit sp$unit] [list xmsv$unit p 2 0.15 dump gv$unit sp$unit]
    }
}
lappend row_nsteer {xmrsn n 0.6 0.15 rep vdd rn} {xmrsn n 0.6 0.15 rep vdd rn}
lappend row_psteer {xmrsp p 2 0.15 rep vss rp} {xmrsp p 2 0.15 rep vss rp}

# code switches
set row_nswitch {}
set row_pswitch {}
foreach k {0 1 2} {
    lappend row_nswitch [list xmgn$k n 1 0.15 gn$k e$k iref] [list xmgo$k n 1 0.15 gn$k e${k}b vss] \
        [list xmgp$k n 1 0.15 gp$k e$k vbp]
    lappend row_pswitch [list xmgq$k p 1 0.15 gp$k e$k vdd]
}

# switch gate stages
# Make-before-break delays, the dummy loads on up and upb, the four first stages, then one final stage for each unit and
# switch, in the order of the steering row above. A final stage is a NAND (UP switch on the
# dump and DN switch on P: select s, pulse p) or a NOR (UP switch on P and DN switch on the
# dump), each with its series pair's inner node x.
proc gate_inverter {name a y wp wn} {
    return [list [list [list ${name}_xmn n $wn 0.15 $y $a vss]] [list [list ${name}_xmp p $wp 0.15 $y $a vdd]]]
}
proc gate_nand {name a b y wp wn} {
    set x ${name}_x
    return [list [list [list ${name}_xmna n $wn 0.15 $y $a $x] [list ${name}_xmnb n $wn 0.15 $x $b vss]] \
        [list [list ${name}_xmpa p $wp 0.15 $y $a vdd] [list ${name}_xmpb p $wp 0.15 $y $b vdd]]]
}
proc gate_nor {name a b y wp wn fingers} {
    set x ${name}_x
    set p {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend p [list ${name}_xmpa p [expr {$wp / double($fingers)}] 0.15 $y $a $x]
    }
    for {set k 0} {$k < $fingers} {incr k} {
        lappend p [list ${name}_xmpb p [expr {$wp / double($fingers)}] 0.15 $x $b vdd]
    }
    return [list [list [list ${name}_xmna n $wn 0.15 $y $a vss] [list ${name}_xmnb n $wn 0.15 $y $b vss]] $p]
}
set stages [list \
    [gate_inverter dlu up upd 1.2 0.75] [gate_inverter dlv upb upbd 1.2 0.75] \
    [gate_inverter dld dnb dnd 3 1.5] [gate_inverter dle dn dnbd 3 1.5] \
    [gate_inverter ldu up upl 3 1.5] [gate_inverter ldv upb upbl 3 1.5] \
    [gate_nand gu upb upd nu 2 2] [gate_nand gv up upbd nv 2 2] \
    [gate_nor gd dn dnd nd 8 1 2] [gate_nor ge dnb dnbd ne 8 1 2]]
set finals {fub {eb nu gub} fvb {enb nv gvb} fdb {enb nd gdb} feb {eb ne geb}}
foreach {unit copies} {0 {0} 1 {1a 1b} 2 {2a 2b 2c 2d}} {
    foreach copy $copies {
        lappend finals fu$copy [list s$unit nu gu$unit] fv$copy [list s${unit}b nv gv$unit] \
            fd$copy [list s${unit}b nd gd$unit] fe$copy [list s$unit ne ge$unit]
    }
}
foreach {name stage_nets} $finals {
    lassign $stage_nets sel pulse y
    if {[string index $name 1] in {u e}} {
        set x ${name}_x
        lappend stages [list [list [list ${name}_xmnp n 1 0.15 $y $pulse $x] [list ${name}_xmns n 1 0.15 $x $sel vss]] \
            [list [list ${name}_xmps p 1 0.15 $y $sel vdd] [list ${name}_xmpp p 1 0.15 $y $pulse vdd]]]
    } else {
        set x ${name}_x
        lappend stages [list [list [list ${name}_xmnp n 0.5 0.15 $y $pulse vss] [list ${name}_xmns n 0.5 0.15 $y $sel vss]] \
            [list [list ${name}_xmpp p 1.5 0.15 $y $pulse $x] [list ${name}_xmps p 1.5 0.15 $x $sel vdd]]]
    }
}
set row_ngate {}
set row_pgate {}
foreach stage $stages {
    lassign $stage n p
    lappend row_ngate {*}$n
    lappend row_pgate {*}$p
}

# bias, amplifier and follower PMOS
# The input pairs are interleaved ABBA, so a gradient across a pair gives no offset.
set row_pbias [concat \
    {{xmbp pl 10 1 pbias pbias vdd} {xmcp pl 1 1 pcas pcas vdd} {xmdp pl 10 1 ncas pbias vdd}} \
    [fingers xmfp pl 32 8 pfol pfol vdd 4] {{gap 1}} \
    {{xmtp pl 10 1 ota_tp pbias vdd}} \
    [fingers xmta pl 15 1 ota_fa pbias vdd 2] [fingers xmtb pl 15 1 ota_fb pbias vdd 2] \
    {{xmca pl 10 0.5 ota_mid pcas ota_fa} {xmcb pl 10 0.5 vbp pcas ota_fb}} \
    [pattern {a b b a} {a {xmp1 pl 2 0.5 ota_ga rep ota_tp} b {xmp2 pl 2 0.5 ota_gb vslow ota_tp}}]]
set row_pfol [concat \
    [fingers fol_xmtp pl 20 1 fol_tp pbias vdd 4] \
    [pattern {a b b a} {a {fol_xmp1 pl 4 1 fol_ga dump fol_tp} b {fol_xmp2 pl 4 1 fol_gb vctrl fol_tp}}] {{gap 1}} \
    [fingers fol_xmta pl 48 8 fol_fa pfol vdd 8] [fingers fol_xmtb pl 48 8 fol_fb pfol vdd 8] {{gap 1}} \
    [fingers fol_xmca pl 10 0.5 fol_mp pcas fol_fa 2] [fingers fol_xmcb pl 10 0.5 fol_hp pcas fol_fb 2] \
    {{fol_xmap pl 4 0.5 fol_hp fol_abp fol_hn} {fol_xmapm pl 4 0.5 fol_mp fol_abp fol_mn}} \
    {{fol_xmbp1 pl 1.67 0.35 fol_bp1 fol_bp1 vdd} {fol_xmbp2 pl 4 0.5 fol_abp fol_abp fol_bp1}} \
    [fingers fol_xmbni pl 10 1 fol_abn pbias vdd 2] \
    [fingers fol_xmop pl 12 0.35 dump fol_hp vdd 3]]

# bias, amplifier and follower NMOS
set row_nbias [concat \
    {{xmdn n 0.42 2 ncas ncas vss}} \
    {{xmna n 4 0.5 ota_mid ncas ota_ga} {xmnb n 4 0.5 vbp ncas ota_gb}} \
    {{xmsa n 5 1 ota_ga ota_mid vss} {xmsb n 5 1 ota_gb ota_mid vss}} {{gap 1}} \
    [pattern {a b b a} {a {xmn1 nl 2 0.5 ota_fa rep ota_tn} b {xmn2 nl 2 0.5 ota_fb vslow ota_tn}}]]
set row_nfol [concat \
    [pattern {a b b a} {a {fol_xmn1 nl 4 1 fol_fa dump fol_tn} b {fol_xmn2 nl 4 1 fol_fb vctrl fol_tn}}] {{gap 1}} \
    {{fol_xmna n 4 0.5 fol_mn ncas fol_ga} {fol_xmnb n 4 0.5 fol_hn ncas fol_gb}} \
    {{fol_xmsa n 4 4 fol_ga fol_mn vss} {fol_xmsb n 4 4 fol_gb fol_mn vss}} \
    {{fol_xman nl 2 0.5 fol_hp fol_abn fol_hn} {fol_xmanm nl 2 0.5 fol_mp fol_abn fol_mn}} \
    {{fol_xmbn1 nl 2.67 0.35 fol_bn1 fol_bn1 vss} {fol_xmbn2 nl 2 0.5 fol_abn fol_abn fol_bn1}} \
    [fingers fol_xmon nl 18 0.35 dump fol_hn vss 4]]

# resistors: {name kind l nx a b}
# A one-leg resistor stands upright, with end a going up and end b down.
set row_res {
    {xrslow xhigh 16.695 8 vctrl vslow}
    {dl0_xr high 20.65 8 dl0_inb dl0_slow}
    {dl1_xr high 20.65 8 dl1_inb dl1_slow}
    {dl2_xr high 20.65 8 dl2_inb dl2_slow}
    {fol_xrzp high 2 1 fol_zp fol_hp}
    {fol_xrzn high 2 1 fol_zn fol_hn}
}

# standard cells: {name cell pins}, the pins in the cell's port order
set row_std {
    tap {xinven inv_1 en enb} {xinvb inv_1 enb eb} {xinv0 inv_1 e0 e0b} tap
    {xinv1 inv_1 e1 e1b} {xinv2 inv_1 e2 e2b} {dl0_in inv_1 i0 dl0_inb} tap
    {dl0_out inv_1 dl0_slow e0} {dl1_in inv_1 i1 dl1_inb} {dl1_out inv_1 dl1_slow e1} tap
    {dl2_in inv_1 i2 dl2_inb} {dl2_out inv_1 dl2_slow e2} tap
    {xnsel0 nand2_1 eb e0 s0b} {xisel0 inv_1 s0b s0} {xnsel1 nand2_1 eb e1 s1b} tap
    {xisel1 inv_1 s1b s1} {xnsel2 nand2_1 eb e2 s2b} {xisel2 inv_1 s2b s2} tap
}

# MIM capacitors, stacked over the rows: {name w l top bottom}
set caps {
    {xcdumpa 27.4 27.4 dump vss} {xcdumpb 27.4 27.4 dump vss}
    {fol_xccp 14 14 dump fol_zp} {fol_xccn 14 14 dump fol_zn} {xcc 30 30 vbp rep}
    {xcslow 22.4 22.4 vslow vss} {dl0_xc 12.25 12.25 dl0_slow vss}
    {dl1_xc 12.25 12.25 dl1_slow vss} {dl2_xc 12.25 12.25 dl2_slow vss}
}

# Rows from the bottom, each flush with the spine at the east. The steering switches sit at the
# east end of their rows with their gate stages between them, and the replica's low-pass
# resistor just above, which keeps the wiring of node P short.
set rows [list \
    {mos n} $row_sink {mos n} $row_nfol \
    {mos n} [concat $row_nbias {{gap 1}} $row_nswitch {{gap 1}} $row_nsteer] \
    {mos n} $row_ngate {mos p} $row_pgate \
    {mos p} [concat $row_pswitch {{gap 1}} $row_psteer] {res n} $row_res \
    {mos p} $row_source {mos p} $row_source {mos p} $row_pbias {mos p} $row_pfol {std -} $row_std]

# Row geometry, relative to the row's reference line T: the top of the diffusion for MOS rows.
# A terminal is {net x dy dir}: dir up goes to the channel above, down to the channel below.
proc mos_half {type l} {
    switch $type {
        n - nl { return [expr {$l / 2.0 + 0.415}] }
        p - pl { return [expr {$l / 2.0 + 0.47}] }
        plg { return 1.155 }
    }
}

# contact points of the kit cells' pins, in port order: {dx dy} from the cell origin
# Each pin has its own column, at least 0.42 um from the next, so the stubs down to the channel
# never touch. The NAND's output is taken on its lower arm, away from its inputs.
set stdpins {
    inv_1 {0.445 1.19 0.905 1.19}
    nand2_1 {1.105 1.2 0.26 1.19 0.685 0.57}
}

# ends of an upright one-leg resistor below T
# The contacts are 2.16 um long, centred l/2 + 1 um from the body's centre, and the top one's
# upper edge sits 0.2 um below T.
proc upright_ends {l} {
    set half [expr {$l / 2.0 + 1.0}]
    set centre [expr {-0.2 - 1.08 - $half}]
    return [list [expr {$centre + $half}] [expr {$centre - $half}]]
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
                if {$nx == 1} {
                    set xc [expr {$x + 1.0}]
                    lassign [upright_ends $l] dya dyb
                    lappend terms [list $a $xc $dya up] [list $b $xc $dyb down]
                    set bottom [expr {min($bottom, $dyb - 1.5)}]
                    set x [expr {$x + 2.0}]
                    continue
                }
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
                set nets [lassign $item name cell]
                foreach net $nets {dx dy} [dict get $::stdpins $cell] {
                    lappend terms [list $net [expr {$x + $dx}] [expr {$dy - 2.72}] down]
                }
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
proc draw_row {kind items x T} {
    global devtype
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
                if {$nx == 1} {
                    set cell [devcell sky130_fd_pr__res_${rkind}_po_0p35 l $l nx 1 snake 1 guard 0]
                    set xc [expr {$x + 1.0}]
                    lassign [upright_ends $l] dya dyb
                    place $name $cell $xc [expr {$T + ($dya + $dyb) / 2.0}]
                    # The generator puts its own li1 contacts and metal1 on each end, so only a
                    # wider metal1 pad goes under the via.
                    foreach dy [list $dya $dyb] {
                        rect m1 [expr {$xc - 0.2}] [expr {$T + $dy - 0.25}] [expr {$xc + 0.2}] [expr {$T + $dy + 0.25}]
                        via1 $xc [expr {$T + $dy}]
                    }
                    set x [expr {$x + 2.0}]
                    continue
                }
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
                lassign $item name cell
                place $name sky130_fd_sc_hd__$cell $x $base
                foreach {dx dy} [dict get $::stdpins $cell] {
                    mcon [expr {$x + $dx}] [expr {$base + $dy}]
                    via1 [expr {$x + $dx}] [expr {$base + $dy}]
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

# Order each band so that the complementary nets, which sort next to each other (au av, gu gv,
# up upb), lie two tracks apart with an unrelated net between. In every band vctrl has an empty
# track on each side (net -), which keeps the pulses off node P without the capacitance of
# shield tracks.
foreach band [dict keys $bands] {
    set sorted [lsort -unique [dict get $bands $band]]
    set half [expr {([llength $sorted] + 1) / 2}]
    set nets {}
    for {set k 0} {$k < $half} {incr k} {
        lappend nets {*}[lrange $sorted $k $k] {*}[lrange $sorted [expr {$k + $half}] [expr {$k + $half}]]
    }
    foreach net $nets {
        dict incr uses $net
    }
    if {"vctrl" in $nets} {
        set nets [concat {- vctrl -} [lsearch -all -inline -not -exact $nets vctrl]]
    }
    dict set bands $band $nets
}

# A net is global when it leaves its band or reaches a capacitor, and then has a trunk in the spine.
set global {}
dict for {net n} $uses {
    if {$n > 1 || $net in $ports} {
        lappend global $net
    }
}
foreach cap $caps {
    foreach net [lrange $cap 3 4] {
        if {$net ni $global} {
            lappend global $net
        }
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

# draw the rows and the stubs down or up to the tracks
set xmax [tcl::mathfunc::max {*}[lmap plan $plans {lindex $plan 3}]]
set trackx [dict create]
for {set i 0} {$i < $nrows} {incr i} {
    lassign [lindex $rows [expr {2 * $i}]] kind well
    set items [lindex $rows [expr {2 * $i + 1}]]
    set T [lindex $rowT $i]
    lassign [lindex $plans $i] terms top bottom width
    set shift [expr {$xmax - $width}]
    draw_row $kind $items $shift $T
    foreach term $terms {
        lassign $term net x dy dir
        set x [expr {$x + $shift}]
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
# filled from the west. The ports follow, each in its own column down to its pin at the bottom,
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
# vctrl goes last, beside the quiet iref and the vss trunk, away from the pulse inputs
foreach net {up upb dn dnb en i2 i1 i0 iref vctrl} {
    set x [expr {$x + 0.2}]
    dict set trunkx $net $x
    set x [expr {$x + 0.6}]
}
set vssx [expr {$x + 2.5}]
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
    set shift [expr {$xmax - $width}]
    set rail [expr {$well eq "p" ? $vddx : $vssx}]
    if {$kind in {mos res}} {
        set ty [expr {$T + $bottom + 0.8}]
        tapstrip [expr {$well eq "p" ? "n" : "p"}] [expr {$shift + 0.2}] [expr {$shift + $tapend}] $ty
        rect m1 [expr {$shift + $tapend - 1.0}] [expr {$ty - 0.145}] [expr {$rail + 0.2}] [expr {$ty + 0.145}]
        via1 $rail $ty
        if {$well eq "p"} {
            rect nwell [expr {$shift - 0.3}] [expr {$ty - 0.5}] [expr {$xmax + 0.3}] [expr {$T + 0.8}]
        }
    }
    if {$kind eq "std"} {
        foreach {rail ry} [list $vssx [expr {$T - 2.72}] $vddx $T] {
            rect m1 $xmax [expr {$ry - 0.24}] [expr {$rail + 0.2}] [expr {$ry + 0.24}]
            via1 $rail $ry
        }
    }
}

# trunks of the inner nets
foreach net $global {
    if {$net ni $ports} {
        set x [dict get $trunkx $net]
        set ys [dict get $span $net]
        rect m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# ports: signal pins at the bottom edge, the supplies along the east edge
set index 0
foreach net $ports {
    set x [dict get $trunkx $net]
    if {$net in {vdd vss}} {
        pin $net m2 [expr {$x - 1.5}] 0.0 [expr {$x + 1.5}] $ytop [incr index]
    } else {
        rect m2 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}[dict get $span $net]] + 0.2}]
        pin $net m2 [expr {$x - 0.25}] 0.0 [expr {$x + 0.25}] 0.8 [incr index]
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
