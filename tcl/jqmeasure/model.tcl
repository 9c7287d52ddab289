# least squares in odd powers only, returns the coefficients of x, x^3, ... x^degree
proc ::jqmeasure::odd_fit {xs ys degree} {
    if {$degree < 1 || $degree % 2 == 0} {
        return -code error "odd_fit: the degree must be odd and positive, got $degree"
    }
    set size [expr {($degree + 1) / 2}]
    if {[llength $xs] != [llength $ys]} {
        return -code error "odd_fit: [llength $xs] abscissae but [llength $ys] values"
    }
    if {[llength $xs] < $size + 2} {
        return -code error "odd_fit: at least [expr {$size + 2}] points are needed, got [llength $xs]"
    }
    foreach x $xs y $ys {
        require_number odd_fit abscissa $x
        require_number odd_fit value $y
    }
    set matrix {}
    set vector {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + $x ** (2 * ($row + $column) + 2)}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * $x ** (2 * $row + 1)}]
        }
        lappend vector $sum
    }
    return [solve_linear $matrix $vector]
}

# value at x of the cubic through the four grid points nearest to it
proc ::jqmeasure::cubic_at {xs ys x} {
    set count [llength $xs]
    set index 0
    while {$index < $count - 1 && [lindex $xs [expr {$index + 1}]] < $x} {
        incr index
    }
    set first [expr {max(0, min($count - 4, $index - 1))}]
    set value 0.0
    for {set k $first} {$k < $first + 4} {incr k} {
        set term [lindex $ys $k]
        for {set m $first} {$m < $first + 4} {incr m} {
            if {$m != $k} {
                set term [expr {$term * ($x - [lindex $xs $m]) / ([lindex $xs $k] - [lindex $xs $m])}]
            }
        }
        set value [expr {$value + $term}]
    }
    return $value
}

# i(v) = I(center + v/2) - I(center - v/2) of one side's current I against its
# gate voltage, fitted in odd powers of v up to the given degree (3 or 5)
# over 0 < v <= span
proc ::jqmeasure::pair_cubic {voltages currents center span {degree 5}} {
    set caller pair_cubic
    if {$degree ni {3 5}} {
        return -code error "$caller: the degree must be 3 or 5, got $degree"
    }
    set center [require_number $caller center $center]
    set span [require_positive $caller span $span]
    if {[llength $voltages] != [llength $currents]} {
        return -code error "$caller: [llength $voltages] voltages but [llength $currents] currents"
    }
    if {[llength $voltages] < 8} {
        return -code error "$caller: at least 8 sweep points are needed, got [llength $voltages]"
    }
    set previous -Inf
    foreach voltage $voltages current $currents {
        require_number $caller voltage $voltage
        require_number $caller current $current
        if {$voltage <= $previous} {
            return -code error "$caller: the sweep voltages must rise, $voltage follows $previous"
        }
        set previous $voltage
    }
    set half [expr {$span / 2.0}]
    set step [expr {([lindex $voltages end] - [lindex $voltages 0]) / ([llength $voltages] - 1)}]
    set tolerance [expr {1e-3 * $step}]
    if {$center - $half < [lindex $voltages 0] - $tolerance || $center + $half > [lindex $voltages end] + $tolerance} {
        return -code error "$caller: the sweep from [lindex $voltages 0] to [lindex $voltages end] V does not hold $center +- $half V"
    }

    set differences {}
    set currents_at {}
    foreach voltage $voltages current $currents {
        set v [expr {2.0 * ($voltage - $center)}]
        if {$v <= $tolerance || $v > $span + 2.0 * $tolerance} {
            continue
        }
        lappend differences $v
        lappend currents_at [expr {$current - [cubic_at $voltages $currents [expr {2.0 * $center - $voltage}]]}]
    }
    if {[llength $differences] < 8} {
        return -code error "$caller: only [llength $differences] points lie in the span"
    }
    lassign [odd_fit $differences $currents_at $degree] a1 a3 a5
    if {$a5 eq {}} {
        set a5 0.0
    }
    if {$a1 == 0.0} {
        return -code error "$caller: the linear term is zero"
    }
    set sum 0.0
    foreach v $differences i $currents_at {
        set sum [expr {$sum + ($i - $a1 * $v - $a3 * $v ** 3 - $a5 * $v ** 5) ** 2}]
    }
    return [dict create a1 $a1 a3 $a3 a5 $a5 ratio [expr {$a3 / $a1}] \
        points [llength $differences] rms [expr {sqrt($sum / [llength $differences])}]]
}

# widest differential voltage v over which both sides of the pair keep at
# least the given share of the centre current, each side's I(center +- v/2)
# taken from the sweep; the side that falls first sets it
proc ::jqmeasure::unclipped_span {voltages currents center share} {
    set caller unclipped_span
    set center [require_number $caller center $center]
    set share [require_positive $caller share $share]
    require_samples $caller $voltages $currents 8
    if {$center <= [lindex $voltages 0] || $center >= [lindex $voltages end]} {
        return -code error "$caller: the centre $center V lies outside the sweep"
    }
    set rest [interpolate $voltages $currents $center]
    if {$rest == 0.0} {
        return -code error "$caller: no current at the centre"
    }
    set floor [expr {$share * abs($rest)}]
    set reach [expr {min($center - [lindex $voltages 0], [lindex $voltages end] - $center)}]
    set step [expr {([lindex $voltages end] - [lindex $voltages 0]) / ([llength $voltages] - 1) / 4.0}]
    set half 0.0
    while {$half + $step <= $reach} {
        set next [expr {$half + $step}]
        set low [interpolate $voltages $currents [expr {$center - $next}]]
        set high [interpolate $voltages $currents [expr {$center + $next}]]
        if {abs($low) < $floor || abs($high) < $floor || $low * $rest <= 0.0 || $high * $rest <= 0.0} {
            break
        }
        set half $next
    }
    if {$half == 0.0} {
        return -code error "$caller: the current leaves the band at the first step"
    }
    return [expr {2.0 * $half}]
}

# third-order input intercept from the two tones and their products at one node;
# the worse side, with the larger product against its neighbouring tone, is taken
proc ::jqmeasure::intercept {input_dbm tone_low tone_high product_low product_high} {
    set caller intercept
    set input_dbm [require_number $caller "input power" $input_dbm]
    foreach name {tone_low tone_high} {
        set $name [require_positive $caller $name [set $name]]
    }
    foreach name {product_low product_high} {
        set $name [require_number $caller $name [set $name]]
        if {[set $name] < 0.0} {
            return -code error "$caller: $name must not be negative, got [set $name]"
        }
    }
    set ratio_low [expr {$product_low / $tone_low}]
    set ratio_high [expr {$product_high / $tone_high}]
    if {$ratio_low >= $ratio_high} {
        set ratio $ratio_low
        set side low
    } else {
        set ratio $ratio_high
        set side high
    }
    if {$ratio <= 0.0} {
        return -code error "$caller: both products are zero"
    }
    return [dict create iip3_dbm [expr {$input_dbm - 10.0 * log10($ratio)}] \
        im3_dbc [expr {20.0 * log10($ratio)}] side $side]
}

# complex numbers as {re im} pairs
proc ::jqmeasure::complex {caller what value} {
    if {[llength $value] != 2} {
        return -code error "$caller: $what must be a {re im} pair, got \"$value\""
    }
    lassign $value re im
    list [require_number $caller "$what (real part)" $re] [require_number $caller "$what (imaginary part)" $im]
}

proc ::jqmeasure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::jqmeasure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        return -code error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc ::jqmeasure::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# admittance {g b} of a port driven by an emf through a source resistance,
# from the complex voltage at the port. A passive port must show a positive
# conductance; an active one, such as a self-biased inverter's input, may not
proc ::jqmeasure::port_admittance {v_port emf source_resistance {kind passive}} {
    set caller port_admittance
    if {$kind ni {passive active}} {
        return -code error "$caller: the port is passive or active, not \"$kind\""
    }
    set v_port [complex $caller "port voltage" $v_port]
    set emf [require_positive $caller emf $emf]
    set source_resistance [require_positive $caller "source resistance" $source_resistance]
    set current [cdiv [list [expr {$emf - [lindex $v_port 0]}] [expr {-[lindex $v_port 1]}]] [list $source_resistance 0.0]]
    set admittance [cdiv $current $v_port]
    if {$kind eq "passive" && [lindex $admittance 0] <= 0.0} {
        return -code error "$caller: the port conductance is not positive ([lindex $admittance 0] S)"
    }
    return $admittance
}

# small-signal parameters of the mixer model from three .ac runs of the core
# with the quad gates held at one lo state, all differential:
#   rf run: source emf -emf through -source_resistance; pins -v_rf, gates
#     -v_gate, loads -v_out_rf
#   load run: 1 A into out_p and out of out_n; -z_load_if and -z_load_rf
#   source-node run: 1 A into d_p and out of d_n; -v_source and -v_out_source
proc ::jqmeasure::model_parameters {args} {
    set caller model_parameters
    set options [parse_options $caller $args \
        {emf 1.0 source_resistance 200.0 rf_frequency 433.92e6 if_frequency 4e6} \
        {v_rf v_gate v_out_rf z_load_if z_load_rf v_source v_out_source}]
    foreach name {emf source_resistance rf_frequency if_frequency} {
        set $name [require_positive $caller $name [dict get $options $name]]
    }
    foreach name {v_rf v_gate v_out_rf z_load_if z_load_rf v_source v_out_source} {
        set $name [complex $caller $name [dict get $options $name]]
    }
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $rf_frequency}]

    # input network
    lassign [port_admittance $v_rf $emf $source_resistance] g_in b_in
    set kg [cabs [cdiv $v_gate $v_rf]]

    # loads: two resistors in series across the pins, the filter across them
    lassign [cdiv {1.0 0.0} $z_load_if] g_if
    lassign [cdiv {1.0 0.0} $z_load_rf] g_rf b_rf
    if {$g_if <= 0.0 || $b_rf <= 0.0} {
        return -code error "$caller: the load admittance has no positive conductance or capacitance"
    }

    # share of a source-node current that reaches the loads, and the node
    # admittance split into the switch input and what is left
    set share [cdiv $v_out_source $z_load_rf]
    set y_node [cdiv {2.0 0.0} $v_source]
    set y_switch [cmul $share $y_node]
    set y_left [list [expr {[lindex $y_node 0] - [lindex $y_switch 0]}] [expr {[lindex $y_node 1] - [lindex $y_switch 1]}]]
    if {[lindex $y_switch 0] <= 0.0} {
        return -code error "$caller: the switch input conductance is not positive ([lindex $y_switch 0] S)"
    }
    if {[lindex $y_left 0] < 0.0 || [lindex $y_left 1] < 0.0} {
        return -code error "$caller: the source node keeps a negative conductance or capacitance"
    }

    # differential switch current from the rf run, referred to the gates
    set delivered [expr {2.0 * [cabs [cdiv $v_out_rf $z_load_rf]]}]
    set a1_effective [expr {$delivered / [cabs $v_gate]}]
    set a1 [expr {$a1_effective / [cabs $share]}]

    return [dict create rin [expr {1.0 / $g_in}] cin [expr {$b_in / $omega}] kg $kg \
        a1 $a1 a1_effective $a1_effective share [cabs $share] \
        gsw [lindex $y_switch 0] go [lindex $y_left 0] co [expr {[lindex $y_left 1] / $omega}] \
        rl [expr {0.5 / $g_if}] cl [expr {$b_rf / $omega}]]
}

# value below which the given fraction of the samples lie
proc ::jqmeasure::percentile {values fraction} {
    set fraction [require_number percentile fraction $fraction]
    if {$fraction < 0.0 || $fraction > 1.0} {
        return -code error "percentile: the fraction must lie in 0 to 1, got $fraction"
    }
    if {![llength $values]} {
        return -code error "percentile: no samples"
    }
    foreach value $values {
        require_number percentile sample $value
    }
    set sorted [lsort -real $values]
    lindex $sorted [expr {min([llength $sorted] - 1, int($fraction * [llength $sorted]))}]
}

# the last whole period before stop, resampled at count even steps and closed
# on its first value, as {time value} pairs from zero for a repeating source
proc ::jqmeasure::period_samples {times values stop period count} {
    set caller period_samples
    set stop [require_number $caller stop $stop]
    set period [require_positive $caller period $period]
    if {$count < 8} {
        return -code error "$caller: at least 8 samples a period are needed, got $count"
    }
    require_samples $caller $times $values
    set start [expr {$stop - $period}]
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        return -code error "$caller: the run from [lindex $times 0] to [lindex $times end] s does not hold the period before $stop s"
    }
    set pairs {}
    for {set k 0} {$k < $count} {incr k} {
        set offset [expr {$k * $period / $count}]
        lappend pairs $offset [interpolate $times $values [expr {$start + $offset}]]
    }
    lappend pairs $period [lindex $pairs 1]
    return $pairs
}
