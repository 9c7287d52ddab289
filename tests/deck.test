package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require jqmeasure

set folder [file join [file dirname $here] build cases deck]
file delete -force $folder
file mkdir $folder

# 1 V across 1 k over 3 k
set divider "v1 in 0 dc 1
r1 in mid 1k
r2 mid 0 3k
.control
op
print v(mid)
.endc"

test deck-1 {a divider prints its known voltage} -body {
    set text [jqmeasure::simulate [file join $folder divider.sp] "divider" {} $divider]
    regexp -line {^v\(mid\) = (\S+)} $text -> value
    format %.4f $value
} -result {0.7500}

test deck-2 {the deck runs one thread and keeps its includes in order} -body {
    set first [file join $folder first.spice]
    set second [file join $folder second.spice]
    foreach file [list $first $second] {
        set channel [open $file w]
        puts $channel "* [file tail $file]"
        close $channel
    }
    jqmeasure::simulate [file join $folder included.sp] "included" [list $second $first] $divider
    set channel [open [file join $folder included.sp]]
    set text [read $channel]
    close $channel
    list [regexp {second\.spice"\n\.include "[^"]*first\.spice} $text] [regexp {\.control\nset num_threads=1\nop} $text]
} -result {1 1}

test deck-fail-1 {a print of a vector that the run does not hold} -body {
    jqmeasure::simulate [file join $folder broken.sp] "broken" {} "v1 in 0 dc 1
r1 in 0 1k
.control
tran 1n 10n
print v(nowhere)
.endc"
} -returnCodes error -match glob -result {simulate: *}

test deck-fail-4 {a device with no model} -body {
    jqmeasure::simulate [file join $folder nomodel.sp] "nomodel" {} "v1 in 0 dc 1
m1 in in 0 0 no_such_model w=1u l=1u
.control
op
.endc"
} -returnCodes error -match glob -result {simulate: *}

test deck-fail-2 {an include that is not there} -body {
    jqmeasure::simulate [file join $folder missing.sp] "missing" [list [file join $folder no_such_file.spice]] $divider
} -returnCodes error -match glob -result {*cannot read*no_such_file.spice}

test deck-fail-3 {a deck that cannot be written} -body {
    jqmeasure::simulate [file join $folder no_such_folder divider.sp] "divider" {} $divider
} -returnCodes error -match glob -result {*cannot write*}

cleanupTests
