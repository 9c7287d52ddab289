package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require jqmeasure

set cases [file join $here cases]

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

# d_p-out_p 9, d_p-out_n 12.5, d_n-out_p 9.5, d_n-out_n 4 + 5.25 fF;
# out_p to the lo lines 1.5 + 2, out_n 1 + 0.75 fF
set quad [file join $cases coupling_core.spice]
set drains_outputs {{d_p out_p} {d_p out_n} {d_n out_p} {d_n out_n}}
set outputs_lo {{out_p {lo_gp lo_gn}} {out_n {lo_gp lo_gn}}}

proc femtos {values} {
    lmap value $values {format %.3f [expr {1e15 * $value}]}
}

test coupling-1 {one element between two nets, in its own cell only} -body {
    femtos [jqmeasure::net_coupling $quad jq_core d_p out_n]
} -result {12.500}

test coupling-2 {both orders of the nets give the same total} -body {
    femtos [list \
        [jqmeasure::net_coupling $quad jq_core out_n d_p] \
        [jqmeasure::net_coupling $quad jq_core d_n out_n] \
        [jqmeasure::net_coupling $quad jq_core out_n d_n]]
} -result {12.500 9.250 9.250}

test coupling-3 {one net to a set of nets, in both orders} -body {
    femtos [list \
        [jqmeasure::net_coupling $quad jq_core out_p {lo_gp lo_gn}] \
        [jqmeasure::net_coupling $quad jq_core {lo_gn lo_gp} out_p] \
        [jqmeasure::net_coupling $quad jq_core out_n {lo_gp lo_gn}]]
} -result {3.500 3.500 1.750}

test spread-1 {highest and lowest of four couplings} -body {
    set spread [jqmeasure::coupling_spread $quad jq_core $drains_outputs]
    list [femtos [dict get $spread couplings]] [dict get $spread highest] [dict get $spread lowest] [femtos [dict get $spread spread]]
} -result {{9.000 12.500 9.500 9.250} 1 0 3.500}

test spread-2 {the same couplings in the other order} -body {
    set spread [jqmeasure::coupling_spread $quad jq_core [lreverse $drains_outputs]]
    list [dict get $spread highest] [dict get $spread lowest] [femtos [dict get $spread spread]]
} -result {2 3 3.500}

test spread-3 {two couplings to the lo lines, in both orders} -body {
    set forward [jqmeasure::coupling_spread $quad jq_core $outputs_lo]
    set backward [jqmeasure::coupling_spread $quad jq_core [lreverse $outputs_lo]]
    list [dict get $forward highest] [dict get $forward lowest] [dict get $backward highest] [dict get $backward lowest] [femtos [dict get $backward spread]]
} -result {0 1 1 0 1.750}

test coupling-fail-1 {a missing file} -body {
    jqmeasure::net_coupling [file join $cases no_such_file.spice] jq_core d_p out_n
} -returnCodes error -match glob -result {*cannot read*}

test coupling-fail-2 {a value with a unit suffix is refused} -body {
    jqmeasure::coupling_spread [file join $cases extracted_garbled.spice] jq_core {{d_p d_n} {d_n vss}}
} -returnCodes error -match glob -result {*line 3 has no plain capacitance*}

test coupling-fail-3 {a net that the extraction does not hold} -body {
    jqmeasure::coupling_spread $quad jq_core {{out_p {lo_gp lo_gn}} {out_n {lo_gp lo_ip}}}
} -returnCodes error -match glob -result {*no capacitance on lo_ip in jq_core*}

test coupling-fail-4 {a net on both sides} -body {
    jqmeasure::net_coupling $quad jq_core {out_p lo_gp} {lo_gp lo_gn}
} -returnCodes error -match glob -result {*lo_gp is on both sides*}

test coupling-fail-5 {a missing cell} -body {
    jqmeasure::net_coupling $quad jq_nothing d_p out_n
} -returnCodes error -match glob -result {*holds 0 subcircuits named jq_nothing*}

test coupling-fail-6 {one coupling has nothing to compare with} -body {
    jqmeasure::coupling_spread $quad jq_core {{d_p out_p}}
} -returnCodes error -match glob -result {*at least two couplings*}

cleanupTests
