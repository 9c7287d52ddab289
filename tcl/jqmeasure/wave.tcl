# least-squares polynomial, returns the coefficients from the constant term up
proc ::jqmeasure::polyfit {xs ys degree} {
    set size [expr {$degree + 1}]
    set matrix {}
    set vector {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + $x ** ($row + $column)}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * $x ** $row}]
        }
        lappend vector $sum
    }
    return [solve_linear $matrix $vector]
}

proc ::jqmeasure::solve_linear {matrix vector} {
    set size [llength $vector]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $pivot] == 0.0} {
            return -code error "the fit is singular"
        }
        if {$best != $pivot} {
            set line [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $line
            set value [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $best]
            lset vector $best $value
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# derivative at x of the polynomial through the points
proc ::jqmeasure::lagrange_slope {xs ys x} {
    set slope 0.0
    set count [llength $xs]
    for {set k 0} {$k < $count} {incr k} {
        set xk [lindex $xs $k]
        set term 0.0
        for {set m 0} {$m < $count} {incr m} {
            if {$m == $k} {
                continue
            }
            set product [expr {1.0 / ($xk - [lindex $xs $m])}]
            for {set l 0} {$l < $count} {incr l} {
                if {$l == $k || $l == $m} {
                    continue
                }
                set xl [lindex $xs $l]
                set product [expr {$product * ($x - $xl) / ($xk - $xl)}]
            }
            set term [expr {$term + $product}]
        }
        set slope [expr {$slope + [lindex $ys $k] * $term}]
    }
    return $slope
}

proc ::jqmeasure::switch_pair {voltages currents1 currents2 {level 0.8}} {
    set level [require_positive switch_pair level $level]
    if {$level >= 1.0} {
        return -code error "switch_pair: level must be below 1, got $level"
    }
    if {[llength $currents1] != [llength $voltages] || [llength $currents2] != [llength $voltages]} {
        return -code error "switch_pair: [llength $voltages] voltages, [llength $currents1] and [llength $currents2] currents"
    }
    if {[lindex $voltages 0] > [lindex $voltages end]} {
        set voltages [lreverse $voltages]
        set currents1 [lreverse $currents1]
        set currents2 [lreverse $currents2]
    }
    require_samples switch_pair $voltages $currents1 5
    require_samples switch_pair $voltages $currents2 5

    # steering ratio
    set ratios {}
    foreach voltage $voltages current1 $currents1 current2 $currents2 {
        set sum [expr {$current1 + $current2}]
        if {$sum <= 0.0} {
            return -code error "switch_pair: the pair carries no current ($sum A) at $voltage V"
        }
        lappend ratios [expr {($current1 - $current2) / $sum}]
    }
    if {!([lindex $voltages 0] < 0.0 && [lindex $voltages end] > 0.0)} {
        return -code error "switch_pair: the sweep [lindex $voltages 0] to [lindex $voltages end] V does not span 0 V"
    }

    # slope at zero from a cubic through the nearest points
    set nearest [lrange [lsort -real -index 0 [lmap voltage $voltages ratio $ratios {
        list [expr {abs($voltage)}] $voltage $ratio
    }]] 0 6]
    set span [expr {max(abs([lindex $nearest end 1]), 1e-30)}]
    set xs [lmap point $nearest {expr {[lindex $point 1] / $span}}]
    set ys [lmap point $nearest {lindex $point 2}]
    set slope [expr {[lindex [polyfit $xs $ys 3] 1] / $span}]
    if {$slope == 0.0} {
        return -code error "switch_pair: the steering ratio is flat at 0 V"
    }
    set sign [expr {$slope > 0.0 ? 1.0 : -1.0}]

    # level crossings outward from zero on each side
    set count [llength $voltages]
    set positive ""
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $voltages $i] > 0.0 && $sign * [lindex $ratios $i] >= $level} {
            set v0 [lindex $voltages $i-1]
            set r0 [expr {$sign * [lindex $ratios $i-1]}]
            set v1 [lindex $voltages $i]
            set r1 [expr {$sign * [lindex $ratios $i]}]
            set positive [expr {$v0 + ($level - $r0) * ($v1 - $v0) / ($r1 - $r0)}]
            break
        }
    }
    set negative ""
    for {set i [expr {$count - 2}]} {$i >= 0} {incr i -1} {
        if {[lindex $voltages $i] < 0.0 && $sign * [lindex $ratios $i] <= -$level} {
            set v0 [lindex $voltages $i+1]
            set r0 [expr {$sign * [lindex $ratios $i+1]}]
            set v1 [lindex $voltages $i]
            set r1 [expr {$sign * [lindex $ratios $i]}]
            set negative [expr {$v0 + (-$level - $r0) * ($v1 - $v0) / ($r1 - $r0)}]
            break
        }
    }
    if {$positive eq ""} {
        return -code error "switch_pair: the steering ratio never reaches $level on the positive side up to [lindex $voltages end] V"
    }
    if {$negative eq ""} {
        return -code error "switch_pair: the steering ratio never reaches $level on the negative side down to [lindex $voltages 0] V"
    }

    set vx [expr {max(abs($positive), abs($negative))}]
    return [dict create vx $vx vx_positive $positive vx_negative $negative \
        kappa [expr {$vx * abs($slope)}] slope $slope]
}

proc ::jqmeasure::crossing_slope {times values start stop} {
    require_samples crossing_slope $times $values 2
    set start [require_number crossing_slope start $start]
    set stop [require_number crossing_slope stop $stop]
    if {$stop <= $start} {
        return -code error "crossing_slope: the window $start to $stop is empty"
    }

    set count [llength $times]
    set crossings {}
    set slopes {}
    set signed {}
    set last -1
    set last_sign 0
    for {set i 0} {$i < $count} {incr i} {
        set value [lindex $values $i]
        set sign [expr {$value > 0.0 ? 1 : ($value < 0.0 ? -1 : 0)}]
        if {$sign == 0} {
            continue
        }
        if {$last_sign != 0 && $sign != $last_sign} {
            set t0 [lindex $times $last]
            set v0 [lindex $values $last]
            set t1 [lindex $times $i]
            set v1 [lindex $values $i]
            set time [expr {$t0 - $v0 * ($t1 - $t0) / ($v1 - $v0)}]
            if {$time >= $start && $time <= $stop} {
                set indices {}
                foreach index [list [expr {$last - 1}] $last $i [expr {$i + 1}]] {
                    if {$index >= 0 && $index < $count} {
                        lappend indices $index
                    }
                }
                set xs [lmap index $indices {expr {[lindex $times $index] - $time}}]
                set ys [lmap index $indices {lindex $values $index}]
                set slope [lagrange_slope $xs $ys 0.0]
                lappend crossings $time
                lappend signed $slope
                lappend slopes [expr {abs($slope)}]
            }
        }
        set last $i
        set last_sign $sign
    }
    if {[llength $crossings] < 2} {
        return -code error "crossing_slope: [llength $crossings] zero crossings between $start and $stop s, at least two are needed"
    }
    return [dict create slope [tcl::mathfunc::min {*}$slopes] slopes $slopes signed $signed times $crossings]
}

proc ::jqmeasure::tone {times values frequency start stop} {
    require_samples tone $times $values 2
    set frequency [require_positive tone frequency $frequency]
    set start [require_number tone start $start]
    set stop [require_number tone stop $stop]
    return [tone_window $times $values $frequency $start $stop]
}

# exact integral of the piecewise-linear waveform against exp(-j w t)
proc ::jqmeasure::tone_window {times values frequency start stop} {
    if {$stop <= $start} {
        return -code error "tone: the window $start to $stop is empty"
    }
    set length [expr {$stop - $start}]
    set tolerance [expr {1e-9 * $length}]
    if {$start < [lindex $times 0] - $tolerance || $stop > [lindex $times end] + $tolerance} {
        return -code error "tone: the window $start to $stop s is outside the waveform [lindex $times 0] to [lindex $times end] s"
    }
    set periods [expr {$length * $frequency}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 0.01} {
        return -code error [format "tone: the window holds %.4f periods of %g Hz, not a whole number within 1%%" $periods $frequency]
    }

    # samples inside the window, with the ends interpolated
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $start} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ts [list $start]
    set vs [list [interpolate $times $values $start]]
    for {set i $high} {$i < [llength $times] && [lindex $times $i] < $stop} {incr i} {
        if {[lindex $times $i] > $start} {
            lappend ts [lindex $times $i]
            lappend vs [lindex $values $i]
        }
    }
    lappend ts $stop
    lappend vs [interpolate $times $values $stop]

    set period [expr {1.0 / $frequency}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set real 0.0
    set imaginary 0.0
    foreach ta [lrange $ts 0 end-1] tb [lrange $ts 1 end] va [lrange $vs 0 end-1] vb [lrange $vs 1 end] {
        set h [expr {$tb - $ta}]
        if {$h > $period / 20.0} {
            return -code error [format "tone: a time step of %g s at %g s is coarser than a twentieth of the period" $h $ta]
        }
        set theta [expr {$omega * $h}]
        if {$theta < 0.01} {
            set theta2 [expr {$theta * $theta}]
            set a0r [expr {1.0 - $theta2 / 6.0 + $theta2 * $theta2 / 120.0}]
            set a0i [expr {-$theta / 2.0 + $theta * $theta2 / 24.0}]
            set br [expr {0.5 - $theta2 / 8.0 + $theta2 * $theta2 / 144.0}]
            set bi [expr {-$theta / 3.0 + $theta * $theta2 / 30.0}]
        } else {
            set s [expr {sin($theta)}]
            set c [expr {cos($theta)}]
            set a0r [expr {$s / $theta}]
            set a0i [expr {($c - 1.0) / $theta}]
            set br [expr {($theta * $s - 1.0 + $c) / ($theta * $theta)}]
            set bi [expr {($theta * $c - $s) / ($theta * $theta)}]
        }
        set ar [expr {$a0r - $br}]
        set ai [expr {$a0i - $bi}]
        set segment_real [expr {$h * ($va * $ar + $vb * $br)}]
        set segment_imaginary [expr {$h * ($va * $ai + $vb * $bi)}]
        set phase [expr {$omega * $ta}]
        set c [expr {cos($phase)}]
        set s [expr {sin($phase)}]
        set real [expr {$real + $c * $segment_real + $s * $segment_imaginary}]
        set imaginary [expr {$imaginary + $c * $segment_imaginary - $s * $segment_real}]
    }
    set amplitude [expr {2.0 * hypot($real, $imaginary) / $length}]
    return [dict create amplitude $amplitude phase [expr {atan2($imaginary, $real)}] periods $whole]
}

proc ::jqmeasure::wake_time {times values frequency pd_time reference args} {
    set options [parse_options wake_time $args {step {} band_db 1.0 final_db 0.2} {}]
    require_samples wake_time $times $values 2
    set frequency [require_positive wake_time frequency $frequency]
    set pd_time [require_number wake_time pd_time $pd_time]
    set reference [require_positive wake_time reference $reference]
    set band [require_positive wake_time band_db [dict get $options band_db]]
    set final [require_positive wake_time final_db [dict get $options final_db]]
    set period [expr {1.0 / $frequency}]
    set step [dict get $options step]
    if {$step eq ""} {
        set step [expr {$period / 4.0}]
    }
    set step [require_positive wake_time step $step]
    set end [lindex $times end]
    if {$pd_time < [lindex $times 0] || $end - $pd_time < $period} {
        return -code error "wake_time: the run [lindex $times 0] to $end s holds no whole IF period after $pd_time s"
    }

    # one-period windows from pd_time, the last one ending at the end of the run
    set starts {}
    for {set k 0} {1} {incr k} {
        set start [expr {$pd_time + $k * $step}]
        if {$start + $period > $end + 1e-9 * $period} {
            break
        }
        lappend starts $start
    }
    if {[lindex $starts end] + $period < $end - 1e-6 * $period} {
        lappend starts [expr {$end - $period}]
    }
    set windows {}
    foreach start $starts {
        set amplitude [dict get [tone_window $times $values $frequency $start [expr {$start + $period}]] amplitude]
        set error_db [expr {20.0 * log10(max($amplitude, 1e-300) / $reference)}]
        lappend windows [dict create start $start end [expr {$start + $period}] amplitude $amplitude error_db $error_db]
    }

    set last_error [dict get [lindex $windows end] error_db]
    if {abs($last_error) > $band} {
        return -code error [format "wake_time: the run never settles, its last window is %.2f dB from the reference" $last_error]
    }
    if {abs($last_error) > $final} {
        return -code error [format "wake_time: the run ends %.2f dB from the reference, so it has not settled to within %g dB and gives no wake time" $last_error $final]
    }

    # first window after which every window stays in the band
    set settled [llength $windows]
    for {set k [expr {[llength $windows] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([dict get [lindex $windows $k] error_db]) > $band} {
            break
        }
        set settled $k
    }
    set window [lindex $windows $settled]
    return [dict create wake_time [expr {[dict get $window end] - $pd_time}] \
        settled_start [dict get $window start] settled_end [dict get $window end] \
        final_error_db $last_error windows $windows]
}

# mean of the piecewise-linear waveform over a window inside the record
proc ::jqmeasure::window_mean {times values start stop} {
    require_samples window_mean $times $values 2
    set start [require_number window_mean start $start]
    set stop [require_number window_mean stop $stop]
    if {$stop <= $start} {
        return -code error "window_mean: the window $start to $stop is empty"
    }
    set tolerance [expr {1e-9 * ($stop - $start)}]
    if {$start < [lindex $times 0] - $tolerance || $stop > [lindex $times end] + $tolerance} {
        return -code error "window_mean: the window $start to $stop s is outside the waveform [lindex $times 0] to [lindex $times end] s"
    }
    set start [expr {max($start, [lindex $times 0])}]
    set stop [expr {min($stop, [lindex $times end])}]
    set points [list [list $start [interpolate $times $values $start]]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $stop [interpolate $times $values $stop]]
    set sum 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first t0 v0
        lassign $second t1 v1
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$sum / ($stop - $start)}]
}

proc ::jqmeasure::settle_time {times values start reference args} {
    set options [parse_options settle_time $args {band 0.05} {}]
    require_samples settle_time $times $values 2
    set start [require_number settle_time start $start]
    set reference [require_positive settle_time reference $reference]
    set band [require_positive settle_time band [dict get $options band]]
    if {$band >= 1.0} {
        return -code error "settle_time: band must be below 1, got $band"
    }
    set end [lindex $times end]
    if {$start < [lindex $times 0] || $start >= $end} {
        return -code error "settle_time: the start $start s is outside the waveform [lindex $times 0] to $end s"
    }

    # the last sample outside the band, counted from the end
    set errors [lmap value $values {expr {abs($value / $reference - 1.0)}}]
    set last -1
    for {set k [expr {[llength $errors] - 1}]} {$k >= 0} {incr k -1} {
        if {[lindex $errors $k] > $band} {
            set last $k
            break
        }
    }
    if {$last < 0} {
        return -code error "settle_time: the waveform lies within $band of the reference from its first sample, so it shows no start"
    }
    set final [lindex $errors end]

    # a waveform that ends outside the band is given the whole run after the start
    if {$last == [llength $errors] - 1} {
        return [dict create settle_time [expr {$end - $start}] settled 0 final_error $final]
    }

    # the band edge between that sample and the next
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set e0 [lindex $errors $last]
    set e1 [lindex $errors $last+1]
    set time [expr {$t0 + ($e0 - $band) / ($e0 - $e1) * ($t1 - $t0)}]
    if {$time < $start} {
        return -code error "settle_time: the waveform is within $band of the reference from $time s, before the start at $start s"
    }
    return [dict create settle_time [expr {$time - $start}] settled 1 final_error $final]
}
