package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require jqmeasure

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# quad DC sweep, steering ratio tanh(v/V0 + a v^2), total current rising with v
proc pair_sweep {v0 a {from -0.3} {to 0.3} {step 0.002}} {
    set voltages {}
    set currents1 {}
    set currents2 {}
    set count [expr {round(($to - $from) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set v [expr {$from + $i * $step}]
        set total [expr {1e-3 * (1.0 + 0.5 * $v)}]
        set ratio [expr {tanh($v / $v0 + $a * $v * $v)}]
        lappend voltages $v
        lappend currents1 [expr {$total * (1.0 + $ratio) / 2.0}]
        lappend currents2 [expr {$total * (1.0 - $ratio) / 2.0}]
    }
    list $voltages $currents1 $currents2
}

set atanh08 [expr {0.5 * log(1.8 / 0.2)}]

# symmetric pair, V0 = 0.1 V: V_x = atanh(0.8) V0 = 0.109861 V, kappa = atanh(0.8) = 1.098612
test pair-1 {V_x and kappa of a tanh pair} -body {
    set result [jqmeasure::switch_pair {*}[pair_sweep 0.1 0.0]]
    list [close_to [dict get $result vx] [expr {0.1 * $atanh08}] 1e-4] \
        [close_to [dict get $result kappa] $atanh08 1e-4] \
        [close_to [dict get $result vx_negative] [expr {-0.1 * $atanh08}] 1e-4]
} -result {1 1 1}

# a = +5 per V^2: 5v^2 + 10v = +atanh(0.8) gives v = +0.104410, 5v^2 + 10v = -atanh(0.8) gives v = -0.116667
# the worst polarity is the negative one, V_x = 0.116667 V and kappa = 10 V_x = 1.16667
set narrow [expr {(-10.0 + sqrt(100.0 + 20.0 * $atanh08)) / 10.0}]
set wide [expr {(10.0 - sqrt(100.0 - 20.0 * $atanh08)) / 10.0}]

test pair-2 {unequal polarities, the negative side wider} -body {
    set result [jqmeasure::switch_pair {*}[pair_sweep 0.1 5.0]]
    list [close_to [dict get $result vx_positive] $narrow 2e-4] [close_to [dict get $result vx_negative] -$wide 2e-4] \
        [close_to [dict get $result vx] $wide 2e-4] [close_to [dict get $result kappa] [expr {10.0 * $wide}] 2e-4]
} -result {1 1 1 1}

# a = -5 per V^2 mirrors the pair, so the positive side is the wider one
test pair-3 {unequal polarities, the positive side wider} -body {
    set result [jqmeasure::switch_pair {*}[pair_sweep 0.1 -5.0]]
    list [close_to [dict get $result vx_positive] $wide 2e-4] [close_to [dict get $result vx_negative] -$narrow 2e-4] \
        [close_to [dict get $result vx] $wide 2e-4] [close_to [dict get $result kappa] [expr {10.0 * $wide}] 2e-4]
} -result {1 1 1 1}

test pair-4 {a falling sweep and swapped branches give the same figures} -body {
    lassign [pair_sweep 0.1 5.0] voltages currents1 currents2
    set result [jqmeasure::switch_pair [lreverse $voltages] [lreverse $currents2] [lreverse $currents1]]
    list [close_to [dict get $result vx] $wide 2e-4] [close_to [dict get $result kappa] [expr {10.0 * $wide}] 2e-4] \
        [expr {[dict get $result slope] < 0}]
} -result {1 1 1}

test pair-fail-1 {a sweep that never steers 90% of the current fails} -body {
    jqmeasure::switch_pair {*}[pair_sweep 0.1 0.0 -0.05 0.05 0.002]
} -returnCodes error -match glob -result {switch_pair: the steering ratio never reaches 0.8 on the positive side up to 0.05* V}

test pair-fail-2 {a sweep that does not span zero fails} -body {
    jqmeasure::switch_pair {*}[pair_sweep 0.1 0.0 0.01 0.3 0.002]
} -returnCodes error -match glob -result {switch_pair: the sweep 0.01 to 0.3* V does not span 0 V}

test pair-fail-3 {a pair without current fails} -body {
    jqmeasure::switch_pair {-0.2 -0.1 0.0 0.1 0.2} {0 0 0 0 0} {0 0 0 0 0}
} -returnCodes error -result {switch_pair: the pair carries no current (0 A) at -0.2 V}

test pair-fail-4 {a garbled current fails} -body {
    jqmeasure::switch_pair {-0.2 -0.1 0.0 0.1 0.2} {1e-4 2e-4 5e-4 8e-4 9e-4} {9e-4 8e-4 5e-4 2e-4 1e-4O}
} -returnCodes error -result {switch_pair: value 4 is not a finite number: "1e-4O"}

test pair-fail-5 {lists of unequal length fail} -body {
    jqmeasure::switch_pair {-0.2 -0.1 0.0 0.1 0.2} {1e-4 2e-4 5e-4 8e-4} {9e-4 8e-4 5e-4 2e-4 1e-4}
} -returnCodes error -result {switch_pair: 5 voltages, 4 and 5 currents}

cleanupTests
