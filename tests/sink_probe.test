package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require jqmeasure

set folder [file join [file dirname $here] build cases sink_probe]
file delete -force $folder
file mkdir $folder

set channel [open [file join $here cases sink_probe.cir]]
set template [read $channel]
close $channel

proc probe_run {name device {guard {}}} {
    global folder template
    set body [string map [list DEVICE $device] $template]
    if {$guard ne ""} {
        set body [string map [list {if $#points gt 0} $guard] $body]
    }
    jqmeasure::simulate [file join $folder $name.sp] $name {} $body
}

# v_dsat of a level 1 device is v_gs - vto, 0.5 V under a 0.8 V drain
test sink_probe-1 {a device that is there prints its margin} -body {
    set text [probe_run present msink]
    regexp -line {^margin = (\S+)} $text -> value
    format %.3f $value
} -result {0.300}

test sink_probe-2 {a device that is not there prints nothing and runs cleanly} -body {
    set text [probe_run absent mrenamed]
    regexp -line {^margin} $text
} -result 0

test sink_probe-fail-1 {without the guard, the empty vector of a missing device fails the run} -body {
    probe_run unguarded mrenamed {if 1}
} -returnCodes error -match glob -result {simulate: *}

cleanupTests
