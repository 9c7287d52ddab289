namespace eval ::jqmeasure {
    namespace export read_raw write_raw read_table plot_vector \
        device_densities classify check_resistors check_calibration \
        noise_factor noise_figure switch_pair crossing_slope tone wake_time window_mean settle_time \
        wiring_capacitors net_coupling coupling_spread simulate odd_fit pair_cubic unclipped_span intercept port_admittance model_parameters percentile period_samples \
        compression_point flat_range net_capacitance top_wiring

    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
}

# ngspice spells non-finite values as nan, -nan, inf and -inf
proc ::jqmeasure::parse_number {text} {
    set text [string trim $text]
    if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^[-+]?nan$} $text]} {
        return NaN
    }
    if {[regexp -nocase {^([-+]?)inf(inity)?$} $text -> sign]} {
        return ${sign}Inf
    }
    return -code error "not a number: \"$text\""
}

proc ::jqmeasure::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude < Inf}]
}

proc ::jqmeasure::require_number {caller what value} {
    if {![is_finite $value]} {
        return -code error "$caller: $what must be a finite number, got \"$value\""
    }
    return [expr {double($value)}]
}

proc ::jqmeasure::require_positive {caller what value} {
    set value [require_number $caller $what $value]
    if {$value <= 0.0} {
        return -code error "$caller: $what must be positive, got $value"
    }
    return $value
}

proc ::jqmeasure::require_samples {caller times values {minimum 2}} {
    if {[llength $times] != [llength $values]} {
        return -code error "$caller: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < $minimum} {
        return -code error "$caller: at least $minimum samples are needed, got [llength $times]"
    }
    set previous -Inf
    set index 0
    foreach time $times value $values {
        if {![is_finite $time]} {
            return -code error "$caller: time $index is not a finite number: \"$time\""
        }
        if {![is_finite $value]} {
            return -code error "$caller: value $index is not a finite number: \"$value\""
        }
        if {$time <= $previous} {
            return -code error "$caller: times must increase, but sample $index ($time) follows $previous"
        }
        set previous $time
        incr index
    }
}

# options as -name value pairs (or name value pairs with an empty prefix), checked against the defaults
proc ::jqmeasure::parse_options {caller arguments defaults required {prefix -}} {
    if {[catch {llength $arguments} length] || $length % 2} {
        return -code error "$caller: options must come in ${prefix}name value pairs"
    }
    set options $defaults
    set known [lsort [concat [dict keys $defaults] $required]]
    foreach {name value} $arguments {
        set key [string range $name [string length $prefix] end]
        if {![string equal -length [string length $prefix] $prefix $name]
                || !([dict exists $defaults $key] || $key in $required)} {
            return -code error "$caller: unknown option \"$name\", expected one of $prefix[join $known ", $prefix"]"
        }
        dict set options $key $value
    }
    foreach key $required {
        if {![dict exists $options $key]} {
            return -code error "$caller: option $prefix$key is required"
        }
    }
    return $options
}

# linear interpolation of a sampled curve at x inside its range
proc ::jqmeasure::interpolate {xs ys x} {
    set count [llength $xs]
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}
