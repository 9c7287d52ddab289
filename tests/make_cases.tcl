# simulated test inputs: each deck in tests/cases runs in build/cases, with the
# kit's path filled in, and must leave the files that it names
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set folder [file join $root build cases]

proc fail {text} {
    puts stderr "make_cases: $text"
    exit 1
}

if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)]} {
    fail "PDK_ROOT names no folder"
}
file mkdir $folder
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $channel

set outputs {
    noise_stage.cir {noise_stage.raw}
    rc_two_plots.cir {rc_two_plots.raw rc_pairs.txt rc_single.txt}
}
foreach {deck files} $outputs {
    foreach file $files {
        file delete [file join $folder $file]
    }
    set channel [open [file join $here cases $deck]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel [string map [list @PDK_ROOT@ $env(PDK_ROOT)] $text]
    close $channel

    set log [file join $folder [file rootname $deck].log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $deck" > $log 2>@1} message]} {
        fail "ngspice failed on $deck: $message"
    }
    foreach file $files {
        if {![file exists [file join $folder $file]]} {
            fail "$deck left no $file, see $log"
        }
    }
}
