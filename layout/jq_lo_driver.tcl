# unit sizes. Every device is drawn as one-finger units in parallel, because
# the generator puts the gate contacts of a multi-finger device on both sides
set p4_w 3.5
set p4_units 8
set p3_w 4.5
set keeper_p_w 3.0
set n4_w 3.0
set n3_w 2.0
set clamp_w 1.0
set cc_side 8.5
set csh_side 7.25
set rb_l 40
set rb_count 5

# pitches
set unit_pitch 1.1
set lane_pitch 0.7
set res_pitch 2.3
set margin 0.8

# unit centres, distance from the axis
set xpe_d {1.4 2.5}
set xp_d {3.6 4.7}
set xp3_d {6.8 7.9}
set xp4_first 9.4
set xne_d 1.4
set xn_d 3.6
set xn3_d 7.35
set xn4_d {12.7 13.8}
set clamp_d 19.5

# vertical metal, distance from the axis
set keeper_in_d 4.15
set stage3_d 5.75
set in_d 7.35
set stage4_link_d 13.25
set stage4_d 18.3
set pd_x 1.2

source layout/draw.tcl

# devices from the kit's generators
set p4_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $p4_w l 0.18 nf 1 guard 0 topc 0 botc 1]
set p3_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $p3_w l 0.18 nf 1 guard 0 topc 0 botc 1]
set keeper_p_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $keeper_p_w l 0.18 nf 1 guard 0 topc 0 botc 1]
set n4_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $n4_w l 0.15 nf 1 guard 0 topc 1 botc 0]
set n3_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $n3_w l 0.15 nf 1 guard 0 topc 1 botc 0]
set clamp_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $clamp_w l 0.15 nf 1 guard 0 topc 1 botc 0]
set rb_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $rb_l guard 0]
set cc_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side]
set csh_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $csh_side l $csh_side]

# generator geometry: channel centres, diffusion contact columns, gate contacts
foreach cell [list $p4_cell $p3_cell $keeper_p_cell] w [list $p4_w $p3_w $keeper_p_w] {
    dict set offset $cell [channel_offset $cell pfet]
    dict set width $cell $w
}
foreach cell [list $n4_cell $n3_cell $clamp_cell] w [list $n4_w $n3_w $clamp_w] {
    dict set offset $cell [channel_offset $cell nfet]
    dict set width $cell $w
}
set p_strip [expr {[lindex [layer_bounds $p3_cell pdiffc] 2] - 0.085}]
set n_strip [expr {[lindex [layer_bounds $n3_cell ndiffc] 2] - 0.085}]
lassign [layer_bounds $p3_cell polycont] - low - high
set p_pad [expr {[lindex [layer_bounds $p3_cell pfet] 1] - ($low + $high) / 2}]
lassign [layer_bounds $n3_cell polycont] - low - high
set n_pad [expr {($low + $high) / 2 - [lindex [layer_bounds $n3_cell nfet] 3]}]
set cc_via [layer_bounds $cc_cell via3]
set csh_via [layer_bounds $csh_cell via3]

cellname create jq_lo_driver
load jq_lo_driver
snap internal

# heights
set res_y {}
for {set row 0} {$row < $rb_count} {incr row} {
    lappend res_y [expr {1.5 + $row * $res_pitch}]
}
set vss_y [expr {[lindex $res_y end] + 2.2}]
set n_top [expr {$vss_y + 4.1}]
set lane [dict create pdb [expr {$n_top + 0.9}] cross_n [expr {$n_top + 0.9 + $lane_pitch}] \
    cross_p [expr {$n_top + 0.9 + 2 * $lane_pitch}] pd [expr {$n_top + 0.9 + 3 * $lane_pitch}]]
set p_bottom [expr {[dict get $lane pd] + 0.9}]
set vdd_y [expr {$p_bottom + $p3_w + 1.1}]
set top [expr {$vdd_y + 0.5 + $margin}]
set n_pad_y [expr {$n_top + $n_pad}]
set p_pad_y [expr {$p_bottom - $p_pad}]

# rows of the p units, bottoms aligned, and the n units, tops aligned
set p_stage3_y [expr {$p_bottom + 0.6}]
set p_stage4_y [expr {$p_bottom + 1.75}]
set p_enable_y [expr {$p_bottom + 2.4}]
set n_enable_y [expr {$n_top - 0.5}]
set n_stage_y [expr {$n_top - 1.3}]

# resistor rows and capacitors
set rb_half [expr {[body_half $rb_l] + 2.16}]
set rb_d [expr {1.0 + $rb_half}]
set rb_inner [expr {$rb_d - $rb_half + 0.03}]
set rb_outer [expr {$rb_d + $rb_half - 0.03}]
set half_width [expr {$rb_d + $rb_half + $margin + 0.04}]
set mim_y [expr {($vss_y + 0.5 + $vdd_y - 0.5) / 2}]
set cc_d [expr {$clamp_d + 1.0 + $cc_side / 2 + 0.2}]
set csh_d [expr {$cc_d + 0.73 + [lindex $cc_via 2] + 0.1 + 1.5 + 0.2 + $csh_side / 2}]
set lo_d $csh_d
# the via3 landing under the shunt capacitor keeps 1.34 um from its bottom
# plate, the spacing of a MIM plate to unrelated metal3 in Magic's rules
set lo_tab_y [expr {$mim_y - $csh_side / 2 - 0.2 - 1.7}]

proc p_unit {cell sign d} {
    global offset width p_bottom
    set w [dict get $width $cell]
    place $cell [expr {$sign * $d}] [expr {$p_bottom + $w / 2 - [dict get $offset $cell]}]
    return [expr {$p_bottom + $w}]
}

proc n_unit {cell sign d} {
    global offset width n_top
    set w [dict get $width $cell]
    place $cell [expr {$sign * $d}] [expr {$n_top - $w / 2 - [dict get $offset $cell]}]
    return [expr {$n_top - $w}]
}

# source column up to the vdd rail or down to the vss rail
proc to_rail {x from to} {
    area m1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
}

foreach sign {-1 1} {
    set inward [expr {-$sign}]

    # keeper pfets, enable device and input device in series
    foreach d $xpe_d {
        set unit_top [p_unit $keeper_p_cell $sign $d]
        to_rail [expr {$sign * ($d - $p_strip)}] $unit_top $vdd_y
        cut 1 [expr {$sign * ($d + $p_strip)}] $p_enable_y
    }
    foreach d $xp_d {
        p_unit $keeper_p_cell $sign $d
        cut 1 [expr {$sign * ($d - $p_strip)}] $p_enable_y
        cut 1 [expr {$sign * ($d + $p_strip)}] $p_stage3_y
    }
    set d0 [lindex $xpe_d 0]
    set d1 [lindex $xp_d end]
    hline m2 [expr {$sign * ($d0 + $p_strip - 0.13)}] [expr {$sign * ($d1 - $p_strip + 0.13)}] $p_enable_y 0.3

    # third stage pfet
    foreach d $xp3_d {
        set unit_top [p_unit $p3_cell $sign $d]
        to_rail [expr {$sign * ($d - $p_strip)}] $unit_top $vdd_y
        cut 1 [expr {$sign * ($d + $p_strip)}] $p_stage3_y
    }
    hline m2 [expr {$sign * ([lindex $xp_d 0] + $p_strip - 0.13)}] [expr {$sign * ([lindex $xp3_d end] + $p_strip + 0.13)}] $p_stage3_y 0.3

    # output stage pfet
    set xp4_d {}
    for {set i 0} {$i < $p4_units} {incr i} {
        lappend xp4_d [expr {$xp4_first + $i * $unit_pitch}]
    }
    foreach d $xp4_d {
        set unit_top [p_unit $p4_cell $sign $d]
        to_rail [expr {$sign * ($d - $p_strip)}] $unit_top $vdd_y
        cut 1 [expr {$sign * ($d + $p_strip)}] $p_stage4_y
    }
    hline m2 [expr {$sign * ([lindex $xp4_d 0] + $p_strip - 0.13)}] [expr {$sign * ($stage4_d + 0.2)}] $p_stage4_y 0.3

    # keeper nfets
    set unit_bottom [n_unit $n3_cell $sign $xne_d]
    to_rail [expr {$sign * ($xne_d - $n_strip)}] $unit_bottom $vss_y
    cut 1 [expr {$sign * ($xne_d + $n_strip)}] $n_enable_y
    n_unit $n3_cell $sign $xn_d
    cut 1 [expr {$sign * ($xn_d - $n_strip)}] $n_enable_y
    cut 1 [expr {$sign * ($xn_d + $n_strip)}] $n_stage_y
    hline m2 [expr {$sign * ($xne_d + $n_strip - 0.13)}] [expr {$sign * ($xn_d - $n_strip + 0.13)}] $n_enable_y 0.3

    # third stage nfet
    set unit_bottom [n_unit $n3_cell $sign $xn3_d]
    to_rail [expr {$sign * ($xn3_d - $n_strip)}] $unit_bottom $vss_y
    cut 1 [expr {$sign * ($xn3_d + $n_strip)}] $n_stage_y
    hline m2 [expr {$sign * ($xn_d + $n_strip - 0.13)}] [expr {$sign * ($xn3_d + $n_strip + 0.13)}] $n_stage_y 0.3

    # output stage nfet
    foreach d $xn4_d {
        set unit_bottom [n_unit $n4_cell $sign $d]
        to_rail [expr {$sign * ($d - $n_strip)}] $unit_bottom $vss_y
        cut 1 [expr {$sign * ($d + $n_strip)}] $n_stage_y
    }
    hline m2 [expr {$sign * ([lindex $xn4_d 0] + $n_strip - 0.13)}] [expr {$sign * ($stage4_d + 0.2)}] $n_stage_y 0.3

    # gate clamp
    set unit_bottom [n_unit $clamp_cell $sign $clamp_d]
    to_rail [expr {$sign * ($clamp_d - $n_strip)}] $unit_bottom $vss_y
    set clamp_drain [expr {$sign * ($clamp_d + $n_strip)}]
    stack $clamp_drain $n_enable_y 1 3
    hline m3 $clamp_drain [expr {$sign * ($cc_d - $cc_side / 2)}] $n_enable_y 0.4

    # gate bars over the p gate contacts and under the n gate contacts
    foreach {first last} [list [lindex $xpe_d 0] [lindex $xpe_d end] [lindex $xp_d 0] [lindex $xp_d end] \
            [lindex $xp3_d 0] [lindex $xp3_d end] [lindex $xp4_d 0] [lindex $xp4_d end]] {
        hline m1 [expr {$sign * ($first - 0.145)}] [expr {$sign * ($last + 0.145)}] $p_pad_y 0.23
    }
    foreach {first last} [list $xne_d $xne_d $xn_d $keeper_in_d $xn3_d $xn3_d \
            [lindex $xn4_d 0] [lindex $xn4_d end] $clamp_d $clamp_d] {
        hline m1 [expr {$sign * ($first - 0.145)}] [expr {$sign * ($last + 0.145)}] $n_pad_y 0.23
    }

    # gate links between the rows
    foreach d [list $keeper_in_d $in_d $stage4_link_d] {
        vline m1 [expr {$sign * $d}] $n_pad_y $p_pad_y 0.23
    }
    set xpe_mid [expr {([lindex $xpe_d 0] + [lindex $xpe_d end]) / 2}]
    vline m1 [expr {$sign * $xpe_mid}] [dict get $lane pd] $p_pad_y 0.23
    cut 1 [expr {$sign * $xpe_mid}] [dict get $lane pd]
    vline m1 [expr {$sign * $clamp_d}] $n_pad_y [dict get $lane pd] 0.23
    cut 1 [expr {$sign * $clamp_d}] [dict get $lane pd]
    vline m1 [expr {$sign * $xne_d}] $n_pad_y [dict get $lane pdb] 0.23
    cut 1 [expr {$sign * $xne_d}] [dict get $lane pdb]

    # stage3: drains of both rows, the output stage gates and the far keeper
    set x [expr {$sign * $stage3_d}]
    vline m3 $x [expr {$n_stage_y - 0.2}] [expr {$p_stage3_y + 0.2}] 0.4
    cut 2 $x $n_stage_y
    cut 2 $x $p_stage3_y
    cut 2 $x [dict get $lane pdb]
    hline m2 $x [expr {$sign * $stage4_link_d}] [dict get $lane pdb] 0.3
    cut 1 [expr {$sign * $stage4_link_d}] [dict get $lane pdb]
    set cross [expr {$sign < 0 ? "cross_p" : "cross_n"}]
    cut 2 $x [dict get $lane $cross]
    hline m2 $x [expr {$inward * $keeper_in_d}] [dict get $lane $cross] 0.3
    cut 1 [expr {$inward * $keeper_in_d}] [dict get $lane $cross]

    # input from the top edge onto the third stage gates
    set x [expr {$sign * $in_d}]
    vline m3 $x [expr {[dict get $lane cross_p] - 0.2}] $top 0.4
    stack $x [dict get $lane cross_p] 1 3
    pin [expr {$sign < 0 ? "in_p" : "in_n"}] m3 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top

    # stage4: drains of both rows to the coupling capacitor's top plate
    set x [expr {$sign * $stage4_d}]
    vline m3 $x [expr {$n_stage_y - 0.2}] [expr {$p_stage4_y + 0.2}] 0.4
    cut 2 $x $n_stage_y
    cut 2 $x $p_stage4_y
    cut 3 $x $p_stage4_y
    hline m4 $x [expr {$sign * ($cc_d - $cc_side / 2 + 1.0)}] $p_stage4_y 0.6

    # coupling capacitor with its bottom plate contact outward, shunt capacitor beyond it
    mim $cc_cell $cc_side [expr {$sign * $cc_d}] $mim_y [expr {$sign < 0}]
    mim $csh_cell $csh_side [expr {$sign * $csh_d}] $mim_y [expr {$sign < 0}]
    set cc_contact [expr {$cc_d + 0.73 + ([lindex $cc_via 0] + [lindex $cc_via 2]) / 2}]
    area m4 [expr {$sign * $cc_contact}] [expr {$mim_y - 1.0}] [expr {$sign * ($csh_d - $csh_side / 2 + 1.0)}] [expr {$mim_y + 1.0}]
    set csh_contact [expr {$csh_d + 0.73 + ([lindex $csh_via 0] + [lindex $csh_via 2]) / 2}]
    set csh_bottom [expr {$mim_y - $csh_side / 2 - 0.2}]
    vline m3 [expr {$sign * $csh_contact}] $vss_y [expr {$csh_bottom + 0.5}] 0.5
    stack [expr {$sign * $csh_contact}] $vss_y 1 3

    # quad gate out to the bottom edge, on a tab from the shunt capacitor's top plate
    set x [expr {$sign * $lo_d}]
    vline m4 $x $lo_tab_y [expr {$mim_y - $csh_side / 2 + 1.0}] 0.6
    cut 3 $x $lo_tab_y
    area m3 [expr {$x - 0.25}] [expr {$lo_tab_y - 0.25}] [expr {$x + 0.25}] [expr {$lo_tab_y + 0.25}]
    vline m3 $x 0 $lo_tab_y 0.4
    pin [expr {$sign < 0 ? "lo_gp" : "lo_gn"}] m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6

    # gate bias resistors, folded in rows: vlo_dc at the inner end of the
    # bottom row, the quad gate at the outer end of the top row
    foreach y $res_y {
        place $rb_cell [expr {$sign * $rb_d}] $y 90
    }
    for {set row 0} {$row < $rb_count - 1} {incr row} {
        set low [expr {[lindex $res_y $row] - 0.5}]
        set high [expr {[lindex $res_y [expr {$row + 1}]] + 0.5}]
        if {$row % 2 == 0} {
            area m1 [expr {$sign * ($rb_outer - 1.9)}] $low [expr {$sign * $rb_outer}] $high
        } else {
            area m1 [expr {$sign * $rb_inner}] $low [expr {$sign * ($rb_inner + 1.9)}] $high
        }
    }
    set y [lindex $res_y end]
    set head [expr {$sign * ($rb_outer - 1.0)}]
    cut 1 $head $y
    hline m2 $head $x $y 0.4
    cut 2 $x $y
}

# vlo_dc joins the inner ends of both bottom rows and leaves on the right edge
set y [lindex $res_y 0]
area m1 [expr {-$rb_inner - 1.9}] [expr {$y - 0.5}] [expr {$rb_inner + 1.9}] [expr {$y + 0.5}]
cut 1 0 $y
hline m2 [expr {-$half_width}] $half_width $y 0.4
pin vlo_dc m2 [expr {$half_width - 1}] [expr {$y - 0.2}] $half_width [expr {$y + 0.2}]

# pd and pdb from the top edge onto their lanes
hline m2 [expr {-$clamp_d - 0.13}] [expr {$clamp_d + 0.13}] [dict get $lane pd] 0.3
vline m3 $pd_x [expr {[dict get $lane pd] - 0.2}] $top 0.4
cut 2 $pd_x [dict get $lane pd]
pin pd m3 [expr {$pd_x - 0.2}] [expr {$top - 0.6}] [expr {$pd_x + 0.2}] $top
hline m2 [expr {-$xne_d - 0.13}] [expr {$xne_d + 0.13}] [dict get $lane pdb] 0.3
vline m3 0 [expr {[dict get $lane pdb] - 0.2}] $top 0.4
cut 2 0 [dict get $lane pdb]
pin pdb m3 -0.2 [expr {$top - 0.6}] 0.2 $top

# rails with their taps; the n-well holds every pfet
set well_edge [expr {$xp4_first + ($p4_units - 1) * $unit_pitch + 0.9}]
supply_rails $half_width $well_edge [expr {$p_bottom - 0.75}] $vdd_y $vss_y

# write
select top cell
puts [format "jq_lo_driver size %.2f x %.2f um" [expr {2 * $half_width}] $top]
finish jq_lo_driver
