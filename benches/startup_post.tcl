# bias start-up time from the two runs that the startup deck writes
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require jqmeasure 1.0

set folder $env(SIGNOFF_DIR)
set pd_time 0.1e-6
set steady_window 0.2e-6
set band 0.05
set steady_limit 0.01

set start [jqmeasure::read_table [file join $folder start.txt] -layout single -names {ns kick}]
set steady [jqmeasure::read_table [file join $folder steady.txt] -layout single -names {ns kick}]

# the drop across the string is the bias current times a fixed resistance
set times [dict get $steady scale]
set stop [lindex $times end]
set reference [jqmeasure::window_mean $times [dict get $steady vectors ns] [expr {$stop - $steady_window}] $stop]
set window {}
foreach time $times value [dict get $steady vectors ns] {
    if {$time >= $stop - $steady_window} {
        lappend window $value
    }
}
set scale [expr {max(abs($reference), 1e-30)}]
set spread [expr {([tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]) / $scale}]

set times [dict get $start scale]
set drop [dict get $start vectors ns]
set held [expr {[lindex $drop 0] / $scale}]

# A powered run that does not hold still has no steady value, and a start run
# that begins within the band has no zero-current state to leave. Either is a
# loop that does not start as it must, so the whole run after pd falls is given.
if {$reference <= 0 || $spread > $steady_limit || abs($held - 1.0) <= $band} {
    puts stderr [format "startup: no start shown (steady %.4g V, spread %.3g, held ratio %.3g)" $reference $spread $held]
    set start_time [expr {[lindex $times end] - $pd_time}]
} else {
    set start_time [dict get [jqmeasure::settle_time $times $drop $pd_time $reference -band $band] settle_time]
}
puts [format "start_us = %.4f" [expr {$start_time * 1e6}]]
puts [format "bias_steady_mv = %.4f" [expr {$reference * 1e3}]]
puts [format "bias_steady_spread_pct = %.4f" [expr {100 * $spread}]]
puts [format "bias_held_ratio = %.4g" $held]
puts [format "startup_kick_v = %.4g" [lindex [dict get $start vectors kick] end]]
