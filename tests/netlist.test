package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require jqmeasure

set cases [file join $here cases]

proc femto {totals net} {
    format %.3f [expr {1e15 * [dict get $totals $net]}]
}

# d_p: 2 fF to d_n and 3.5 fF to vss; d_n: 2 fF to d_p and 6 fF to vss
test wire-1 {capacitance summed over both ends of each element} -body {
    set totals [jqmeasure::wire_capacitance [file join $cases extracted_core.spice] jq_core {d_p d_n}]
    list [femto $totals d_p] [femto $totals d_n]
} -result {5.500 8.000}

test wire-2 {nets asked in the other order give the same totals} -body {
    set totals [jqmeasure::wire_capacitance [file join $cases extracted_core.spice] jq_core {d_n d_p}]
    list [femto $totals d_p] [femto $totals d_n]
} -result {5.500 8.000}

test wire-fail-1 {a schematic subcircuit holds no wiring capacitance} -body {
    jqmeasure::wire_capacitance [file join $cases extracted_core.spice] jq_schematic {d_p}
} -returnCodes error -match glob -result {*no capacitance on d_p*}

test wire-fail-2 {a net that the extraction does not hold} -body {
    jqmeasure::wire_capacitance [file join $cases extracted_core.spice] jq_core {d_p g_p}
} -returnCodes error -match glob -result {*no capacitance on g_p*}

test wire-fail-3 {a value with a unit suffix is refused} -body {
    jqmeasure::wire_capacitance [file join $cases extracted_garbled.spice] jq_core {d_p}
} -returnCodes error -match glob -result {*line 3 has no plain capacitance*}

test wire-fail-4 {a missing file} -body {
    jqmeasure::wire_capacitance [file join $cases no_such_file.spice] jq_core {d_p}
} -returnCodes error -match glob -result {*cannot read*}

test wire-fail-5 {a missing cell} -body {
    jqmeasure::wire_capacitance [file join $cases extracted_core.spice] jq_nothing {d_p}
} -returnCodes error -match glob -result {*holds 0 subcircuits named jq_nothing*}

cleanupTests
