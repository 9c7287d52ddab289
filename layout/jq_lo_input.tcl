# sizes, as in cells/jq_lo_input.spice
set inv_p_w 4.0
set inv_p_l 0.5
set inv_n_w 2.0
set clamp_w 2.0
set gate_w 0.42
set pdp_w 0.84
set pdn_w 0.42
set cin_side 15.5
set rf_l 40
set rf_count 4

# pitches
set lane_pitch 0.7
set res_pitch 2.3
set margin 0.8

# unit centres, distance from the axis
set tgate_d 1.8
set stage1_d 3.9
set stage2_d 7.35
set clamp_d {9.4 10.5}

# vertical metal3, distance from the axis
set gate_col 0.95
set in_col 2.75
set stage1_col 5.6
set ck_col $stage2_d

source layout/draw.tcl

# devices from the kit's generators
set inv_p_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w $inv_p_w l $inv_p_l nf 1 guard 0 topc 0 botc 1]
set inv_n_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $inv_n_w l 0.15 nf 1 guard 0 topc 1 botc 0]
set clamp_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $clamp_w l 0.15 nf 1 guard 0 topc 1 botc 0]
set gate_p_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $gate_w l 0.18 nf 1 guard 0 topc 0 botc 1]
set gate_n_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $gate_w l 0.15 nf 1 guard 0 topc 1 botc 0]
set pdp_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $pdp_w l 0.18 nf 1 guard 0 topc 0 botc 1]
set pdn_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $pdn_w l 0.15 nf 1 guard 0 topc 1 botc 0]
set rf_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $rf_l guard 0]
set cin_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cin_side l $cin_side]

# generator geometry: channel centres, diffusion contact columns, gate contacts
foreach cell [list $inv_p_cell $gate_p_cell $pdp_cell] w [list $inv_p_w $gate_w $pdp_w] layer {pfetlvt pfet pfet} {
    dict set offset $cell [channel_offset $cell $layer]
    dict set width $cell $w
}
foreach cell [list $inv_n_cell $gate_n_cell] w [list $inv_n_w $gate_w] {
    dict set offset $cell [channel_offset $cell nfetlvt]
    dict set width $cell $w
}
foreach cell [list $clamp_cell $pdn_cell] w [list $clamp_w $pdn_w] {
    dict set offset $cell [channel_offset $cell nfet]
    dict set width $cell $w
}
set p_strip [expr {[lindex [layer_bounds $gate_p_cell pdiffc] 2] - 0.085}]
set inv_strip [expr {[lindex [layer_bounds $inv_p_cell pdiffc] 2] - 0.085}]
set n_strip [expr {[lindex [layer_bounds $clamp_cell ndiffc] 2] - 0.085}]
lassign [layer_bounds $gate_p_cell polycont] - low - high
set p_pad [expr {[lindex [layer_bounds $gate_p_cell pfet] 1] - ($low + $high) / 2}]
lassign [layer_bounds $clamp_cell polycont] - low - high
set n_pad [expr {($low + $high) / 2 - [lindex [layer_bounds $clamp_cell nfet] 3]}]

cellname create jq_lo_input
load jq_lo_input
snap internal

# heights
set vss_y 1.3
set n_top [expr {$vss_y + 0.5 + 0.55 + $inv_n_w}]
set lane_low [expr {$n_top + 0.9}]
set lane_pd [expr {$lane_low + $lane_pitch}]
set p_bottom [expr {$lane_pd + 0.9}]
set vdd_y [expr {$p_bottom + $inv_p_w + 1.1}]
set n_pad_y [expr {$n_top + $n_pad}]
set p_pad_y [expr {$p_bottom - $p_pad}]
set n_small_y [expr {$n_top - $gate_w / 2}]
set n_stage_y [expr {$n_top - 1.0}]
set p_small_y [expr {$p_bottom + $gate_w / 2}]
set p_pdb_y [expr {$p_bottom + $pdp_w / 2}]
set p_stage_y [expr {$p_bottom + 1.0}]

# input capacitors beside the inverters, resistor rows above both
set cin_d [expr {[lindex $clamp_d end] + 1.4 + 0.2 + $cin_side / 2}]
set cin_y [expr {0.5 + 0.2 + $cin_side / 2}]
set cin_top [expr {$cin_y + $cin_side / 2 + 0.2}]
# via2 may not stand under the dielectric, so the input joins the bottom
# plate by a metal3 tab beside it
set in_tap_d [expr {$cin_d - $cin_side / 2 - 0.7}]
# the via3 landing above each input capacitor keeps 1.34 um from its bottom
# plate, the spacing of a MIM plate to unrelated metal3 in Magic's rules
set lo_tab_y [expr {$cin_top + 1.7}]
set res_y {}
for {set row 0} {$row < $rf_count} {incr row} {
    lappend res_y [expr {$cin_top + 1.2 + $row * $res_pitch}]
}
set top [expr {[lindex $res_y end] + 0.655 + $margin}]
set rf_half [expr {[body_half $rf_l] + 2.16}]
set rf_d [expr {1.0 + $rf_half}]
set rf_inner [expr {$rf_d - $rf_half + 0.03}]
set rf_outer [expr {$rf_d + $rf_half - 0.03}]
set half_width [expr {$rf_d + $rf_half + $margin + 0.04}]

proc p_unit {cell x} {
    global offset width p_bottom
    set w [dict get $width $cell]
    place $cell $x [expr {$p_bottom + $w / 2 - [dict get $offset $cell]}]
    return [expr {$p_bottom + $w}]
}

proc n_unit {cell x} {
    global offset width n_top
    set w [dict get $width $cell]
    place $cell $x [expr {$n_top - $w / 2 - [dict get $offset $cell]}]
    return [expr {$n_top - $w}]
}

# source column up to the vdd rail or down to the vss rail
proc to_rail {x from to} {
    area m1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
}

# pd complement on the axis
set unit_top [p_unit $pdp_cell 0]
to_rail [expr {-$p_strip}] $unit_top $vdd_y
cut 1 $p_strip $p_pdb_y
hline m2 0 [expr {$p_strip + 0.13}] $p_pdb_y 0.3
set unit_bottom [n_unit $pdn_cell 0]
to_rail [expr {-$n_strip}] $unit_bottom $vss_y
cut 1 $n_strip $n_small_y
hline m2 0 [expr {$n_strip + 0.13}] $n_small_y 0.3
vline m1 0 $n_pad_y $p_pad_y 0.23
cut 1 0 $lane_pd
vline m3 0 0 [expr {$p_pdb_y + 0.2}] 0.4
foreach y [list $n_small_y $lane_low $p_pdb_y] {
    cut 2 0 $y
}
hline m2 [expr {-$tgate_d - 0.13}] [expr {$tgate_d + 0.13}] $lane_low 0.3
pin pdb m3 -0.2 0 0.2 0.6

foreach sign {-1 1} {
    # feedback switch, gate node on the inner contact and input on the outer one
    set x [expr {$sign * $tgate_d}]
    p_unit $gate_p_cell $x
    n_unit $gate_n_cell $x
    cut 1 [expr {$sign * ($tgate_d + $p_strip)}] $p_small_y
    cut 1 [expr {$sign * ($tgate_d + $n_strip)}] $n_small_y
    hline m1 [expr {$x - 0.145}] [expr {$x + 0.145}] $p_pad_y 0.23
    vline m1 $x $lane_pd $p_pad_y 0.23
    cut 1 $x $lane_pd
    hline m1 [expr {$x - 0.145}] [expr {$x + 0.145}] $n_pad_y 0.23
    vline m1 $x $n_pad_y $lane_low 0.23
    cut 1 $x $lane_low

    # first and second inverters
    foreach d [list $stage1_d $stage2_d] {
        set x [expr {$sign * $d}]
        set unit_top [p_unit $inv_p_cell $x]
        to_rail [expr {$sign * ($d - $inv_strip)}] $unit_top $vdd_y
        cut 1 [expr {$sign * ($d + $inv_strip)}] $p_stage_y
        set unit_bottom [n_unit $inv_n_cell $x]
        to_rail [expr {$sign * ($d - $n_strip)}] $unit_bottom $vss_y
        cut 1 [expr {$sign * ($d + $n_strip)}] $n_stage_y
        hline m1 [expr {$x - 0.145}] [expr {$x + 0.145}] $p_pad_y 0.23
        hline m1 [expr {$x - 0.145}] [expr {$x + 0.145}] $n_pad_y 0.23
        vline m1 $x $n_pad_y $p_pad_y 0.23
        cut 1 $x $lane_low
    }

    # input clamps
    foreach d $clamp_d {
        set unit_bottom [n_unit $clamp_cell [expr {$sign * $d}]]
        to_rail [expr {$sign * ($d - $n_strip)}] $unit_bottom $vss_y
        cut 1 [expr {$sign * ($d + $n_strip)}] $n_small_y
    }
    set first [lindex $clamp_d 0]
    set last [lindex $clamp_d end]
    hline m1 [expr {$sign * ($first - 0.145)}] [expr {$sign * ($last + 0.145)}] $n_pad_y 0.23
    set x [expr {$sign * ($first + $last) / 2}]
    vline m1 $x $n_pad_y $lane_pd 0.23
    cut 1 $x $lane_pd

    # input node: switch, clamps and the capacitor's bottom plate
    hline m2 [expr {$sign * ($tgate_d + $n_strip - 0.13)}] [expr {$sign * $in_tap_d}] $n_small_y 0.3
    cut 2 [expr {$sign * $in_tap_d}] $n_small_y
    hline m3 [expr {$sign * $in_tap_d}] [expr {$sign * ($cin_d - $cin_side / 2)}] $n_small_y 0.4
    hline m2 [expr {$sign * ($tgate_d + $p_strip - 0.13)}] [expr {$sign * $in_col}] $p_small_y 0.3
    set x [expr {$sign * $in_col}]
    vline m3 $x [expr {$n_small_y - 0.2}] [expr {$p_small_y + 0.2}] 0.4
    foreach y [list $n_small_y $lane_low $p_small_y] {
        cut 2 $x $y
    }
    hline m2 $x [expr {$sign * $stage1_d}] $lane_low 0.3

    # first inverter output: second inverter gates and the feedback resistor
    set x [expr {$sign * $stage1_col}]
    hline m2 [expr {$sign * ($stage1_d + $n_strip - 0.13)}] $x $n_stage_y 0.3
    hline m2 [expr {$sign * ($stage1_d + $inv_strip - 0.13)}] $x $p_stage_y 0.3
    vline m3 $x [expr {$n_stage_y - 0.2}] [expr {[lindex $res_y 0] + 0.2}] 0.4
    foreach y [list $n_stage_y $lane_low $p_stage_y [lindex $res_y 0]] {
        cut 2 $x $y
    }
    hline m2 $x [expr {$sign * $stage2_d}] $lane_low 0.3
    set head [expr {$sign * ($rf_inner + 1.0)}]
    hline m2 $head $x [lindex $res_y 0] 0.3
    cut 1 $head [lindex $res_y 0]

    # gate node: switch to the far end of the feedback resistor. The switch
    # contacts are too close for a via on each, so the inner ones join on metal1
    set x [expr {$sign * $gate_col}]
    hline m1 [expr {$sign * ($tgate_d - $n_strip)}] [expr {$x - $sign * 0.13}] $n_small_y 0.23
    hline m1 [expr {$sign * ($tgate_d - $p_strip)}] [expr {$x - $sign * 0.13}] $p_small_y 0.23
    vline m3 $x [expr {$n_small_y - 0.2}] [lindex $res_y end] 0.4
    stack $x $n_small_y 1 3
    stack $x $p_small_y 1 3
    set y [lindex $res_y end]
    area m1 [expr {$sign * ($gate_col - 0.15)}] [expr {$y - 0.3}] [expr {$sign * ($rf_inner + 0.5)}] [expr {$y + 0.3}]
    stack $x $y 1 3

    # clock out at the bottom edge
    set x [expr {$sign * $ck_col}]
    hline m2 [expr {$sign * ($stage2_d + $n_strip + 0.13)}] $x $n_stage_y 0.3
    hline m2 [expr {$sign * ($stage2_d + $inv_strip + 0.13)}] $x $p_stage_y 0.4
    vline m3 $x 0 [expr {$p_stage_y + 0.2}] 0.4
    cut 2 $x $n_stage_y
    cut 2 $x $p_stage_y
    pin [expr {$sign < 0 ? "ck_p" : "ck_n"}] m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6

    # input capacitor, lo from the top edge onto its top plate
    mim $cin_cell $cin_side [expr {$sign * $cin_d}] $cin_y [expr {$sign < 0}]
    set x [expr {$sign * $cin_d}]
    vline m4 $x [expr {$cin_top - 1.2}] [expr {$lo_tab_y + 0.3}] 0.6
    cut 3 $x $lo_tab_y
    area m3 [expr {$x - 0.25}] [expr {$lo_tab_y - 0.25}] [expr {$x + 0.25}] [expr {$lo_tab_y + 0.25}]
    vline m3 $x $lo_tab_y $top 0.4
    pin [expr {$sign < 0 ? "lo_p" : "lo_n"}] m3 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top

    # feedback resistor, folded in rows with both ends inward
    foreach y $res_y {
        place $rf_cell [expr {$sign * $rf_d}] $y 90
    }
    for {set row 0} {$row < $rf_count - 1} {incr row} {
        set low [expr {[lindex $res_y $row] - 0.5}]
        set high [expr {[lindex $res_y [expr {$row + 1}]] + 0.5}]
        if {$row % 2 == 0} {
            area m1 [expr {$sign * ($rf_outer - 1.9)}] $low [expr {$sign * $rf_outer}] $high
        } else {
            area m1 [expr {$sign * $rf_inner}] $low [expr {$sign * ($rf_inner + 1.9)}] $high
        }
    }
}

# pd runs the full width on its lane and leaves on the right edge
hline m2 [expr {-$half_width}] $half_width $lane_pd 0.3
pin pd m2 [expr {$half_width - 1}] [expr {$lane_pd - 0.15}] $half_width [expr {$lane_pd + 0.15}]

# rails with their taps; the n-well holds every pfet
set well_edge [expr {$stage2_d + 1.0}]
supply_rails $half_width $well_edge [expr {$p_bottom - 0.75}] $vdd_y $vss_y

# write
select top cell
puts [format "jq_lo_input size %.2f x %.2f um" [expr {2 * $half_width}] $top]
finish jq_lo_input
