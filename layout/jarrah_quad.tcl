# every block is drawn in this session, so that the generated device cells
# of one block script never clash with those of another
set top_session 1
foreach block {jq_core jq_lo_input jq_lo_driver jq_ifbuf jq_bias} {
    source layout/$block.tcl
}

# pin and outline of a block, in um of its own frame. Each look-up loads the
# block, and the box must be set in a loaded cell before findlabel can move
# it, so the top cell, once made, is loaded again afterwards
proc look_in {cell} {
    load $cell
    box 0 0 0 0
}

proc look_back {} {
    if {[info exists ::drawing]} {
        load $::drawing
        box 0 0 0 0
    }
}

proc label_box {cell name} {
    look_in $cell
    if {[catch {findlabel $name} message]} {
        error "no label $name in $cell: $message"
    }
    set bounds [lmap value [box values] {magic::i2u $value}]
    if {[lindex $bounds 2] - [lindex $bounds 0] == 0 && [lindex $bounds 3] - [lindex $bounds 1] == 0} {
        error "no label $name in $cell"
    }
    look_back
    return $bounds
}

proc label_centre {cell name} {
    lassign [label_box $cell $name] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}

proc outline {cell} {
    look_in $cell
    select top cell
    set bounds [lmap value [box values] {magic::i2u $value}]
    select clear
    look_back
    return $bounds
}

# straps, tracks and gaps
set crossings {}
set strap_w 3.0
set track_w 0.4
set edge_gap 1.0
set block_gap 3.0

set core [outline jq_core]
set buffer [outline jq_ifbuf]
set driver [outline jq_lo_driver]
set input [outline jq_lo_input]
set bias [outline jq_bias]

# a vss strap outside a vdd strap on each side; the column of core, buffer,
# driver and input shares one axis, and the bias stands right of the core
set vss_left [expr {$edge_gap + $strap_w / 2}]
set vdd_left [expr {$vss_left + $strap_w + $edge_gap}]
set column_half [tcl::mathfunc::max [lindex $core 2] [lindex $driver 2] [lindex $input 2]]
set axis [expr {$vdd_left + $strap_w / 2 + 2.0 + $column_half}]
set core_y 6.0
set core_top [expr {$core_y + [lindex $core 3]}]
set bias_x [expr {$axis + [lindex $core 2] + $block_gap}]
set bias_y $core_y
set bias_right [expr {$bias_x + [lindex $bias 2]}]
set vdd_right [expr {$bias_right + 2.0 + $strap_w / 2}]
set vss_right [expr {$vdd_right + $strap_w + $edge_gap}]
set width [expr {$vss_right + $strap_w / 2 + $edge_gap}]

# between the core and the buffer: the core's vdd feed, the lo jogs and nbias
set vdd_feed_y [expr {$core_top + 1.0}]
set jog_y [expr {$core_top + 2.2}]
set nbias_y [expr {$core_top + 3.4}]
set buffer_y [expr {$core_top + 4.5}]
set driver_y [expr {$buffer_y + [lindex $buffer 3] + 2.0}]
set pd_y [expr {$driver_y + [lindex $driver 3] + 1.5}]
set input_y [expr {$driver_y + [lindex $driver 3] + 3.0}]
set vdd_top_y [expr {$input_y + [lindex $input 3] + 1.5}]
set height [expr {$vdd_top_y + 1.5}]

cellname create jarrah_quad
set drawing jarrah_quad
load jarrah_quad
snap internal

place jq_core $axis $core_y
place jq_ifbuf $axis $buffer_y
place jq_lo_driver $axis $driver_y
place jq_lo_input $axis $input_y
place jq_bias $bias_x $bias_y

# a pin of a placed block, in the top cell's um
proc pin_at {cell name x y} {
    lassign [label_centre $cell $name] px py
    list [expr {$x + $px}] [expr {$y + $py}]
}

proc pin_box {cell name x y} {
    lassign [label_box $cell $name] x1 y1 x2 y2
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# a port of the macro, on its edge, with its direction and use for the LEF
proc macro_pin {name layer x1 y1 x2 y2 class use} {
    pin $name $layer $x1 $y1 $x2 $y2
    port class $class
    port use $use
}

load jarrah_quad

# supply straps and rails, substrate taps under every vss strap
foreach x [list $vss_left $vss_right] {
    ptap [expr {$x - 0.6}] 0.6 [expr {$x + 0.6}] [expr {$height - 0.6}]
    vline m1 $x 0.3 [expr {$height - 0.3}] 1.6
    vline m3 $x 0 $height $strap_w
}
ptap [expr {$vss_left + 0.6}] 0.6 [expr {$vss_right - 0.6}] 1.4
area m1 0 0 $width 2.0
foreach x [list $vdd_left $vdd_right] {
    vline m3 $x 3.0 $height $strap_w
}
area m2 [expr {$vdd_left - $strap_w / 2}] [expr {$vdd_top_y - 1.0}] [expr {$vdd_right + $strap_w / 2}] [expr {$vdd_top_y + 1.0}]
foreach x [list $vdd_left $vdd_right] {
    foreach dx {-0.8 0.8} {
        cut 2 [expr {$x + $dx}] [expr {$vdd_top_y - 0.5}]
        cut 2 [expr {$x + $dx}] [expr {$vdd_top_y + 0.5}]
    }
}

# a block rail out to the straps on metal1, by its label's band
proc rail {cell name x y left right strap_x} {
    lassign [pin_box $cell $name $x $y] x1 y1 x2 y2
    set from [expr {min($left, $strap_x - 0.5)}]
    set to [expr {max($right, $strap_x + 0.5)}]
    area m1 $from $y1 $to $y2
    set middle [expr {($y1 + $y2) / 2}]
    stack $strap_x $middle 1 3
}

foreach {cell y} [list jq_ifbuf $buffer_y jq_lo_driver $driver_y jq_lo_input $input_y] {
    set bounds [outline $cell]
    set left [expr {$axis + [lindex $bounds 0]}]
    set right [expr {$axis + [lindex $bounds 2]}]
    rail $cell vss $axis $y $left $left $vss_left
    rail $cell vss $axis $y $right $right $vss_right
    rail $cell vdd $axis $y $left $left $vdd_left
    rail $cell vdd $axis $y $right $right $vdd_right
}
set left [expr {$axis + [lindex $core 0]}]
rail jq_core vss $axis $core_y $left $left $vss_left
rail jq_bias vss $bias_x $bias_y $bias_right $bias_right $vss_right
rail jq_bias vdd $bias_x $bias_y $bias_right $bias_right $vdd_right

# the core's vdd on its load rail, up between the outputs and out to both
# vdd straps under the lo and output lines
lassign [pin_at jq_core vdd $axis $core_y] x y
stack $x $y 1 3
vline m3 $x $y [expr {$vdd_feed_y + 0.3}] 0.4
cut 2 $x $vdd_feed_y
hline m2 $vdd_left $vdd_right $vdd_feed_y 0.4
foreach strap [list $vdd_left $vdd_right] {
    cut 2 $strap $vdd_feed_y
}

# rf enters at the bottom edge on metal4, straight up to the core's pins
foreach name {rf_p rf_n} {
    lassign [pin_box jq_core $name $axis $core_y] x1 y1 x2 y2
    area m4 $x1 0 $x2 $y2
    macro_pin $name m4 $x1 0 $x2 0.6 input signal
}

# vgm under the core, from the bias, with a stub of equal reach beside rf_p
# so that both rf routes cross it once
lassign [pin_box jq_bias vgm $bias_x $bias_y] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2}]
set vgm_y 3.5
set gap_x [expr {$bias_x - $block_gap / 2}]
lassign [pin_box jq_core rf_p $axis $core_y] rf_x1
hline m2 [expr {$rf_x1 - 1.0}] [expr {$gap_x + 0.2}] $vgm_y 0.4
vline m2 $gap_x $vgm_y [expr {$y + 0.2}] 0.4
hline m2 $gap_x $x2 $y 0.4
lassign [pin_box jq_core vgm $axis $core_y] x1 y1 x2 y2
stack $axis $vgm_y 2 4
vline m4 $axis [expr {$vgm_y - 0.3}] $y2 0.8

# vbleed straight across the gap
lassign [pin_at jq_core vbleed $axis $core_y] x1 y1
lassign [pin_at jq_bias vbleed $bias_x $bias_y] x2 y2
if {abs($y1 - $y2) > 0.01} {
    error "vbleed pins of jq_core and jq_bias lie at $y1 and $y2 um"
}
hline m2 $x1 $x2 $y1 0.4

# lo lines: down from the driver beside the buffer, in to the core's pins,
# mirrored
foreach name {lo_gp lo_gn} {
    lassign [pin_at jq_lo_driver $name $axis $driver_y] xd yd
    lassign [pin_at jq_core $name $axis $core_y] xc yc
    vline m3 $xd [expr {$jog_y - 0.2}] $yd 0.4
    hline m3 $xc $xd $jog_y 0.4
    vline m3 $xc $yc [expr {$jog_y + 0.2}] 0.4
}

# outputs straight up into the buffer
foreach name {out_p out_n} {
    lassign [pin_at jq_core $name $axis $core_y] x yc
    lassign [pin_at jq_ifbuf $name $axis $buffer_y] xb yb
    vline m3 $x $yc $yb 0.4
}

# nbias from the bias over to the buffer's pin, crossing one lo line
lassign [pin_at jq_bias nbias $bias_x $bias_y] xs ys
lassign [pin_at jq_ifbuf nbias $axis $buffer_y] xb yb
vline m3 $xs $ys [expr {$nbias_y + 0.3}] 0.4
cut 2 $xs $nbias_y
hline m2 $xb $xs $nbias_y 0.4
cut 2 $xb $nbias_y
vline m3 $xb [expr {$nbias_y - 0.3}] $yb 0.4

# vlo_dc up the right side to the driver
lassign [pin_at jq_bias vlo_dc $bias_x $bias_y] xs ys
lassign [pin_box jq_lo_driver vlo_dc $axis $driver_y] x1 y1 x2 y2
set vlo_y [expr {($y1 + $y2) / 2}]
vline m3 $xs $ys [expr {$vlo_y + 0.3}] 0.4
cut 2 $xs $vlo_y
hline m2 $x1 $xs $vlo_y 0.4

# clocks and pdb straight up from the driver to the input
foreach {lower upper} {in_p ck_p in_n ck_n pdb pdb} {
    lassign [pin_at jq_lo_driver $lower $axis $driver_y] x yd
    lassign [pin_at jq_lo_input $upper $axis $input_y] xu yu
    vline m3 $x $yd $yu 0.4
}

# pd: the bias, the driver and the input from one line up the right side,
# which leaves at the right edge; its track under the clocks spans both so
# that each clock crosses it once
lassign [pin_at jq_bias pd $bias_x $bias_y] pd_x pd_bottom
lassign [pin_box jq_lo_input pd $axis $input_y] x1 y1 x2 y2
set pd_top [expr {($y1 + $y2) / 2}]
vline m3 $pd_x $pd_bottom [expr {$pd_top + 0.3}] 0.4
hline m2 $x1 $width $pd_top 0.4
lappend crossings $pd_top
cut 2 $pd_x $pd_top
lassign [pin_at jq_lo_driver pd $axis $driver_y] x y
vline m3 $x $y [expr {$pd_y + 0.3}] 0.4
cut 2 $x $pd_y
lassign [pin_at jq_lo_driver in_p $axis $driver_y] ck_x
hline m2 [expr {$ck_x - 1.5}] $pd_x $pd_y 0.4
cut 2 $pd_x $pd_y
macro_pin pd m2 [expr {$width - 0.6}] [expr {$pd_top - 0.2}] $width [expr {$pd_top + 0.2}] input signal

# lo enters at the top edge
foreach name {lo_p lo_n} {
    lassign [pin_box jq_lo_input $name $axis $input_y] x1 y1 x2 y2
    area m3 $x1 $y1 $x2 $height
    macro_pin $name m3 $x1 [expr {$height - 0.6}] $x2 $height input signal
}

# if leaves at the side edges on metal2, under the lo lines and the straps
foreach name {if_p if_n} edge [list 0 $width] {
    lassign [pin_box jq_ifbuf $name $axis $buffer_y] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    set outside [expr {$edge == 0 ? $x1 - 2.0 : $x2 + 2.0}]
    area m3 [expr {min($x1, $outside - 0.3)}] $y1 [expr {max($x2, $outside + 0.3)}] $y2
    cut 2 $outside $y
    hline m2 [expr {min($edge, $outside)}] [expr {max($edge, $outside)}] $y 0.4
    lappend crossings $y
    macro_pin $name m2 [expr {$edge == 0 ? 0 : $width - 0.6}] [expr {$y - 0.2}] [expr {$edge == 0 ? 0.6 : $width}] [expr {$y + 0.2}] output signal
}

# vss straps down to their tap strips, clear of the metal2 lines that cross them
foreach x [list $vss_left $vss_right] {
    for {set y 2.0} {$y < $height - 2.0} {set y [expr {$y + 10.0}]} {
        set clear 1
        foreach crossing $crossings {
            if {abs($y - $crossing) < 1.5} {
                set clear 0
            }
        }
        if {$clear} {
            stack $x $y 1 3
        }
    }
}

# supply pins on the straps at the bottom and top edges
macro_pin vss m3 [expr {$vss_left - $strap_w / 2}] 0 [expr {$vss_left + $strap_w / 2}] 0.6 inout ground
macro_pin vdd m3 [expr {$vdd_left - $strap_w / 2}] [expr {$height - 0.6}] [expr {$vdd_left + $strap_w / 2}] $height inout power

# write
load jarrah_quad
select top cell
puts [format "jarrah_quad size %.2f x %.2f um" $width $height]
file mkdir build/layout
gds write build/layout/jarrah_quad.gds
lef write build/layout/jarrah_quad.lef -pinonly
quit -noprompt
