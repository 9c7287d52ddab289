# sizes, named as in cells/make_cells.tcl
set gm_units 20
set gm_w 2.5
set gm_l 0.25
set bleed_units 20
set bleed_w 2.0
set bleed_l 0.5
set sw_units 8
set sw_w 3.5
set seg_l 1.8
set cc_side 30.0
set rbias_l 42.6
set cvgm_side 32.0
set cf_side 27.0

# pitches
set gm_pitch 2.0
set bleed_pitch [expr {$bleed_l + 0.9}]
set sw_pitch 1.1
set load_pitch 2.0
set lane_pitch 2.3
set margin 1.0

# vertical metal3 straps, x of the left or p one
set d_x 2.0
set out_x 4.0
set vdd_x 6.5
set lo_x 12.5
set vbleed_x 15.0
set g_x 20.0

# drawing helpers shared by the block scripts
source layout/draw.tcl

# devices from the kit's generators
set gm_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $gm_w l $gm_l nf 1 guard 0 botc 0]
set sw_upper_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $sw_w l 0.15 nf 1 guard 0 topc 0]
set sw_lower_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $sw_w l 0.15 nf 1 guard 0 botc 0]
set bleed_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $bleed_w l $bleed_l nf 1 guard 0 botc 0]
set seg_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $seg_l guard 0]
set rbias_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $rbias_l guard 0]
set cc_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side]
set cvgm_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cvgm_side l $cvgm_side]
set cf_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cf_side l $cf_side]

set gm_offset [channel_offset $gm_cell nfet]
set sw_upper_offset [channel_offset $sw_upper_cell nfet]
set sw_lower_offset [channel_offset $sw_lower_cell nfet]
set bleed_offset [channel_offset $bleed_cell pfet]

cellname create jq_core
load jq_core
snap internal

# capacitor row; the decoupling capacitor is turned so that its bottom plate
# contact lies along the top and both input capacitors see the same edge
set cap_base [expr {$margin + 1.2}]
set cvgm_y [expr {$cap_base + $cvgm_side / 2 + 0.2}]
set cc_y [expr {$cap_base + $cc_side / 2 + 0.2}]
set cc_x [expr {$cvgm_side / 2 + 1.54 + 1.66 + $cc_side / 2}]
set cap_top [expr {max($cvgm_y + $cvgm_side / 2 + 1.66, $cap_base + $cc_side + 0.4)}]
set cc_top [expr {$cap_base + $cc_side + 0.4}]
place $cvgm_cell 0 [expr {$cvgm_y + 0.73}] 270
mim $cc_cell $cc_side [expr {-$cc_x}] $cc_y
mim $cc_cell $cc_side $cc_x $cc_y 1
set half_width [expr {$cc_x + $cc_side / 2 + 0.2 + $margin}]

# rf and vgm leave at the bottom on their top plates
foreach {name x y side} [list rf_p [expr {-$cc_x}] $cc_y $cc_side vgm 0 $cvgm_y $cvgm_side rf_n $cc_x $cc_y $cc_side] {
    set plate_bottom [expr {$y - $side / 2 + 0.195}]
    area m4 [expr {$x - 1}] 0 [expr {$x + 1}] [expr {$plate_bottom + 1}]
    pin $name m4 [expr {$x - 1}] 0 [expr {$x + 1}] 0.6
}

# gate bias resistors, two lanes under the capacitor row
set rb_half [expr {[body_half $rbias_l] + 2.16}]
set rb_x [expr {0.8 + $rb_half}]
set lane2 [expr {$cap_top - 1.5}]
set lane1 [expr {$lane2 - $lane_pitch}]
foreach y [list $lane1 $lane2] {
    place $rbias_cell [expr {-$rb_x}] $y 90
    place $rbias_cell $rb_x $y 90
}
set rb_inner [expr {$rb_x - $rb_half + 0.03}]
set rb_outer [expr {$rb_x + $rb_half - 0.03}]

# vgm joins both first resistors under the vss bottom plate and climbs to the
# top plate below the capacitor, clear of the dielectric
set vgm_tap [expr {$cap_base - 1.6}]
area m1 [expr {-$rb_inner - 1.5}] [expr {$lane1 - 0.5}] [expr {$rb_inner + 1.5}] [expr {$lane1 + 0.5}]
area m1 -0.3 [expr {$vgm_tap - 0.2}] 0.3 $lane1
stack 0 $vgm_tap 1 4

foreach sign {-1 1} side {p n} {
    # gb joint at the outer ends
    area m1 [expr {$sign * ($rb_outer - 1.9)}] [expr {$lane1 - 0.5}] [expr {$sign * $rb_outer}] [expr {$lane2 + 0.5}]

    # g from the second resistor to the gate strap
    set joint [expr {$sign * ($rb_inner + 1.0)}]
    cut 1 $joint $lane2
    hline m2 [expr {min($joint, $sign * $g_x)}] [expr {max($joint, $sign * $g_x)}] $lane2 0.4
    cut 2 [expr {$sign * $g_x}] $lane2
}

# gm array, each unit over its own degeneration segment
set seg_half [body_half $seg_l]
set gm_count [expr {$gm_units + 2}]
set gm_xs [row_x $gm_count $gm_pitch]
set gm_left [expr {[lindex $gm_xs 0] - 0.7}]
set gm_right [expr {[lindex $gm_xs end] + 0.7}]
set y [expr {$cap_top + 0.5}]
set gm_rails {}
set gm_lines {}
for {set row 0} {$row < 2} {incr row} {
    set base $y
    set y_res [expr {$base + 0.985 + $seg_half + 2.16}]
    set y_fet [expr {$y_res + $seg_half + 2.16 + 0.8 + $gm_w / 2}]
    set d_hi [expr {$y_fet + $gm_w / 2 - 0.3}]
    set d_lo [expr {$y_fet - $gm_w / 2 + 0.3}]
    set g_lo [expr {$y_fet + $gm_w / 2 + 0.94}]
    set g_hi [expr {$g_lo + 0.7}]
    if {$row == 0} {
        set line [dict create d_p $d_hi d_n $d_lo g_p $g_lo g_n $g_hi]
    } else {
        set line [dict create d_n $d_hi d_p $d_lo g_n $g_lo g_p $g_hi]
    }
    lappend gm_lines $line
    lappend gm_rails [expr {$base + 0.3}]

    # substrate rail
    ptap $gm_left [expr {$base + 0.215}] $gm_right [expr {$base + 0.385}]
    area m1 [expr {$gm_left - 0.3}] $base [expr {$gm_right + 0.3}] [expr {$base + 0.6}]

    foreach x $gm_xs kind [list dummy {*}[abba $gm_units $row] dummy] {
        place $seg_cell $x $y_res
        place $gm_cell $x [expr {$y_fet - $gm_offset}]
        area m1 [expr {$x - $gm_l / 2 - 0.26}] [expr {$y_res + $seg_half + 1.0}] [expr {$x - $gm_l / 2 - 0.03}] [expr {$y_fet - $gm_w / 2 + 0.1}]
        area m1 [expr {$x - 0.655}] [expr {$base + 0.3}] [expr {$x + 0.655}] [expr {$y_res - $seg_half - 1.0}]
        if {$kind eq "dummy"} {
            area m1 [expr {$x - 0.655}] [expr {$y_res - $seg_half - 1.0}] [expr {$x + 0.655}] [expr {$y_fet + $gm_w / 2 + 0.39}]
            continue
        }
        cut 1 [expr {$x + $gm_l / 2 + 0.145}] [dict get $line d_$kind]
        set g [dict get $line g_$kind]
        area m1 [expr {$x - 0.145}] [expr {$y_fet + $gm_w / 2 + 0.2}] [expr {$x + 0.145}] [expr {$g + 0.13}]
        cut 1 $x $g
    }
    dict for {net level} $line {
        hline m2 [expr {$gm_left + 0.1}] [expr {$gm_right - 0.1}] $level 0.4
    }
    set y [expr {$g_hi + 0.15 + 0.6}]
}

# closing rail, so the top gate line of every row has the same neighbour
ptap $gm_left [expr {$y + 0.215}] $gm_right [expr {$y + 0.385}]
area m1 [expr {$gm_left - 0.3}] $y [expr {$gm_right + 0.3}] [expr {$y + 0.6}]
lappend gm_rails [expr {$y + 0.3}]
set gm_top [expr {$y + 0.6}]

# vss rail reaches both edges for the port
set rail0 [lindex $gm_rails 0]
area m1 [expr {-$half_width}] [expr {$rail0 - 0.3}] $half_width [expr {$rail0 + 0.3}]
pin vss m1 [expr {-$half_width}] [expr {$rail0 - 0.3}] [expr {-$half_width + 1}] [expr {$rail0 + 0.3}]

# bleed sources in one n-well
set bleed_count [expr {$bleed_units + 2}]
set bleed_xs [row_x $bleed_count $bleed_pitch]
set bleed_left [expr {[lindex $bleed_xs 0] - 0.7}]
set bleed_right [expr {[lindex $bleed_xs end] + 0.7}]
set y [expr {$gm_top + 0.9}]
set well_bottom [expr {$y - 0.3}]
set bleed_rails {}
set bleed_lines {}
set vbleed_lines {}
for {set row 0} {$row < 2} {incr row} {
    set base $y
    set y_fet [expr {$base + 1.2 + $bleed_w / 2}]
    set d_hi [expr {$y_fet + $bleed_w / 2 - 0.4}]
    set d_lo [expr {$y_fet - $bleed_w / 2 + 0.4}]
    set vb [expr {$y_fet + $bleed_w / 2 + 0.985}]
    if {$row == 0} {
        set line [dict create d_p $d_hi d_n $d_lo]
    } else {
        set line [dict create d_n $d_hi d_p $d_lo]
    }
    lappend bleed_lines $line
    lappend bleed_rails [expr {$base + 0.3}]
    lappend vbleed_lines $vb

    ntap $bleed_left [expr {$base + 0.215}] $bleed_right [expr {$base + 0.385}]
    area m1 [expr {$bleed_left - 0.3}] $base [expr {$bleed_right + 0.3}] [expr {$base + 0.6}]

    foreach x $bleed_xs kind [list dummy {*}[abba $bleed_units $row] dummy] {
        place $bleed_cell $x [expr {$y_fet - $bleed_offset}]
        area m1 [expr {$x - $bleed_l / 2 - 0.26}] [expr {$base + 0.3}] [expr {$x - $bleed_l / 2 - 0.03}] [expr {$y_fet - $bleed_w / 2 + 0.1}]
        if {$kind eq "dummy"} {
            area m1 [expr {$x - $bleed_l / 2 - 0.3}] [expr {$base + 0.3}] [expr {$x + $bleed_l / 2 + 0.3}] [expr {$y_fet + $bleed_w / 2 + 0.435}]
            continue
        }
        cut 1 [expr {$x + $bleed_l / 2 + 0.145}] [dict get $line d_$kind]
        area m1 [expr {$x - 0.145}] [expr {$y_fet + $bleed_w / 2 + 0.3}] [expr {$x + 0.145}] [expr {$vb + 0.13}]
        cut 1 $x $vb
    }
    dict for {net level} $line {
        hline m2 [expr {$bleed_left + 0.1}] [expr {$bleed_right - 0.1}] $level 0.4
    }
    set y [expr {$vb + 0.15 + 0.5}]
    set well_top [expr {$y_fet + $bleed_w / 2 + 0.5}]
}
area nwell [expr {$bleed_left - 0.5}] $well_bottom [expr {$bleed_right + 0.5}] $well_top
set bleed_top [expr {$y - 0.5}]

# vbleed leaves on the right, between the gm array and the filter capacitor
set vbleed_exit [expr {$gm_top + 0.45}]
foreach vb $vbleed_lines {
    hline m2 [expr {$bleed_left + 0.1}] [expr {$vbleed_x + 0.3}] $vb 0.4
    cut 2 $vbleed_x $vb
}
vline m3 $vbleed_x $vbleed_exit [lindex $vbleed_lines end] 0.4
cut 2 $vbleed_x $vbleed_exit
hline m2 $vbleed_x $half_width $vbleed_exit 0.4
pin vbleed m2 [expr {$half_width - 1}] [expr {$vbleed_exit - 0.15}] $half_width [expr {$vbleed_exit + 0.15}]

# switching quad, two rows with the lo lines between them
set sw_count [expr {2 * $sw_units + 2}]
set sw_xs [row_x $sw_count $sw_pitch]
set half_row {}
for {set i 0} {$i < $sw_units} {incr i} {
    lappend half_row [lindex {a b c d} [expr {$i % 4}]]
}
set upper [list dummy {*}$half_row {*}[lreverse $half_row] dummy]
set lower [lmap kind $upper {dict get {a c b d c a d b dummy dummy} $kind}]
set switch [dict create a {out_p lo_gp d_p} b {out_n lo_gn d_p} c {out_n lo_gp d_n} d {out_p lo_gn d_n}]

set y_q2 [expr {$bleed_top + 0.8 + 0.5 + $sw_w / 2 + 0.44}]
set y_q1 [expr {$y_q2 + $sw_w + 2.58}]
set lo_gn_y [expr {$y_q2 + $sw_w / 2 + 0.94}]
set lo_gp_y [expr {$lo_gn_y + 0.7}]
set outer [expr {$sw_w / 2 - 0.55}]
set inner [expr {$outer / 3}]
# drains outside and outputs inside, with the outputs swapped between the
# rows. Each drain then lies beside each output once, and both outputs are
# equally far from the lo lines.
set q_lines [list \
    [dict create d_p [expr {$y_q1 + $outer}] out_p [expr {$y_q1 + $inner}] out_n [expr {$y_q1 - $inner}] d_n [expr {$y_q1 - $outer}]] \
    [dict create d_n [expr {$y_q2 + $outer}] out_p [expr {$y_q2 + $inner}] out_n [expr {$y_q2 - $inner}] d_p [expr {$y_q2 - $outer}]]]
set lo_y [dict create lo_gp $lo_gp_y lo_gn $lo_gn_y]
set sw_left [expr {[lindex $sw_xs 0] - 0.5}]
set sw_right [expr {[lindex $sw_xs end] + 0.5}]
set qtap_x [expr {[lindex $sw_xs end] + 0.365 + 0.9}]

foreach x $sw_xs top $upper bottom $lower {
    place $sw_upper_cell $x [expr {$y_q1 - $sw_upper_offset}]
    place $sw_lower_cell $x [expr {$y_q2 - $sw_lower_offset}]
    area m1 [expr {$x - 0.145}] [expr {$y_q2 + $sw_w / 2 + 0.2}] [expr {$x + 0.145}] [expr {$y_q1 - $sw_w / 2 - 0.2}]
    if {$top eq "dummy"} {
        foreach y [list $y_q1 $y_q2] {
            area m1 [expr {$x - 0.42}] [expr {$y - $sw_w / 2 - 0.39}] [expr {$x + 0.42}] [expr {$y + $sw_w / 2 + 0.39}]
            set toward [expr {$x < 0 ? -$qtap_x : $qtap_x}]
            area m1 [expr {min($x, $toward)}] [expr {$y - 0.5}] [expr {max($x, $toward)}] [expr {$y + 0.5}]
        }
        continue
    }
    cut 1 $x [dict get $lo_y [lindex [dict get $switch $top] 1]]
    foreach y [list $y_q1 $y_q2] kind [list $top $bottom] line $q_lines {
        lassign [dict get $switch $kind] drain gate source
        cut 1 [expr {$x + 0.22}] [dict get $line $drain]
        cut 1 [expr {$x - 0.22}] [dict get $line $source]
    }
}
foreach line $q_lines {
    dict for {net level} $line {
        hline m2 $sw_left $sw_right $level 0.4
    }
}
dict for {net level} $lo_y {
    hline m2 [expr {-$lo_x - 0.3}] [expr {$lo_x + 0.3}] $level 0.4
}

# vss tracks on both sides of each row, tied to the substrate columns. They
# give both drains the same neighbours and keep the lo lines off the drains.
set shield_offset [expr {($outer + $lo_gn_y - $y_q2) / 2}]
set shields {}
foreach y [list $y_q1 $y_q2] {
    lappend shields [expr {$y - $shield_offset}] [expr {$y + $shield_offset}]
}
foreach level $shields {
    hline m2 [expr {-$qtap_x}] $qtap_x $level 0.3
    cut 1 [expr {-$qtap_x}] $level
    cut 1 $qtap_x $level
}

# substrate columns at both ends of the quad
foreach sign {-1 1} {
    set x [expr {$sign * $qtap_x}]
    ptap [expr {$x - 0.085}] [expr {$y_q2 - $sw_w / 2}] [expr {$x + 0.085}] [expr {$y_q1 + $sw_w / 2}]
    area m1 [expr {$x - 0.2}] [expr {$y_q2 - $shield_offset - 0.2}] [expr {$x + 0.2}] [expr {$y_q1 + $shield_offset + 0.2}]
    stack $x $y_q1 1 3
    stack $x $y_q2 1 3
}
set quad_top [expr {$y_q1 + $sw_w / 2 + 0.44}]

# loads, two series pairs a side, symmetric about the axis
set load_roles {dummy vdd out_p vdd out_n out_n vdd out_p vdd dummy}
set load_xs [row_x [llength $load_roles] $load_pitch]
set y_load [expr {$quad_top + 0.8 + 0.6 + $seg_half + 2.16}]
set pad_bottom_lo [expr {$y_load - $seg_half - 2.13}]
set pad_bottom_hi [expr {$y_load - $seg_half - 0.025}]
set pad_top_lo [expr {$y_load + $seg_half + 0.025}]
set pad_top_hi [expr {$y_load + $seg_half + 2.13}]
set pad_top_mid [expr {($pad_top_lo + $pad_top_hi) / 2}]
set rail_lo [expr {$pad_top_hi + 0.5}]
set rail_hi [expr {$rail_lo + 0.6}]
set load_left [expr {[lindex $load_xs 0] - 0.9}]
set load_right [expr {[lindex $load_xs end] + 0.9}]
set load_lines [dict create out_p [expr {$pad_top_mid + 0.35}] out_n [expr {$pad_top_mid - 0.35}]]

proc segment_jumper {x} {
    global pad_bottom_lo pad_top_hi
    area m1 [expr {$x - 0.655}] $pad_bottom_lo [expr {$x + 0.655}] $pad_top_hi
}

foreach x $load_xs role $load_roles {
    place $seg_cell $x $y_load
    switch $role {
        dummy {
            segment_jumper $x
            area m1 [expr {$x - 0.655}] $pad_top_lo [expr {$x + 0.655}] $rail_hi
        }
        vdd {
            area m1 [expr {$x - 0.655}] $pad_top_lo [expr {$x + 0.655}] $rail_hi
        }
        default {
            cut 1 $x [dict get $load_lines $role]
        }
    }
}
foreach {first second} [lrange $load_xs 1 end-1] {
    area m1 [expr {$first - 0.655}] [expr {$pad_bottom_lo + 0.3}] [expr {$second + 0.655}] [expr {$pad_bottom_hi - 0.3}]
}
area m1 $load_left $rail_lo $load_right $rail_hi
dict for {net level} $load_lines {
    hline m2 $load_left $load_right $level 0.4
}
pin vdd m1 -1 $rail_lo 1 $rail_hi

# filter capacitors beside the quad and loads, kept clear of the gate straps,
# with the output feeders along the top
set cf_y [expr {max($rail_hi + 0.8 - 1.64 - $cf_side / 2, $gm_top + 1.7 + $cf_side / 2)}]
set feed_p [expr {$cf_y + $cf_side / 2 + 1.64}]
set feed_n [expr {$feed_p + 0.8}]
set top [expr {$feed_n + 0.2 + $margin}]
set cf_x [expr {$vbleed_x + 0.2 + 1.5 + 1.66 + $cf_side / 2}]
mim $cf_cell $cf_side [expr {-$cf_x}] $cf_y
mim $cf_cell $cf_side $cf_x $cf_y 1
set cf_half [expr {$cf_side / 2}]
hline m2 [expr {-$cf_x - $cf_half}] [expr {$cf_x + $cf_half}] $feed_p 0.4
hline m2 [expr {-$cf_x - $cf_half}] [expr {$cf_x + $cf_half}] $feed_n 0.4
dict for {net level} [dict create out_p $feed_p out_n $feed_n] {
    set x [expr {$net eq "out_p" ? -$out_x : $out_x}]
    cut 2 $x $level
}

# each filter capacitor: top plate by a metal4 tab on its outer side,
# bottom plate by a metal3 tab on its inner side
foreach sign {-1 1} top_feed [list $feed_p $feed_n] bottom_feed [list $feed_n $feed_p] {
    set plate_top [expr {$cf_y + $cf_half - 0.195}]
    set x_top [expr {$sign * ($cf_x + $cf_half - 3.0)}]
    set x_bottom [expr {$sign * ($cf_x - $cf_half + 3.0)}]
    vline m4 $x_top [expr {$plate_top - 1.0}] [expr {$top_feed + 0.2}] 0.8
    stack $x_top $top_feed 2 4
    vline m3 $x_bottom [expr {$cf_y + $cf_half}] [expr {$bottom_feed + 0.2}] 0.8
    cut 2 $x_bottom $bottom_feed
}

# vertical straps, each pair over the same quad tracks
set d_strap_top [expr {[tcl::mathfunc::max {*}[dict values [lindex $q_lines 0]]] + 0.3}]
set out_strap_bottom [expr {min([dict get [lindex $q_lines 1] out_p], [dict get [lindex $q_lines 1] out_n]) - 0.3}]
foreach sign {-1 1} side {p n} {
    # drains: gm rows up to the upper quad row
    set x [expr {$sign * $d_x}]
    set levels {}
    foreach line [concat $gm_lines $bleed_lines $q_lines] {
        lappend levels [dict get $line d_$side]
    }
    vline m3 $x [expr {[tcl::mathfunc::min {*}$levels] - 0.3}] $d_strap_top 0.4
    foreach level $levels {
        cut 2 $x $level
    }
    set level [lindex $levels 0]
    box [at [expr {$x - 0.2}]] [at $level] [at [expr {$x + 0.2}]] [at [expr {$level + 0.2}]]
    label d_$side c m3

    # gates: coupling capacitor plate up to the upper gm row
    set x [expr {$sign * $g_x}]
    set levels [list $lane2]
    foreach line $gm_lines {
        lappend levels [dict get $line g_$side]
    }
    vline m3 $x [expr {min($cc_top, $lane2) - 0.5}] [expr {[lindex $levels end] + 0.3}] 0.4
    foreach level [lrange $levels 1 end] {
        cut 2 $x $level
    }

    # outputs: lower quad row up to the top edge
    set x [expr {$sign * $out_x}]
    vline m3 $x $out_strap_bottom $top 0.4
    foreach line $q_lines {
        cut 2 $x [dict get $line out_$side]
    }
    cut 2 $x [dict get $load_lines out_$side]
    pin out_$side m3 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top

    # lo: from its line up to the top edge
    set x [expr {$sign * $lo_x}]
    set level [dict get $lo_y lo_g$side]
    vline m3 $x [expr {$level - 0.3}] $top 0.4
    cut 2 $x $level
    pin lo_g$side m3 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top

    # vdd: bleed rails up to the load rail
    set x [expr {$sign * $vdd_x}]
    vline m3 $x [expr {[lindex $bleed_rails 0] - 0.3}] [expr {($rail_lo + $rail_hi) / 2 + 0.3}] 0.4
    foreach level [concat $bleed_rails [expr {($rail_lo + $rail_hi) / 2}]] {
        stack $x $level 1 3
    }

    # vss: decoupling bottom plate, gm rails and quad substrate columns
    set x [expr {$sign * $qtap_x}]
    vline m3 $x [expr {$cap_top - 0.5}] [expr {$y_q1 + 0.3}] 0.4
    foreach level $gm_rails {
        stack $x $level 1 3
    }
}

# write
select top cell
puts [format "jq_core size %.2f x %.2f um" [expr {2 * $half_width}] $top]
finish jq_core
