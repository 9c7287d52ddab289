package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require jqmeasure

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set pi [expr {acos(-1.0)}]

# odd polynomial fit
test odd-1 {coefficients of a fifth-order odd polynomial} -body {
    set xs {}
    set ys {}
    for {set k -20} {$k <= 20} {incr k} {
        set x [expr {0.01 * $k}]
        lappend xs $x
        lappend ys [expr {0.02 * $x - 0.05 * $x ** 3 + 0.01 * $x ** 5}]
    }
    lassign [jqmeasure::odd_fit $xs $ys 5] c1 c3 c5
    list [close_to $c1 0.02 1e-9] [close_to $c3 -0.05 1e-6] [close_to $c5 0.01 1e-3]
} -result {1 1 1}

test odd-fail-1 {an even degree is refused} -body {
    jqmeasure::odd_fit {1 2 3 4 5} {1 2 3 4 5} 4
} -returnCodes error -match glob -result {*degree must be odd*}

# one side's current I(V0 + u) = 1 mA + p1 u + p2 u^2 + p3 u^3 gives
# i(v) = p1 v + p3 v^3 / 4, whatever p2; the centre lies off the 5 mV grid
proc side_current {p1 p2 p3 {p5 0.0}} {
    set voltages {}
    set currents {}
    for {set k 0} {$k <= 120} {incr k} {
        set voltage [expr {0.5 + 0.005 * $k}]
        set u [expr {$voltage - 0.8013}]
        lappend voltages $voltage
        lappend currents [expr {1e-3 + $p1 * $u + $p2 * $u ** 2 + $p3 * $u ** 3 + $p5 * $u ** 5}]
    }
    list $voltages $currents
}

test pair-1 {a1 and a3 of the pair from one side's current} -body {
    lassign [side_current 0.012 0.02 -0.12] voltages currents
    set result [jqmeasure::pair_cubic $voltages $currents 0.8013 0.4]
    list [close_to [dict get $result a1] 0.012 1e-6] [close_to [dict get $result a3] -0.03 1e-4] \
        [close_to [dict get $result ratio] -2.5 1e-4] [expr {[dict get $result points] >= 30}]
} -result {1 1 1 1}

test pair-2 {a current that falls with the gate gives both signs swapped} -body {
    lassign [side_current -0.012 0.02 0.12] voltages currents
    set result [jqmeasure::pair_cubic $voltages $currents 0.8013 0.4]
    list [close_to [dict get $result a1] -0.012 1e-6] [close_to [dict get $result a3] 0.03 1e-4] \
        [close_to [dict get $result ratio] -2.5 1e-4]
} -result {1 1 1}

test pair-3 {a cubic fit of a cubic pair is exact and has no fifth-order term} -body {
    lassign [side_current 0.012 0.02 -0.12] voltages currents
    set result [jqmeasure::pair_cubic $voltages $currents 0.8013 0.4 3]
    list [close_to [dict get $result a1] 0.012 1e-6] [close_to [dict get $result ratio] -2.5 1e-4] \
        [dict get $result a5]
} -result {1 1 0.0}

# with p5 = -2, i(v) gains -v^5/8; the fifth-order fit holds a3/a1 at -2.5,
# and a cubic fit over 0 to 0.4 V projects v^5 on v and v^3 (as -0.238 L^4 v
# + 1.111 L^2 v^3 on a continuous span L), a3/a1 near -4.09
test pair-4 {a cubic fit takes a fifth-order compression into a3} -body {
    lassign [side_current 0.012 0.02 -0.12 -2.0] voltages currents
    set fifth [jqmeasure::pair_cubic $voltages $currents 0.8013 0.4 5]
    set third [jqmeasure::pair_cubic $voltages $currents 0.8013 0.4 3]
    list [close_to [dict get $fifth ratio] -2.5 1e-3] [close_to [dict get $third ratio] -4.09 0.03]
} -result {1 1}

test pair-fail-5 {an even degree is refused} -body {
    lassign [side_current 0.012 0.02 -0.12] voltages currents
    jqmeasure::pair_cubic $voltages $currents 0.8013 0.4 4
} -returnCodes error -match glob -result {*degree must be 3 or 5*}

test pair-fail-1 {a span beyond the sweep} -body {
    lassign [side_current 0.012 0.02 -0.12] voltages currents
    jqmeasure::pair_cubic $voltages $currents 0.8013 0.7
} -returnCodes error -match glob -result {*does not hold*}

test pair-fail-2 {an unreadable current} -body {
    lassign [side_current 0.012 0.02 -0.12] voltages currents
    lset currents 40 garbled
    jqmeasure::pair_cubic $voltages $currents 0.8013 0.4
} -returnCodes error -match glob -result {*current must be a finite number*}

test pair-fail-3 {a sweep that does not rise} -body {
    lassign [side_current 0.012 0.02 -0.12] voltages currents
    lset voltages 50 [lindex $voltages 49]
    jqmeasure::pair_cubic $voltages $currents 0.8013 0.4
} -returnCodes error -match glob -result {*must rise*}

test pair-fail-4 {an empty sweep} -body {
    jqmeasure::pair_cubic {} {} 0.8 0.4
} -returnCodes error -match glob -result {*at least 8 sweep points*}

# square law less a bleed: I = 0.02 (V - 0.5)^2 - 1 mA, 2.2 mA at 0.9 V, so
# half of it (1.1 mA) is left at 0.8241 V, 0.0759 V below the centre, a span of
# 0.1518 V, found within a quarter of the 2.5 mV sweep step on each side
proc bled_side {sign} {
    set voltages {}
    set currents {}
    for {set k 0} {$k <= 160} {incr k} {
        set voltage [expr {0.6 + 0.0025 * $k}]
        set u [expr {0.9 + $sign * ($voltage - 0.9)}]
        lappend voltages $voltage
        lappend currents [expr {0.02 * ($u - 0.5) ** 2 - 1e-3}]
    }
    list $voltages $currents
}

test span-1 {the falling low side sets the span} -body {
    lassign [bled_side 1] voltages currents
    expr {abs([jqmeasure::unclipped_span $voltages $currents 0.9 0.5] - 0.1518) < 0.0013}
} -result 1

test span-2 {a current that falls with the gate is limited on the high side} -body {
    lassign [bled_side -1] voltages currents
    expr {abs([jqmeasure::unclipped_span $voltages $currents 0.9 0.5] - 0.1518) < 0.0013}
} -result 1

test span-3 {a wider share of the rest current gives a narrower span} -body {
    lassign [bled_side 1] voltages currents
    expr {[jqmeasure::unclipped_span $voltages $currents 0.9 0.8] < 0.1}
} -result 1

test span-fail-1 {a centre outside the sweep} -body {
    lassign [bled_side 1] voltages currents
    jqmeasure::unclipped_span $voltages $currents 1.5 0.5
} -returnCodes error -match glob -result {*outside the sweep*}

test span-fail-2 {a garbled current} -body {
    lassign [bled_side 1] voltages currents
    lset currents 3 {}
    jqmeasure::unclipped_span $voltages $currents 0.9 0.5
} -returnCodes error -match glob -result {*not a finite number*}

# intercept at -25 dBm a tone: a product 40 dB below its tone gives -5 dBm
test intercept-1 {the lower product is the larger} -body {
    set result [jqmeasure::intercept -25 0.2 0.2 0.002 0.0005]
    list [format %.3f [dict get $result iip3_dbm]] [format %.2f [dict get $result im3_dbc]] [dict get $result side]
} -result {-5.000 -40.00 low}

test intercept-2 {the upper product is the larger} -body {
    set result [jqmeasure::intercept -25 0.2 0.2 0.0005 0.002]
    list [format %.3f [dict get $result iip3_dbm]] [dict get $result side]
} -result {-5.000 high}

test intercept-3 {each product is taken against its own tone} -body {
    set result [jqmeasure::intercept -25 0.1 0.4 0.001 0.002]
    list [format %.3f [dict get $result iip3_dbm]] [dict get $result side]
} -result {-5.000 low}

test intercept-fail-1 {a missing tone} -body {
    jqmeasure::intercept -25 0.0 0.2 0.001 0.001
} -returnCodes error -match glob -result {*tone_low must be positive*}

test intercept-fail-2 {a garbled product} -body {
    jqmeasure::intercept -25 0.2 0.2 nan 0.001
} -returnCodes error -match glob -result {*product_low must be a finite number*}

# 2 kohm in parallel with 0.5 pF at 429.92 MHz, driven through 100 ohm
test port-1 {conductance and susceptance of a parallel rc port} -body {
    set omega [expr {2.0 * $pi * 429.92e6}]
    set z_port [jqmeasure::cdiv {1.0 0.0} [list 5e-4 [expr {$omega * 0.5e-12}]]]
    set v_port [jqmeasure::cdiv $z_port [list [expr {[lindex $z_port 0] + 100.0}] [lindex $z_port 1]]]
    lassign [jqmeasure::port_admittance $v_port 1.0 100.0] g b
    list [close_to [expr {1.0 / $g}] 2000.0 1e-9] [close_to [expr {$b / $omega}] 0.5e-12 1e-9]
} -result {1 1}

test port-fail-1 {a port voltage above the emf gives a negative conductance} -body {
    jqmeasure::port_admittance {1.2 0.0} 1.0 100.0
} -returnCodes error -match glob -result {*port conductance is not positive*}

test port-2 {an active port reports its negative conductance} -body {
    lassign [jqmeasure::port_admittance {1.2 0.0} 1.0 100.0 active] g b
    list [close_to $g [expr {-0.002 / 1.2}] 1e-9] [expr {abs($b) < 1e-15}]
} -result {1 1}

test port-fail-2 {a port of another kind fails} -body {
    jqmeasure::port_admittance {0.5 0.0} 1.0 100.0 lossy
} -returnCodes error -result {port_admittance: the port is passive or active, not "lossy"}

# the three .ac runs of a core made of the model's own elements
proc synthetic {} {
    global pi
    set f 433.92e6
    set omega [expr {2.0 * $pi * $f}]
    set omega_if [expr {2.0 * $pi * 4e6}]
    set rin 1500.0
    set cin 0.25e-12
    set kg 0.93
    set a1 0.025
    set gsw 0.012
    set go 2e-4
    set co 180e-15
    set rl 720.0
    set cl 1.6e-12

    set z_in [jqmeasure::cdiv {1.0 0.0} [list [expr {1.0 / $rin}] [expr {$omega * $cin}]]]
    set v_rf [jqmeasure::cdiv $z_in [list [expr {[lindex $z_in 0] + 200.0}] [lindex $z_in 1]]]
    set v_gate [jqmeasure::cmul $v_rf [list [expr {$kg * cos(0.1)}] [expr {$kg * sin(0.1)}]]]
    set z_load_rf [jqmeasure::cdiv {1.0 0.0} [list [expr {0.5 / $rl}] [expr {$omega * $cl}]]]
    set z_load_if [jqmeasure::cdiv {1.0 0.0} [list [expr {0.5 / $rl}] [expr {$omega_if * $cl}]]]
    set y_node [list [expr {$gsw + $go}] [expr {$omega * $co}]]
    set share [jqmeasure::cdiv [list $gsw 0.0] $y_node]
    set delivered [jqmeasure::cmul [list [expr {$a1 / 2.0}] 0.0] [jqmeasure::cmul $share $v_gate]]
    set v_out_rf [jqmeasure::cmul {-1.0 0.0} [jqmeasure::cmul $z_load_rf $delivered]]
    set v_source [jqmeasure::cdiv {2.0 0.0} $y_node]
    set v_out_source [jqmeasure::cmul $z_load_rf $share]
    dict create -v_rf $v_rf -v_gate $v_gate -v_out_rf $v_out_rf -z_load_if $z_load_if \
        -z_load_rf $z_load_rf -v_source $v_source -v_out_source $v_out_source
}

test parameters-1 {every parameter of a synthetic core comes back} -body {
    set result [jqmeasure::model_parameters {*}[synthetic]]
    set checks {}
    foreach {name value} {rin 1500.0 cin 0.25e-12 kg 0.93 a1 0.025 gsw 0.012 go 2e-4 co 180e-15 rl 720.0 cl 1.6e-12} {
        lappend checks [list $name [close_to [dict get $result $name] $value 1e-9]]
    }
    join $checks
} -result {rin 1 cin 1 kg 1 a1 1 gsw 1 go 1 co 1 rl 1 cl 1}

test parameters-fail-1 {a source-node response of the wrong sign} -body {
    set inputs [synthetic]
    dict set inputs -v_out_source [jqmeasure::cmul {-1.0 0.0} [dict get $inputs -v_out_source]]
    jqmeasure::model_parameters {*}$inputs
} -returnCodes error -match glob -result {*switch input conductance is not positive*}

test parameters-fail-2 {a missing run} -body {
    set inputs [synthetic]
    dict unset inputs -z_load_rf
    jqmeasure::model_parameters {*}$inputs
} -returnCodes error -match glob -result {*-z_load_rf*}

test parameters-fail-3 {a garbled value} -body {
    set inputs [synthetic]
    dict set inputs -v_gate {0.5}
    jqmeasure::model_parameters {*}$inputs
} -returnCodes error -match glob -result {*v_gate must be a {re im} pair*}

# gate levels
test percentile-1 {tenth and ninetieth percentiles of 0 to 99} -body {
    set values {}
    for {set k 99} {$k >= 0} {incr k -1} {
        lappend values $k
    }
    list [jqmeasure::percentile $values 0.1] [jqmeasure::percentile $values 0.9]
} -result {10 90}

test percentile-fail-1 {no samples} -body {
    jqmeasure::percentile {} 0.9
} -returnCodes error -match glob -result {*no samples*}

test percentile-fail-2 {a garbled sample} -body {
    jqmeasure::percentile {0.1 x 0.3} 0.9
} -returnCodes error -match glob -result {*sample must be a finite number*}

# one lo period for a repeating source
test period-1 {a sine resampled over its last period} -body {
    set period [expr {1.0 / 429.92e6}]
    set times {}
    set values {}
    for {set k 0} {$k <= 5000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        lappend values [expr {0.9 + 0.6 * sin(2.0 * $pi * 429.92e6 * $t)}]
    }
    set pairs [jqmeasure::period_samples $times $values 4e-9 $period 64]
    set worst 0.0
    foreach {offset value} $pairs {
        set t [expr {4e-9 - $period + $offset}]
        set worst [expr {max($worst, abs($value - 0.9 - 0.6 * sin(2.0 * $pi * 429.92e6 * $t)))}]
    }
    list [llength $pairs] [expr {$worst < 1e-4}] [expr {[lindex $pairs end-1] == $period}] \
        [expr {[lindex $pairs end] == [lindex $pairs 1]}]
} -result {130 1 1 1}

test period-fail-1 {a run shorter than the period} -body {
    jqmeasure::period_samples {0 1e-9} {0 1} 1e-9 2e-9 64
} -returnCodes error -match glob -result {*does not hold the period*}

cleanupTests
