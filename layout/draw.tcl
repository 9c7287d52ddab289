proc at {value} {
    format %.3fum $value
}

proc area {layer x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

proc place {cell x y {orientation {}}} {
    box 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [at $x] [at $y]
}

proc cut {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box [at [expr {$x - $half}]] [at [expr {$y - $half}]] [at [expr {$x + $half}]] [at [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        cut $level $x $y
    }
    # metal3 landing, the vias alone are below its minimum area
    if {$from <= 2 && $to >= 4} {
        area m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

proc ptap {x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    sky130::subconn_draw
    box [at $x1] [at $y1] [at $x2] [at $y2]
    sky130::mcon_draw
}

# n-tap in the style of the kit's subconn_draw
proc ntap {x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
    box [at $x1] [at $y1] [at $x2] [at $y2]
    sky130::mcon_draw
}

proc hline {layer x1 x2 y width} {
    area $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vline {layer x y1 y2 width} {
    area $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $name c $layer
    port make
}

# half length of a res_high_po body, and its contact heads beyond it
proc body_half {length} {
    expr {($length - 0.16) / 2}
}

# a b b a a b ..., swapped on odd rows
proc abba {count row} {
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        lappend units [expr {(($i + 1) / 2 + $row) % 2 ? "n" : "p"}]
    }
    return $units
}

proc row_x {count pitch} {
    set positions {}
    for {set i 0} {$i < $count} {incr i} {
        lappend positions [expr {($i - ($count - 1) / 2.0) * $pitch}]
    }
    return $positions
}

# a generator cell with one gate contact is centred on its bounding box,
# so each device is placed by the centre of its channel
proc channel_offset {cell gate} {
    load $cell
    select top cell
    select area $gate
    set bounds [select bbox]
    select clear
    magic::i2u [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
}

# the generator draws a MIM off centre, with its bottom plate contact on the
# right; place each by the centre of its dielectric, flipped on the right half
proc mim {cell side x y {flip 0}} {
    if {$flip} {
        place $cell [expr {$x - 0.73}] $y h
    } else {
        place $cell [expr {$x + 0.73}] $y
    }
}

# writes the block's gds and quits. The top cell's script sources every
# block script into one session, so that the kit's generated device names
# never clash, and sets top_session, which keeps magic running and leaves
# the block's own gds to its own script
proc finish {cell} {
    if {[info exists ::top_session]} {
        return
    }
    load $cell
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    quit -noprompt
}

# bounds of one layer of a generator cell, in um from its origin
proc layer_bounds {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    lmap value $bounds {magic::i2u $value}
}

# vdd and vss rails across a mirrored cell with their taps, the n-well from
# well_bottom up past the vdd rail
proc supply_rails {half_width well_edge well_bottom vdd_y vss_y} {
    area nwell [expr {-$well_edge}] $well_bottom $well_edge [expr {$vdd_y + 0.8}]
    ntap [expr {-$well_edge + 0.5}] [expr {$vdd_y - 0.085}] [expr {$well_edge - 0.5}] [expr {$vdd_y + 0.085}]
    area m1 [expr {-$half_width}] [expr {$vdd_y - 0.5}] $half_width [expr {$vdd_y + 0.5}]
    pin vdd m1 -1 [expr {$vdd_y - 0.5}] 1 [expr {$vdd_y + 0.5}]
    ptap [expr {-$half_width + 1.0}] [expr {$vss_y - 0.085}] [expr {$half_width - 1.0}] [expr {$vss_y + 0.085}]
    area m1 [expr {-$half_width}] [expr {$vss_y - 0.5}] $half_width [expr {$vss_y + 0.5}]
    pin vss m1 -1 [expr {$vss_y - 0.5}] 1 [expr {$vss_y + 0.5}]
}
