namespace eval ::jqmeasure {
    # elements that the PDK's device subcircuits hold; their noise belongs to the enclosing instance
    variable pdk_elements {msky130_fd_pr__* rbody rhead}

    variable default_groups {
        r*src* source
        *.r*src* source
        xgm.* input
        *.xgm.* input
        xbias.* input
        *.xbias.* input
        xquad.* switch
        *.xquad.* switch
    }
}

proc ::jqmeasure::noise_frequencies {caller plot} {
    set names [dict get $plot names]
    if {[lindex $names 0] ne "frequency"} {
        return -code error "$caller: plot \"[dict get $plot plotname]\" is not a noise spectrum, its scale is \"[lindex $names 0]\""
    }
    if {[dict get $plot flags] ne "real"} {
        return -code error "$caller: plot \"[dict get $plot plotname]\" is complex, a noise spectrum is real"
    }
    set frequencies [dict get $plot vectors frequency]
    set previous 0.0
    foreach frequency $frequencies {
        if {![is_finite $frequency] || $frequency <= $previous} {
            return -code error "$caller: the frequencies of plot \"[dict get $plot plotname]\" are not positive and increasing at \"$frequency\""
        }
        set previous $frequency
    }
    return $frequencies
}

# ngspice names a device vector onoise_NAME or onoise.NAME, and its parts NAME_SUFFIX or NAME.SUFFIX
proc ::jqmeasure::noise_devices {plot} {
    set vector_of [dict create]
    foreach name [dict get $plot names] {
        if {[regexp {^onoise[._](.+)$} $name -> key] && $key ne "spectrum" && ![string match total* $key]} {
            dict set vector_of $key $name
        }
    }

    set parents [dict create]
    foreach key [dict keys $vector_of] {
        if {[regexp {^(.+)[._]([A-Za-z0-9]+)$} $key -> head suffix]} {
            dict set parents $head 1
        }
    }

    set devices [dict create]
    foreach key [dict keys $vector_of] {
        if {[regexp {^(.+)[._]([A-Za-z0-9]+)$} $key -> head suffix]
                && [dict exists $vector_of $head] && ![dict exists $parents $key]} {
            continue
        }
        dict set devices $key [dict create vector [dict get $vector_of $key] flicker {} parts {}]
    }
    foreach key [dict keys $vector_of] {
        if {[regexp {^(.+)[._]([A-Za-z0-9]+)$} $key -> head suffix]
                && [dict exists $devices $head] && ![dict exists $devices $key]} {
            dict update devices $head device {
                dict lappend device parts [dict get $vector_of $key]
                if {[string equal -nocase $suffix 1overf]} {
                    dict lappend device flicker [dict get $vector_of $key]
                }
            }
        }
    }
    return $devices
}

proc ::jqmeasure::noise_instance {key elements} {
    regexp {^[A-Za-z]\.(.+)$} $key -> key
    set path [split $key .]
    if {[llength $path] > 1} {
        foreach pattern $elements {
            if {[string match -nocase $pattern [lindex $path end]]} {
                return [join [lrange $path 0 end-1] .]
            }
        }
    }
    return $key
}

proc ::jqmeasure::loglog {x0 x1 y0 y1 x} {
    if {$x == $x0} {
        return $y0
    }
    if {$x == $x1} {
        return $y1
    }
    set fraction [expr {log($x / $x0) / log($x1 / $x0)}]
    if {$y0 > 0.0 && $y1 > 0.0} {
        return [expr {exp(log($y0) + $fraction * log($y1 / $y0))}]
    }
    return [expr {$y0 + $fraction * ($y1 - $y0)}]
}

proc ::jqmeasure::device_densities {plot frequency args} {
    variable pdk_elements
    set options [parse_options device_densities $args [list elements $pdk_elements] {}]
    set frequency [require_positive device_densities frequency $frequency]
    set frequencies [noise_frequencies device_densities $plot]

    # bracketing points, with ngspice's last-digit rounding of the end points allowed
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$frequency < $first * (1.0 - 1e-9) || $frequency > $last * (1.0 + 1e-9)} {
        return -code error "device_densities: $frequency Hz is outside the swept range $first to $last Hz"
    }
    set frequency [expr {min(max($frequency, $first), $last)}]
    set low 0
    set high [expr {[llength $frequencies] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $frequencies $middle] <= $frequency} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f0 [lindex $frequencies $low]
    set f1 [lindex $frequencies $high]

    set devices [noise_devices $plot]
    if {[dict size $devices] == 0} {
        return -code error "device_densities: plot \"[dict get $plot plotname]\" has no per-device onoise vectors, so .noise was run without a summary count"
    }

    set result [dict create]
    dict for {key device} $devices {
        set vector [dict get $device vector]
        set flicker_vectors [dict get $device flicker]
        set parts {}
        foreach point [list $low $high] {
            set total [lindex [dict get $plot vectors $vector] $point]
            if {![is_finite $total] || $total < 0.0} {
                return -code error "device_densities: $vector is \"$total\" at [lindex $frequencies $point] Hz"
            }
            set total [expr {$total * $total}]
            set flicker 0.0
            foreach name $flicker_vectors {
                set value [lindex [dict get $plot vectors $name] $point]
                if {![is_finite $value]} {
                    return -code error "device_densities: $name is \"$value\" at [lindex $frequencies $point] Hz"
                }
                set flicker [expr {$flicker + $value * $value}]
            }
            set thermal [expr {$total - $flicker}]
            if {$thermal < -1e-9 * $total} {
                return -code error "device_densities: the flicker part of $vector exceeds its total at [lindex $frequencies $point] Hz"
            }
            lappend parts [expr {max($thermal, 0.0)}] $flicker
        }
        lassign $parts thermal0 flicker0 thermal1 flicker1
        set thermal [loglog $f0 $f1 $thermal0 $thermal1 $frequency]
        set flicker [loglog $f0 $f1 $flicker0 $flicker1 $frequency]

        set instance [noise_instance $key [dict get $options elements]]
        if {![dict exists $result $instance]} {
            dict set result $instance [dict create thermal 0.0 flicker 0.0 total 0.0 elements {} vectors {}]
        }
        dict update result $instance entry {
            dict set entry thermal [expr {[dict get $entry thermal] + $thermal}]
            dict set entry flicker [expr {[dict get $entry flicker] + $flicker}]
            dict set entry total [expr {[dict get $entry thermal] + [dict get $entry flicker]}]
            dict lappend entry elements $key
            dict lappend entry vectors $vector {*}[dict get $device parts]
        }
    }
    return $result
}

proc ::jqmeasure::classify {instances rules args} {
    if {[llength $args] > 1} {
        return -code error "classify: usage is classify instances rules ?default_group?"
    }
    if {[llength $rules] % 2} {
        return -code error "classify: rules must be pattern group pairs, got an odd list of [llength $rules]"
    }
    set groups [dict create]
    foreach instance $instances {
        set found 0
        foreach {pattern group} $rules {
            if {[string match -nocase $pattern $instance]} {
                dict set groups $instance $group
                set found 1
                break
            }
        }
        if {!$found} {
            if {[llength $args] == 0} {
                return -code error "classify: instance \"$instance\" matches none of the patterns [dict keys $rules] and no default group is given"
            }
            dict set groups $instance [lindex $args 0]
        }
    }
    return $groups
}

# each entry is a pattern, or a pattern and the exact number of instances it must match
proc ::jqmeasure::check_resistors {plot frequency expected args} {
    if {[llength $expected] == 0} {
        return -code error "check_resistors: the list of expected resistors is empty"
    }
    set densities [device_densities $plot $frequency {*}$args]
    set result [dict create]
    foreach entry $expected {
        if {[llength $entry] ni {1 2}} {
            return -code error "check_resistors: bad entry \"$entry\", expected a pattern or a pattern and a count"
        }
        set pattern [lindex $entry 0]
        set matches {}
        foreach instance [dict keys $densities] {
            if {[string match -nocase $pattern $instance]} {
                lappend matches $instance
            }
        }
        if {[llength $matches] == 0} {
            return -code error "check_resistors: no resistor matching \"$pattern\" in plot \"[dict get $plot plotname]\", and a resistor that is missing or behavioural makes no noise"
        }
        if {[llength $entry] == 2 && [llength $matches] != [lindex $entry 1]} {
            return -code error "check_resistors: [llength $matches] resistors match \"$pattern\" where [lindex $entry 1] are expected: [lsort $matches]"
        }
        foreach instance $matches {
            foreach vector [dict get $densities $instance vectors] {
                foreach value [dict get $plot vectors $vector] {
                    if {![is_finite $value]} {
                        return -code error "check_resistors: resistor $instance has a density of \"$value\" in $vector"
                    }
                }
            }
            set thermal [dict get $densities $instance thermal]
            if {$thermal <= 0.0} {
                return -code error "check_resistors: resistor $instance has zero thermal density at $frequency Hz"
            }
            dict set result $instance $thermal
        }
    }
    return $result
}

# an open-circuit resistor must show 4kTR at its own terminals
proc ::jqmeasure::check_calibration {plot instance resistance kelvin frequency {tolerance 0.1}} {
    variable boltzmann
    set resistance [require_positive check_calibration resistance $resistance]
    set kelvin [require_positive check_calibration temperature $kelvin]
    set tolerance [require_positive check_calibration tolerance $tolerance]
    set densities [device_densities $plot $frequency]
    if {![dict exists $densities $instance]} {
        return -code error "check_calibration: no calibration resistor \"$instance\" in plot \"[dict get $plot plotname]\""
    }
    set density [dict get $densities $instance total]
    set expected [expr {4.0 * $boltzmann * $kelvin * $resistance}]
    set ratio [expr {$density / $expected}]
    if {abs($ratio - 1.0) > $tolerance} {
        return -code error [format "check_calibration: resistor %s reads %.4g V^2/Hz at %g Hz, %.3f times 4kTR (%.4g V^2/Hz), outside %g%%" \
            $instance $density $frequency $ratio $expected [expr {100.0 * $tolerance}]]
    }
    return $ratio
}

proc ::jqmeasure::noise_factor {args} {
    variable boltzmann
    variable reference_kelvin
    set required {s_rf_source s_rf_input s_if_out s_if_out_mid s_switch_thermal s_switch_flicker vx kappa slope gain}
    set options [parse_options noise_factor $args {lo_frequency 429.92e6 source_resistance 200.0} $required]
    foreach key {s_rf_input s_if_out s_if_out_mid s_switch_thermal s_switch_flicker} {
        set value [require_number noise_factor $key [dict get $options $key]]
        if {$value < 0.0} {
            return -code error "noise_factor: $key must not be negative, got $value"
        }
        set $key $value
    }
    foreach key {s_rf_source vx kappa slope gain lo_frequency source_resistance} {
        set $key [require_positive noise_factor $key [dict get $options $key]]
    }

    # switching window
    set lo_period [expr {1.0 / $lo_frequency}]
    set window [expr {4.0 * $vx / ($slope * $lo_period)}]
    if {$window >= 1.0} {
        return -code error "noise_factor: the switching window w = $window is not below 1"
    }

    # terms
    set pi [expr {acos(-1.0)}]
    set s_ref [expr {2.0 * $gain * $gain * 4.0 * $boltzmann * $reference_kelvin * $source_resistance}]
    set rf_ratio [expr {($s_rf_source + $s_rf_input) / $s_rf_source}]
    set rf_term [expr {$pi * $pi / 8.0 * (1.0 - $window) * $rf_ratio}]
    set if_steady_term [expr {(1.0 - $window) * $s_if_out / $s_ref}]
    set if_mid_term [expr {$window * $s_if_out_mid / $s_ref}]
    set switch_thermal_term [expr {$window * $s_switch_thermal / $s_ref}]
    set switch_flicker_term [expr {($window / $kappa) ** 2 * $s_switch_flicker / $s_ref}]
    set factor [expr {$rf_term + $if_steady_term + $if_mid_term + $switch_thermal_term + $switch_flicker_term}]

    return [dict create \
        F $factor \
        nf_db [expr {10.0 * log10($factor)}] \
        w $window \
        s_ref $s_ref \
        rf_ratio $rf_ratio \
        rf_term $rf_term \
        if_steady_term $if_steady_term \
        if_mid_term $if_mid_term \
        switch_thermal_term $switch_thermal_term \
        switch_flicker_term $switch_flicker_term \
        s_rf_source $s_rf_source \
        s_rf_input $s_rf_input \
        s_if_out $s_if_out \
        s_if_out_mid $s_if_out_mid \
        s_switch_thermal $s_switch_thermal \
        s_switch_flicker $s_switch_flicker]
}

proc ::jqmeasure::noise_figure {args} {
    variable default_groups
    variable pdk_elements
    variable reference_kelvin
    set defaults [dict create \
        lo_frequency 429.92e6 \
        rf_frequency 433.92e6 \
        if_frequency 4e6 \
        source_resistance 200.0 \
        source_temp_kelvin 290.0 \
        groups $default_groups \
        default_group output \
        elements $pdk_elements]
    set required {steady mid gain vx kappa slope expected_resistors calibration}
    set options [parse_options noise_figure $args $defaults $required]
    dict with options {}
    set source_temp_kelvin [require_positive noise_figure source_temp_kelvin $source_temp_kelvin]
    set pi [expr {acos(-1.0)}]

    # calibration resistor
    set calibration [parse_options "noise_figure -calibration" $calibration \
        [dict create frequency $if_frequency tolerance 0.1] {plot instance resistance temperature_kelvin} ""]
    set calibration_ratio [check_calibration [dict get $calibration plot] [dict get $calibration instance] \
        [dict get $calibration resistance] [dict get $calibration temperature_kelvin] \
        [dict get $calibration frequency] [dict get $calibration tolerance]]

    # expected resistors at every point used
    foreach {plot frequency} [list $steady $rf_frequency $steady $if_frequency $mid $if_frequency] {
        check_resistors $plot $frequency $expected_resistors -elements $elements
    }

    # densities and groups
    set steady_rf [device_densities $steady $rf_frequency -elements $elements]
    set steady_if [device_densities $steady $if_frequency -elements $elements]
    set mid_if [device_densities $mid $if_frequency -elements $elements]
    set instances [lsort [dict keys $steady_rf]]
    if {$instances ne [lsort [dict keys $mid_if]]} {
        return -code error "noise_figure: the steady and mid-switching plots hold different devices"
    }
    if {$default_group eq ""} {
        set groups_of [classify $instances $groups]
    } else {
        set groups_of [classify $instances $groups $default_group]
    }
    foreach group {source input output switch} {
        set members($group) {}
    }
    dict for {instance group} $groups_of {
        if {$group ni {source input output switch}} {
            return -code error "noise_figure: instance $instance is put in group \"$group\", which is not source, input, output or switch"
        }
        lappend members($group) $instance
    }
    foreach group {source input output switch} {
        if {[llength $members($group)] == 0} {
            return -code error "noise_figure: no instance falls in the $group group"
        }
    }

    # group sums, with the source resistors taken to the reference temperature
    set source_scale [expr {$reference_kelvin / $source_temp_kelvin}]
    set sums [dict create s_rf_source 0.0 s_rf_input 0.0 s_if_out 0.0 s_if_out_mid 0.0 s_switch_thermal 0.0 s_switch_flicker 0.0]
    foreach instance $members(source) {
        dict set sums s_rf_source [expr {[dict get $sums s_rf_source] + $source_scale * [dict get $steady_rf $instance total]}]
    }
    foreach instance $members(input) {
        dict set sums s_rf_input [expr {[dict get $sums s_rf_input] + [dict get $steady_rf $instance total]}]
    }
    foreach instance $members(output) {
        dict set sums s_if_out [expr {[dict get $sums s_if_out] + [dict get $steady_if $instance total]}]
        dict set sums s_if_out_mid [expr {[dict get $sums s_if_out_mid] + [dict get $mid_if $instance total]}]
    }
    foreach instance $members(switch) {
        dict set sums s_switch_thermal [expr {[dict get $sums s_switch_thermal] + [dict get $mid_if $instance thermal]}]
        dict set sums s_switch_flicker [expr {[dict get $sums s_switch_flicker] + [dict get $mid_if $instance flicker]}]
    }
    if {[dict get $sums s_rf_source] <= 0.0} {
        return -code error "noise_figure: the source resistors [lsort $members(source)] make no noise at $rf_frequency Hz"
    }

    set result [noise_factor {*}[concat {*}[lmap {key value} $sums {list -$key $value}]] \
        -vx $vx -kappa $kappa -slope $slope -gain $gain \
        -lo_frequency $lo_frequency -source_resistance $source_resistance]

    # share of F by instance
    set window [dict get $result w]
    set s_ref [dict get $result s_ref]
    set s_rf_source [dict get $sums s_rf_source]
    set rf_weight [expr {$pi * $pi / 8.0 * (1.0 - $window) / $s_rf_source}]
    set contributions [dict create]
    foreach instance $members(source) {
        dict set contributions $instance [expr {$rf_weight * $source_scale * [dict get $steady_rf $instance total]}]
    }
    foreach instance $members(input) {
        dict set contributions $instance [expr {$rf_weight * [dict get $steady_rf $instance total]}]
    }
    foreach instance $members(output) {
        dict set contributions $instance [expr {((1.0 - $window) * [dict get $steady_if $instance total]
            + $window * [dict get $mid_if $instance total]) / $s_ref}]
    }
    foreach instance $members(switch) {
        dict set contributions $instance [expr {($window * [dict get $mid_if $instance thermal]
            + ($window / $kappa) ** 2 * [dict get $mid_if $instance flicker]) / $s_ref}]
    }

    dict set result groups $groups_of
    dict set result contributions $contributions
    dict set result calibration_ratio $calibration_ratio
    return $result
}
