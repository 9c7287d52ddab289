# interdigitated groups of the fingers of cells/jq_ifbuf.spice, each a
# finger of the schematic's width
set follow_units 8
set follow_fingers 4
set follow_w 5.0
set follow_l 0.15
set sink_units 20
set sink_fingers 2
set sink_w 10.0
set sink_l 1.0

# finger pitch of the kit's generator at these lengths
set follow_pitch 0.48
set sink_pitch 1.29
set margin 0.5
set line_pitch 0.7

# vertical metal3 straps, x of the left or p one
set out_x 4.0
set vdd_x 10.5
set nbias_x 16.0

source layout/draw.tcl

# one finger of dummy at each end of both rows
set follow_count [expr {$follow_units * $follow_fingers + 2}]
set sink_count [expr {($sink_units + 1) * $sink_fingers + 2}]
set follow_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $follow_w l $follow_l nf $follow_count guard 0]
set sink_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $sink_w l $sink_l nf $sink_count guard 0 botc 0]
set follow_offset [channel_offset $follow_cell nmoslvt]
set sink_offset [channel_offset $sink_cell nfet]

cellname create jq_ifbuf
load jq_ifbuf
snap internal

proc finger_x {index count pitch} {
    expr {($index - ($count - 1) / 2.0) * $pitch}
}

proc strip_x {index count pitch} {
    expr {($index - $count / 2.0) * $pitch}
}

# a source or drain column of the generator, lengthened
proc strip {x y1 y2} {
    area m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

set sink_half [expr {[strip_x $sink_count $sink_count $sink_pitch] + 0.145}]
set half_width [expr {$sink_half + 1.5}]
set edge_x [expr {$half_width - 0.4}]

# vdd rail along the bottom edge
set vdd_rail [expr {$margin + 0.6}]
hline m1 [expr {-$half_width}] $half_width $vdd_rail 1.2
pin vdd m1 -1 [expr {$vdd_rail - 0.6}] 1 [expr {$vdd_rail + 0.6}]

# followers: dummy p n n p p n n p dummy, gates contacted on alternate
# sides, so each side of a unit has its own bar and gate lines
set low_lines [dict create out_p [expr {$vdd_rail + 1.2}] out_n [expr {$vdd_rail + 1.2 + $line_pitch}]]
set follow_bottom [expr {[dict get $low_lines out_n] + 1.0}]
set follow_y [expr {$follow_bottom + $follow_w / 2}]
set follow_top [expr {$follow_y + $follow_w / 2}]
set high_lines [dict create out_p [expr {$follow_top + 0.9}] out_n [expr {$follow_top + 0.9 + $line_pitch}]]
set follow_lines [dict create if_p [expr {$follow_y + 1.5}] vdd $follow_y if_n [expr {$follow_y - 1.5}]]
place $follow_cell 0 [expr {$follow_y - $follow_offset}]

set follow_kinds [abba $follow_units 0]
for {set unit 0} {$unit < $follow_units} {incr unit} {
    set kind [lindex $follow_kinds $unit]
    set first [expr {$unit * $follow_fingers + 1}]
    foreach side {top bottom} start [list $first [expr {$first + 1}]] {
        set left [expr {[finger_x $start $follow_count $follow_pitch] - 0.145}]
        set right [expr {[finger_x [expr {$start + 2}] $follow_count $follow_pitch] + 0.145}]
        set middle [finger_x [expr {$start + 1}] $follow_count $follow_pitch]
        if {$side eq "top"} {
            area m1 $left [expr {$follow_top + 0.16}] $right [expr {$follow_top + 0.39}]
            set level [dict get $high_lines out_$kind]
            vline m1 $middle [expr {$follow_top + 0.16}] [expr {$level + 0.13}] 0.26
        } else {
            area m1 $left [expr {$follow_bottom - 0.39}] $right [expr {$follow_bottom - 0.16}]
            set level [dict get $low_lines out_$kind]
            vline m1 $middle [expr {$level - 0.13}] [expr {$follow_bottom - 0.16}] 0.26
        }
        cut 1 $middle $level
    }
    foreach offset {1 3} {
        cut 1 [strip_x [expr {$first + $offset}] $follow_count $follow_pitch] [dict get $follow_lines if_$kind]
    }
}
for {set index 1} {$index < $follow_count} {incr index 2} {
    cut 1 [strip_x $index $follow_count $follow_pitch] [dict get $follow_lines vdd]
}

# dummies tied to vdd at their gate contact, the left one below and the right one above
set x0 [strip_x 0 $follow_count $follow_pitch]
area m1 [expr {$x0 - 0.115}] [expr {$follow_bottom - 0.39}] [expr {$x0 + $follow_pitch + 0.115}] [expr {$follow_bottom + 0.1}]
set x0 [strip_x [expr {$follow_count - 1}] $follow_count $follow_pitch]
area m1 [expr {$x0 - 0.115}] [expr {$follow_top - 0.1}] [expr {$x0 + $follow_pitch + 0.115}] [expr {$follow_top + 0.39}]

set follow_half [expr {[strip_x $follow_count $follow_count $follow_pitch] + 0.2}]
foreach lines [list $low_lines $high_lines] {
    dict for {net level} $lines {
        hline m2 [expr {-$follow_half}] $follow_half $level 0.4
    }
}
hline m2 [expr {-$edge_x}] $follow_half [dict get $follow_lines if_p] 0.4
hline m2 [expr {-$vdd_x - 0.3}] [expr {$vdd_x + 0.3}] [dict get $follow_lines vdd] 0.4
hline m2 [expr {-$follow_half}] $edge_x [dict get $follow_lines if_n] 0.4

# vss rail between the rows, with the substrate tap of both
set vss_rail [expr {[dict get $high_lines out_n] + 1.2}]
hline m1 [expr {-$half_width}] $half_width $vss_rail 1.2
ptap [expr {-$sink_half}] [expr {$vss_rail - 0.085}] $sink_half [expr {$vss_rail + 0.085}]
pin vss m1 -1 [expr {$vss_rail - 0.6}] 1 [expr {$vss_rail + 0.6}]

# sinks: the p and n units in mirrored abba halves with the nbias diode
# between them, dummies at the ends, gates contacted along the top
set sink_bottom [expr {$vss_rail + 0.9}]
set sink_y [expr {$sink_bottom + $sink_w / 2}]
set sink_top [expr {$sink_y + $sink_w / 2}]
place $sink_cell 0 [expr {$sink_y - $sink_offset}]
set half_row [abba [expr {$sink_units / 2}] 0]
set sink_kinds [list {*}$half_row diode {*}[lreverse $half_row]]
set sink_lines [dict create if_p [list [expr {$sink_y + 3.3}] [expr {$sink_y - 1.1}]] \
    if_n [list [expr {$sink_y + 1.1}] [expr {$sink_y - 3.3}]]]

# sources down into the vss rail
for {set index 1} {$index < $sink_count} {incr index 2} {
    strip [strip_x $index $sink_count $sink_pitch] $vss_rail [expr {$sink_bottom + 0.1}]
}
foreach index [list 0 $sink_count] {
    strip [strip_x $index $sink_count $sink_pitch] $vss_rail [expr {$sink_bottom + 0.1}]
}

# drains to their lines, the diode's up into the gate bar
set reach [dict create if_p {} if_n {}]
foreach kind $sink_kinds unit [lsearch -all $sink_kinds *] {
    set x [strip_x [expr {$unit * $sink_fingers + 2}] $sink_count $sink_pitch]
    if {$kind eq "diode"} {
        strip $x [expr {$sink_top - 0.1}] [expr {$sink_top + 0.3}]
        continue
    }
    foreach level [dict get $sink_lines if_$kind] {
        cut 1 $x $level
    }
    dict lappend reach if_$kind $x
}
set bar_left [expr {[finger_x 1 $sink_count $sink_pitch] - 0.48}]
set bar_right [expr {[finger_x [expr {$sink_count - 2}] $sink_count $sink_pitch] + 0.48}]
set bar_y [expr {$sink_top + 0.38}]
area m1 $bar_left [expr {$sink_top + 0.16}] $bar_right [expr {$sink_top + 0.6}]

# dummy gates tied to the outer sources
foreach sign {-1 1} {
    set x [expr {$sign * [strip_x $sink_count $sink_count $sink_pitch]}]
    set pad [expr {$sign * ([finger_x [expr {$sink_count - 1}] $sink_count $sink_pitch] - 0.48)}]
    strip $x [expr {$sink_top - 0.1}] [expr {$sink_top + 0.39}]
    area m1 [expr {min($x, $pad)}] [expr {$sink_top + 0.16}] [expr {max($x, $pad)}] [expr {$sink_top + 0.39}]
}

dict for {net levels} $sink_lines {
    set xs [dict get $reach $net]
    foreach level $levels {
        if {$net eq "if_p"} {
            hline m2 [expr {-$edge_x}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $level 0.4
        } else {
            hline m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $edge_x $level 0.4
        }
    }
}
set top [expr {$sink_top + 0.6}]

# vertical straps; the two output straps span the same height, so their pins mirror
set if_levels [list {*}[dict values $follow_lines] {*}[concat {*}[dict values $sink_lines]]]
set if_low [expr {[tcl::mathfunc::min {*}$if_levels] - 0.3}]
set if_high [expr {[tcl::mathfunc::max {*}$if_levels] + 0.3}]
set if_middle [expr {($if_low + $if_high) / 2}]
foreach sign {-1 1} side {p n} {
    # outputs of jq_core: bottom edge to both gate lines
    set x [expr {$sign * $out_x}]
    vline m3 $x 0 [expr {[dict get $high_lines out_$side] + 0.3}] 0.4
    cut 2 $x [dict get $low_lines out_$side]
    cut 2 $x [dict get $high_lines out_$side]
    pin out_$side m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6

    # vdd: rail to the follower drains
    set x [expr {$sign * $vdd_x}]
    vline m3 $x [expr {$vdd_rail - 0.3}] [expr {$follow_y + 0.3}] 0.4
    stack $x $vdd_rail 1 3
    cut 2 $x $follow_y

    # buffer outputs at the side edges
    set x [expr {$sign * $edge_x}]
    vline m3 $x $if_low $if_high 0.8
    foreach level [list [dict get $follow_lines if_$side] {*}[dict get $sink_lines if_$side]] {
        cut 2 $x $level
    }
    set outer [expr {$sign * $half_width}]
    set inner [expr {$outer - $sign * 0.8}]
    pin if_$side m3 [expr {min($outer, $inner)}] [expr {$if_middle - 0.5}] [expr {max($outer, $inner)}] [expr {$if_middle + 0.5}]
}

# nbias from the bottom edge up to the gate bar
vline m3 $nbias_x 0 $bar_y 0.4
stack $nbias_x $bar_y 1 3
pin nbias m3 [expr {$nbias_x - 0.2}] 0 [expr {$nbias_x + 0.2}] 0.6

# write
select top cell
puts [format "jq_ifbuf size %.2f x %.2f um" [expr {2 * $half_width}] $top]
finish jq_ifbuf
