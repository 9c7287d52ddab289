package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require jqmeasure

# written by make extract; a missing file fails every case below
set extracted [file join $root build extracted jq_core.spice]

customMatch atMost {apply {{bound value} {expr {$value <= $bound}}}}
customMatch atLeast {apply {{bound value} {expr {$value >= $bound}}}}

proc femto {value} {
    format %.3f [expr {1e15 * $value}]
}

proc report {what pairs spread} {
    set figures [lmap pair $pairs value [dict get $spread couplings] {
        format "%s to %s %s fF" [lindex $pair 0] [join [lindex $pair 1] +] [femto $value]
    }]
    puts "$what: [join $figures {, }]"
}

set drains_outputs {{d_p out_p} {d_p out_n} {d_n out_p} {d_n out_n}}
set outputs_lo {{out_p {lo_gp lo_gn}} {out_n {lo_gp lo_gn}}}

test symmetry-1 {the four drain-output couplings lie within 0.5 fF} -body {
    set spread [jqmeasure::coupling_spread $extracted jq_core $drains_outputs]
    report "drain to output" $drains_outputs $spread
    femto [dict get $spread spread]
} -match atMost -result 0.5

test symmetry-2 {both outputs couple to the lo lines within 0.3 fF} -body {
    set spread [jqmeasure::coupling_spread $extracted jq_core $outputs_lo]
    report "output to lo" $outputs_lo $spread
    femto [dict get $spread spread]
} -match atMost -result 0.3

# a spread of nothing would pass the cases above
test symmetry-3 {the drain-output couplings are there at all} -body {
    set spread [jqmeasure::coupling_spread $extracted jq_core $drains_outputs]
    femto [lindex [dict get $spread couplings] [dict get $spread lowest]]
} -match atLeast -result 1.0

cleanupTests
