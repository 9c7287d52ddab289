# points of a sweep, checked for equal counts, finite numbers and a rising x
proc ::jqmeasure::sweep_points {caller xs ys} {
    if {[llength $xs] != [llength $ys]} {
        return -code error "$caller: [llength $xs] sweep values but [llength $ys] gains"
    }
    if {[llength $xs] < 2} {
        return -code error "$caller: at least 2 points are needed, got [llength $xs]"
    }
    set previous -Inf
    foreach x $xs y $ys {
        set x [require_number $caller "a sweep value" $x]
        require_number $caller "a gain" $y
        if {$x <= $previous} {
            return -code error "$caller: the sweep values must rise, $x follows $previous"
        }
        set previous $x
    }
}

# input level at which the gain has fallen by drop dB from its value at the
# lowest level, interpolated between the two points around it
proc ::jqmeasure::compression_point {levels gains {drop 1.0}} {
    sweep_points compression_point $levels $gains
    set drop [require_positive compression_point drop $drop]
    set target [expr {[lindex $gains 0] - $drop}]
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set gain [lindex $gains $i]
        if {$gain <= $target} {
            set x0 [lindex $levels [expr {$i - 1}]]
            set y0 [lindex $gains [expr {$i - 1}]]
            set x1 [lindex $levels $i]
            return [expr {$x0 + ($target - $y0) * ($x1 - $x0) / ($gain - $y0)}]
        }
    }
    return -code error [format "compression_point: the gain falls by at most %.2f dB up to %g, not by %g" \
        [expr {[lindex $gains 0] - [tcl::mathfunc::min {*}$gains]}] [lindex $levels end] $drop]
}

# range of x around the reference over which the gain stays within drop dB of
# its value there; an end of the sweep that stays within it is reported as
# that end, with bounded 0
proc ::jqmeasure::flat_range {xs gains reference {drop 1.0}} {
    sweep_points flat_range $xs $gains
    set reference [require_number flat_range reference $reference]
    set drop [require_positive flat_range drop $drop]
    if {$reference < [lindex $xs 0] || $reference > [lindex $xs end]} {
        return -code error "flat_range: the reference $reference lies outside the sweep [lindex $xs 0] to [lindex $xs end]"
    }
    set center [interpolate $xs $gains $reference]
    set result [dict create gain $center]
    foreach side {low high} step {-1 1} {
        set inside $reference
        set inside_gain $center
        set edge [expr {$step < 0 ? [lindex $xs 0] : [lindex $xs end]}]
        dict set result $side $edge
        dict set result ${side}_bounded 0
        set order {}
        for {set i 0} {$i < [llength $xs]} {incr i} {
            if {([lindex $xs $i] - $reference) * $step > 0} {
                lappend order $i
            }
        }
        if {$step < 0} {
            set order [lreverse $order]
        }
        foreach i $order {
            set x [lindex $xs $i]
            set gain [lindex $gains $i]
            set error [expr {$gain - $center}]
            if {abs($error) > $drop} {
                set bound [expr {$error > 0 ? $center + $drop : $center - $drop}]
                dict set result $side [expr {$inside + ($bound - $inside_gain) * ($x - $inside) / ($gain - $inside_gain)}]
                dict set result ${side}_bounded 1
                break
            }
            set inside $x
            set inside_gain $gain
        }
    }
    return $result
}
