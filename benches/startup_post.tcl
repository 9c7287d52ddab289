# bias start-up time from the two runs that the startup deck writes
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require jqmeasure 1.0

set folder $env(SIGNOFF_DIR)
set pd_time 0.1e-6
set steady_window 0.2e-6

set start [jqmeasure::read_table [file join $folder start.txt] -layout single -names {ns kick}]
set steady [jqmeasure::read_table [file join $folder steady.txt] -layout single -names {ns kick}]

# the drop across the string is the bias current times a fixed resistance
set times [dict get $steady scale]
set stop [lindex $times end]
set reference [jqmeasure::window_mean $times [dict get $steady vectors ns] [expr {$stop - $steady_window}] $stop]

# a reference that still moves would judge the start against a wrong value
set window {}
foreach time $times value [dict get $steady vectors ns] {
    if {$time >= $stop - $steady_window} {
        lappend window $value
    }
}
set spread [expr {([tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]) / $reference}]
if {$spread > 0.01} {
    error [format "startup: the steady run moves by %.2f%% of its mean over its last %g s" [expr {100 * $spread}] $steady_window]
}

set times [dict get $start scale]
set drop [dict get $start vectors ns]
set result [jqmeasure::settle_time $times $drop $pd_time $reference]
puts [format "start_us = %.4f" [expr {[dict get $result settle_time] * 1e6}]]
puts [format "bias_steady_mv = %.4f" [expr {$reference * 1e3}]]
puts [format "bias_held_ratio = %.4g" [expr {[lindex $drop 0] / $reference}]]
puts [format "startup_kick_v = %.4g" [lindex [dict get $start vectors kick] end]]
