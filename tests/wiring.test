package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require jqmeasure

set cases [file join $here cases wiring_top.spice]

proc femto {value} {
    format %.3f [expr {1e15 * $value}]
}

test wiring-1 {a net's capacitance counts every element to another net once} -body {
    femto [jqmeasure::net_capacitance $cases top mid]
} -result 7.000

test wiring-2 {the top wiring is the top cell's less each block port's} -body {
    femto [jqmeasure::top_wiring $cases top mid [list [list $cases first mid] [list $cases second mid]]]
} -result 3.250

test wiring-3 {the blocks in either order give the same wiring} -body {
    femto [jqmeasure::top_wiring $cases top mid [list [list $cases second mid] [list $cases first mid]]]
} -result 3.250

test wiring-fail-1 {a net without capacitance fails} -body {
    jqmeasure::net_capacitance $cases first out
} -returnCodes error -result {net_capacitance: no capacitance on out in first}

test wiring-fail-2 {a garbled value fails} -body {
    jqmeasure::net_capacitance $cases garbled mid
} -returnCodes error -result {net_capacitance: line 22 has no plain capacitance in farads: two_femto}

test wiring-fail-3 {blocks that hold more than the top fail} -body {
    jqmeasure::top_wiring $cases second mid [list [list $cases first mid]]
} -returnCodes error -result {top_wiring: the block ports on mid hold 2.25e-15 F more than the top cell}

test wiring-fail-4 {a missing file fails} -body {
    jqmeasure::net_capacitance [file join $here cases no_such_file.spice] top mid
} -returnCodes error -match glob -result {net_capacitance: cannot read *no_such_file.spice}

cleanupTests
