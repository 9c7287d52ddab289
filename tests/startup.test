package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches startup_post.tcl]

set folder [file join $root build cases startup]
file delete -force $folder
file mkdir $folder

# a run folder holding the given case files under the deck's names
proc run_folder {name start steady} {
    set run [file join $::folder $name]
    file mkdir $run
    foreach {case table} [list $start start.txt $steady steady.txt] {
        if {$case ne ""} {
            file copy -force [file join $::here cases $case] [file join $run $table]
        }
    }
    return $run
}

proc post {run} {
    set ::env(SIGNOFF_DIR) $run
    exec [info nameofexecutable] $::script 2>@1
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        return -code error "no $name in: $text"
    }
    return $value
}

# the drop rises as 1 - exp(-t/60 ns) from 0.1 us towards the steady 70 mV,
# so it enters 5% after 60 ns ln 20 = 0.17974 us
test startup-1 {the start-up time of a known rise} -body {
    set text [post [run_folder known startup_start.txt startup_steady.txt]]
    list [expr {abs([figure $text start_us] - 0.17974) < 0.0005}] [figure $text bias_steady_mv] \
        [figure $text bias_steady_spread_pct] [figure $text bias_held_ratio] [figure $text startup_kick_v]
} -result {1 70.0000 0.0000 0 0.001}

test startup-fail-1 {a run folder without the steady table} -body {
    post [run_folder missing startup_start.txt ""]
} -returnCodes error -match glob -result {*read_table: no such file*steady.txt*}

test startup-fail-2 {a garbled start table} -body {
    set run [run_folder garbled startup_start.txt startup_steady.txt]
    set channel [open [file join $run start.txt] a]
    puts $channel "1.21e-6 0.07 ?"
    close $channel
    post $run
} -returnCodes error -match glob -result {*read_table: *start.txt, line 123: not a number: "?"*}

test startup-fail-3 {tables with the kick column missing} -body {
    set run [run_folder narrow "" ""]
    foreach table {start.txt steady.txt} {
        set channel [open [file join $run $table] w]
        puts $channel "time v(xdut.xbias.ns)\n0 0\n1e-9 0.07"
        close $channel
    }
    post $run
} -returnCodes error -match glob -result {*read_table: 2 names given for 1 vectors*}

# a powered run that still moves, or one that equals the held state, shows no
# start, so the start run is given whole after pd falls at 0.1 us
proc steady_table {run values} {
    set channel [open [file join $run steady.txt] w]
    puts $channel "time v(xdut.xbias.ns) v(xdut.xbias.kick)"
    set k 0
    foreach value $values {
        puts $channel [format "%.9e %.9e 0.001" [expr {$k * 10e-9}] $value]
        incr k
    }
    close $channel
}

test startup-2 {a steady run that still moves} -body {
    set run [run_folder moving startup_start.txt ""]
    set values {}
    for {set k 0} {$k <= 30} {incr k} {
        lappend values [expr {0.07 * (1.0 + 0.001 * $k)}]
    }
    steady_table $run $values
    set text [post $run]
    list [figure $text start_us] [figure $text bias_steady_spread_pct]
} -result {1.1000 1.9608}

test startup-3 {a steady run at the held zero-current state} -body {
    set run [run_folder off startup_start.txt ""]
    steady_table $run [lrepeat 31 0.0]
    figure [post $run] start_us
} -result 1.1000

test startup-4 {a start run that begins at the steady value} -body {
    set run [run_folder held_on "" startup_steady.txt]
    file copy [file join $run steady.txt] [file join $run start.txt]
    figure [post $run] start_us
} -result 0.2000

cleanupTests
