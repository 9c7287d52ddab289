# wake time of the if amplitude, from the two runs that the wakeup deck writes
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require jqmeasure 1.0

set folder $env(SIGNOFF_DIR)
set if_frequency 4e6
set pd_time 0.2e-6

set wake [jqmeasure::read_table [file join $folder wake.txt] -layout single]
set steady [jqmeasure::read_table [file join $folder steady.txt] -layout single]

# reference amplitude from the last if period of the powered-up run
set times [dict get $steady scale]
set stop [lindex $times end]
set reference [dict get [jqmeasure::tone $times [lindex [dict values [dict get $steady vectors]] 0] \
    $if_frequency [expr {$stop - 1 / $if_frequency}] $stop] amplitude]

set result [jqmeasure::wake_time [dict get $wake scale] [lindex [dict values [dict get $wake vectors]] 0] \
    $if_frequency $pd_time $reference]
puts [format "wake_us = %.4f" [expr {[dict get $result wake_time] * 1e6}]]
puts [format "wake_final_error_db = %.3f" [dict get $result final_error_db]]
puts [format "reference_if_mv = %.4f" [expr {$reference * 1e3}]]
