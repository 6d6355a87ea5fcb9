set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# sizes from the schematic

proc read_devices {files} {
    set devices [dict create]
    foreach path $files {
        set handle [open $path]
        foreach line [split [read $handle] \n] {
            set line [lindex [split $line {$}] 0]
            if {![regexp -nocase {^\s*(x\w+)\s} $line -> name]} continue
            set params [dict create]
            foreach word [regexp -all -inline {\S+} $line] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                }
            }
            dict set devices [string tolower $name] $params
        }
        close $handle
    }
    return $devices
}

set devices [read_devices [list $root/cells/divider_core.sp $root/cells/mixer.sp $root/cells/feedback.sp]]

proc size {device key} {
    global devices
    return [dict get $devices $device $key]
}

proc finger {device} {
    return [expr {[size $device w] / double([size $device nf])}]
}

# drawing primitives, in um

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc area {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.5}} {
    set y [grid $y]
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    set x [grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Centres are snapped before the half size is added. A via3 drawn 0.315 um
# wide passes Magic's DRC but is written to GDS without a cut.
proc square {layer x y size} {
    set x [grid $x]
    set y [grid $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

set cut {mcon {0.17 li 0.17 m1 0.29} via1 {0.26 m1 0.36 m2 0.36} via2 {0.28 m2 0.38 m3 0.5} via3 {0.32 m3 0.5 m4 0.5}}

proc via {kind x y} {
    global cut
    set sizes [dict get $cut $kind]
    foreach {layer edge} [lrange $sizes 1 end] {
        square $layer $x $y $edge
    }
    square $kind $x $y [lindex $sizes 0]
}

# vias from metal n to metal m (li counts as 0), staggered by 0.5 um along x
proc stack {x y from to {direction 1}} {
    global cut
    set kinds {mcon via1 via2 via3}
    set layers {li m1 m2 m3 m4}
    set here $x
    for {set level $from} {$level < $to} {incr level} {
        set kind [lindex $kinds $level]
        via $kind $here $y
        if {$level + 1 < $to} {
            set next [expr {$here + $direction * 0.5}]
            set size [lindex [dict get $cut $kind] end]
            hwire [lindex $layers [expr {$level + 1}]] $y $here $next $size
            set here $next
        }
    }
    if {$here != $x} {
        hwire [lindex $layers $to] $y $x $here [lindex [dict get $cut [lindex $kinds [expr {$to - 1}]]] end]
    }
}

set port_index 0
proc pin {name layer x y} {
    global port_index
    square $layer $x $y 0.4
    area [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
    port make [incr port_index]
}

proc place {cell x y {flip {}}} {
    area $x $y $x $y
    if {$flip eq {}} {
        getcell $cell child 0 0
    } else {
        getcell $cell child 0 0 $flip
    }
}

# transistor arrays
#
# Fingers of l under 0.26 um are drawn at a pitch of 0.54 um, so that every
# finger has a gate contact at both ends and the fingers of one array can take
# different gates. The generator's guard ring is a tap ring in li with metal 1
# on its top and bottom sides only, so gate straps leave sideways on metal 1.

proc mos {type x y width length fingers args} {
    set params [list w $width l $length nf $fingers viagate 0 viagt 100 viagb 100]
    set half_length [expr {$length / 2.0}]
    if {$fingers > 1 && $length < 0.26} {
        lappend params min_allc 0 min_effl 0.25
        set half_length 0.125
    }
    set cell [magic::gencell_makecell sky130::$type {*}$params {*}$args]
    place $cell $x $y
    set pitch [expr {2 * ($half_length + 0.145)}]
    set contact [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set columns {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend columns [expr {$x + ($j - $fingers / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [expr {$x + ($i + 0.5 - $fingers / 2.0) * $pitch}]
    }
    set core [expr {$fingers * $pitch + 0.29}]
    return [dict create x $x y $y w $width columns $columns gates $gates \
        top [expr {$y + $width / 2.0 + $contact}] \
        bottom [expr {$y - $width / 2.0 - $contact}] \
        ringx [expr {$core / 2.0 + 0.425}] \
        ringy [expr {$width / 2.0 + $contact + 0.51}]]
}

# metal 1 contact on a finger's gate pad, top or bottom
proc gate_contact {array finger side} {
    set x [lindex [dict get $array gates] $finger]
    set y [dict get $array $side]
    square mcon $x $y 0.17
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# gate strap over the chosen fingers, run out to x_end on metal 1
proc gate_strap {array fingers side x_end} {
    set xs {}
    foreach finger $fingers {
        gate_contact $array $finger $side
        lappend xs [lindex [dict get $array gates] $finger]
    }
    set y [dict get $array $side]
    set left [expr {min([tcl::mathfunc::min {*}$xs] - 0.145, $x_end)}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, $x_end)}]
    hwire m1 $y $left $right 0.23
}

# every gate of a tail array strapped top and bottom and joined to its bias pin left of the array
proc bias_gates {array count net y} {
    set all {}
    for {set i 0} {$i < $count} {incr i} {lappend all $i}
    set join [expr {-[dict get $array ringx] - 0.7}]
    gate_strap $array $all top [expr {$join - 0.1}]
    gate_strap $array $all bottom [expr {$join - 0.1}]
    vwire m1 $join [dict get $array bottom] [dict get $array top] 0.23
    pin $net m1 $join $y
}

# dummy gate tied in li to its outer column, which the active finger beside
# it shares, so that gate, drain and source are one net
proc dummy_gate {array finger side column} {
    set gate [lindex [dict get $array gates] $finger]
    set x [lindex [dict get $array columns] $column]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [dict get $array y]
    set edge [expr {$y + $sign * [dict get $array w] / 2.0}]
    set pad [expr {[dict get $array $side] + $sign * 0.085}]
    rect li [expr {$x - 0.085}] $edge [expr {$x + 0.085}] $pad
    rect li [expr {min($x, $gate) - 0.085}] [expr {[dict get $array $side] - 0.085}] [expr {max($x, $gate) + 0.085}] [expr {[dict get $array $side] + 0.085}]
}

# metal 2 strap at height dy over the listed columns, with via1 on each
proc column_strap {array columns dy width {x_from {}} {x_to {}}} {
    set y [expr {[dict get $array y] + $dy}]
    set xs {}
    foreach column $columns {
        set x [lindex [dict get $array columns] $column]
        lappend xs $x
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        square via1 $x $y 0.26
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$x_from ne {}} {set left [expr {min($left, $x_from)}]}
    if {$x_to ne {}} {set right [expr {max($right, $x_to)}]}
    hwire m2 $y $left $right $width
    return $y
}

# via from the ring's metal 1 (top or bottom) up to metal 2
proc ring_tap {array side x} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {[dict get $array y] + $sign * [dict get $array ringy]}]
    via via1 $x $y
    return $y
}

proc indices {list value} {
    return [lsearch -all -exact $list $value]
}

# resistors and capacitors

proc resistor {device x y} {
    set width [format %.2f [size $device w]]
    set kind [string map {. p} [format %.2f $width]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$kind w $width l [size $device l]]
    place $cell $x $y
}

proc capacitor {device x y {flip {}}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w [size $device w] l [size $device l]]
    place $cell $x $y $flip
}

file delete -force divider_core.mag
load divider_core
snap internal

# mixer: tail, rf pair and switching quad, stacked on the axis

set tail [mos sky130_fd_pr__nfet_01v8 0 8.0 [finger xtail] [size xtail l] [size xtail nf]]
set fingers [size xtail nf]
bias_gates $tail $fingers NB_MIX 8.0
set drains {}
set sources {}
for {set j 0} {$j <= $fingers} {incr j} {
    if {$j % 2 == 0} {lappend drains $j} else {lappend sources $j}
}
set tail_y [column_strap $tail $drains 2.5 1.0 -6.2 6.2]
set ground_y [column_strap $tail $sources -2.5 1.0 -11.8 11.8]
foreach x {-11.8 11.8} {via via2 $x $ground_y}

# rf pair: dummy, (rp rn rn rp) x 4, dummy; tail columns shared
set pair_fingers [size xrp nf]
set count [expr {2 * $pair_fingers + 2}]
set rf [mos sky130_fd_pr__nfet_01v8 0 21.0 [finger xrp] [size xrp l] $count]
set nets {SP}
for {set j 1} {$j < $count} {incr j} {
    lappend nets [lindex {SP TAIL SN TAIL} [expr {($j - 1) % 4}]]
}
lappend nets SP
set roles {dummy}
for {set i 1} {$i < $count - 1} {incr i} {
    lappend roles [lindex {p n n p} [expr {($i - 1) % 4}]]
}
lappend roles dummy
set edge [expr {[dict get $rf ringx] + 0.8}]
gate_strap $rf [indices $roles p] top [expr {-$edge}]
gate_strap $rf [indices $roles n] bottom $edge
pin RFP m1 [expr {-$edge + 0.2}] [dict get $rf top]
pin RFN m1 [expr {$edge - 0.2}] [dict get $rf bottom]
column_strap $rf [indices $nets SP] 3.0 1.0
set rf_tail_y [column_strap $rf [indices $nets TAIL] 0 1.0 -6.2 6.2]
column_strap $rf [indices $nets SN] -3.0 1.0

foreach x {-6.0 -3.0 3.0 6.0} {
    via via2 $x $tail_y
    via via2 $x $rf_tail_y
    vwire m3 $x $tail_y $rf_tail_y 0.6
}

# quad: dummy, (q1 q4 q3 q2 q2 q3 q4 q1) x 2, dummy, common centroid
set count [expr {4 * [size xq1 nf] + 2}]
set quad [mos sky130_fd_pr__nfet_01v8 0 34.0 [finger xq1] [size xq1 l] $count]
set nets {SP}
for {set j 1} {$j < $count} {incr j} {
    lappend nets [lindex {SP DIVP SN DIVN SP DIVN SN DIVP} [expr {($j - 1) % 8}]]
}
lappend nets SP
set roles {dummy}
for {set i 1} {$i < $count - 1} {incr i} {
    lappend roles [lindex {LOP LON LOP LON LON LOP LON LOP} [expr {($i - 1) % 8}]]
}
lappend roles dummy
set edge [expr {[dict get $quad ringx] + 0.8}]
gate_strap $quad [indices $roles LOP] top [expr {-$edge}]
gate_strap $quad [indices $roles LON] bottom $edge
set lo_y(P) [dict get $quad top]
set lo_y(N) [dict get $quad bottom]
set div_y(P) [column_strap $quad [indices $nets DIVP] 3.6 0.9 -17.7]
set quad_sp [column_strap $quad [indices $nets SP] 1.2 0.9]
set quad_sn [column_strap $quad [indices $nets SN] -1.2 0.9]
set div_y(N) [column_strap $quad [indices $nets DIVN] -3.6 0.9 {} 17.7]
pin DIVP m2 -7.0 $div_y(P)
pin DIVN m2 7.0 $div_y(N)

foreach {x from to} [list -4.5 24.0 $quad_sp 4.5 24.0 $quad_sp -1.5 18.0 $quad_sn 1.5 18.0 $quad_sn] {
    via via2 $x $from
    via via2 $x $to
    vwire m3 $x $from $to 0.6
}

foreach array [list $rf $quad] {
    set last [expr {[llength [dict get $array gates]] - 1}]
    dummy_gate $array 0 bottom 0
    dummy_gate $array $last top [expr {$last + 1}]
}

# ring ties: metal 1 bars between the stacked tap rings, all VSSA
proc ring_bars {lower upper xs} {
    set from [expr {[dict get $lower y] + [dict get $lower ringy]}]
    set to [expr {[dict get $upper y] - [dict get $upper ringy]}]
    foreach x $xs {vwire m1 $x $from $to 0.5}
}
ring_bars $tail $rf {-4.0 4.0}
ring_bars $rf $quad {-4.0 4.0}
foreach x {-11.8 11.8} {
    set ring [expr {[dict get $tail y] - [dict get $tail ringy]}]
    set end [expr {$x < 0 ? -[dict get $tail ringx] + 0.3 : [dict get $tail ringx] - 0.3}]
    stack $end $ring 1 3 [expr {$x < 0 ? -1 : 1}]
    hwire m3 $ring $end $x 0.5
}

# lag pair: two arrays, (p n n p) and (n p p n), so that LAGP and LAGN see the same diffusion
set lag_width [finger xlagp]
set lag_nf [size xlagp nf]
set lag_left [mos sky130_fd_pr__nfet_01v8 -2.2 45.0 $lag_width [size xlagp l] $lag_nf]
set lag_right [mos sky130_fd_pr__nfet_01v8 2.2 45.0 $lag_width [size xlagp l] $lag_nf]
set drain {p LAGN n LAGP}
foreach array [list $lag_left $lag_right] pattern {{p n n p} {n p p n}} {
    set roles {}
    for {set i 0} {$i < $lag_nf} {incr i} {lappend roles [lindex $pattern [expr {$i % 4}]]}
    set nets {}
    for {set j 0} {$j <= $lag_nf} {incr j} {
        if {$j % 2} {
            lappend nets LAGTAIL
        } else {
            lappend nets [dict get $drain [lindex $roles [expr {min($j, $lag_nf - 1)}]]]
        }
    }
    gate_strap $array [indices $roles p] top -4.8
    gate_strap $array [indices $roles n] bottom 4.8
    set lag_y(N) [column_strap $array [indices $nets LAGN] 1.5 0.6 -2.2 10.0]
    set lag_tail_y [column_strap $array [indices $nets LAGTAIL] 0 0.6 -2.2 2.2]
    set lag_y(P) [column_strap $array [indices $nets LAGP] -1.5 0.6 -10.0 2.2]
}
set gate_y(P) [dict get $lag_left top]
set gate_y(N) [dict get $lag_left bottom]
ring_bars $quad $lag_left {-2.2}
ring_bars $quad $lag_right {2.2}

# current sinks: xsp, xlagtail and xsn in one array on NB_FB, sources shared
set sink_nf [size xsp nf]
set lag_tail_nf [size xlagtail nf]
set count [expr {2 * $sink_nf + $lag_tail_nf}]
set sinks [mos sky130_fd_pr__nfet_01v8 0 58.0 [finger xlagtail] [size xlagtail l] $count]
set nets {}
for {set j 0} {$j <= $count} {incr j} {
    if {$j <= $sink_nf} {
        lappend nets [expr {($sink_nf - $j) % 2 ? "FOLP" : "VSSA"}]
    } elseif {$j >= $sink_nf + $lag_tail_nf} {
        lappend nets [expr {($j - $sink_nf - $lag_tail_nf) % 2 ? "FOLN" : "VSSA"}]
    } else {
        lappend nets [expr {($j - $sink_nf) % 2 ? "LAGTAIL" : "VSSA"}]
    }
}
bias_gates $sinks $count NB_FB 58.0
set fol_y [column_strap $sinks [indices $nets FOLP] 3.0 1.0 -9.0]
column_strap $sinks [indices $nets FOLN] 3.0 1.0 {} 9.0
set sink_tail_y [column_strap $sinks [indices $nets LAGTAIL] 3.0 1.0]
set ground_y [column_strap $sinks [indices $nets VSSA] -3.0 1.0 -11.8 11.8]
foreach x {-11.8 11.8} {via via2 $x $ground_y}
foreach x {-2.2 2.2} {
    via via2 $x $lag_tail_y
    via via2 $x $sink_tail_y
    vwire m3 $x $lag_tail_y $sink_tail_y 0.6
}
ring_bars $lag_left $sinks {-2.2}
ring_bars $lag_right $sinks {2.2}

# followers: lvt, body to source, each in its own p-well over deep n-well

set follower_y 71.5
set rail_y 78.5
foreach s {-1 1} side {P N} {
    set x [expr {$s * 6.4}]
    set width [finger xfp]
    set fingers [size xfp nf]
    set half_x [expr {($fingers * 0.54 + 0.29) / 2.0 + 0.51 + 0.4 + 1.03}]
    set half_y [expr {$width / 2.0 + 0.785 + 0.085 + 0.4 + 1.03}]
    # n-well ring 1.43 um wide, 0.4 um outside and 1.03 um inside the deep n-well's edge
    rect dnwell [expr {$x - $half_x}] [expr {$follower_y - $half_y}] [expr {$x + $half_x}] [expr {$follower_y + $half_y}]
    area $x $follower_y $x $follower_y
    set ring [dict merge $sky130::ruleset [dict create sub_type dnwell guard_sub_type nwell \
        guard_sub_surround 0.63 plus_diff_type nsd plus_contact_type nsc viagt 100 \
        glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 full_metal 1 viagb 0 viagl 0 viagr 0]]
    sky130::guard_ring [expr {2 * ($half_x - 0.315)}] [expr {2 * ($half_y - 0.315)}] $ring
    set well_top [expr {$follower_y + $half_y - 0.315}]
    stack $x $well_top 1 3 $s
    vwire m3 $x $well_top $rail_y 0.6

    set follower [mos sky130_fd_pr__nfet_01v8_lvt $x $follower_y $width [size xfp l] $fingers]
    set all {}
    set sources {}
    set drains {}
    for {set i 0} {$i < $fingers} {incr i} {lappend all $i}
    for {set j 0} {$j <= $fingers} {incr j} {
        if {$j % 2} {lappend drains $j} else {lappend sources $j}
    }
    set join [expr {$x + $s * ([dict get $follower ringx] + 0.6)}]
    gate_strap $follower $all top [expr {$s * 10.0}]
    gate_strap $follower $all bottom [expr {$join + $s * 0.1}]
    vwire m1 $join [dict get $follower bottom] [dict get $follower top] 0.23
    set top [dict get $follower top]
    stack [expr {$s * 10.0}] $top 1 3 $s
    vwire m3 [expr {$s * 10.0}] $lag_y($side) $top 0.6
    via via2 [expr {$s * 10.0}] $lag_y($side)

    set y [column_strap $follower $drains 1.2 0.8 [expr {min($x, $s * 3.0)}] [expr {max($x, $s * 3.0)}]]
    via via2 [expr {$s * 3.0}] $y
    vwire m3 [expr {$s * 3.0}] $y $rail_y 0.6
    set y [column_strap $follower $sources -1.2 0.8 [expr {min($x, $s * 9.0)}] [expr {max($x, $s * 9.0)}]]
    via via2 [expr {$s * 9.0}] $y
    set body [expr {$follower_y - [dict get $follower ringy]}]
    stack [expr {$x + $s * 1.3}] $body 1 3 $s
    hwire m3 $body [expr {$x + $s * 1.3}] [expr {$s * 9.0}] 0.5
    via via2 [expr {$s * 9.0}] $fol_y
    vwire m3 [expr {$s * 9.0}] $fol_y 77.0 0.6
    via via3 [expr {$s * 9.0}] 77.0
}
hwire m3 $rail_y -35.4 35.4 1.0
pin VDDA m3 0 $rail_y

# sides: resistors in a column beside the axis, capacitors outside them

proc resistor_half {device} {
    return [expr {[size $device l] / 2.0 + 2.82}]
}

proc head {device y end} {
    set offset [expr {[size $device l] / 2.0 + 0.9975}]
    return [expr {$end eq "top" ? $y + $offset : $y - $offset}]
}

proc link {y x_head x_trunk} {
    via via1 $x_head $y
    via via2 $x_trunk $y
    hwire m2 $y $x_head $x_trunk 0.5
}

proc cap_size {device} {
    return [list [expr {[size $device w] + 1.86}] [expr {[size $device l] + 0.4}]]
}

# returns the top plate's centre and half size, and the contact strip's centre
proc cap_place {device s edge bottom strip} {
    lassign [cap_size $device] width height
    set x [expr {$s * ($edge - $width / 2.0)}]
    set y [expr {$bottom + $height / 2.0}]
    set inner [expr {$strip eq "inner"}]
    set flip [expr {($s < 0) == $inner ? {} : {h}}]
    capacitor $device $x $y $flip
    set toward [expr {$inner ? $s : -$s}]
    return [dict create x [expr {$x + $toward * 0.73}] y $y \
        half_x [expr {[size $device w] / 2.0 - 0.195}] half_y [expr {[size $device l] / 2.0 - 0.195}] \
        strip [expr {$x - $toward * ($width / 2.0 - 0.26)}] \
        low [expr {$y - $height / 2.0}] high [expr {$y + $height / 2.0}] \
        inner_edge [expr {$s * ($edge - $width)}] outer_edge [expr {$s * $edge}]]
}

set ground_x 11.8
set mid_x 29.0
set mid_centre 10.0
set mid_y -0.4
set supply_x 35.6
set folded_x 36.8
set column_x 15.0
# the lattice crossings run between the sinks' straps at 55 and 61 um
set lattice_floor 51.5
set div_x 17.3

foreach s {-1 1} side {P N} {
    set lower [string tolower $side]
    set column [expr {$s * $column_x}]
    set div_trunk [expr {$s * $div_x}]
    set supply [expr {$s * $supply_x}]

    # resistor column
    set y 24.9
    foreach name {rl load laginp lagload} device [list xrl$lower xload$lower xlagin$lower xlagload$lower] {
        set half [resistor_half $device]
        set centre($name) [expr {$y + $half}]
        resistor $device $column $centre($name)
        set y [expr {$y + 2 * $half + 0.4}]
    }

    # DIV: quad strap, load, lag input resistor and pole capacitor
    set div_low [head xload$lower $centre(load) bottom]
    set div_high [head xlagin$lower $centre(laginp) bottom]
    via via2 $div_trunk $div_y($side)
    link $div_low $column $div_trunk
    link $div_high $column $div_trunk
    link [head xload$lower $centre(load) top] $column $supply
    link [head xlagload$lower $centre(lagload) top] $column $supply

    # capacitors, from the bottom: coupling, pole, lag input, lag output
    set cc [cap_place xcc$lower $s 34.0 [expr {33.0 - [lindex [cap_size xcc$lower] 1] / 2.0}] inner]
    set pole [cap_place xpole$lower $s 34.0 [expr {[dict get $cc high] + 1.2}] outer]
    set lagin [cap_place xlagcin$lower $s 33.4 [expr {max([dict get $pole high] + 1.2, $lattice_floor)}] outer]
    set lagout [cap_place xlagc$lower $s 34.0 [expr {[dict get $lagin high] + 1.2}] outer]

    set pole_y [expr {min($div_high - 0.6, [dict get $pole y] + [dict get $pole half_y] - 0.5)}]
    vwire m3 $div_trunk [expr {min($div_y($side), $div_low)}] [expr {max($div_high, $pole_y)}] 0.6
    via via3 $div_trunk $pole_y
    hwire m4 $pole_y $div_trunk [dict get $pole x] 0.8

    foreach cap [list $pole $lagout] {
        rect m3 [dict get $cap outer_edge] [dict get $cap low] [expr {$supply + $s * 0.4}] [dict get $cap high]
    }

    # GATE: lag pair strap, lag input resistor, lag input capacitor
    set gate_head [head xlagin$lower $centre(laginp) top]
    stack [expr {$s * 4.8}] $gate_y($side) 1 3 $s
    vwire m3 [expr {$s * 4.8}] $gate_y($side) $gate_head 0.6
    via via2 [expr {$s * 4.8}] $gate_head
    via via1 $column $gate_head
    hwire m2 $gate_head [expr {$s * 4.8}] $div_trunk 0.5
    via via2 $div_trunk $gate_head
    set gate_up [expr {$gate_head + 0.6}]
    vwire m3 $div_trunk $gate_head $gate_up 0.5
    via via3 $div_trunk $gate_up
    vwire m4 $div_trunk $gate_up [dict get $lagin y] 0.6
    hwire m4 [dict get $lagin y] $div_trunk [dict get $lagin x] 0.6

    # the lag input capacitor's bottom plate is taken out on its contact side,
    # because metal 3 within 1.34 um of a MiM cap must be its own plate (capm.11)
    set bridge [expr {$s < 0 ? 57.6 : 56.4}]
    if {[dict get $lagin low] > $bridge - 0.6 || [dict get $lagin high] < $bridge + 0.6} {
        error "xlagcin$lower does not reach the lattice crossing at $bridge um"
    }
    set tap [expr {$s * 34.2}]
    rect m3 [dict get $lagin outer_edge] [expr {$bridge - 0.5}] [expr {$tap + $s * 0.25}] [expr {$bridge + 0.5}]
    via via2 $tap $bridge
    set lattice($side) $bridge

    # LAG: lag pair strap, lag load, lag output capacitor, follower gate
    link [head xlagload$lower $centre(lagload) bottom] $column [expr {$s * 10.0}]
    set lag_cap_y [dict get $lagout y]
    via via3 [expr {$s * 10.0}] $lag_cap_y
    hwire m4 $lag_cap_y [expr {$s * 10.0}] [dict get $lagout x] 0.8

    # LO: quad strap, coupling capacitor strip, R_lo
    set strip [dict get $cc strip]
    stack [expr {$s * 6.3}] $lo_y($side) 1 4 $s
    hwire m4 $lo_y($side) [expr {$s * 6.3}] $strip 0.6
    set rl_top [head xrl$lower $centre(rl) top]
    stack $column $rl_top 1 4 $s
    hwire m4 $rl_top $column $strip 0.6
    vwire m4 $strip [expr {min($rl_top, $lo_y($side)) - 0.3}] [expr {max($rl_top, $lo_y($side)) + 0.3}] 0.48

    # FOL: follower source down the outside to the coupling capacitor's top plate
    set folded [expr {$s * $folded_x}]
    hwire m4 77.0 [expr {$s * 9.0}] $folded 0.8
    vwire m4 $folded [dict get $cc y] 77.0 0.8
    hwire m4 [dict get $cc y] $folded [dict get $cc x] 0.8

    # precharge switches across R_lo
    set switch_y 21.0
    set pn [mos sky130_fd_pr__nfet_01v8 $column $switch_y [finger xpn$lower] [size xpn$lower l] [size xpn$lower nf]]
    set pp_x [expr {$s * 21.5}]
    set pp [mos sky130_fd_pr__pfet_01v8 $pp_x $switch_y [finger xpp$lower] [size xpp$lower l] [size xpp$lower nf]]
    set lo_strap [expr {$switch_y + 0.8}]
    set vlocm_strap [expr {$switch_y - 0.8}]
    column_strap $pn {0} 0.8 0.6 [expr {min($column, $pp_x)}] [expr {max($column, $pp_x)}]
    column_strap $pn {1} -0.8 0.6 [expr {min($column, $pp_x)}] [expr {max($column, $pp_x)}]
    column_strap $pp {1} 0.8 0.6
    column_strap $pp {0 2} -0.8 0.6
    stack $strip $lo_strap 2 4 $s
    vwire m4 $strip $lo_strap [expr {[dict get $cc low] + 0.5}] 0.48

    set vlocm_head [head xrl$lower $centre(rl) bottom]
    stack $column $vlocm_head 1 3 [expr {-$s}]
    vwire m3 $column 1.6 $vlocm_head 0.6
    via via2 $column $vlocm_strap
    via via2 $column 1.6

    set pre_x [expr {$s * 13.3}]
    gate_strap $pn {0} bottom $pre_x
    stack $pre_x [dict get $pn bottom] 1 3 $s
    vwire m3 $pre_x 0.4 [dict get $pn bottom] 0.6
    via via2 $pre_x 0.4
    set preb_x [expr {$s * 23.5}]
    gate_strap $pp {0 1} bottom $preb_x
    stack $preb_x [dict get $pp bottom] 1 3 $s
    vwire m3 $preb_x 1.0 [dict get $pp bottom] 0.6
    via via2 $preb_x 1.0

    set well [ring_tap $pp top $pp_x]
    hwire m2 $well $pp_x $supply 0.5
    via via2 $supply $well
    set ground [ring_tap $pn top [expr {$column - $s * 0.5}]]
    hwire m2 $ground [expr {$column - $s * 0.5}] [expr {$s * $ground_x}] 0.5
    via via2 [expr {$s * $ground_x}] $ground

    # differential half of the coupling resistance: LO to the mid net, in the free corner below the switches
    set rd_x [expr {$s * $mid_x}]
    resistor xrd$lower $rd_x $mid_centre
    set rd_top [head xrd$lower $mid_centre top]
    stack $rd_x $rd_top 1 3 $s
    vwire m3 $rd_x $rd_top $lo_strap 0.6
    via via3 $rd_x $lo_strap
    hwire m4 $lo_strap $strip $rd_x 0.6
    set rd_bottom [head xrd$lower $mid_centre bottom]
    via via1 $rd_x $rd_bottom
    vwire m2 $rd_x $mid_y $rd_bottom 0.5

    # supply trunks
    vwire m3 [expr {$s * $ground_x}] 2.0 56.0 0.8
    vwire m3 $supply $well $rail_y 0.8
}

# lag input lattice: each bottom plate crosses on metal 2 to the other side's DIV,
# which rises on metal 3 beside that side's DIV trunk
foreach s {-1 1} side {P N} {
    set riser [expr {-$s * ($div_x + 1.7)}]
    hwire m2 $div_high [expr {-$s * $div_x}] $riser 0.5
    via via2 $riser $div_high
    vwire m3 $riser $div_high $lattice($side) 0.6
    via via2 $riser $lattice($side)
    hwire m2 $lattice($side) [expr {$s * 34.2}] $riser 0.5
}

hwire m2 $mid_y [expr {-$mid_x}] $mid_x 0.5
hwire m2 0.4 -13.3 13.3 0.4
hwire m2 1.0 -23.5 23.5 0.4
hwire m2 1.6 -15.0 15.0 0.4
pin PRE m2 0 0.4
pin PREB m2 0 1.0
pin VLOCM m2 0 1.6
pin VSSA m3 -11.8 30.0

# kick on DIVP, beside the quad
set kick [mos sky130_fd_pr__nfet_01v8 -8.5 31.0 [finger xkick] [size xkick l] [size xkick nf]]
gate_strap $kick {0} top -10.2
pin KICK m1 -10.0 [dict get $kick top]
set y [column_strap $kick {0} 1.0 0.5 -9.3]
vwire m2 -9.3 $y $div_y(P) 0.5
set y [column_strap $kick {1} -1.0 0.5 {} -7.2]
set ring [expr {[dict get $kick y] - [dict get $kick ringy]}]
hwire m1 $ring -8.5 [expr {-[dict get $quad ringx] + 0.3}] 0.23
via via1 -7.2 $ring
vwire m2 -7.2 $ring $y 0.5

writeall force
gds write divider_core.gds
quit -noprompt
