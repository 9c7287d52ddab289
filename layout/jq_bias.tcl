# sizes, named as in cells/make_cells.tcl
set seg_l 1.8
set bm_w 25.0
set bm_l 0.5
set pu_w 10.0
set pu_l 0.5
set nb_w 16.3
set rep_w 1.25
set gm_l 0.25
set swrep_w 2.8
set bleed_w 2.0
set bleed_l 0.5
set cvlo_side 22.0
set cvb_side 16.0

# pitches and rails
set mos_pitch 1.5
set seg_pitch 2.0
set rail 0.6
set main_rail 1.2
set width 47.6

# drawing helpers shared by the block scripts
source layout/draw.tcl

# devices from the kit's generators
proc nfet {w l {contact top}} {
    set top [expr {$contact eq "top"}]
    magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]
}

proc pfet {w l {contact top}} {
    set top [expr {$contact eq "top"}]
    magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]
}

set cells [dict create \
    bm [nfet $bm_w $bm_l] \
    pu [pfet $pu_w $pu_l bottom] \
    nb [pfet $nb_w $pu_l bottom] \
    bleed [pfet $bleed_w $bleed_l bottom] \
    hold_p [pfet 1.0 0.15 bottom] \
    inv_p [pfet 0.42 1.0 bottom] \
    up [pfet 0.42 8.0 bottom] \
    rep [nfet $rep_w $gm_l] \
    swrep [nfet $swrep_w 0.15] \
    hold_n [nfet 1.0 0.15] \
    inv_n [nfet 0.5 0.15] \
    inj [nfet 0.5 0.5] \
    det [nfet 10.0 $bm_l]]
set seg_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $seg_l guard 0]
set cvlo_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cvlo_side l $cvlo_side]
set cvb_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cvb_side l $cvb_side]

set offsets [dict create]
dict for {name cell} $cells {
    dict set offsets $name [channel_offset $cell [expr {[string match *pfet* $cell] ? "pfet" : "nfet"}]]
}

cellname create jq_bias
load jq_bias
snap internal

# each device is placed by the bottom edge of its channel
proc device {name x bottom w} {
    place [dict get $::cells $name] $x [expr {$bottom + $w / 2 - [dict get $::offsets $name]}]
}

# source and drain stripes of a single-finger device
proc source_x {x l} {
    expr {$x - $l / 2 - 0.145}
}

proc drain_x {x l} {
    expr {$x + $l / 2 + 0.145}
}

proc stripe {x y1 y2} {
    area m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# gate contact rows beyond the channel edge; pfets sit 0.045 further out
proc gate_pad {kind edge side} {
    set near [expr {$kind eq "p" ? 0.205 : 0.16}]
    if {$side eq "top"} {
        list [expr {$edge + $near}] [expr {$edge + $near + 0.23}]
    } else {
        list [expr {$edge - $near - 0.23}] [expr {$edge - $near}]
    }
}

proc gate_half {l} {
    expr {max($l / 2 - 0.02, 0.145)}
}

# an unused device shorted to its rail, gate included
proc dummy_box {x l y1 y2} {
    area m1 [expr {$x - $l / 2 - 0.29}] $y1 [expr {$x + $l / 2 + 0.29}] $y2
}

# a diode: drain stripe joined to its gate contact above or below the channel
proc diode {kind x l edge side} {
    lassign [gate_pad $kind $edge $side] pad_lo pad_hi
    set drain [drain_x $x $l]
    if {$side eq "top"} {
        stripe $drain $edge $pad_hi
    } else {
        stripe $drain $pad_lo $edge
    }
    area m1 [expr {$x - [gate_half $l]}] $pad_lo [expr {$drain + 0.115}] $pad_hi
}

proc mtrack {x1 x2 y} {
    hline m2 [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}] $y 0.4
}

proc strap {x y1 y2} {
    vline m3 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] 0.4
}

# resistor rows
set seg_half [body_half $seg_l]
set head 2.98
set pad_in [expr {$seg_half + 0.025}]
set pad_out [expr {$seg_half + 2.13}]
set pad_mid [expr {($pad_in + $pad_out) / 2}]

set seg_xs {}
for {set k 0} {$k < 11} {incr k} {
    lappend seg_xs [expr {1.5 + $k * $seg_pitch}]
}
set left_right 22.8
set spine_x 22.6

# rail bottoms and row centres, from the main rail up
set main_top $main_rail
set y_res1 [expr {$main_top + 0.385 + $head}]
set rail1 [expr {$y_res1 + $head + 0.42}]
set y_res2 [expr {$rail1 + $rail + 0.385 + $head}]
set rail2 [expr {$y_res2 + $head + 0.42}]
set y_res3 [expr {$rail2 + $rail + 0.385 + $head}]
set rail_a [expr {$y_res3 + $head + 0.42}]

proc inner_rail {x1 x2 bottom} {
    ptap [expr {$x1 + 0.3}] [expr {$bottom + 0.215}] [expr {$x2 - 0.3}] [expr {$bottom + 0.385}]
    area m1 $x1 $bottom $x2 [expr {$bottom + $::rail}]
}

foreach bottom [list $rail1 $rail2 $rail_a] {
    inner_rail 0.8 $left_right $bottom
}

# pad of one head, top or bottom
proc head_y {y side} {
    if {$side eq "top"} {
        list [expr {$y + $::pad_in}] [expr {$y + $::pad_out}]
    } else {
        list [expr {$y - $::pad_out}] [expr {$y - $::pad_in}]
    }
}

proc head_mid {y side} {
    expr {$side eq "top" ? $y + $::pad_mid : $y - $::pad_mid}
}

proc other {side} {
    expr {$side eq "top" ? "bottom" : "top"}
}

# a chain of segments along xs, entered on one side; returns the side it leaves by
proc serpentine {xs y side} {
    foreach first [lrange $xs 0 end-1] second [lrange $xs 1 end] {
        set side [other $side]
        lassign [head_y $y $side] lo hi
        area m1 [expr {min($first, $second) - 0.655}] [expr {$lo + 0.3}] [expr {max($first, $second) + 0.655}] [expr {$hi - 0.3}]
    }
    return [other $side]
}

# head to the rail beside it
proc to_rail {x y side rail_y} {
    lassign [head_y $y $side] lo hi
    if {$side eq "top"} {
        area m1 [expr {$x - 0.655}] $lo [expr {$x + 0.655}] $rail_y
    } else {
        area m1 [expr {$x - 0.655}] $rail_y [expr {$x + 0.655}] $hi
    }
}

foreach y [list $y_res1 $y_res2 $y_res3] below [list $main_top [expr {$rail1 + $rail}] [expr {$rail2 + $rail}]] above [list $rail1 $rail2 $rail_a] {
    foreach x $seg_xs {
        place $seg_cell $x $y
    }
    foreach x [list [lindex $seg_xs 0] [lindex $seg_xs end]] {
        area m1 [expr {$x - 0.655}] $below [expr {$x + 0.655}] $above
    }
}

# top row: gm replica pair, then the beta multiplier string from its right end
set rg_xs [lrange $seg_xs 1 2]
set rr_xs [lreverse [lrange $seg_xs 3 9]]
set side [serpentine $rg_xs $y_res3 top]
to_rail [lindex $rg_xs end] $y_res3 $side $rail_a
set side [serpentine $rr_xs $y_res3 top]
to_rail [lindex $rr_xs end] $y_res3 $side [expr {$rail2 + $rail}]

# lower rows: the switch replica string, right to left in the middle row and back
set rx_upper [lreverse [lrange $seg_xs 1 9]]
set rx_lower [lrange $seg_xs 1 9]
set side [serpentine $rx_upper $y_res2 top]
set x [lindex $rx_upper end]
set from [head_mid $y_res2 $side]
set to [head_mid $y_res1 top]
cut 1 $x $from
vline m2 $x [expr {$to - 0.2}] [expr {$from + 0.2}] 0.4
cut 1 $x $to
set side [serpentine $rx_lower $y_res1 top]
to_rail [lindex $rx_lower end] $y_res1 $side $main_top

# beta multiplier row
set a_bottom [expr {$rail_a + $rail + 0.6}]
set a_top [expr {$a_bottom + $bm_w}]
lassign [gate_pad n $a_top top] a_pad_lo a_pad_hi
set a_kinds {dummy bleed ratio ratio ratio ratio ref ratio ratio ratio ratio bleed dummy}
set a_xs {}
for {set k 0} {$k < [llength $a_kinds]} {incr k} {
    lappend a_xs [expr {2.5 + $k * $mos_pitch}]
}
set ns_y [expr {$a_bottom + 0.8}]
set vbleed_a_y [expr {$a_top - 1.8}]
set pb_a_y [expr {$a_top - 0.8}]
set a_rail_top [expr {$rail_a + $rail}]

foreach x $a_xs kind $a_kinds {
    device bm $x $a_bottom $bm_w
    set source [source_x $x $bm_l]
    set drain [drain_x $x $bm_l]
    switch $kind {
        dummy {
            dummy_box $x $bm_l $a_rail_top $a_pad_hi
        }
        bleed {
            stripe $source $a_rail_top $a_bottom
            cut 1 $drain $vbleed_a_y
        }
        ratio {
            cut 1 $source $ns_y
            cut 1 $drain $pb_a_y
        }
        ref {
            stripe $source $a_rail_top $a_bottom
            stripe $drain $a_top [expr {$a_pad_hi + 0.07}]
        }
    }
}
set a_first [lindex $a_xs 1]
set a_last [lindex $a_xs end-1]
set nd_line [expr {($a_pad_lo + $a_pad_hi + 0.07) / 2}]
area m1 [expr {$a_first - 0.23}] $a_pad_lo [expr {$a_last + 0.23}] [expr {$a_pad_hi + 0.07}]

set rr1_x [lindex $rr_xs 0]
mtrack [source_x [lindex $a_xs 2] $bm_l] $rr1_x $ns_y
vline m2 $rr1_x [head_mid $y_res3 top] [expr {$ns_y + 0.2}] 0.4
cut 1 $rr1_x [head_mid $y_res3 top]
mtrack [drain_x [lindex $a_xs 2] $bm_l] [drain_x [lindex $a_xs end-2] $bm_l] $pb_a_y
mtrack 1.4 [drain_x $a_last $bm_l] $vbleed_a_y

# replicas under the mirror row
set mid_rail [expr {$a_pad_hi + 0.07 + 0.345}]
inner_rail 2.0 [expr {$width - 0.2}] $mid_rail
set mid_bottom [expr {$mid_rail + $rail + 0.6}]
set mid_rail_top [expr {$mid_rail + $rail}]

# mirror row columns, with each replica under the units that feed it
set b_kinds {dummy gm nd_unit gm lo pb_unit lo nb dummy bleed hold_vb hold_pb}
set b_xs {}
for {set k 0} {$k < [llength $b_kinds]} {incr k} {
    lappend b_xs [expr {3.25 + $k * $mos_pitch}]
}
set gm_rep_x [lindex $b_xs 2]
set lo_rep_x [lindex $b_xs 5]

# gm replica, its source down to the first of its two segments
set gm_top [expr {$mid_bottom + $rep_w}]
device rep $gm_rep_x $mid_bottom $rep_w
diode n $gm_rep_x $gm_l $gm_top top
set sg1_y [expr {$mid_bottom + 0.4}]
set sg1_x [lindex $rg_xs 0]
cut 1 [source_x $gm_rep_x $gm_l] $sg1_y
mtrack $sg1_x [source_x $gm_rep_x $gm_l] $sg1_y
cut 2 $sg1_x $sg1_y
strap $sg1_x [head_mid $y_res3 top] $sg1_y
stack $sg1_x [head_mid $y_res3 top] 1 3
set vgm_stub [drain_x $gm_rep_x $gm_l]
stack $vgm_stub $sg1_y 1 3

# switch replica, its source to the head of the string
set lo_top [expr {$mid_bottom + $swrep_w}]
device swrep $lo_rep_x $mid_bottom $swrep_w
diode n $lo_rep_x 0.15 $lo_top top
set sx0_y [expr {$mid_bottom + 0.6}]
set sx0_x [lindex $rx_upper 0]
cut 1 [source_x $lo_rep_x 0.15] $sx0_y
mtrack [source_x $lo_rep_x 0.15] $sx0_x $sx0_y
cut 2 $sx0_x $sx0_y
strap $sx0_x [head_mid $y_res2 top] $sx0_y
stack $sx0_x [head_mid $y_res2 top] 1 3
set vlo_x [drain_x $lo_rep_x 0.15]
set vlo_stub_y [expr {$lo_top - 0.5}]
stack $vlo_x $vlo_stub_y 1 3

# mirror row
set b_bottom [expr {$lo_top + 1.3}]
lassign [gate_pad p $b_bottom bottom] b_pad_lo b_pad_hi
set pdb_y [expr {($b_pad_lo + $b_pad_hi) / 2}]
set pb_y [expr {$b_bottom + 0.8}]
set nd_y [expr {$b_bottom + 1.8}]
set vgm_y [expr {$b_bottom + 2.8}]
set vlo_y [expr {$b_bottom + 3.8}]
set nbias_y [expr {$b_bottom + 4.8}]
set vbleed_y 62.88
set vdd_rail [expr {$b_bottom + $nb_w + 0.9}]
set vdd_mid [expr {$vdd_rail + $main_rail / 2}]
set height [expr {$vdd_rail + $main_rail + 0.2}]

set b_nets [dict create gm vgm nd_unit nd pb_unit pb lo vlo nb nbias]
set b_levels [dict create vgm $vgm_y nd $nd_y pb $pb_y vlo $vlo_y nbias $nbias_y vbleed $vbleed_y]
foreach x $b_xs kind $b_kinds {
    set source [source_x $x $pu_l]
    set drain [drain_x $x $pu_l]
    switch $kind {
        dummy {
            device pu $x $b_bottom $pu_w
            dummy_box $x $pu_l $b_pad_lo $vdd_rail
        }
        bleed {
            device bleed $x $b_bottom $bleed_w
            stripe $source [expr {$b_bottom + $bleed_w}] $vdd_rail
            diode p $x $bleed_l $b_bottom bottom
            stripe $drain [expr {$b_bottom + $bleed_w}] [expr {$vbleed_y + 0.2}]
            cut 1 $drain $vbleed_y
        }
        hold_vb - hold_pb {
            device hold_p $x $b_bottom 1.0
            stripe [source_x $x 0.15] [expr {$b_bottom + 1.0}] $vdd_rail
            cut 1 $x $pdb_y
            set drain [drain_x $x 0.15]
            if {$kind eq "hold_vb"} {
                stripe $drain [expr {$b_bottom + 1.0}] [expr {$vbleed_y + 0.2}]
                cut 1 $drain $vbleed_y
            } else {
                cut 1 $drain $pb_y
            }
        }
        default {
            set w [expr {$kind eq "nb" ? $nb_w : $pu_w}]
            device [expr {$kind eq "nb" ? "nb" : "pu"}] $x $b_bottom $w
            stripe $source [expr {$b_bottom + $w}] $vdd_rail
            set net [dict get $b_nets $kind]
            cut 1 $drain [dict get $b_levels $net]
            if {$kind eq "pb_unit"} {
                stripe $drain [expr {$b_pad_lo - 0.07}] $b_bottom
            }
        }
    }
}
set pb_line [expr {($b_pad_lo - 0.07 + $b_pad_hi) / 2}]
area m1 [expr {[lindex $b_xs 1] - 0.23}] [expr {$b_pad_lo - 0.07}] [expr {[lindex $b_xs 7] + 0.23}] $b_pad_hi

# supply rails
area m1 0 0 $width $main_rail
ptap 0.3 0.515 [expr {$width - 0.3}] 0.685
area m1 0 $vdd_rail $width [expr {$vdd_rail + $main_rail}]
ntap 2.5 [expr {$vdd_mid - 0.085}] [expr {$width - 0.5}] [expr {$vdd_mid + 0.085}]
vline m1 $spine_x 0 [expr {$mid_rail + $rail}] 0.4
pin vss m1 0 0 1 $main_rail
pin vdd m1 0 $vdd_rail 1 [expr {$vdd_rail + $main_rail}]

# holds and start-up, right of the rows
set pd_y [expr {$mid_bottom + 2.0}]
set kick_y [expr {$mid_bottom + 2.9}]
set pd_x 25.5

# name, x, cell, w, l, drain net and gate net
set right_devices {
    hold_nd 27.5 hold_n 1.0 0.15 nd pd
    hold_vgm 29.0 hold_n 1.0 0.15 vgm pd
    hold_vlo 30.5 hold_n 1.0 0.15 vlo pd
    hold_nb 32.0 hold_n 1.0 0.15 nbias pd
    inv_n 33.5 inv_n 0.5 0.15 pdb pd
    su_pd 37.0 inv_n 0.5 0.15 kick pd
    su_inj 38.5 inj 0.5 0.5 pb kick
    su_det 40.5 det 10.0 0.5 kick nd
}
dict set b_levels pdb $pdb_y
dict set b_levels kick $kick_y
dict set b_levels pd $pd_y
foreach {name x cell w l drain_net gate_net} $right_devices {
    device $cell $x $mid_bottom $w
    set top [expr {$mid_bottom + $w}]
    stripe [source_x $x $l] $mid_rail_top $mid_bottom
    set drain [drain_x $x $l]
    set level [dict get $b_levels $drain_net]
    if {$name eq "su_det"} {
        cut 1 $drain $level
        set gate_via [expr {$top + 0.8}]
        area m1 [expr {$x - 0.145}] [expr {$top + 0.2}] [expr {$x + 0.145}] [expr {$gate_via + 0.16}]
        stack $x $gate_via 1 3
        strap $x $gate_via [dict get $b_levels $gate_net]
        cut 2 $x [dict get $b_levels $gate_net]
        continue
    }
    set middle [expr {$mid_bottom + $w / 2}]
    stack $drain $middle 1 3
    strap $drain $middle $level
    cut 2 $drain $level
    set level [dict get $b_levels $gate_net]
    area m1 [expr {$x - 0.145}] [expr {$top + 0.2}] [expr {$x + 0.145}] [expr {$level + 0.16}]
    cut 1 $x $level
}
mtrack $pd_x 37.0 $pd_y
mtrack [drain_x 37.0 0.15] 46.645 $kick_y

# pull-up and inverter pfets under the vdd rail
set top_bottom [expr {$vdd_rail - 2.2}]
lassign [gate_pad p $top_bottom bottom] top_pad_lo top_pad_hi
set top_pad [expr {($top_pad_lo + $top_pad_hi) / 2}]
set inv_p_x 26.3
set up_x 42.5
device inv_p $inv_p_x $top_bottom 0.42
device up $up_x $top_bottom 0.42
foreach x [list $inv_p_x $up_x] l {1.0 8.0} net {pdb kick} {
    stripe [source_x $x $l] [expr {$top_bottom + 0.42}] $vdd_rail
    set drain [drain_x $x $l]
    stack $drain [expr {$top_bottom + 0.21}] 1 3
    strap $drain [expr {$top_bottom + 0.21}] [dict get $b_levels $net]
    cut 2 $drain [dict get $b_levels $net]
}
area m1 [expr {$pd_x - 0.2}] $top_pad_lo [expr {$up_x - 3.9}] $top_pad_hi
stack $pd_x $top_pad 1 3
strap $pd_x $pd_y [expr {$height - 0.2}]
cut 2 $pd_x $pd_y
pin pd m3 [expr {$pd_x - 0.2}] [expr {$height - 0.6}] [expr {$pd_x + 0.2}] $height

# n-wells: the mirror row with a tap column at each end, and the strip under the vdd rail
foreach x {2.2 20.8} {
    ntap [expr {$x - 0.085}] $b_bottom [expr {$x + 0.085}] $vdd_rail
    vline m1 $x $b_bottom $vdd_rail 0.3
}
area nwell 1.75 [expr {$b_bottom - 0.6}] 21.2 $height
area nwell 2.2 [expr {$top_bottom - 1.1}] $width $height

# pb: beta multiplier drains up to the mirror gates
set pb_x 8.5
cut 2 $pb_x $pb_a_y
strap $pb_x $pb_a_y $pb_line
stack $pb_x $pb_line 1 3
mtrack [drain_x [lindex $b_xs 5] $pu_l] [drain_x 38.5 0.5] $pb_y

# nd: reference diode up to its mirror unit, the hold and the detector
set nd_x 5.5
stack $nd_x $nd_line 1 3
strap $nd_x $nd_line $nd_y
cut 2 $nd_x $nd_y
mtrack $nd_x 40.5 $nd_y

# vgm: mirror units, replica and hold, down to the pin at the bottom left
set vgm_pin_y 2.6
mtrack 0.6 [drain_x 29.0 0.15] $vgm_y
strap 0.6 $vgm_pin_y $vgm_y
cut 2 0.6 $vgm_y
cut 2 0.6 $vgm_pin_y
strap $vgm_stub $sg1_y $vgm_y
cut 2 $vgm_stub $vgm_y
hline m2 0 0.8 $vgm_pin_y 0.4
pin vgm m2 0 [expr {$vgm_pin_y - 0.2}] 0.8 [expr {$vgm_pin_y + 0.2}]

# vlo_dc: mirror units, replica and hold, up to the pin and out to its capacitor
mtrack [drain_x [lindex $b_xs 4] $pu_l] 45.0 $vlo_y
strap $vlo_x $vlo_stub_y [expr {$height - 0.2}]
cut 2 $vlo_x $vlo_y
pin vlo_dc m3 [expr {$vlo_x - 0.2}] [expr {$height - 0.6}] [expr {$vlo_x + 0.2}] $height

# nbias: its mirror unit and hold, up to the pin
set nbias_x 14.8
mtrack [drain_x [lindex $b_xs 7] $pu_l] [drain_x 32.0 0.15] $nbias_y
strap $nbias_x $nbias_y [expr {$height - 0.2}]
cut 2 $nbias_x $nbias_y
pin nbias m3 [expr {$nbias_x - 0.2}] [expr {$height - 0.6}] [expr {$nbias_x + 0.2}] $height

# vbleed: sink copies up to the replica and the pin facing the core
set vbleed_x 1.4
cut 2 $vbleed_x $vbleed_a_y
strap $vbleed_x $vbleed_a_y $vbleed_y
cut 2 $vbleed_x $vbleed_y
hline m2 0 35.2 $vbleed_y 0.4
pin vbleed m2 0 [expr {$vbleed_y - 0.2}] 1 [expr {$vbleed_y + 0.2}]

# pdb: inverter to the pfet holds
mtrack [lindex $b_xs 10] [drain_x 33.5 0.15] $pdb_y

# decoupling capacitors, vlo_dc to vss at the bottom and vbleed to vdd above
# it. Each top plate is reached by a metal4 strap that keeps clear of the
# other capacitor.
set cvlo_x 34.6
set cvlo_y [expr {1.6 + $cvlo_side / 2 + 0.2}]
set cvb_x [expr {23.4 + $cvb_side / 2 + 0.2}]
set cvb_y [expr {$cvlo_y + $cvlo_side / 2 + 0.2 + 1.4 + $cvb_side / 2 + 0.2}]
mim $cvlo_cell $cvlo_side $cvlo_x $cvlo_y
mim $cvb_cell $cvb_side $cvb_x $cvb_y

# bottom plates to their rails
foreach x [list 26.0 34.6 43.0] {
    vline m3 $x 0.3 [expr {$cvlo_y - $cvlo_side / 2}] 0.8
    stack $x 0.6 1 3
}
strap 24.0 [expr {$cvb_y + $cvb_side / 2 - 0.5}] $vdd_mid
stack 24.0 $vdd_mid 1 3

# top plates to their lines
set plate_top [expr {$cvlo_y + $cvlo_side / 2 - 0.195}]
vline m4 45.0 [expr {$plate_top - 1.0}] [expr {$vlo_y + 0.4}] 0.8
stack 45.0 $vlo_y 2 4

set plate_top [expr {$cvb_y + $cvb_side / 2 - 0.195}]
vline m4 35.0 [expr {$plate_top - 1.0}] [expr {$vbleed_y + 0.4}] 0.8
stack 35.0 $vbleed_y 2 4

# inner net names for the benches
box [at [expr {$rr1_x - 0.2}]] [at $ns_y] [at [expr {$rr1_x + 0.2}]] [at [expr {$ns_y + 0.2}]]
label ns c m2
box [at 44.0] [at $kick_y] [at 44.4] [at [expr {$kick_y + 0.2}]]
label kick c m2

# write
select top cell
puts [format "jq_bias size %.2f x %.2f um" $width $height]
finish jq_bias
