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

# a-b: 12 fF less 100 um2 of overlap at 0.084 fF/um2; a-vss: 5.5 fF; c-vss: 1 fF
proc pair_femto {pairs a b} {
    format %.3f [expr {1e15 * [dict get $pairs [lsort [list $a $b]]]}]
}

test wiring-1 {couplings merged by net pair, plate overlap taken off} -body {
    set pairs [jqmeasure::wiring_capacitors [file join $cases extracted_mim.spice] jq_core 0.084e-15]
    list [dict size $pairs] [pair_femto $pairs a b] [pair_femto $pairs a vss] [pair_femto $pairs c vss]
} -result {3 3.600 5.500 1.000}

test wiring-2 {the pair is found in either order of its nets} -body {
    set pairs [jqmeasure::wiring_capacitors [file join $cases extracted_mim.spice] jq_core 0.084e-15]
    list [pair_femto $pairs b a] [pair_femto $pairs vss a]
} -result {3.600 5.500}

test wiring-3 {twice the overlap takes twice as much off} -body {
    set pairs [jqmeasure::wiring_capacitors [file join $cases extracted_mim.spice] jq_core 0.042e-15]
    pair_femto $pairs a b
} -result {7.800}

test wiring-fail-1 {less wiring between the plates than the overlap} -body {
    jqmeasure::wiring_capacitors [file join $cases extracted_mim_bare.spice] jq_core 0.084e-15
} -returnCodes error -match glob -result {*less than the*plate overlap*}

test wiring-fail-2 {a MIM capacitor without a plain width} -body {
    jqmeasure::wiring_capacitors [file join $cases extracted_mim_garbled.spice] jq_core 0.084e-15
} -returnCodes error -match glob -result {*line 3 is a MIM capacitor without a plain l and w*}

test wiring-fail-3 {a capacitance with a unit suffix} -body {
    jqmeasure::wiring_capacitors [file join $cases extracted_garbled.spice] jq_core 0.084e-15
} -returnCodes error -match glob -result {*line 3 has no plain capacitance*}

test wiring-fail-4 {a missing file} -body {
    jqmeasure::wiring_capacitors [file join $cases no_such_file.spice] jq_core 0.084e-15
} -returnCodes error -match glob -result {*cannot read*}

test wiring-fail-5 {a schematic holds no capacitance} -body {
    jqmeasure::wiring_capacitors [file join $cases extracted_core.spice] jq_schematic 0.084e-15
} -returnCodes error -match glob -result {*no capacitance in jq_schematic*}

test wiring-fail-6 {an overlap that is not a positive number} -body {
    jqmeasure::wiring_capacitors [file join $cases extracted_mim.spice] jq_core -1
} -returnCodes error -match glob -result {*must be positive*}

cleanupTests
