# writes a deck with the given includes and body, runs ngspice on it in batch
# mode and returns what it printed on stdout; a run that stops or reports an
# error fails
proc ::jqmeasure::simulate {deck title includes body} {
    if {[catch {open $deck w} channel]} {
        return -code error "simulate: cannot write $deck"
    }
    puts $channel $title
    foreach file $includes {
        if {![file readable $file]} {
            close $channel
            return -code error "simulate: cannot read $file"
        }
        puts $channel ".include \"$file\""
    }

    # one thread a run, so that parallel runs share the cores fairly
    puts $channel [string map [list "\n.control\n" "\n.control\nset num_threads=1\n"] "\n$body"]
    puts $channel ".end"
    close $channel

    # stdout and stderr apart, because ngspice's notes on stderr can land
    # inside a buffered line of printed values
    set base [file rootname $deck]
    set log $base.log
    set errors $base.err
    if {[catch {exec ngspice -b $deck > $log 2> $errors} message]} {
        return -code error "simulate: ngspice failed on [file tail $deck]: $message"
    }
    set text {}
    foreach file [list $log $errors] {
        set channel [open $file]
        set content [read $channel]
        close $channel
        foreach line [split $content \n] {
            if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|is not available or has zero length|singular matrix} $line]} {
                return -code error "simulate: [file tail $file]: [string trim $line]"
            }
        }
        if {$file eq $log} {
            set text $content
        }
    }
    return $text
}
