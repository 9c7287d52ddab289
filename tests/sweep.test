package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require jqmeasure

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test compression-1 {a known curve gives its 1 dB point between the two levels around it} -body {
    set point [jqmeasure::compression_point {-40 -30 -20 -10 0} {7.0 7.0 6.8 5.5 2.0}]
    close_to $point -13.846 0.001
} -result 1

test compression-2 {gain expansion before the fall does not move the reference} -body {
    set point [jqmeasure::compression_point {-40 -30 -20 -10 0} {7.0 7.3 7.0 6.2 5.9}]
    close_to $point -3.333 0.001
} -result 1

test compression-3 {a 3 dB drop lies further up than the 1 dB drop} -body {
    set curve {{-40 -30 -20 -10 0} {7.0 7.0 6.8 5.5 2.0}}
    list [close_to [jqmeasure::compression_point {*}$curve 3.0] -5.714 0.001] \
        [expr {[jqmeasure::compression_point {*}$curve 3.0] > [jqmeasure::compression_point {*}$curve]}]
} -result {1 1}

test compression-fail-1 {a sweep that never compresses fails} -body {
    jqmeasure::compression_point {-40 -20 0} {7.0 6.9 6.5}
} -returnCodes error -result {compression_point: the gain falls by at most 0.50 dB up to 0, not by 1}

test compression-fail-2 {a garbled gain fails} -body {
    jqmeasure::compression_point {-40 -20 0} {7.0 abc 6.5}
} -returnCodes error -result {compression_point: a gain must be a finite number, got "abc"}

test compression-fail-3 {levels out of order fail} -body {
    jqmeasure::compression_point {-40 0 -20} {7.0 6.0 5.0}
} -returnCodes error -result {compression_point: the sweep values must rise, -20.0 follows 0.0}

test compression-fail-4 {unequal counts fail} -body {
    jqmeasure::compression_point {-40 -20 0} {7.0 6.0}
} -returnCodes error -result {compression_point: 3 sweep values but 2 gains}

set lo_amplitudes {0.2 0.3 0.4 0.6 0.8 1.0 1.2}

test flat-1 {both edges of a known curve, interpolated} -body {
    set range [jqmeasure::flat_range $lo_amplitudes {5.0 6.8 7.5 7.8 7.6 7.2 6.3} 0.4]
    list [close_to [dict get $range low] 0.28333 1e-4] [close_to [dict get $range high] 1.15556 1e-4] \
        [dict get $range low_bounded] [dict get $range high_bounded] [close_to [dict get $range gain] 7.5 1e-9]
} -result {1 1 1 1 1}

test flat-2 {a low side that stays flat is open and the high side bounded} -body {
    set range [jqmeasure::flat_range $lo_amplitudes {7.4 7.5 7.5 7.1 6.6 6.0 5.0} 0.4]
    list [dict get $range low] [dict get $range low_bounded] [close_to [dict get $range high] 0.83333 1e-4] [dict get $range high_bounded]
} -result {0.2 0 1 1}

test flat-3 {the same curve mirrored swaps the open side} -body {
    set xs {0.4 0.6 0.8 1.0 1.2}
    set range [jqmeasure::flat_range $xs {5.0 6.0 6.6 7.1 7.5} 1.2]
    list [close_to [dict get $range low] 0.76667 1e-4] [dict get $range low_bounded] [dict get $range high] [dict get $range high_bounded]
} -result {1 1 1.2 0}

test flat-4 {a gain that rises by more than the drop bounds the range too} -body {
    set range [jqmeasure::flat_range {0.2 0.4 0.6} {7.0 7.5 8.7} 0.4]
    list [close_to [dict get $range high] 0.56667 1e-4] [dict get $range high_bounded]
} -result {1 1}

test flat-fail-1 {a reference outside the sweep fails} -body {
    jqmeasure::flat_range {0.2 0.4 0.6} {7.0 7.5 7.2} 0.8
} -returnCodes error -result {flat_range: the reference 0.8 lies outside the sweep 0.2 to 0.6}

test flat-fail-2 {a garbled gain fails} -body {
    jqmeasure::flat_range {0.2 0.4 0.6} {7.0 nan 7.2} 0.4
} -returnCodes error -result {flat_range: a gain must be a finite number, got "nan"}

cleanupTests
