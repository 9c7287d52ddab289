set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# the simulated inputs first; without them every case that reads one would fail
if {[catch {exec [info nameofexecutable] [file join $here make_cases.tcl] 2>@1} output]} {
    puts $output
    puts "0 passed, 1 failed"
    exit 1
}

# each file runs in its own tclsh so that one crash cannot hide the others
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        incr passed $good
        incr failed [expr {$bad + $skipped}]
        if {$skipped > 0} {
            puts "[file tail $file]: $skipped skipped cases are counted as failed"
        }
    } else {
        puts "[file tail $file]: no summary line, counted as one failed case"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
