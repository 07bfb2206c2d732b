set stdcells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# drawing helpers, in microns

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

proc least {values} {tcl::mathfunc::min {*}$values}
proc most {values} {tcl::mathfunc::max {*}$values}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.32}} {
    set h [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.185
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# mcon onto a tap ring, with the metal1 stretched along y
proc tie {x y} {
    square mcon $x $y 0.085
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# kit devices

# place a generated device with its guard ring's lower left corner at (x, y)
proc device {name type x y args} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
}

# a row of {name type w l nf gate strip-nets} devices, flush on the ring away
# from the channel, with device anchor starting at x. Devices of equal w share
# a guard ring. Others stand 0.44 um apart, because Magic refuses rings that
# overlap in part.
proc fet_row {anchor x yedge side entries} {
    set lefts {}
    set at 0
    set previous {}
    foreach entry $entries {
        lassign $entry name type w l nf
        if {$previous ne {} && $previous != $w} {
            set at [expr {$at + 0.44}]
        }
        dict set lefts $name $at
        set at [expr {$at + $nf * ($l + 0.29) + 1.14}]
        set previous $w
    }
    set shift [expr {$x - [dict get $lefts $anchor]}]
    set placed {}
    foreach entry $entries {
        lassign $entry name type w l nf
        set pitch [expr {$l + 0.29}]
        set left [expr {[dict get $lefts $name] + $shift}]
        set right [expr {$left + $nf * $pitch + 1.14}]
        set center [expr {($left + $right) / 2}]
        if {$side eq "p"} {
            set height [expr {$w + 1.31}]
            device $name $type $left [expr {$yedge - $height}] w $w l $l nf $nf topc 1 botc 0
            set pad [expr {$yedge - 0.515}]
            set inner [expr {$yedge - 0.835 - $w / 2}]
        } else {
            set height [expr {$w + 1.26}]
            device $name $type $left $yedge w $w l $l nf $nf topc 0 botc 1
            set pad [expr {$yedge + 0.51}]
            set inner [expr {$yedge + 0.785 + $w / 2}]
        }
        set gates {}
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend strips [expr {$center + ($i - $nf / 2.0) * $pitch}]
            if {$i < $nf} {
                lappend gates [expr {$center + ($i + 0.5 - $nf / 2.0) * $pitch}]
            }
        }
        if {$nf > 1} {
            set half [expr {max($l - 0.04, 0.29) / 2}]
            rect metal1 [expr {[lindex $gates 0] - $half}] [expr {$pad - 0.115}] \
                [expr {[lindex $gates end] + $half}] [expr {$pad + 0.115}]
        }
        dict set placed $name [dict create left $left right $right height $height \
            gates $gates strips $strips pad $pad inner $inner]
    }
    return $placed
}

# x midway between a device and the next one in its row
proc seam {row name} {
    set names [dict keys $row]
    set next [lindex $names [expr {[lsearch $names $name] + 1}]]
    if {$next eq ""} {
        return [expr {[dict get $row $name right] + 0.35}]
    }
    expr {([dict get $row $name right] + [dict get $row $next left]) / 2}
}

# strips run into the channel and drop a via on their net's track
proc strips_to_tracks {row entries tracks} {
    foreach entry $entries {
        set device [dict get $row [lindex $entry 0]]
        foreach x [dict get $device strips] net [lindex $entry 6] {
            set y [dict get $tracks $net]
            vwire metal1 $x [dict get $device inner] $y 0.23
            via1 $x $y
            dict lappend ::reach $net $x
        }
    }
}

# gates leave the row on metal1 for their track or turn in the outer channel
proc gates_out {row entries ends} {
    set found {}
    foreach entry $entries {
        set device [dict get $row [lindex $entry 0]]
        set net [lindex $entry 5]
        set gates [dict get $device gates]
        set x [expr {([lindex $gates 0] + [lindex $gates end]) / 2}]
        set y [dict get $ends [expr {[dict exists $ends $net] ? $net : "turn"}]]
        vwire metal1 $x [dict get $device pad] $y
        dict lappend found $net $x
    }
    return $found
}

# two rows of transistors with a channel of metal2 tracks between them. The
# nmos anchor may name a pmos device to start under. Feeds are the gate nets
# that turn in the outer channel and come back into the channel at a seam.
proc rows {block} {
    dict with block {}
    set prow [fet_row {*}$panchor $ptop p $pmos]
    lassign $nanchor name x
    if {![string is double $x]} {
        set x [dict get $prow $x left]
    }
    set nrow [fet_row $name $x $nbottom n $nmos]
    set tallest [most [lmap {name device} $prow {dict get $device height}]]
    rect nwell 0 [expr {$ptop - $tallest - 0.265}] $width [expr {$ptop + 0.265}]

    set ::reach {}
    strips_to_tracks $prow $pmos $channel
    strips_to_tracks $nrow $nmos $channel

    foreach row [list $prow $nrow] entries [list $pmos $nmos] ends [list $outer_p $outer_n] \
            feed [list $feed_p $feed_n] {
        set turn [dict get $ends turn]
        dict for {net xs} [gates_out $row $entries $ends] {
            if {[dict exists $feed $net]} {
                set x [seam $row [dict get $feed $net]]
                lappend xs $x
                hwire metal1 $turn [expr {[least $xs] - 0.13}] [expr {[most $xs] + 0.13}] 0.26
                vwire metal1 $x $turn [dict get $channel $net]
                via1 $x [dict get $channel $net]
                dict lappend ::reach $net $x
            } elseif {[string match band* $net]} {
                foreach x $xs {via1 $x [dict get $ends $net]}
            } else {
                # bias gates cross both copies of their bus, the top cell picks one
                foreach x $xs {vwire metal1 $x [dict get $ends $net] [dict get $ends ${net}_end]}
            }
        }
    }

    # rings joined on local interconnect along their outer edge, then tied at
    # the left end of each row
    foreach row [list $prow $nrow] y [list $ptop $nbottom] {
        set ends [lmap {name device} $row {list [dict get $device left] [dict get $device right]}]
        rect locali [least [concat {*}$ends]] [expr {$y - 0.085}] [most [concat {*}$ends]] [expr {$y + 0.085}]
    }
    set first [dict get $prow [lindex $pmos 0 0]]
    set corner [expr {$ptop - [dict get $first height]}]
    tie [dict get $first left] $corner
    vwire metal1 [dict get $first left] $corner [dict get $channel vdd] 0.23
    via1 [dict get $first left] [dict get $channel vdd]
    set first [dict get $nrow [lindex $nmos 0 0]]
    set corner [expr {$nbottom + [dict get $first height]}]
    tie [dict get $first left] $corner
    vwire metal1 [dict get $first left] $corner [dict get $channel vss] 0.23
    via1 [dict get $first left] [dict get $channel vss]

    return [list $prow $nrow]
}

# channel tracks, from their first to their last via unless told to run
# to the left edge, the right edge or a given x
proc tracks {channel ends width} {
    foreach {net y} $channel {
        if {![dict exists $::reach $net]} continue
        set xs [dict get $::reach $net]
        set left [expr {[least $xs] - 0.16}]
        set right [expr {[most $xs] + 0.16}]
        if {[dict exists $ends $net]} {
            switch [dict get $ends $net] {
                both {set left 0; set right $width}
                left {set left 0}
                right {set right $width}
                default {set right [expr {[dict get $ends $net] + 0.16}]}
            }
        }
        hwire metal2 $y $left $right
    }
}

# delay cell

load delay_cell
set cell_width 20.0
set lane 19.65
set cell [dict create width $cell_width ptop 22.97 nbottom 3.4 \
    panchor {xsp 0.4} nanchor {xrn xrp} \
    channel {vdd 15.06 sp 14.46 tr 14.46 mid 13.86 bot2 13.26 out 12.66 in 12.06
        sn 11.46 bot1 10.86 bot0 10.26 vss 9.66} \
    outer_p {turn 23.42 band0 23.57 band1 24.17 band2 24.77 vbp 25.37 vbp_end 25.97} \
    outer_n {turn 2.95 band0 2.8 band1 2.2 band2 1.6 vbn 1.0 vbn_end 0.4} \
    feed_p {in xtr1 out xtr2 mid xrp} feed_n {in xsn mid xrn} \
    pmos {
        {xsp pfet_01v8_lvt 6 1 2 vbp {vdd sp vdd}}
        {xpi pfet_01v8 4 0.15 1 in {sp mid}}
        {xtr1 pfet_01v8 1 0.15 1 in {vdd tr}}
        {xtr2 pfet_01v8 1 0.15 1 out {tr mid}}
        {xrp pfet_01v8_lvt 2 0.5 2 mid {vdd out vdd}}
        {xs0 pfet_01v8 0.5 0.15 1 band0 {mid bot0}}
        {xs1 pfet_01v8 1 0.15 1 band1 {mid bot1}}
        {xs2 pfet_01v8 2 0.15 1 band2 {mid bot2}}
    } \
    nmos {
        {xsn nfet_01v8 4 2 2 vbn {vss sn vss}}
        {xni nfet_01v8 2 0.15 1 in {sn mid}}
        {xrn nfet_01v8 1 0.5 2 mid {vss out vss}}
        {xw0 nfet_01v8 0.6 0.15 1 band0 {vss bot0}}
        {xw1 nfet_01v8 1.2 0.15 1 band1 {vss bot1}}
        {xw2 nfet_01v8 2.4 0.15 1 band2 {vss bot2}}
    }]
lassign [rows $cell] prow nrow
set channel [dict get $cell channel]
set vbp_x [expr {([dict get $prow xsp left] + [dict get $prow xsp right]) / 2}]
set vbn_x [expr {([dict get $nrow xsn left] + [dict get $nrow xsn right]) / 2}]

# band bank: the unit capacitors in one array of four columns and two rows,
# 4.45 um apart because a plate must stay 1.34 um from another plate's capm
set units {
    xc2a 0 bot2 xc2b 1 bot2 xc2c 2 bot2 xc2d 3 bot2
    xc1a 0 bot1 xc1b 1 bot1 xc0 2 bot0 xcf 3 vss
}
set plate_rows {bot2 13.26 bot1 10.26 bot0 10.26 vss 10.26}
set drops {bot2 3 bot1 1 bot0 2 vss 3}
set first 3.0
foreach {name column net} $units {
    set x [expr {$first + 4.45 * $column}]
    set y [dict get $plate_rows $net]
    device $name cap_mim_m3_1 [expr {$x - 0.925}] [expr {$y - 0.925}] w 1.45 l 1.45 wmin 1 lmin 1
}
# shared bottom plates, then each plate down to its track
rect metal3 [expr {$first + 2}] 12.335 [expr {$first + 13.35}] 14.185
rect metal3 [expr {$first + 2}] 9.335 [expr {$first + 4.45}] 11.185
dict for {net column} $drops {
    set x [expr {$first + 4.45 * $column + 1.07}]
    via2 $x [dict get $channel $net]
    dict lappend reach $net $x
}
# top plates joined on metal4 and taken down onto a mid strip above the array
set mid_x [lindex [dict get $prow xs0 strips] 0]
foreach column {0 1 2 3} {
    set x [expr {$first + 4.45 * $column}]
    rect metal4 [expr {$x - 0.35}] 9.8 [expr {$x + 0.35}] 15.9
}
rect metal4 [expr {$first - 0.35}] 15.4 [expr {$first + 13.7}] 15.9
via3 $mid_x 15.65
stack $mid_x 15.65

# sn capacitor over the nmos row, plate on a vss strip and top on an sn strip
set vss_x [lindex [dict get $nrow xrn strips] 0]
set sn_x [lindex [dict get $nrow xsn strips] 1]
set x [expr {$vss_x - 1.195}]
device xcsn cap_mim_m3_1 [expr {$x - 1.05}] 4.095 w 1.7 l 1.7 wmin 1 lmin 1
stack $vss_x 4.6
rect metal4 [expr {$sn_x - 0.25}] 4.845 [expr {$x - 0.45}] 5.445
via3 $sn_x 5.145
stack $sn_x 5.145

tracks $channel [dict create vdd both vss both in left out $lane] $cell_width
foreach ends [list [dict get $cell outer_p] [dict get $cell outer_n]] {
    foreach net {band0 band1 band2} {
        hwire metal2 [dict get $ends $net] 0 $cell_width
    }
}

# tap buffer: an input inverter on every chain node, then the service and
# combiner inverters with their outputs leaving at the bottom on metal3

set buffer_channel {vss 4.26 cph 4.86 ph 5.46 tb 6.06 tap 6.66 vdd 7.26}
set buffer [dict create ptop 12.17 nbottom 0.9 panchor {xbp 0.4} nanchor {xbn 0.4} \
    channel $buffer_channel outer_p {turn 12.62} outer_n {turn 0.45}]

load tap_input
dict set buffer width 3.0
dict set buffer pmos {{xbp pfet_01v8 3 0.15 1 tap {vdd tb}}}
dict set buffer nmos {{xbn nfet_01v8 1.5 0.15 1 tap {vss tb}}}
dict set buffer feed_p {tap xbp}
dict set buffer feed_n {tap xbn}
rows $buffer
tracks $buffer_channel {vdd both vss both tb left tap right} 3.0

load tap_output
dict set buffer width 4.0
dict set buffer panchor {xsp 0.4}
dict set buffer nanchor {xsn 0.4}
dict set buffer pmos {
    {xsp pfet_01v8 2 0.15 1 tb {vdd ph}}
    {xcp pfet_01v8 2 0.15 1 tb {cph vdd}}
}
dict set buffer nmos {
    {xsn nfet_01v8 1 0.15 1 tb {vss ph}}
    {xcn nfet_01v8 1 0.15 1 tb {cph vss}}
}
dict set buffer feed_p {tb xsp}
dict set buffer feed_n {tb xsn}
lassign [rows $buffer] prow
tracks $buffer_channel {vdd both vss both tb right} 4.0
foreach net {ph cph} x [list [lindex [dict get $prow xsp strips] 1] [lindex [dict get $prow xcp strips] 0]] {
    set y [dict get $buffer_channel $net]
    via2 $x $y
    vwire metal3 $x 0 $y 0.3
}

# bias, with its end copy for the input stage and the dummy

load bias
set bias_width 36.6
set bias_channel {vss 12.76 deg 13.36 vctrl 13.96 ifloor 14.56 pv 15.16 pf 15.76
    vbn 16.36 vbn_end 16.96 vbp 17.56 vbp_end 18.16 vdd 18.76}
set bias [dict create width $bias_width ptop 30.67 nbottom 0.9 \
    panchor {xpf 0.4} nanchor {xfd 2.5} channel $bias_channel \
    outer_p {turn 31.12} outer_n {turn 0.45} \
    feed_p {pf xpf pv xpv vbp xpb vbp_end xpb_end} \
    feed_n {ifloor xfd vctrl xvc vbn xnm vbn_end xnd_end} \
    pmos {
        {xpf pfet_01v8_lvt 10 1 2 pf {vdd pf vdd}}
        {xpfm pfet_01v8_lvt 10 1 2 pf {vdd vbn vdd}}
        {xpfm_end pfet_01v8_lvt 10 1 2 pf {vdd vbn_end vdd}}
        {xpv pfet_01v8_lvt 10 1 4 pv {vdd pv vdd pv vdd}}
        {xpvm pfet_01v8_lvt 10 1 4 pv {vdd vbn vdd vbn vdd}}
        {xpvm_end pfet_01v8_lvt 10 1 4 pv {vdd vbn_end vdd vbn_end vdd}}
        {xpb pfet_01v8_lvt 4.7 1 1 vbp {vdd vbp}}
        {xpb_end pfet_01v8_lvt 4.7 1 1 vbp_end {vbp_end vdd}}
    } \
    nmos {
        {xfd nfet_01v8 4 2 1 ifloor {ifloor vss}}
        {xfm nfet_01v8 6 2 2 ifloor {vss pf vss}}
        {xvc nfet_01v8_lvt 10 1 2 vctrl {deg pv deg}}
        {xnd nfet_01v8 4 2 1 vbn {vbn vss}}
        {xnm nfet_01v8 4 2 1 vbn {vss vbp}}
        {xnd_end nfet_01v8 4 2 1 vbn_end {vbn_end vss}}
        {xnm_end nfet_01v8 4 2 1 vbn_end {vss vbp_end}}
    }]
rows $bias

# degeneration resistor in its own guard ring at the left; the bottom end
# reaches vss on metal1 over the ring, since the ring alone is too resistive
device xdeg res_high_po_0p35 0.4 0.3 w 0.35 l 13
vwire metal1 1.14 13.36 15.95 0.23
via1 1.14 13.36
dict lappend reach deg 1.14
vwire metal1 1.14 0.3 1.0 0.23
tie 1.14 0.3
hwire metal1 0.3 1.025 1.995 0.23
vwire metal1 1.88 0.185 12.76 0.23
tie 1.88 1.0
via1 1.88 12.76
tracks $bias_channel {vdd both vss both vctrl left ifloor left vbn right vbn_end right
    vbp right vbp_end right} $bias_width

# top cell

addpath $stdcells
load delay_line
proc place {cell name x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    identify $name
}

# x of the vertical wires between the bias and the first column
set spine {vbn_end 37.2 vbn 37.8 vbp 38.4 vbp_end 39.0 vss 40.0 gate 41.0 vdd 44.6
    band0 45.6 band1 46.2 band2 46.8}
set column0 47.4
set cell_y 13.2
set stages {xcell0 xcell1 xcell2 xcell3 xcell4 xcell5 xcell6 xcell7 xcell8 xdummy}
set columns {}
foreach stage $stages {
    lappend columns [expr {$column0 + $cell_width * [llength $columns]}]
}
set last [expr {[lindex $columns end] + $cell_width}]
set in_y [expr {$cell_y + [dict get $channel in]}]
set out_y [expr {$cell_y + [dict get $channel out]}]

# chain, each cell over its tap buffer
foreach stage $stages x $columns {
    place delay_cell $stage $x $cell_y
    place tap_input ${stage}_input [expr {$x + 16.85}] 0
    if {$stage ne "xdummy"} {
        place tap_output ${stage}_output [expr {$x + 12.85}] 0
    }
}
place bias xbias 0 0

# gate, its output level with the cells' input track
set gate_x [dict get $spine gate]
set gate_y [expr {$in_y - 1.53}]
place sky130_fd_sc_hd__tapvpwrvgnd_1 xgate_tap $gate_x $gate_y
place sky130_fd_sc_hd__and2_1 xgate [expr {$gate_x + 0.46}] $gate_y

# bias buses, every stage but the input stage and the dummy on the shared pair
set bus {}
foreach {net side} {vbn_end outer_n vbn outer_n vbp outer_p vbp_end outer_p} {
    dict set bus $net [expr {$cell_y + [dict get $cell $side $net]}]
}
foreach stage $stages x $columns {
    set end [expr {$stage in {xcell0 xdummy} ? "_end" : ""}]
    via1 [expr {$x + $vbp_x}] [dict get $bus vbp$end]
    via1 [expr {$x + $vbn_x}] [dict get $bus vbn$end]
}
dict for {net to} $bus {
    set x [dict get $spine $net]
    set from [dict get $bias_channel $net]
    hwire metal2 $from $bias_width [expr {$x + 0.16}]
    via1 $x $from
    vwire metal1 $x $from $to
    via1 $x $to
    hwire metal2 $to [expr {$x - 0.16}] $last
}

# supplies, joined on two metal1 straps either side of the gate
set vss_x [dict get $spine vss]
set vdd_x [dict get $spine vdd]
set supplies [list \
    vss $vss_x [dict get $buffer_channel vss] [dict get $bias_channel vss] [expr {$cell_y + [dict get $channel vss]}] \
    vdd $vdd_x [dict get $buffer_channel vdd] [dict get $bias_channel vdd] [expr {$cell_y + [dict get $channel vdd]}]]
foreach {net x buffers bias cells} $supplies {
    vwire metal1 $x [expr {$buffers - 0.4}] [expr {max($cells, $gate_y) + 0.4}] 0.8
    foreach y [list $buffers $bias $cells] {
        via1 [expr {$x - 0.2}] $y
        via1 [expr {$x + 0.2}] $y
    }
    hwire metal2 $buffers [expr {$x - 0.36}] $last
    hwire metal2 $bias $bias_width [expr {$x + 0.36}]
    hwire metal2 $cells [expr {$x - 0.36}] $column0
}

# gate rails to the straps, inputs out to the left edge, output into cell0
rect metal1 [expr {$vss_x + 0.4}] [expr {$gate_y - 0.24}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.24}]
rect metal1 [expr {$gate_x + 2.66}] [expr {$gate_y + 2.48}] [expr {$vdd_x - 0.4}] [expr {$gate_y + 2.96}]
set ref_y [expr {$gate_y + 1.19}]
set line_en_y [expr {$gate_y + 1.9}]
set a [expr {$gate_x + 1.15}]
set b [expr {$gate_x + 1.61}]
set x [expr {$gate_x + 2.53}]
tie $a $ref_y
via1 $a $ref_y
hwire metal2 $ref_y 0 [expr {$a + 0.16}]
tie $b $ref_y
vwire metal1 $b $ref_y $line_en_y
via1 $b $line_en_y
hwire metal2 $line_en_y 0 [expr {$b + 0.16}]
tie $x $in_y
via1 $x $in_y
hwire metal2 $in_y [expr {$x - 0.16}] [expr {$column0 + 0.3}]

# band buses: the copies over and under the cells joined, then out to the left edge
foreach net {band0 band1 band2} {
    set x [dict get $spine $net]
    set low [expr {$cell_y + [dict get $cell outer_n $net]}]
    set high [expr {$cell_y + [dict get $cell outer_p $net]}]
    hwire metal2 $low [expr {$x - 0.16}] $column0
    hwire metal2 $high 0 $column0
    via1 $x $low
    via1 $x $high
    vwire metal1 $x $low $high
}

# taps: every cell output runs the same way down to its tap buffer, and
# across to the next cell's input
set tap_y [dict get $buffer_channel tap]
set index 0
foreach x $columns next [lrange $columns 1 end] {
    set x [expr {$x + $lane}]
    via1 $x $out_y
    vwire metal1 $x $out_y $tap_y
    via1 $x $tap_y
    if {$next ne ""} {
        via1 $x $in_y
        hwire metal2 $in_y [expr {$x - 0.16}] [expr {$next + 0.3}]

        # named in the top cell, because the benches probe the chain nodes
        box values [format %.3fum $x] [format %.3fum $out_y] [format %.3fum $x] [format %.3fum $out_y]
        label tap$index c metal2
        incr index
    }
}

# ports, in the order of the subcircuit
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
proc edge_pin {name y} {
    pin $name metal2 0 [expr {$y - 0.16}] 0.5 [expr {$y + 0.16}]
}
edge_pin ref $ref_y
edge_pin line_en $line_en_y
edge_pin vctrl [dict get $bias_channel vctrl]
foreach net {band0 band1 band2} {
    edge_pin $net [expr {$cell_y + [dict get $cell outer_p $net]}]
}
edge_pin ifloor [dict get $bias_channel ifloor]
foreach kind {ph cph} offset {1.41 2.55} {
    foreach x [lrange $columns 0 8] index {0 1 2 3 4 5 6 7 8} {
        if {$kind eq "cph" && $index == 0} continue
        set x [expr {$x + 12.85 + $offset}]
        pin $kind$index metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
    }
}
pin vdd metal1 [expr {$vdd_x - 0.4}] 10.0 [expr {$vdd_x + 0.4}] 10.8
pin vss metal1 [expr {$vss_x - 0.4}] 8.0 [expr {$vss_x + 0.4}] 8.8

select top cell
gds write delay_line.gds
quit -noprompt
