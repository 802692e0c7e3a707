# Pump amplifier layout (cell cp_amp)

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
set cell cp_amp
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain $cell.mag $cell.gds $cell.pins] {
    file delete $old
}
load $cell
drc off

set devtype {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt}
set terms [dict create]
set stubs {}
set tracks {}
set sides {}

# half the pitch of a one-finger device
proc mos_half {type l} {
    if {$type in {n nl}} {
        return [expr {$l / 2.0 + 0.465}]
    }
    return [expr {$l / 2.0 + 0.52}]
}

# Place one finger with its left edge at x. A row of kind up has its diffusion tops at base and
# takes its wires up, a row of kind down has its diffusion bottoms at base and takes them down.
proc mos {name type w l x base kind} {
    global devtype terms
    set half [mos_half $type $l]
    set xc [expr {$x + $half}]
    set top [expr {$kind eq "up" ? $base : $base + $w}]
    set offset [expr {$type in {n nl} ? 0.155 : 0.18}]
    set gate [expr {$type in {n nl} ? 0.32 : 0.365}]
    set device [devcell sky130_fd_pr__[dict get $devtype $type] w $w l $l nf 1 guard 0 topc 1 botc 0]
    place $name $device $xc [expr {$top - $w / 2.0 + $offset}]
    set sd [expr {$l / 2.0 + 0.145}]
    dict set terms $name.s [list sd [expr {$xc - $sd}] [expr {$top - $w}] $top -1]
    dict set terms $name.d [list sd [expr {$xc + $sd}] [expr {$top - $w}] $top 1]
    dict set terms $name.g [list g $xc [expr {$top + $gate}] [expr {$top + $gate}] 0]
    return [expr {$x + 2 * $half}]
}

# Place a row of fingers from x: {name type w l} each, or {gap width}.
proc row {items x base kind} {
    global marks
    foreach item $items {
        lassign $item name type w l
        if {$name eq "gap"} {
            dict set marks $w [expr {$x + $type / 2.0}]
            set x [expr {$x + $type}]
            continue
        }
        set x [mos $name $type $w $l $x $base $kind]
    }
    return $x
}

# met2 wire, recorded for the clash check
proc wire2 {net x1 y1 x2 y2 {from -}} {
    global stubs
    rect m2 $x1 $y1 $x2 $y2
    lappend stubs [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $from]
}

# Take a terminal to height y on met2 and drop a via there. Source and drain stubs keep to the
# outer edge of their via and gate stubs are narrow, so they pass each other on a 0.35 um device.
proc reach {net term y} {
    global terms
    lassign [dict get $terms $term] kind x low high side
    if {$kind eq "g"} {
        set from $low
        set centre $x
        set half 0.07
    } else {
        set from [expr {$y > $high ? $high - 0.16 : $low + 0.16}]
        set centre [expr {$x + 0.045 * $side}]
        set half 0.085
    }
    via1 $x $from
    wire2 $net [expr {$x - 0.13}] [expr {$from - 0.16}] [expr {$x + 0.13}] [expr {$from + 0.16}] $term
    wire2 $net [expr {$centre - $half}] [expr {min($from, $y)}] [expr {$centre + $half}] [expr {max($from, $y)}] $term
    via1 $centre $y
    wire2 $net [expr {$centre - 0.13}] [expr {$y - 0.16}] [expr {$centre + 0.13}] [expr {$y + 0.16}] $term
    return $centre
}

# Join terminals on one met1 run at height y. Extra x values stretch the run.
proc link {net y names args} {
    global tracks
    global sides
    set xs $args
    foreach x $args {
        lappend sides [list $net $x S $y]
    }
    foreach term $names {
        set x [reach $net $term $y]
        lappend xs $x
        lassign [dict get $::terms $term] kind tx low high
        lappend sides [list $net $x [expr {$low < $y ? "A" : "B"}] $y]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    track $y $x1 $x2

    # merge vias of the net that stand too close to keep apart
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a > 0.01 && $b - $a < 0.6} {
            rect via1 [expr {$a - 0.13}] [expr {$y - 0.16}] [expr {$b + 0.13}] [expr {$y + 0.16}]
        }
    }
    lappend tracks [list $net $y [expr {$x1 - 0.16}] [expr {$x2 + 0.16}]]
}

# Join two runs with a met2 riser at x.
proc riser {net x y1 y2} {
    lappend ::sides [list $net $x [expr {$y2 > $y1 ? "B" : "A"}] $y1]
    foreach y [list $y1 $y2] {
        via1 $x $y
        wire2 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    wire2 $net [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# vertical n tap strip between long PMOS fingers, met1 up to the tap above the row
proc vtap {x y1 y2 top} {
    rect nsd [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.14}] [expr {$x + 0.145}] $top
}

# fingers of one device: name_1 ... name_count
proc fingers {name type w l count} {
    set list {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend list [list ${name}_$k $type $w $l]
    }
    return $list
}

# terminal list over every finger of a device
proc each {name count side} {
    set list {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend list ${name}_$k.$side
    }
    return $list
}

# Rows from the bottom: NMOS with wires up, channel A, short PMOS with wires down, vdd tap,
# channel C, long PMOS with wires down. Gaps are named where a riser or a resistor passes.
set marks [dict create]
set west 9.6
set row_a {}
set row_b {}
set row_c {}

# follower NMOS pair A B B A, flanked by the follower's two NMOS cascodes
# A gradient along the row cancels, and both halves see a device of one size on their outer side.
lappend row_a {fol_mnb n 4 0.5} {fol_mn1_1 nl 4 1} {fol_mn2_1 nl 4 1} {fol_mn2_2 nl 4 1} {fol_mn1_2 nl 4 1} \
    {fol_mna n 4 0.5} {gap 1.0}

# follower folding sinks A B B A, flanked by two 2.8/2 devices
# After the folding sources the sinks set most of the follower's offset.
lappend row_a {fol_mtn n 2.8 2} {fol_msa_1 n 2 4} {fol_msb_1 n 2 4} {fol_msb_2 n 2 4} {fol_msa_2 n 2 4} \
    {fol_mbpi n 2.8 2}

# follower control, its bias and output
lappend row_a {fol_man nl 2 0.5} {fol_manm nl 2 0.5} {fol_mbn2 nl 2 0.5} {fol_mbn1 nl 2.67 0.35} \
    {*}[fingers fol_mon nl 4.5 0.35 4] {gap 1.2}

# replica amplifier NMOS pair A B B A, flanked by its two cascodes, then its tail and sinks
lappend row_a {ota_mna n 4 0.5} {ota_mn1_1 nl 2 0.5} {ota_mn2_1 nl 2 0.5} {ota_mn2_2 nl 2 0.5} \
    {ota_mn1_2 nl 2 0.5} {ota_mnb n 4 0.5} {ota_mtn n 2.8 2} {ota_msa n 5 1} {ota_msb n 5 1} {gap 1}

# reference diode among its 10 uA mirrors, every one 2 um long
lappend row_a {mfn n 2.8 2} {mbn n 2.8 2} {mref n 5.75 2} {mcn n 2.8 2} {mdn n 0.42 2}

# follower PMOS pair A B B A, flanked by the two class-AB control PMOS, then its tail
# The pair stays near the west edge to keep vctrl short, and the control device on the west
# takes the well edge, which would otherwise shift one A finger.
lappend row_b {fol_map pl 4 0.5} {fol_mp1_1 pl 4 1} {fol_mp2_1 pl 4 1} \
    {fol_mp2_2 pl 4 1} {fol_mp1_2 pl 4 1} {fol_mapm pl 4 0.5} {*}[fingers fol_mtp pl 5 1 4] {gap 1.6 fa}

# follower PMOS cascodes A B B A between the two riser gaps, so both halves of the folded cascode are drawn alike
lappend row_b {fol_mca_1 pl 5 0.5} {fol_mcb_1 pl 5 0.5} {fol_mcb_2 pl 5 0.5} {fol_mca_2 pl 5 0.5} {gap 0.9 fb}

# follower control bias and output
lappend row_b {fol_mbp2 pl 4 0.5} {fol_mbp1 pl 1.67 0.35} \
    {*}[fingers fol_mbni pl 5 1 2] {*}[fingers fol_mop pl 4 0.35 3] {gap 1.0 hp}

# replica amplifier PMOS pair A B B A between its tail fingers, folding sources A B B A between its cascodes
# The folding sources carry the pair's current, so their mismatch enters the offset directly.
lappend row_b {ota_mtp_1 pl 5 1} {ota_mp1_1 pl 2 0.5} {ota_mp2_1 pl 2 0.5} {ota_mp2_2 pl 2 0.5} \
    {ota_mp1_2 pl 2 0.5} {ota_mtp_2 pl 5 1} {ota_mca pl 10 0.5} \
    {ota_mta_1 pl 7.5 1} {ota_mtb_1 pl 7.5 1} {ota_mtb_2 pl 7.5 1} {ota_mta_2 pl 7.5 1} \
    {ota_mcb pl 10 0.5} {gap 0.9 pfol}

# bias PMOS
lappend row_b {*}[fingers mbp pl 5 1 2] {*}[fingers mdp pl 5 1 2] {mcp pl 1 1}

# follower folding sources A B B A, an n tap column at each end and between the B fingers
# They set most of the follower's offset. Each finger has a tap on one side and its twin or the
# other half on the other, mirrored about the centre, and the group stands 2 um clear of the
# well's west edge.
lappend row_c {gap 2.0} {gap 1.4 tap1} {fol_mta_1 pl 24 8} {fol_mtb_1 pl 24 8} {gap 1.4 tap2} \
    {fol_mtb_2 pl 24 8} {fol_mta_2 pl 24 8} {gap 1.4 tap3}

# the folding sources' diode
lappend row_c {mfp_1 pl 16 8} {mfp_2 pl 16 8} {gap 1.4 tap4}

# heights
set tap_a 1.0
set top_a [expr {$tap_a + 1.2 + 5.75}]
set pitch 0.46
set count_a 22
proc track_a {k} {
    return [expr {$::top_a + 0.8 + $::pitch * $k}]
}

# Channel A lane of each net, counted from row A, as printed by
# python3 -m lakcap.lanes build/layout/cp_amp.stubs iref vctrl dump rep vbp --quiet vctrl
# A stub rising from row A must end below every stub falling from row B beside it, the pins
# stand three lanes apart, and no run lies beside vctrl's. Rerun it whenever a device moves.
set lanes {
    iref 0 ncas 1 fol_bn1 2 fol_tn 2 ota_mid 2 pfol 2 vbp 3 fol_gb 4 ota_tn 4 fol_hn 5 ota_fa 5
    fol_fa 6 ota_fb 6 rep 7 fol_mn 8 ota_ga 8 fol_fb 9 fol_tp 10 pcas 10 fol_ga 11 dump 12
    fol_hp 13 fol_abp 14 fol_mp 15 fol_abn 16 vctrl 16 fol_bp1 17 vslow 18 ota_tp 19 ota_gb 20
    pbias 21
}
proc lane {net} {
    return [track_a [dict get $::lanes $net]]
}

# The lower capacitor row sets the height of channel A: the band between the capacitor rows
# lies over channel C, and the lower plates keep 1.34 um from the vss pin and tap vias.
set low_row 2.4
set band [expr {$low_row + 27.8 + 1.55}]
set tap_b [expr {$band - 1.45}]
set base_b [expr {$tap_b - 1.2 - 10}]
if {[track_a [expr {$count_a - 1}]] + 0.5 > $base_b} {
    error "channel A does not fit under the capacitors"
}
proc track_c {k} {
    return [expr {$::tap_b + 0.9 + $::pitch * $k}]
}
set base_c [expr {[track_c 8] + 0.9}]
set tap_c [expr {$base_c + 24 + 1.2}]

set end_a [row $row_a 2.5 $top_a up]
set end_b [row $row_b $west $base_b down]
set end_c [row $row_c $west $base_c down]
puts "rows end at [format %.2f $end_a] [format %.2f $end_b] [format %.2f $end_c]"

# west pin stack: the run reaches x = 0.9, where via1 and via2 lift it to the met3 pin
set pins {}
set pinx 0.9
proc westpin {net y index} {
    via1 $::pinx $y
    via2 $::pinx $y
    pin $net m3 0 [expr {$y - 0.3}] 1.2 [expr {$y + 0.3}] $index
}

# The replica low-pass resistor stands west of rows B and C with both ends just above channel A,
# vslow to the west.
set rslow_x 1.6
set rslow_end [expr {$base_b + 0.4}]
set rslow_top [expr {$rslow_end + 19.215}]
place xrslow [devcell sky130_fd_pr__res_xhigh_po_0p35 l 16.695 nx 8 snake 1 guard 0] [expr {$rslow_x + 3.6}] [expr {$rslow_top - 9.865}]
foreach {net dx} {vslow -2.905 vctrl 2.905} {
    set x [expr {$rslow_x + 3.6 + $dx}]
    mcon $x $rslow_end
    via1 $x $rslow_end
    dict set terms xrslow.$net [list g $x $rslow_end $rslow_end 0]
}

# The nulling resistors stand upright above xrslow. The bottom end drops to channel A, the top
# end steps west on met1 and drops on its own met2 line to channel C.
set upright_y [expr {$rslow_top + 4.3}]
foreach {name x} {xrzn 2.9 xrzp 4.4} {
    set upper [expr {$upright_y + 2.0}]
    set lower [expr {$upright_y - 2.0}]
    place $name [devcell sky130_fd_pr__res_high_po_0p35 l 2 nx 1 snake 1 guard 0] $x $upright_y
    foreach y [list $upper $lower] {
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    }
    rect m1 [expr {$x - 0.93}] [expr {$upper - 0.15}] [expr {$x + 0.2}] [expr {$upper + 0.15}]
    dict set terms $name.top [list g [expr {$x - 0.8}] $upper $upper 0]
    dict set terms $name.bottom [list g $x $lower $lower 0]
}

# follower output gates: a met1 bar over the three gate contacts of xmop, down at the gap east
# of them, because a gate wire of a 0.35 um device cannot pass its own drain contacts
lassign [dict get $terms fol_mop_1.g] kind bar_x1 bar_y
set bar_x2 [dict get $marks hp]
rect m1 [expr {$bar_x1 - 0.15}] [expr {$bar_y - 0.13}] [expr {$bar_x2 + 0.15}] [expr {$bar_y + 0.13}]
dict set terms fol_mop.g [list g $bar_x2 $bar_y $bar_y 0]

# The vctrl gates of each follower pair share one met1 bar over their gate contacts and one
# stub, which halves the met2 on vctrl.
foreach {first second} {fol_mn2_1 fol_mn2_2 fol_mp2_1 fol_mp2_2} {
    lassign [dict get $terms $first.g] kind x1 y
    lassign [dict get $terms $second.g] kind x2
    rect m1 [expr {$x1 - 0.15}] [expr {$y - 0.13}] [expr {$x2 + 0.15}] [expr {$y + 0.13}]
}

# diode of xmbp1, gate to the top of its drain
lassign [dict get $terms fol_mbp1.g] kind gate_x gate_y
lassign [dict get $terms fol_mbp1.d] kind drain_x low high
via1 $gate_x $gate_y
via1 $drain_x [expr {$high - 0.16}]
wire2 fol_bp1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.16}] [expr {$drain_x + 0.13}] [expr {$gate_y + 0.16}]
wire2 fol_bp1 [expr {$drain_x - 0.13}] [expr {$high - 0.32}] [expr {$drain_x + 0.13}] [expr {$gate_y + 0.16}]

# channel A, follower
link iref [lane iref] {fol_mtn.g fol_mbpi.g ota_mtn.g mfn.g mbn.g mref.g mref.d mcn.g} $pinx
link fol_tn [lane fol_tn] [concat [each fol_mn1 2 s] [each fol_mn2 2 s] fol_mtn.d]
link fol_fa [lane fol_fa] [concat [each fol_mn1 2 d] [each fol_mca 2 s]] [dict get $marks fa]
link fol_fb [lane fol_fb] [concat [each fol_mn2 2 d] [each fol_mcb 2 s]] [dict get $marks fb]
link vctrl [lane vctrl] {fol_mn2_1.g fol_mp2_1.g xrslow.vctrl} $pinx
link fol_mn [lane fol_mn] [concat {fol_mna.d fol_mapm.s fol_manm.s} [each fol_msa 2 g] [each fol_msb 2 g]]
link fol_hn [lane fol_hn] [concat {fol_mnb.d fol_map.s fol_man.s xrzn.bottom} [each fol_mon 4 g]]
link dump [lane dump] [concat [each fol_mn1 2 g] [each fol_mp1 2 g] [each fol_mon 4 d] [each fol_mop 3 d]] $pinx
link fol_ga [lane fol_ga] [concat [each fol_mp1 2 d] fol_mna.s [each fol_msa 2 d]]
link fol_gb [lane fol_gb] [concat [each fol_mp2 2 d] fol_mnb.s [each fol_msb 2 d]]
link rep [lane rep] [concat [each ota_mn1 2 g] [each ota_mp1 2 g]] $pinx
link fol_abn [lane fol_abn] [concat {fol_man.g fol_manm.g fol_mbn2.d fol_mbn2.g} [each fol_mbni 2 d]]
link fol_abp [lane fol_abp] {fol_map.g fol_mapm.g fol_mbp2.d fol_mbp2.g fol_mbpi.d}
link fol_bn1 [lane fol_bn1] {fol_mbn1.d fol_mbn1.g fol_mbn2.s}
link fol_bp1 [lane fol_bp1] {fol_mbp1.d fol_mbp2.s}
link vbp [lane vbp] {ota_mcb.d ota_mnb.d} $pinx
link fol_mp [lane fol_mp] [concat [each fol_mca 2 d] {fol_mapm.d fol_manm.d}]
link fol_hp [lane fol_hp] [concat [each fol_mcb 2 d] {fol_map.d fol_man.d fol_mop.g xrzp.bottom}]
link fol_tp [lane fol_tp] [concat [each fol_mp1 2 s] [each fol_mp2 2 s] [each fol_mtp 4 d]]

# channel A, replica amplifier
link ota_tn [lane ota_tn] [concat [each ota_mn1 2 s] [each ota_mn2 2 s] ota_mtn.d]
link ota_fa [lane ota_fa] [concat [each ota_mn1 2 d] [each ota_mta 2 d] ota_mca.s]
link ota_fb [lane ota_fb] [concat [each ota_mn2 2 d] [each ota_mtb 2 d] ota_mcb.s]
link ota_mid [lane ota_mid] {ota_mca.d ota_mna.d ota_msa.g ota_msb.g}
link ota_ga [lane ota_ga] [concat [each ota_mp1 2 d] {ota_mna.s ota_msa.d}]
link ota_gb [lane ota_gb] [concat [each ota_mp2 2 d] {ota_mnb.s ota_msb.d}]
link ota_tp [lane ota_tp] [concat [each ota_mp1 2 s] [each ota_mp2 2 s] [each ota_mtp 2 d]]
link vslow [lane vslow] [concat [each ota_mn2 2 g] [each ota_mp2 2 g] xrslow.vslow]

# channel A, bias
link pfol [lane pfol] {mfn.d} [dict get $marks pfol]
link pcas [lane pcas] [concat [each fol_mca 2 g] [each fol_mcb 2 g] {ota_mca.g ota_mcb.g mcn.d mcp.d mcp.g}]
link ncas [lane ncas] [concat {fol_mna.g fol_mnb.g ota_mna.g ota_mnb.g mdn.d mdn.g} [each mdp 2 d]]
link pbias [lane pbias] [concat [each fol_mtp 4 g] [each fol_mbni 2 g] [each ota_mtp 2 g] [each ota_mta 2 g] \
    [each ota_mtb 2 g] {mbn.d} [each mbp 2 d] [each mbp 2 g] [each mdp 2 g]]

# channel C and its risers through row B
link fol_fa [track_c 0] [each fol_mta 2 d] [dict get $marks fa]
riser fol_fa [dict get $marks fa] [lane fol_fa] [track_c 0]
link fol_fb [track_c 1] [each fol_mtb 2 d] [dict get $marks fb]
riser fol_fb [dict get $marks fb] [lane fol_fb] [track_c 1]
link pfol [track_c 2] [concat [each fol_mta 2 g] [each fol_mtb 2 g] [each mfp 2 d] [each mfp 2 g]] [dict get $marks pfol]
riser pfol [dict get $marks pfol] [lane pfol] [track_c 2]

# supplies
set vss_terms [concat {fol_mtn.s fol_mbn1.s fol_mbpi.s} [each fol_msa 2 s] [each fol_msb 2 s] [each fol_mon 4 s] \
    {ota_mtn.s ota_msa.s ota_msb.s mfn.s mbn.s mref.s mcn.s mdn.s}]
link vss $tap_a $vss_terms
set vdd_terms [concat [each fol_mtp 4 s] {fol_mbp1.s} [each fol_mbni 2 s] [each fol_mop 3 s] \
    [each ota_mtp 2 s] [each ota_mta 2 s] [each ota_mtb 2 s] [each mbp 2 s] [each mdp 2 s] {mcp.s} \
    [each fol_mta 2 s] [each fol_mtb 2 s] [each mfp 2 s]]
link vdd $tap_b $vdd_terms

# west risers from channel A to channel C, over the low-pass resistor
foreach {net x high} {dump 5.0 3 rep 5.6 5 vbp 6.2 4 vslow 6.8 6} {
    riser $net $x [lane $net] [track_c $high]
}

# MIM capacitors in two rows with a band between them over channel C, where each plate
# lands on via2 outside every capacitor
proc capacitor {name w x y} {
    set cx [expr {$x + $w / 2.0 + 0.93}]
    set cy [expr {$y + $w / 2.0 + 0.2}]
    place $name [devcell sky130_fd_pr__cap_mim_m3_1 w $w l $w wmax 32 lmax 32] $cx $cy
    dict set ::plates $name [list $x $y [expr {$x + $w + 1.86}] [expr {$y + $w + 0.4}] $cy $w]
}

# Land a plate in the band: the top plate on met4, the bottom plate on a met3 tab. A tab
# leaves its plate through the wide east margin, because any other met3 edge within 1.34 um of
# the capacitor breaks capm.11.
proc land {name plate {x 0}} {
    lassign [dict get $::plates $name] x1 y1 x2 y2 cy w
    set y $::band
    if {$plate eq "bottom"} {
        set x [expr {$x2 - 0.16}]
    }
    if {$plate eq "top"} {
        if {$cy > $y} {
            rect m4 [expr {$x - 0.5}] [expr {$y - 0.35}] [expr {$x + 0.5}] [expr {$cy - $w / 2.0 + 1.0}]
        } else {
            rect m4 [expr {$x - 0.5}] [expr {$cy + $w / 2.0 - 1.0}] [expr {$x + 0.5}] [expr {$y + 0.35}]
        }
        via3 $x $y
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    } else {
        if {$y1 > $y} {
            rect m3 [expr {$x2 - 0.3}] [expr {$y - 0.165}] $x2 $y1
        } else {
            rect m3 [expr {$x2 - 0.3}] $y2 $x2 [expr {$y + 0.165}]
        }
    }
    via2 $x $y
    return $x
}

# take a landing down or up to its channel C run
proc drop {net x y} {
    via1 $x $y
    wire2 $net [expr {$x - 0.14}] [expr {$::band - 0.185}] [expr {$x + 0.14}] [expr {$::band + 0.185}]
    wire2 $net [expr {$x - 0.13}] [expr {min($y, $::band)}] [expr {$x + 0.13}] [expr {max($y, $::band)}]
}

set plates [dict create]
set high_row [expr {$band + 1.55}]
capacitor xcdumpa 27.4 2.5 $low_row
capacitor xcdumpb 27.4 33.26 $low_row
capacitor xccn 14 65.02 [expr {$low_row + 27.8 - 14.4}]
capacitor xcc 30 2.5 $high_row
capacitor xcslow 22.4 35.86 $high_row
capacitor xccp 14 61.62 $high_row

# Each landing stands 2 um from the gate of a row C finger, clear of the stubs that pass the band.
proc beside {name offset} {
    return [expr {[lindex [dict get $::terms $name.g] 1] + $offset}]
}
set dump_x [list 8.3 [beside fol_mtb_2 2.0] 73.0]
set vbp_x [beside fol_mta_1 -2.0]
set vslow_x [beside mfp_1 -2.0]
land xcdumpa top [lindex $dump_x 0]
land xcdumpb top [lindex $dump_x 1]
land xccn top [lindex $dump_x 2]
land xccp top [lindex $dump_x 2]
land xcc top $vbp_x
land xcslow top $vslow_x
foreach x $dump_x {
    drop dump $x [track_c 3]
}
drop vbp $vbp_x [track_c 4]
drop vslow $vslow_x [track_c 6]
set rep_x [land xcc bottom]
drop rep $rep_x [track_c 5]
set zp_x [land xccp bottom]
drop fol_zp $zp_x [track_c 7]
set zn_x [land xccn bottom]
drop fol_zn $zn_x [track_c 8]

# channel C runs of the plates and the nulling resistors
link dump [track_c 3] {} 5.0 {*}$dump_x
link vbp [track_c 4] {} 6.2 $vbp_x
link rep [track_c 5] {} 5.6 $rep_x
link vslow [track_c 6] {} 6.8 $vslow_x
link fol_zp [track_c 7] {xrzp.top} $zp_x
link fol_zn [track_c 8] {xrzn.top} $zn_x

# vss plates: each bottom-row plate steps down from its east margin onto the row A tap, and
# xcslow reaches xcdumpb through the band on the same margins
foreach {name low} {xcdumpa 0.6 xcdumpb 0.8} {
    lassign [dict get $plates $name] x1 y1 x2 y2
    rect m3 [expr {$x2 - 0.3}] $low [expr {$x2 + 0.1}] $y1
    via2 [expr {$x2 - 0.1}] $tap_a
    via1 [expr {$x2 - 0.1}] $tap_a
}
lassign [dict get $plates xcslow] x1 y1 x2 y2
set x3 [lindex [dict get $plates xcdumpb] 2]
rect m3 [expr {$x2 - 0.3}] [expr {$band - 0.15}] $x2 $y1
rect m3 [expr {$x2 - 0.3}] [expr {$band - 0.15}] $x3 [expr {$band + 0.15}]
rect m3 [expr {$x3 - 0.3}] [expr {$band - 1.6}] $x3 [expr {$band + 0.15}]

# taps and wells
set east [expr {max($end_a, $end_b, $end_c) + 0.5}]
tapstrip p 0.6 [expr {$east + 0.7}] $tap_a
tapstrip n [expr {$west - 0.2}] [expr {$east - 0.3}] $tap_b
tapstrip n [expr {$west - 0.2}] [expr {$end_c + 1.6}] $tap_c
foreach mark {tap1 tap2 tap3 tap4} {
    vtap [dict get $marks $mark] [expr {$base_c + 0.3}] [expr {$base_c + 23.7}] $tap_c
}
rect nwell [expr {$west - 0.5}] [expr {$base_b - 0.45}] $east [expr {$tap_c + 0.5}]
riser vdd [dict get $marks tap4] $tap_b $tap_c
set top [expr {max($tap_c + 1.3, [lindex [dict get $plates xcc] 3] + 0.7)}]

# pins
westpin iref [lane iref] 1
westpin vctrl [lane vctrl] 2
westpin dump [lane dump] 3
westpin rep [lane rep] 4
westpin vbp [lane vbp] 5
set x2 [lindex [dict get $plates xcdumpa] 2]
pin vss m3 [expr {$x2 - 1.2}] 0 [expr {$x2 + 1.2}] 0.6 6
foreach x {40.6 41.8} {
    via1 $x $tap_c
    via2 $x $tap_c
}
pin vdd m3 40.0 [expr {$tap_c - 0.3}] 42.4 $top 7

# Write the stubs of channel A, from which python3 -m lakcap.lanes finds the lanes above, even
# when the check below fails.
set file [open $cell.stubs w]
foreach side $sides {
    lassign $side net x kind y
    if {$y > [track_a 0] - 0.01 && $y < $base_b} {
        puts $file [format "%s %.3f %s" $net $x $kind]
    }
}
close $file

# Check the hand wiring: met2 of two nets closer than 0.14 um, or runs of two nets on one line.
set clashes 0
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $stubs $i] net ax1 ay1 ax2 ay2 afrom
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $stubs $j] other bx1 by1 bx2 by2 bfrom
        if {$net eq $other} continue
        if {$bx1 < $ax2 + 0.135 && $ax1 < $bx2 + 0.135 && $by1 < $ay2 + 0.135 && $ay1 < $by2 + 0.135} {
            puts "clash: met2 $net ($afrom) and $other ($bfrom) near [format %.2f,%.2f $ax1 $ay1]"
            incr clashes
        }
    }
}
foreach a $tracks {
    foreach b $tracks {
        lassign $a net y x1 x2
        lassign $b other yb xb1 xb2
        if {$net < $other && abs($y - $yb) < 0.4 && $xb1 < $x2 + 0.14 && $x1 < $xb2 + 0.14} {
            puts "clash: met1 $net and $other at y [format %.2f $y]"
            incr clashes
        }
    }
}

# Stop before writing anything when the check failed.
if {$clashes > 0} {
    error "$clashes clashes in the wiring"
}

# write the cell, its GDS and the pin table
select top cell
lassign [box values] llx lly urx ury
save $cell.mag
writeall force
gds write $cell.gds
set file [open $cell.pins w]
puts $file [join $pins \n]
close $file
puts "$cell: [format %.2f [expr {($urx - $llx) / 200.0}]] x [format %.2f [expr {($ury - $lly) / 200.0}]] um, lower left at [expr {$llx / 200.0}] [expr {$lly / 200.0}]"
quit -noprompt
